=========================
OTA1 at the crossing runs
=========================

1. Design
=========

OTA1 (``avel_ota1``) is the folded-cascode OTA of the first integrator, with an LVT NMOS input pair on a
tail of twelve ``sky130_fd_pr__nfet_01v8`` fingers (XMT1 to XMT12) biased from VBN. Its gain and settling
rows are judged by the sign-off runs at tt, ss_hot and ff_cold. The crossing runs below are made outside
CI, at corners where the transistors, the supply and the passives do not move together as they do in the
three signed-off corners.

2. Crossings
============

Four crossings are run. The two transistor crossings keep the passives of the signed-off corner of the
same process (ss_hot or ff_cold), so only temperature and supply move away from it. The two passive
crossings are ss_hot and ff_cold with the resistor and capacitor corner words of the kit turned to the
opposite extreme.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD (V)
     - Temp (C)
     - res
     - cap
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 85
     - low
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98
     - -40
     - high
     - high

3. Results
==========

The figures below were made on the extracted OTA1 of commit 48b5589, the netlist that
``signoff extract signoff/modulator.toml avel_ota1`` writes from its layout, by the command in section 5.
The gain is ``gain_db`` of the ``ota1_ac`` bench and the settling error is ``error_pct`` of the
``ota1_step`` bench, each against its row of the specification (``ota1_gain`` at least 60 dB,
``ota1_settling`` at most 0.1 %). From commit 1789e26 the AC bench takes the load of the CS reset from the
capacitance of the cell's own SOP node, wiring included, which lowers the extracted gain by about 4 dB. The output common-mode error of the AC operating point is given to show
that the CMFB sense held the outputs at VCM. The last two columns repeat the gain and settling error of
the schematic at commit acfeedf, before the layout, whose input pair was six fingers of 2 um a side
instead of the eight of 1.5 um that the layout draws.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_db (dB)
     - error_pct (%)
     - Output CM error (mV)
     - CPU (s)
     - Schematic gain_db (dB)
     - Schematic error_pct (%)
   * - ss_cold
     - 62.678
     - 0.000477
     - +2.42
     - 29.4
     - 66.200
     - 0.000153
   * - ff_hot_low
     - 62.928
     - 0.00278
     - -1.79
     - 29.1
     - 67.174
     - 0.00164
   * - ss_hot_rc_low
     - 62.483
     - 0.00274
     - +1.20
     - 28.1
     - 66.892
     - 0.00152
   * - ff_cold_rc_high
     - 64.100
     - 0.000492
     - -4.59
     - 28.4
     - 67.753
     - 0.0000392

The extracted OTA1 meets both rows at every crossing. The least gain is 62.48 dB at ss_hot_rc_low, 2.5 dB
above the row and 1.2 dB above the signed-off ss_hot corner, and the largest settling error is 0.00278 % at
ff_hot_low. Nothing had to be mended. The tail margin is measured at ss_cold only, as section 4 describes.
The CPU column holds the AC and step runs of each crossing, and the tail run took a further 0.56 s. All
nine runs together took 115.4 CPU seconds of ngspice, about 60 s on two workers. The schematic columns were made
with the replica of the CS plate that the AC bench used before commit 1789e26, which reads the same load
on a schematic.

4. Tail margin
==============

The tail has least room at ss, -40 C and 1.62 V, where the input common mode during reset is VDD/2
(0.81 V). Its margin is vds - vdsat of a tail finger at that operating point, from the circuit of the
``ota1_swing`` bench held at zero differential output. That bench probes devices by their schematic
names, so its control block is replaced by one that probes every finger with its gate on VBN between TAIL
and VSS, as found in the netlist, and the least margin is given. ngspice reports vds turned over on a
finger listed with its source on TAIL, so its sign is turned back before the margin is taken. The run
fails unless every probed vds matches the TAIL node within 5 mV and the inputs sit within 1 mV of 0.81 V.

The tail figures at ss_cold are listed below for the extracted netlist (commit 48b5589) and the schematic
(commit acfeedf).

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
   * - Least margin
     - 0.0395 V (x11)
     - 0.0430 V (XMT1)
   * - vds
     - 0.1670 V
     - 0.1705 V
   * - vdsat
     - 0.1275 V
     - 0.1275 V
   * - Input common mode
     - 0.8100 V
     - 0.8100 V

The tail stays saturated, but with 39.5 mV to spare against the 0.15 to 0.23 V that the review found
(AVEL architecture, section 7.4). The sizing study holds the tail only to a margin of at least zero, so
nothing in CI keeps this room.

On the schematic the margin agrees with ``margin_tail_mid`` of the unchanged ``ota1_swing`` bench within
10 uV, and on a copy of the schematic with every instance renumbered and each tail finger on its own
resistor piece of TAIL, as an extraction names them, it agrees within 1 mV. Both comparisons are in
``tests/test_crossings.py``.

5. Method
=========

The extracted figures of sections 3 and 4 were printed by the command below, with the layout built and
extracted from commit 48b5589. ``--commit`` makes the command read the three benches from that commit,
and the extracted netlist, which is not tracked, from the working tree.

.. code-block:: sh

   make views
   signoff extract signoff/modulator.toml avel_ota1
   python -m avel.sizing.crossings --out build/crossings --netlist build/extracted/avel_ota1.spice \
       --commit 48b5589 --workers 2

The schematic figures came from the same command with ``--netlist cells/avel_ota1.spice --commit
acfeedf``. Each deck is composed with the kit section of its process, the resistor and capacitor files of
its passive words, ``.option seed=1``, its temperature and supply, and is run by ngspice in batch mode in
its own folder with one thread. The runs are shared over two worker processes. A run that fails, stops an
analysis or prints no figure fails the command, and so does a figure past its row. ``make crossings
NETLIST=build/extracted/avel_ota1.spice`` runs the same study on the extracted cell of the working tree.
