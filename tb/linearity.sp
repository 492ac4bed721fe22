ishpinbuffer unity-gain deviation, 10 kOhm to VDD/2

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

ven_bias EN_BIAS 0 dc {vddd}
ven_drive EN_DRIVE 0 dc {vddd}

vsrc SRC 0 dc {vdd/2}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k

.dc vsrc 0.1 {vdd-0.1} 10m

.control
save v(in) v(out)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(in) v(out)
.endc
.end
