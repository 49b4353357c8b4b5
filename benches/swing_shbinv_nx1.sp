* swing of shbinv_nx1 at its rated load, levels read 10 ns after each edge
VDD vdd 0 {vdd}
VA a 0 pwl(0 0 1n 0 1.25n {vdd} 12n {vdd} 12.25n 0)
X1 a y vdd 0 shbinv_nx1
CL y 0 0.5p
.tran 10p 22.5n
.meas tran vol find v(y) at=11.25n
.meas tran voh find v(y) at=22.25n
.meas tran vol_mv param='1000*vol'
.meas tran voh_drop_mv param='1000*(vdd-voh)'
.end
