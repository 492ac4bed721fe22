ishpinbuffer wake from EN rising through the enable sequencer

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc
.include $ROOT/tb/ctrl.inc

* wcase 0: IN at VDD/2+0.5 V into 10 kOhm || 30 pF
* wcase 1: IN at VDD-0.2 V into 30 pF alone, held at 0 V while disabled
* wcase 2: IN at 0.2 V into 30 pF alone, held at VDD while disabled
* wcase 3: IN and OUT at 0.1 V into 30 pF alone
* wcase 4: IN and OUT at VDD-0.1 V into 30 pF alone
* Into 30 pF alone EN falls again about 1 us after READY, and the run goes on for 2 us with the output disabled.
.param fclk=20meg wcase=0
.param vin={wcase == 0 ? vdd/2+0.5 : (wcase == 1 ? vdd-0.2 : (wcase == 2 ? 0.2 : (wcase == 3 ? 0.1 : vdd-0.1)))}
.param rl={wcase == 0 ? 10k : 1T}
.param vstart={wcase == 0 ? vdd/2 : (wcase == 1 ? 0 : (wcase == 2 ? vdd : vin))}
.param t_en=1u t_off={t_en+540/fclk+1u} t_end={wcase == 0 ? t_off : t_off+2u}

* SEQUENCER AT VDDD
* The clock is a sine, which sets no breakpoints, so its edges are taken at the time steps. The largest
* step is 0.4 of a period, so every half period holds a time step and no edge is lost. CLK drives no
* analog load.
vclk CLK 0 sin({vddd/2} {vddd/2} {fclk} 0 0 -90)
vrst RST_N 0 pwl(0 0 0.2u 0 0.201u {vddd})
ven EN 0 pwl(0 0 {t_en} 0 {t_en+1n} {vddd} {t_off} {vddd} {t_off+1n} 0)
xctrl VDDD CLK RST_N EN BIAS_OK EN_BIAS EN_DRIVE READY ishp_ctrl_cosim

vsrc SRC 0 dc {vin}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID {rl}
cload OUT 0 30p
.ic v(out)={vstart}

.csparam t_end={t_end}
.csparam t_max={min(10n, 0.4/fclk)}

.control
save v(en) v(ready) v(out) v(ibias) i(vddo) v(xdut.xcore.drv)
tran 2n $&t_end 0 $&t_max
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(ready) v(out) v(ibias) i(vddo) v(xdut.xcore.drv)
.endc
.end
