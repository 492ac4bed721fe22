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

Review of the drawn core
------------------------

One reviewer read the leaf schematics, the top, the sequencer, every deck, the measurement code and the
layout script of the drawn core, and its cases were checked on the extracted core where a bench could show
them. Figures come from `signoff run signoff/ishpinbuffer.toml` on the extracted core unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - BIAS_OK needs only the reference, so it rises at VDD = 1.15 to 1.36 V. A slow VDD ramp or a
       brown-out with EN high raises READY where OUT cannot follow IN, and no unpowered interval of the
       sequence bench outlasted the 500-cycle count, so sequence_ready could not fail.
     - a check that cannot fail, READY wrong in use
     - Sequence cases now run at 50 MHz and each unpowered interval outlasts the count. The VDD-good
       detector (trip 2.0 to 2.6 V with hysteresis, ANDed into BG) was designed and drawn, but it is not
       built yet: it stays out with the constant-gm stage it was drawn with.
     - sequence_ready at 50 MHz; the detector's trip rows and the slow-ramp and brown-out cases are not
       built yet (signoff/pending)
   * - R20
     - The disabled-excursion rows ran only wcase 0, whose 10 kOhm load bleeds the kick of the P pair's
       well away. Into 30 pF alone with OUT held at a rail the kick is about 20 mV extracted, and the
       schematic showed 43 mV at ff_cold.
     - costs margin, row too narrow
     - The wake bench gains 30 pF cases with OUT held 0.1 V from each rail, at enable and at disable. The
       well swing is unchanged in this release (see the note on the kick at disable).
     - rows wake_disabled_excursion_alone, wake_disabled_supply_alone, wake_disable_excursion and
       wake_disable_supply at wcase 1 to 4, every corner
   * - R21
     - A runt low pulse on en, or a partial clear, can clear en_drive while the count stays past 100, and
       en_drive was set only at count == 99. With the clock stopped, a lost reference drops DRV but
       leaves READY high.
     - READY wrong in use
     - en_drive and ready are decoded from the count on every cycle (count >= 99, count >= 499). Raw
       BIAS_OK joins EN and reset in the asynchronous clear of the count and outputs, so ready falls at
       once and only rises after a full count once the reference is back.
     - logic bench cases of a forced partial clear and of BIAS_OK falling with the clock stopped, at 20
       and 50 MHz (both fail on the old RTL); flow rerun
   * - R22
     - XMRP is drawn alone in the VDD well and XMRN as an island between the halves of XMN, so the
       replicas see other diffusion lengths than their output devices.
     - matching undermined, unseen
     - Not built yet. The replicas were drawn as end fingers of the output rows, with XMRP moved to
       VDDO, and LVS matched. Iq then read 4.8 uA higher, because the VFP stack is fed from VDDO, and the
       fast power-down edge of PS in the VDDO well drew a 76 uA spike at ff_cold (sequence case 3). A
       weak XMPDS was drawn as the cure but has not been run through the sequence bench.
     - not built yet (signoff/pending)

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Trims taken from a fixed tail inject the same current at VDD/2 and correct the summing stage twice.
     - trim useless at mid-supply
     - Each trim is a small copy of its pair that follows the pair's current, with a gate offset from an
       rppd ladder.
     - not built yet: trimmed offset rows over 40 samples
   * - B2
     - A correction of I_trim/gm from the flat reference drifts by 1 mV over temperature above 3.5 mV.
     - drift row fails
     - The gm-tracking trim makes the correction a ladder voltage.
     - not built yet: drift row
   * - B3
     - Scaling every bias current by four at the IBIAS diode also scales the bias-good detector, so BG
       falls in low-power mode.
     - LP mode cannot work
     - The detector's mirror is scaled with LP, so its threshold holds against the reference.
     - not built yet: LP rows and an LP toggle case in sequence and function
   * - B4
     - In LP the falling slew is about 0.38 V/us, so READY rises before OUT settles at ss_hot and 50 MHz.
     - READY before settling
     - ishp_ctrl counts four times longer before ready in LP.
     - not built yet: wake_ready rows in LP
   * - B5
     - The trim search needs about 920 enabled solutions for 40 samples, 6 to 38 minutes on 8 cores.
     - CI time
     - Each search step is a DC operating point with its convergence checked; fewer samples in CI if
       needed, and the 40-sample record as a make target.
     - not built yet: CI time in the README
