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

The cells built so far are the finger devices listed below. In `signoff/primitives.toml` each is clean in
DRC, LVS, extraction and LEF, and the run ends in `SIGNOFF OPEN` only because the three primitive rows of the
specification have no bench yet.

| Cell           | Device        | Fingers | W (um) | L (um) | Features                   |
|----------------|---------------|---------|--------|--------|----------------------------|
| avel_fet_n     | nfet_01v8     | 2       | 0.42   | 0.15   | smallest size              |
| avel_fet_p     | pfet_01v8     | 8       | 2      | 0.5    | end dummies                |
| avel_fet_nlvt  | nfet_01v8_lvt | 4       | 1      | 0.5    | end dummies                |
| avel_fet_plvt  | pfet_01v8_lvt | 3       | 0.42   | 0.35   | smallest size, end dummies |
| avel_fet_nwide | nfet_01v8     | 1       | 5      | 1      | one wide finger            |
| avel_ring_n    | nfet_01v8_lvt | 4       | 2      | 0.5    | end dummies, p+ guard ring |

Every device has its tap strip, and every dummy has gate, source and drain on the bulk. The schematics in
`cells/` are compared with what the generator drew by `tests/test_cells.py`. `make png` draws a picture of
each layout with `klayout -zz` into `build/png/`.

The modulator, its blocks and the bias generator are not built yet. Every part that is missing is a row of
`signoff/pending`.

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
`signoff/bias.toml`). `make test` runs the unit tests.

A design is signed off only when the last line of its run is `SIGNOFF PASS`. `SIGNOFF OPEN` means that
everything that failed is on `signoff/pending`, the project's list of open items. Because a bench that
crashes under a pending row still reads as OPEN, each report is also passed to `python3 -m avel.gate`,
which fails on any error item unless the reason of its pending row starts with `tool:`. CI runs the same
steps from a fresh clone with `.ci/run` and prints the pending list.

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
