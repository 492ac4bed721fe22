ishp_core open-loop DC gain into 10 kOhm, IN at VDD/2

.include $ROOT/spice/ishp_core.spice
.include $ROOT/tb/supplies.inc

ven_bias EN_BIAS 0 dc {vddd}
ven_drive EN_DRIVE 0 dc {vddd}

vsrc SRC 0 dc {vdd/2} ac 1
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN FB OUT EN_BIAS EN_DRIVE BIAS_OK ishp_core
rload OUT MID 10k

* The loop is closed for DC only, so the operating point is the follower's.
rdc OUT FB 1g
cac FB 0 1

.control
* ngspice's transient fallback can end in an operating point that does not follow IN; such a run writes
* no data, so that the measurement fails.
save v(in) v(fb) v(out)
set wr_singlescale
set wr_vecnames
op
if abs(v(out) - v(in)) < 10m
  ac dec 5 1m 1
  wrdata gain.txt v(in) v(fb) v(out)
else
  echo "Error: the operating point has OUT at $&v(out) V, IN at $&v(in) V"
end
.endc
.end
