ishp_core VDD trip of BIAS_OK, bias enabled and reference connected

.include $ROOT/spice/ishp_core.spice

* SUPPLY RAMP, 50 MV/US EACH WAY
.param v_low=1.7 v_high=3.0 t_ramp=26u
vdd VDD 0 pwl(0 {v_low} 2u {v_low} {2u+t_ramp} {v_high} {4u+t_ramp} {v_high} {4u+2*t_ramp} {v_low} {6u+2*t_ramp} {v_low})
vddo VDDO VDD 0
vddd VDDD 0 dc {vddd}
iref 0 IBIAS dc 10u
bmid MID 0 v=v(vdd)/2

ven_bias EN_BIAS 0 dc {vddd}
ven_drive EN_DRIVE 0 dc 0

xdut VDD 0 VDDO 0 VDDD IBIAS MID MID OUT EN_BIAS EN_DRIVE BIAS_OK ishp_core
rload OUT MID 10k
cload OUT 0 30p

.csparam t_end={6u+2*t_ramp}

.control
save v(vdd) v(vddd) v(bias_ok)
tran 10n $&t_end 0 50n
set wr_singlescale
set wr_vecnames
wrdata vddtrip.txt v(vdd) v(vddd) v(bias_ok)
.endc
.end
