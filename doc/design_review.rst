Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan.
Each finding below is a failing case that they worked through by hand. The plan was fixed for each one,
no limit was eased, and every finding is covered by a testbench row that runs in sign-off.
A second reading of the plan added S1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Between en_bias and en_drive the clamps hold GP at VDDO and GN at VSSO while the floating
       class-AB pair still sees its bias. About 1 V of overdrive drives 0.5 to 1 mA through both
       clamps, and OUT is driven if a clamp is weaker than about 300 Ohm.
     - costs margin, breaks high impedance
     - The class-AB pair has its own gate nodes (FPG, FNG in ishp_classab). Transmission gates join
       them to VFP and VFN only while DRV is high, and they are pulled to VDD and VSS otherwise.
     - wake rows wake_disabled_excursion and wake_disabled_supply, sequence rows sequence_excursion
       and sequence_supply
   * - R2
     - A power-down switch that blocks IBIAS leaves the 10 uA bench source without a path, so the
       operating point puts the pin near 1e7 V or forward-biases a well. function and wake cannot start.
     - blocks function, wake
     - In power-down an NMOS switch (XMSW in ishp_bias) shorts IBIAS to VSS across the reference diode.
     - function and wake start from power-down at every corner; row ibias_powerdown holds the pin
       voltage in power-down
   * - R3
     - With 40 and 80 cycles, a 50 MHz clock gives 0.8 us and 1.6 us, and at ss_hot OUT is still
       settling when ready rises.
     - ready wrong at a legal clock
     - Counts are sized for 50 MHz. en_drive follows synchronised BIAS_OK by 100 cycles and ready
       follows en_drive by 400 (see S1).
     - wake row wake_ready (ready minus settled time at 20 MHz), row wake_ready_fast_clock at 50 MHz
   * - R4
     - EN falls and the clock stops within two cycles. The synchroniser never sees the fall, so the
       buffer keeps its current and drives the pin.
     - serious in use
     - EN low clears en_bias, en_drive and ready through the asynchronous clear of ishp_ctrl, without
       the clock. The clamps act whenever DRV is low.
     - sequence case 4 (clock stopped, then EN falls) in sequence_excursion and sequence_supply
   * - R5
     - VDD without VDDD leaves each level-shifter latch random. VDDD first with EN high raises ready
       without VDD. IBIAS 3 us late releases an unbiased output.
     - serious in use
     - ishp_lvlshift forces Y low without VDDD. ishp_bias gives BG and BIAS_OK, both low without VDD
       or without the reference. DRV = ED and BG, and ishp_ctrl counts from BIAS_OK and drops ready
       when it falls.
     - sequence cases 0 to 3 in sequence_excursion, sequence_supply and sequence_ready (READY low
       while VDD is missing), row shifter_without_vddd
   * - R6
     - At sf, -40 C, VDD 3.6 V and VDDD 1.08 V, a level shifter sized at ss_cold never flips, so EN
       never reaches the core.
     - blocks function, wake
     - Sign-off corner sf_cold. Long-L series PMOS limit the latch pull-ups in ishp_lvlshift.
     - every row at sf_cold, rows shifter_delay_rise and shifter_delay_fall
   * - R7
     - With one 1 kOhm Rz below 1/gm of each output device, the zero stays in the right half-plane
       and the phase margin falls to about 54 deg at ff_cold.
     - blocks phase_margin
     - GBW of 2 MHz with two 5 pF Miller capacitors. Each branch has its own 3.4 kOhm rppd, above 1/gm
       of its device at Iq minus 30%.
     - loop, six cases at every corner
   * - R8
     - With 15 uA sinks and 10 uA tails a fully steered pair cuts off one cascode, and the slew rate
       drops to 1.1 V/us on one pair at ss_cold.
     - costs margin on settling
     - Summing sinks of 20 uA, so each branch carries 15 uA and still conducts at full steer. The
       floating devices are 1.5 times as wide as their replicas.
     - step rise and fall at every corner
   * - R9
     - 58 dB and 20 dB give 78 dB, not 80 dB, and at ss_hot the total is about 73 dB against the
       70 dB row.
     - costs margin on dc_gain
     - First stage with L of 1 um or more in the summing cascodes and 4 um or more in the mirrors and
       sinks.
     - gain at every corner
   * - R10
     - Replicas sit at Vds = Vgs and the output devices at VDD/2, so drain-induced barrier lowering
       moves Iq with supply, to about 0.84 of typical at ss_cold.
     - costs margin on iq_output
     - Output, floating and replica devices share L = 1 um.
     - iq at every corner, stretch row iq_output_tight
   * - R11
     - At ss_cold a step from 0.85 to 1.85 V spends each end on one pair. A one-pole model with the
       mid-supply pole settles 36% short, and one with a single-pair pole 26% long.
     - blocks the model rows
     - The model's GBW follows the input level. The model bench sweeps the open-loop gain from 0.2 V
       to VDD-0.2 V in 0.1 V steps and fits each pair's GBW and turn-on to it. Rising and falling slew
       are separate, and the output pole follows OUT (design failure note "Model settling with one
       output pole").
     - rows model_icarus and model_verilator at every corner
   * - S1
     - At 50 MHz and 2.7 V, a 30 pF load starting at the opposite rail (IN = 2.5 V) needs 4 to
       4.75 us after en_drive, but ready rose 200 cycles (4 us) after it. The wake case at 20 MHz
       into 10 kOhm starts only 0.5 V from its target, so it could not show this.
     - ready wrong at a legal clock
     - ready follows en_drive by 400 cycles (8 us at 50 MHz).
     - row wake_ready_fast_clock: wake at 50 MHz into 30 pF alone, from 0 V to VDD-0.2 V and from VDD
       to 0.2 V, at every corner

Review of the first circuit
---------------------------

The first circuit met every binding row on the schematic. Its netlists, decks and a few waveforms were then
read in the same way, and the findings below were fixed in the circuit before the core was drawn.
Figures come from `signoff run signoff/ishpinbuffer.toml` on the extracted core unless a row says
schematic, and the before and after figures of R14 from `signoff sim ... iq --corner tt --at vdd=2.7`
(and 3.6) and the psrr bench.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The enable pin powers the buffer down, but no bench measured what it then draws, so a device
       left on in power-down would pass every row.
     - hides a datasheet figure
     - Bench powerdown: VDD, VDDO and VDDD current with EN low and the 10 uA reference connected,
       from the end of a transient. The reference's own current returns to VSS through XMSW and is not
       counted. Worst 0.42 uA at sf_cold.
     - row powerdown_supply (at most 1 uA) at every corner
   * - R13
     - In power-down the folded-cascode nodes, the class-AB stacks, NR and NBN had no DC path, and
       every run needed rshunt=1e12, which would also hide such nodes in an extracted netlist.
     - costs robustness
     - Minimum switches on EB and EBB give every such node a rail. SN is pulled to VDD and SP to VSS,
       which holds both input pairs off at any input level with no current path. NR is tied to DRV
       while ED is low. The eight switches of the input stage are weak (w 0.5 um, l 2 um), because
       a strong one kicked GP through the drawn bus when the bias was switched off. The shunt is gone
       from the simulation options. The VDDD-side nodes a_inv and
       a_buf sit between devices whose terminals are all at 0 V while VDDD is absent, so they need no
       switch.
     - operating point of every bench at every corner without the shunt (one loop case, ss_cold,
       30 pF alone, input at VDD-0.2 V, converges only by ngspice's transient operating point, as it
       did with the shunt)
   * - R14
     - The reference mirrors XMB1 to XMB3 and XMP4 to XMP6 were plain, with drains volts apart from
       their diodes.
     - departs from the specification
     - Self-biased cascoded mirrors with no new branch. A 20 kOhm rppd in each input branch (XRBN in
       the IBIAS branch, XRBP in the VBPT branch) lifts the cascode gate 0.2 V above the mirror gate,
       so each mirror device sits at about 0.25 V. Every cascode gate comes from the forced input
       current, never from a branch that it cascodes. The IBIAS pin sits at 1.17 V at ss_cold. Iq at
       tt was 57.5 and 62.2 uA at 2.7 and 3.6 V before (schematic), 57.6 and 61.7 uA right after the
       change (schematic), and is 57.5 and 62.3 uA on the extracted core after the later finger and
       stack-source changes. PSRR at 1 kHz stays at 66.6 dB at ss_hot in all three, because it is set
       by the signal path, not by the bias mirrors.
     - iq, psrr and wake (restart from power-down) at every corner
   * - R15
     - The d_cosim bridge and the enable sources drive the level-shifter inputs as ideal sources, and
       BIAS_OK sees no load.
     - bench realism
     - In every deck that runs the sequencer, an sg13g2_buf_1 on VDDD drives each shifter input, and
       BIAS_OK enters the logic through the input of another. The buffers are simulated from the kit's
       layout, extracted.
     - function, wake and sequence at every corner
   * - R16
     - Iq rests on the matching of the replica stacks against the output and floating devices, but only
       the offset had a mismatch run.
     - unshown
     - 40-sample fixed-seed mismatch run of the iq bench at tt: 54.6 to 66.1 uA.
     - row iq_mismatch (every sample within 42 to 78 uA)
   * - R17
     - XMN and XMCN had their bulk on VSSO over one p-substrate, and the loop's PMOS sat on five bulk
       nets, so they could not share one well.
     - blocks LVS and the matching asked
     - Every NMOS bulk is VSS. The loop's PMOS (XMRP, XMRAP, XMFP, XMAP) share one n-well on VDD, and
       the body effect stays matched across the loop because XMRAP and XMAP both sit one Vsg below VDD.
       XMP keeps its own well on VDDO beside them, in the same orientation.
     - LVS of the drawn core in signoff/ishp_core.toml
   * - R18
     - Drawn dummies are extra devices against a schematic that has none, and a dummy sharing diffusion
       with a pair device is never a shorted one.
     - blocks LVS
     - Every dummy is drawn with gate, source, drain and bulk on one net (VDD, VDDO, VSS or the P pair's
       well SP). Where a dummy shares a diffusion column, that column is already on the dummy's net (the
       VDDO sources of XMP, the VSS ends of the mirror rows). LVS drops such shorted devices, so the
       schematics carry no dummies.
     - LVS of the drawn core
