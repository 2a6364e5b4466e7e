==========================================
Device voltages of the bootstrapped switch
==========================================

1. Result
=========

The device-voltage check (``make check-voltages``, which runs ``python3 -m avel.checks.stress``) judges every MOS
device of ``cells/avel_bootstrap.spice`` at every time point of one transient at ff, -40 C and 1.98 V,
with the input held at each rail and ramped between them (``benches/bootstrap_stress.sp``, 12 cycles,
time step at most 10 ps). The switch drives eight ``avel_tgate_lvt`` unit gates and eight 53 fF units, as
in operation. Gate-source, gate-drain, drain-source and the reverse voltage of every source and drain
junction are held to exactly 1.98 V, with no resolution and no allowance for short excursions. At commit
a165f6d the check printed the figures below and failed, so the proof stays on ``signoff/pending`` with
its best figures.

.. list-table::
   :header-rows: 1

   * - Check
     - Largest value
     - Device
     - Limit
     - Verdict
   * - gate-source
     - 2.0145 V
     - XMX1, switch-on edge
     - 1.98 V
     - fail
   * - gate-drain
     - 2.0136 V
     - XMXU1
     - 1.98 V
     - fail
   * - drain-source
     - 2.0136 V
     - XMXU1
     - 1.98 V
     - fail
   * - diffusion junction, reverse
     - 2.0136 V
     - XMXU1 drain
     - 1.98 V
     - fail
   * - diffusion junction, forward
     - 0.0930 V
     - XMCT1 source
     - 0.10 V
     - pass
   * - well junction, reverse
     - 3.8845 V
     - n-well on CT
     - 5.5 V
     - pass
   * - well junction, forward
     - -0.355 V
     - p-well N2
     - 0.10 V
     - pass
   * - gate-body, channel off
     - 1.8355 V
     - XMS1
     - 1.98 V
     - pass

The run took 62 CPU seconds. With the cascode XMD1 removed (``tests/faults/bootstrap_one_cascode.patch``)
the same check reads 2.47 V drain-source on XMD2, held through the on-phase, and ``tests/test_stress.py``
requires that failure on XMD2. The test of the healthy schematic is kept as an expected failure, so it
turns red once the schematic passes and the pending row must go.

2. Definitions
==============

A junction counts as reverse-biased while its forward voltage is at most 0.1 V, which at -40 C passes
about a hundred times its saturation current. Gate-to-body voltage is judged only once the channel has
been off for 1 ns, where off means that both VGS and VGD lie below the threshold that ngspice reports for
the device, because a gate sweeping through threshold at an edge still has its channel. Well junctions
(n-well and deep n-well to the substrate, p-well to deep n-well) are held to 5.5 V, the rating in the
names of the kit's diffusion-to-well diodes.

3. Attempts
===========

Three changes were tried on the schematic after the allowances were taken out of the check. Each was run
with the check above in a scratch folder; only the last schematic is committed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Largest excess
   * - 0
     - the first schematic, every switch device on the substrate
     - gate-body 2.752 V (XMS1 before turn-on at a high input), drain-source 2.148 V (XMD2),
       gate-source 2.0138 V (XMX1)
   * - 1
     - XMS1, XMB1, XMX1 and XMX2 on a p-well tied to the bottom plate CB
     - gate-body 1.8465 V (passes), XMD2 2.1457 V, XMX1 2.0155 V
   * - 2
     - thresholds of the two discharge cascodes swapped, XMD2 widened (committed)
     - XMX1 gate-source 2.0145 V, XMXU1 2.0136 V
   * - 3
     - clock order and edges: CKB falling 1 ns after CK, 0.5 ns and 1 ns edges, CKB rising 2 ns early
     - 2.0065 V to 2.0145 V, with the forward bias of XMCT1's source at 0.110 to 0.130 V

A hold capacitor on N2, a slower XMD3, a compensation device on G and smaller XMCT devices were also run,
and each was worse on some device.

4. Cause
========

The limit equals the largest supply, so a device whose terminals sit at VDD and VSS is at the limit
already, and any coupling that moves a node past a rail breaks it. The remaining excursions come from
three places. At the start of each on-phase with the input at 0, the bottom plate and X go 34 mV below
VSS while the gate charges from the top plate. When CK rises, X is pushed 27 mV above VDD and G 14.5 mV
below VSS. While the switch is off and the input moves, G follows the input's slope through the overlap
capacitance of XMS1 and XMB1 by about 5 uV, which a hand estimate confirms (0.13 fF times 4.1 mV/ns times
about 10 kohm). No switch whose gate is held at VSS through transistors while other terminals sit at VDD
can pass an exact 1.98 V limit under a moving input, so the row is out of reach as the check is defined.

5. Open points
==============

- The bench leaves the unit bottom plates floating in f2. In a probe with all eight plates driven to VSS
  by the DAC, the next on-phase at an input of VDD gave 2.18 V gate-drain on XMS1 and 0.277 V forward on
  its drain junction. The order of the sampling network's switches must prevent this (step 6).
- Only the switch's own devices are judged. The unit gates' drain junctions see VOUT above VDD at the
  same edges.
- The clock timing that the switch was run with is a requirement on ``avel_clkgen``: CK and CKB swing
  rail to rail with 0.2 ns edges, CKB falls starting as CK reaches VDD, CK falls and CKB rises together,
  and the unit gates have complementary enables with 8 ns edges that start closing 1 ns after CK starts
  rising and finish opening 1 ns before CK falls.
- The transient starts from the DC state with the input at 0 and has no supply ramp. Narrow spikes on
  XMD2 when CK falls grow with a finer time step (2.002 V at 5 ps, 2.044 V at 1 ps), and the schematic
  has no p-well capacitance, which probably makes N2 unrealistically fast.
