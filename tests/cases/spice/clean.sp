* RC step, clean run
.option acct
V1 in 0 pwl(0 0 1n 0 1.1n 1.2)
R1 in out 1k
C1 out 0 1p
.tran 10p 10n
.meas tran tpd trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
.meas tran vmax max v(out)
.meas tran tw when v(out)=0.6
.meas tran vf find v(out) at=5n
.end
