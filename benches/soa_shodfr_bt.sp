* safe operating area of shodfr_bt at its rated load: the clock launches a rise, then a fall
VDD vdd 0 {vdd}
VR rst 0 pwl(0 0 0.5n 0 0.583n {vdd})
VD d 0 pwl(0 0 1n 0 1.083n {vdd} 12n {vdd} 12.083n 0)
VC clk 0 pwl(0 0 2n 0 2.083n {vdd} 7n {vdd} 7.083n 0 13n 0 13.083n {vdd} 18n {vdd} 18.083n 0)
X1 d clk rst pad vdd 0 shodfr_bt
CL pad 0 1p
.save v(pad) v(vdd) i(vdd) @cl[i] v(x1.bu) v(x1.eb) v(x1.bd) @q.x1.xqqa.qnpn13g2[ic] @q.x1.xqqb.qnpn13g2[ic]
.tran 5p 23n

* PEAK COLLECTOR CURRENT
.meas tran ic_qa_rise max @q.x1.xqqa.qnpn13g2[ic] from=2n to=13n
.meas tran ic_qa_fall max @q.x1.xqqa.qnpn13g2[ic] from=13n to=23n
.meas tran ic_qb_rise max @q.x1.xqqb.qnpn13g2[ic] from=2n to=13n
.meas tran ic_qb_fall max @q.x1.xqqb.qnpn13g2[ic] from=13n to=23n

* REVERSE EMITTER-BASE VOLTAGE
.meas tran veb_qa_rise max par('-v(x1.bd)') from=2n to=13n
.meas tran veb_qa_fall max par('-v(x1.bd)') from=13n to=23n
.meas tran veb_qb_rise max par('v(x1.eb)-v(x1.bu)') from=2n to=13n
.meas tran veb_qb_fall max par('v(x1.eb)-v(x1.bu)') from=13n to=23n

* COLLECTOR-EMITTER VOLTAGE
.meas tran vce_qa_rise max v(pad) from=2n to=13n
.meas tran vce_qa_fall max v(pad) from=13n to=23n
.meas tran vce_qb_rise max par('v(vdd)-v(x1.eb)') from=2n to=13n
.meas tran vce_qb_fall max par('v(vdd)-v(x1.eb)') from=13n to=23n

* CHARGE
* Into the load and through the supply source in each edge's window, for
* shoreflop current, which meters each stage terminal in the same windows.
.meas tran q_load_rise integ @cl[i] from=2n to=13n
.meas tran q_load_fall integ @cl[i] from=13n to=23n
.meas tran q_supply_rise integ i(vdd) from=2n to=13n
.meas tran q_supply_fall integ i(vdd) from=13n to=23n
.end
