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

## Start point

The link is overcoupled, so from rest its coils ring up and beat for many carrier cycles before VREC settles on CL. Both decks therefore start each run in the steady state that the link equations give for a sinusoidal v(ac1, ac2) of amplitude `vfund` across C2 and a block of input resistance `req` and susceptance `bsus`. The drive is `v(amplitude) (dp sin(w0 t) - dq cos(w0 t)) / dm`, phased so that v(ac1, ac2) crosses zero rising at t = 0. The bench sources below set the start state in the operating point and then let go, so no deck carries an `.ic` line.

| Source | Node | Sets in the operating point | Lets go |
|---|---|---|---|
| vset1 | p1c to p1 | the C1 voltage | within 1 ps |
| iset1 | p3 | the primary coil current | within 1 ps |
| iset2 | s1 to ac1 | the secondary coil current | within 1 ps |
| bclamp | out | CL at `vstart`, through 10 A/V | after `nclamp`, 0.01 cycles |

Both decks also carry `gmin=1e-9 rshunt=1e12` in their options line, a conductance of 1 nS across every junction in place of ngspice's 1 pS and a shunt of 1 Tohm from every node to ground. Without them the operating point of the measured run on the extracted Rectifier v1 failed after the probes in about one run of ten, with NaN node voltages and the nodes of the bias resistor segments running away. The Run-time budget records under Solver options the runs that chose the two values and what they change.

Each deck keeps only the vectors that its control script reads, named on its `.save` lines. ngspice otherwise stores every node voltage and branch current of the RC-extracted netlist at every time point. The saved set changes no figure, and the steady deck printed the same figures with and without it at typ_85 and 3.0 V. A copy of a deck that reads another vector must save it too, as the supply split of `ottsize/supply.py` does for its meters.

| Parameter | First guess | Meaning |
|---|---|---|
| vstart | vdd - 0.35 V | VREC at t = 0 |
| vfund | vdd | fundamental amplitude of v(ac1, ac2) |
| req | rl 0.85 vdd^2 / (2 vstart^2) | input resistance of the block at the fundamental, for a PCE of 0.85 |
| bsus | 0 | input susceptance of the block at the fundamental |
| a0 | vfund dm | drive amplitude |

## Amplitude loop

The loop runs one probe before the measured run. The probe is a run of four cycles at a maximum step of 0.5 ns from the first guesses, and its fourth cycle sets the start point. Four cycles give the comparators' inner nodes time to leave the operating point, which holds them at their static levels, and to settle into their periodic state. After the probe the deck restarts from the start point that it left, with the drive `a0` that follows from it, and holds that drive.

| Parameter | Set from the fourth cycle of the probe | Bound |
|---|---|---|
| vstart | the target `{vdd}` less the drop from the peak of abs(v(ac1) - v(ac2)) to the mean of v(vrec) | 0.2 to 1 times the target |
| vfund | the target times the ratio of the fundamental amplitude to that peak | ratio 0.8 to 1.2 |
| req | vfund^2 / (2 P), where P is the power that RL and `vcmp` draw at the new vstart, divided by the block's measured ratio of vrec-pin power to input power | ratio 0.2 to 1 |
| bsus | the imaginary part of the fundamental of i(vm1) over that of v(ac1, ac2) | a quarter of the susceptance of C2 either way |

The ratio of the fundamental to the peak carries the dip of the coil terminals below ground at turn-on, which the peak counts and the fundamental does not. The susceptance keeps the start from exciting the beat of the two coupled resonances, whose period is about 1/kc carrier cycles. The Run-time budget names the runs that showed the need for both.

The bounds keep the start point one that the solver can follow when the block does not rectify. A block that returns more charge through its `vrec` pin than it passes has a negative ratio of vrec-pin power to input power, and without a bound the next start point asks the link for a negative input resistance. The extracted copy with the comparator tail at one tenth stopped that way with "timestep too small" in the faults check of commit ab872d3. In the second whole run of commit 1cb19f9 in the Run-time budget, the 122 probes of the committed block, every row point, stretch point and mismatch sample of both benches, found a ratio of vrec-pin power to input power of 0.67 to 0.93, a ratio of the fundamental to the peak of 0.990 to 1.006, a start VREC of 0.76 to 0.91 times the target and a susceptance of at most 2.6 % of its bound, so the bounds moved none of its figures.

## Steady bench

The measured run lasts seven cycles at a maximum step of 0.29 ns, and the window is its cycles 4 to 7. The first four cycles let the comparators settle again after the restart. The figures follow the Figures table of the plan.

| Figure | Computed as |
|---|---|
| vin_pk | mean over the three cycles of each cycle's peak of abs(v(ac1) - v(ac2)) |
| vin_err_pct | 100 abs(vin_pk - vdd) / vdd, judged by the project's `drive` row at 1 % |
| vrec | mean of v(vrec) |
| vcr | vrec / vin_pk |
| pce_pct | 100 mean(v(out) i(vmout)) / mean(v(pin1) i(vm1) + v(pin2) i(vm2)) |
| qrev_pct | 100 times the mean over the three cycles of reverse charge over forward charge through vmrec, where a cycle without forward charge counts as 10 |
| ibias_ua | mean of i(vmcmp) |
| ripple_mv | max minus min of v(vrec) |
| drive_v | the held drive amplitude, printed for traceability |
| turn_ons | the largest number of rises of one switch gate in one cycle, or 0 when a gate has a cycle without a rise, judged by the project's `one_conduction` row at exactly 1 |
| ton_lag_ns | the largest time from a terminal's falling zero crossing to a rise of its gate, negative for a rise before the crossing |
| off_current_pct | the largest forward current of a terminal at an opening of its switch, in percent of the largest forward current of the same half cycle |

A gate rise is a crossing of v(xdut.gn1) or v(xdut.gn2) upward through half of v(pincmp). The terminal of gn1 is v(pin1) and that of gn2 is v(pin2). Each rise is paired with the first falling zero crossing of its terminal after the terminal last rose through half of v(pincmp). A terminal that dips through zero again in the same half cycle therefore keeps its first crossing, and a second rise in the same half cycle is measured from that crossing too. Every crossing is interpolated between time points.

An opening is a crossing of the same gate downward through 90 % of v(pincmp), where the gate leaves its on level at v(pincmp). By the time the gate has fallen to half of v(pincmp) the switch has already partly turned off. The forward current of a terminal is the current that leaves the block at its pin, -i(vm1) at pin1 and -i(vm2) at pin2, and it is interpolated to the opening like the crossings. The half cycle of an opening runs from the last rise of its terminal through half of v(pincmp) to the next, so it holds the whole low half in which the terminal conducts. Each opening in the window reads its forward current over the largest forward current of its half cycle, and a current that has already reversed reads 0. The deck prints the largest of these shares over both switches. An opening at the end of forward current reads near 0, and an opening while the current is still at its peak reads 100. A switch that opens early and closes again reads the share of the first opening against the larger current of the second conduction.

The three figures are computed with nutmeg vector operations and no `meas`, so a gate that never rises or a terminal that crosses more than once cannot void a run. When a gate has no rise in the window, or a rise has no paired crossing, the deck prints `ton_lag_ns = 1000`, past any lag that a 73.7 ns cycle can hold. When a gate does not open in the window, the deck prints `off_current_pct = 1000`, past any share that an opening can have. A gate that stays low or stays on rises at most once in the three cycles, so `turn_ons` is 0 as well. A gate that rises through half of v(pincmp) but never reaches 90 % of it counts its turn-ons and prints 1000 too.

A block that does not rectify runs to the deck's last line and prints every figure. A cycle that passes no forward charge would divide by zero in the reverse charge, so it counts as a ratio of 10 and the figure lies past its limit. `tests/test_bench_figures.py` runs the deck on three such blocks on the schematic and holds each to printing every figure: the held-off block, the copy with the comparator tail at one tenth at slow_0 and 3.0 V, and a block that only draws CL down (`tests/cases/draining_rectifier.spice`), which prints a reverse charge of 1000 %.

## Startup bench

The startup deck runs the same probe, and takes the start VREC that the probe leaves as the active VREC, the target less the drop that the probe measured in active operation. It then sets `vstart`, `vfund` and `nclamp` to zero, so that the coils, C1 and CL are at rest and the clamp does not act, restarts with the drive held at the loop's value, and switches the carrier on at t = 0. The whole deck runs at a maximum step of 0.5 ns, since it measures no reverse charge. In the step study of the Run-time budget, t90 at 0.5 ns lay within 0.03 % of that at 0.25 ns at four points. A longer step stopped the cold start of the schematic with "timestep too small" at some row points.

The cold start runs until the cycle mean of v(vrec) has stayed within 3 % of the active VREC for ten cycles in a row, checked every five cycles, or until 20 us. `t90_us` is the last upward crossing of 90 % of the active VREC. When the run has not settled by 20 us, the deck prints `t90_us = 1000`, a value past the limit, so that the row fails and the run still counts. A cold start that stops short of its next check, as a run aborted by the solver does, ends there unsettled and prints the same, with `t_end_us` at the time where it stopped.

| Figure | Meaning |
|---|---|
| vrec_active | active VREC of the probe |
| drive_v | the held drive amplitude |
| settled | 1 when the cold start settled, else 0 |
| t_end_us | time at which the run ended |
| t90_us | last upward crossing of 90 %, or 1000 |

## Hand comparison

`tests/test_bench_figures.py` runs both decks on the schematic netlist at typ_85 and 3.0 V with their waveforms written out, and recomputes the figures from the waveforms with numpy. The reference block is Rectifier v1, and the steady comparisons also run on the first block of commit c48c774, kept as its own case. The table holds the figures that `python3 -m pytest -q -s tests/test_bench_figures.py` printed on 2026-12-24 with the decks of this page, at commit c263dae. The row of `off_current_pct` comes from the same command, run on 2026-12-24 on commit 547bf43 with the changes that added the figure and took its opening at 90 % of v(pincmp), which this page calls the opening run.

| Figure | Block | Printed by the deck | From the waveforms | Agreement asked | Met |
|---|---|---|---|---|---|
| vrec | first block | 2.5802 V | mean of i(vmout) times RL, 2.5898 V | 3 % | yes |
| vrec | Rectifier v1 | 2.4573 V | mean of i(vmout) times RL, 2.3419 V | 3 % | no, 4.9 % |
| pce_pct | first block | 80.886 % | 1.3366 mW over 1.6524 mW | 1 % | yes |
| pce_pct | Rectifier v1 | 82.724 % | 1.1511 mW over 1.3915 mW | 1 % | yes |
| qrev_pct | first block | 0.273 % | charges of the window, 0.273 % | 5 % | yes |
| qrev_pct | Rectifier v1 | 0.505 % | charges of the window, 0.495 % | 5 % | yes, 2.0 % |
| VREC drift | first block | not printed | mean of the window's last cycle less its first, -1.02 mV | within 2 mV | yes |
| VREC drift | Rectifier v1 | not printed | the same, +15.32 mV | within 2 mV | no |
| t90_us | Rectifier v1 | 0.8994 us | last upward crossing of 90 % of vrec_active, 0.8994 us | 5 ns | yes |
| turn_ons | Rectifier v1 | 1 | rises of each gate through half of v(pincmp), 1 in every cycle | equal | yes |
| ton_lag_ns | Rectifier v1 | 0.5976 ns | rises against their paired crossings, 0.5976 ns | 0.01 ns | yes |
| off_current_pct | Rectifier v1 | 95.345 % | forward current at each fall of a gate through 90 % of v(pincmp) against its half cycle's peak, 95.3450 % | 0.01 percentage points | yes |

The drift of the first block is less than half of the 4.4 mV of the deck of commit 9304e62, as the start point from the link phasors is meant to give. The drift of Rectifier v1 comes from the block. At this point its schematic does not repeat from one cycle to the next, because its sizes were set on the extracted netlist, where the comparator is slower. In the ten-cycle window of the deck of commit c48c774 the forward charge per cycle ran from 25 to 49 pC and the gates stayed on for 3.9 to 9.2 ns, and in every cycle each terminal dipped to between -0.35 and -0.53 V, the forward drop of the drain junction, so each switch opened while forward current still flowed. The printed reverse charge is the mean of the per-cycle ratios and the waveform's figure is the ratio of the window's charges, and these agree only as far as the cycles are alike. On Rectifier v1 the VREC, reverse-charge and drift comparisons are therefore listed misses that do not fail the test run (`xfail`), and the same comparisons must hold on the first block. In the run of the table the reverse-charge comparison held on Rectifier v1, which the test run reports as an unexpected pass. PCE and `ibias_ua` must agree within 1 % on both blocks, so a factor of 2, a swapped meter or a window in the wrong place still shows on the block that is built.

Rectifier v1 closes each switch once in every cycle at this point. In the waveform of the same run each gate rises at most 0.60 ns after its terminal's crossing. Paired with the terminal's rising zero crossing instead, the same rises give -13.8303 ns, and the gate's falling edges in place of its rises give 9.3250 ns, so either mistake would show as a miss.

In the window of the opening run, four conductions held their gates above half of v(pincmp) for 3.9 to 5.7 ns. They opened 0.1 to 0.3 ns after the peak of their half cycle and read 94.3 to 95.4 %. The two of 7.4 and 8.7 ns opened 1.7 and 3.1 ns after their peak and read 88.6 and 76.0 %. Taken where the gates fell through half of v(pincmp), the same openings read 59.3 to 60.0 % and 54.8 and 45.7 %, which is why the opening is taken at the on level. The forward current read in the meter's own sense gives 0, and the gate's rises through 90 % of v(pincmp) in place of its falls give 30.4480 %, so either mistake would show as a miss.

The same test runs the plain steady deck on two more blocks. The first block at fast_85 and 3.3 V, the point where the design review found two rises of each gate per cycle, printed `turn_ons = 2` and `ton_lag_ns = 8.451` in the run of the table. A block whose switch gates are held at vss through resistors prints `turn_ons = 0` and `ton_lag_ns = 1000` at typ_85 and 3.0 V, and `off_current_pct = 1000` in the opening run.

Rectifier v1 at fast_0 and 3.0 V is the point where the design work found a switch opening early and closing again in the same half cycle. The reference netlist follows the present design, so the schematic of Rectifier v1 at the sizes of commit 547bf43 is kept as the case `tests/cases/rectifier_v1.spice`. The test runs the steady deck on it at that point and asks for `turn_ons = 2`. From the same run's waves it computes the share of each switch, asks for that of switch 1 to lie between 35 and 65 %, and holds the printed `off_current_pct` to the larger of the two. The opening run printed the figures below.

| Figure | Printed |
|---|---|
| vin_pk | 2.99283 V |
| vin_err_pct | 0.239011 % |
| vrec | 2.38689 V |
| vcr | 0.797535 |
| pce_pct | 81.4478 % |
| qrev_pct | 0.581911 % |
| ibias_ua | 26.1043 uA |
| ripple_mv | 95.535 mV |
| drive_v | 0.678621 V |
| turn_ons | 2 |
| ton_lag_ns | 7.89899 ns |
| off_current_pct | 96.55 % |

Switch 1 closed twice in every half cycle. Its first conduction reached 3.7 to 3.8 mA and opened with 3.6 to 3.7 mA, 5.7 to 5.8 ns before the half cycle's peak of 7.7 mA, which the second conduction carried. Its first openings read 46.5 to 47.5 % and its second ones 22.7 to 23.1 %. Switch 2 conducted once, for 2.7 ns, and opened 0.1 ns after its peak of 2.9 mA, reading 96.4 to 96.6 %. The printed figure is that of switch 2. The early opening of switch 1 therefore shows in `turn_ons` and in the share of switch 1 that the test computes from the waves, and not in the printed figure.

The figure block of the deck also runs alone on made-up waves, with v(pincmp) at 2 V and the window of cycles 4 to 7, and the numpy functions of the test run on the same waves. Terminal 1 falls through zero at 32 ns of each cycle and terminal 2 at 12 ns. The forward current of terminal 1 rises from 0 at 32 ns to 8 mA at 36 ns, ends at 44 ns and reverses to 1 mA at 45 ns, and that of terminal 2 runs 20 ns earlier. Each gate pulse rises through 1 V and falls through 1.8 V, 90 % of v(pincmp), 3.1 ns later, so in the first case gate 1 opens with 5.4 mA and gate 2 with 5.9 mA. Both must give the hand value of each case. Both did for the eleven cases of the run of the table, and for all twenty in the opening run.

| Case | turn_ons | ton_lag_ns | off_current_pct |
|---|---|---|---|
| one rise of each gate per cycle, 3.5 ns and 3 ns after the crossings | 1 | 3.5 | 73.75 |
| a second rise of gate 1 in one cycle, 15.5 ns after its crossing | 2 | 15.5 | 73.75 |
| a second rise of gate 2 in one cycle, 9 ns after its crossing | 2 | 9 | 73.75 |
| a second rise of gate 1 in cycle 2, before the window | 1 | 3.5 | 73.75 |
| no rise of gate 2 in one cycle | 0 | 3.5 | 73.75 |
| no rise of gate 2 at all | 0 | 1000 | 1000 |
| gate 2 pulses that top out at 0.99 V | 0 | 1000 | 1000 |
| gate 2 pulses that top out at 1.01 V | 1 | 3.5 | 1000 |
| gate 2 pulses that top out at 1.79 V | 1 | 3.5 | 1000 |
| gate 2 pulses that top out at 1.81 V | 1 | 3.5 | 74.931 |
| terminal 1 dips through zero again 6.5 ns after its first crossing, gate 1 rises 8.5 ns after the first | 1 | 8.5 | 73.75 |
| both gates rise before their crossings, by 0.5 ns and 1 ns | 1 | -0.5 | 65 |
| gate 1 rises 0.5 ns after its terminal's rising zero crossing | 1 | 19.5 | 73.75 |
| gate 1 opens at the peak of its current | 1 | 3 | 100 |
| gate 1 opens with 0.9 mA left, gate 2 after its current has reversed | 1 | 9.5 | 11.25 |
| both gates open while their current runs in reverse | 1 | 9.5 | 0 |
| gate 1 opens at 3.2 mA while its current rises, closes and opens again with 0.4 mA left | 2 | 9.5 | 40 |
| gate 1 opens with 7.4 mA | 1 | 3 | 92.5 |
| gate 2 opens with 7.4 mA | 1 | 3.5 | 92.5 |
| in one cycle the current of terminal 1 holds 4 mA from 34 to 38 ns and ends at 42 ns | 1 | 3.5 | 85 |

On the schematic netlist, an instrumented copy of the steady deck spent 0.07 s of a 6.0 s run at typ_85 and 3.0 V on the two figures. On the RC-extracted netlist that signoff had last written under `build/`, where its other figures equal those of commit 2e5a925 in the single runs of the Run-time budget, it spent 0.23 s of 18.5 s and printed `turn_ons = 1` and `ton_lag_ns = 5.731`. The two ran outside signoff, side by side with one ngspice thread each, on 2026-12-23. `signoff sim signoff/rectifier.toml steady --corner typ_85 --at vdd=3.0 --samples 0` on the same day extracted its own netlist and printed the same two figures. When the figure was added with its opening at half of v(pincmp), a copy of the steady deck timed with ngspice's `rusage` spent 0.018 s on the figure block without `off_current_pct` and 0.021 s with it, on the schematic netlist at typ_85 and 3.0 V.
