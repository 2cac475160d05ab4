# Run-time budget

The plan gives each bench a cap on its single-threaded run time on the RC-extracted netlist, 25 s for a steady run and 80 s for a startup run, so that the whole CI run fits in 60 minutes. This page records what the benches took before and after the change to a KLU solver and a start point from the link equations, the comparisons that let each change in, the step study, and the projected time of the plan's full count. Each figure names the run that made it. The machine has 8 cores.

## Single runs

Each deck ran alone at typ_85 and 3.0 V on the RC-extracted netlist of the clean-clone run of commit 9304e62 below, with signoff's deck header for that point, the kit's `.spiceinit` and one ngspice thread, one run at a time on 2026-12-23.

| Deck | Steady | Startup |
|---|---|---|
| commit 9304e62 | 52.7 s | 89.4 s |
| the same with `.options method=gear klu` and without `.ic` | 28.1 s | 49.6 s |
| commit 2e5a925, start point from the link equations and two probes | 16.2 s | 34.7 s |

Both benches are now within their caps. A steady run simulates 20 carrier cycles, two probes of three and a measured run of fourteen, against 38 before. A startup run adds its cold start, which settles after 1.8 to 2.6 us, 25 to 35 cycles.

## Whole runs

Both runs are `.ci/run` on a clean clone with an empty HOME, started from a shell with `CI=true`. signoff ran eight single-threaded ngspice runs at a time on the 8 cores. A run's time is the span from the deck that signoff wrote to the last line of its log.

| Bench | Cap | Commit 9304e62, median | Range | Commit 2e5a925, median | Range | Runs |
|---|---|---|---|---|---|---|
| steady | 25 s | 62 s | 50 to 100 s | 17.8 s | 14.9 to 24.8 s | 64 |
| startup | 80 s | 120 s | 96 to 133 s | 42.2 s | 38.8 to 48.7 s | 18 |

| Step | Commit 9304e62 | Commit 2e5a925 |
|---|---|---|
| unit tests, with five schematic runs of the benches | 68 s | 57 s |
| spec check of `signoff run`, 82 bench runs | 824 s | 255 s |
| whole `.ci/run`, ending in `SIGNOFF OPEN` with exit status 0 | 901 s | 317 s |

The 82 bench runs took 6,375 core-seconds before and 1,955 after. Four of the study's own single-threaded runs, 96 s in all, shared the machine during the first two and a half minutes of the earlier spec check, and nothing else ran beside the later one. Both runs passed and failed the same rows. Of their 293 figures, each row's worst difference is 0.06 % for PCE, VCR and t90, 0.32 % for the `vcmp` current, 2.1 % for the reverse charge (0.690 % against 0.675 % at fast_85 and 2.5 V), and 14 % for the ripple, for the reason given under the comparison of each change below.

## Rectifier v1

The clean-clone `.ci/run` of commit 1281f77 on 2026-12-23, with an empty HOME and `CI=true`, ended in `SIGNOFF OPEN` with exit status 0 after 632 s. Its unit tests took 97 s and the spec check of `signoff run` 529 s for 122 bench runs, eight at a time on the 8 cores. Measured in the same way as above, the runs took the following.

| Bench | Cap | Median | Range | Runs | Core-seconds |
|---|---|---|---|---|---|
| steady | 25 s | 28.0 s | 25.5 to 33.7 s | 104 | 2,941 |
| startup | 80 s | 64.3 s | 59.0 to 66.5 s | 18 | 1,139 |

Run alone on the same extracted netlist at typ_85 and 3.0 V with `ottsize.spice`, one ngspice thread and nothing else on the machine, the steady deck took 35.7 s and the startup deck 74.2 s. A steady run of Rectifier v1 therefore misses its cap of 25 s, where the first block's took 16.2 s. Its extracted netlist carries 25 devices in each comparator against 10 before, and the cap stands in `signoff/pending`. The 4,080 core-seconds of bench time of this run come to about 34 minutes on 2 cores, and with the unit tests and the checks of the block to about 40 minutes, within the 60 minutes of CI.

## Sizing step 1 and the sizing faults

The clean-clone `.ci/run` of commit 3987a46 on 2026-12-23, with an empty HOME and `CI=true`, ended in `SIGNOFF OPEN` with exit status 0 after 902 s on the 8 cores. Its unit tests took 125 s, the spec check 520 s and the faults check 251 s. The faults check reused the spec check's results for the clean copy and ran 18 steady runs in each of its three faulted copies.

| Runs | Count | Median | Range | Core-seconds |
|---|---|---|---|---|
| steady, spec check | 104 | 28 s | 26 to 33 s | 2,910 |
| startup, spec check | 18 | 61 s | 57 to 65 s | 1,103 |
| steady, tail current at one tenth | 18 | 19 s | 17 to 21 s | 339 |
| steady, switch W quartered, on pce | 18 | 27 s | 25 to 28 s | 488 |
| steady, switch W quartered, on vcr | 18 | 27 s | 25 to 29 s | 489 |

The 5,329 core-seconds of bench time come to 44 minutes on 2 cores. The tail copy's runs are shorter because its block no longer settles, and one of them stops early.

The clean-clone `.ci/run` of commit a5c97ff, the same code with one ngspice runner and one TOML reader, ran with all its processes held to two of the cores by `taskset -c 0,1`, with an empty HOME and `CI=true`. signoff then ran two benches at a time. It ended in `SIGNOFF OPEN` with exit status 0 after 2,982 s, 49.7 minutes, within the 60 minutes of CI. Its unit tests took 130 s, the spec check 2,008 s and the faults check 838 s, and both checks judged every item as the run above did.

`signoff run signoff/rectifier.toml --only faults`, run alone in a worktree of commit 0f4f082 with the three entries added, took 2,199 s, because with `--only` the check first reran every spec row on a clean copy (104 steady and 18 startup runs, 2,021 s at two runs at a time). That cost does not arise in a whole run.

`make hand` ran step 1 in 15 min 29 s on the 8 cores, 59 minutes of processor time, for 158 predictions and 18 device runs. A device run of one corner takes 2.2 s alone. In the unit tests, `tests/test_hand.py` takes about 10 s and `tests/test_hand_simulation.py` about 30 s, its steady run and its prediction side by side.

## Projection of the plan's full count

At the medians of commit 2e5a925, the plan's 158 steady runs take 2,812 core-seconds and its 18 startup runs 760. The 6 model runs are not built yet and are counted at their 60 s cap, 360 core-seconds. Each of the five fault copies is rebuilt in 2.4 s by `make views`, and its DRC, LVS and extraction took 10 s in the run above, so the copies add about 65 core-seconds. The total of about 4,000 core-seconds is 8.3 minutes on 8 cores, and with the unit tests, the views and the checks of the block itself the whole CI run comes to about 10 minutes, against the 30 minutes that the bench issue asks for. On 2 cores the same count takes about 33 minutes of bench time, within the 60 minutes of CI.

## Comparison of each change

Each change was run at typ_85 and 3.0 V on the same extracted netlist as the single runs above, next to the committed deck. The bench issue asks for the reverse charge within 5 % and every other figure within 0.5 %.

The first change is the KLU solver, which cannot run a deck with `.ic`. The `.ic` line went, and the bench clamp alone set VREC in the operating point.

| Figure | Commit 9304e62 | KLU without `.ic` | Difference |
|---|---|---|---|
| vin_pk | 2.99812 V | 2.99811 V | 0.000 % |
| vin_err_pct | 0.06277 % | 0.06284 % | 0.0001 points |
| vrec | 2.51603 V | 2.51603 V | 0.000 % |
| vcr | 0.839202 | 0.839204 | 0.000 % |
| pce_pct | 81.3264 % | 81.3262 % | 0.000 % |
| qrev_pct | 1.36083 % | 1.36152 % | +0.05 % |
| ibias_ua | 31.9169 uA | 31.9176 uA | 0.002 % |
| ripple_mv | 58.409 mV | 58.382 mV | -0.05 % |
| drive_v | 0.689414 V | 0.689414 V | 0.000 % |
| vrec_active | 2.51603 V | 2.51603 V | 0.000 % |
| t_end_us | 1.84379 us | 1.84379 us | 0.000 % |
| t90_us | 1.01205 us | 1.01205 us | 0.000 % |

The second change starts each run from the steady state of the link equations, sets the start point and the drive by two probes, and moves the window from cycles 28 to 38 to cycles 4 to 14 (`doc/benches.md`).

| Figure | Commit 9304e62 | Commit 2e5a925 | Difference |
|---|---|---|---|
| vin_pk | 2.99812 V | 2.99990 V | +0.06 % |
| vin_err_pct | 0.06277 % | 0.00331 % | -0.059 points |
| vrec | 2.51603 V | 2.51698 V | +0.04 % |
| vcr | 0.839202 | 0.839020 | -0.02 % |
| pce_pct | 81.3264 % | 81.3302 % | +0.005 % |
| qrev_pct | 1.36083 % | 1.35764 % | -0.23 % |
| ibias_ua | 31.9169 uA | 31.9364 uA | +0.06 % |
| ripple_mv | 58.409 mV | 53.898 mV | -7.7 % |
| drive_v | 0.689414 V | 0.689366 V | -0.007 % |
| vrec_active | 2.51603 V | 2.51698 V | +0.04 % |
| t_end_us | 1.84379 us | 1.84379 us | 0.000 % |
| t90_us | 1.01205 us | 1.01240 us | +0.03 % |

Two figures fall outside the 0.5 % of a relative comparison, and both are written down here rather than held to it. `vin_err_pct` is the distance of the input peak from its target, and both decks hold it far inside the 1 % of the `drive` row, so it is compared in points. `ripple_mv` is the maximum less the minimum of VREC over the window, so it includes VREC's drift across the window. The committed deck's VREC fell by 4.7 mV from the first to the last cycle of its window and the new deck's by 0.7 mV. From the waveforms, the ripple within one cycle is 52.55 to 53.05 mV in the committed deck (its KLU copy) and 52.85 to 53.05 mV in the new one, so the 4.5 mV between the printed figures is the drift that the new deck no longer has.

The new deck and the KLU copy of the committed deck, each with v(vrec) written out, also ran at eight points, eight runs at a time on the 8 cores. The differences are against the committed deck's figures in the clean-clone run of commit 9304e62, and the committed deck's drifts and times come from its KLU copy, whose figures equal it as the first table shows. The drift is the mean of v(vrec) over the last cycle of the window less that over the first.

| Point | Drift, committed deck | Drift, new deck | qrev_pct | Largest other difference | Time, committed | Time, new |
|---|---|---|---|---|---|---|
| typ_85, 3.0 V | -4.68 mV | -0.74 mV | -0.23 % | ibias 0.06 % | 27.8 s | 15.4 s |
| slow_85, 2.5 V | -7.04 mV | -0.74 mV | -0.14 % | ibias 0.18 % | 27.5 s | 17.1 s |
| slow_0, 3.3 V | -3.09 mV | -1.68 mV | -0.17 % | vrec 0.17 % | 30.5 s | 19.0 s |
| fast_85, 3.3 V | -2.99 mV | -0.56 mV | -1.02 % | ibias 0.11 % | 27.9 s | 16.9 s |
| fast_0, 2.5 V | -0.70 mV | -0.69 mV | +0.56 % | vrec 0.19 % | 27.9 s | 15.8 s |
| typ_0, 3.3 V | -2.45 mV | -1.72 mV | +0.47 % | ibias 0.28 % | 29.2 s | 17.5 s |
| slow_85, 1.8 V | -9.44 mV | -2.55 mV | -1.63 % | vin_pk 0.14 % | 25.1 s | 13.9 s |
| typ_85, 2.5 V, mismatch sample 3 | -4.48 mV | -0.50 mV | -0.29 % | ibias 0.17 % | 27.7 s | 15.6 s |

The largest other difference leaves out the ripple and `vin_err_pct`. Two earlier forms of the new deck stayed out. With probes that held CL clamped through their three cycles, one run at typ_85 and 3.0 V started VREC about 9 mV low and drifted by 7.3 mV across the window, because a clamped VREC has no ripple and the input peak stands higher above it. Free-running probes without the block's susceptance ran at the eight points above and left VREC drifting by up to 3.6 mV across the window at slow_0 and 3.3 V, more than the committed deck there, because the start excited the beat of the two coupled resonances. The ratio of the fundamental to the peak came from a run at typ_85 and 3.0 V with one clamped probe and no such ratio, in which the link equations gave a drive 1 % high and the input peak settled at 3.031 V.

## Solver options

The operating point of the measured run on the extracted Rectifier v1 fails in some runs without help. The runs of this section used the size set `timer_2u5` of the design review, which differs from the committed sizes only in its timer and drivers. Three copies of the project that differed only in the options line of both decks each ran every row of the steady and startup benches with `signoff sim signoff/rectifier.toml steady startup -j 3`, side by side on the 8 cores on 2026-12-23, 122 runs each.

| Options besides `method=gear klu` | Runs that failed |
|---|---|
| none | 12 |
| `gmin=1e-9` | 10 |
| `gmin=1e-9 rshunt=1e12` | 0 |

Each failed run ended with "timestep too small" in its operating point after singular-matrix warnings. Both decks therefore carry `gmin=1e-9 rshunt=1e12`. The options change the operating point of every run, so they were compared at one point before they stayed in. The steady deck of commit c48c774 and copies of the deck of this commit with either option and with both ran at typ_85 and 3.0 V on the RC-extracted netlist of that set, two at a time with one ngspice thread each, while other simulations shared the machine.

| Figure | Commit c48c774 | gmin alone | rshunt alone | Both options | Difference, both |
|---|---|---|---|---|---|
| vin_pk | 2.99964 V | 2.99965 V | 2.99976 V | 2.99975 V | +0.004 % |
| vrec | 2.66597 V | 2.66596 V | 2.66607 V | 2.66606 V | +0.003 % |
| vcr | 0.888762 | 0.888758 | 0.888762 | 0.888760 | 0.000 % |
| pce_pct | 85.1383 % | 85.1361 % | 85.1336 % | 85.1347 % | -0.004 % |
| qrev_pct | 1.45983 % | 1.46029 % | 1.45964 % | 1.45983 % | 0.000 % |
| ibias_ua | 33.6868 uA | 33.6996 uA | 33.7108 uA | 33.7054 uA | +0.055 % |
| ripple_mv | 51.449 mV | 51.459 mV | 51.482 mV | 51.481 mV | +0.062 % |
| drive_v | 0.705634 V | 0.705634 V | 0.705659 V | 0.705657 V | +0.003 % |
| turn_ons | not printed | 1 | 1 | 1 | |
| ton_lag_ns | not printed | 1.72967 ns | 1.72994 ns | 1.72898 ns | |

No figure moved by more than 0.07 %, within the 5 % that the bench issue allows the reverse charge and the 0.5 % it allows every other figure.

The copy with the gmin alone did not settle in the same state everywhere. At typ_0 at all three inputs, at slow_0 at 3.0 V and 3.3 V and at fast_0 at 3.0 V it drew 3.7 to 4.7 uA more from `vcmp`, its PCE lay 2.5 to 2.9 points lower, and its startup run at fast_0 and 3.0 V printed 1000 us, because its loop phase ended at another VREC. Both copies with a shunt agree at those points within 0.7 uA and 0.4 points. Elsewhere the copy with the gmin alone and the copy with both options of this commit agree within 3 % in the reverse charge, and within 0.3 % at slow_85 and 3.3 V. Which node holds the second state was not traced. The cold start of the startup bench, which begins at rest, settles at all 18 points with both options.

A shunt of 10 Gohm, `rshunt=1e10`, was tried first and ran the whole sign-off of 2026-12-23 without a failed run. At the point above it moved `ibias_ua` by +1.85 % and PCE by -0.27 %. Its reverse charge lay 24 % below that of both other copies at slow_85 and 3.3 V (1.60 % against 2.11 % and 2.12 %) and 15 % below at slow_0 and 2.5 V. A shunt that makes the reverse charge read low eases its row, so that value was dropped.

At slow_0 and 3.0 V and 3.3 V, the copy with both options gives a reverse charge of 1.76 % and 2.06 %, against 1.46 % and 1.48 % with the 10 Gohm shunt, while their PCE and VCR agree within 0.2 % and their current within the 1.6 % that the 10 Gohm shunt adds. At these points a small change in the operating point moves the reverse pulse. Both figures lie far inside the 5 % of the row.

## Step study

The reverse charge is the figure most sensitive to the time step, because it integrates a short reverse pulse. It was run with the deck of commit 2e5a925 at typ_85 and 3.0 V on the extracted netlist, with each method's `.options` line changed and all eight runs side by side on the 8 cores, so their times show only the order.

| Maximum step | qrev_pct, trapezoidal | qrev_pct, gear | Time, gear |
|---|---|---|---|
| 0.05 ns | 1.416 | 1.400 | 58 s |
| 0.1 ns | 1.506 | 1.412 | 31 s |
| 0.25 ns | 1.855 | 1.358 | 15 s |
| 0.5 ns | 3.045 | 1.295 | 11 s |

With trapezoidal integration the reverse charge grows with the step, because the meter currents ring from sample to sample and the ringing adds to the reverse part. Gear integration damps that ringing. Its largest step within 5 % of the finest (1.400 %) is 0.25 ns, at 3.0 % below it, so both decks keep gear integration with a maximum step of 0.25 ns. At 0.5 ns the figure is 7.5 % low. The same study on the deck of 2026-12-22 chose the same step, at 3.1 % below its finest.
