ishpinbuffer input offset at VDD/2, follower into 10 kOhm || 30 pF

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

xenable EN_BIAS EN_DRIVE enable_drivers

vsrc SRC 0 dc {vdd/2}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k
cload OUT 0 30p

.control
save v(in) v(out)
tran 5n 10u 0 50n
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(in) v(out)
.endc
.end
