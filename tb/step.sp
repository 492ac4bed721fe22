ishpinbuffer 1 V step about VDD/2 into 10 kOhm || 30 pF

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

.param t_rise=8u t_fall=16u t_end=24u

xenable EN_BIAS EN_DRIVE enable_drivers

* INPUT FROM 5 KOHM, 20 NS EDGES
vsrc SRC 0 pwl(0 {vdd/2-0.5} {t_rise} {vdd/2-0.5} {t_rise+20n} {vdd/2+0.5} {t_fall} {vdd/2+0.5} {t_fall+20n} {vdd/2-0.5})
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k
cload OUT 0 30p

.csparam t_end={t_end}

.control
save v(src) v(out)
tran 2n $&t_end 0 10n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(src) v(out)
.endc
.end
