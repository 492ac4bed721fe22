ishpinbuffer supply rejection, follower at VDD/2 into 10 kOhm || 30 pF

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

ven_bias EN_BIAS 0 dc {vddd}
ven_drive EN_DRIVE 0 dc {vddd}

vsrc SRC 0 dc {vdd/2}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k
cload OUT 0 30p

.control
save v(out)
alter vdd acmag=1
alter vddo acmag=1
ac dec 10 10 100k
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(out)
.endc
.end
