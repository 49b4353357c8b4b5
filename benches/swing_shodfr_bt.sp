* swing of shodfr_bt at its rated load, levels read 10 ns after each clocked edge
VDD vdd 0 {vdd}
VR rst 0 pwl(0 0 0.5n 0 0.75n {vdd})
VD d 0 pwl(0 0 1n 0 1.25n {vdd} 12n {vdd} 12.25n 0)
VC clk 0 pwl(0 0 2n 0 2.25n {vdd} 7n {vdd} 7.25n 0 13n 0 13.25n {vdd} 18n {vdd} 18.25n 0)
X1 d clk rst pad vdd 0 shodfr_bt
CL pad 0 1p
.tran 10p 23.5n
.meas tran voh find v(pad) at=12.25n
.meas tran vol find v(pad) at=23.25n
.meas tran vol_mv param='1000*vol'
.meas tran voh_drop_mv param='1000*(vdd-voh)'
.end
