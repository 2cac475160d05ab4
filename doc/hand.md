# Hand equations of sizing step 1

Step 1 predicts every judged figure of the rectifier from its sizes file and the locked specification, at each corner and input of the rows. `ottsize/hand.py` holds the equations, `ottsize/devices.py` the device runs that feed them and `ottsize/size.py` the switch search, the sizing faults and the comparison with a sign-off run. `bin/ottsize size --step hand` runs all of it and writes the report, and `doc/sizing_step1.md` is that report for the committed sizes.

## Device figures

Each corner has one ngspice run of its own, with the kit's corner libraries, its `.spiceinit` and one thread. The run sweeps the gate of every MOS length that the sizes file uses, at 1 um of width, from 0 to 3.6 V in 10 mV steps, and ramps the same gates and drains from 0 to 3.6 V in 36 ns for their charge. Both switches are also swept at their own width, length and finger count.

| Figure | Sweep |
|---|---|
| saturation current per um | 1 V across the device, body on the source |
| saturation current with body bias | NMOS only, body at -1.0, -0.5, +0.25 and +0.5 V from the source, interpolated in log current between them |
| full-swing current per um | drain tied to the gate |
| on-resistance of each switch | 50 mV across the switch |
| open switch below vss | NMOS switch with gate, source and body on vss and its drain swept to -1.8 V |
| gate and drain charge per um | the quasi-static charge of the 36 ns ramp |
| rppd segment, CL | one bias segment at 1 V, and CL drawn as the steady bench draws it |

A threshold is the gate voltage at 100 nA times W/L. A lookup outside a sweep fails and names the figure, the corner and the range.

## Link and conduction

The coil current is taken as a sinusoid of amplitude I into C2 and the block, since the coils carry little harmonic current at their Q. While the block does not conduct, v(ac1, ac2) swings freely on C2. Conduction starts when it reaches VREC, and from then the block current follows from v(ac1, ac2) less VREC across the PMOS on-resistance and either the closed switch or the open switch's drain. The half cycle is integrated in 40 ps steps, and switch events fall inside a step where they occur. The periodic state is the source phase at which one half cycle ends where the previous one ended, found by bracketing and Brent's method.

Two unknowns, VREC and I, are set so that the forward charge less the reverse charge of a half cycle carries the load and the `vcmp` current, and so that the largest v(ac1, ac2) is the target VIN,pk, each to 0.3 %. The drive amplitude and the primary and secondary currents follow from the phasors of the link at the fundamental, with the block as the resistance that takes the input power.

| Figure | Hand definition |
|---|---|
| VCR | VREC over the target VIN,pk |
| PCE | VREC squared over RL, over the mean of v(ac1, ac2) times the block current |
| conduction window | from the terminal's zero crossing to the end of forward current |
| slope | the rate at which a closed switch would carry the current through zero at the window's end |
| allowed late opening | the time t at which half the slope times t squared is 5 % of the forward charge |
| reverse charge | the reverse current of a late opening, plus the charge that each falling terminal draws back through the drain junction of its PMOS and its wiring to vrec |
| ripple | the largest less the least charge on CL over a half cycle, over CL |

## Comparator

The comparator is described by its static levels and its delays at the corner and at vcmp equal to VREC.

| Quantity | Hand equation |
|---|---|
| bias current | the beta multiplier, where the diode's gate voltage equals the degenerated device's plus its current times the resistor; the body effect of the degenerated device is left out |
| reference and load | the reference mirror at the bias gate voltage, and the load as `mirror_units` of it |
| nr, nh | the reference diode at the reference current, and the level shift on top of it with its body at vss |
| turn-off and turn-on levels | the terminal voltage at which each input, with its source on the terminal and its body on vss, carries the load current |
| turn-on lag | the lead of the turn-on level at the terminal's ramp, the time for the output to fall to the first inverter's switching point as the terminal keeps falling, and the chain delay to half of vcmp on the gate |
| minimum on-time | the timer charging d to the arm reset's threshold, then the reset pulling arm down against the latch until the arm enable turns off |
| turn-off | after the minimum on-time the output rises by the load current less the turn-off input's current at the terminal voltage, and the switch opens a chain delay after the output reaches the switching point |

Each chain stage takes its load charge to half of vcmp at the full-swing current of its driving device. The first inverter is driven by a slow output, so its device conducts at the gate voltage of its switching point.

The `vcmp` current is given in the plan's four lines. The bias line is both bias branches and the start-up stack. The static line is the reference current of both comparators and their load current for the time that the output is held low. The inverter line is the charge of every logic net once per cycle and the crowbar charge of each inverter for its input's transition time. The driver line is one gate charge of each switch per cycle, with the driver's own drains, its crowbar and the gate wiring.

## Layout allowance

Step 1 comes before layout, so its layout figures add to each comparator net and switch gate the wiring capacitance that Magic extracted for Rectifier v1 in the whole sign-off run of commit 626fa43.

| Net | Wiring |
|---|---|
| out | 22.3 fF |
| hx | 9.6 fF |
| o1 | 8.5 fF |
| o2 | 13.4 fF |
| d | 6.9 fF |
| arm | 13.1 fF |
| armb | 5.9 fF |
| switch gate | 66.1 fF |
| coil terminal to vrec | 46.1 fF |

Without the allowance, at typ_85 and a VREC of 2.2 to 2.6 V, the hand model of Rectifier v1 opens the switch 4 to 6 ns after the crossing while a pulse carries up to 10 pC. With 4 % more coil current the pulse carries 38 pC or more and the switch opens 14 ns after the crossing. The load takes about 19 pC per half cycle, between the two, and the schematic of the block does alternate between a short and a long conduction there (Design review, section Rectifier v1). The single-cycle model has no operating point in such a case, and the report names the point as having no prediction.

## Passive start-up

With the switches held off, the same conduction model gives VREC of the passive bridge at the lowest input. The headroom is that VREC less the thresholds of the two bias diodes, the supply from which the bias and the comparators must start.

## Switch sizes

Step 1 sizes the two switches and keeps every other size of its template. Each pair of widths from 30 to 50 um for the NMOS switch and 100 to 160 um for the PMOS is predicted at the worst point of each judged row of the template, with the template's finger width. A pair must stay inside every limit by 0.01 of VCR, 2 points of PCE, 1 point of reverse charge and 10 mV of ripple, and the pair with the least `vcmp` current among those is chosen. The comparator and the bias are sized in step 2.

## Checks of the equations

| Check | Test |
|---|---|
| the whole of step 1 against a steady run of the schematic with the layout allowance, at typ_85 and 3.0 V, for VCR, PCE, `vcmp` current, reverse charge, turn-on lag and conduction window | `tests/test_hand_simulation.py` |
| the drive amplitude against the start-point phasors of the steady deck | `tests/test_hand.py` |
| the switch on-resistance against an operating point of the switch alone, and the gate charge against the first review's 6.5 fC per um | `tests/test_hand.py` |
| the passive VREC at slow_0 and 2.5 V, and the sum of the two bias thresholds there, against the first review's 1.5 V and 1.44 V | `tests/test_hand.py` |

The reverse charge is a listed miss. Step 1 gives 1.14 % at typ_85 and 3.0 V, where the schematic with the allowance gives 0.39 % and the extracted block 1.42 %.

## Known limits

The model has one periodic state per half cycle, so a block whose conduction alternates between a long and a short pulse has no operating point in it, and the report names such points. For the committed sizes these are slow_0 and slow_85 at 2.5 V, where the whole sign-off run measured a steady block. At the slow corners above 2.5 V and at typ_85 and 2.5 V step 1 lets the switch open after the current has reversed and puts the reverse charge at 3.9 to 7.9 %, against 1.4 to 2.0 % measured, and this drives the switch search, in which no pair keeps the margin of the reverse charge. The first-order reverse charge leaves out the on-resistance, so it gives nothing for a narrower switch.
