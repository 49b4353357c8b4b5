* inconsistent initial condition, transient in a control block
* The sources hold mid at -0.5 V when the transient starts, while .ic puts
* 50 V across the diode there. The transient aborts at its first time point,
* yet ngspice exits 0 and prints zeros for tpd and tw.
V1 in 0 pwl(0 0 1n 0 1.1n 1.2)
V2 in mid 0.5
R1 mid out 1k
C1 out 0 1p
D1 mid 0 dm
.model dm d is=1e-14
.ic v(mid)=50
.control
tran 10p 10n uic
meas tran tpd trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
meas tran tw when v(out)=0.3
meas tran vf find v(out) at=5n
rusage all
quit
.endc
.end
