* the disabled output of shbtri_nx1 follows a 28.4 kohm pull to each rail
* The output is driven low, disabled and pulled up, then driven high,
* disabled and pulled down; each level is read 39 ns into its pull.
VDD vdd 0 {vdd}
VA a 0 pwl(0 {vdd} 55n {vdd} 55.25n 0)
VT te_b 0 pwl(0 0 10n 0 10.25n {vdd} 55n {vdd} 55.25n 0 65n 0 65.25n {vdd})
X1 a te_b y vdd 0 shbtri_nx1

* PULLS
VU up 0 pwl(0 0 11n 0 11.01n 1 51n 1 51.01n 0)
VD down 0 pwl(0 0 66n 0 66.01n 1 106n 1 106.01n 0)
SU y vdd up 0 pull
SD y 0 down 0 pull
.model pull sw vt=0.5 vh=0.1 ron=28.4k roff=1e12

.tran 20p 107n
.meas tran high find v(y) at=50n
.meas tran low find v(y) at=105n
.meas tran z_pull_high_frac param='high/vdd'
.meas tran z_pull_low_frac param='low/vdd'
.end
