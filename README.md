# ottsize

ottsize sizes a full-wave CMOS active rectifier for implants powered by a 13.56 MHz inductive link, and carries the sized block through schematic, layout and sign-off in the IHP SG13G2 3.3 V devices `sg13_hv_nmos`, `sg13_hv_pmos`, `rppd` and `cap_cmim`. The plan is the architecture document of the shared folder, and the specification is the locked limits file `signoff/rectifier.limits.toml`, copied from the lock and never edited.

## The block

`rectifier` has a cross-coupled PMOS pair from the coil terminals to `vrec`, two NMOS switches from the coil terminals to `vss`, one comparator `rect_cmp` for each switch, a hold-off device that keeps each switch off while its driver has no supply, and a beta-multiplier bias `rect_bias` on `rppd` with its own start-up. Comparators, drivers and bias run from `vcmp`, which the next level ties to `vrec`.

Each comparator has two common-gate inputs on its coil terminal. The turn-on input sits on a gate one threshold higher and closes the switch while the terminal is still falling towards zero, so that the gate is up by the zero crossing. The turn-off input trips below zero and opens the switch while the current still flows forward. The turn-on input acts only while an arm latch is set, which happens when the terminal rises through about half of `vcmp` and ends a minimum on-time after the switch has closed, so each switch closes once per cycle. The turn-off input acts only while the switch is on.

| Pin | Direction | Description |
|---|---|---|
| ac1 | inout | coil terminal 1 |
| ac2 | inout | coil terminal 2 |
| vrec | output | rectified output, drives CL and RL |
| vcmp | input | comparator and bias supply |
| vss | ground | substrate and output ground |

Every width, length, finger count, resistor, mirror ratio and the comparator's unit counts come from `design/rectifier.sizes.toml`. The xschem schematics in `xschem/`, the layout generator in `ottsize/layout.py` and the benches in `benches/` all take their sizes from it.

## Set-up and use

The project needs Python 3.11, ngspice, xschem, Magic, Netgen, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`, which judges the block and is not part of this repository. The Python packages are listed in `pyproject.toml` (numpy, scipy, optuna, spicelib, jinja2 and pytest), and all of them are served by PyPI.

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs the Python packages, builds every view from the sizes file and runs `signoff run signoff/rectifier.toml` |
| `make test` | installs the Python packages and runs the unit tests |

`.ci/run` installs the system packages that it uses, runs `make test`, prints `signoff/pending`, builds the views, runs the schematic acceptance and then the whole sign-off, so that signoff's verdict is its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its figure and reason, and no release is cut while that list holds a row.

| Target | Output |
|---|---|
| `make schematic` | filled schematics and `build/xschem/rectifier.spice`, netlisted by xschem |
| `make layout` | `build/layout/rectifier.mag` and `build/layout/rectifier.gds`, drawn by Magic |
| `make views` | both |
| `make pending` | prints the open items |
| `make acceptance` | both benches on the xschem netlist at the 18 row points, with `signoff sim --schematic`, and the margin reader's table of the schematic set; it fails on a missed row that `signoff/pending` does not list |
| `make study` | the size sets of `study/size_sets.toml`, each built in a copy under `build/study` and run on its extracted netlist at the row points of the steady bench, with one line of worst figures per set |
| `python3 -m ottsize.study --sets study/rectifier_v2_sets.toml` | the size sets of the Rectifier v2 comparator, each on a copy patched with `study/rectifier_v2.patch` and the floorplan patches that the set names |
| `python3 -m ottsize.study --sets study/rectifier_stage_sets.toml` | the size sets of the Rectifier v2 turn-off stage, each on a copy patched with the two Rectifier v2 patches, `study/rectifier_stage.patch` and the row patch that the set names |
| `python3 -m ottsize.comparator_study` | the comparator sets of `study/comparator_sets.toml` on the schematic of Rectifier v1, steady runs at the 18 row points, with one line of worst figures per set |
| `python3 -m ottsize.turn_off` | the delay of the turn-off stage alone on `tests/cases/turn_off_stage.sp` at typ_85 against C x dV / I, exit 1 when they differ by more than a factor of 1.5 |
| `python3 -m ottsize.margins SET VALUES` | the worst point and the margin of each row of the set `schematic` or `layout` from signoff's `spec/values.csv`, against the limits of `signoff/rectifier.toml` and the rows of `signoff/pending` |
| `python3 -m ottsize.supply CELLS CORNER VDD FOLDER` | one steady run with a meter in the `vcmp` branch of every PMOS, printing the `vcmp` current in the plan's six lines |
| `python3 -m ottsize.delay CELLS CORNER VDD FOLDER` | one steady run of a block with a Rectifier v2 comparator, with the turn-off path of comparator XC1 written out, printing its split into input stage, gain stage, logic and driver, the gate's fall after the terminal's zero crossing and the swing of `hx` |
| `python3 -m ottsize.wiring NETLIST` | the wiring capacitance of each comparator net of an RC-extracted netlist, with the net that takes the largest share of it |
| `bin/ottsize size --step hand` | sizing step 1: device runs at every corner, the hand equations at every row point, the switch widths, the two sizing faults and the passive start-up, written to `build/size/hand/rectifier.sizes.toml` and `build/size/hand/report.md` |
| `make hand` | the same, written to `design/rectifier.hand.sizes.toml` and `doc/sizing_step1.md` |

`bin/ottsize` runs the package from the checkout without an install, and `python3 -m ottsize` does the same from the project's root.

## Documents

| Document | File | Contents |
|---|---|---|
| Benches | `doc/benches.md` | the benches, their figures and the hand comparison of each |
| Design review | `doc/design_review.rst` | the findings of the design reviews, what covers each, and the size sets of the design work |
| Run-time budget | `doc/budget.md` | measured run times, the solver options, the step study and the whole CI time |
| Sizing step 1 | `doc/sizing_step1.md` | generated by `make hand`: device figures, switch sizes, every prediction of step 1, the comparison with the last whole sign-off run and the predicted sizing faults |
| Hand equations | `doc/hand.md` | the equations of sizing step 1 and their assumptions |
