# Run-time budget

The plan gives each bench a cap on its single-threaded run time on the RC-extracted netlist, 25 s for a steady run and 80 s for a startup run, and the whole CI run must fit 60 minutes on 2 cores of the slower of two machines of one kind, which differ in speed by up to two to one. The bench cost is therefore held as the core-seconds of the whole `signoff run` against a baseline commit measured on the same machine just before. This page records the bench lengths, what they cost against commit ab872d3, the comparisons that let each change in, the changes that stayed out, the step studies and the earlier runs. Each figure names the run that made it. The machine of this page has 8 cores (AMD EPYC under KVM), and every run on it was made on 2026-12-23.

## Bench lengths

| Bench | Probe | Measured part | Window |
|---|---|---|---|
| steady | 4 cycles at 0.5 ns | 7 cycles at 0.25 ns | cycles 4 to 7 |
| startup | 4 cycles at 0.5 ns | cold start at 0.5 ns until VREC has held within 3 % for ten cycles, 25 to 30 cycles at the row points | the whole cold start |

A steady run simulates 11 carrier cycles, against 20 in commit ab872d3, and a startup run 4 cycles and its cold start, against 20 cycles and the cold start at 0.25 ns. `doc/benches.md` describes both decks.

## Bench cost against commit ab872d3

### Single runs

Each deck ran alone at typ_85 and 3.0 V on the RC-extracted netlist of the committed sizes, with signoff's deck header for that point, the kit's `.spiceinit` and one ngspice thread, one run at a time, through `ottsize.spice`.

| Deck | Steady | Startup |
|---|---|---|
| commit ab872d3 | 35.7 s | 67.9 s |
| commit 4d1b572 | 14.8 s | 30.3 s |
| ratio | 0.41 | 0.45 |

The steady figure of commit 4d1b572 is of its final deck, run once more after its window had moved to cycles 4 to 7.

### Whole runs

Each run is `.ci/run` on a clean clone with an empty HOME, started from a shell with `CI=true`, with `signoff` timed by `/usr/bin/time`. Its core-seconds are the user and system time of `signoff run` and every process that it started. The core-seconds of a check are the sum of the time of its bench runs, each from the deck that signoff wrote to the last line of its log, since every run is one ngspice thread. Nothing else ran beside these runs, except four short simulations of this work, about 40 core-seconds, in the first minutes of the first baseline run.

| Figure | ab872d3, first | 1cb19f9, first | ab872d3, second | 1cb19f9, second |
|---|---|---|---|---|
| steady runs of the spec check, 104, core-seconds | 3,419 | 1,777 | 3,380 | 1,871 |
| startup runs of the spec check, 18, core-seconds | 1,193 | 646 | 1,183 | 673 |
| steady runs of the faults check, 54, core-seconds | 1,598 | 906 | 1,634 | 821 |
| whole `signoff run`, core-seconds, user and system | 6,238 | 3,364 | 6,229 | 3,399 |
| ratio of the whole `signoff run` to the baseline before it | | 0.539 | | 0.546 |
| median steady run | 32.4 s | 16.8 s | 31.9 s | 17.2 s |
| median startup run | 66.1 s | 34.7 s | 65.7 s | 38.4 s |
| spec check | 596 s | 320 s | 588 s | 327 s |
| faults check | 314 s | 175 s | 318 s | 162 s |
| whole `.ci/run` | 1,062 s | 605 s | 1,060 s | 596 s |

The four runs ran one after the other in the order of the columns, the first pair started at 19:34 and 22:05 and the second at 22:17 and 22:38. Each ended in `SIGNOFF OPEN` with exit status 0. Commit 1cb19f9 has the decks of commit 4d1b572 and differs from it only in `.ci/run`, which waits for the dpkg lock, and in documents. The sum of a run's bench times lies within 1 % of its core-seconds, so nearly all of the cost is the benches. The two baseline runs agree within 0.2 %, while the two runs of 1cb19f9 differ by 1.0 %. An earlier form of the change, with one probe and a window of cycles 3 to 8, used 3,153 core-seconds in a whole `signoff run` started at 20:38, 0.505 of the first baseline, although each of its steady runs simulates one cycle more. Why the later runs of the shorter deck cost more was not traced.

The whole run uses 0.54 to 0.55 of the core-seconds of commit ab872d3, short of the half that the bench issue asks for. Every further step that was tried moved a figure past the issue's comparisons (section Changes that stayed out), and the ratio stands in `signoff/pending`.

### Two cores

Both commits ran `.ci/run` on a clean clone with an empty HOME and `CI=true`, each with all its processes held to two cores by `taskset`, ab872d3 on cores 0 and 1 and 4d1b572 on cores 2 and 3, side by side. Other work of this change used cores 4 to 7 meanwhile.

| Step | ab872d3 | 4d1b572 |
|---|---|---|
| spec check | 2,436 s | 1,184 s |
| faults check | 987 s | 523 s |
| whole `signoff run` | 3,424 s | 1,708 s |
| `signoff run`, core-seconds | 6,409 | 3,185 |
| whole `.ci/run`, ending in `SIGNOFF OPEN` with exit status 0 | 3,571 s, 59.5 min | 1,824 s, 30.4 min |

The second run started 5 minutes after the first, because the first held the dpkg lock when the second began and the second stopped at once; `.ci/run` now waits for the lock. On this machine the baseline fitted the 60 minutes only by 29 s.

### Projection of the plan's full count

The run of commit 1cb19f9 already holds 158 steady runs, the 104 of the spec check and the 54 of the three sizing faults, and 18 startup runs, which is the plan's count of those benches. The plan adds 36 schematic runs, both benches at the 18 row points. Run alone on the schematic netlist at four row points, a steady run took 5.5 to 7.5 s and a startup run 10.4 to 15.2 s, so they add about 18 x 7.5 + 18 x 15.2 = 409 core-seconds. The 6 model runs are not built yet and are counted at their 60 s cap, 360 core-seconds. The three layout faults rebuild their copy in about 3 s and run DRC, LVS and extraction in about 15 s, about 55 core-seconds in all.

| Part | Core-seconds |
|---|---|
| the whole `.ci/run` of commit 1cb19f9, second run, user and system | 3,549 |
| 36 schematic runs | 409 |
| 6 model runs at their cap | 360 |
| 3 layout faults | 55 |
| the plan's full count on this machine | 4,373 |
| at twice the core-seconds, on 2 cores | 4,373 s |

At twice the measured core-seconds the plan's full count takes 73 minutes on 2 cores, with both cores busy all the time, over the 60 minutes of CI. The two-core run above kept its two cores busy for 91 % of its time, which would make it longer still. The projection stands in `signoff/pending`.

### Comparison with the decks of commit ab872d3

The bench issue lets a change in when, at one extracted point, the reverse charge lies within 5 % of the committed deck's, every other printed figure within 0.5 %, and VREC's drift across the window is no larger than now. The point is typ_85 and 3.0 V, with the single runs above. The drift is the mean of v(vrec) over the last cycle of the window less that over the first, read from waveforms of the same decks with v(vrec) written out.

| Figure | Commit ab872d3 | Commit 4d1b572 | Difference |
|---|---|---|---|
| vin_pk | 2.99978 V | 2.99978 V | 0.000 % |
| vin_err_pct | 0.00723 % | 0.00739 % | +0.0002 points |
| vrec | 2.66594 V | 2.66585 V | -0.003 % |
| vcr | 0.888711 | 0.888684 | -0.003 % |
| pce_pct | 85.2494 % | 85.2511 % | +0.002 % |
| qrev_pct | 1.42587 % | 1.41625 % | -0.67 % |
| ibias_ua | 32.849 uA | 32.8544 uA | +0.016 % |
| ripple_mv | 51.300 mV | 51.166 mV | -0.26 % |
| drive_v | 0.705555 V | 0.705461 V | -0.013 % |
| turn_ons | 1 | 1 | equal |
| ton_lag_ns | 1.72705 ns | 1.72089 ns | -0.36 % |
| drift across the window | -0.10 mV | +0.07 mV | smaller |
| vrec_active | 2.66594 V | 2.66497 V | -0.036 % |
| t_end_us | 2.21254 us | 2.21268 us | +0.006 % |
| t90_us | 1.04683 us | 1.04705 us | +0.021 % |

`vin_err_pct` is compared in points, as before, since both decks hold it far inside the 1 % of the `drive` row. At five more points the steady deck ran eight runs at a time beside the committed deck. These points do not decide, and they show how the change moves the figures elsewhere.

| Point | qrev_pct | Largest other difference | Drift, ab872d3 | Drift, 4d1b572 |
|---|---|---|---|---|
| slow_85, 2.5 V | -1.9 % | ripple -3.3 % | -1.39 mV | -0.14 mV |
| slow_0, 3.3 V | -2.1 % | ripple -3.3 % | -1.88 mV | -0.01 mV |
| fast_85, 3.3 V | -0.2 % | ripple -0.8 % | +0.57 mV | -0.05 mV |
| fast_0, 2.5 V | -0.4 % | ton_lag_ns -1.1 % | +1.30 mV | +0.75 mV |
| typ_0, 3.3 V | -0.3 % | ton_lag_ns -0.3 % | -0.30 mV | +0.33 mV |

The ripple is the maximum less the minimum of VREC over the window, so it carries VREC's drift, which at the slow corners is larger in the committed deck's ten-cycle window. At slow_85 and 1.8 V, where the block does not repeat from cycle to cycle (reverse charge about 30 %), VREC drifted by -28.2 mV across the committed deck's window and by -8.5 mV across the new one, and PCE rose from 56.5 % to 59.8 %, still below the 60 % of the stretch row. The single probe leaves the input peak there 1.5 % off its target, against 0.4 % with two; the `drive` row is not judged at 1.8 V.

Between the second pair of whole runs above, the largest difference of each row is 0.02 % for PCE, 0.03 % for VCR, 0.25 % for the `vcmp` current, 1.9 % for the reverse charge, 3.3 % for the ripple and 3.4 % for t90. Every row is met or missed as before. The t90 difference lies at fast_85 and 3.0 V, 0.9392 us against 0.9716 us. In the run at 0.5 ns VREC dips below the 90 % level for about 2 ns at 0.970 us, after its first crossing at 0.939 us, and the last upward crossing moves by half a cycle. At 0.25 ns the dip stays above the level. The first crossing is 0.939 us in both.

### Changes that stayed out

Each was run at typ_85 and 3.0 V, and most at the five points above as well, against the committed deck.

| Change | What it saves | Comparison that failed |
|---|---|---|
| PMOS switch in 12 fingers of 10 um in place of 24 of 5 um, 177 extracted devices in place of 201, layout clean in DRC and LVS | 7 to 12 % of a steady run | at slow_0 and 3.3 V the block settled in its second state, with the `vcmp` current 13.6 % higher and the reverse charge 22 % lower; `ton_lag_ns` moved by 0.38 % at typ_85 and 3.0 V and by up to 0.9 % elsewhere |
| measured steady run at 0.5 ns | about 30 % of a steady run | `ibias_ua` -0.93 %, `ripple_mv` +3.0 % |
| two probes, 2 cycles at 1 ns and 4 at 0.5 ns, window cycles 3 to 8 | the whole run used 0.60 of the baseline's core-seconds | drift +0.41 mV against -0.10 mV |
| one probe of 4 cycles, window cycles 3 to 8 | the whole run used 0.505 of the baseline's core-seconds | drift +0.13 mV against -0.10 mV |
| one probe of 4 cycles, window cycles 3 to 7 | as the change that went in | drift +0.18 mV against -0.10 mV |
| one probe of 4 cycles, window cycles 2 to 7 | as the change that went in | `ripple_mv` +0.66 % |
| one probe of 3 cycles, window cycles 3 to 8 | about as the change that went in | `ripple_mv` +1.3 % |
| CL held by the bench clamp through the first one or two cycles of the measured run | as the change that went in | `ripple_mv` +0.9 % and +2.0 %, and a larger drift |
| probe of 3 cycles at 0.5 ns, or of 3 or 4 cycles at 0.75 ns or 1 ns, window cycles 4 to 7 | up to one probe cycle | drift +0.17 to +0.55 mV against -0.10 mV |
| `reltol=2e-3` in the options line | about 12 % of a steady run | `ibias_ua` +0.81 %, `ton_lag_ns` +0.80 % |
| cold start at 1 ns | a further 17 % of a startup run | t90 +3.6 % at fast_85 and 3.3 V and +2.7 % at slow_85 and 2.5 V |

The comparator inner nodes start each run at their operating point and need about three cycles to reach their periodic state, during which the `vcmp` current lies up to about 0.7 % high and VREC dips by up to 0.8 mV at the points above. A window that opens before cycle 4 carries that dip as drift and ripple, and a probe shorter than four cycles measures the drop from the input peak to VREC before it has settled.

### Blocks that do not rectify

Both faulted copies of the sizes file ran both benches at every row point, 18 points and the six stretch points at 1.8 V, with `signoff sim signoff/rectifier.toml steady startup --samples 0 -j 4` in copies of commit 4d1b572 with each patch applied, on their own RC-extracted netlists. The run log of every run holds every figure of its bench, read by a script that looks for each name.

| Copy | Steady runs that printed every figure | Startup runs that printed every figure | Worst figures |
|---|---|---|---|
| comparator tail at one tenth | 24 of 24 | 18 of 18 | reverse charge 61 to 80 %, PCE 10.4 to 22.9 %, input peak 3.2 to 24.6 % off target; no cold start settles, t90 printed as 1000 us |
| NMOS switch W quartered | 24 of 24 | 18 of 18 | PCE 71.6 % and VCR 0.754 at slow_85 and 2.5 V; the cold start at slow_85 and 2.5 V does not settle and prints 1000 us |

The tail copy's run at slow_0 and 3.0 V, which stopped with "timestep too small" in the faults check of commit ab872d3, now prints every figure. The probe of its startup run at slow_0 and 3.3 V measured a ratio of vrec-pin power to input power of -0.36, which the bound held at 0.2. In the faults checks of both whole runs of commit 1cb19f9 the tail entry is caught by the reverse-charge row at all 18 points. The startup runs of the tail copy run to the 20 us limit and took 152 to 192 s each.

## Step study

The reverse charge is the figure most sensitive to the time step, because it integrates a short reverse pulse. The steady deck of commit ab872d3 ran on the extracted Rectifier v1 at typ_85 and 3.0 V with its maximum step changed, and at three of the steps also at slow_85 and 2.5 V and fast_0 and 2.5 V, eleven runs eight at a time.

| Maximum step | qrev_pct, typ_85, 3.0 V | ibias_ua | ripple_mv | qrev_pct, slow_85, 2.5 V | qrev_pct, fast_0, 2.5 V |
|---|---|---|---|---|---|
| 0.05 ns | 1.4334 | 32.683 | 51.676 | | |
| 0.1 ns | 1.4296 | 32.765 | 51.550 | 2.2756 | 1.3803 |
| 0.25 ns | 1.4259 | 32.849 | 51.300 | 2.2908 | 1.3854 |
| 0.35 ns | 1.4158 | 32.648 | 51.705 | | |
| 0.5 ns | 1.4128 | 32.545 | 52.860 | 2.2373 | 1.3732 |

With Rectifier v1 the reverse charge at 0.5 ns lies 1.4 % below the finest, where the first block's lay 7.5 % below, so by the reverse charge alone the measured run could take 0.5 ns. It keeps 0.25 ns because the `vcmp` current and the ripple at 0.5 ns move by more than the bench issue allows against the committed deck (table of changes that stayed out). The probe sets only the drive and the start point and runs at 0.5 ns.

The startup bench measures no reverse charge. Its committed deck ran at four points with the cold start at 0.25, 0.5 and 1 ns, twelve runs eight at a time.

| Point | t90, 0.25 ns | t90, 0.5 ns | t90, 1 ns |
|---|---|---|---|
| typ_85, 3.0 V | 1.0468 us | 1.0471 us | 1.0482 us |
| slow_0, 2.5 V | 1.2315 us | 1.2317 us | 1.2335 us |
| fast_85, 3.3 V | 0.9019 us | 0.9021 us | 0.9347 us |
| slow_85, 2.5 V | 1.2705 us | 1.2708 us | 1.3048 us |

At 0.5 ns t90 lies within 0.03 % of that at 0.25 ns at these four points, and the startup deck runs at 0.5 ns. At fast_85 and 3.0 V, a point outside this study, the whole run found the half-cycle move of the last crossing described above.

The earlier study below, on the first block, chose gear integration and the 0.25 ns step.

It was run with the deck of commit 2e5a925 at typ_85 and 3.0 V on the extracted netlist, with each method's `.options` line changed and all eight runs side by side on the 8 cores, so their times show only the order.

| Maximum step | qrev_pct, trapezoidal | qrev_pct, gear | Time, gear |
|---|---|---|---|
| 0.05 ns | 1.416 | 1.400 | 58 s |
| 0.1 ns | 1.506 | 1.412 | 31 s |
| 0.25 ns | 1.855 | 1.358 | 15 s |
| 0.5 ns | 3.045 | 1.295 | 11 s |

With trapezoidal integration the reverse charge grows with the step, because the meter currents ring from sample to sample and the ringing adds to the reverse part. Gear integration damps that ringing. Its largest step within 5 % of the finest (1.400 %) is 0.25 ns, at 3.0 % below it, so both decks keep gear integration with a maximum step of 0.25 ns. At 0.5 ns the figure is 7.5 % low. The same study on the deck of 2026-12-22 chose the same step, at 3.1 % below its finest.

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

## Earlier runs

### KLU and the start point, single runs

Each deck ran alone at typ_85 and 3.0 V on the RC-extracted netlist of the clean-clone run of commit 9304e62 below, with signoff's deck header for that point, the kit's `.spiceinit` and one ngspice thread, one run at a time on 2026-12-23.

| Deck | Steady | Startup |
|---|---|---|
| commit 9304e62 | 52.7 s | 89.4 s |
| the same with `.options method=gear klu` and without `.ic` | 28.1 s | 49.6 s |
| commit 2e5a925, start point from the link equations and two probes | 16.2 s | 34.7 s |

Both benches were then within their caps. A steady run simulated 20 carrier cycles, two probes of three and a measured run of fourteen, against 38 before. A startup run added its cold start, which settled after 1.8 to 2.6 us, 25 to 35 cycles.

### KLU and the start point, whole runs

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

### Rectifier v1

The clean-clone `.ci/run` of commit 1281f77 on 2026-12-23, with an empty HOME and `CI=true`, ended in `SIGNOFF OPEN` with exit status 0 after 632 s. Its unit tests took 97 s and the spec check of `signoff run` 529 s for 122 bench runs, eight at a time on the 8 cores. Measured in the same way as above, the runs took the following.

| Bench | Cap | Median | Range | Runs | Core-seconds |
|---|---|---|---|---|---|
| steady | 25 s | 28.0 s | 25.5 to 33.7 s | 104 | 2,941 |
| startup | 80 s | 64.3 s | 59.0 to 66.5 s | 18 | 1,139 |

Run alone on the same extracted netlist at typ_85 and 3.0 V with `ottsize.spice`, one ngspice thread and nothing else on the machine, the steady deck took 35.7 s and the startup deck 74.2 s. A steady run of Rectifier v1 therefore misses its cap of 25 s, where the first block's took 16.2 s. Its extracted netlist carries 25 devices in each comparator against 10 before, and the cap stands in `signoff/pending`. The 4,080 core-seconds of bench time of this run come to about 34 minutes on 2 cores, and with the unit tests and the checks of the block to about 40 minutes, within the 60 minutes of CI.

### Sizing step 1 and the sizing faults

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

### Comparison of the KLU and start-point changes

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
