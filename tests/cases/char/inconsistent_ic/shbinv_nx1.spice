* shbinv_nx1 stand-in whose operating point and initial condition disagree
* The operating point holds n at 50 V across the diode; the transient then
* aborts at its first time point, and ngspice goes on with the next command.
* X1, a grounded MOS finger, gives char's finger merge an instance to read.
.subckt shbinv_nx1 A Y VDD VSS
X1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
R1 VDD Y 10k
R2 Y VSS 10k
C1 n VSS 1p
D1 n VSS dm
.model dm d is=1e-14
.ic v(n)=50
.ends
