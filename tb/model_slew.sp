ishpinbuffer 2 V steps and rail-to-rail input, for the model's slew rates and output swing

.include $ROOT/spice/ishp_core.spice
.include $ROOT/spice/ishpinbuffer.spice
.include $ROOT/tb/supplies.inc

xenable EN_BIAS EN_DRIVE enable_drivers

* INPUT FROM 5 KOHM, 20 NS EDGES
* 2 V up at 5 us and down at 9 us about VDD/2, then the input at 0 V from 13 us and at VDD from 17 us.
vsrc SRC 0 pwl(0 {vdd/2-1} 5u {vdd/2-1} 5.02u {vdd/2+1} 9u {vdd/2+1} 9.02u {vdd/2-1}
+ 13u {vdd/2-1} 13.02u 0 17u 0 17.02u {vdd} 21u {vdd})
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN OUT EN_BIAS EN_DRIVE BIAS_OK ishpinbuffer
rload OUT MID 10k
cload OUT 0 30p

.control
save v(src) v(out) v(en_bias) v(bias_ok)
tran 2n 21u 0 10n
set wr_singlescale
set wr_vecnames
wrdata slew.txt v(src) v(out) v(en_bias) v(bias_ok)
.endc
.end
