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
and LEF, and the run ends in `SIGNOFF OPEN` only because two primitive rows of the specification
(`bootstrap_ron_ratio` and `mim_unit_spread`) have no bench yet.

| Cell           | Primitive | Device        | Fingers     | W (um) | L (um) | Features                              |
|----------------|-----------|---------------|-------------|--------|--------|---------------------------------------|
| avel_fet_n     | fet       | nfet_01v8     | 2           | 0.42   | 0.15   | smallest size                         |
| avel_fet_p     | fet       | pfet_01v8     | 8           | 2      | 0.5    | end dummies                           |
| avel_fet_nlvt  | fet       | nfet_01v8_lvt | 4           | 1      | 0.5    | end dummies                           |
| avel_fet_plvt  | fet       | pfet_01v8_lvt | 3           | 0.42   | 0.35   | smallest size, end dummies            |
| avel_fet_nwide | fet       | nfet_01v8     | 1           | 5      | 1      | one wide finger                       |
| avel_ring_n    | guardring | nfet_01v8_lvt | 4           | 2      | 0.5    | end dummies, p+ guard ring            |
| avel_mirror_n  | mirror    | nfet_01v8     | 2 and 8     | 2      | 1      | 1:4, interdigitated, end dummies      |
| avel_pair_nlvt | pair      | nfet_01v8_lvt | 8 a side    | 1      | 0.5    | ABBA over BAAB, dummies, p+ guard ring |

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

The modulator, its blocks and the bias generator are not built yet. Every part that is missing is a row of
`signoff/pending`.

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
`make check-rules` runs `python3 -m avel.rules` over every layout in `build/gds/`. The markers are listed
below.

| Layer | Text        | Claim                                                                             |
|-------|-------------|-----------------------------------------------------------------------------------|
| 200/0 | `ring K NET` | a closed tap ring of kind K (p or n) on the marker's outline, contacted along its length, on the right implant and well, tied to the port NET |
| 200/1 | `dummy NET` | a dummy device on the marked island, with gate, source and drain on NET           |
| 200/2 | `row NET`   | a dummy on NET at each end of the marked row, at most 1.0 um from it              |

Contacted means that every point of the ring's tap is within 0.5 um of a licon and every point of its li
within 0.5 um of an mcon. The ring marker is drawn by the cell that promises the ring, apart from the
ring itself, so a cell that lost its ring still carries the claim. The script prints one line per cell
and claim and exits with 1 on a failed claim and 2 on a file or marker it cannot read. The fault
`guard_ring_removed` (`tests/faults/guard_ring_removed.patch`) removes the ring from the pair primitive,
and signoff's faults check shows `make check-rules` failing on it with "claims a ring and has none".

The script does not prove that every device of a cell lies inside its ring, because the marker does not
say which devices belong there. It checks contacts on the ring's tap and li but not the continuity of the
ring's met1, and it counts ties through layer connectivity only, so an n ring must reach its net through
metal.

## 3. Tools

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
| Python 3.11 | layout code and tests, with the `klayout` package        |

## 4. Build and sign-off

Two commands are run on a fresh machine:

    make signoff
    make test

`make signoff` is the main job. It builds every layout, LEF and symbol from source and runs
`signoff run` on the three configurations (`signoff/primitives.toml`, `signoff/modulator.toml` and
`signoff/bias.toml`). `make test` runs the unit tests, and `make check-rules` runs the guard-ring and
dummy script over the layouts that `make layouts` writes.

A design is signed off only when the last line of its run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that
everything that failed is on `signoff/pending`, the project's list of open items. Because a bench that
crashes under a pending row still reads as OPEN, each report is also passed to `python3 -m avel.gate`,
which fails on any error item unless the reason of its pending row starts with `tool:`. CI runs the same
steps from a fresh clone with `.ci/run`, with `make check-rules` between the tests and the sign-off, and
prints the pending list.

`make lock` copies the specification from the shared lock. It copies the limits files, and copies the
pending list only when the project has none, because the project narrows its own copy.

## 5. Repository

The repository is laid out as follows.

| Path                | Contents                                                                     |
|---------------------|------------------------------------------------------------------------------|
| `avel/`             | Python package (tech rules, primitives, blocks, LEF and symbol writers, rule script, loop, DSP, sizing) |
| `cells/`            | SPICE netlist of every cell (the schematics)                                 |
| `benches/`          | ngspice decks and bench commands                                             |
| `va/`               | Verilog-A models                                                             |
| `lef/`, `symbols/`  | committed LEF and xschem symbols, generated and compared on rebuild          |
| `sizing/`           | committed sizes from the Optuna studies, with their generator                |
| `signoff/`          | configurations, locked limits, pending list                                  |
| `doc/`              | datasheet, design review table, study reports                                |
| `tests/`            | pytest, `tests/cases` (own inputs), `tests/fixtures`, `tests/faults`         |
| `Makefile`          | `make` builds all layouts, LEF and symbols into `build/`, `make signoff`, `make test` |
| `.ci/run`           | CI script                                                                    |
