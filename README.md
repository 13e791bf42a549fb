# Thetra

Thetra is a library of matched SKY130 layout primitives, drawn by its own Magic Tcl procedures, and the front end of a smart temperature sensor built from them: a PNP sensing front end and an incremental-plus-cyclic ADC. Only 1.8 V core devices, `sky130_fd_pr__cap_mim_m3_1` and `sky130_fd_pr__pnp_05v5` are used. Every cell is simulated with ngspice on the kit's models and signed off on its extracted netlist.

## Set-up

The machine needs the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), Magic, Netgen, ngspice, KLayout, tclsh with tcltest, GNU make and the `signoff` command. `signoff` judges what the project builds: DRC in the kit's KLayout deck and in Magic's full rules, LVS, parasitic extraction and the specification table over corners. The project needs it and does not carry it.

Two commands do all the work on a fresh clone:

    make         # builds every layout and netlist, runs signoff run signoff/thetra.toml, prints the specification table
    make test    # the project's own tests, ending in one "N passed, N failed" line
    make check-layout   # the dummies, guard rings and centroids of every built primitive and of every part of the OTA, the comparator and the CMFB
    make mc      # the comparator bench over 500 mismatch samples, reported in doc/comparator_mc.txt
    make seq     # the converter core's control vectors in build/seq/, from the tables in seq/

`tclsh tests/all.tcl ota.test tables.test` runs the named test files alone, after `make test` has run once.

The last line of `signoff` is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything failing is listed in `signoff/pending`, the one list of what is not built or not met yet.

## Layout

| Path | Holds |
|---|---|
| `lib/` | the Magic Tcl package `thetra`: kit rules, leaf cells, primitives, routing helpers |
| `layout/` | one script per cell, each building the cell from `lib/` |
| `spice/` | hand-written schematic netlists, one per cell |
| `checks/` | the project's own checks on layouts and assignment tables |
| `design/` | hand analysis in Tcl: the device tables, the sizing of the OTA and of the CMFB, and study decks |
| `seq/` | the converter core's step, switch-group and program tables and the generator of its control vectors |
| `benches/` | ngspice decks that `signoff sim` runs on the extracted cells (on the core's schematic until it is laid out), their shared core fixture, the supply weighting script and the summary of mismatch samples |
| `model/` | Tcl models that the benches' scripts run, such as the reader of capacitor values |
| `signoff/` | the `signoff` configuration, the locked specification and the pending list |
| `tests/` | the project's tests (`tests/all.tcl`) and the inputs they write |
| `doc/` | the reference manual (library, device tables, OTA, comparator, CMFB, converter core, benches) and the design review; `doc/figures/` holds PNG figures that `doc/figures/render.py` generates from built layouts and SVG timing figures that `doc/figures/timing.py` generates from the core's vectors |

`make layout` writes `build/mag/` and `build/gds/`, and `make seq` writes `build/seq/`. Nothing under `build/` is committed. `.ci/run` installs what is missing, runs the tests, builds everything, runs the layout check and `signoff` whole, and prints the pending list.
