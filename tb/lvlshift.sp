ishp_lvlshift: delays, static current and output without VDDD

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vddd vddd 0 pwl(0 {vddd} 1u {vddd} 1.1u 0)
va a 0 pwl(0 0 100n 0 101n {vddd} 400n {vddd} 401n 0 700n 0 701n {vddd} 1u {vddd} 1.1u 0)

* DEVICE UNDER TEST
xls vddd vdd 0 a y yb ishp_lvlshift
cy y 0 100f
cyb yb 0 100f

.csparam a_half = {vddd/2}
.csparam y_half = {vdd/2}
.csparam y_low = {vdd/10}
.csparam y_high = {vdd*0.9}

.control
set num_threads=1
tran 0.1n 3u

* Every figure starts at -1, and a failed measurement keeps that value.
let t_rise = -1
let t_fall = -1
let t_up = -1
let t_down = -1
let i_high = 1
let i_low = 1
let y_novddd = -1
let yb_novddd = -1

* DELAYS AND EDGES
meas tran t_rise trig v(a) val=$&a_half rise=1 targ v(y) val=$&y_half rise=1
meas tran t_fall trig v(a) val=$&a_half fall=1 targ v(y) val=$&y_half fall=1
meas tran t_up trig v(y) val=$&y_low rise=1 targ v(y) val=$&y_high rise=1
meas tran t_down trig v(y) val=$&y_high fall=1 targ v(y) val=$&y_low fall=1

* STATIC CURRENT
meas tran i_high avg i(vdd) from=300n to=390n
meas tran i_low avg i(vdd) from=600n to=690n

* OUTPUT WITHOUT VDDD
meas tran y_novddd max v(y) from=2.5u to=3u
meas tran yb_novddd min v(yb) from=2.5u to=3u

let failures = 0
if t_rise < 0 | t_fall < 0 | t_up < 0 | t_down < 0
  echo "t_rise_ns = FAILED"
  echo "t_fall_ns = FAILED"
  echo "t_edge_ns = FAILED"
  let failures = failures + 1
else
  let t_rise_ns = t_rise * 1e9
  let t_fall_ns = t_fall * 1e9
  let t_edge_ns = max(t_up, t_down) * 1e9
  echo "t_rise_ns = $&t_rise_ns"
  echo "t_fall_ns = $&t_fall_ns"
  echo "t_edge_ns = $&t_edge_ns"
end
if i_high > 0 | i_low > 0
  echo "i_static_na = FAILED"
  let failures = failures + 1
else
  let i_static_na = -1e9 * min(i_high, i_low)
  echo "i_static_na = $&i_static_na"
end
if y_novddd < 0 | yb_novddd < 0
  echo "y_novddd_mv = FAILED"
  echo "yb_novddd_mv = FAILED"
  let failures = failures + 1
else
  let y_novddd_mv = y_novddd * 1e3
  let yb_novddd_mv = yb_novddd * 1e3
  echo "y_novddd_mv = $&y_novddd_mv"
  echo "yb_novddd_mv = $&yb_novddd_mv"
end
if failures > 0
  quit 1
end
.endc

.end
