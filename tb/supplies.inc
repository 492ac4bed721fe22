* SUPPLIES AND REFERENCE
vdd VDD 0 dc {vdd} ac 0
vddo VDDO 0 dc {vdd} ac 0
vddd VDDD 0 dc {vddd}
vmid MID 0 dc {vdd/2}
iref 0 IBIAS dc 10u

* ENABLE DRIVERS
* The MCU's logic outputs, 1 kOhm each, released at t_bias and t_drive.
.subckt enable_drivers EN_BIAS EN_DRIVE t_bias=0.2u t_drive=2u
vbias bias_drive 0 pwl(0 0 {t_bias} 0 {t_bias+1n} {vddd})
rbias bias_drive EN_BIAS 1k
vdrive drive_drive 0 pwl(0 0 {t_drive} 0 {t_drive+1n} {vddd})
rdrive drive_drive EN_DRIVE 1k
.ends enable_drivers
