ishpinbuffer step about VDD/2 into 10 kOhm || 30 pF

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

.param t_rise=8u t_fall=16u t_end=24u
* full 0 is the 1 V step, full 1 the whole range from 0.2 V to VDD-0.2 V
.param full=0
.param v_low={full == 0 ? vdd/2-0.5 : 0.2} v_high={full == 0 ? vdd/2+0.5 : vdd-0.2}

xenable EN_BIAS EN_DRIVE enable_drivers

* INPUT FROM 5 KOHM, 20 NS EDGES
vsrc SRC 0 pwl(0 {v_low} {t_rise} {v_low} {t_rise+20n} {v_high} {t_fall} {v_high} {t_fall+20n} {v_low})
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
