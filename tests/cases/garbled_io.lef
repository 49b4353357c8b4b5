VERSION 5.7 ;

MACRO sg13g2_IOPadOut16mA
    CLASS PAD OUTPUT ;
    ORIGIN 0 0 ;
    SIZE 80.000 BY ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN pad
END sg13g2_IOPadOut16mA
