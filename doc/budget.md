# Run-time budget

The plan gives each bench a cap on its single-threaded run time on the RC-extracted netlist, 25 s for a steady run and 80 s for a startup run, and the whole CI run must fit 60 minutes on 2 cores of the slower of two machines of one kind, which differ in speed by up to two to one. The bench cost is therefore held as the core-seconds of the whole `signoff run` against a baseline commit measured on the same machine just before. This page records the bench lengths, what they cost against commit ab872d3, the comparisons that let each change in, the changes that stayed out, the step studies and the earlier runs. Each figure names the run that made it. The machine of this page has 8 cores (AMD EPYC under KVM). The runs of its first sections were made on 2026-12-24, and those of the Earlier runs section on 2026-12-23.

## Bench lengths

| Bench | Probe | Measured part | Window |
|---|---|---|---|
| steady | 4 cycles at 0.5 ns | 7 cycles at 0.29 ns | cycles 4 to 7 |
| startup | 4 cycles at 0.5 ns | cold start at 0.5 ns until VREC has held within 3 % for ten cycles, 25 to 30 cycles at the row points | the whole cold start |

A steady run simulates 11 carrier cycles, against 20 in commit ab872d3, and a startup run 4 cycles and its cold start, against 20 cycles and the cold start at 0.25 ns. Both decks keep only the vectors that their control scripts read. The Benches document describes both decks.

## Bench cost against commit ab872d3

### Single runs

Each deck ran alone at typ_85 and 3.0 V on one RC-extracted netlist of the committed sizes, through `ottsize.spice` with its deck header for that point, the kit's `.spiceinit` and one ngspice thread. The decks took turns, one run at a time, three times over. The table gives the median of the three runs and their range.

| Deck | Steady | Startup |
|---|---|---|
| commit ab872d3 | 33.1 s, 32.5 to 39.2 s | 74.4 s, 71.5 to 85.9 s |
| commit ec96100 | 14.9 s, 14.8 to 18.5 s | 29.7 s, 28.3 to 39.9 s |
| commit d7345cb | 14.1 s, 13.5 to 14.3 s | 23.5 s, 23.2 to 26.1 s |
| commit c263dae, the committed decks | 12.5 s, 12.5 to 13.0 s | 27.9 s, 27.5 to 31.2 s |
| ratio of commit c263dae to commit ab872d3 | 0.38 | 0.38 |

Commit ec96100 holds the decks of commit 4d1b572 with the turn-on count of commit 8a9540d. Commit d7345cb runs the measured steady run at 0.3 ns and the startup deck at 0.75 ns, and both its decks save only what they read. The committed decks take 0.29 ns in the measured steady run and 0.5 ns in the startup run, and save only what they read. The committed decks ran their three rounds after the third pair of whole runs below, about 80 minutes after the others. Their steady runs came out shorter than those of commit d7345cb although their step is shorter, so the machine's speed moved by more than the two decks differ.

### Whole runs

Each run is `.ci/run` on a clean clone with an empty HOME, started from a shell with `CI=true`, with `signoff` timed by `/usr/bin/time`. Its core-seconds are the user and system time of `signoff run` and every process that it started. The core-seconds of a check are the sum of the time of its bench runs, each from the deck that signoff wrote to the last line of its log, since every run is one ngspice thread. Nothing else ran on the machine beside these runs.

| Figure | ab872d3, first | d7345cb, first | ab872d3, second | d7345cb, second | ab872d3, third | c263dae, third |
|---|---|---|---|---|---|---|
| steady runs of the spec check, 104, core-seconds | 3,684 | 1,506 | 3,533 | 1,497 | 3,375 | 1,556 |
| startup runs of the spec check, 18, core-seconds | 1,501 | 438 | 1,302 | 435 | 1,435 | 625 |
| steady runs of the faults check, 54, core-seconds | 1,610 | 750 | 1,734 | 618 | 1,620 | 705 |
| whole `signoff run`, core-seconds, user and system | 6,823 | 2,727 | 6,603 | 2,578 | 6,460 | 2,919 |
| ratio of the whole `signoff run` to the baseline before it | | 0.400 | | 0.390 | | 0.452 |
| median steady run | 34.9 s | 14.3 s | 33.0 s | 14.3 s | 32.0 s | 14.9 s |
| median startup run | 83.6 s | 24.2 s | 71.5 s | 24.3 s | 79.5 s | 35.3 s |
| longest steady and startup run of the spec check | 49.7 s, 102.5 s | 20.5 s, 28.0 s | 46.5 s, 78.7 s | 18.3 s, 28.6 s | 41.7 s, 88.9 s | 18.9 s, 42.4 s |
| spec check | 669 s | 253 s | 626 s | 253 s | 618 s | 284 s |
| faults check | 313 s | 148 s | 334 s | 123 s | 310 s | 139 s |
| whole `.ci/run` | 1,139 s | 490 s | 1,105 s | 453 s | 1,070 s | 524 s |
| whole `.ci/run`, core-seconds | 7,028 | 2,849 | 6,792 | 2,685 | 6,653 | 3,054 |

The six runs ran one after the other in the order of the columns. The first pair started at 00:02 and 00:21, the second at 00:42 and 01:01 and the third at 02:12 and 02:30, and the single runs above ran between the second pair and the third. Each run ended in `SIGNOFF OPEN` with exit status 0. The sum of a run's bench times lies within 2 % of its core-seconds, so nearly all of the cost is the benches. The baselines of these runs took 4 to 9 % more core-seconds than those of 2026-12-23 in the Earlier runs section, which is why the bench cost is held against a baseline of the same day and machine.

The whole run of the committed decks uses 0.452 of the core-seconds of commit ab872d3, within the half that the bench issue asks for, and the runs of commit d7345cb, with the startup deck at 0.75 ns, used 0.400 and 0.390. The startup runs of the committed decks cost 625 core-seconds against 435 to 438 at 0.75 ns. Every row is met or missed as in the baseline runs, and the faults check of each new run catches the tail-current entry, which the baseline's misses at slow_0 and 3.0 V with "timestep too small". Between the baseline and the new decks, the largest difference of each row in the third pair is 0.03 % for PCE, 0.04 % for VCR, 0.65 % for the `vcmp` current, 2.7 % for the reverse charge, 3.3 % for the ripple and 3.4 % for t90. The t90 difference lies at fast_85 and 3.0 V, where VREC dips below the 90 % level for about 2 ns after its first crossing at 0.939 us in the new decks, and the last upward crossing moves by half a cycle.

### Two cores

Each commit ran `.ci/run` on a clean clone with an empty HOME and `CI=true`, with all its processes held to two cores by `taskset`. Commit ab872d3 ran on cores 0 and 1 from 01:12, beside commit d7345cb on cores 2 and 3 and the comparison runs and faulted copies of this page on cores 4 to 7. Commit c263dae ran on cores 0 and 1 after the third pair of whole runs, beside the faulted copies and the schematic runs on cores 4 to 7.

| Step | ab872d3 | d7345cb | c263dae |
|---|---|---|---|
| spec check | 2,485 s | 1,057 s | 1,051 s |
| faults check | 970 s | 498 s | 463 s |
| whole `signoff run` | 3,455 s | 1,555 s | 1,514 s |
| `signoff run`, core-seconds | 6,513 | 2,901 | 2,832 |
| whole `.ci/run`, ending in `SIGNOFF OPEN` with exit status 0 | 3,606 s, 60.1 min | 1,641 s, 27.4 min | 1,617 s, 26.9 min |
| share of the two cores kept busy | 93 % | 92 % | 92 % |

On this machine the baseline no longer fits the 60 minutes of CI. The committed decks take less than half of its time.

### Projection of the plan's full count

The whole run holds the plan's count of steady and startup runs on the extracted netlist, 158 and 18. Since commit 70af678 `.ci/run` also holds the plan's 36 schematic runs, both benches at the 18 row points, as the schematic acceptance before the sign-off. The clean-clone `.ci/run` of commit 32d7986 on 2026-12-24, with an empty HOME, `CI=true` and all 8 cores, ended in `SIGNOFF OPEN` with exit status 0 after 703 s. Nothing else ran on the machine. Its parts are the following, with the bench runs summed as in the whole runs above.

| Part of the run of commit 32d7986 | Core-seconds |
|---|---|
| unit tests, `make test`, measured alone with `/usr/bin/time` on the same commit | 170 |
| schematic acceptance, 18 steady runs | 114 |
| schematic acceptance, 18 startup runs | 307 |
| steady runs of the spec check, 104 | 1,801 |
| startup runs of the spec check, 18 | 650 |
| steady runs of the faults check, 54 | 698 |
| the whole `.ci/run`, user and system | 3,801 |

The longest schematic run is the cold start at slow_0 and 3.0 V, 90.9 s, which on the schematic of Rectifier v1 does not settle by 20 us. The median steady run of the spec check took 17.1 s, against 14.9 s in the third whole run of commit c263dae, with the same decks and block, so the machine ran slower than on the day of that run.

| Part | Core-seconds |
|---|---|
| the whole `.ci/run` of commit 32d7986 | 3,801 |
| 6 model runs at their cap | 360 |
| 3 layout faults | 55 |
| the plan's full count on this machine | 4,216 |
| at twice the core-seconds, on 2 cores | 4,216 s |

The 6 model runs are not built yet and are counted at their 60 s cap. The three layout faults rebuild their copy in about 3 s and run DRC, LVS and extraction in about 15 s, about 55 core-seconds in all. At twice the measured core-seconds the plan's full count takes 70.3 minutes on 2 cores with both cores busy all the time, and `.ci/run` as it stands takes 63.4 minutes. Both are over the 60 minutes of CI, and both stand in `signoff/pending`.

A second clean-clone run, of commit 87f8fe1 about an hour later on the same machine with the same benches, block and unit tests, took 639 s and 3,422 core-seconds. Its spec check's steady runs took 1,615 core-seconds, its startup runs 562, the faults check 704 and the schematic acceptance 391. At twice its core-seconds `.ci/run` takes 57.0 minutes and the plan's full count 63.9 minutes. The two runs differ by 11 % with nothing changed in what they run, so a projection within a tenth of the 60 minutes is not decided by one run, and the row stays open on the larger figure. The startup deck at 0.75 ns would take off about 190 core-seconds, but it stops the cold start of the schematic at three row points (section Step study). The extracted netlist of the Rectifier v2 comparator in the Design review has 189 devices against 201, and that comparator does not yet meet its rows. The lever left is therefore the block itself, its device count and the schematic cold start at slow_0 and 3.0 V.

### Comparison with the decks of commit ab872d3

The bench issue lets a change in when, at one extracted point, the reverse charge lies within 5 % of the committed deck's, every other printed figure within 0.5 %, and VREC's drift across the window is no larger than now. The point is typ_85 and 3.0 V. The drift is the mean of v(vrec) over the last cycle of the window less that over the first, measured by a copy of each steady deck that adds these two means to its script.

Two extractions of the same layout do not give the same netlist. Magic names the nodes of the wiring differently from one extraction to the next, and the figures of one deck move with it. Two such netlists are used here, A and B, and each deck ran on both. Netlist A is the one that signoff extracted in the first whole run of commit d7345cb. Netlist B is the one extracted in the checkout of the single runs, on which the steady deck of commit d7345cb gave the figures of its second whole run.

| Figure | Commit ab872d3 | Commit ec96100 | Committed decks | Against commit ec96100 | Against commit ab872d3 |
|---|---|---|---|---|---|
| vin_pk | 2.99978 V | 2.99978 V | 2.99971 V | -0.002 % | -0.002 % |
| vin_err_pct | 0.00723333 % | 0.00738889 % | 0.00954444 % | +0.0022 points | +0.0023 points |
| vrec | 2.66594 V | 2.66585 V | 2.66564 V | -0.008 % | -0.011 % |
| vcr | 0.888711 | 0.888684 | 0.888631 | -0.006 % | -0.009 % |
| pce_pct | 85.2494 % | 85.2511 % | 85.2529 % | +0.002 % | +0.004 % |
| qrev_pct | 1.42589 % | 1.41625 % | 1.42231 % | +0.428 % | -0.251 % |
| ibias_ua | 32.849 uA | 32.8544 uA | 32.8175 uA | -0.112 % | -0.096 % |
| ripple_mv | 51.3 mV | 51.166 mV | 51.068 mV | -0.192 % | -0.452 % |
| drive_v | 0.705555 V | 0.705461 V | 0.705461 V | +0.000 % | -0.013 % |
| turn_ons | 1 | 1 | 1 | equal | equal |
| ton_lag_ns | 1.72705 ns | 1.72089 ns | 1.72258 ns | +0.098 % | -0.259 % |
| drift across the window | -0.098 mV | +0.067 mV | -0.027 mV | smaller | smaller |
| vrec_active | 2.66594 V | 2.66497 V | 2.66497 V | +0.000 % | -0.036 % |
| startup drive_v | 0.705555 V | 0.705461 V | 0.705461 V | +0.000 % | -0.013 % |
| t_end_us | 2.21254 us | 2.21268 us | 2.21268 us | +0.000 % | +0.006 % |
| t90_us | 1.04683 us | 1.04705 us | 1.04705 us | +0.000 % | +0.021 % |

On netlist B the committed steady deck lies within 0.43 % of commit ab872d3 in every figure but `vin_err_pct`, with the ripple 0.427 % lower, the reverse charge 0.107 % higher and the `vcmp` current 0.146 % lower, and within 0.34 % of commit ec96100. Its drift is -0.022 mV against -0.091 mV for commit ab872d3 and +0.070 mV for commit ec96100. The same committed deck gives a reverse charge of 1.4223 % on netlist A and 1.4259 % on netlist B, and a `vcmp` current of 32.818 and 32.802 uA, so a comparison is only made between decks run on one netlist.

The steady step of 0.3 ns of commit d7345cb met every comparison on netlist B. On netlist A its drift was -0.100 mV against -0.098 mV for commit ab872d3, 2 uV larger, so it stayed out, and the committed deck takes 0.29 ns. Between 0.27 and 0.3 ns the drift does not follow the step. On netlist A it was +0.037, -0.034, -0.027 and -0.100 mV at 0.27, 0.28, 0.29 and 0.3 ns, and on netlist B +0.012, -0.022, -0.022 and -0.082 mV. `vin_err_pct` is compared in points, as before, since every deck holds it far inside the 1 % of the `drive` row.

At five more points the steady decks ran on netlist A, two at a time beside other runs. These points do not decide, and they show how the changes move the figures elsewhere.

| Point | qrev_pct against commit ec96100 | Largest other difference | qrev_pct against commit ab872d3 | Largest other difference | Drift, ab872d3 | Drift, ec96100 | Drift, committed |
|---|---|---|---|---|---|---|---|
| slow_85, 2.5 V | +0.07 % | ton_lag_ns +0.25 % | -1.80 % | ripple -3.21 % | -1.388 mV | -0.145 mV | -0.216 mV |
| slow_0, 3.3 V | -0.87 % | ton_lag_ns -1.04 % | -2.67 % | ripple -3.39 % | -1.873 mV | -0.002 mV | -0.070 mV |
| fast_85, 3.3 V | +0.23 % | ton_lag_ns -0.39 % | +0.06 % | ripple -0.78 % | +0.567 mV | -0.049 mV | -0.132 mV |
| fast_0, 2.5 V | +0.20 % | ibias_ua -0.60 % | +0.42 % | ripple -1.24 % | +1.297 mV | +0.754 mV | +0.559 mV |
| typ_0, 3.3 V | -0.37 % | ibias_ua -0.41 % | -0.55 % | ton_lag_ns -1.07 % | -0.262 mV | +0.344 mV | +0.267 mV |

Against commit ab872d3 the drift is smaller at every point. Against commit ec96100 the step of 0.29 ns moved the lag by 1.04 % at slow_0 and 3.3 V and the `vcmp` current by 0.60 % at fast_0 and 2.5 V, and the drift grew at three points. The ripple of commit ab872d3 carries its larger drift over its ten-cycle window, which is why it differs most from the newer decks at the slow corners.

The startup deck takes the step of commit ec96100 and adds the `.save` lines and the end of an aborted cold start, neither of which moves a figure of a run that the solver does not abort.

### Changes that stayed out

Each was run at typ_85 and 3.0 V, and most at the five points above as well, against the committed deck.

| Change | What it saves | Comparison that failed |
|---|---|---|
| PMOS switch in 12 fingers of 10 um in place of 24 of 5 um, 177 extracted devices in place of 201, layout clean in DRC and LVS | 7 to 12 % of a steady run | at slow_0 and 3.3 V the block settled in its second state, with the `vcmp` current 13.6 % higher and the reverse charge 22 % lower; `ton_lag_ns` moved by 0.38 % at typ_85 and 3.0 V and by up to 0.9 % elsewhere |
| PMOS switch in 16 fingers of 7.5 um | about as the 10 um fingers | the block settled in its second state at typ_85 and 3.0 V, with `ibias_ua` +15 %, and at slow_0 and 3.3 V and fast_0 and 2.5 V; drift -1.08 mV |
| NMOS switch in 4 fingers of 10 um | | the layout generator refuses it, since a column of XMN1 carries 4.00 mA, over the metal's current limit |
| the comparator load XMP2 in 10 instances of 2.1 um in place of 30 of 0.7 um, 161 extracted devices and 1,684 resistors | about 30 % of a steady run | `ibias_ua` +3.1 to +4.2 %, the reverse charge up to 6.4 times, `ton_lag_ns` +8 to +36 %, since the narrow devices differ from wide ones |
| `reference_cap` in one finger | | a finger of 14 um lies outside the 10 um of the model's range |
| measured steady run at 0.3 ns | about 2 % of a steady run against 0.29 ns | drift -0.100 mV against -0.098 mV on netlist A |
| cold start and its probe at 0.75 ns or 0.6 ns | about 20 % of a startup run at 0.75 ns | t90 within 0.05 % of that at 0.5 ns at seven points on netlist A, but the solver stopped the cold start of the schematic with "timestep too small" at 3 of the 18 row points at 0.75 ns and at 5 at 0.6 ns (section Step study), and with `itl4=40` in the options line at the same 3 points at 0.75 ns |
| measured steady run at 0.5 ns | about 30 % of a steady run | `ibias_ua` -0.93 %, `ripple_mv` +3.0 % |
| `abstol=1e-10`, `vntol=1e-5`, a larger `chgtol` or `trtol=10` in the options line | no time | the larger `chgtol` moved the reverse charge by +3 % |
| `reltol=2e-3` in the options line | about 12 % of a steady run | `ibias_ua` +0.81 %, `ton_lag_ns` +0.80 % |
| two probes, 2 cycles at 1 ns and 4 at 0.5 ns, window cycles 3 to 8 | the whole run used 0.60 of the baseline's core-seconds | drift +0.41 mV against -0.10 mV |
| one probe of 4 cycles, window cycles 3 to 8 | the whole run used 0.505 of the baseline's core-seconds | drift +0.13 mV against -0.10 mV |
| one probe of 4 cycles, window cycles 3 to 7 | a steady cycle | drift +0.18 mV against -0.10 mV |
| one probe of 4 cycles, window cycles 2 to 7 | a steady cycle | `ripple_mv` +0.66 % |
| one probe of 3 cycles, window cycles 3 to 8 | a steady cycle | `ripple_mv` +1.3 % |
| CL held by the bench clamp through the first one or two cycles of the measured run | none | `ripple_mv` +0.9 % and +2.0 %, and a larger drift |
| probe of 3 cycles at 0.5 ns, or of 3 or 4 cycles at 0.75 ns or 1 ns, window cycles 4 to 7 | up to one probe cycle | drift +0.17 to +0.55 mV against -0.10 mV |
| cold start at 1 ns | a further 17 % of a startup run at 0.5 ns | t90 +3.6 % at fast_85 and 3.3 V and +2.7 % at slow_85 and 2.5 V |
| cold start that ends at the first upward crossing of 90 % | most of the cold start | t90 2.5 to 3.5 % early at six of seven points, where the ripple peak first crosses the level about half a cycle before VREC has risen past it |
| cold start that ends once VREC has stayed above 90 % for a whole cycle | about 45 % of a startup run | t90 within 0.008 %, but a block that overshoots and then sinks counts as started, which the cold-start rule is there to catch (Design review, section Cases of the second review, case 1); the passive stand-in of `tests/test_startup_bench.py` then meets the row |
| cold start held within 3 % for three cycles, checked every cycle | about 30 % of a startup run | t90 unchanged, but the hold is shorter than the link's beat of about 1/kc, 6.7 cycles |
| cold start held within 3 % for ten cycles, checked every cycle | a few percent of a startup run | the passive stand-in counts as settled on its overshoot, since its cycle means lie 2.40 to 2.92 % below its active level in cycles 13 to 22 and 3.43 % from cycle 23; the check every five cycles misses that run of ten only by where its checks fall |

The comparator inner nodes start each run at their operating point and need about three cycles to reach their periodic state, during which the `vcmp` current lies up to about 0.7 % high and VREC dips by up to 0.8 mV. A window that opens before cycle 4 carries that dip as drift and ripple, and a probe shorter than four cycles measures the drop from the input peak to VREC before it has settled. The extracted devices are the other lever. In ngspice's own timing of one steady run, about 60 % of the time goes to evaluating the PSP models of the 201 extracted MOS devices and about 30 % to factoring the matrix of 2,255 equations, and every finger count that was changed to cut the devices moved a figure. The comparator of Rectifier v2 sets the next device count.

### Blocks that do not rectify

Both faulted copies of the sizes file ran both benches at every row point, 18 points and the six stretch points at 1.8 V, with `signoff sim signoff/rectifier.toml steady startup --samples 0 -j 4` in worktrees of commit c263dae with each patch applied, on their own RC-extracted netlists. A script read the run log of every run for each figure name of its bench.

| Copy | Steady runs that printed every figure | Startup runs that printed every figure | Worst figures at the row points |
|---|---|---|---|
| comparator tail at one tenth | 24 of 24 | 18 of 18 | reverse charge 61.3 to 79.8 %, PCE 10.4 to 22.9 %, VCR 0.610 to 0.694, input peak 3.2 to 24.6 % off target, two turn-ons in a cycle at 4 points; no cold start settles, and t90 is printed as 1000 us |
| NMOS switch W quartered | 24 of 24 | 18 of 18 | PCE 71.6 % and VCR 0.755 at slow_85 and 2.5 V, reverse charge up to 21.5 % at slow_0 and 3.3 V; the cold start at slow_85 and 2.5 V does not settle and prints 1000 us |

The tail copy's run at slow_0 and 3.0 V, which stopped with "timestep too small" in the faults check of commit ab872d3, prints every figure, and in the faults check of every whole run of commits d7345cb and c263dae above the tail entry is caught by the reverse-charge row at all 18 points. Its startup runs run to the 20 us limit and took 145 to 171 s each, four at a time beside the two-core run. The same copies at commit d7345cb, with its startup deck at 0.75 ns, also printed every figure of every run.

A window whose own transient fails is a different case. Ten schematic runs of the Rectifier v2 turn-off stage in the Design review, section Drawn turn-off stage, found no operating point for the window's transient after a probe that had run, nine of them with "trouble with node p1". The steady bench then went on with undefined vectors, and its two loops over the terminal's rises never ended, so each run held its core until the study's 300 s limit. Those loops now take at most 100 steps. The same ten runs then ended in 5 to 15 s with ngspice's errors, which fail the run, and `stage_tracking` at typ_85 and 3.0 V printed the same figures as before the change. `tests/test_comparator_study.py` holds the run at fast_0 and 2.5 V to its end within 120 s. Its missing operating point stands in `signoff/pending` as a listed miss.

## Step study

The reverse charge is the figure most sensitive to the time step, because it integrates a short reverse pulse. The steady deck of commit ab872d3 ran on the extracted Rectifier v1 at typ_85 and 3.0 V with its maximum step changed, and at three of the steps also at slow_85 and 2.5 V and fast_0 and 2.5 V, eleven runs eight at a time.

| Maximum step | qrev_pct, typ_85, 3.0 V | ibias_ua | ripple_mv | qrev_pct, slow_85, 2.5 V | qrev_pct, fast_0, 2.5 V |
|---|---|---|---|---|---|
| 0.05 ns | 1.4334 | 32.683 | 51.676 | | |
| 0.1 ns | 1.4296 | 32.765 | 51.550 | 2.2756 | 1.3803 |
| 0.25 ns | 1.4259 | 32.849 | 51.300 | 2.2908 | 1.3854 |
| 0.35 ns | 1.4158 | 32.648 | 51.705 | | |
| 0.5 ns | 1.4128 | 32.545 | 52.860 | 2.2373 | 1.3732 |

With Rectifier v1 the reverse charge at 0.5 ns lies 1.4 % below the finest, where the first block's lay 7.5 % below, so by the reverse charge alone the measured run could take 0.5 ns. At 0.5 ns and at 0.35 ns the `vcmp` current and the ripple move by more than the bench issue allows, and the measured run takes 0.29 ns, for the reason given under the comparison with the decks of commit ab872d3. The probe sets only the drive and the start point and runs at 0.5 ns.

The startup bench measures no reverse charge. Its committed deck ran at four points with the cold start at 0.25, 0.5 and 1 ns, twelve runs eight at a time.

| Point | t90, 0.25 ns | t90, 0.5 ns | t90, 1 ns |
|---|---|---|---|
| typ_85, 3.0 V | 1.0468 us | 1.0471 us | 1.0482 us |
| slow_0, 2.5 V | 1.2315 us | 1.2317 us | 1.2335 us |
| fast_85, 3.3 V | 0.9019 us | 0.9021 us | 0.9347 us |
| slow_85, 2.5 V | 1.2705 us | 1.2708 us | 1.3048 us |

At 0.5 ns t90 lies within 0.03 % of that at 0.25 ns at these four points. At fast_85 and 3.0 V, a point outside this study, the whole runs found the half-cycle move of the last crossing described above.

The startup deck of commit d7345cb, with its probe and cold start at 0.75 ns, then ran beside the startup deck of commit ec96100 at seven points on netlist A, fourteen runs four at a time. Its t90 lay 0.026 to 0.049 % later.

| Point | t90, commit ec96100, 0.5 ns | t90, 0.75 ns | Difference |
|---|---|---|---|
| typ_85, 3.0 V | 1.04705 us | 1.04744 us | +0.037 % |
| slow_0, 2.5 V | 1.2314 us | 1.23198 us | +0.047 % |
| fast_85, 3.3 V | 0.902051 us | 0.902289 us | +0.026 % |
| slow_85, 2.5 V | 1.27077 us | 1.27114 us | +0.029 % |
| fast_85, 3.0 V | 0.971551 us | 0.972026 us | +0.049 % |
| typ_0, 3.3 V | 0.971703 us | 0.972136 us | +0.045 % |
| fast_0, 3.0 V | 0.935237 us | 0.935532 us | +0.032 % |

On the extracted netlist the longer step would do. On the schematic netlist it does not. Run at the 18 row points, with the cold start's end on an aborted run in place, the cold start of the schematic Rectifier v1 stopped with "timestep too small" at fast_0 and 3.0 V, fast_0 and 3.3 V and slow_85 and 2.5 V at 0.75 ns, at five points at 0.6 ns, and at none at 0.5 ns, 54 runs three at a time. Before that end was added, the three runs at 0.75 ns resumed their stopped run forever and were killed after 14 minutes. With the transient iteration limit `itl4` raised from 10 to 40, the same three runs at 0.75 ns stopped in the same way, 18 runs eight at a time. The startup deck therefore stays at 0.5 ns. At slow_0 and 3.0 V the schematic's cold start did not settle by 20 us at any of the three steps.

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

### Decks of commit 4d1b572

These runs were made on 2026-12-23 in the same way as the whole runs above, with the decks of commit 4d1b572, whose steady run took 0.25 ns and whose startup run had no `.save` lines. The four runs ran one after the other in the order of the columns, and each ended in `SIGNOFF OPEN` with exit status 0. Commit 1cb19f9 has the decks of commit 4d1b572 and differs from it only in `.ci/run`, which waits for the dpkg lock, and in documents. Four short simulations of that work, about 40 core-seconds, ran in the first minutes of the first baseline run.

| Figure | ab872d3, first | 1cb19f9, first | ab872d3, second | 1cb19f9, second |
|---|---|---|---|---|
| steady runs of the spec check, 104, core-seconds | 3,419 | 1,777 | 3,380 | 1,871 |
| startup runs of the spec check, 18, core-seconds | 1,193 | 646 | 1,183 | 673 |
| steady runs of the faults check, 54, core-seconds | 1,598 | 906 | 1,634 | 821 |
| whole `signoff run`, core-seconds, user and system | 6,238 | 3,364 | 6,229 | 3,399 |
| ratio of the whole `signoff run` to the baseline before it | | 0.539 | | 0.546 |
| median steady run | 32.4 s | 16.8 s | 31.9 s | 17.2 s |
| median startup run | 66.1 s | 34.7 s | 65.7 s | 38.4 s |
| whole `.ci/run` | 1,062 s | 605 s | 1,060 s | 596 s |

Held to two cores with `taskset`, side by side with other work on cores 4 to 7, commit ab872d3 took 3,571 s for the whole `.ci/run` and commit 4d1b572 1,824 s. The plan's full count with these decks came to 4,373 core-seconds, 73 minutes on 2 cores at twice the core-seconds.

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

The second change starts each run from the steady state of the link equations, sets the start point and the drive by two probes, and moves the window from cycles 28 to 38 to cycles 4 to 14 (Benches, section Start point).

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
