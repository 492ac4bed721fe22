ishp_core follower loop gain by Tian's method

.include $ROOT/spice/ishp_core.spice
.include $ROOT/tb/supplies.inc

* vsel 0, 1, 2 puts IN at 0.2 V, VDD/2, VDD-0.2 V; rl 1T leaves 30 pF alone
.param vsel=1 rl=10k
.param vin={vsel == 0 ? 0.2 : (vsel == 1 ? vdd/2 : vdd-0.2)}

ven_bias EN_BIAS 0 dc {vddd}
ven_drive EN_DRIVE 0 dc {vddd}

vsrc SRC 0 dc {vin}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN FB OUT EN_BIAS EN_DRIVE BIAS_OK ishp_core
rload OUT MID {rl}
cload OUT 0 30p

* LOOP PROBE
vprobe OUT FB dc 0 ac 1
iprobe 0 FB dc 0 ac 0

.control
* ngspice's transient fallback can end in an operating point that does not follow IN; such a run writes
* no data, so that the measurement fails.
save v(fb) v(in) i(vprobe)
set wr_singlescale
set wr_vecnames
op
if abs(v(fb) - v(in)) < 10m
  ac dec 20 10 100meg
  wrdata loop_v.txt v(fb) i(vprobe)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 10 100meg
  wrdata loop_i.txt v(fb) i(vprobe)
else
  echo "Error: the operating point has FB at $&v(fb) V, IN at $&v(in) V"
end
.endc
.end
