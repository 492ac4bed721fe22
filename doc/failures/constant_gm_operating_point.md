# Enabled operating points of the constant-gm input stage

## What was seen

The constant-gm input stage (tail switches feeding boost sections of the other pair, 30 uA summing
sinks, a wider class-AB pair) met its own rows on the schematic where it could be measured: full-range
steps from 0.2 V to VDD-0.2 V settled in 1.8 to 2.2 us at the five corners, against 2.9 to 3.8 us
before, and the unity-gain frequency spread over the input range fell from 2.3 to 2.6 to 1.3 to 1.6
(schematic, levels 0.2 V apart). The ends of the range stay 10 to 25% low, because the output device
leaves saturation at 0.2 V from a rail into the 10 kOhm load, so the spread row of 1.20 needs a wider
output stage as well. Iq and
the 1 V steps held. It was drawn, and the drawn core passed DRC and LVS.

The benches that start fully enabled from DC (loop, gain and the open-loop sweep of the gbw and model
benches) then lost operating points at the cold corners and at ss_hot. Gmin stepping, source stepping
and ngspice's transient fallback all failed, or the fallback ended in a state with OUT stuck near VDD.
On the extracted core, 3 of the 30 loop cases (ff_cold and sf_cold) and the gain case at ss_cold fell
back to ngspice's transient operating point or failed. The old stage converges in every case on the
extracted core.

## What was tried

Each of these was run at ss_cold, ff_cold and sf_cold on the schematic, on a scan of 19 input levels:

- options gmin=1e-11, abstol=1e-11, vntol=1e-5, itl1=500, gminsteps and srcsteps of 40, klu;
- optran with a smaller step, and with a supply ramp (the second gave wrong states at every level);
- a nodeset of OUT and FB at IN, which cured some levels on the schematic but made the old stage lose
  14 of its 30 extracted loop cases, so it was withdrawn;
- a transient start-up from power-down before the operating point;
- a clamp diode from IBIAS to VDD on the bench reference, since the failed runs report trouble at IBIAS;
- the P wells on their sources or on VDD, the bleeds on the boost sections or on the mirror inputs, the
  VDD-good detector in or out.

None removed the failures. The failing points move with every change, which points at a numerical
hazard of the enabled operating point, not at a second state of the circuit: every transient bench,
which starts from power-down, settles correctly at every corner.

## Fix

None yet, so the stage is not in this release and the old input stage stays. The loop and gain decks
now check that OUT follows IN at their operating point and write no data otherwise, so a wrong
fallback state can no longer pass as a measurement. The next step is an operating point taken from a
transient start-up and handed to the AC run as a full nodeset, which needs two ngspice runs a case.

## The stage as it was drawn

For the next attempt, the stage that met its rows on the schematic:

| Devices | Size (W/L, fingers) | Nets (D G S B) |
|---|---|---|
| XMNB1, XMNB2 (N boost section) | 12/4 um, 4 | TL/TR, FB/IN, SNB, VSS |
| XMPB1, XMPB2 (P boost section) | 40/4 um, 4 | BL/BR, FB/IN, SPB, VDD |
| XMSWN, XMSWP (tail switches) | 16/4 um and 32/4 um, 4 | QP VREFN SN VSS; QN VREFP SP VDD |
| XMQP1, XMQP2 (into the P section, 1.25) | 16/4 and 20/4 um | QP QP VDD VDD; SPB QP VDD VDD |
| XMQN1, XMQN2 (into the N section, 0.75) | 8/4 and 6/4 um | QN QN VSS VSS; SNB QN VSS VSS |
| XMRFP, XMDN (VREFN) | 8/4 and 1/8 um | VREFN VBPT VDD VDD; VREFN VREFN VSS VSS |
| XMRFN, XMDP (VREFP) | 4/8 and 4/8 um | VREFP VBNT VSS VSS; VREFP VREFP VDD VDD |
| XMKN, XMKP (bleeds, 0.5 uA) | 1/8 and 2/4 um | QP VBNT VSS VSS; QN VBPT VDD VDD |
| XMS1, XMS2 (summing sinks, 30 uA) | 60/8 um, 6 | as before |
| XMFP, XMAP and XMFN, XMAN | 13.2/1 and 4.4/1 um, 4 | as before |

The main pairs' wells and XMSWP sit on VDD, and weak power-down switches hold SNB, SPB, VREFN, VREFP, QN
and QP at a rail. Iq came to 56 to 64 uA over the five corners and the supply to 177 uA at tt
(schematic).
