ishpinbuffer supply, reference and enable sequences while disabled

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/ctrl.inc

* scase 0: VDD at 0 us, VDDD at 4 us, EN at 7 us
* scase 1: VDDD and EN first, VDD at 27 us
* scase 2: IBIAS 3 us after EN
* scase 3: EN low for 1 us while the sequencer counts
* scase 4: the clock stops and EN falls once the output is released
.param scase=0 fclk={scase == 1 ? 20meg : 50meg}
.param t_vdd={scase == 1 ? 27u : 0}
.param t_vddd={scase == 0 ? 4u : 0}
.param t_en={scase == 0 ? 7u : 1u}
.param t_ibias={scase == 2 ? t_en+3u : 0}
.param t_gap={scase == 3 ? t_en+1.5u : 100u}
.param t_stop={scase == 4 ? t_en+4u : 100u}
.param t_end_early={scase == 0 ? t_en+4u : (scase == 1 ? t_vdd+5u : t_ibias+4u)}
.param t_end={scase <= 2 ? t_end_early : (scase == 3 ? t_gap+5u : t_stop+5u)}

* READY must be low while VDD is below vdd_floor, 95% of its value.
.param vdd_floor={0.95*vdd}

* SUPPLIES AND REFERENCE, 1 US RAMPS
vdd VDD 0 pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
vddo VDDO VDD dc 0
bmid MID 0 v=v(vdd)/2
vddd VDDD 0 pwl(0 0 {t_vddd} 0 {t_vddd+1u} {vddd})
iref 0 IBIAS pwl(0 0 {t_ibias} 0 {t_ibias+100n} 10u)
vfloor VDD_FLOOR 0 dc {vdd_floor}

* SEQUENCER AT VDDD
* The clock is a sine, whose edges are taken at the time steps, except in scase 4, where a square clock
* stops after a set count. At 50 MHz the output is released 2 us after BIAS_OK, within the 2 us left
* out for the load's settling, so scase 1 runs at 20 MHz and keeps VDD away for longer than 500 cycles.
vclk CLK clk_square sin({scase == 4 ? 0 : vddd/2} {scase == 4 ? 0 : vddd/2} {fclk} {t_vddd+1u} 0 -90)
vclk_stop clk_square 0 pulse(0 {scase == 4 ? vddd : 0} {t_vddd+1u+0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk} {floor((t_stop-t_vddd-1u)*fclk)})
vrst RST_N 0 pwl(0 0 {t_vddd+1.5u} 0 {t_vddd+1.5u+1n} {vddd})
ven EN 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd} {t_gap} {vddd} {t_gap+1n} 0 {t_gap+1u} 0 {t_gap+1u+1n} {vddd}
+ {t_stop+0.1u} {vddd} {t_stop+0.1u+1n} 0)
xctrl VDDD CLK RST_N EN BIAS_OK EN_BIAS EN_DRIVE READY ishp_ctrl_cosim

bsrc SRC 0 v=v(mid)*{1+1/vdd}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k
cload OUT 0 30p

.csparam t_end={t_end}
.csparam t_max={min(10n, 0.4/fclk)}

.control
save v(out) v(mid) i(vddo) v(xdut.xcore.drv) v(vdd) v(ready) v(vdd_floor)
tran 2n $&t_end 0 $&t_max
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(out) v(mid) i(vddo) v(xdut.xcore.drv) v(vdd) v(ready) v(vdd_floor)
.endc
.end
