Design review
=============

The plan was reviewed once before any design work, a second reading of the plan and the
specification added two cases, and the change to a comparator with two thresholds had a review
of its own. This table keeps each finding with the case that failed, its
severity, what the project did about it, and the test or run that covers it. A finding whose
cover is a later issue says so, and its part stands in ``signoff/pending`` until it is built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - With the loop holding VIN at the pins, a quartered NMOS switch moves PCE only from about
       87 % to 83 % at slow_0 and 2.5 V, so the fault cannot fail the PCE row.
     - high
     - Step 1 of the sizing flow predicts the faulted figures, the faulted copy is run on the
       schematic first, and a second entry of the same patch is judged on VCR. The switch is
       never made smaller so that the fault lands.
     - The entries ``tail_current``, ``switch_width_pce`` and ``switch_width_vcr`` of
       ``signoff/rectifier.toml``, with the predicted and simulated faulted figures in the section
       Sizing faults below. The VCR and tail entries are caught. The PCE entry is not, as found
       here, and stands in ``signoff/pending``.
   * - 2
     - 118 steady, 18 startup and 6 model runs at the first bench lengths do not fit 60 minutes
       of CI on two cores.
     - high
     - The benches start each run in the steady state of the link equations, with coil
       currents, C1 voltage and VREC set in the operating point, and one probe of four cycles
       sets the start point and the drive from what the block does. The steady window is three
       cycles. KLU solves both decks, and the measured steady run takes the 0.29 ns step that the
       step study and the bench issue's comparison allow.
     - The Run-time budget, from the timed runs named there.
   * - 3
     - A comparator on a few microamperes needs about 2.5 ns against a reverse-charge budget
       of about 1.2 ns.
     - high
     - ``rect_cmp`` carries a built-in turn-off offset. Its output mirror is ``offset_ratio``
       units of the reference mirror, so the switch opens while the coil current still flows
       forward.
     - The qrev rows at six corners and three inputs, the qrev_mismatch row, and the step
       study of the Run-time budget.
   * - 4
     - The mismatch row sat at the input where the comparator is fastest.
     - medium
     - The locked row is at 2.5 V. The 500-sample study at 2.5 V and 3.3 V comes later.
     - The qrev_mismatch row; ``make mc500`` is listed in ``signoff/pending`` under
       ``ottsize:mc500``.
   * - 5
     - The gate charge of the switches, about 0.18 uA per um of NMOS width at 3.3 V, was left
       out of the 30 uA budget of ``vcmp``.
     - medium
     - The drivers of ``rect_cmp`` run from ``vcmp``, so the ``ibias`` rows measure the gate
       charge with the static current. Step 1 sizes the switch against both later.
     - The ibias rows and the ibias_mismatch row; the step 1 prediction is a later issue.
   * - 6
     - A block that stayed in passive operation passed every row, because t90 was measured
       against its own passive end value.
     - high
     - The startup bench measures t90 against the active VREC of its own loop phase and prints
       1000 us when the cold start does not settle by 20 us. A hold-off device on each switch
       gate keeps an unpowered switch off. The bias has its own start-up path.
     - The startup rows, and ``tests/test_startup_bench.py`` with a block whose bias cannot
       start and a block whose switches never close. The crossings study comes later.
   * - 7
     - The two PCE computations summed different terms, and the test read a committed
       waveform.
     - medium
     - Both computations will integrate v i at the load meter after the ``vcmp`` tap. The
       steady bench already measures the output power there.
     - The PCE integration and its tests are a later issue; the pce_agree rows stand in
       ``signoff/pending``.
   * - 8
     - The Optuna study did not repeat from its recorded seed.
     - medium
     - Ask and tell in fixed batches with a sampler seeded by seed and batch index.
     - Sizing step 3, a later issue, listed under ``ottsize:sizing_step_3``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Case
     - What the project did
     - Covered by
   * - 1
     - An overcoupled link lets a block whose bias never starts overshoot 90 % of the active
       VREC once and then sink back into passive operation, and a bench that stops at the first
       crossing passes it.
     - The startup bench runs until the cycle mean of VREC has stayed within 3 % of the active
       VREC for ten cycles, reports the last upward 90 % crossing, and prints 1000 us when that
       has not happened by 20 us.
     - The startup rows; ``tests/test_startup_bench.py`` runs the bench on a copy without the
       kick device of the bias start-up, whose loop phase is active and whose cold start never
       settles, and on a copy whose switches never close. The first prints a t90 past the limit.
       The second settles at its own passive VREC in both phases and passes the startup row,
       which stays a listed miss; its steady VCR is what fails it.
   * - 2
     - An early or late switch under mismatch can keep reverse charge low while VCR falls to
       about 0.70, and only reverse charge was judged on the mismatch samples.
     - The project's configuration adds pce_mismatch, vcr_mismatch and ibias_mismatch rows at
       the limits of their nominal rows, on the same 40 samples at typ_85 and 2.5 V.
     - The three rows in ``signoff/rectifier.toml``. In the whole sign-off run of 22:41 UTC
       on 2026-12-22 the worst of the 40 samples gave a PCE of 78.85 %, a VCR of 0.815 and
       29.39 uA. The VCR row failed there as the nominal vcr row did. In the whole sign-off
       run of Rectifier v1 on 2026-12-23 the three rows are met, at 83.93 %, 0.876 and
       28.19 uA.

Findings of the comparator review
---------------------------------

The comparator change of the plan was reviewed once more with the first block's netlist and
figures. Rectifier v1 is the block built for it, and its figures below come from the whole
sign-off run of 2026-12-23 on the RC-extracted netlist, at the 18 row points without mismatch
and on the 40 samples of each mismatch row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 9
     - Mirror units cannot close the switch by the zero crossing. At slow_85 and 2.5 V the
       first block's gate reached 1 V about 6 ns after the crossing on the extracted netlist.
     - high
     - ``rect_cmp`` has a turn-on input XMN7 apart from the turn-off input XMN2. Its gate is
       ``nh``, one threshold above the reference ``nr`` through the level-shift diode XMN6, so
       it trips while the terminal is still falling towards zero. In the whole run the gate
       reaches half of ``vcmp`` 0.58 to 2.14 ns after the crossing, and 2.14 ns at slow_85 and
       2.5 V, where VCR is 0.866. The plan asks for the gate at its on level by the crossing there, and
       that stands in ``signoff/pending``. Step 1 budgets the lag as the lead of the turn-on level,
       the output's fall and the chain delay, and puts it at 0.35 to 2.95 ns over its 16 predicted
       points and at 2.04 ns at typ_85 and 3.0 V, where the whole run measured 1.73 ns. It has no
       prediction at slow_85 and 2.5 V.
     - The vcr rows; ``ton_lag_ns``, printed by the steady bench and compared with its
       waveforms in ``tests/test_bench_figures.py``.
   * - 10
     - The switch closes a second time in the same half cycle, and the first block did so at
       fast_85 and 3.3 V on the schematic.
     - high
     - The turn-on input acts through XMN9 only while the arm latch is set. XMN12 sets the
       latch while the coil terminal is high, and the minimum on-time resets it, so each
       switch closes once per cycle. ``turn_ons`` is 1 at all 18 points of the whole run.
     - The one_conduction row; ``tests/test_bench_figures.py``, in which the first block at
       fast_85 and 3.3 V prints ``turn_ons = 2``.
   * - 11
     - The bound on the minimum on-time admitted a value that opens the switch about 3 ns
       after the current reverses at typ_0 and 3.3 V.
     - medium
     - The minimum on-time is a timer inside ``rect_cmp``. The weak PMOS XMP6 charges the node
       ``d`` and the MOS capacitor XMN11 once the gate is up, and ``d`` resets the arm latch,
       after which only the turn-off input holds the switch on. Its length was set on the
       extracted netlist. With the first sizes' timer, 4 um on a 2 x 2 um capacitor, the
       reverse charge reached 42.1 %, and the committed timer, 2.5 um on a 1 x 1 um capacitor,
       brought it to 35.3 % with the rest of those sizes (the size sets below). The reverse
       charge of the committed sizes is 1.40 % at typ_0 and 3.3 V and at most 2.29 % over the
       18 points.
     - The qrev rows at typ_0 and slow_0. Step 1 computes the bound at each point. At typ_0
       and 3.3 V the lag, the minimum on-time and the turn-off delay add up to 7.2 ns against
       11.4 ns of window and allowed late opening, and the sum stays within its limit at all 16
       predicted points (Sizing step 1, section Predictions of the chosen switches).
   * - 12
     - The reverse charge is worst at 3.3 V, and mismatch was judged only at 2.5 V.
     - medium
     - The project adds qrev_mismatch_high, 40 fixed-seed samples at typ_0 and 3.3 V at the
       specification's limit. Its worst sample gives 1.66 %.
     - The qrev_mismatch_high row.

Findings of the schematic review
--------------------------------

The plan was reviewed a third time with the Rectifier v1 netlist and its results, after its
schematic closed a switch twice in one cycle at 5 of 18 points while its extracted netlist met
every row but the ``vcmp`` current. The plan gained rules 4 and 5 of the block, the schematic
acceptance in CI and the margin reader.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 13
     - The timer of the minimum on-time hands the switch to the turn-off input before the
       loop current can hold it there. On the schematic at fast_0 and 3.0 V the switch opens
       3 ns into a window of more than 10 ns, and the terminal falls far enough for the
       disabled comparator enables to close it again.
     - high
     - Rule 3 of the plan arms the turn-off comparison by state, once the terminal has been
       below the turn-off threshold in the present conduction, and keeps the timer as a
       maximum on-time. The steady bench prints ``off_current_pct``. Rectifier v1 keeps its
       timer. The state-armed comparator of Rectifier v2 is drawn as a patch of the views and
       does not yet meet the rows on the extracted netlist (section Rectifier v2 below).
     - ``off_current_pct``, compared with its waveforms in ``tests/test_bench_figures.py``;
       the vcr and one_conduction rows of the schematic acceptance, which stand in
       ``signoff/pending`` under ``ottsize:schematic``.
   * - 14
     - Step 3 of the sizing flow would rank size sets by their extracted margins alone, and
       the v1 set ``timer_1u5_small_driver`` that such a figure ranks first closes a switch
       twice at 11 of 17 schematic points.
     - high
     - The plan's step 3 adds the schematic at its worst points to each trial and takes the
       smallest margin over both netlists. Step 3 is not built yet, and
       ``ottsize:sizing_step_3`` stands in ``signoff/pending``.
     - The schematic acceptance in ``.ci/run``, which holds the committed sizes to both
       benches at the 18 row points on the schematic.
   * - 15
     - A margin reader that took its rows from the lock alone would fail every schematic run
       on the mismatch and model rows, which have no schematic value, and would leave out
       one_conduction.
     - medium
     - ``ottsize.margins`` takes its rows from the project's configuration and the set that
       each use names. The schematic set is the rows of the 18 points of both benches with
       one_conduction and drive. The mismatch and model rows are judged on the extracted
       netlist only.
     - ``tests/test_margins.py`` and the schematic acceptance in ``.ci/run``.

Findings of the turn-off stage review
-------------------------------------

The plan was reviewed a fourth time after twenty-five size sets of the state-armed comparator
missed the reverse charge on the extracted netlist. Rule 5 of the block gained the turn-off stage
with a small swing, its delay split and six-line budget, and the adaptive correction as a
fallback. The failing cases are those of the Design review of the rectifier plan, section Review
of the turn-off stage. The runs named here are those of the section Drawn turn-off stage below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 16
     - A gain stage that swings about 25 fF by 1 V on a limited current cannot make the 3 ns at
       slow_85 and 2.5 V within the ``vcmp`` budget.
     - high
     - The drawn stage rests without current in its gain stage and measures its split and its six
       lines on both netlists. Its gain stage takes 5.15 ns at slow_85 and 2.5 V on the extracted
       netlist, so the 3 ns is missed. Neither of the two forms of positive feedback that were tried
       on the schematic with the extracted wiring lumped on it shortened it.
     - ``python3 -m ottsize.delay`` and ``python3 -m ottsize.supply`` with
       ``tests/test_delay.py`` and ``tests/test_supply.py``. The reverse charge and ``vcmp``
       current stand in ``signoff/pending`` under ``ottsize:rule:turn_off_both_netlists``.
   * - 17
     - The node that the input pulls down must pass an input current many times its trip current,
       and a clamp fed from ``vcmp`` without a cap costs 17 to 21 uA.
     - high
     - The follower XMN41 is fed by XMP40 of ``clamp_units`` mirror units, 12 in the drawn sets,
       so the current above the trip is capped at 12 units and the rest collapses ``hx``. Its line
       of the budget is 0.31 uA at fast_85 and 3.3 V and 1.18 uA at slow_85 and 2.5 V on the
       extracted netlist.
     - The line ``input above the trip`` of ``python3 -m ottsize.supply`` and its case in
       ``tests/test_supply.py``.
   * - 18
     - An adaptive correction that steps the threshold deeper after each late opening can lock
       below the least voltage that the terminal reaches.
     - medium
     - The correction is not built. It is the next step of rule 5, since three drawn size sets of
       the stage leave the two netlists more than 1 ns apart.
     - Not covered yet. The item stands in ``signoff/pending`` under
       ``ottsize:rule:turn_off_both_netlists``.
   * - 19
     - The steady bench cannot show that a correction of one step per cycle has settled.
     - medium
     - As for finding 18, the correction and the printing of its state are not built.
     - Not covered yet, as for finding 18.

Findings of the design work
---------------------------

The first block
~~~~~~~~~~~~~~~

The extracted netlist, not the schematic, sets the comparator's speed. In the whole sign-off
run of 22:41 UTC on 2026-12-22 the rows of VCR, reverse charge and ``vcmp`` current miss at
11, 4 and 9 of 18 points. Schematic steady runs of the same sizes at typ_85 and 3.0 V, slow_85
and 2.5 V and typ_0 and 3.3 V gave a reverse charge of 0.24 to 0.32 % and a VCR of 0.831 to
0.891, so on the schematic only VCR at slow_85 and 2.5 V missed. Two waveforms of the extracted
steady bench show where the rest goes.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Point
     - Seen on the extracted netlist
     - Consequence
   * - slow_85, 2.5 V, first block
     - The switch gate reaches 1 V about 6 ns after its coil terminal crosses zero. The terminal
       is at -0.29 V at the input peak, and the PMOS pair drops 0.21 V.
     - VCR 0.807. The built-in offset delays the turn-on as much as it hastens the turn-off, so
       a separate turn-on threshold is the next change.
   * - typ_85, 3.0 V, an earlier size set with two output units
     - The comparator output node carries 13.5 fF of wiring and device capacitance and rises at
       about 0.2 V/ns, so the switch opens about 3 ns after the current reverses.
     - Reverse charge near 30 %. More output units made it fast enough at 85 C at the cost of
       ``vcmp`` current.

The ``vcmp`` current of the first block at fast_85 and 3.3 V was 49.3 uA on the schematic and
38.5 uA on the extracted netlist. ``python3 -m ottsize.supply`` ran the steady deck of this
commit at that point on the first block's schematic (the case ``tests/cases/first_block.spice``)
and on its RC-extracted netlist (built and extracted in a worktree of commit c48c774), each with
a 0 V meter in the ``vcmp`` feed of every branch, on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Line at fast_85, 3.3 V
     - Schematic
     - Extracted
   * - bias
     - 6.57 uA
     - 6.47 uA
   * - static comparator current, reference and load mirrors
     - 14.16 uA
     - 14.29 uA
   * - inverters
     - 9.78 uA
     - 6.05 uA
   * - drivers, with the switch gate charge
     - 18.75 uA
     - 11.66 uA
   * - sum of the meters
     - 49.26 uA
     - 38.47 uA
   * - ``ibias_ua`` of the same run
     - 49.27 uA
     - 38.49 uA
   * - ``turn_ons`` of the same run
     - 2
     - 1

The schematic lines are the four that the plan gives for this point (6.6, 14, 9.8 and 18.8 uA),
and ``tests/test_supply.py`` holds them to it. The bias and the static current are the same on
both netlists. The difference lies in the drivers and the inverters, and ``turn_ons`` gives its
cause. On the schematic each switch closes twice in every cycle, and each second turn-on costs
a second gate charge and a second crowbar pulse in the chain. On the extracted netlist the
comparator is slow enough that the gate does not rise again before the half cycle ends, so each
switch closes once. The drivers' 7.1 uA of difference is one gate charge of each 40 um switch
per cycle, since 2 x 40 um x 6.5 fC/um x 13.56 MHz is 7.1 uA with the first review's 6.5 fC per
um of NMOS width. The lower current of the extracted first block was therefore a sign of a
slower comparator, not of a cheaper one.

Rectifier v1
~~~~~~~~~~~~

Rectifier v1 answers findings 9 to 12 with the comparator of the plan. Its sizes were first set
by steady runs on the schematic and then changed after steady runs on the RC-extracted netlist,
which decided. The table holds one line for each size set that
``make study`` ran on the extracted netlist on 2026-12-23, with the layout generator and the
decks of this commit, at the 18 row points of the steady bench without mismatch. Each figure is
the worst of the 18 points, at the point named beside it. The first line is the first block,
built and extracted in a worktree of commit c48c774 and run with the same decks. Twenty-seven
further sets were run on the extracted netlist in an earlier session, partly with an earlier
order of the layout channels, and their run folders were lost with the machine they ran on, so
the table leaves them out.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 12 12 12 8

   * - Set
     - What changed
     - VCR
     - PCE
     - Reverse charge
     - ``vcmp`` current
     - ``turn_ons``
   * - first block
     - Rectifier v0 of commit c48c774, one threshold, no arming and no timer
     - 0.806, slow_85 2.5 V
     - 78.7 %, slow_85 2.5 V
     - 9.08 %, slow_0 3.3 V
     - 38.5 uA, fast_85 3.3 V
     - 1
   * - ``first_v1``
     - the first Rectifier v1 sizes from the schematic runs, with 20 output units, a 2 um turn-on input, a timer PMOS of 4 um length on a 2 x 2 um capacitor and drivers of 8 um PMOS and 4 um NMOS
     - 0.809, slow_85 2.5 V
     - 62.3 %, slow_85 2.5 V
     - 42.1 %, slow_85 2.5 V
     - 39.2 uA, fast_0 3.3 V
     - 1
   * - ``first_v1_timer``
     - first_v1 with a timer PMOS of 2.5 um length on a 1 x 1 um capacitor
     - 0.849, slow_85 2.5 V
     - 75.3 %, slow_0 3.3 V
     - 35.3 %, slow_0 3.3 V
     - 38.0 uA, fast_0 3.3 V
     - 1
   * - ``timer_2u5``
     - first_v1_timer with 30 output units and a 4 um turn-on input
     - 0.866, slow_85 2.5 V
     - 83.3 %, slow_85 2.5 V
     - 2.45 %, slow_85 2.5 V
     - 39.8 uA, fast_85 3.3 V
     - 1
   * - ``timer_1u5``
     - timer_2u5 with a timer PMOS of 1.5 um length
     - 0.866, slow_85 2.5 V
     - 83.3 %, fast_85 2.5 V
     - 1.61 %, slow_85 3.3 V
     - 39.4 uA, fast_0 3.3 V
     - 1
   * - ``committed``
     - timer_2u5 with drivers of 6 um PMOS and 3 um NMOS in place of 8 um and 4 um, the sizes of this commit
     - 0.866, slow_85 2.5 V
     - 83.4 %, slow_85 2.5 V
     - 2.29 %, slow_85 2.5 V
     - 38.6 uA, fast_85 3.3 V
     - 1
   * - ``timer_1u5_small_driver``
     - the committed sizes with the timer of timer_1u5
     - 0.866, slow_85 2.5 V
     - 83.4 %, fast_85 2.5 V
     - 1.53 %, slow_85 3.3 V
     - 38.3 uA, fast_0 3.3 V
     - 1
   * - ``fewer_units``
     - the committed sizes with 24 output units in place of 30
     - 0.865, slow_85 2.5 V
     - 83.1 %, slow_85 2.5 V
     - 10.0 %, slow_0 3.3 V
     - 37.8 uA, fast_0 3.3 V
     - 1
   * - ``low_bias``
     - timer_2u5 with bias resistor segments of 35 um in place of 30 um
     - 0.862, slow_85 2.5 V
     - 82.6 %, slow_85 2.5 V
     - 8.63 %, slow_0 3.3 V
     - 39.2 uA, fast_0 3.3 V
     - 1
   * - ``narrow_switch``
     - timer_2u5 with NMOS switches of 32 um in place of 40 um
     - 0.856, slow_85 2.5 V
     - 82.5 %, slow_85 2.5 V
     - 5.18 %, slow_0 3.3 V
     - 38.7 uA, fast_85 3.3 V
     - 1
   * - ``all_three``
     - the committed sizes with the bias resistor of low_bias and the switches of narrow_switch
     - 0.851, slow_85 2.5 V
     - 81.4 %, slow_85 2.5 V
     - 20.3 %, slow_0 3.3 V
     - 36.6 uA, fast_0 3.3 V
     - 1

The limits are 0.85, 65 %, 5 % and 30 uA, and ``turn_ons`` must be 1. The sets ran with
``python3 -m ottsize.study -j 6`` in one call on 2026-12-23, under names that changed when the
committed sizes moved. The sets file now gives the same sizes under the names of the table. The
first block ran with ``signoff sim signoff/rectifier.toml steady --samples 0`` in its worktree on
the same day. The sets ``timer_2u5``, ``timer_1u5_small_driver`` and ``committed`` also ran every
row of both benches with the mismatch samples. All three met every row but the ``vcmp`` current
and the stretch row of PCE at 1.8 V, which only ``timer_1u5_small_driver`` met, and the
committed one did so in the whole sign-off run.

The ``vcmp`` current of the committed sizes at fast_85 and 3.3 V, measured as for the first
block above on 2026-12-23, is the following. The extracted netlist is the one that the size
study extracted for the set ``committed``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Line at fast_85, 3.3 V
     - Schematic
     - Extracted
   * - bias
     - 1.99 uA
     - 2.08 uA
   * - static comparator current, reference and load mirrors
     - 9.48 uA
     - 9.96 uA
   * - inverters, timer and arm latch
     - 7.96 uA
     - 13.02 uA
   * - drivers, with the switch gate charge
     - 8.07 uA
     - 13.52 uA
   * - sum of the meters
     - 27.49 uA
     - 38.58 uA
   * - ``ibias_ua`` of the same run
     - 27.50 uA
     - 38.59 uA

Each switch closes once per cycle on both netlists at this point. The drivers' line on the
schematic is the gate charge of the first review, 2 x 40 um x 6.5 fC/um x 13.56 MHz or 7.1 uA,
and 1.0 uA of crowbar current. The extracted gate nets gn1 and gn2 carry 66 fF of wiring each,
which adds 2 x 66 fF x 3.3 V x 13.56 MHz or 5.9 uA, against the 5.4 uA measured. The inverters,
the timer and the latch draw 5.1 uA more on the extracted netlist, 2.9 uA of it in the arm
latch. Its set and reset devices are ratioed against its weak PMOS, and the likely cause is that
they fight for longer while the wiring slows the latch nodes, but no run has separated that.

The sizes were set on the extracted netlist, and the schematic of the same sizes misses. On
the schematic, with ``signoff sim signoff/rectifier.toml steady --schematic --samples 0`` on
2026-12-23, the committed sizes closed a switch twice in one cycle at 5 of the 18 row points
(fast_0 at 2.5 V, 3.0 V and 3.3 V, fast_85 and typ_0 at 3.0 V), their operating point failed at
typ_0 and 3.3 V, and VCR lay between 0.76 and 0.84 at the 17 points that ran. The schematic comparator is faster than the extracted
one and these sizes rely on the extracted delays, and no run has yet traced how the second
turn-on comes about there. The set
``timer_1u5_small_driver`` closed a switch twice at 11 of its 17 points that ran, and this is
why its 0.3 uA less current did not make it the committed set.

The first Rectifier v1 sizes failed the reverse charge, VCR and PCE on the extracted netlist.
The timer of ``first_v1_timer`` shortened the minimum on-time, and the reverse charge fell from
42.1 % to 35.3 %, with its worst point moving from slow_85 and 2.5 V to slow_0 and 3.3 V. The
30 output units and the wider turn-on input of ``timer_2u5`` brought it to 2.45 %. Going back
to 24 units (``fewer_units``) raised it to 10.0 % at slow_0 and 3.3 V, so the output units carry
the cold slow corners. The committed set adds to ``timer_2u5`` the smaller drivers, the one cut
below that costs no margin and keeps the 2.5 um timer. In the whole sign-off run it meets every
binding row, the three mismatch rows of the project and the two new rows, except the ``vcmp``
current.

The ``vcmp`` current misses by 8.6 uA, more than a fifth of the 38.6 uA at fast_85 and 3.3 V.
Seven of the sets are cuts from ``timer_2u5`` and its 39.8 uA, and none took off more than
3.2 uA. The smaller drivers took off 1.1 uA, the shorter timer 0.4 uA, and both together
1.4 uA at the cost of the second turn-ons on the schematic above. Each of the other four cuts
failed the reverse charge.

* The drivers' line is the gate charge of the switches and their wiring, 13.0 uA of it by the
  hand figures above. The smaller drivers leave that charge and save only part of their crowbar
  current. Narrower switches (``narrow_switch``) save 1.1 uA, bring VCR at slow_85 and 2.5 V
  from 0.866 to 0.856 against the limit of 0.85, and fail the reverse charge at slow_0 and
  3.3 V with 5.18 %.
* The bias and the static comparator current, 12.0 uA together in the committed set, set how
  fast the comparator output slews and so how late the switch opens at the cold slow corners.
  Six fewer output units (``fewer_units``) saved 0.9 uA beyond the smaller drivers and failed
  the reverse charge at slow_0 and 3.3 V. A larger bias resistor (``low_bias``) saved 0.6 uA and
  failed it there with 8.63 %.
* The drivers, the bias and the switches cut together (``all_three``) reached 36.6 uA, still
  6.6 uA over the limit, with a reverse charge of 20.3 %.
* The inverters, the timer and the arm latch draw 13.0 uA, 5.1 uA more than on the schematic.
  That part depends on how the logic switches rather than on one size, and no set here changed
  the latch.

The current therefore cannot be closed by moving one size against the rows that it trades
with, because each of the sizes that carry most of it is already held by VCR or by the reverse
charge at a different corner. Closing it needs the switch width, the comparator current and the
logic sized together against conduction loss, gate charge, output slew and the minimum
on-time, per corner, which is what steps 1 and 2 of the sizing flow compute. The row stays in
``signoff/pending`` with the figure of the whole run.

Rectifier v1 has a second periodic state, in which it draws 13 to 15 % more ``vcmp`` current.
The copy with gmin alone in the Solver options of the Run-time budget settled in it at six
points at 0 C. Copies whose PMOS switch was drawn in fewer and wider fingers, with every size of
the schematic unchanged, settled in it at slow_0 and 3.3 V with 10 um fingers, and at typ_85
and 3.0 V, slow_0 and 3.3 V and fast_0 and 2.5 V with 7.5 um fingers, where ``ton_lag_ns`` grew
by 6 to 33 %. Which node holds the state was not traced. Since a change of the layout alone
moves the block into it, the switches keep their finger counts. Rectifier v2 changes how the
comparator holds its states and is to be run against the same copies.

Rectifier v2
~~~~~~~~~~~~

Rectifier v2 keeps the switches, the hold devices and the bias of Rectifier v1 and changes the
comparator to rules 3 to 5 of the plan. Its candidates were first run on the schematic alone, with
``python3 -m ottsize.comparator_study -j 5`` on 2026-12-24. The study puts each set's comparator
into the schematic netlist of Rectifier v1 in ``tests/cases/rectifier_v1.spice`` and runs the
steady bench at the 18 row points. The replica sets keep v1's output node and add a replica of the
turn-off input that arms the turn-off. The state sets give the turn-off input its own node ``hx``,
clear the arm latch once ``hx`` has fallen with the switch closed, pull ``out`` high through a PMOS
stack once ``hx`` rises again, and hold each state with a keeper on ``out``.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 12 12 8 10 8

   * - Set
     - Kind
     - VCR
     - PCE
     - qrev
     - ``vcmp`` current
     - ``turn_ons``
     - ``off_current_pct``
     - Runs that did not end
   * - hold_and_replica
     - replica
     - 0.814
     - 63.1 %
     - 43.2 %, slow_85 2.5 V
     - 31.9 uA
     - 1
     - 41.4
     - 0
   * - reachable_threshold
     - replica
     - 0.833
     - 55.5 %
     - 59.7 %, slow_0 3.3 V
     - 28.2 uA
     - 1
     - 0
     - 0
   * - wide_load
     - replica
     - 0.850
     - 77.0 %
     - 27.0 %, slow_0 2.5 V
     - 33.9 uA
     - 1
     - 0
     - 0
   * - narrow_pair
     - replica
     - 0.851
     - 77.4 %
     - 21.5 %, slow_85 2.5 V
     - 33.8 uA
     - 1
     - 0
     - 0
   * - state_long_timer
     - state
     - 0.876
     - 86.1 %
     - 6.11 %, typ_0 2.5 V
     - 30.1 uA
     - 1
     - 23.9
     - 1
   * - state_short_timer
     - state
     - 0.876
     - 86.0 %
     - 6.31 %, typ_0 2.5 V
     - 30.7 uA
     - 1
     - 27.3
     - 0
   * - state_narrow_turn_on
     - state
     - 0.877
     - 86.2 %
     - 3.66 %, slow_0 2.5 V
     - 30.5 uA
     - 1
     - 24.1
     - 0

Each figure is the worst over the set's points, the least VCR and PCE and the largest of the
others. The replica sets close each switch once per cycle, but their reverse charge is 21.5 to
59.7 %. The DC turn-off threshold of v1, 150 to 215 mV below zero, lies below the least voltage
that the terminal reaches at some points, 111 mV below zero at fast_0 and 2.5 V, so the replica
never arms there, and a threshold that the terminal does reach makes the replica trip too late.
The state sets meet VCR, PCE and one conduction at every point on the schematic. The run of
state_long_timer at typ_0 and 3.3 V did not end within the study's 300 s limit. The set
state_narrow_turn_on, with a 2 um turn-on input, a timer of 4 um on a 4 x 4 um capacitor and the
load in 6 fingers of 3.5 um against 8 input units, was the one carried into the views.

The patch ``study/rectifier_v2.patch`` draws that set into the sizes file, the schematic and the
layout generator, and its block is clean in DRC and LVS (``signoff run signoff/rectifier.toml
--only drc,lvs,pex``). Its RC-extracted netlist has 189 devices against 201 for Rectifier v1. The
size sets of ``study/rectifier_v2_sets.toml`` ran on 2026-12-24 with ``python3 -m ottsize.study``
in a worktree that held the patch, and then on their schematics with ``signoff sim
signoff/rectifier.toml steady --schematic --samples 0 --at vdd=2.5,3.0,3.3`` in each set's folder.
The line "first layout" is the same sizes with the pair at the right of its row, run with
``signoff sim signoff/rectifier.toml steady --samples 0 --at vdd=2.5,3.0,3.3`` before the pair was
moved. The limits are 0.85, 65 %, 5 % and 30 uA.

.. list-table::
   :header-rows: 1
   :widths: 20 10 9 9 14 11 8 10 9

   * - Set
     - Netlist
     - VCR
     - PCE
     - qrev
     - ``vcmp`` current
     - ``turn_ons``
     - ``off_current_pct``
     - Runs that did not end
   * - first layout
     - extracted
     - 0.781
     - 33.5 %
     - 75.9 %, slow_0 3.0 V
     - 49.4 uA
     - 1
     - 0
     - 0
   * - v2_pair_left
     - extracted
     - 0.790
     - 47.5 %
     - 65.1 %, slow_0 3.0 V
     - 48.8 uA
     - 1
     - 8.5
     - 0
   * -
     - schematic
     - 0.877
     - 86.2 %
     - 3.68 %, slow_0 2.5 V
     - 30.5 uA
     - 1
     - 24.9
     - 1, slow_0 3.3 V
   * - v2_low_trip
     - extracted
     - 0.808
     - 61.1 %
     - 46.5 %, slow_0 2.5 V
     - 49.5 uA
     - 1
     - 0
     - 0
   * -
     - schematic
     - 0.877
     - 86.2 %
     - 3.53 %, slow_0 2.5 V
     - 31.3 uA
     - 1
     - 84.2
     - 1, fast_85 3.3 V
   * - v2_low_trip_deeper
     - extracted
     - 0.828
     - 70.1 %
     - 31.1 %, slow_85 2.5 V
     - 45.3 uA
     - 1
     - 7.0
     - 0
   * -
     - schematic
     - 0.874
     - 85.0 %
     - 11.2 %, fast_85 2.5 V
     - 32.0 uA
     - 1
     - 79.0
     - 1, fast_0 3.3 V
   * - v2_low_trip_more_load
     - extracted
     - 0.819
     - 44.3 %
     - 53.4 %, fast_85 2.5 V
     - 48.9 uA
     - 1
     - 2.4
     - 0
   * -
     - schematic
     - 0.856
     - 81.9 %
     - 14.7 %, typ_85 2.5 V
     - 37.8 uA
     - 1
     - 84.0
     - 2, fast_0 3.0 V and typ_0 3.3 V
   * - v2_low_trip_four
     - extracted
     - 0.813
     - 44.0 %
     - 61.0 %, typ_85 2.5 V
     - 41.8 uA
     - 1
     - 15.4
     - 0
   * - v2_lower_trip_four
     - extracted
     - 0.817
     - 63.7 %
     - 41.8 %, typ_0 2.5 V
     - 41.8 uA
     - 1
     - 0
     - 0
   * - v2_wide_pair_four
     - extracted
     - 0.827
     - 39.8 %
     - 66.4 %, slow_0 2.5 V
     - 43.2 uA
     - 1
     - 0.2
     - 0
   * - v2_low_trip_five
     - extracted
     - 0.805
     - 62.2 %
     - 39.6 %, slow_85 2.5 V
     - 49.8 uA
     - 1
     - 1.2
     - 0
   * - v2_short
     - extracted
     - 0.832
     - 71.3 %
     - 28.7 %, slow_85 2.5 V
     - 51.2 uA
     - 1
     - 0
     - 0
   * - v2_short_deeper
     - extracted
     - 0.846
     - 76.4 %
     - 20.0 %, slow_85 2.5 V
     - 49.5 uA
     - 1
     - 2.2
     - 0
   * -
     - schematic
     - 0.876
     - 85.8 %
     - 4.56 %, typ_0 2.5 V
     - 34.2 uA
     - 1
     - 40.5
     - 1, typ_0 3.3 V
   * - v2_scaled_load
     - extracted
     - 0.805
     - 61.3 %
     - 40.5 %, slow_0 2.5 V
     - 55.9 uA
     - 1
     - 5.3
     - 0
   * - v2_short_scaled
     - extracted
     - 0.829
     - 70.9 %
     - 26.8 %, slow_85 2.5 V
     - 57.7 uA
     - 1
     - 0.5
     - 0
   * - v2_ordered_short_deeper
     - extracted
     - 0.857
     - 79.9 %
     - 13.4 %, slow_85 2.5 V
     - 46.6 uA
     - 1
     - 13.5
     - 0
   * -
     - schematic
     - 0.876
     - 85.8 %
     - 4.56 %, typ_0 2.5 V
     - 34.2 uA
     - 1
     - 40.5
     - 1, typ_0 3.3 V
   * - v2_four_rows_short_deeper
     - extracted
     - 0.849
     - 77.2 %
     - 18.9 %, slow_85 2.5 V
     - 49.0 uA
     - 1
     - 14.5
     - 0
   * - v2_ordered_lower_trip
     - extracted
     - 0.859
     - 80.4 %
     - 15.2 %, typ_0 2.5 V
     - 47.4 uA
     - 1
     - 31.7
     - 0
   * - v2_ordered_five
     - extracted
     - 0.843
     - 74.3 %
     - 28.0 %, typ_0 2.5 V
     - 46.3 uA
     - 1
     - 18.9
     - 0
   * - v2_ordered_driver
     - extracted
     - 0.857
     - 79.8 %
     - 13.0 %, slow_85 2.5 V
     - 47.6 uA
     - 1
     - 14.2
     - 0
   * - v2_ordered_release
     - extracted
     - 0.860
     - 81.0 %
     - 10.0 %, slow_85 2.5 V
     - 47.2 uA
     - 1
     - 25.8
     - 0
   * -
     - schematic
     - 0.875
     - 85.7 %
     - 4.45 %, typ_0 2.5 V
     - 35.4 uA
     - 1
     - 42.0
     - 3, fast_0 2.5 and 3.0 V and slow_0 3.3 V
   * - v2_ordered_first_inverter
     - extracted
     - 0.857
     - 80.1 %
     - 12.5 %, slow_85 2.5 V
     - 46.9 uA
     - 1
     - 17.9
     - 0
   * - v2_ordered_release_wide
     - extracted
     - 0.861
     - 81.1 %
     - 9.76 %, typ_0 2.5 V
     - 48.8 uA
     - 1
     - 16.7
     - 0
   * - v2_ordered_faster_chain
     - extracted
     - 0.859
     - 51.3 %
     - 52.2 %, fast_0 2.5 V
     - 48.4 uA
     - 2, fast_0 2.5 V
     - 12.8
     - 0
   * - v2_ordered_release_trip
     - extracted
     - 0.862
     - 79.1 %
     - 21.3 %, slow_0 2.5 V
     - 47.8 uA
     - 1
     - 27.0
     - 0
   * - v2_ordered_release_inverter
     - extracted
     - 0.860
     - 81.0 %
     - 9.50 %, slow_85 2.5 V
     - 47.5 uA
     - 1
     - 11.0
     - 0
   * -
     - schematic
     - 0.876
     - 85.7 %
     - 3.10 %, typ_0 2.5 V
     - 35.2 uA
     - 1
     - 42.4
     - 1, typ_0 3.3 V
   * - v2_ordered_release_three
     - extracted
     - 0.861
     - 81.2 %
     - 8.45 %, slow_85 2.5 V
     - 48.0 uA
     - 1
     - 11.1
     - 0
   * - v2_ordered_more_load
     - extracted
     - 0.843
     - 75.2 %
     - 25.9 %, fast_85 2.5 V
     - 50.3 uA
     - 1
     - 48.6
     - 0

A run that did not end stopped with "timestep too small" and gave no figures, and its point is left
out of the worst figures of its line. The run of v2_pair_left at slow_0 and 3.3 V failed its
operating point, stalled in ngspice's transient fallback and wrote 1.3 GB of model warnings
before it was stopped by hand after about 8 minutes. Every schematic line has one or two runs
that stopped, most of them with "timestep too small" at the bench's drive node ``p1``, so the v2
comparator does not yet give a bench that finishes. The sets without a schematic line were not
run on the schematic, since their extracted lines were already far from the limits.

No set meets the reverse charge on the extracted netlist, and the first two miss it at 17 of 18
points. The best, v2_short_deeper, misses it at 11 points, from 5.98 % at typ_0 and 2.5 V to
19.96 % at slow_85 and 2.5 V, and meets it at the other five fast points and at typ_0 with 3.0 and 3.3 V. A steady run of the first layout at typ_85 and 3.0 V with the comparator's nodes written
out shows why. During conduction ``hx`` follows the terminal down to about -0.2 V. Once the input
current falls below the load, the load alone charges ``hx`` back up to the trip point of its
inverter, about 1.5 V of swing. ``hx`` passes 0 V at 59.4 ns, the current reverses at 61.3 ns,
``hx`` reaches the trip point at about 65 ns, and the gate falls at 67.2 ns with 4.1 mA
flowing back. The extracted ``hx`` carries 47.9 fF of wiring with the pair at the right and
40.8 fF with it at the left, against 22 fF on v1's ``out``, and most of it couples to ``vss``,
``vcmp`` and ``nr``. Shorter mirror and pair devices with half the width, which take drain off ``hx``, brought the
worst reverse charge from 46.5 to 28.7 %, and one more step of the threshold to 20.0 %. A lower
trip point or a threshold further below zero brings the extracted opening earlier, but the same sizes open near the peak of the current on the schematic
(``off_current_pct`` 79 to 84), and 4 or 5 input units put the threshold where some points never
arm. The ``vcmp`` current of the extracted sets is 41.8 to 57.7 uA, more than Rectifier v1's
38.6 uA. A run of ``python3 -m ottsize.supply`` on the extracted netlist of v2_short_deeper at
fast_85 and 3.3 V, with the branch names of the v2 PMOS added to its table in the worktree, split
its 49.5 uA into 2.1 uA of bias, 11.9 uA of static comparator current, 22.2 uA of inverters and
logic and 13.3 uA of drivers. Against Rectifier v1 the logic line grew by 9.2 uA. The arm latch
draws 7.4 uA of it, the second inverter 4.1 uA, the ``hx`` inverter 3.2 uA, the turn-off stack
2.1 uA and the keeper 1.4 uA. These are the gates that the slow ``hx`` and the latch that it
clears drive, which points at inverters held near their trip points, but no run has traced it.

The v2 comparator as drawn meets rule 4 only in part. It has no enable on ``hx``, but its arm
enable XMN9 still has its gate at ``vss`` while disarmed and its source on ``ax``, which follows
the turn-on input below ``vss``. Every run above counted one turn-on per cycle, including the
schematic runs that opened near the peak of the current.

The last four sets run on changed floorplans of the comparator, which the schematic does not see,
so the schematic line of v2_ordered_short_deeper is that of v2_short_deeper. The patch
``study/rectifier_v2_rows.patch`` orders both device rows so that the tracks of ``hx``, ``out``
and the latch are short. The order was found by swapping devices in the generator's channel
plan to shorten the track lengths weighted towards ``hx``, ``hxb`` and ``out``, which fell from
366 to 282 um. On the extracted netlist at typ_85 and 3.0 V it took the wiring of ``out`` from
16.3 to 11.6 fF, of ``arm`` from 22.5 to 17.6 fF and of ``hx`` from 29.9 to 27.1 fF, and the
worst reverse charge from 20.0 to 13.4 %. VCR then meets its row at every point, and the reverse
charge misses it at 9 points, at slow_85 with 10.7 to 13.4 %, at typ_85 with 5.3 to 6.1 %, at
slow_0 with 2.5 and 3.3 V and at fast_0 with 2.5 V. The patch ``study/rectifier_v2_load_row.patch``
moves the load, the reference and the PMOS of the ``hx`` inverter into a row of their own above
the pair. It cut the wiring of ``hx`` to 22.8 fF but raised that of ``hxb`` from 13.8 to 27.6 fF,
which now climbs two channels, and the reverse charge rose to 18.9 %, so it stays out. A lower
trip point or one more step of the threshold on the ordered rows moved the worst point to typ_0
and 2.5 V and made it worse.

On the ordered rows the turn-off path after ``hx`` was then made faster. A turn-off stack of 2 um
devices in place of 1 um took the worst reverse charge from 13.4 to 10.0 %, and a 2 um NMOS in
the first inverter on top of it to 9.50 %. That set, v2_ordered_release_inverter, meets VCR, PCE,
the ripple and one conduction on its extracted netlist at every point. It misses the reverse
charge only at slow_85, with 8.11 to 9.50 %, the ``vcmp`` current at 16 points, and the drive row
at fast_0 and 2.5 V, where the amplitude loop left the input peak 5.5 % off target. On its schematic it
meets VCR, PCE, the reverse charge and one conduction at the 17 points that ran, draws 35.2 uA,
and its run at typ_0 and 3.3 V stopped. The 5 um NMOS driver added to these
(v2_ordered_faster_chain) closed a switch twice in a cycle at fast_0 and 2.5 V on the extracted
netlist, with a reverse charge of 52.2 %, the first double turn-on of any v2 set. A turn-off
stack of 3 um devices (v2_ordered_release_three) took the worst point to 8.45 % and left the
input peak off target at two points, the worst 5.8 % at typ_0 and 2.5 V. More load current at
nearly the same threshold (v2_ordered_more_load) made the reverse charge worse at the fast
corners.

The size changes therefore trade an early opening on the schematic against a late one on the
extracted netlist, and the floorplan and the faster turn-off path have so far taken the worst reverse charge from
20.0 to 8.45 %. The ``vcmp`` current stays about 9 uA above Rectifier v1 and 18 uA above the limit. The next attempt has to change the circuit at ``hx``, its swing or its capacitance, so
that the turn-off delay is small on both netlists. Its logic has to be sized for the current as well. Until
then Rectifier v1 stays the block, and the v2 comparator is kept as the patch with its size sets.

Sizing faults
~~~~~~~~~~~~~

The two sizing faults of the plan are patches of the sizes file in ``tests/faults/``. The tail
patch sets ``mirror_units`` from 30 to 3, so the output mirror of each comparator, its tail,
carries a tenth of its current, and the turn-off threshold's current-density ratio falls from 15
to 1.5 with it. The switch patch sets the width of ``switch_n`` from 40 to 10 um with its eight
fingers kept. Step 1 predicted both copies at every row point (Sizing step 1, made by
``make hand`` on 2026-12-23), and both copies ran once on the steady bench at all 18 row points
on their RC-extracted netlists with ``signoff sim signoff/rectifier.toml steady --samples 0`` in
worktrees of commit 0f4f082 on 2026-12-23. The table sets each copy's step 1 figures beside the
simulated ones at the point that step 1 names the worst.

.. list-table::
   :header-rows: 1
   :widths: 22 18 12 12 12 12 12

   * - Copy and point
     - Source
     - VCR
     - PCE
     - qrev
     - ``vcmp`` current
     - input peak off target
   * - switch W quartered, fast_85 and 2.5 V, the worst PCE and VCR of step 1
     - step 1
     - 0.722
     - 63.0 %
     - 19.5 %
     - 32.7 uA
     - held at target
   * -
     - steady run
     - 0.789
     - 76.3 %
     - 3.69 %
     - 26.9 uA
     - 0.06 %
   * - tail at one tenth, slow_0 and 3.3 V, the worst first-order reverse charge of step 1
     - step 1
     - no operating point
     - no operating point
     - 684 % at first order
     - no operating point
     - no operating point
   * -
     - steady run
     - 0.645
     - 18.7 %
     - 69.1 %
     - 50.4 uA
     - 32.5 %

Step 1 puts the quartered switch below both rows that its entries judge, PCE by 2 points and
VCR by 0.13. The steady runs put its PCE at 71.1 % or more at all 18 points, least at slow_85
and 2.5 V, and its VCR at 0.748 to 0.843, so only the VCR entry can catch it, as the first
review found. Step 1 overstates the conduction loss of the narrow switch because it carries its
late opening into a reverse charge five times the simulated one at this point, and it finds no
operating point at six of the 18 points, among them slow_85 and 2.5 V where the runs are worst.

Step 1 finds no single-cycle operating point for the tail copy at any point. Its comparator
output then rises at a tenth of the slew, so the switch opens 7 to 17 ns after the current has
reversed, and half the slope times that time squared is one to seven times the forward charge.
The steady runs agree that the copy no longer works. Its amplitude loop left the input peak 19
to 67 % off target at every point, the reverse charge reached 55 to 3434 % at 17 points, and the
run at slow_0 and 3.0 V stopped with "timestep too small" in its first probe.

The faults check of ``signoff run signoff/rectifier.toml --only faults`` on 2026-12-23 caught
``switch_width_vcr`` with a VCR of 0.748 at slow_85 and 2.5 V. It did not catch
``switch_width_pce``, and it did not catch ``tail_current``, because signoff counts a run that
gives no value as no catch. Both misses stand in ``signoff/pending`` with these figures, and
neither the design nor the patches were changed to make them land.

The steady deck of commit 4d1b572 bounds the probe's corrections to the start point, so that a
block that returns more charge through ``vrec`` than it passes no longer asks the link for a
negative input resistance. The faults check of the clean-clone run of commit 1cb19f9 then ran
every point of all three copies to the deck's last line and caught ``tail_current`` at all 18
points, with a reverse charge of 61 to 80 %, a PCE of 10.4 to 22.9 % and the input peak 3.2 to
24.6 % off target. The faults check of the clean-clone run of commit c263dae on 2026-12-24
caught it in the same way, with a reverse charge of 61.3 to 79.8 %. In both runs the quartered
switch kept PCE at 71.6 % or more, least at slow_85 and 2.5 V, where VCR is 0.754 and 0.755, so
``switch_width_pce`` stays in ``signoff/pending``. The Run-time budget gives both copies on both
benches at every row point.

Turn-off stage with a small swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rule 5 asks for a turn-off stage whose swinging node is small and held near the trip point of the
next stage. A first such stage is the ``stage`` topology of ``ottsize.comparator_study``. Its input
XMN2 drives the source ``m`` of the cascode XMN40, whose drain ``hx`` carries the load XMP2 and the
follower XMN41. The follower draws at most ``clamp`` mirror units from ``vcmp`` through XMP40, so
the input current above the trip current is capped at that multiple and the rest collapses ``hx``.
The next inverter is starved to ``starve`` units through XMP41, and the boost PMOS XMP44 unstarves
it while the comparator is armed, so that ``hxb`` rises fast at the start of a conduction and falls
on a low trip at its end. The disarmed turn-on input is held off by XMN42, which clamps ``ax`` to
``vss``, in place of the gate of XMN9 at ``vss``. None of these sets is drawn, so each ran on the
schematic alone, and each also ran with lumped wiring capacitors on its inner nodes, the switch
gate and the two references as a stand-in for a layout. That copy is not an extracted netlist.

The three sets are ``stage_starved``, ``stage_boosted`` and ``stage_wide_cascode`` of the
comparator sets file, run with
``python3 -m ottsize.comparator_study stage_starved stage_boosted stage_wide_cascode
stage_starved_wired stage_boosted_wired stage_wide_cascode_wired -j 8`` on 2026-12-24. The table
gives the worst figure of each over the 18 row points and where it lies. Runs that the solver held
past the 300 s limit are left out and counted.

.. list-table::
   :header-rows: 1

   * - Set
     - VCR
     - PCE %
     - Reverse charge %
     - vcmp uA
     - turn_ons
     - Runs stopped
   * - stage_starved
     - 0.876 at slow_85 2.5
     - 86.5 at slow_85 2.5
     - 5.24 at slow_0 2.5
     - 26.3 at fast_0 3.3
     - 1
     - none
   * - stage_boosted
     - 0.867 at slow_85 2.5
     - 55.8 at fast_0 3.0
     - 68.5 at fast_0 3.0
     - 33.5 at fast_0 3.3
     - 2 at fast_0 3.0
     - typ_0 2.5, fast_0 2.5
   * - stage_wide_cascode
     - 0.872 at slow_85 2.5
     - 39.2 at typ_0 3.3
     - 93.3 at typ_0 3.3
     - 29.1 at fast_0 3.3
     - 2 at typ_0 3.3
     - slow_0 3.0
   * - stage_starved_wired
     - 0.832 at slow_85 2.5
     - 73.4 at typ_85 2.5
     - 32.2 at typ_85 2.5
     - 32.7 at fast_85 3.3
     - 1
     - typ_0 2.5
   * - stage_boosted_wired
     - 0.836 at slow_85 2.5
     - 71.0 at slow_85 2.5
     - 37.2 at slow_85 3.3
     - 37.0 at fast_85 3.3
     - 1
     - typ_0 3.3
   * - stage_wide_cascode_wired
     - 0.852 at slow_85 2.5
     - 77.7 at slow_85 2.5
     - 22.8 at slow_85 2.5
     - 36.3 at fast_0 3.3
     - 1
     - none

``stage_starved`` comes closest on the schematic and misses only the reverse charge, by 0.24 at
slow_0 and 2.5 V, while it opens with up to 83 % of the peak current still flowing. Each wiring copy
misses the reverse charge by far and the ``vcmp`` current. Before these runs, steady runs of about
twenty variants at four to six row points, made with a script outside the repository, showed the
following.

* With the cascode's gate on ``nh``, the node ``m`` still swings about 0.6 V, from about 0.7 V at
  rest to about -0.1 V in a deep conduction. At the end of a conduction the load recharges ``m``
  through the cascode, and with 20 fF on ``m`` this took about 3.6 ns at slow_85 and 2.5 V.
* With the cascode's gate on ``nr``, ``m`` stays near 0 V, but the input falls out of saturation and
  the input current never exceeds the load, so the timer opened every switch.
* A starved inverter rests without current at both ends, but its output rises on a few microamperes.
  With 8 to 10 fF on ``hxb`` it did not reach the arm clear within the conduction at slow_85 and
  2.5 V, and the timer opened the switch, with 45 to 83 % reverse charge.
* The boost PMOS made the arming fast, but the starved trip stayed about 0.4 V above the clamp level
  of ``hx``, so the end of the conduction still waited for the load to lift ``hx`` through that swing.
* The wiring copies missed the reverse charge at slow_85 and 2.5 V in every set tried, and their
  turn-on lag grew from about -0.3 ns to about 1.5 ns at slow_85 and fast_85, with the capacitance
  on ``out``, ``o1``, ``o2`` and the gate.

The stage's delay follows C x dV / I. The deck ``tests/cases/turn_off_stage.sp`` drives the stage of
``stage_starved`` alone with 100 fF on ``hx``, and ``python3 -m ottsize.turn_off`` compares its delay
with the capacitance times the swing from the clamp level to the trip over the load current. At
typ_85 and 2.5 V the deck measured 9.20 ns against 9.18 ns by hand, from 0.456 V to 0.843 V on
4.22 uA. ``tests/test_turn_off.py`` holds this and fails when the hand figure is given half the
current.

No set of these three meets the reverse charge on the wiring copy. The next section draws a later
set of the stage and runs it on its extracted netlist.

Drawn turn-off stage
~~~~~~~~~~~~~~~~~~~~

The stage was drawn with a tracking trip. The follower XMN41 is 2 x 1 um with its gate on ``nh``,
so that during a conduction it holds ``hx`` near ``nr``, and the hx inverter's NMOS XMN26 is 1 x 0.5
um, of the same W/L as the diode XMN1, against one starved unit, so that it trips near that level.
The cascode is 1 x 1 um, the boost 2 um, and the follower's source is capped at 12 units. The first
inverter's PMOS XMP3 is 1 um and the release stack XMP12 and XMP13 is of 2 um devices, since with the
widths of Rectifier v1 the lumped wiring moved the turn-on lag by about 1.5 ns. The comparator sets
``stage_tracking_v1_logic`` (16 load units against 4 inputs, logic of Rectifier v1),
``stage_tracking`` (20 against 5) and ``stage_tracking_four`` (16 against 4) hold these sizes. The
patch ``study/rectifier_stage.patch`` draws the stage on the views of the state-armed comparator,
with the sizes keys ``cascode``, ``follower``, ``clamp_units``, ``starve_units``, ``boost`` and
``ax_clamp``, and ``study/rectifier_stage_rows.patch`` moves the devices on ``hx`` and ``hxb`` side
by side to the left of both rows. ``signoff run signoff/rectifier.toml --only drc,lvs`` passed in the
copy of each drawn set.

On the schematic the sets ran with ``python3 -m ottsize.comparator_study stage_tracking
stage_tracking_v1_logic stage_tracking_wired stage_tracking_v1_logic_wired -j 5`` and ``python3 -m
ottsize.comparator_study stage_tracking_four stage_tracking_four_extracted_wiring
stage_tracking_four_logic_wiring -j 5`` on 2026-12-24. The copy ``_wired`` has the lumped wiring of
the earlier sets. The copy ``_extracted_wiring`` lumps on each comparator net the wiring that
``python3 -m ottsize.wiring`` gives for the extracted netlist of ``stage_tracking_rows_four`` below,
and ``_logic_wiring`` is that copy without the wiring of ``m``, ``hx``, ``hxb``, ``k`` and ``s``.

.. list-table::
   :header-rows: 1

   * - Set
     - VCR
     - PCE %
     - Reverse charge %
     - vcmp uA
     - Opening current %
     - Runs stopped
   * - stage_tracking_v1_logic
     - 0.876 at slow_85 2.5
     - 86.1 at slow_85 2.5
     - 5.53 at slow_0 3.0
     - 30.2 at fast_0 3.3
     - 83.3 at fast_0 3.3
     - typ_0 2.5
   * - stage_tracking
     - 0.875 at slow_85 2.5
     - 85.7 at slow_85 2.5
     - 7.97 at slow_0 2.5
     - 31.2 at fast_0 3.3
     - 85.3 at fast_0 3.3
     - typ_0 3.0, slow_0 3.3, fast_0 2.5
   * - stage_tracking_four
     - 0.875 at slow_85 2.5
     - 85.8 at slow_85 2.5
     - 8.08 at slow_0 2.5
     - 31.5 at fast_0 3.3
     - 85.8 at fast_0 3.3
     - typ_0 2.5, fast_0 2.5
   * - stage_tracking_v1_logic_wired
     - 0.866 at slow_85 2.5
     - 82.9 at slow_85 2.5
     - 11.7 at fast_85 2.5
     - 38.8 at fast_0 3.3
     - 50.4 at fast_0 3.3
     - none
   * - stage_tracking_wired
     - 0.872 at slow_85 2.5
     - 82.9 at fast_85 2.5
     - 12.8 at fast_85 2.5
     - 40.5 at fast_85 3.3
     - 58.4 at fast_0 3.3
     - typ_0 3.3
   * - stage_tracking_four_extracted_wiring
     - 0.843 at slow_85 2.5
     - 68.5 at fast_85 2.5
     - 37.1 at fast_85 2.5
     - 49.1 at fast_85 3.3
     - 0.5 at fast_85 3.3
     - typ_0 3.3
   * - stage_tracking_four_logic_wiring
     - 0.867 at slow_85 2.5
     - 82.1 at slow_85 2.5
     - 6.94 at slow_85 2.5
     - 46.2 at fast_0 3.3
     - 0
     - typ_0 2.5, fast_0 2.5

Every set closes each switch once per cycle at every point that finished. In each stopped run the
window's transient found no operating point after the probe had run, and the steady bench's loops
over the terminal's rises then never ended. Those loops are now bounded (Run-time budget, section
Blocks that do not rectify), and the same ten runs end in 5 to 15 s with the failure, so no figure
of theirs is in the table. Copies of the deck with ``cshunt=1e-16`` or ``gmin=1e-12``, run by hand,
found the operating point in four and two of eight such runs, so neither option alone serves, and
the bench keeps its options.

The drawn sets ran on their extracted netlists with ``python3 -m ottsize.study --sets
study/rectifier_stage_sets.toml -j 3`` on 2026-12-24, at the 18 points of the steady bench.

.. list-table::
   :header-rows: 1

   * - Set
     - VCR
     - PCE %
     - Reverse charge %
     - vcmp uA
     - one_conduction
   * - stage_tracking_drawn
     - 0.829 at slow_85 2.5
     - 68.7 at slow_85 2.5
     - 34.8 at slow_85 3.0
     - 51.1 at fast_85 3.3
     - 1
   * - stage_tracking_rows
     - 0.838 at slow_85 2.5
     - 71.9 at slow_85 2.5
     - 31.2 at slow_0 3.0
     - 50.9 at fast_0 3.3
     - 1
   * - stage_tracking_rows_four
     - 0.836 at slow_85 2.5
     - 71.1 at slow_85 2.5
     - 32.5 at slow_0 2.5
     - 49.0 at fast_0 3.3
     - 1

The wiring of each comparator net of XC1, from ``python3 -m ottsize.wiring`` on the extracted netlist
of each set at slow_85 and 2.5 V, is in fF. The row of Rectifier v1 comes from the same command on
the extracted netlist of commit 78d4949, where its comparator has no ``m``, ``hxb`` or ``k``. The
drivers still sit in the comparator, so the gate wiring did not fall below the 66 fF of Rectifier
v1.

.. list-table::
   :header-rows: 1

   * - Set
     - m
     - hx
     - hxb
     - k
     - out
     - o1
     - o2
     - gate
     - arm
     - armb
     - nr
     - nh
   * - Rectifier v1
     - none
     - 9.6
     - none
     - none
     - 22.3
     - 8.5
     - 13.4
     - 66.1
     - 13.1
     - 5.9
     - 40.0
     - 27.9
   * - stage_tracking_drawn
     - 17.2
     - 28.4
     - 17.7
     - 16.8
     - 19.4
     - 19.8
     - 20.7
     - 73.0
     - 22.9
     - 16.5
     - 59.8
     - 51.3
   * - stage_tracking_rows
     - 17.2
     - 20.0
     - 12.7
     - 15.5
     - 21.4
     - 17.3
     - 18.6
     - 73.0
     - 23.2
     - 17.6
     - 59.9
     - 49.8
   * - stage_tracking_rows_four
     - 8.8
     - 19.3
     - 12.6
     - 15.4
     - 21.3
     - 17.3
     - 18.5
     - 71.4
     - 23.1
     - 17.6
     - 41.8
     - 46.7

The lumped copy ``stage_tracking_four_extracted_wiring`` is the second simulation of the extracted
runs of ``stage_tracking_rows_four``. Its ``vcmp`` current lies within 2.5 uA of the extracted
figure at 16 of its 17 finished points and 6.2 uA below it at fast_0 and 3.3 V. Its reverse charge
lies in the same range, 1.6 to 37.1 % against 1.1 to 32.5 %, but differs by up to a factor of three
at single points, so it ranks causes and does not stand in for the extracted netlist. Without
the wiring of the stage's own nets the reverse charge falls to 2.2 to 6.9 %, so the wiring of ``m``,
``hx``, ``hxb`` and ``k`` makes most of the difference between the netlists, and the wiring of the
logic and the gate alone still leaves 6.6 to 6.9 % at slow_85.

``python3 -m ottsize.delay`` splits the turn-off path of XC1 in one steady run. Each part runs from
the edge before it, from the terminal's rise through 0 V to ``hx`` leaving its least value by 0.1 V,
to ``hxb`` falling through half of ``vcmp``, to ``o2`` rising through it and to the gate falling
through it. The swing of ``hx`` runs from its least value to its value when ``hxb`` passes half of
``vcmp``. It ran on the netlist of ``stage_tracking_four`` that the comparator study wrote and on
the extracted netlist of ``stage_tracking_rows_four``.

.. list-table::
   :header-rows: 1

   * - Point and netlist
     - Input stage ns
     - Gain stage ns
     - Logic ns
     - Driver ns
     - Gate after zero ns
     - hx swing V
     - Reverse charge %
   * - slow_85 2.5, schematic
     - -2.85
     - 2.30
     - 0.64
     - 0.34
     - 0.44
     - 0.65
     - 3.23
   * - slow_85 2.5, extracted
     - -2.83
     - 5.15
     - 1.91
     - 0.63
     - 4.87
     - 0.84
     - 31.3
   * - fast_85 3.3, schematic
     - -2.07
     - 1.03
     - 0.29
     - 0.20
     - -0.55
     - 0.37
     - 1.36
   * - fast_85 3.3, extracted
     - -1.66
     - 3.58
     - 0.83
     - 0.35
     - 3.09
     - 0.84
     - 20.8

The two netlists open 4.4 ns apart at slow_85 and 2.5 V and 3.6 ns apart at fast_85 and 3.3 V,
against the 1 ns of rule 5. The gain stage takes most of it. ``hx`` does not stay within a few hundred
millivolts of the trip. It rises 0.37 to 0.65 V on the schematic and 0.84 V on the extracted netlist
from its least value before ``hxb`` has fallen half way, on the load current less the input current,
through 19 fF of wiring and the gates of the hx inverter. ``hxb`` then falls on the difference between XMN26's current and one starved unit through
13 fF of wiring. The split's measures are checked on ``tests/cases/delay_edges.sp``, whose edges
were set by hand, in ``tests/test_delay.py``.

``python3 -m ottsize.supply`` gives the ``vcmp`` current of the same runs in the plan's six lines, in
uA. ``gain stage rest`` holds the starved unit and the boost, and ``input above the trip`` the
follower's source.

.. list-table::
   :header-rows: 1

   * - Line
     - slow_85 2.5, schematic
     - slow_85 2.5, extracted
     - fast_85 3.3, schematic
     - fast_85 3.3, extracted
   * - bias
     - 1.37
     - 1.34
     - 2.10
     - 2.06
   * - static comparator
     - 3.77
     - 4.74
     - 4.89
     - 6.08
   * - input above the trip
     - 0.26
     - 1.18
     - 0.00
     - 0.31
   * - gain stage rest
     - 0.75
     - 1.63
     - 3.02
     - 4.23
   * - inverters and logic
     - 5.89
     - 12.83
     - 11.25
     - 21.81
   * - drivers and gate charge
     - 5.19
     - 8.27
     - 8.60
     - 12.93
   * - sum
     - 17.25
     - 29.99
     - 29.86
     - 47.42

On the extracted netlist the logic line nearly doubles, with 9.0 uA in the arm latch and 5.0 uA in the
second inverter at fast_85 and 3.3 V, and the drivers' line grows with the 71 fF of gate wiring. The
boost draws 4.1 uA there, which flows while ``hx`` falls through the trip of its inverter at the
start of each conduction.

Steady runs of about fifty variants at four to six row points, most with lumped wiring and the last
with the extracted wiring of the first two floorplans, were made with a script outside the
repository. They chose the sizes above and did not close the gap. With the extracted wiring, an NMOS
of 1 um from ``hxb`` to ``vss`` gated by ``out``, as positive feedback on the edge, raised the reverse
charge by 0.8 to 11 points. A PMOS from ``vcmp`` to ``hx`` gated by ``hxb``, as positive feedback
on ``hx``, raised it by up to 21 points at 0.5 x 1 um and reached 81.7 % at slow_85 and 2.5 V at
1 x 0.45 um. A deeper threshold of 26 load units against 5 inputs moved it by -12 to
+12 points, and 32 units left ``hx`` above 1.0 V at slow_85 and 2.5 V, so that the timer opened the
switch. A hx inverter four times as strong, against four starved units, moved it by -9 to +6
points. Three times the load, input, follower source and starved units, with the 1 x 1 um cascode,
left ``hx`` no lower than 0.98 V at typ_85 and 3.0 V, because the cascode limits the current that
pulls ``hx`` down, and the timer opened the switch. With the cascode at 3 x 1 um and the follower at
6 x 1 um as well, the reverse charge fell to 2.1 % at typ_85 and 3.0 V and 6.2 % at slow_85 and
2.5 V, but stayed at 14.7 % at fast_85 and 3.3 V and 24.9 % at typ_0 and 2.5 V, with 35 to 56 uA
from ``vcmp``. At typ_0 and 2.5 V nearly all of that reverse charge came in every third half cycle,
where a switch stayed closed for about 6 ns with its terminal above ``vss`` and up to 4.6 mA flowing
back, while the other half cycles lost about 0.5 mA for under 1 ns. That pattern points at a
conduction that the comparator did not arm, rather than at the delay of an armed one.

Three drawn size sets of the stage leave the two netlists more than 1 ns apart, so the fallback of
rule 5, the adaptive turn-off correction, would be built next. It is not built, and on this stage it
could not close the gap alone. On the extracted netlist at slow_85 and
2.5 V the gate falls 7.7 ns after ``hx`` leaves its least value, so a threshold that opens the switch
at the zero crossing must be passed 7.7 ns before it. A copy of the split's deck, run by hand with
two more measures, put the terminal there at -0.201 V, its least value in that conduction. Such a
threshold lies below the -111 mV that the terminal reaches at fast_0 and 2.5 V, which finding 18
forbids. The delay itself must therefore fall first. With only the extracted wiring of the logic,
the references and the gate lumped on the schematic, the stage still leaves 6.9 % at slow_85 and
2.5 V, so a tighter floorplan of ``m``, ``hx``, ``hxb`` and ``k`` is needed and is not enough alone.
Rectifier v1 stays the block.
