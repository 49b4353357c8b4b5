* safe operating area of shbinv_nx1 at its rated load: the output falls, then rises
VDD vdd 0 {vdd}
VA a 0 pwl(0 0 1n 0 1.083n {vdd} 11n {vdd} 11.083n 0)
X1 a y vdd 0 shbinv_nx1
CL y 0 0.5p
.save v(y) v(vdd) i(vdd) @cl[i] v(x1.bu) v(x1.eb) v(x1.bd) @q.x1.xqqa.qnpn13g2[ic] @q.x1.xqqb.qnpn13g2[ic]
.tran 5p 21n

* PEAK COLLECTOR CURRENT
.meas tran ic_qa_fall max @q.x1.xqqa.qnpn13g2[ic] from=1n to=11n
.meas tran ic_qa_rise max @q.x1.xqqa.qnpn13g2[ic] from=11n to=21n
.meas tran ic_qb_fall max @q.x1.xqqb.qnpn13g2[ic] from=1n to=11n
.meas tran ic_qb_rise max @q.x1.xqqb.qnpn13g2[ic] from=11n to=21n

* REVERSE EMITTER-BASE VOLTAGE
.meas tran veb_qa_fall max par('-v(x1.bd)') from=1n to=11n
.meas tran veb_qa_rise max par('-v(x1.bd)') from=11n to=21n
.meas tran veb_qb_fall max par('v(x1.eb)-v(x1.bu)') from=1n to=11n
.meas tran veb_qb_rise max par('v(x1.eb)-v(x1.bu)') from=11n to=21n

* COLLECTOR-EMITTER VOLTAGE
.meas tran vce_qa_fall max v(y) from=1n to=11n
.meas tran vce_qa_rise max v(y) from=11n to=21n
.meas tran vce_qb_fall max par('v(vdd)-v(x1.eb)') from=1n to=11n
.meas tran vce_qb_rise max par('v(vdd)-v(x1.eb)') from=11n to=21n

* CHARGE
* Into the load and through the supply source in each edge's window, signed
* as ngspice signs the currents. shoreflop current runs this bench on a copy
* of the cell with a 0 V meter at each terminal of the stage, and measures
* each meter in these two windows.
.meas tran q_load_fall integ @cl[i] from=1n to=11n
.meas tran q_load_rise integ @cl[i] from=11n to=21n
.meas tran q_supply_fall integ i(vdd) from=1n to=11n
.meas tran q_supply_rise integ i(vdd) from=11n to=21n
.end
