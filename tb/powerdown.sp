ishpinbuffer supply current in power-down, reference connected

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

ven_bias EN_BIAS 0 dc 0
ven_drive EN_DRIVE 0 dc 0

vsrc SRC 0 dc {vdd/2}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k
cload OUT 0 30p

.control
save i(vdd) i(vddo) i(vddd)
tran 10n 8u 0 100n
set wr_singlescale
set wr_vecnames
wrdata powerdown.txt i(vdd) i(vddo) i(vddd)
.endc
.end
