# ottsize

ottsize sizes a full-wave CMOS active rectifier for implants powered by a 13.56 MHz inductive link, and carries the sized block through schematic, layout and sign-off in the IHP SG13G2 3.3 V devices `sg13_hv_nmos`, `sg13_hv_pmos`, `rppd` and `cap_cmim`. The plan is the architecture document of the shared folder, and the specification is the locked limits file `signoff/rectifier.limits.toml`, copied from the lock and never edited.

## The block

`rectifier` has a cross-coupled PMOS pair from the coil terminals to `vrec`, two NMOS switches from the coil terminals to `vss`, one common-gate comparator with a built-in turn-off offset for each switch, a hold-off device that keeps each switch off while its driver has no supply, and a beta-multiplier bias on `rppd` with its own start-up. Comparators, drivers and bias run from `vcmp`, which the next level ties to `vrec`.

| Pin | Direction | Description |
|---|---|---|
| ac1 | inout | coil terminal 1 |
| ac2 | inout | coil terminal 2 |
| vrec | output | rectified output, drives CL and RL |
| vcmp | input | comparator and bias supply |
| vss | ground | substrate and output ground |

Every width, length, finger count, resistor and the comparator offset come from `design/rectifier.sizes.toml`. The xschem schematics in `xschem/`, the layout generator in `ottsize/layout.py` and the benches in `benches/` all take their sizes from it.

## Set-up and use

The project needs Python 3.11, ngspice, xschem, Magic, Netgen, KLayout, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`, which judges the block and is not part of this repository. The Python packages are listed in `pyproject.toml` (numpy, scipy, optuna, spicelib, jinja2 and pytest), and all of them are served by PyPI.

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs the Python packages, builds every view from the sizes file and runs `signoff run signoff/rectifier.toml` |
| `make test` | installs the Python packages and runs the unit tests |

`.ci/run` installs the system packages that it uses, runs `make test`, prints `signoff/pending` and runs the whole sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its figure and reason, and no release is cut while that list holds a row.

| Target | Output |
|---|---|
| `make schematic` | filled schematics and `build/xschem/rectifier.spice`, netlisted by xschem |
| `make layout` | `build/layout/rectifier.mag` and `build/layout/rectifier.gds`, drawn by Magic |
| `make views` | both |
| `make pending` | prints the open items |

## Documents

| Document | Contents |
|---|---|
| `doc/benches.md` | the benches, their figures and the hand comparison of each |
| `doc/design_review.rst` | the findings of the design review, the cases of later reviews, and what covers each |
| `doc/budget.md` | measured run times, the step study and the whole CI time |
