ishpinbuffer quiescent and supply current, unloaded, IN at VDD/2

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

xenable EN_BIAS EN_DRIVE enable_drivers

vsrc SRC 0 dc {vdd/2}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer

.control
save i(vdd) i(vddo) i(vddd)
tran 5n 12u 0 50n
set wr_singlescale
set wr_vecnames
wrdata quiescent.txt i(vdd) i(vddo) i(vddd)
.endc
.end
