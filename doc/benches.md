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

The link is overcoupled, so from rest its coils ring up and beat for many carrier cycles before VREC settles on CL. Both decks therefore start each run in the steady state that the link equations give for a sinusoidal v(ac1, ac2) of amplitude `vfund` across C2 and a block of input resistance `req` and susceptance `bsus`. The drive is `v(amplitude) (dp sin(w0 t) - dq cos(w0 t)) / dm`, phased so that v(ac1, ac2) crosses zero rising at t = 0. Three bench sources set the primary coil current, the secondary coil current and the C1 voltage of that steady state in the operating point and let go within 1 ps. A bench clamp of 10 A/V sets CL to `vstart` in the operating point and lets go after 0.01 cycles, so no deck carries an `.ic` line.

| Parameter | First guess | Meaning |
|---|---|---|
| vstart | vdd - 0.35 V | VREC at t = 0 |
| vfund | vdd | fundamental amplitude of v(ac1, ac2) |
| req | rl 0.85 vdd^2 / (2 vstart^2) | input resistance of the block at the fundamental, for a PCE of 0.85 |
| bsus | 0 | input susceptance of the block at the fundamental |
| a0 | vfund dm | drive amplitude |

## Amplitude loop

The loop runs two probes before the measured run. A probe is a run of three cycles from the current start point, and its third cycle sets the next start point.

| Parameter | Set from the third cycle of the probe |
|---|---|
| vstart | the target `{vdd}` less the drop from the peak of abs(v(ac1) - v(ac2)) to the mean of v(vrec) |
| vfund | the target times the ratio of the fundamental amplitude to that peak |
| req | vfund^2 / (2 P), where P is the power that RL and `vcmp` draw at the new vstart, divided by the block's measured ratio of vrec-pin power to input power |
| bsus | the imaginary part of the fundamental of i(vm1) over that of v(ac1, ac2) |

The first probe starts from the guesses and the second from what the first measured, so the second runs close to its own answer. After it, the deck restarts from the start point that the second probe left, with the drive `a0` that follows from it, and holds that drive. The ratio of the fundamental to the peak carries the dip of the coil terminals below ground at turn-on, which the peak counts and the fundamental does not. The susceptance keeps the start from exciting the beat of the two coupled resonances, whose period is about 1/kc carrier cycles. `doc/budget.md` names the runs that showed the need for both.

## Steady bench

The window is cycles 4 to 14 of the measured run. The figures follow the Figures table of the plan.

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
| drive_v | the held drive amplitude, printed for traceability |

## Startup bench

The startup deck runs the same two probes and the same measured run, and takes the mean of v(vrec) over its cycles 4 to 14 as the active VREC. It then sets `vstart`, `vfund` and the clamp to zero, so that the coils, C1 and CL are at rest, restarts with the drive held at the loop's value, and switches the carrier on at t = 0.

The cold start runs until the cycle mean of v(vrec) has stayed within 3 % of the active VREC for ten cycles in a row, checked every five cycles, or until 20 us. `t90_us` is the last upward crossing of 90 % of the active VREC. When the run has not settled by 20 us, the deck prints `t90_us = 1000`, a value past the limit, so that the row fails and the run still counts.

| Figure | Meaning |
|---|---|
| vrec_active | active VREC of the loop phase |
| drive_v | the held drive amplitude |
| settled | 1 when the cold start settled, else 0 |
| t_end_us | time at which the run ended |
| t90_us | last upward crossing of 90 %, or 1000 |

## Hand comparison

`tests/test_bench_figures.py` runs both decks on the schematic netlist at typ_85 and 3.0 V with their waveforms written out, and recomputes the figures from the waveforms with numpy. The table holds the figures of its run on 2026-12-23 with the decks of commit 2e5a925, printed by `python3 -m pytest -s tests/test_bench_figures.py`.

| Figure | Printed by the deck | From the waveforms | Agreement asked |
|---|---|---|---|
| vrec | 2.5787 V | mean of i(vmout) times RL, 2.5940 V | 3 % |
| pce_pct | 80.888 % | 1.3380 mW over 1.6541 mW, 80.89 % | 1 % |
| qrev_pct | 0.271 % | charges of the window, 0.271 % | 5 % |
| t90_us | 0.9373 us | last upward crossing of 90 % of vrec_active, 0.9373 us | 5 ns |
| VREC drift | not printed | mean of the window's last cycle less its first, -1.34 mV | within 2 mV, less than half of the 4.4 mV of the deck of commit 9304e62 |

The other figures agree within the printed digits. VREC and the load current differ by 0.6 %, although VREC falls by only 1.3 mV across the window (printed by the same test). The waveform's capacitor current comes from Gear's backward differences, and its trapezoidal integral does not close exactly. A copy of the deck with trapezoidal integration, run at the same point, gave a load current times RL 1.7 mV below its VREC, which the fall of 0.85 mV in its VREC from the start to the end of the window accounts for, and a PCE of 80.744 %. A factor of 2, a swapped meter, a window in the wrong place or a first crossing in place of the last would each show as a miss.
