# ishpinbuffer

ishpinbuffer is a unity-gain, rail-to-rail class-AB output buffer in IHP SG13G2 for the analog pins of a
3.3 V microcontroller. It carries on-chip DAC and reference voltages off chip into 10 kOhm in parallel with
30 pF, on a 2.7 to 3.6 V supply from -40 to 125 C.

The amplifier is a two-stage Miller design in sg13_hv devices. A complementary input pair is summed by a
folded cascode. The output pair is biased by floating class-AB control, where two floating transistors
in a translinear loop with replicas of the output devices hold the quiescent current. Miller compensation
uses cap_cmim with an rppd nulling resistor in each branch. An enable sequencer in SystemVerilog, on the
1.2 V core supply, releases the bias and then the output through two level shifters.

```
 VDDD domain                               VDD domain (sg13_hv)
 CLK RST_N EN --> ishp_ctrl --en_bias--> ishp_lvlshift --EB/EBB--> ishp_bias <-- IBIAS (10 uA)
                     ^       --en_drive-> ishp_lvlshift --ED/EDB--+    |  bias lines, BG
                     +------------ BIAS_OK <--------- ishp_bias   |    v
   IN --> ishp_input (N and P pairs, folded cascode) --XT XB GP GN--> ishp_classab (floating
   FB -->                                                              current source, AB pair,
                                                                       translinear stacks)
                     GP GN --> ishp_output (output pair, 2 x Cc + Rz, clamps, DRV = ED and BG) --> OUT
```

## Results

All figures below come from one run of `signoff run signoff/ishpinbuffer.toml` on the schematic
netlists with estimated wire loads, at the five corners of the specification (tt; ss_cold and ss_hot at
2.7 V; ff_cold and sf_cold at 3.6 V). No figure is extracted yet, because the core is not drawn, and the
model rows are not measured because the model does not exist yet.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output-stage quiescent current | 42 to 78 uA | 53.5 to 60.4 uA | ss_cold, tt | schematic |
| 1 V step settling to 1 mV, rising | 3 us | 1.35 us | ss_hot | schematic |
| 1 V step settling to 1 mV, falling | 3 us | 1.24 us | ss_hot | schematic |
| Phase margin, three inputs, two loads | 55 deg | 71.5 deg | ff_cold, 30 pF alone, VDD/2 | schematic |
| Open-loop DC gain into 10 kOhm | 70 dB | 84.2 dB | ss_hot | schematic |
| Deviation from unity gain | 8 mV | 0.20 mV | ss_hot | schematic |
| Input offset sigma, 40 samples | 3 mV | 1.37 mV | tt | schematic |
| Supply current, 3.3 V, 27 C | 360 uA | 157.0 uA | tt | schematic |
| Tracking error, whole IP through its sequence | 10 mV | 0.25 mV | ss_hot | schematic |
| Wake from EN rising, 20 MHz clock | 10 us | 6.34 us | ss_hot | schematic |
| Quiescent current within 15% (stretch) | 51 to 69 uA | 53.5 uA | ss_cold | schematic |
| PSRR at 1 kHz (stretch) | 60 dB | 66.6 dB | ss_hot | schematic |

The project's own rows (sequences while disabled, ready after settling at 20 and 50 MHz, the level
shifter, power-down current, Iq over 40 mismatch samples) are listed in signoff/ishpinbuffer.toml and were met in the same run. What is not built yet, and
every unmet figure, is in signoff/pending, which the test command prints.

## Ports of ishp_core

| Port | Type | Function |
|---|---|---|
| VDD, VSS | supply, 2.7 to 3.6 V | bias, input stage, class-AB control, level-shifter outputs |
| VDDO, VSSO | supply | output devices only, joined to VDD and VSS at the pad ring |
| VDDD | supply, 1.08 to 1.32 V | level-shifter inputs and BIAS_OK |
| IBIAS | current in, 10 uA | reference, shorted to VSS in power-down |
| IN, FB | analog in, 0.2 V to VDD-0.2 V | non-inverting and inverting inputs (FB is tied to OUT at the pad) |
| OUT | analog out | into 10 kOhm to VDD/2 in parallel with 30 pF, or 30 pF alone |
| EN_BIAS, EN_DRIVE | logic in, VDDD levels | bias on, then output released |
| BIAS_OK | logic out, VDDD levels | high while VDD is present and the reference is above about half scale |

ishpinbuffer is ishp_core with FB tied to OUT.

## Running it

The main job runs the 1 V step at the typical corner and prints both settling times.
The test command runs the unit tests of the measurements, prints the open items and runs `signoff run`
on every configuration in signoff/ (about 7 minutes on 8 cores).

```
make setup step
make test
```

`make BENCH CORNER=NAME` runs any one bench at one corner (function, iq, step, loop, gain, linearity,
offset, supply, wake, psrr, sequence, lvlshift).

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
It also needs ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, the IHP SG13G2 PDK in
$PDK_ROOT, GNU make, and Python 3 with NumPy and pytest.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells ishp_bias, ishp_input, ishp_classab, ishp_output, ishp_lvlshift |
| spice/ | hand-written tops ishp_core (with wire loads) and ishpinbuffer |
| rtl/ | ishp_ctrl, the enable sequencer |
| tb/ | ngspice testbenches, the d_cosim harness and the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, and their input cases |
| doc/ | design review table and notes on design failures |

## Notes

- In power-down every node of the bias, the folded cascode and the class-AB control is held at a rail
  by a minimum switch, so the operating point needs no simulator shunt. The IP then draws at most
  0.42 uA from VDD, VDDO and VDDD (powerdown bench, schematic, sf_cold). The 10 uA reference is shorted
  to VSS while disabled, and should be switched off by its owner while the buffer is.
- The real-number model, the logic bench and flow, the layout of ishp_core and the planted faults are
  not built yet. They stand in signoff/pending.
