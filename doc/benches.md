# Benches

The block is judged by two plain ngspice decks in `benches/`, which the sign-off runs at every corner and input of the specification. Both drive `rectifier` through the coil model of the specification, with the parameters that each corner supplies. The xschem drawings `xschem/steady_tb.sch` and `xschem/startup_tb.sch` show the same circuits.

## Link, load and meters

A behavioural sine source of amplitude `v(amplitude)` stands for the fundamental of the class E primary. It drives `rs`, the series capacitor C1 and the primary coil with its loss `r1`. The secondary coil with its loss `r2` lies between `ac1` and `ac2`, with C2 across them. C1 and C2 are computed from `f0`, `l1` and `l2`, so the block's input capacitance detunes the secondary as it would in the implant. CL is one `cap_cmim` whose side is computed from `cl` at the typical 1.5 fF/um2 and 40 aF/um, and RL is `rl`.

| Meter | From | To | Measures |
|---|---|---|---|
| vm1, vm2 | ac1, ac2 | block pins | input current of each coil terminal |
| vmrec | block `vrec` pin | node `vrec` | forward and reverse charge |
| vmcmp | node `vrec` | block `vcmp` pin | `ibias_ua` |
| vmout | node `vrec` | node `out` (CL and RL) | output power |

The meter at the load sits after the `vcmp` tap, so the output power excludes the supply of the comparators and bias.

## Starting point and amplitude loop

Both decks start near the final state, because the overcoupled link rings up for about ten carrier cycles and VREC settles on CL with a time constant of about five cycles. VREC starts at `vdd - 0.35 V` and the drive at the amplitude that the link equations give for a rectifier of resistance `rl pce / (2 vcr^2)` with a PCE of 0.85. For the first six cycles a bench clamp holds CL at the starting VREC, so that the link rings up into nearly its final load.

The amplitude loop acts once, at the end of cycle 20. It compares the mean of the peaks of abs(v(ac1) - v(ac2)) over the last four cycles with the target `{vdd}` and scales the drive by their ratio. The mean over four cycles keeps the slow swing of VREC on CL, which has a time constant of about five cycles, out of the correction. The drive is then held for eight cycles before the window, so the window sees a fixed source and a settled VREC.

## Steady bench

The window is cycles 28 to 38. The figures follow the Figures table of the plan.

| Figure | Computed as |
|---|---|
| vin_pk | mean over the ten cycles of each cycle's peak of abs(v(ac1) - v(ac2)) |
| vin_err_pct | 100 abs(vin_pk - vdd) / vdd, judged by the project's `drive` row at 1 % |
| vrec | mean of v(vrec) |
| vcr | vrec / vin_pk |
| pce_pct | 100 mean(v(out) i(vmout)) / mean(v(pin1) i(vm1) + v(pin2) i(vm2)) |
| qrev_pct | 100 times the mean over the ten cycles of reverse charge over forward charge through vmrec |
| ibias_ua | mean of i(vmcmp) |
| ripple_mv | max minus min of v(vrec) |

## Startup bench

The startup deck first runs the steady bench's loop phase and takes the mean of v(vrec) over cycles 28 to 38 as the active VREC. It then sets the clamp and the starting VREC to zero, restarts from rest with the drive held at the loop's value, and switches the carrier on at t = 0.

The cold start runs until the cycle mean of v(vrec) has stayed within 3 % of the active VREC for ten cycles in a row, checked every five cycles, or until 20 us. `t90_us` is the last upward crossing of 90 % of the active VREC. When the run has not settled by 20 us, the deck prints `t90_us = 1000`, a value past the limit, so that the row fails and the run still counts.

| Figure | Meaning |
|---|---|
| vrec_active | active VREC of the loop phase |
| settled | 1 when the cold start settled, else 0 |
| t_end_us | time at which the run ended |
| t90_us | last upward 90 % crossing, or 1000 |

## Hand comparison

`tests/test_bench_figures.py` runs both decks on the schematic netlist at typ_85 and 3.0 V with their waveforms written out, and recomputes the figures from the waveforms with numpy. The table holds the figures of its run on 2026-12-22 with the committed sizes, printed by `python3 -m pytest -s tests/test_bench_figures.py`.

| Figure | Printed by the deck | From the waveforms | Agreement asked |
|---|---|---|---|
| vrec | 2.5754 V | mean of i(vmout) times RL, 2.6038 V | 3 % |
| pce_pct | 80.890 % | 1.3413 mW over 1.6582 mW, 80.89 % | 1 % |
| qrev_pct | 0.275 % | charges of the window, 0.275 % | 5 % |
| t90_us | 0.9370 us | last upward crossing of 90 % of vrec_active, 0.9370 us | 5 ns |

VREC and the load current differ by 1.1 % because CL still carries a small mean current in the window, which the 8 mV drift over the ten cycles accounts for. The other figures agree within the printed digits. A factor of 2, a swapped meter, a window in the wrong place or a first crossing in place of the last would each show as a miss.

An earlier form of the steady deck showed the need for the eight held cycles. With trims at cycles 14 and 18 and the window starting at cycle 20, VREC was still falling by about 0.1 V across the window, and the mean load current times RL came out 8 % below the printed VREC.
