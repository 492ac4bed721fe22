ishp_lvlshift: delays, static current and output without VDDD

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vddd vddd 0 pwl(0 {vddd} 1u {vddd} 1.1u 0)
va a_drive 0 pwl(0 0 100n 0 101n {vddd} 400n {vddd} 401n 0 700n 0 701n {vddd} 1u {vddd} 1.1u 0)

* DEVICE UNDER TEST
ra a_drive a 1k
xls vddd vdd 0 a y yb ishp_lvlshift
cy y 0 100f
cyb yb 0 100f

.control
save v(a) v(y) v(yb) v(vddd) i(vdd)
tran 0.1n 3u
set wr_singlescale
set wr_vecnames
wrdata lvlshift.txt v(a) v(y) v(yb) v(vddd) i(vdd)
.endc
.end
