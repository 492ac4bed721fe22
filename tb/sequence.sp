ishpinbuffer supply, reference and enable sequences while disabled

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/ctrl.inc

* scase 0: VDD at 0 us, VDDD at 4 us, EN at 7 us
* scase 1: VDDD and EN first, VDD at 5 us
* scase 2: IBIAS 3 us after EN
* scase 3: EN low for 1 us while the sequencer counts
* scase 4: the clock stops and EN falls once the output is released
.param scase=0 fclk=20meg
.param t_vdd={scase == 1 ? 5u : 0}
.param t_vddd={scase == 0 ? 4u : 0}
.param t_en={scase == 0 ? 7u : 1u}
.param t_ibias={scase == 2 ? t_en+3u : 0}
.param t_gap={scase == 3 ? t_en+2u : 40u}
.param t_stop={scase == 4 ? t_en+10u : 40u}
.param t_end={scase == 4 ? t_stop+5u : (scase == 3 ? 14u : 16u)}

* SUPPLIES AND REFERENCE, 1 US RAMPS
vdd VDD 0 pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
vddo VDDO 0 pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd})
vmid MID 0 pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd/2})
vddd VDDD 0 pwl(0 0 {t_vddd} 0 {t_vddd+1u} {vddd})
iref 0 IBIAS pwl(0 0 {t_ibias} 0 {t_ibias+100n} 10u)

* SEQUENCER AT VDDD
vclk CLK 0 pulse(0 {vddd} {t_vddd+1u+0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk} {floor((t_stop-t_vddd-1u)*fclk)})
vrst RST_N 0 pwl(0 0 {t_vddd+1.5u} 0 {t_vddd+1.5u+1n} {vddd})
ven EN 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd} {t_gap} {vddd} {t_gap+1n} 0 {t_gap+1u} 0 {t_gap+1u+1n} {vddd}
+ {t_stop+0.1u} {vddd} {t_stop+0.1u+1n} 0)
xctrl VDDD CLK RST_N EN BIAS_OK EN_BIAS EN_DRIVE READY ishp_ctrl_cosim

vsrc SRC 0 pwl(0 0 {t_vdd} 0 {t_vdd+1u} {vdd/2+0.5})
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k
cload OUT 0 30p

.csparam t_end={t_end}

.control
save v(out) v(mid) i(vddo) v(xdut.xcore.drv) v(vdd) v(ready)
tran 2n $&t_end 0 10n
set wr_singlescale
set wr_vecnames
wrdata sequence.txt v(out) v(mid) i(vddo) v(xdut.xcore.drv) v(vdd) v(ready)
.endc
.end
