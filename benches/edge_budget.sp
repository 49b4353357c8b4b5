* one output edge of the extracted shbinv_nx1, 10 ns, for the CI budget
.include edge_corner.inc
.include ../extracted/shbinv_nx1.spice
.option acct
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 pwl(0 0 1n 0 1.1n {vdd})
X1 a y vdd vss shbinv_nx1
CL y 0 0.5p
.tran 2p 10n
.meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran vol find v(y) at=9.9n
.end
