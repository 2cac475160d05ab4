# Run-time budget

The plan gives each bench a cap on its single-threaded run time on the RC-extracted netlist, so that the whole CI run fits in 60 minutes. This page records what the runs took on this project's machine, which has 8 cores, and the step study that chose the time step. Each figure names the run that made it.

## Benches on the extracted netlist

The times come from the whole `signoff run signoff/rectifier.toml` started at 22:41 UTC on 2026-12-22, with signoff running eight single-threaded ngspice runs at a time on the 8 cores. A run's time is the span from the deck that signoff wrote to the last line of its log.

| Bench | Cap | Measured, median | Measured, range | Runs |
|---|---|---|---|---|
| steady | 25 s | 62 s | 53 to 86 s | 64 |
| startup | 80 s | 108 s | 94 to 120 s | 18 |

Together the 82 runs took 6,083 core-seconds, and the spec check took 787 s of wall time. Both benches are over their caps, and the row `ottsize:budget:bench_caps` of `signoff/pending` holds that. The extracted netlist has 127 transistors, one for each finger, and about 1,500 resistors, against 32 transistors in the schematic, and a steady run on the schematic takes about 12 s. The step is already the largest that the step study allows. The steady deck was made longer, from 28 to 38 cycles, because with a window that opened two cycles after the amplitude trim, VREC still drifted by about 0.1 V across it (`doc/benches.md`). A cold start that settles ends after about 2.6 us, so the startup run is mostly its loop phase, which is the steady bench's first 38 cycles. Making either bench shorter now would let VREC drift in the window again, so the benches stay as they are until the start point is predicted well enough to cut the settling cycles. That prediction is part of sizing step 1.

## Step study

The reverse charge is the figure most sensitive to the time step, because it integrates a short reverse pulse. It was run on the extracted netlist at typ_85 and 3.0 V with the sizes committed at 22:30 UTC on 2026-12-22 and the steady deck of that time, which had a 30-cycle run. The four steps of each method ran side by side on the 8 cores, so their times show only the order.

| Maximum step | qrev_pct, trapezoidal | qrev_pct, gear | Time, gear |
|---|---|---|---|
| 0.05 ns | 1.581 | 1.564 | 405 s |
| 0.1 ns | 1.728 | 1.577 | 319 s |
| 0.25 ns | 2.304 | 1.515 | 276 s |
| 0.5 ns | 3.291 | 1.425 | 186 s |

With trapezoidal integration the reverse charge grows with the step, because the meter currents ring from sample to sample and the ringing adds to the reverse part. Gear integration damps that ringing. Its largest step within 5 % of the finest (1.564 %) is 0.25 ns, at 3.1 % below it, so both decks use gear integration with a maximum step of 0.25 ns. At 0.5 ns the figure is 8.9 % low.

## Whole CI run

`.ci/run` on a clean clone of commit 11f4ae9, with an empty HOME, took 794 s on the 8 cores, ending in `SIGNOFF OPEN` with exit status 0.

| Step | Time |
|---|---|
| unit tests, with five schematic runs of the benches | 64 s |
| spec check of `signoff run`, 82 bench runs | 725 s |
| package installation, views, lvs, pex and drc | 5 s |

The run used 13 of its 60 minutes. The steady and startup runs of the three faults on sizes that sizing step 1 will add are 54 more steady runs, about 3,300 core-seconds or 7 minutes on 8 cores at the times above, with their rebuilds.
