VERSION 5.7 ;

SITE sg13g2_ioSite
    CLASS PAD ;
    SYMMETRY R90 ;
    SIZE 1.00 BY 180.00 ;
END sg13g2_ioSite

MACRO sg13g2_Filler200
    CLASS PAD SPACER ;
    ORIGIN 0 0 ;
    SIZE 1.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
END sg13g2_Filler200
