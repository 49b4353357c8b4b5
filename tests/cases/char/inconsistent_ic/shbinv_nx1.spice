* shbinv_nx1 stand-in whose operating point and initial condition disagree
* The operating point holds n at 50 V across the diode; the transient then
* aborts at its first time point, and ngspice goes on with the next command.
.subckt shbinv_nx1 A Y VDD VSS
R1 VDD Y 10k
R2 Y VSS 10k
C1 n VSS 1p
D1 n VSS dm
.model dm d is=1e-14
.ic v(n)=50
.ends
