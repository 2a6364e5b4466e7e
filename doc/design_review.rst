===========================
AVEL design review findings
===========================

1. Findings of the design review
================================

The design review of the plan was held before any design work, and the plan was changed for every finding
without easing a limit of the specification (Design review of the AVEL plan, sections 1 and 2). Each finding is closed here only by the
test or run that shows its fix. Until that exists, the finding stays open and names the step of the order
of work (AVEL architecture, section 12) that will add it.

The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - With the clock running, an ideal 60 dB OTA read 0.99 % on the settling figure, because every
       later f2 leaks Y1/A.
     - The switches are frozen in f2 after the step. The step is the largest of the loop at -6 dBFS
       (0.49 FS) and FS/4, and the worse is reported.
     - Covered by ``tests/test_ota1_step.py``. An ideal 60 dB OTA reads 8.3e-6 % on ``ota1_step``, and a
       one-pole OTA agrees within 10 % with the response of the same network from an AC run, which a copy
       that steps at the f2 edge fails (run at commit 40db8b2). On the extracted OTA1 the sign-off run at
       commit 48b5589 reads 4.0e-4, 6.6e-3 and 1.7e-4 % at tt, ss_hot and ff_cold.
   * - R2
     - critical
     - The ngspice loop took 6.7 CPU minutes per OSR 32 run, and 43 runs came to about 290 CPU minutes.
     - The rows use ``avel.model.loop`` fed by transistor-level measurements, and the ngspice loop is a study
       outside CI that must agree within 1 dB.
     - Open, steps 7 and 8 (run count and CPU time in every bench log, ``.ci/run`` within 60 minutes on
       2 cores).
   * - R3
     - major
     - A shared DAC bottom plate at code 4 draws 3.6 mA per side, and the level is set by switch
       resistance.
     - Every Cs1 unit has its own bottom-plate node, its own LVT gate in f1 and its own DAC pair in f2.
     - Open, step 8 (16 bottom-plate nets in LVS of ``avel_dsm``, every plate within 1 mV of its rail in
       ``tran`` at code 5).
   * - R4
     - major
     - With the clock parked, the switched-capacitor CMFB floats and the AC operating point is wrong
       (outputs at 0.24 V).
     - AC decks drive the CMFB control node from an ideal common-mode sense, and transient decks set it
       with ``.ic``.
     - Covered on the schematic. In ``make report-ota`` at commit 4820fbd, ``ota1_ac`` holds the
       output common mode within 4.6 mV of VDD/2, and ``make check-cmfb`` at the same commit agrees
       with a ramp on the clocked CMFB within 0.73 dB at every corner (``tests/test_cmfb_ramp.py`` runs it at tt). The comparison first read the AC bench
       6.0 to 7.3 dB high, because the reset of CS loads each output like a resistor of one period over
       CS, so the AC bench now holds that load and CS is a 2 um unit (README section 4.5). On the
       extracted OTA1 of commit 8769365 the ramp read the AC bench 3.9 to 4.8 dB high, because its
       replica of the CS plate had no wiring, so the bench now takes the load from a copy of the cell.
       ``python -m avel.checks.cmfb_ramp --netlist build/extracted/avel_ota1.spice`` at commit 8b50956
       then agrees within 0.44 dB at every corner, and the sign-off run at commit 48b5589 holds the output common
       mode of ``ota1_ac`` within 4.6 mV of VDD/2.
   * - R5
     - major
     - Cx kept X(0) through reset, so Y1 and Y2 peaked at 0.50 FS and SINAD at OSR 32 fell to 51.8 dB at
       -4 dBFS at ss_hot.
     - The input plates of Cx are held at VCM while ``rst`` is high.
     - Partly covered. ``tests/test_loop.py`` runs ``avel.model.loop`` with both OTAs clipped 0.35 V from
       the rails at ss_hot (1.62 V). At commit 02fda05 the peaks at -6 dBFS were 0.248 FS in Y1 and
       0.434 FS in Y2 with no clipping, and at -3 dBFS Y2 reached 0.536 FS, still unclipped, with 70.59
       dB at OSR 32. The patch ``tests/faults/loop_keep_feedforward.patch`` keeps Cx on X through reset,
       and the tests show the first two codes both 4 and clipping at -4 dBFS. The ``tran`` peaks wait
       for step 8.
   * - R6
     - major
     - The OTA1 budget used typical capacitors and a FS/4 step, and a 0.49 FS step ended at 0.28 %.
     - The budget is set at ss_hot with gm of at least 170 uS and a tail of at least 25 uA.
     - Covered on the schematic. ``ota1_step`` at ss_hot read 0.0025 % for 0.73 FS and 7.9e-6 % for
       FS/4 in the sign-off run at commit 4820fbd. At the 3.5 um unit the hand budget needs 86.2 uS and
       a tail of 25.3 uA (``python -m avel.sizing.hand``), and OTA1 has 219 uS and 30 uA at ss_hot. On the
       extracted OTA1 the sign-off run at commit 48b5589 reads 0.0066 % for 0.73 FS and 9.4e-5 % for FS/4
       at ss_hot, and the crossing runs read at most 0.0028 % (OTA1 at the crossing runs, section 3).
   * - R7
     - major
     - Every MIM unit reads the same value under any seed, and the reset residual ran without OTA
       offset.
     - Every unit is measured by an AC current under the sample's models, and the stretch rows with 40
       samples include ``reset_residual_mc``.
     - Open, steps 7 and 8 (two seeds give different unit values, SFDR spreads across the samples of
       ``sinad_osr32_mc``).
   * - R8
     - major
     - Gate-body of the bootstrapped switch exceeds 1.98 V in every on-phase, and a single discharge
       cascode sees 2.20 V.
     - Gate-body is checked only while the channel is off, and the discharge path has two cascodes.
     - Partly covered. ``make check-voltages`` runs the check at ff, -40 C and 1.98 V with the input
       at each rail and ramped between them, and ``tests/test_stress.py`` shows it failing on
       ``tests/faults/bootstrap_one_cascode.patch`` with 2.47 V across XMD2. Gate-body while on no
       longer fails (1.84 V worst while off), because the switch devices sit on a p-well tied to the
       bottom plate. The healthy switch still breaks the exact 1.98 V limit by up to 35 mV at clock
       edges (Device voltages of the bootstrapped switch, sections 1 and 4), so the proof stays on
       ``signoff/pending``.
   * - R9
     - major
     - A loop run that aborts under a pending row reads as OPEN with exit 0, so CI stays green.
     - ``avel.checks.gate`` fails on any error item unless the reason of its pending row starts with
       ``tool:``, and ``.ci/run`` runs it on every report.
     - ``tests/test_gate.py`` and the gate in ``.ci/run``. The review's own test (a patch that makes
       the loop post script exit 1) waits for the loop bench of step 7.
   * - R10
     - major
     - The half-width pair lowers the gain by only 1.0 to 2.7 dB, so an OTA with margin passes both
       rows with the fault.
     - Sizing margins are set for robustness only, the effect is measured, and a miss is listed with its
       figures.
     - Covered by the fault entries ``ota1_half_pair_gain`` and ``ota1_half_pair_settling`` of
       ``signoff/modulator.toml``, whose patch halves the pair in the schematic and the layout. The
       sign-off run at commit 48b5589 measures both on the extracted cells. The gain falls from 61.25 to
       59.07 dB at ss_hot, so the gain row catches the patch, and the settling error at ss_hot moves from
       6.6e-3 to 6.5e-3 %, so the settling row misses it, which ``signoff/pending`` lists (README section
       4.9).
   * - R11
     - major
     - An opened DAC unit reads as nominal when MIMs are collected on the summing node, or crashes a
       reader keyed by bit net.
     - Each unit is the AC capacitance between its own bit net and the summing node, and a value near
       zero is accepted.
     - Partly covered. ``tests/test_capunits_c.py`` runs the ``capunits_c`` bench on netlists in
       ``tests/cases/capunits_c``. At commit 90ba0d2 the unit with its bit net cut read 0.12 fF (its
       wiring coupling alone) and the spread became 99.7 % without the command failing, while a
       truncated and a garbled netlist make it exit 1. The same bench gives ``mim_unit_spread`` on the extracted
       ``avel_capunits_dac``. In ``avel.model.loop`` one Cs1 unit at 0 fF gave 25.65 dB at OSR 32 at commit
       02fda05 (``tests/test_loop.py``). The loop bench that feeds measured units to the model waits
       for step 7.

2. Second review
================

A second review of the plan found four cases, and each changed the plan (Design review of the AVEL plan,
section 3). The later review of those fixes changed S1 again (section 3 below). Each case is listed in
``signoff/pending`` until the test or run that covers it exists.

The cases and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - No row judged a whole conversion at ss_hot or ff_cold. A slew-dependent settling error of 8 % at
       a 0.5 FS step lowered SINAD at OSR 32 from 68.1 to 59.5 dB in the review model.
     - The binding rows ``conversion_agreement`` and ``decision_delay`` judge ``tran``, and both
       ``ota1_step`` and ``avel.model.loop`` take the 4 ns decision budget off f2.
     - Partly covered. ``avel.model.loop`` shortens the f2 window by the decision delay, and
       ``tests/test_loop.py`` runs it with the OTA1 prototype figures at ss_hot. At commit 02fda05 a
       40 ns delay lowered SINAD at OSR 32 only from 68.13 to 68.05 dB, and at OSR 128 from 92.09 to
       86.74 dB. ``ota1_step`` (step 5) and both ``tran`` rows at three corners (step 8) are open.
   * - S2
     - major
     - A PMOS output in ``avel_bias`` sources into the ``ibias`` diode, leaves both OTAs off, and every row
       passes. The pin sits near 0.42 V at ss, -40 C and 1.62 V, not at 0.9 V.
     - ``avel_bias`` sinks through an NMOS branch, ``bias_dc`` holds its output at 0.4 V, and ``tran``
       drives ``avel_dsm`` from the extracted ``avel_bias``.
     - Open, steps 8 and 10 (the ``tran`` rows, ``bias_compliance``).
   * - S3
     - major
     - A core stuck near zero reaches 95 % of its own final current at once, and a 1 us ramp can start a
       core by coupling alone.
     - ``startup_us`` refers to the live DC current found with a nodeset, a current that never reaches it
       fails, and ``bias_startup_slow`` repeats the check after a 10 ms ramp.
     - Open, step 10 (a patch that opens the start-up branch fails ``bias_startup_slow``).
   * - S4
     - major
     - OTA1 flicker noise was modelled as white, while reset does not store the OTA1 offset. 100 uV rms of
       in-band flicker noise caps SINAD at OSR 128 near 76 dB, where independent draws read about 87 dB.
     - The flicker part of the OTA1 input noise from ``.noise`` enters ``avel.model.loop`` as one 1/f sequence
       running across conversions, and the OTA1 pair area is part of the sizing study.
     - Covered on the schematic. ``avel.model.loop`` adds one 1/f sequence that runs across conversions
       and resets, and a sequence with exactly (100 uV)^2 below fs/256 gave 75.94 dB at OSR 128 at commit
       02fda05 (``tests/test_loop.py``). ``avel.model.ota_noise`` fits the ``.noise`` run of OTA1 and
       feeds its flicker part to the loop. At commit 7c701e4 it read 20.4 uV rms in band at ss_hot, and
       SINAD at OSR 128 fell from 84.92 to 81.78 dB with the OTA noise. The OTA study minimises gate area
       and does not constrain the flicker noise, which is reported for the chosen sizes only.

3. Review of the second review's fixes
======================================

One reviewer read the specification and the changed plan, and its five findings changed the plan again
(Design review of the AVEL plan, section 4).

The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - critical
     - A decimated comparison of ``tran`` with ``avel.model.loop`` near the tone's peak cannot see a dead OTA1
       (0 counts at a DAC level) or an 8 % settling error (2 counts).
     - ``conversion_agreement`` compares every cycle's integrator change with the loop equations, at most
       1.5 % of FS, with the conversion midway between two DAC levels.
     - Open, step 8 (the row at three corners, and a patch that stops OTA1 fails it).
   * - T2
     - major
     - A tone given in volts against a model at 1.8 V differs by 99 counts at ss_hot and ff_cold on a
       healthy ratiometric modulator.
     - ``tran`` gives every input as a share of FS at the corner's VDD, and the prediction uses that VDD.
     - Open, step 8 (the row passes at ss_hot and ff_cold on the healthy design).
   * - T3
     - major
     - ``ota1_step`` stepped at the f2 edge, so 0.1 % on the bench ends the real f2 at 0.16 to 0.21 %
       after a 4 ns decision.
     - The step starts 4 ns after the f2 edge, and ``decision_delay`` holds that budget.
     - Open, steps 5 and 8 (``ota1_step`` and ``decision_delay`` at three corners).
   * - T4
     - major
     - The loop bench holds neither the clock generator nor the sampling network, so it cannot measure
       the decision delay.
     - The delay is measured in ``tran``, and ``avel.model.loop`` uses the 4 ns budget that the row holds.
     - Open, step 8 (``decision_delay`` at three corners).
   * - T5
     - major
     - The joined ``ibias`` diode sits at 0.63 to 0.81 V at the CI corners, so a sink that drops out below
       0.55 V passes every binding row.
     - ``bias_dc`` loads the output with the ``ibias`` diode and also holds it at 0.4 V, and
       ``bias_compliance`` limits the change to 5 %.
     - Open, step 10 (the row at three corners, the cold crossing run of ``bias_dc``).

4. Review of the quantizer, clock and sampling plan
===================================================

When the unit capacitor study chose a 3.5 um unit, the quantizer, the clock generator, the sampling
network and the capacitor stages were written into the plan, and one reviewer broke them at their limits
and mode changes (Design review of the AVEL plan, section 6). The specification gained the rows
``comp_decision``, ``quant_thresholds``, ``clock_gap_min``, ``clock_gap_max``, ``early_lead`` and
``o2_common_mode``.

The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - critical
     - Finding the thresholds by a ramp takes 320 to 380 decisions a run, about 130 CPU minutes over the
       loop bench, which pushes CI to about 100 minutes on 2 cores.
     - Every threshold is found by successive approximation, and the 40 mismatch runs search all eight
       comparators together.
     - Partly covered. ``quant_thresholds`` finds each threshold by successive approximation in 74
       transients a corner (a warm-up and 73 decisions), and its ideal bank searches all eight comparators
       together in ten decisions. With a prototype schematic comparator on the extracted OTA2 and ladder a corner took
       413 to 519 CPU s, and the modulator sign-off run at commit bb727f1 took 53.5 CPU minutes. The 40
       mismatch runs of the loop bench wait for step 7.
   * - U2
     - major
     - A common-mode difference of 30 mV between o2 and tap 16 moved the k = 7 threshold by 62 mV, and
       thresholds 0.25 LSB low raise the largest f2 step from 0.47 FS to 0.71 FS, which ``ota1_step``
       did not test.
     - ``quant_thresholds`` drives the bank from the extracted OTA2, ``o2_common_mode`` holds o2 within
       5 mV of tap 16, and ``ota1_step`` takes the largest step with the thresholds at their limit.
     - Partly covered. ``ota1_step`` takes 0.73 FS, the larger of the loop's 0.7101 FS at OSR 32 and
       0.7295 FS at OSR 128 with every threshold 0.25 LSB towards zero (``loop.ota1_step_fs`` at commit
       40db8b2), and ``tests/test_ota1_step.py``
       holds the deck to that figure. ``quant_thresholds`` runs on the extracted OTA2, ladder and
       comparators and reads ``error_lsb`` 0.236, 0.189 and 0.210 at tt, ss_hot and ff_cold (``signoff
       sim`` at commit 99f3965), with o2 29.0, 17.3 and 37.8 mV below tap 16. The thresholds spread, so
       the loop's largest f2 step on them is 0.476 to 0.489 FS. ``o2_common_mode`` waits for ``tran``
       (step 8).
   * - U3
     - major
     - ``bootstrap_ron_ratio`` measured the switch in series with a transmission gate that is itself
       about as resistive, and the gate alone varies by 3.54 at ss, -40 C and 1.62 V.
     - One boost network per side drives eight NMOS sampling switches, one to each bottom plate.
     - Open, step 6 (``bootstrap_ron_ratio`` on the new path at three corners and at the cold crossing,
       and the device-voltage check of the sampling network in operation).

5. Review of the held-input comparator
======================================

The first comparator drove its pair gates from o2 and the taps directly. In ``quant_thresholds`` on the
schematics its thresholds lay 0.25 to 0.49 LSB off, because the kick of eight comparators on o2 and of two
on each tap did not balance, and more tap capacitance made it worse (README section 5.5). Section 4.1 of
the plan was therefore changed so that each input reaches a held gate through a transmission gate, and
one reviewer worked that change through with the kit models on ideal-source and modelled-OTA2 benches,
without the project's results. The review ran on the first held-input sizes (one 3.5 um hold unit a gate
and no capacitor to CLKD). The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - major
     - The offset sigma at the outer thresholds was 12.3 mV over 20 samples at tt (6.9 mV at k = 1),
       because only one device of each pair conducts there and the latch is referred through half the
       gain. The offset bench at a zero threshold reports the smallest sigma.
     - ``comp_offset`` also searches the k = 7 threshold of every sample and prints it beside the row's
       figure.
     - Covered. In the modulator sign-off run at commit bb727f1 the 40 samples at tt read a sigma of
       9.43 mV at a zero threshold, where no comparator works, and 19.2 mV at k = 7, which misses
       ``comparator_offset`` (``signoff/pending``). The loop study of plan section 7.2 assumed 10 mV and
       has not been run again with 19.2 mV.
   * - V2
     - major
     - With the o2 common mode 20 mV above tap 16, the k = 7 and k = 5 thresholds moved 42 mV at ss_hot
       (0.21 LSB) and k = 3 moved 35 mV, not the outer thresholds alone.
     - The plan's text is corrected in README section 5.1. ``o2_common_mode`` holds the common mode within
       5 mV in ``tran``, and ``quant_thresholds`` prints the common mode of o2 against tap 16 at the latch
       instants beside every threshold.
     - Open, step 8 (``o2_common_mode`` in ``tran``). On the extracted cells o2 sits 29.0, 17.3 and
       37.8 mV below tap 16 at tt, ss_hot and ff_cold, and the outer thresholds move out by 50 to 53 mV at
       tt and ff_cold, leaving ``quant_thresholds`` 0.014 LSB of margin at tt (README section 5.4).
   * - V3
     - major
     - The held gates put about 45 fF a comparator, 360 fF in all, on each OTA2 output while they track,
       and the plan had no OTA2 load budget. Four hold units a gate (over 1 pF) left Y2 at 0.71 of its
       target in ``quant_thresholds``.
     - ``python -m avel.sizing.comp`` fails when the bank puts more than 500 fF on an o2 node (470 fF with
       the committed sizes), and the bench finds each threshold on the Y2 read at the latch instant.
     - Partly covered. The OTA2 settling in f1 with this load waits for the loop bench (step 7) and
       ``conversion_agreement`` (step 8).
   * - V4
     - minor
     - The held gate fell 0.25 to 0.43 V, not 0.17 V, and the decision at the cold crossing was 1.10 ns on
       the schematic.
     - A 2 um MIM capacitor from each held gate to CLKD lifts the gate as the tail falls.
     - Covered. ``comp_decision`` on the extracted cell reads 0.955, 1.420 and 0.678 ns at tt, ss_hot and
       ff_cold in the sign-off run at commit bb727f1. At the cold crossing it reads 1.676 ns, over the
       row's 1.5 ns, and that miss is listed in README section 5.7 and the quantizer crossing report.
   * - V5
     - minor
     - When CLK falls the PMOS switches close while the tail is still on, so tap 23 dips by 67 to 128 mV
       and recovers within about 20 ns. Nothing samples the odd taps then.
     - The text of README section 5.1 says what happens. No change to the circuit.
     - No project bench measures the dip. The review's bank, on the first held-input sizes, read the taps
       within 2.2 mV at the next latch edge.
