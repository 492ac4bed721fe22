ishp_core open-loop gain over the input range, IN from 0.2 V to VDD-0.2 V

.include $ROOT/spice/ishp_core.spice
.include $ROOT/tb/supplies.inc

.param level_step=0.1
.csparam supply={vdd}
.csparam level_step={level_step}

ven_bias EN_BIAS 0 dc {vddd}
ven_drive EN_DRIVE 0 dc {vddd}

vsrc SRC 0 dc {vdd/2}
rsrc SRC IN 5k

xdut VDD 0 VDDO 0 VDDD IBIAS IN FB OUT EN_BIAS EN_DRIVE BIAS_OK ishp_core
rload OUT MID 10k
cload OUT 0 30p

* LOOP BREAK
* The follower is closed at DC through lbreak and driven at FB through cbreak. FB is a gate, so the
* break loads nothing and the loop gain is -v(out)/v(fb).
lbreak OUT FB 1g
cbreak FB DRIVE 1
vdrive DRIVE 0 dc 0 ac 1

* One AC run at each input level from 0.2 V to VDD-0.2 V. A level whose operating point does not hold
* OUT within 10 mV of IN (ngspice's transient fallback can end in such a state) writes no loop file,
* so that the measurement fails.
.control
set wr_singlescale
set wr_vecnames
save v(fb) v(out) v(in)
let count = floor((supply/2 - 0.2)/level_step + 1e-6)
let index = 0
let side = -1
while side <= 1
  let k = 0
  while k <= count
    let input = supply/2 + side*k*level_step
    if k = count
      let input = supply/2 + side*(supply/2 - 0.2)
    end
    alter vsrc dc = $&input
    op
    echo "$&input" > level_{$&index}.txt
    if abs(v(out) - v(in)) < 10m
      ac dec 20 10k 100meg
      wrdata loop_{$&index}.txt v(fb) v(out)
    else
      echo "Error: the operating point at IN = $&input V has OUT at $&v(out) V"
    end
    let index = index + 1
    let k = k + 1
  end
  let side = side + 2
end
.endc
.end
