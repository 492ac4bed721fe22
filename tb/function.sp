ishpinbuffer enabled through its sequence, staircase from 0.2 V to VDD-0.2 V, then power-down

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc
.include $ROOT/tb/ctrl.inc

* At ss_hot the top level is still 0.18 mV from its final value 2.5 us after its step, so each level
* is held for 4 us.
.param fclk=20meg t_en=1u t_hold=4u
.param t_stairs={t_en+540/fclk+1u}
.param v_step={(vdd-0.4)/7}
.param t_off={t_stairs+8*t_hold} t_end={t_off+0.5u}

* SEQUENCER AT VDDD
* The clock is a sine, which sets no breakpoints, so its edges are taken at the time steps. A square
* clock with 1 ns edges cost about 30 steps a period. The largest step is 0.4 of a period, so every
* half period holds a time step and no edge is lost. CLK drives no analog load.
vclk CLK 0 sin({vddd/2} {vddd/2} {fclk} 0 0 -90)
vrst RST_N 0 pwl(0 0 0.2u 0 0.201u {vddd})
ven EN 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd} {t_off} {vddd} {t_off+1n} 0)
xctrl VDDD CLK RST_N EN BIAS_OK EN_BIAS EN_DRIVE READY ishp_ctrl_cosim

* STAIRCASE FROM 5 KOHM, 20 NS EDGES
vsrc SRC 0 pwl(0 0.2
+ {t_stairs+1*t_hold} 0.2 {t_stairs+1*t_hold+20n} {0.2+1*v_step}
+ {t_stairs+2*t_hold} {0.2+1*v_step} {t_stairs+2*t_hold+20n} {0.2+2*v_step}
+ {t_stairs+3*t_hold} {0.2+2*v_step} {t_stairs+3*t_hold+20n} {0.2+3*v_step}
+ {t_stairs+4*t_hold} {0.2+3*v_step} {t_stairs+4*t_hold+20n} {0.2+4*v_step}
+ {t_stairs+5*t_hold} {0.2+4*v_step} {t_stairs+5*t_hold+20n} {0.2+5*v_step}
+ {t_stairs+6*t_hold} {0.2+5*v_step} {t_stairs+6*t_hold+20n} {0.2+6*v_step}
+ {t_stairs+7*t_hold} {0.2+6*v_step} {t_stairs+7*t_hold+20n} {vdd-0.2})
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k
cload OUT 0 30p

.csparam t_end={t_end}
.csparam t_max={0.4/fclk}

.control
save v(en) v(ready) v(src) v(in) v(out) v(ibias)
tran 2n $&t_end 0 $&t_max
set wr_singlescale
set wr_vecnames
wrdata function.txt v(en) v(ready) v(src) v(in) v(out) v(ibias)
.endc
.end
