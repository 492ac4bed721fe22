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

![ishp_classab](doc/ishp_classab_schematic.png)

The class-AB control, ishp_classab. The two diode stacks at the top set the gate voltages VFP and VFN of
the floating current source (XMFP, XMFN) between the summing nodes XT and XB. Below, the floating
class-AB pair (XMAP, XMAN) between GP and GN takes the same gate voltages through switches that turn it
off while the output is disabled. XMRP and XMRN are replicas of the output devices, so each stack, its
floating transistor and an output device form a translinear loop that sets the quiescent current. The
pictures of all five leaves (doc/*_schematic.png) are generated from the schematics by `make schematics`.

## Results

All figures below come from one run of `signoff run signoff/ishpinbuffer.toml` at the five corners of the
specification (tt; ss_cold and ss_hot at 2.7 V; ff_cold and sf_cold at 3.6 V), which ends SIGNOFF PASS.
Every transistor row is simulated on ishp_core as drawn and extracted by Magic (capacitance only), with
the level shifter of the lvlshift bench and the kit's sg13g2_buf_1 cells of the sequencer decks extracted
the same way. The model rows compare the real-number model with the extracted core, the logic rows are
RTL simulations in Icarus, and the slack and route rows come from the routed OpenROAD flow of ishp_ctrl.
The datasheet (doc/datasheet.md) gives every row with its minimum, typical and maximum.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output-stage quiescent current | 42 to 78 uA | 56.2 to 64.4 uA | ss_cold, ff_cold | extracted |
| 1 V step settling to 1 mV, rising | 3 us | 1.35 us | ss_hot | extracted |
| 1 V step settling to 1 mV, falling | 3 us | 1.23 us | ss_hot | extracted |
| Phase margin, three inputs, two loads | 55 deg | 72.1 deg | ff_cold, 30 pF alone, VDD/2 | extracted |
| Open-loop DC gain into 10 kOhm | 70 dB | 83.7 dB | ss_hot | extracted |
| Deviation from unity gain | 8 mV | 0.21 mV | ss_hot | extracted |
| Input offset sigma, 40 samples | 3 mV | 1.28 mV | tt | extracted |
| Supply current, 3.3 V, 27 C | 360 uA | 156.9 uA | tt | extracted |
| Tracking error, whole IP through its sequence | 10 mV | 0.26 mV | ss_hot | extracted |
| Wake from EN rising, 20 MHz clock | 10 us | 6.40 us | ss_hot | extracted |
| Quiescent current within 15% (stretch) | 51 to 69 uA | 64.4 uA | ff_cold | extracted |
| PSRR at 1 kHz (stretch) | 60 dB | 66.6 dB | ss_hot | extracted |
| Model settling time against the transistors, Icarus | 15% | 7.4% | ff_cold | model and extracted |
| The same in Verilator | 15% | 7.4% | ff_cold | model and extracted |
| Enable logic bench failures | 0 | 0 | | RTL |
| Unknown outputs after reset | 0 | 0 | | RTL |
| Worst slack, slow and fast corner, 5% derate | 0 ns | 0.27 and 0.11 ns | | routed |
| Detailed-route violations | 0 | 0 | | routed |

The project's own rows are listed in signoff/ishpinbuffer.toml and were met in the same run. They cover
the sequences while disabled (clock at 50 MHz, each unpowered interval longer than the 500-cycle count),
ready after settling at 20 and 50 MHz, the level shifter, the power-down current (at most 0.42 uA,
sf_cold), Iq over 40 mismatch samples at tt (54.6 to 66.1 uA) and the output short-circuit current (16.0
mA at ff_cold, against the 20 mA that the output wires are drawn for). Into 30 pF alone with OUT held
near either rail, OUT moves by at most 44.2 mV at enable (ff_cold, OUT at VDD-0.1 V) and 44.4 mV at
disable (sf_cold, OUT at VDD-0.2 V) against 50 mV allowed, which is the kick of the P pair's well.

signoff/pending, which the test command prints, holds what is not built yet: the constant-gm input stage
(designed and drawn, but held back because the enabled operating points of the loop, gain and sweep
benches fail at the cold corners with it), the VDD-good detector and the replicas drawn as fingers of
the output rows, which were drawn with it, and the production offset trim. No figure is unmet.

## Layout

![ishp_core](doc/ishp_core_layout.png)

ishp_core is drawn from the kit's PCells with hand-written placement and wires, as one macro of 250.9 x
137.2 um (34428 um2). layout/draw.py holds the shared drawing helpers, each leaf has a script of its own
(layout/ishp_lvlshift.py, ishp_bias.py, ishp_input.py and ishp_driver.py, the last with the class-AB
control and the output stage), and layout/ishp_core.py places them and joins them. The bias cell with both level shifters above it is on the
left, the input stage in the middle and the class-AB control with the output devices on the right, under
the two Miller capacitors. Inter-block signals run in Metal4 channels below and above the cells, joined by
Metal5. `signoff run signoff/ishp_core.toml` passes DRC (the kit's KLayout deck, without density and
antenna rules) and LVS (Magic and netgen) and holds Iq of the extracted core at every corner.

- Both input pairs are common-centroid in two rows (ABBA over BAAB), with dummies at every row end. The
  folded-cascode mirror and the summing sinks are interdigitated, with their cascodes mirrored beside them.
- The translinear loop is interdigitated in the rows of the output devices, in one orientation and at
  L = 1 um. XMRP is one finger of XMP, and XMRN one finger of XMN in its middle. The loop PMOS share one
  n-well on VDD beside the VDDO well of XMP.
- Every NMOS bulk is VSS, and only VSS taps the substrate, so VSS and VSSO stay separate nets. Every dummy
  has all of its terminals on one net, which LVS drops.
- OUT, VDDO and VSSO are drawn for 20 mA at the kit's maximum current densities (11 years at 105 C). The
  narrowest section is the 12 um Metal3 band that takes OUT to the right edge, and every via level on
  these paths has more than 100 cuts.
- The picture is made by `make picture` (layout/render.py) from the GDS that `make layout` writes.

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
| BIAS_OK | logic out, VDDD levels | high while VDD and the reference are present. It does not track half scale, and at slow, hot corners it stays high with the reference far below half scale. |

ishpinbuffer is ishp_core with FB tied to OUT.

## Running it

The main job runs the 1 V step at the typical corner and prints both settling times.
The test command runs the unit tests of the measurements, prints the open items and runs `signoff run`
on every configuration in signoff/. The last clean-clone run took 15 min 34 s on 8 cores and 102
CPU-minutes (user plus system).

```
make setup step
make test
```

`make BENCH CORNER=NAME` runs any one bench at one corner (function, iq, step, loop, gbw, gain, linearity,
offset, supply, wake, psrr, sequence, lvlshift, powerdown, shortcircuit, model, logic, flow). `make
crossings` runs the shortest bench of each block once at the crossings of the specification's ranges and
writes doc/crossings.md. `make plots` runs the benches behind the datasheet's curves and draws them, and
`make datasheet` writes doc/datasheet.md from doc/datasheet.md.in and the last full sign-off run. `make
schematics` draws the leaf schematics into doc/.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
It also needs ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, Verilator 5, KLayout 0.30
with the kit's PCells, Magic and netgen (which signoff runs for LVS and extraction), OpenROAD-flow-scripts
in $FLOW_HOME with OpenROAD, Yosys and OpenSTA, the IHP SG13G2 PDK in $PDK_ROOT, GNU make, and Python 3
with NumPy and pytest. `make plots` also installs matplotlib, and `make schematics` needs ImageMagick's
convert.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells ishp_bias, ishp_input, ishp_classab, ishp_output, ishp_lvlshift |
| spice/ | hand-written tops ishp_core and ishpinbuffer |
| layout/ | the KLayout scripts that draw ishp_core, one a cell with shared helpers, and its picture script |
| rtl/ | ishp_ctrl, the enable sequencer |
| model/ | the real-number SystemVerilog model of ishpinbuffer |
| flow/ | the OpenROAD flow script of ishp_ctrl, its configuration and constraints |
| tb/ | ngspice testbenches, the model bench, the logic testbenches, the d_cosim harness and the measurement code |
| signoff/ | sign-off configurations (ishpinbuffer of kind models, ishp_core of kind analog), the locked limits and the pending list |
| tests/ | unit tests of the measurements and of the model, their input cases, and the planted faults |
| doc/ | datasheet with its generator, template and plots, pictures of the leaf schematics and of the layout, design review table, crossings and notes on design failures |

## Notes

- In power-down every node of the bias, the folded cascode and the class-AB control is held at a rail
  by a switch, so the operating point needs no simulator shunt. The IP then draws at most 0.42 uA from
  VDD, VDDO and VDDD (powerdown bench, extracted, sf_cold). The 10 uA reference is shorted to VSS while
  disabled, and should be switched off by its owner while the buffer is.
- The loop, gain and gbw benches start fully enabled from DC. ngspice's transient fallback for a failed
  operating point can end in a state where OUT does not follow IN, so these decks check OUT against IN
  at their operating point and write no data otherwise, which fails the measurement.
- The sequencer in the function and wake decks runs on a sine clock, whose edges are taken at the time
  steps, with a largest step of 0.4 of a clock period. A square clock with 1 ns edges cost about 30
  steps a period, and the two decks now run about three times faster with the same figures.
- Four faults are planted, each a patch that signoff applies to a copy: a replica at a fifth of its
  width (iq_output fails), the Miller capacitors at a tenth of their length (phase_margin fails, as the
  model's GBW rises tenfold), a gate left unrouted in the layout (LVS fails, in the ishp_core
  configuration) and the ready count of ishp_ctrl entered as 400 (the logic bench fails).
- In the sequencer decks (function, wake, sequence) an sg13g2_buf_1 on VDDD drives each level-shifter
  input, and BIAS_OK enters the logic through the input of another, as in the synthesised netlist.
