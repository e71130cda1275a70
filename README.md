# sartrim

sartrim is a Tcl tool that sizes, draws, trims and characterises analog
blocks on SKY130A. It takes a specification table (`spec/rxfe.tcl`) and one
topology dict per cell (`topology/*.tcl`), and builds device sizes, xschem
schematics and symbols, Magic layouts with LEF, and the netlists that sign-off
judges. The blocks are the amplitude detector `ampdet` of a sub-GHz
receiver front end at 1.8 V, after Fig. 1 of "A 1.5 V 2 GHz Low-Power Peak
Detector", its bias cell `ibias`, and the two-stage `slicer` with its 4-bit
trim DAC. rxfe, the three laid out whole, follows.

## Commands

    make          # sizes, schematic, layout, extraction, trim and sign-off of spec/rxfe.tcl
    make test     # sartrim's own tests; the last line reads "N passed, N failed"

`make` builds everything under `build/`, prints the engine's predicted
figures (`make engine`, also written to `build/engine/CELL.txt`) and ends with
`signoff run signoff/rxfe.toml`, then prints `signoff/pending`, the list of
figures and parts not met or not built yet. Other targets: `make views`
(schematic and layout only), `make diodes` (extracted diodes against the
schematic, after `make views`), `make rings` (the guard rings of every cell
with pw2nd diodes on the built GDS, `./sartrim rings CELL`, described in
"Guard rings of the pw2nd diodes"), `make trim` (the TD code of each corner
at 27 C, without mismatch and for each of the 40 Monte Carlo samples that
sign-off draws, and the slicer's TS code of each corner without mismatch,
written to `build/trim/rxfe_codes.csv`), `make decision` (the slicer's own
bench at the three corners, into `build/decision/`), `make mc N=300`
(the same trim and the zero-input run for N samples, into `build/mc/`, with
a histogram and a summary; outside CI), and `make update-views` and `make
update-trim`, which copy the views or the trim table just built over the
committed ones after a design change. Some tests
simulate the extracted netlists, so `make test` builds the views and
extracts them first where they are missing.

The detector's benches (`trim`, `zero`, `burst`, `hold`, `transfer`,
`transfer_1g` and `transfer_sq`) are command benches of signoff: signoff runs
`./sartrim bench NAME` at each corner, sample and amplitude, and sartrim
writes the ngspice decks with the corner's models and the extracted cells,
runs them on one thread and prints the figures as `name = value`. The
transient benches find the settled state by shooting and extrapolate from
two time steps, as "Detector transients and the transfer row" describes.
The slicer's benches (`trim_ts` and `decision`) run the extracted slicer
with ibias and ampdet, as "slicer, the two-stage decision" describes. No
row of the specification names `decision`, so `signoff run` leaves it out,
and `make decision` runs it through `signoff sim`. A wrong decision fails CI.
`make transfer-check` (outside CI, with its run time given in that note) shows
the method's order at each corner, its extrapolation against a finer pair
and a plain transient, and the levers that the benches use, into
`build/transfer_check/`.

## Sign-off

The project needs the machine's `signoff` command, which judges what sartrim
builds: DRC, LVS, extraction, LEF, the committed views and every row of the
specification. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF
OPEN` means that everything that failed is on `signoff/pending`, and no
release is cut while that list holds a row. The limits in
`signoff/rxfe.limits.toml` are an equal copy of the locked specification and
never change here.

## Requirements

- Tcl 8.6 with tcllib, GNU make and git, from Debian's packages
  (`.ci/run` installs them where they are missing).
- xschem, ngspice 45, Magic 8.3, netgen, KLayout and `signoff` on PATH, and
  the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`). They come with the
  chip machine image and are not served by a package registry that this
  project reaches, so `.ci/run` checks for them and stops with the missing
  tool's name.
- A Python with KLayout's `klayout` module for the guard-ring check, taken
  from `$PYTHON_EXE` or else `python3`. `.ci/run` installs the module from
  PyPI where that Python lacks it.
- OpenVAF and CACE are not used yet. They belong to the hand-over views
  (Verilog-A models and datasheets), which are still on the pending list.

xschem needs a `~/.xschem` folder, which sartrim makes, so the flow also runs
with an empty `HOME`.

## Layout of the repository

A cell is its topology dict `topology/CELL.tcl`, its cell file
`lib/sartrim/cells/CELL.tcl` and its placement file `layout/CELL.tcl`, which
draws with the shared `layout/library.tcl`. The cell file names its benches
and the cells whose sizes it is sized from (`needs`). `./sartrim cells` lists
the cells in that order, and the Makefile builds every cell that it lists.
signoff judges a cell once `signoff/rxfe.toml` names it in a `[[cell]]`
entry with its `[[rebuilt]]` views.

| path | contents |
|---|---|
| `sartrim` | command-line entry (tclsh) |
| `lib/sartrim/` | readers, equation engine and kit fit, bench harness (signoff's run environment, model header, deck runner, waveform measures), cell registry, trim table, xschem writer, Magic driver, guard-ring check (KLayout Python), transient method and its check, Monte Carlo |
| `lib/sartrim/cells/` | one file per cell: its sizing, instance list, predictions and benches |
| `spec/rxfe.tcl` | specification table, held against `signoff/rxfe.limits.toml` |
| `topology/` | one dict per cell |
| `layout/` | Magic Tcl: the shared drawing library and one placement file per cell |
| `xschem/`, `lef/` | generated views, committed and rebuilt in CI |
| `signoff/` | sign-off configuration, limits and pending list, and `crossings.toml` with the crossings of the specification's ranges for runs outside CI |
| `doc/` | design notes and the design review |
| `tests/` | tcltest files, `cases/` (inputs we write), `faults/` |
