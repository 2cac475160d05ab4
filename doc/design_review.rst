Design review
=============

The plan was reviewed once before any design work, and a second reading of the plan and the
specification added two cases. This table keeps each finding with the case that failed, its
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
     - Sizing step 1 and its two sizing faults, a later issue; listed in ``signoff/pending``
       under ``plan:faults``.
   * - 2
     - 118 steady, 18 startup and 6 model runs at the first bench lengths do not fit 60 minutes
       of CI on two cores.
     - high
     - The benches start each run in the steady state of the link equations, with coil
       currents, C1 voltage and VREC set in the operating point, and two probes of three cycles
       set the start point and the drive from what the block does. KLU solves both decks. The
       step study chose the largest step whose reverse charge lies within 5 % of the finest.
     - ``doc/budget.md``, from the timed runs named there.
   * - 3
     - A comparator on a few microamperes needs about 2.5 ns against a reverse-charge budget
       of about 1.2 ns.
     - high
     - ``rect_cmp`` carries a built-in turn-off offset. Its output mirror is ``offset_ratio``
       units of the reference mirror, so the switch opens while the coil current still flows
       forward.
     - The qrev rows at six corners and three inputs, the qrev_mismatch row, and the step
       study in ``doc/budget.md``.
   * - 4
     - The mismatch row sat at the input where the comparator is fastest.
     - medium
     - The locked row is at 2.5 V. The 500-sample study at 2.5 V and 3.3 V comes later.
     - The qrev_mismatch row; ``make mc500`` is listed in ``signoff/pending`` under
       ``plan:mc500``.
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
     - Sizing step 3, a later issue, listed under ``plan:sizing_step_3``.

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
       29.39 uA. The VCR row fails there as the nominal vcr row does, and both stand in
       ``signoff/pending``.

Findings of the design work
---------------------------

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
   * - slow_85, 2.5 V, committed sizes
     - The switch gate reaches 1 V about 6 ns after its coil terminal crosses zero. The terminal
       is at -0.29 V at the input peak, and the PMOS pair drops 0.21 V.
     - VCR 0.807. The built-in offset delays the turn-on as much as it hastens the turn-off, so
       a separate turn-on threshold is the next change.
   * - typ_85, 3.0 V, an earlier size set with two output units
     - The comparator output node carries 13.5 fF of wiring and device capacitance and rises at
       about 0.2 V/ns, so the switch opens about 3 ns after the current reverses.
     - Reverse charge near 30 %. More output units made it fast enough at 85 C at the cost of
       ``vcmp`` current.
