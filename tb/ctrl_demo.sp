ishp_ctrl through d_cosim: enable sequence into the level shifters

.include $ROOT/tb/ctrl.inc

.param period = 50n

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK, RESET AND ENABLE
* The clock is offset by a quarter period so that no input edge meets a clock edge,
* and it stops after 560 cycles, just before EN falls.
vclk clk 0 pulse(0 {vddd} {period/4} 1n 1n {period/2-1n} {period} 560)
vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})
ven en 0 pwl(0 0 1u 0 1.001u {vddd} 28.1u {vddd} 28.101u 0)
vbias bias_ok 0 pwl(0 0 2u 0 2.001u {vddd})

* SEQUENCER AND SHIFTERS
xctrl vddd clk rst_n en bias_ok en_bias en_drive ready ishp_ctrl_cosim
xbias vddd vdd 0 en_bias bias_y bias_yb ishp_lvlshift
xdrive vddd vdd 0 en_drive drive_y drive_yb ishp_lvlshift
cbias bias_y 0 100f
cdrive drive_y 0 100f

.csparam period = {period}
.csparam logic_half = {vddd/2}
.csparam out_half = {vdd/2}

.control
set num_threads=1
tran 1n 29u

* Every time starts at -1, and a failed measurement keeps that value.
let t_bias_ok = -1
let t_sync = -1
let t_drive = -1
let t_ready = -1
let t_en_off = -1
let t_drive_off = -1

* SEQUENCE
meas tran t_bias_ok when v(bias_ok)=$&logic_half rise=1
meas tran t_sync when v(clk)=$&logic_half rise=2 td=$&t_bias_ok
meas tran t_drive when v(drive_y)=$&out_half rise=1
meas tran t_ready when v(ready)=$&logic_half rise=1

* SHUTDOWN WITH THE CLOCK STOPPED
meas tran t_en_off when v(en)=$&logic_half fall=1
meas tran t_drive_off when v(drive_y)=$&out_half fall=1

let failures = 0
if t_bias_ok < 0 | t_sync < 0 | t_drive < 0 | t_ready < 0
  echo "t_en_drive_us = FAILED"
  echo "t_ready_us = FAILED"
  let failures = failures + 1
else
  let t_en_drive_us = t_drive * 1e6
  let t_ready_us = t_ready * 1e6
  let drive_cycles = (t_drive - t_sync) / period
  let ready_cycles = (t_ready - t_sync) / period
  echo "t_en_drive_us = $&t_en_drive_us"
  echo "t_ready_us = $&t_ready_us"
  echo "drive_cycles = $&drive_cycles"
  echo "ready_cycles = $&ready_cycles"
end
if t_en_off < 0 | t_drive_off < 0
  echo "t_drive_off_ns = FAILED"
  let failures = failures + 1
else
  let t_drive_off_ns = (t_drive_off - t_en_off) * 1e9
  echo "t_drive_off_ns = $&t_drive_off_ns"
end
if failures > 0
  quit 1
end
.endc

.end
