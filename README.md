# AVEL

## 1. Design

AVEL (Area-Verified Element Library) is a set of layout primitives for the SKY130 1.8 V devices and the
blocks assembled from them. Every layout is drawn by the project's own Python code on `klayout.db` and
built by `make`, so no layout is committed. The central block is `avel_dsm`, a second-order incremental
delta-sigma modulator with a nine-level quantizer, clocked at 6.25 MHz and reset every 32 cycles (128 as
an option). The reference current comes from `avel_bias`, a beta-multiplier bias generator built from the
same primitives. Each cell has a SPICE netlist, a LEF abstract and an xschem symbol beside its layout, and
every layout is judged by the `signoff` command (DRC, LVS, extraction and the specification rows at three
corners and over mismatch).

## 2. Cells

The signed-off cells are listed below. In `signoff/primitives.toml` each is clean in DRC, LVS, extraction
and LEF, and the three rows of the primitives (`mirror_ratio_error`, `bootstrap_ron_ratio` and
`mim_unit_spread`) are met after extraction at every corner.

| Cell           | Primitive | Device        | Fingers or units | W (um) | L (um) | Features                              |
|----------------|-----------|---------------|------------------|--------|--------|---------------------------------------|
| avel_fet_n     | fet       | nfet_01v8     | 2           | 0.42   | 0.15   | smallest size                         |
| avel_fet_p     | fet       | pfet_01v8     | 8           | 2      | 0.5    | end dummies                           |
| avel_fet_nlvt  | fet       | nfet_01v8_lvt | 4           | 1      | 0.5    | end dummies                           |
| avel_fet_plvt  | fet       | pfet_01v8_lvt | 3           | 0.42   | 0.35   | smallest size, end dummies            |
| avel_fet_nwide | fet       | nfet_01v8     | 1           | 5      | 1      | one wide finger                       |
| avel_ring_n    | guardring | nfet_01v8_lvt | 4           | 2      | 0.5    | end dummies, p+ guard ring            |
| avel_mirror_n  | mirror    | nfet_01v8     | 2 and 8     | 2      | 1      | 1:4, interdigitated, end dummies      |
| avel_pair_nlvt | pair      | nfet_01v8_lvt | 8 a side    | 1      | 0.5    | ABBA over BAAB, dummies, p+ guard ring |
| avel_tgate_lvt | tgate     | nfet_01v8_lvt, pfet_01v8_lvt | 2, 5 | 2, 2 | 0.5, 0.35 | own taps, unit gate of a Cs1 unit |
| avel_bootstrap | bootstrap | 12 devices and 9 MIM units | | | | switch and discharge cascodes in isolated p-wells |
| avel_capunits_dac | capunits | cap_mim_m3_1 | 16 units | 3.5 | 3.5 | 8:8 common centroid, ring of 20 dummies |
| avel_res_ladder | resistor | res_xhigh_po_0p35 | 32 bars | 0.35 | 0.875 | a tap at every joint, end dummies |

Every device has its tap strip, and every dummy has gate, source and drain on the bulk. The schematics in
`cells/` are compared with what the generator drew by `tests/test_cells.py`. `make png` draws a picture of
each layout with `klayout -zz` into `build/png/`.

The mirror places its devices in units of two fingers that share a drain column, interdigitated so that
every device has its centroid at the middle of the row (`avel_mirror_n` is `BBABB`, with the reference A
in the middle). The ports of `avel_mirror_n` are DREF, DOUT, G, S and B, and the diode connection of the
reference is left to the block that uses it. Each drain net has its own met3 track above the row.

The pair holds each side in two rows, ABBA below and BAAB above, so both sides share one centroid in both
directions. The upper row is mirrored so that the gate tracks (met1) and drain tracks (met3) of the two
rows face each other, and side 1 (D1, G1) is joined on the left while side 2 (D2, G2) is joined on the
right. The source buses are joined on met2 at both sides, and the tap rails run into the ring. In the
extracted netlist of the CI run at commit 58a91df, D1 and D2 each carry 5.37 fF of wiring capacitance and
G1 and G2 each carry 6.50 fF.

OTA1 and OTA2 (section 4), the comparator and the threshold ladder (section 5) are the blocks built so
far. `signoff/modulator.toml` signs all four off in DRC, LVS, extraction and LEF, and judges their rows on
the extracted netlists. The other blocks of the modulator and the bias generator are not built yet. Every
part that is missing is a row of `signoff/pending`.

### 2.1 Mirror ratio

The binding row `mirror_ratio_error` is measured by `benches/mirror_dc.sp` on `avel_mirror_n` extracted
with wire resistance. The reference drain is held at VDD/2 with 10 uA flowing in by a servo on G, and the
output drain is held at VDD/2. The figures below come from the `signoff run signoff/primitives.toml` of
`.ci/run` on a clean clone at commit 2b582d5.

| Corner  | Ratio error (%) |
|---------|-----------------|
| tt      | -0.054          |
| ss_hot  | -0.048          |
| ff_cold | -0.064          |

Without wire resistance (the sign-off run at commit dc8ed56) the figure was -6e-5 % at every corner,
the residue of the servo's finite gain, so the error above comes from the resistance of the source and
drain wiring. No mismatch is simulated, because the row has no samples. `tests/test_mirror_dc.py` checks the bench against the square law at tt on the schematic, with
the output drain 0.15 V above and below the reference drain, and requires agreement within 20 % of the
prediction and the same sign. Run with `pytest -s` at commit 17da23f, it measured +1.23 % and -1.35 %
against predictions of +1.29 % and -1.29 %, and a copy of the bench with the two drains swapped read
-93.6 % and -93.9 % and failed the comparison.

### 2.2 Guard rings and dummies

Extraction cannot see a guard ring or a dummy, so each cell that promises one carries a marker, and
`make check-rules` runs `python3 -m avel.checks.rules` over every layout in `build/gds/`. The markers are listed
below.

| Layer | Text        | Claim                                                                             |
|-------|-------------|-----------------------------------------------------------------------------------|
| 200/0 | `ring K NET` | a closed tap ring of kind K (p or n) on the marker's outline, contacted along its length, on the right implant and well, tied to the port NET |
| 200/1 | `dummy NET` | a dummy on the marked device: a MOS island with gate, source and drain on NET, a MIM unit with both plates on NET, or a resistor bar with both heads on NET |
| 200/2 | `row NET`   | a dummy of the same kind (and for a resistor the same size) on NET at each end of the marked MOS or resistor row, at most 1.0 um from it |
| 200/2 | `array NET` | a complete ring of MIM dummy units on NET one pitch outside the marked block of units, corners included, each of the units' own size |

The script tells a MOS, MIM or resistor claim apart by what lies under the marker (diffusion, capm, or
poly under the resistor marker 66/13), and fails a marker over none or over two of them. For nets it
joins capm to met4 through the via3 over it and counts the resistor body as an open, so the two plates
of a MIM and the two heads of a resistor stay apart.

Contacted means that every point of the ring's tap is within 0.5 um of a licon and every point of its li
within 0.5 um of an mcon. The ring marker is drawn by the cell that promises the ring, apart from the
ring itself, so a cell that lost its ring still carries the claim. The script prints one line per cell
and claim and exits with 1 on a failed claim and 2 on a file or marker it cannot read. The fault
`guard_ring_removed` (`tests/faults/guard_ring_removed.patch`) removes the ring from the pair primitive,
and signoff's faults check shows `make check-rules` failing on it with "claims a ring and has none".

The script does not prove that every device of a cell lies inside its ring, because the marker does not
say which devices belong there. It checks contacts on the ring's tap and li but not the continuity of the
ring's met1, and it counts ties through layer connectivity only, so an n ring must reach its net through
metal. An array claim needs at least two rows and two columns of units to find its pitch, a marker over
both a MIM unit and a transistor fails as two kinds, and a resistor dummy is judged on its poly, slots
and nets, not on its implants.

### 2.3 Capacitor array

`capunits` draws equal square `cap_mim_m3_1` units on a grid 2.0 um wider than the unit, with the groups in
common centroid and an optional ring of dummy units whose two plates are tied to one net. Every unit's
bottom plate leaves on its own met2 route under the plates towards the nearer side, and the top plates of
each column are joined by a met4 track over the capm, which meets its group's met3 bus beyond the array.
The tracks run 8.5 um past the outermost active plates, beyond the 8 um over which Magic couples shapes,
so every unit of a group sees the same top-plate metal. A bit net named more than once puts units in
parallel, as in the boost capacitor of the bootstrapped switch.

`avel_capunits_dac` holds eight units of group A and eight of group B in a 4 x 4 block as columns
A B B A, inside a ring of 20 dummies on DUM. The unit is 3.5 x 3.5 um on a 5.5 um grid, the size that the
unit capacitor study chose (section 3.4), and the cell reads it from `sizing/unit_cap.toml`. It measures
33.0 x 39.3 um (1296.2 um2). Its ports are listed below.

| Port       | Net                                   |
|------------|---------------------------------------|
| TA, TB     | top plates of groups A and B (met3)   |
| A1 to A8   | bottom plates of group A, one each    |
| B1 to B8   | bottom plates of group B, one each    |
| DUM        | both plates of every dummy unit       |

The binding row `mim_unit_spread` is measured by `benches/capunits_c.py`, a command that runs one ngspice
AC analysis at 1 MHz on the extracted array and takes each unit as the current into its top net with 1 V
on its own bit net and every other port held at 0 V. Every capacitance between the two nets counts, so
wiring coupling is included and an open unit reads near zero. The figures below come from
`signoff run signoff/primitives.toml` at commit 487b0ec, which ended `SIGNOFF PASS`.

| Corner  | Mean A (fF) | Mean B (fF) | Spread (%) |
|---------|-------------|-------------|------------|
| tt      | 27.629      | 27.639      | 0          |
| ss_hot  | 32.260      | 32.269      | 0          |
| ff_cold | 23.480      | 23.489      | 0          |

The spread is zero because the extraction gives every unit of a group the same wiring to its own top
net, 0.984 fF (A) or 0.994 fF (B) at tt, the means above less the kit's 26.645 fF, and the row has no
samples, so no mismatch is simulated. The wiring adds about 3.7 % to the kit's unit. Most of it appears
to be met4 over met3 inside the capm area, which Magic counts although the capm lies between the two, so
the extracted unit likely reads high by that much for every unit alike. At the earlier unit of 5.0 um
(commit 720cc26) the means were 54.462 and 54.475 fF at tt, 2.7 % over the kit's 53.045 fF.

`tests/test_capunits_c.py` checks the command on netlists of its own. Run at commit 90ba0d2, the mean
unit of the healthy case equalled the kit's nominal area capacitance over the plate widened by the kit's
width offset (53.165 fF with the case's wiring), and a unit with its bit net cut read 0.12 fF and raised
the spread to 99.7 % without failing the command. Cases 0.005 % above and below the row's limit read
exactly the spread computed from their capacitors, a truncated or garbled netlist fails, and two mismatch
seeds give different units.

### 2.4 Resistor

`resistor` draws equal bars of `res_xhigh_po_0p35` side by side at a 0.70 um pitch, set by the spacing of
the contact slots, and joins them at alternate ends with a tap at every joint. A dummy bar at each end
has both heads on the body net B, which reaches its port through a p+ tap strip below the row. The
resistor marker stops at the contact slots, so Magic extracts the drawn body length.

`avel_res_ladder` holds 32 bars of L = 0.875 um between T0 and T32, with the taps T1 to T31, in
23.9 x 6.3 um. `benches/ladder_dc.sp` puts VDD across the extracted ladder, and
`signoff sim signoff/primitives.toml ladder_dc` at commit 79a5141 gave the figures below.

| Corner  | Current (uA) | First segment (ohm) | Last segment (ohm) |
|---------|--------------|---------------------|--------------------|
| tt      | 9.017        | 6241                | 6235               |
| ss_hot  | 7.080        | 7153                | 7147               |
| ff_cold | 11.669       | 5305                | 5300               |

At tt the kit model's own formula gives 6241 ohm for a segment (an effective width of 0.271 um and
length of 0.816 um, plus two heads of 112 ohm), while the sheet resistance alone (2 kohm per square)
would give 5000 ohm, because the model narrows the bar and adds the heads. The last segment reads
slightly lower because of the model's voltage coefficient. LVS drops shorted dummies, so only
`make check-rules` sees a missing dummy bar. No DRC deck checks the spacing of the contact slots
(a probe at a 0.60 um pitch passed), so `tests/test_resistor.py` holds it.

### 2.5 Transmission gate and bootstrapped switch

`tgate` places an NMOS row with its own tap on VSS below a mirrored PMOS row with its n-well tap on VDD,
joins the drains as Z and the sources as A, and takes EN on the NMOS gates and ENB on the PMOS gates.
`avel_tgate_lvt`, the unit gate of one Cs1 unit, has two nfet_01v8_lvt fingers of 2/0.5 um and five
pfet_01v8_lvt fingers of 2/0.35 um in 4.7 x 7.7 um. The NMOS is longer than it needs to be, so that its
gate area comes nearer the PMOS and the on-resistance is flatter over the input range.

`avel_bootstrap` (ports VIN, VOUT, CK, CKB, VDD, VSS) holds the gate of its main switch one boost
voltage above the input while CK is high. Its devices are listed below.

| Device    | Kind          | W/L (um)       | Role                                              | Body    |
|-----------|---------------|----------------|---------------------------------------------------|---------|
| XMS1      | nfet_01v8_lvt | 1/0.15         | main switch, VIN to VOUT                          | CB      |
| XMB1      | nfet_01v8     | 0.42/0.15      | bottom plate CB to the input while on             | CB      |
| XMCB1     | nfet_01v8     | 2/0.15         | bottom plate to VSS while off                     | VSS     |
| XMCT1-4   | pfet_01v8     | 4 x 2/0.15     | top plate CT to VDD while off                     | CT      |
| XMTOP1    | pfet_01v8     | 0.42/0.15      | top plate to the gate G while on                  | CT      |
| XMXP1     | pfet_01v8     | 0.42/0.15      | turns XMTOP1 off (X to CT) while off               | CT      |
| XMXU1     | pfet_01v8     | 1/0.15         | holds X at VDD while CK is low                     | VDD     |
| XMX1      | nfet_01v8     | 1/0.15         | pulls X to CB as CK rises                         | CB      |
| XMX2      | nfet_01v8     | 0.42/0.15      | holds X at CB while G is high                     | CB      |
| XMD1      | nfet_01v8     | 0.42/0.15      | upper discharge cascode, gate on CT               | N1      |
| XMD2      | nfet_01v8_lvt | 1/0.15         | lower discharge cascode, gate on VDD              | N2      |
| XMD3      | nfet_01v8     | 0.42/0.15      | discharges G while CKB is high                    | VSS     |

The boost capacitor is eight MIM units from `capunits` with the top plate on CT, and one more unit holds
CB to VSS. Every NMOS whose body is not VSS sits in a p-well pocket of its own inside one deep n-well
tied to CT, and the PMOS devices on CT share the n-well ring round it, so the cell is 1008.6 um2. The two
cascodes split the gate's discharge from VIN + VDD, and in the device-voltage run at commit a165f6d their
own p-wells kept every diffusion junction and every gate-to-body voltage of the discharge path within
1.98 V. The switch needs CKB to fall 0.2 ns
after CK rises and to rise as CK falls, which the clock generator of step 6 must provide.

The binding row `bootstrap_ron_ratio` is measured by `benches/bootstrap_ron.sp` on the extracted switch
in series with one extracted `avel_tgate_lvt`, clocked as in operation. The input steps through 17 values
from VDD/4 to 3VDD/4 in one transient, and a 2 mV step on the far side of the unit gate in each on-phase
gives the resistance of the path. The figures below come from the `signoff run signoff/primitives.toml`
of `.ci/run` on a clean clone at commit 720cc26.

| Corner  | Largest over smallest on-resistance |
|---------|-------------------------------------|
| tt      | 1.174                               |
| ss_hot  | 1.263                               |
| ff_cold | 1.119                               |

The device-voltage check of the switch (`make check-voltages`) is described in the study report
Device voltages of the bootstrapped switch. It holds gate-source, gate-drain, drain-source and every
diffusion junction to exactly 1.98 V at ff, -40 C and 1.98 V, and it fails on the healthy switch by up to
35 mV at clock edges, so the proof stays on `signoff/pending` with that figure. The patch that removes one
discharge cascode fails it with 2.47 V across the other, which `tests/test_stress.py` requires.

## 3. Loop model and unit capacitor

### 3.1 Loop model

`avel.model.loop` is the discrete-time model of the loop, one clock cycle at a time. It is vectorised over the
conversions, so 1024 conversions of a tone run together. Each cycle follows the phases of the modulator.
In f1 the comparators latch Y2 after Cyi has dumped Y1 into Cf2, and in f2 Cs1 moves X - V into Cf1.
The first cycle of each conversion is the reset cycle, in which Cf1 and Cf2 are shorted and the input
plates of Cx are held at VCM, so the first code is 4.

The parameters form one object (`LoopParams`) that is written to and read from a TOML file, and a file
missing a field fails. They are listed below.

| Parameter       | Meaning                                                                     |
|-----------------|-----------------------------------------------------------------------------|
| vdd             | supply, and FS as a differential peak                                       |
| units           | every unit of cs1, cf1, cx, cy, cyi and cf2 per side, in fF (an open unit is 0) |
| ota1, ota2      | DC gain, unity-gain frequency with the real load, slew rate, output swing, input capacitance |
| decision_ns     | taken off the f2 settling window of OTA1, 4 ns by default                   |
| thresholds_v    | the eight comparator thresholds, differential                               |
| sampled_v2      | input-referred sampled noise per cycle, drawn as two events a cycle          |
| flicker_v2      | OTA1 input flicker, PSD = flicker_v2 / f, one sequence over the whole run    |

Each side is a half circuit, so a mismatched or open unit gives its real DAC level error. Finite gain
enters by charge conservation at the summing node, and each phase settles with one pole behind a slew
limit. Charge that has not moved by the end of a phase is lost, and the outputs clip at the swing. The
decimator is a cascade of two integrators read before each reset (`avel.model.dsp`), and the spectrum is a
1024-point DFT with a rectangular window, the DC bin excluded and the tone in bin 7.

The figures below were printed by `make loop-report` at commit 02fda05 with ideal blocks at 1.8 V and a
tone at -6 dBFS.

| OSR | SINAD (dB) | SFDR (dB) | Budget of the ideal SQNR (dB) |
|-----|------------|-----------|-------------------------------|
| 32  | 68.14      | 83.35     | 68 +- 1                       |
| 128 | 91.93      | 108.25    | 92 +- 1.5                     |

With both OTAs clipped 0.35 V from each rail at ss_hot (1.62 V), the same run gave the peaks below. No
output clipped.

| Tone     | Y1 peak (FS) | Y2 peak (FS) | Y2 peak (V) | SINAD at OSR 32 (dB) |
|----------|--------------|--------------|-------------|----------------------|
| -6 dBFS  | 0.248        | 0.434        | 0.703       | 68.14                |
| -3 dBFS  | 0.248        | 0.536        | 0.868       | 70.59                |

`tests/test_loop.py` holds the cases of the design review. The figures below were run at commit 02fda05.

| Case                                                                 | Figure                          |
|----------------------------------------------------------------------|---------------------------------|
| one Cs1 unit at 0 fF, OSR 32                                         | 25.65 dB                        |
| 1/f sequence of exactly (100 uV)^2 below fs/256, OSR 128             | 75.94 dB                        |
| OTA1 prototype figures at ss_hot, 4 ns and 40 ns decision, OSR 32    | 68.13 and 68.05 dB              |
| the same, OSR 128                                                    | 92.09 and 86.74 dB              |
| Cx kept on X through reset (`tests/faults/loop_keep_feedforward.patch`) | first two codes 4, clipping at -4 dBFS |

Note that a 40 ns decision costs under 0.1 dB at OSR 32 with the prototype figures, because the
remaining 36 ns still hold 6.5 time constants. The test at OSR 32 asserts only that SINAD falls, and a
second test asks for 3 dB at OSR 128. With ideal blocks the loop overloads for DC inputs above about
0.9 FS, which no test covers.

The decimator is compared with the direct sum of (N - n) code(n) for random codes and for all-0, all-8
and alternating codes. The spectrum is compared with a hand calculation on a tone with one harmonic and
noise of exactly known power, within 0.1 dB for SINAD and SFDR. 1024 conversions took 0.007 s at OSR 32 and
0.032 s at OSR 128 in the `make loop-report` run above, a benchmark only.

### 3.2 Sampled noise

`benches/sampling_noise.sp` is the static sampling case of one side in f1. The input passes the
bootstrapped switch and eight unit gates (`avel_tgate_lvt`) into the eight Cs1 units, whose top plate
goes to VCM through one more unit gate. A 60 fF capacitor stands in for the OTA1 input until OTA1
exists. The boost capacitor of an on switch has no DC path, so a 10 MOhm resistor holds it at the charge
that the off phase leaves. `avel.model.noise` runs the deck, integrates the output noise of the mean voltage
across the units, and measures the array capacitance by an AC current in the same run.

The run of `make check-noise` at commit 02fda05, with the chosen unit of 3.5 um, gave the figures below.

| Corner | Array (fF) | .noise (V2)  | kT/C (V2)    | Ratio  |
|--------|------------|--------------|--------------|--------|
| tt     | 213.16     | 1.4501e-08   | 1.9441e-08   | 0.746  |
| ss_hot | 250.21     | 1.5082e-08   | 1.9763e-08   | 0.763  |

The `.noise` figure misses the 10 % agreement with kT/C. One switch at a time into 1 pF, a resistor gives
0.999 of kT/C while the kit's LVT devices give 0.73 to 0.88 (`tests/cases/noise/single_switch.sp`). A
network at equilibrium must give exactly kT/C, so the kit's channel noise at zero drain-source voltage
reads low. `avel.model.loop` therefore takes the larger of the two figures, four events a cycle (two phases,
two sides). The f2 event is taken equal to the f1 sample until the DAC switches and OTA1 exist. The miss
stays on `signoff/pending` and in `tests/test_noise.py` as an expected failure, and `make check-noise`
fails.

### 3.3 Hand sizing

The starting unit comes from the thermal target alone. With 4 kT/Cs1 a cycle, a decimator that leaves
2(2N - 1)/(3N(N - 1)) of white noise over the N - 1 cycles that integrate, and the kit's high capacitor
corner, a noise 86 dB below the -6 dBFS tone at OSR 128 at ss_hot needs a unit of 3.50 um.

### 3.4 Unit capacitor study

`make study-unitcap` runs Optuna's TPE sampler (seed 1 and 2 for its two workers, 32 trials, sizes from 2
to 12 um in steps of 0.05 um), starting with the hand size. Each size runs the noise deck at tt and ss_hot
and 40 mismatch samples of `avel.model.loop` at tt. A sample draws every unit from the kit's MIM mismatch
(0.0047 over the widened side) and every threshold with 10 mV sigma. The study minimises the area of the
two capacitor arrays (52 units in 6 x 6 and 5 x 4 blocks, each inside a dummy ring) subject to two
constraints. Every sample must reach 64 dB at OSR 32, 6 dB over the row, and the thermal noise must stay
86 dB below the tone at OSR 128 at ss_hot. The trials share one SQLite storage in the run folder, so a
study resumes and its workers share it. The result is written to `sizing/unit_cap.toml`.

The run at commit 487b0ec gave the figures below, in 2.0 CPU minutes.

| Unit (um) | Array area (um2) | Worst of 40 at OSR 32 (dB) | Thermal at OSR 128, ss_hot (dB) | Samples at 78 dB, OSR 128 |
|-----------|------------------|----------------------------|---------------------------------|---------------------------|
| 3.25      | 2,755            | 63.98                      | 85.41                           | 12 of 40                  |
| 3.50      | 3,206            | 64.23                      | 86.01                           | 13 of 40                  |
| 5.00      | 5,194            | 65.47                      | 88.93                           | 25 of 40                  |
| 12.00     | 20,776           | 67.26                      | 96.30                           | 40 of 40                  |

The chosen unit is 3.5 um, where the thermal constraint binds, and the OSR 32 constraint fails just
below it. All 40 samples reach the 78 dB stretch row only from 12.0 um, in a scan of 0.5 um steps up from
the chosen unit, at six times the array area. The 5.0 um line is a separate run of the same evaluation.
OTA1 noise is not in any of these figures, because OTA1 did not exist then. Section 4.6 gives its effect.

## 4. OTA1 and OTA2

### 4.1 Circuit

`avel_ota1` is a fully differential folded cascode with an `nfet_01v8_lvt` input pair, an NMOS tail,
`pfet_01v8` sources on VBP, PMOS and NMOS cascodes, and NMOS sinks whose gates form the CMFB control node
CMC. `avel_ota2` is OTA1 at half of every width and the same lengths. The kit picks a model bin by the
width of a finger, so OTA2 halves the finger counts and halves a width only where a device has a single
finger. Both schematics are written by `python -m avel.blocks.ota` from `sizing/ota.toml`, and a test
requires the committed cells to equal what the generator writes. The layouts are drawn from the same
netlists (section 4.8). The ports are listed below.

| Port        | Function                                                                   |
|-------------|----------------------------------------------------------------------------|
| INP, INM    | inputs, INP drives OUTM                                                    |
| OUTP, OUTM  | outputs                                                                    |
| VCM         | common-mode reference, tap 16 of the ladder                                |
| VBP         | gate of the `ibias` reference diode of `avel_dsm`                          |
| RST, RSTB   | reset, each input joined to the opposite output while RST is high          |
| PH1, PH1B   | CS joined across the outputs and CMC (f1 in the modulator)                 |
| PH2, PH2B   | CS refreshed to VCM and VBN (f2 in the modulator)                          |
| VDD, VSS    | supply                                                                     |

Every PMOS finger on VBP carries a quarter of the 10 uA reference, because the reference diode is four
fingers of the same `pfet_01v8` of 3/1 um, and every NMOS finger of the tail and sinks carries the same
2.5 uA. Three bias branches of 5 uA each make VBN (tail, sinks and CMFB reference), the NMOS cascode gate
VBNC and the PMOS cascode gate VBPC. The sizes that the study chose are listed below, with the input pair
drawn as eight fingers of 1.5 um instead of the study's six of 2 um (section 4.8).

| Group                 | Device          | W/L (um)  | Fingers | Current (uA) |
|-----------------------|-----------------|-----------|---------|--------------|
| input pair, a side    | nfet_01v8_lvt   | 1.5/0.75  | 8       | 15           |
| tail                  | nfet_01v8       | 1.5/2     | 12      | 30           |
| PMOS source, a side   | pfet_01v8       | 3/1       | 10      | 25           |
| PMOS cascode, a side  | pfet_01v8       | 4/1       | 8       | 10           |
| NMOS cascode, a side  | nfet_01v8       | 3/2       | 4       | 10           |
| CMFB sink, a side     | nfet_01v8       | 1.5/2     | 4       | 10           |
| VBNC diode            | nfet_01v8       | 1/4       | 1       | 5            |
| VBPC diode            | pfet_01v8       | 2.91/2    | 1       | 5            |
| CC, a side            | cap_mim_m3_1    | 3.5 x 3.5 | 1       |              |
| CS, a side            | cap_mim_m3_1    | 2 x 2     | 1       |              |
| CMFB and reset gates  | LVT tgate       | 1/0.15, 1/0.35 | 1  |              |

CS is reset in every PH2 and rejoined in PH1, so it draws its charge times the output's distance from VCM
every period and loads each output like a resistor of one period over its capacitance, 15.6 MOhm at tt
in the `ota1_ac` run at commit 4820fbd. That load sets the open-loop gain, because the output resistance
is near 27 MOhm (76.6 dB over 251.6 uS in the `ota1_noise` run at commit 7c701e4, which has no CS
load), so CS is a 2 um unit and not the 3.5 um unit of CC.

### 4.2 Sizing

`python -m avel.sizing.gmid` sweeps `nfet_01v8_lvt`, `nfet_01v8` and `pfet_01v8` at 0.5 to 4 um at tt,
ss_hot and the cold crossing (ss, -40 C, 1.62 V) and writes the gm/ID table `sizing/gmid.toml`.
`python -m avel.sizing.hand` sizes OTA1 from it by the budget of plan section 7.3 at ss_hot. At commit
df5196b it printed a unit of 31.28 fF, beta 0.463, a load of 329.5 fF, gm of at least 86.2 uS and a tail of at least 25.3 uA. The hand
sizes have 340.1 um2 of gate area and draw 115 uA.

`make study-ota` runs Optuna's TPE sampler (four workers with seeds 1 to 4, 48 trials, sizes from a grid
that holds the hand sizes, which are the first trial). Each trial runs `ota1_ac`, `ota1_swing` and
`ota1_step` on the schematic at the three corners, and `ota1_swing` again at the cold crossing. The study
minimises the gate area of OTA1 subject to the margins below at every corner, and writes
`sizing/ota.toml`.

| Constraint                                   | Limit                                  |
|----------------------------------------------|----------------------------------------|
| DC gain (`ota1_ac`)                          | at least 61 dB                         |
| settling error (`ota1_step`)                 | at most 0.08 %                         |
| saturation of every transistor (`ota1_swing`) | at a differential output of 0.45 FS, both signs |
| supply current                               | at most 120 uA                         |
| output common mode with the ideal sense      | within 10 mV of VCM                    |

The run at commit d90e2a5 took 90.5 CPU minutes. One trial of the 48 met every constraint, trial 34,
with 288.8 um2 of gate area against 340.1 um2 for the hand sizes and 65 uA. The hand sizes missed only
the saturation margin, by 20 mV at ss_hot. The workers share one SQLite storage, so the order of the
trials depends on timing, and a second run can choose another point.

The plan's swing of 0.35 V from each rail is not reached. With every device saturated, the largest
differential output is 0.46 FS at ss_hot (section 4.4), which holds the 0.45 FS that Y2 reaches with the thresholds
at their limit (plan section 7.4), with 9.9 mV of margin on the NMOS cascode. `make report-ota` at
commit 8d5529e also runs the ideal loop at ss_hot with both OTAs clipped at that swing. It converts
-6 dBFS without clipping, and at -4.5 and -3 dBFS it clips Y2 in 12 and 758 cycles of the 32,768 while
SINAD at OSR 32 stays at 68.84 and 68.05 dB. The `tests/test_loop.py` case of plan finding R5, with
0.35 V from each rail, clips nowhere up to -3 dBFS, so it overstates the room of these OTAs.

### 4.3 Benches

The OTA benches are listed below. The sign-off runs `ota1_ac`, `ota1_step` and `ota_reset` on the
extracted cells, and the others run on the schematics.

| Bench        | Deck                   | What it measures                                                                 |
|--------------|------------------------|----------------------------------------------------------------------------------|
| ota1_ac      | `benches/ota1_ac.sp`   | DC gain and unity-gain frequency into 270 fF a side, CMFB by its DC equivalent     |
| ota1_step    | `benches/ota1_step.sp` | settling error of OTA1 in the first integrator, 0.73 FS and FS/4 steps            |
| ota_reset    | `benches/ota_reset.sp` | residual of OTA1 and OTA2 with their capacitors after reset                       |
| ota1_swing   | `benches/ota1_swing.sp` | saturation margins at the swing, study and report only (reads device names)      |
| ota1_noise   | `benches/ota1_noise.sp` | input-referred noise and the noise at the summing node in f2                     |
| ota1_ramp    | `benches/ota1_ramp.sp` | DC gain from a slow ramp on the clocked CMFB                                      |

`ota1_ac` drives CMC from an ideal common-mode sense with the CMFB's own DC gain of one, clipped to the
rails. The DC equivalent of the CS reset is a resistor of one period over the capacitance of the SOP node
from each output to VCM. A second copy of the cell, on its own supply with every switch open and its
outputs, CMC and SCP held, gives that capacitance at each corner before the resistors are set, so an
extracted cell brings the wiring of the node too. On the schematic the copy reads the 10.25 fF at tt that
a replica of the CS plate and its two switches read before, and on the extracted OTA1 it reads 19.70 fF
in the sign-off run at commit 48b5589.

`ota1_step` holds OTA1 in the first integrator with eight Cs1 and eight Cf1 units a side, Cy and Cyi as
load and 40 fF of estimated wiring. The step starts 4 ns after the f2 edge, the switches stay in f2, and
the error is the difference between the end of f2 and ten periods later, as a share of the step. The
large step is 0.73 FS, the largest f2 step of `avel.model.loop` at -6 dBFS with every threshold 0.25 LSB
towards zero, which `loop.ota1_step_fs` gave at commit 40db8b2 as 0.7101 FS at OSR 32 and 0.7295 FS at
OSR 128. `tests/test_ota1_step.py` holds the deck to the loop's figure, reads below 0.01 % with an ideal
60 dB OTA, and agrees within 10 % with the one-pole response of the same network.

### 4.4 Figures

The figures below were printed by `make report-ota` at commit 4820fbd on the schematic, whose input pair
was still six fingers of 2 um a side. The gain and the
unity-gain frequency come from `ota1_ac`, gm and the saturation margin from `ota1_swing`, and the settling
error and slew rate from `ota1_step`.

| Figure                                   | tt        | ss_hot    | ff_cold   |
|------------------------------------------|-----------|-----------|-----------|
| DC gain (dB)                             | 67.52     | 64.95     | 69.77     |
| unity-gain frequency into 270 fF (MHz)   | 102.6     | 87.9      | 121.7     |
| input gm (uS)                            | 251.7     | 219.3     | 293.9     |
| settling error, 0.73 FS (%)              | 1.0e-4    | 2.5e-3    | 8.0e-5    |
| settling error, FS/4 (%)                 | 7.4e-6    | 7.9e-6    | 6.2e-6    |
| slew rate, differential (V/us)           | 74.4      | 64.8      | 85.1      |
| largest output with all saturated (FS)   | 0.581     | 0.462     | 0.691     |
| worst saturation margin at 0.45 FS (mV)  | 52.4      | 9.9       | 46.4      |
| supply current (uA)                      | 62.1      | 62.2      | 61.7      |
| output common mode, ideal sense (mV)     | -3.2      | +1.0      | -4.6      |

The same rows after extraction, from the sign-off run at commit 48b5589, are listed below. The gain is
about 4 dB lower than on the schematic, because the wiring of the SOP node nearly doubles the capacitance
that the CS reset discharges every period (section 4.3), and 1.25 dB is left above the row at ss_hot. The
unity-gain frequency is about 16 % lower than on the schematic, whose pair was not yet folded, and each
output now carries 56 fF of wiring. The settling error at ss_hot grows to 0.0066 %, about 15 times below
the row.

| Figure (extracted)                       | tt        | ss_hot    | ff_cold   |
|------------------------------------------|-----------|-----------|-----------|
| DC gain (dB)                             | 63.41     | 61.25     | 65.38     |
| unity-gain frequency into 270 fF (MHz)   | 85.6      | 74.1      | 100.8     |
| settling error, 0.73 FS (%)              | 4.0e-4    | 6.6e-3    | 1.7e-4    |
| settling error, FS/4 (%)                 | 5.5e-5    | 9.4e-5    | 3.5e-5    |
| slew rate, differential (V/us)           | 64.5      | 57.1      | 73.9      |
| supply current (uA)                      | 62.1      | 62.2      | 61.7      |
| output common mode, ideal sense (mV)     | -3.1      | +1.2      | -4.6      |

On the schematic, in the same `make report-ota` run at commit 4820fbd, the 0.88 FS step that 30 mV of
comparator offset adds settles to 0.0138 % at ss_hot, and at the cold crossing (ss, -40 C, 1.62 V, input
common mode 0.81 V) the tail keeps 43 mV above its saturation voltage and the worst device, a PMOS
source, 33 mV. The crossing runs of the extracted OTA1 meet both rows, with
62.48 dB at worst, and leave the tail 39.5 mV (OTA1 at the crossing runs, sections 3 and 4). The settling
errors are far below the row, because the closed-loop time constant is about 4 ns against 72 ns of
settling, while the slew budget sets the tail.

### 4.5 CMFB against a clocked ramp

`make check-cmfb` runs `ota1_ac` and `ota1_ramp`, whose CMFB is clocked at 6.25 MHz while the input
ramps by 0.1 mV over 400 cycles. The gain is the chord between the ends of PH2 in cycles 200 and 399, and
the chord from cycle 299 must agree within 0.2 dB, which shows that the loaded pole near 3 us has
settled. The run at commit 4820fbd gave the figures below.

| Corner  | ota1_ac (dB) | Ramp (dB) | Difference (dB) |
|---------|--------------|-----------|-----------------|
| tt      | 67.52        | 66.84     | -0.68           |
| ss_hot  | 64.95        | 64.48     | -0.47           |
| ff_cold | 69.77        | 69.05     | -0.73           |

With only the ideal sense, the first-cut cells of commit 2a3ddc9 read 6.0 to 7.3 dB higher on the AC
bench than on the ramp, because the AC bench left out the CS reset. At the end of PH2 the clocked CMFB
holds the output common mode 10 to 49 mV above VCM in the run at commit 4820fbd, likely because the PH1
switches inject charge onto CMC when they open and that charge over CC moves the outputs. This was not
traced further.

The extracted OTA1 of commit 8769365
read 3.9 to 4.8 dB higher on the AC bench, whose replica of the CS plate had no wiring. With the copy of
the cell that the bench now probes, `python -m avel.checks.cmfb_ramp --netlist
build/extracted/avel_ota1.spice` at commit 8b50956, on the layout of commit 48b5589, gave the figures
below. The ramp integrates with Gear from that commit, because the trapezoidal rule lost its timestep at
ss_hot on this layout, and at tt the two methods read within 0.01 dB.

| Corner  | ota1_ac (dB) | Ramp (dB) | Difference (dB) |
|---------|--------------|-----------|-----------------|
| tt      | 63.41        | 63.04     | -0.36           |
| ss_hot  | 61.25        | 61.04     | -0.21           |
| ff_cold | 65.38        | 64.94     | -0.44           |

### 4.6 Noise

`python -m avel.model.ota_noise` runs `ota1_noise` at tt and ss_hot, fits the input-referred density to
K/f plus a white part, and integrates the f2 noise at the summing node of a second OTA1 in the integrator
configuration. The summing-node figure is what the integrator keeps of each transfer, referred to the
input, so it is added to `sampled_v2` of `avel.model.loop`, and K becomes `flicker_v2`. The run at commit
7c701e4, whose cells are those of commit 4820fbd, gave the figures below (tone at -6 dBFS, seed 1, ideal blocks apart from the noise).

| Figure                                        | tt          | ss_hot      |
|-----------------------------------------------|-------------|-------------|
| K (V2)                                        | 4.78e-11    | 5.98e-11    |
| white density (nV/rtHz)                       | 22.4        | 27.2        |
| 1/f corner (kHz)                              | 96          | 81          |
| in-band flicker at OSR 128 (uV rms)           | 18.2        | 20.4        |
| OTA noise a transfer (V2)                     | 6.47e-8     | 6.77e-8     |
| SINAD at OSR 32, kT/C only / with OTA (dB)    | 67.95 / 67.72 | 67.88 / 67.63 |
| SINAD at OSR 128, kT/C only / with OTA (dB)   | 85.60 / 82.93 | 84.92 / 81.78 |

The kit's channel noise is not 8kT/3gm, so `tests/test_ota_noise.py` compares the white density with the
sum of each finger's own `.noise` run. `make report-ota` at commit 8d5529e prints the same in-band flicker
(18.21 uV at tt and 20.36 uV at ss_hot), the figure that the study reports for the chosen sizes. The
study itself does not constrain the flicker noise. The OTA noise takes the
thermal margin that the unit capacitor study held at OSR 128 (86 dB at ss_hot) down to about 82 dB, and
that study has not been run again with it.

### 4.7 Reset residual

`ota_reset` holds both integrators with their capacitors, takes three cycles of full scale with the DAC at
code 4, which drives both OTAs to their rails, resets, and reads the residual 2 ns before the first f2
after `rst` falls. Without mismatch the circuit is exactly symmetric, and `signoff sim` of the bench at
commit 4820fbd read below 1e-8 mV at every corner. The 40 samples of the stretch row `reset_residual_mc`
at tt, from the sign-off run at commit 4820fbd, gave 0.67 to 24.86 mV (mean 7.46 mV, sigma 5.14 mV), and 5 of 40 meet 2 mV. The residual
is the offsets of the two OTAs, since reset stores neither, and a behavioural check in
`tests/test_ota_reset.py` gives Y2 = 1.9 Vos2 + 0.5 Vos1. Meeting the row needs offset storage in reset
or chopping, which the plan does not have. On the extracted cells, the sign-off run at commit 48b5589
read 0.66 to 17.08 mV (mean 6.34 mV, sigma 3.95 mV), 7 of 40 within 2 mV, and `signoff sim` of the bench
without mismatch on the same layout read 0.008 mV for OTA1 and 0.10 mV for OTA2.

### 4.8 Layout

Both OTAs are drawn by `python -m avel.build` from the same netlist that writes their schematics, so the
devices of the layout and of `cells/` come from one list. The layout is mirrored about a vertical axis.
The cells that hold both sides of the circuit (the input pair in its p+ ring and the interdigitated rows
of the tail, sinks and PMOS sources) sit across the axis, and the cells of one side (the NMOS and PMOS
cascodes, CC and CS, and the CMFB and reset gates) sit left and right of it, the right one the mirror
image of the left one. The rows of one finger, the two bias diodes and in OTA2 the odd fingers of some
devices, sit two to a band, one on each side of the axis. Every part is a primitive (`fet`, `pair`, `tgate`, `capunits`), and
`avel/blocks/compose.py` places them by their outlines and joins them by their named ports. A port leaves
on its own metal to a met2 riser beside its cell, the riser climbs to a met3 lane above the cell, and the
lane runs to the met4 trunk of its net in the channel at the outer edge of its side. The nets of the left
half (INP, FM, NM, OUTM, SOM, SCM) run in the left channel, those of the right half in the right one, and
every shared net in both. Every port and every inner net (CMC, VBN, VBNC, VBPC, TAIL, FP, FM, NP, NM,
SOP, SOM, SCP and SCM) is labelled on one of its trunks, so the extracted netlist keeps the names that the
benches probe.

Three rules come from trial layouts that were not committed, each extracted and run through `ota_reset`
at tt without mismatch by `signoff sim`. A first floorplan with the NMOS cells on one side of a single
channel and the PMOS cells on the other left the two halves unlike. It gave INP 4.0 fF to PH1B where INM
had 0.1 fF, and a residual of 55.4 mV with OTA1's outputs 130 mV below VCM. The mirrored halves took the
residual to 0.006 mV for OTA1 and 0.29 mV for OTA2. In that layout the switched nodes SOP, SOM, SCP and
SCM still ran to the channels and carried 20 fF each, about twice the 10.2 fF of CS at tt, and the
clocked CMFB held the outputs 251 mV (OTA1) and 346 mV (OTA2) below VCM. Short trunks of their own,
between the CMFB gates and CS at the end of each gate row, took the nodes to 9.7 fF and OTA1's outputs to
205 mV below VCM. The larger cause was the clocks, with 1.98 fF from PH1 onto SCP, and the same netlist
with every capacitor to a clock taken out read 45 mV. The lanes above the gates are therefore stacked with
the switched nodes lowest, the gate inputs next and the clocks and rails highest, one lane apart, and a
free riser place separates each Z riser from the clock risers beside it. On the committed layout of
commit 48b5589 the same run holds both OTAs' outputs 42 mV below VCM, against 35 mV (OTA1) and 32 mV
(OTA2) on the schematic, with residuals of 0.008 mV and 0.10 mV. The wiring of its nets is listed below,
from the wiring report (`python -m avel.checks.wiring build/extracted/avel_ota1.spice INP INM OUTP OUTM
CMC SOP SCP`) on the netlists that `signoff extract` writes at that commit.

| Net            | OTA1 (fF) | OTA2 (fF) |
|----------------|-----------|-----------|
| INP, INM       | 23.8      | 19.7      |
| OUTP, OUTM     | 56.4, 56.6 | 50.8, 50.8 |
| CMC            | 73.9      | 67.2      |
| SOP, SOM       | 8.3       | 7.4       |
| SCP, SCM       | 8.4       | 7.5       |

The sum counts every capacitor on the net, couplings in full. An AC run of the same capacitors with 1 A
at 1 MHz into INP and every other node at ground reads 23.817 fF, as the sum does, and
`tests/test_wiring.py` repeats that comparison on a small case. OTA1's OUTM carries 0.2 fF more than OUTP.
The bands of rows of one finger are the only ones that are not mirrored.

Two sizes differ from the study's. The pair primitive places units of two fingers ABBA over BAAB, so a
side takes a multiple of four fingers, and the study's six fingers of 2 um are drawn as eight of 1.5 um
at the same width and length (four of 1.5 um in OTA2). OTA2's CS would be 1.415 um at half the area,
below the 1.74 um that `capunits` needs for its top-plate track, so it is 1.74 um. A row holds one
device with an odd finger count at its right end, so the odd fingers of OTA2's MSM, MRN, MRC and MSC take
rows of their own. The cells are large, 11,589 um2 for OTA1 and
12,624 um2 for OTA2 in the sign-off run at commit 48b5589, against about 2,500 um2 for both in the plan.
Most of it is routing: every net runs to a channel outside the widest band, and each cell has a band of
lanes above it.

### 4.9 Half-width pair

The fault of the specification halves each side of OTA1's input pair, in the schematic and in the layout
(`tests/faults/ota1_half_pair.patch`, entries `ota1_half_pair_gain` and `ota1_half_pair_settling`). The
sign-off run at commit 48b5589 read the figures below on the patched and unpatched extracted cells.

| Figure                          | tt              | ss_hot          | ff_cold         |
|---------------------------------|-----------------|-----------------|-----------------|
| DC gain, unpatched (dB)         | 63.41           | 61.25           | 65.38           |
| DC gain, patched (dB)           | 61.54           | 59.07           | 63.79           |
| settling error, unpatched (%)   | 4.0e-4          | 6.6e-3          | 1.7e-4          |
| settling error, patched (%)     | 4.9e-4          | 6.5e-3          | 1.7e-4          |

The patch costs 1.6 to 2.2 dB, more than the 1.25 dB of margin at ss_hot, so the gain row catches it. It
leaves the settling error within a factor of 1.25, so the settling row misses it, and that miss stays in
`signoff/pending`, because the design is not weakened to catch a fault. With the replica of the CS plate
that the AC bench used before commit 1789e26, the sign-off run on the layout of commit 8769365 read the
unpatched gain 4.9 dB above the row at ss_hot (64.88 dB), the patched gain was still above it (62.68 dB),
and the gain row missed the patch too.

## 5. Quantizer

The nine-level quantizer is eight comparators `avel_comp` on the threshold ladder `avel_ladder`.
Comparator i (1 to 8) takes o2p and o2m on its signal inputs and taps 16 + k and 16 - k on its reference
inputs, with k = 2i - 9, so it fires when Y2 = o2p - o2m exceeds k * VDD/16. Tap 16 is VCM. Both cells
are blocks of `signoff/modulator.toml`, and the rows `comp_decision`, `quant_thresholds` and
`comparator_offset` are judged on their extracted netlists.

### 5.1 Comparator

`avel_comp` is a StrongARM latch with two NMOS input pairs, followed by two buffer inverters and an SR
latch of NOR gates. Its ports are listed below.

| Port       | Direction | Description                                                     |
|------------|-----------|-----------------------------------------------------------------|
| INP, INM   | input     | signal inputs, o2p and o2m                                      |
| REFP, REFM | input     | reference inputs, taps 16 + k and 16 - k                        |
| CLK        | input     | latch clock, evaluates while high and precharges while low      |
| OUTP, OUTM | output    | OUTP is high when INP - INM > REFP - REFM, held while CLK is low |
| VDD, VSS   | supply    |                                                                 |

The four inputs do not drive the pair gates directly. Each input passes a transmission gate to its own
gate node, which holds three 2 um MIM squares to VSS and one to CLKD, the clock after two inverters.
While CLK is low the gates track their inputs. When CLK rises the transmission gates open first, and the
tail and the precharge devices follow from CLKD, so the kick of each input device lands on its held gate
instead of on o2 or on the taps. At a comparator's threshold the signal device and the reference device
of each side sit at one voltage, with the same capacitors and the same tail, so both take the same kick
and it cancels. The square to CLKD lifts each gate as the tail falls, which keeps the drive of the pairs
at ss_hot. The cancellation holds only while the common mode of o2 equals tap 16. Where one device of a
pair is nearly off (k = 3, 5 and 7), a common-mode difference moves the threshold by up to twice itself.
When CLK falls, the PMOS switches close while the tail is still on, so the odd taps dip and recover
within about 20 ns. CLK must therefore fall at least 50 ns before the next latch edge. The decision
times of section 5.4 hold for CLK edges that take 0.2 ns from rail to rail at the pin. A slower edge
slows the comparator's own clock inverters and lengthens the decision, so the clock generator must
deliver that edge to all eight comparators.

`python -m avel.sizing.comp` writes the sizes to `sizing/comp.toml`. It takes the threshold mismatch
coefficient of `nfet_01v8_lvt` from the kit (5.456 mV um) and picks the fewest pair fingers for an offset
sigma of 7 mV from that term alone. It estimates the decision time at ss_hot from the latch gm and node
capacitance in `sizing/gmid.toml`, and it checks that the held gates rise at ss_hot and that the eight
comparators put at most 500 fF on each o2 node. The sizes are listed below.

| Role              | Device        | W/L (um)  | Fingers or squares |
|-------------------|---------------|-----------|--------------------|
| input pair, a side (signal and reference) | nfet_01v8_lvt | 1/0.5 | 8 |
| input switch      | nfet_01v8_lvt, pfet_01v8_lvt | 1/0.15, 1/0.35 | 1 each |
| hold, a gate      | cap_mim_m3_1  | 2 x 2     | 3 to VSS, 1 to CLKD |
| clock inverters   | nfet_01v8, pfet_01v8 | 1/0.15, 2/0.15 and 2 x 1.5/0.15, 2 x 3/0.15 | |
| tail              | nfet_01v8     | 1/0.15    | 6                  |
| latch             | nfet_01v8, pfet_01v8 | 2/0.15 | 1 each, end dummies |
| precharge         | pfet_01v8     | 1/0.15    | 1 on each of LM, LP, DP, DM |
| buffers           | nfet_01v8, pfet_01v8 | 1/0.15, 2/0.15 | 1 each |
| SR latch          | nfet_01v8, pfet_01v8 | 1/0.15, 3/0.15 | 1 each |

The layout is mirror-symmetric about its vertical axis. An extra 0.2 fF on DP or LM moves the threshold by
several millivolts, so the crossings of DP and DM, LM and LP and the outputs are kept within 0.7 um of the
axis. The hold squares form one common-centroid array of 16 squares in a ring of dummies on VSS.

### 5.2 Ladder

`avel_ladder` places the 32-bar resistor of `avel_res_ladder` from VSS (tap 0) to VDD (tap 32) beside one
capacitor array of the 3.5 um unit. Each odd tap from 9 to 23 carries four units to VSS and VCM (tap 16)
carries eight, 40 units in a 5 x 8 block inside a ring of 30 dummies on VSS. Its ports are T9, T11, T13,
T15, T17, T19, T21, T23, VCM, VDD and VSS. The counts are two constants of `avel/blocks/ladder.py`, from
which `make ladder-cell` writes the schematic and the build draws the layout. A DC run outside CI of the
schematic of commit 5ba4fed at tt puts every tap within 0.21 mV of j * VDD/32 and draws 9.018 uA.

### 5.3 Benches

The quantizer benches are listed below. Each prints its figures as `name = number` and its run count and
CPU time in its log.

| Bench              | Circuit                                                             | Figures |
|--------------------|---------------------------------------------------------------------|---------|
| `comp_decision`    | one extracted `avel_comp`, references at VCM, CLK from an ideal source with 0.2 ns rail-to-rail edges, 10 fF on each output, one latch edge of each sign after an edge of the other sign with 10 mV | `decision_pos_ns`, `decision_neg_ns`, `decision_ns` (the later output, the worse sign) |
| `comp_offset`      | one extracted `avel_comp`, ideal sources, searches of 10 decisions each at a zero threshold and at k = 7 | `offset_mv` (the row), `outer_offset_mv` |
| `quant_thresholds` | eight extracted `avel_comp` on the extracted `avel_ladder`, driven by the extracted `avel_ota2` in f1 through Cx with Cf2, Cy and Cyi as kit MIM units, and a second bank on a second ladder with an ideal source for each comparator | `threshold1_mv` to `threshold8_mv`, `error_lsb`, the same eight and `ideal_error_lsb` for the ideal bank, `source_difference_mv`, `o2_cm_mv`, `cmfb_settle_mv` |

`quant_thresholds` runs twelve periods in reset first, so that OTA2's CMFB reaches its steady state, and
starts every decision from the values it leaves. A decision is one transient of 84 ns: rst falls, the
input steps 1 ns later, f1 runs for 76 ns and the comparators latch as it ends. The bank on OTA2 first
decides at the nine points (2j - 8) * VDD/16, which must give a clean thermometer code, and then halves
each threshold's interval eight times, 73 decisions in all. Each threshold is the mean of the Y2 read at
the latch instant on either side of it. The ideal bank checks its brackets on the first two decisions
and halves on the next eight, alongside. A bracket that fails leaves `error_lsb` unprinted, so the row
fails. `tests/test_comp_benches.py` runs all three benches against models of known threshold (a
comparator model with a 12.3 mV offset, banks whose worst threshold is comparator 1 or comparator 8, one
0.26 LSB past the limit, and a model with its inputs swapped, which must leave the figure unprinted), and
compares `comp_decision` with the hand estimate of `avel.sizing.comp` within 40 %.

### 5.4 Figures

The figures below come from the modulator sign-off run on the layouts of commit bb727f1, except the
thresholds, which `signoff sim signoff/modulator.toml quant_thresholds` measured on the same extracted
netlists with the bench of commit 99f3965, whose end brackets reach the outer thresholds. The sign-off run
itself used the earlier bench, whose end brackets at 8/16 of VDD lay inside the outer thresholds, so that
OTA2 never passed them and the row printed no figure.

| Figure                                  | tt        | ss_hot    | ff_cold   |
|-----------------------------------------|-----------|-----------|-----------|
| decision, positive / negative (ns)      | 0.869 / 0.955 | 1.294 / 1.420 | 0.612 / 0.678 |
| `comp_decision.decision_ns` (ns)        | 0.955     | 1.420     | 0.678     |
| `quant_thresholds.error_lsb`            | 0.236     | 0.189     | 0.210     |
| ideal-source `error_lsb`                | 0.018     | 0.014     | 0.029     |
| o2 common mode against tap 16, worst (mV) | -29.0   | -17.3     | -37.8     |
| largest in-circuit to ideal difference (mV) | 50.3  | 35.6      | 47.6      |

The eight thresholds on Y2 are listed below in mV, in circuit and with an ideal source. The nominal values
are +-1, 3, 5 and 7 times 112.5 mV at tt, 101.25 mV at ss_hot and 123.75 mV at ff_cold.

| Corner  | Source  | 1      | 2      | 3      | 4      | 5     | 6     | 7     | 8     |
|---------|---------|--------|--------|--------|--------|-------|-------|-------|-------|
| tt      | circuit | -840.7 | -590.5 | -345.9 | -114.4 | 112.7 | 343.5 | 588.2 | 838.3 |
| tt      | ideal   | -791.5 | -565.6 | -339.7 | -113.8 | 112.1 | 337.1 | 562.9 | 787.9 |
| ss_hot  | circuit | -747.1 | -516.0 | -305.6 | -101.9 | 100.5 | 304.2 | 513.7 | 743.9 |
| ss_hot  | ideal   | -711.5 | -508.2 | -304.9 | -101.6 | 100.1 | 302.6 | 505.9 | 708.4 |
| ff_cold | circuit | -918.3 | -658.2 | -380.4 | -125.2 | 124.4 | 377.7 | 655.9 | 916.3 |
| ff_cold | ideal   | -872.5 | -625.0 | -378.5 | -128.1 | 125.2 | 376.6 | 622.1 | 868.7 |

With an ideal source every threshold lies within 0.03 LSB, so the held inputs leave little kick error on
the taps. In circuit the outer thresholds move out by 50 to 53 mV at tt and ff_cold, 1.4 to 1.8 times the
o2 common mode below tap 16. That common-mode error is OTA2's CMFB, which the binding row
`o2_common_mode` must hold within 5 mV in `tran`, so the in-circuit margin of `quant_thresholds` (0.014 LSB
at tt) rests on a figure that is not met yet. Every threshold moves away from zero, so the quantizer
spreads rather than compresses.

Over the 40 samples of `comp_offset` at tt, the offset at a zero threshold has a sigma of 9.43 mV
(mean -2.28 mV, -24.1 to 14.1 mV). That figure meets the stretch row `comparator_offset`, but no
comparator of the quantizer works at a zero threshold. At the outer threshold (k = 7), where comparators 1
and 8 work, the same samples read a sigma of 19.2 mV (-61.6 to 29.1 mV), because only one device of each
pair conducts there, so the comparators as used miss the row. The loop study of plan section 7.2 assumed
10 mV for every threshold. The extracted cell without mismatch reads -0.94 mV at a zero threshold and
-2.19 mV at k = 7.

The ladder draws 9.02 uA at tt on its schematic and on a scratch extraction of the same layout (DC runs
outside CI at commit 5ba4fed), and the resistor primitive's extracted figures at ss_hot and ff_cold are
those of section 2.4. `avel_comp` takes 58.54 x 75.535 um (4,422 um2)
and `avel_ladder` 4,252 um2 in the sign-off run, so the bank of eight and the ladder come to about 39,600 um2,
against 5,300 um2 in the area budget of the plan. With OTA1 and OTA2 (section 4.8) the built blocks come to
63,840 um2 (from the unrounded areas that the sign-off runs print), which already exceeds the 50,000 um2
of the stretch row `area_small` before the clock generator, the sampling network, the capacitor stages,
the bias generator and the top-level wiring are added.

A `quant_thresholds` run is 74 transients (one warm-up of twelve periods and 73 decisions of 84 ns).
With schematic comparators on the extracted OTA2 and ladder it took 413 to 519 CPU s a corner (5.6 to
7.0 CPU s a decision). The modulator sign-off run at commit bb727f1 took 53.5 CPU minutes (15.7 wall minutes on 8
cores), of which the three `quant_thresholds` runs are the largest part.

### 5.5 Kick study

Three circuits were tried before the held inputs, each with `quant_thresholds` on prototype schematics
of the comparator, OTA2 and ladder at tt, ss_hot and ff_cold (ss_hot and tt for the tail variant). The
prototypes and the bench versions of these runs outside CI are not committed. The error ranges are listed
below.

| Comparator                                                        | error_lsb          |
|-------------------------------------------------------------------|--------------------|
| gates on o2 and the taps, pairs 4 x 1/0.5 um, one unit a tap       | 0.25 to 0.36       |
| gates on o2 and the taps, pairs 8 x 1/0.5 um, one unit a tap       | 0.39 to 0.49       |
| either pair size, two or four units a tap                         | brackets failed (over 0.5) |
| gates on o2 and the taps, tail precharged to VDD, one unit a tap  | 0.25 to 0.47       |
| held inputs, one 3.5 um unit a gate, four units a tap             | 0.05 to 0.10       |

Eight signal devices kick each o2 node and two reference devices kick each tap, and the charge of each
kick depends on the gate voltage and on the tail of its own comparator. No tap capacitance balanced the
inner and the outer thresholds at once. With held inputs the ladder keeps its four units a tap, and the
ideal-source thresholds agree within 0.04 LSB. Four hold units a gate made the decision faster but put
over 1 pF on each o2 node, and OTA2 then reached 0.71 of its Y2 target, so the held gate keeps three small
squares to VSS and one to CLKD.

### 5.6 Thresholds in the loop

`make quant-loop` (`python -m avel.sizing.quant_loop`) runs `avel.loop` with ideal OTAs, kT/C noise at
the corner's temperature and the eight in-circuit thresholds of each corner. On the thresholds of 5.4 it
gave the figures below, beside the ideal thresholds at the same supply.

| Corner  | SINAD OSR 32 (dB) | SINAD OSR 128 (dB) | Largest f2 step (FS) | Ideal thresholds: SINAD 32 / 128 (dB), step (FS) |
|---------|-------------------|--------------------|----------------------|-------------------------------------------------|
| tt      | 67.82             | 85.65              | 0.476                | 67.95 / 85.60, 0.489                            |
| ss_hot  | 67.80             | 84.38              | 0.489                | 67.81 / 84.40, 0.489                            |
| ff_cold | 67.84             | 87.10              | 0.486                | 68.02 / 87.13, 0.497                            |

The thresholds lie outside their nominal values, so the largest step stays below that of ideal thresholds
and 0.24 to 0.25 FS below the 0.73 FS of `ota1_step`. With every threshold 0.25 LSB towards zero and kT/C
noise the same study gives 0.7385 FS at OSR 128, above the 0.73 FS of the bench, which took the step
without noise (0.7295 FS).

### 5.7 Crossings

`make quant-crossings` ran `comp_decision` and `quant_thresholds` at the cold crossing (ss, -40 C,
1.62 V) and the hot crossing (ff, 85 C, 1.62 V) on the extracted netlists that the modulator sign-off run
made from the layouts of commit bb727f1, copied out of `build/` before the run, with the benches of commit
99f3965. The report is `doc/quant_crossings.rst`, and its figures are listed below.

| Figure                                    | ss_cold         | ff_hot_low      |
|-------------------------------------------|-----------------|-----------------|
| decision, positive / negative (ns)        | 1.404 / 1.676   | 0.921 / 0.992   |
| `error_lsb` in circuit / ideal source     | 0.174 / 0.014   | 0.201 / 0.025   |
| o2 common mode against tap 16, worst (mV) | -16.6           | -26.8           |
| CPU of `quant_thresholds` (s)             | 654.6           | 630.2           |

The comparator misses `comp_decision` at the cold crossing by 0.18 ns, on the negative sign. The
extracted cell decides the negative sign 0.07 to 0.27 ns later than the positive one, while the schematic
decides both alike, so the layout leaves a dynamic asymmetry between the two halves. The case is listed
here and not mended. The row is met at the three corners of the specification, with 0.08 ns to spare at
ss_hot. `quant_thresholds` is met at both crossings.

## 6. Tools

The project needs the tools below on `PATH`.

| Tool        | Use                                                      |
|-------------|----------------------------------------------------------|
| signoff     | sign-off of every configuration, the project's verdict   |
| ngspice     | benches after extraction                                 |
| Magic       | DRC and extraction                                       |
| Netgen      | LVS                                                      |
| KLayout     | DRC, and `klayout.db` for drawing every layout           |
| OpenVAF     | compiles the Verilog-A models                            |
| xschem      | reads the cell symbols                                   |
| Python 3.11 | layout code, loop model and tests, with `klayout`, `numpy` and `optuna` |

## 7. Build and sign-off

Two commands are run on a fresh machine:

    make signoff
    make test

`make signoff` is the main job. It builds every layout, LEF and symbol from source and runs
`signoff run` on the three configurations (`signoff/primitives.toml`, `signoff/modulator.toml` and
`signoff/bias.toml`). `make test` runs the unit tests, `make check-rules` runs the guard-ring and
dummy script over the layouts that `make layouts` writes, and `make check-voltages` runs the
device-voltage check of the bootstrapped switch on its schematic. The last fails today (section 2.5), so
CI runs it only inside `make test`, where the healthy switch is an expected failure and the
one-cascode patch must fail on the cascode.

Three more targets serve the loop and the unit capacitor (section 3). `make loop-report` prints the
figures of the loop model and the benchmark, `make check-noise` runs the sampled-noise deck at tt and
ss_hot and fails while the `.noise` figure misses kT/C, and `make study-unitcap` runs the unit capacitor
study and writes `sizing/unit_cap.toml` again. None of them runs in CI, whose tests cover their parts.

The OTAs have the targets below (section 4). None of them runs in CI. `tests/test_cmfb_ramp.py` runs the
ramp comparison at tt, and the tests of the other modules run them on small cases.

| Target            | Action                                                                     |
|-------------------|----------------------------------------------------------------------------|
| `make gmid`       | writes the gm/ID table `sizing/gmid.toml` again                             |
| `make study-ota`  | runs the OTA1 study, writes `sizing/ota.toml` and both schematics           |
| `make ota-cells`  | writes `cells/avel_ota1.spice` and `cells/avel_ota2.spice` from the sizes   |
| `make report-ota` | prints the figures of the committed sizes at every corner and the crossing  |
| `make check-cmfb` | compares `ota1_ac` with the clocked ramp at every corner, fails past 1 dB   |
| `make crossings`  | runs `ota1_ac`, `ota1_step` and the tail margin at the crossings; `NETLIST=` picks the extracted cell |

The quantizer has the targets below (section 5). None of them runs in CI, and their modules are tested on
small cases.

| Target                 | Action                                                                |
|------------------------|-----------------------------------------------------------------------|
| `make comp-cell`       | writes `cells/avel_comp.spice` from `sizing/comp.toml`                |
| `make ladder-cell`     | writes `cells/avel_ladder.spice` from the unit counts of the ladder   |
| `make quant-loop`      | runs `avel.loop` on the thresholds of the last modulator sign-off run |
| `make quant-crossings` | runs `comp_decision` and `quant_thresholds` at the two crossings; `COMP=`, `LADDER=` and `OTA2=` pick extracted netlists |

`python -m avel.sizing.comp` prints the hand sizing of the comparator and writes `sizing/comp.toml`.

`python -m avel.sizing.hand` prints the hand sizes and their budget, `python -m avel.model.ota_noise`
prints the noise figures and the SINAD with and without the OTA noise, and `python -m avel.checks.wiring
NETLIST NET ...` prints the wiring capacitance of nets in an extracted netlist.

A design is signed off only when the last line of its run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that
everything that failed is on `signoff/pending`, the project's list of open items. Because a bench that
crashes under a pending row still reads as OPEN, each report is also passed to `python3 -m avel.checks.gate`,
which fails on any error item unless the reason of its pending row starts with `tool:`. CI runs the same
steps from a fresh clone with `.ci/run`, with `make check-rules` between the tests and the sign-off, and
prints the pending list.

`make lock` copies the specification from the shared lock. It copies the limits files, and copies the
pending list only when the project has none, because the project narrows its own copy.

## 8. Repository

The repository is laid out as follows.

| Path                | Contents                                                                     |
|---------------------|------------------------------------------------------------------------------|
| `avel/`             | Python package: `tech`, `draw`, `kit`, `cells` and `build` at the top        |
| `avel/primitives/`  | fet, mirror, pair, tgate, bootstrap, capunits, resistor, guardring           |
| `avel/blocks/`      | placement and routing by net (`compose`), the OTAs, comparator and ladder    |
| `avel/views/`       | LEF, symbol and picture writers                                              |
| `avel/checks/`      | rule script, device-voltage check, report gate, mirror bench, wiring report  |
| `avel/model/`       | loop model, decimator and spectrum, sampled noise                            |
| `avel/sizing/`      | reader of the committed sizes, hand equations, Optuna studies, crossings     |
| `cells/`            | SPICE netlist of every cell (the schematics)                                 |
| `benches/`          | ngspice decks and bench commands                                             |
| `va/`               | Verilog-A models (not made yet: pending row `brief:view:verilog_a`)          |
| `lef/`, `symbols/`  | committed LEF and xschem symbols, generated and compared on rebuild          |
| `sizing/`           | committed sizes from the Optuna studies, with their generator                |
| `signoff/`          | configurations, locked limits, pending list                                  |
| `doc/`              | datasheet, design review table, study reports                                |
| `tests/`            | pytest, `tests/cases` (own inputs), `tests/fixtures`, `tests/faults`         |
| `Makefile`          | `make` builds all layouts, LEF and symbols into `build/`, `make signoff`, `make test` |
| `.ci/run`           | CI script                                                                    |
