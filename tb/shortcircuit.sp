ishpinbuffer output short-circuit current, follower, OUT shorted to a rail

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

* rail 0 shorts OUT to VSS with IN at VDD-0.2 V, rail 1 to VDD with IN at 0.2 V
.param rail=0
.param vin={rail == 0 ? vdd-0.2 : 0.2}

xenable EN_BIAS EN_DRIVE enable_drivers

vsrc SRC 0 dc {vin}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
vshort OUT SHORT dc 0
vrail SHORT 0 dc {rail*vdd}

.control
save i(vshort)
tran 5n 8u 0 50n
set wr_singlescale
set wr_vecnames
wrdata shortcircuit.txt i(vshort)
.endc
.end
