Design review findings
======================

This table lists every finding of the design review of the first-release plan (R1 to R12), of a
second review of the plan (C1 and C2), of the review of the changed plan (T1 to T4), findings U3
and U5 of the third review ("Design review of the first-release plan", section "Turn 3"), and the
findings of the fourth review (V1 to V5, section "Turn 4"), and the faults of the built cells that issues
reported (S1 and S2). The other findings of the third review are not in this table yet. Each row
gives the case that would fail, how much it would cost, the fix, and the test or run that covers
it. Where the part that a finding concerns is not built yet, the row names the line of
``signoff/pending`` that holds it open. You can look up a row there by its key.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With standard-threshold pairs at ``ss`` and -40 °C, the N pair's VGS, the P pair's VSG and
       both tails need more than the supply, so neither pair conducts in the middle of the
       common-mode range although each stack fits alone.
     - high
     - Both pairs and the rail-current sensing devices are low-threshold. The sizer checks the sum
       of both pairs and both tails against the supply with 50 mV to spare.
     - ``tests/test_input_stage.py`` checks that the sizer's stack of the N pair's VGS, the P pair's
       VSG and both tails' VDSAT fits the supply with 50 mV to spare at ``slow_1v62``, and at ``sf``
       and ``fs`` at 1.62 V. A case 1 mV past the margin fails and one 1 mV inside it passes. The
       check reads ``sf`` and ``fs`` from their tables at 27 °C, because the tables hold these two
       corners at 27 °C only. The ``ss`` table at -40 °C bounds the sum from above, because both
       kinds of device are slow there. The sizer runs the check whenever it sizes the stage, so
       ``wingspan netlist`` writes no cell for a block file that fails it, and a test renders a
       block 1 mV past the tightest stack and sees it refused. The row gm_flat of the whole
       amplifier stays pending in ``r2r_opamp:spec:gm_flat*``.
   * - R2
     - A bias word written in a transient is lost before ``op`` and ``ac``, so every code measures
       the same and a stuck bit goes unseen.
     - high
     - The codes bench reads the register's outputs after the transient and alters the DC sources
       of B0 to B3 and PD before ``op`` and ``ac``.
     - Pending rows ``release:bench:codes`` and ``release:rtl:bias_register``.
   * - R3
     - A self-biased reference left at zero current by power-down stays there after PD is
       released, and no bench that starts from ``op`` sees it.
     - high
     - A start-up branch in the bias converter, and the binding row pd_wake measured in a
       transient.
     - Pending rows ``release:cell:bias_dac`` and ``r2r_opamp:spec:pd_wake*``.
   * - R4
     - An operating-point gm read through ``@m...[gm]`` names devices that the extracted netlist
       has renumbered, so ngspice stops and every signed-off run is void.
     - high
     - The signed-off gm sweep reads gm from ``.ac`` only. A separate bench compares it with the
       operating-point gm on the schematic.
     - ``benches/gm_stage.spice`` reads the input stage's gm from ``.ac`` only, and
       ``benches/gm_stage_op.spice`` reads the pairs' operating-point gm on the schematic.
       ``tests/test_input_stage.py::test_ac_gm_agrees_with_operating_point_gm`` runs both through
       ``signoff sim --schematic`` at tt and holds them within 2% of each other at five common
       modes. The gm_cm and gm_cm_op benches of the whole amplifier are still pending in the rows
       ``release:bench:gm_cm`` and ``release:bench:gm_cm_op``.
   * - R5
     - A selector mirror at 1:2 changes gm only inside takeover regions 30 to 75 mV wide, which a
       coarse common-mode sweep steps over.
     - medium
     - Two fault entries, one judged by minsel_err and one by gm_flat, and a gm sweep in steps of
       10 mV or less.
     - ``benches/gm_stage.spice`` steps the common mode in 10 mV. The fault's patch was applied to
       a copy, and gm_stage ran on that copy at tt in steps of 10 mV and of 50 mV. The study
       "Rail-to-rail input stage", section "The selector mirror fault", records both figures. The
       fault entry selector_mirror_1to2_gm stays pending with the gm_flat row in
       ``release:fault:selector_mirror_1to2_gm``.
   * - R6
     - One L grid for every SKY130 device asks for ``pfet_01v8_lvt`` below 0.35 µm, which has no
       model, and the table deck stops.
     - medium
     - Each device has its own least L and W in ``wingspan.kits``, and a lookup below the least L
       raises an error.
     - ``make tables`` builds every device of both kits from its own L grid, which starts at its
       least L. ``tests/test_gmid_sweep.py`` refuses a grid under the least L, and
       ``tests/test_gmid_tables.py`` expects a ``pfet_01v8_lvt`` lookup at L = 0.349 µm to raise
       and one at 0.35 µm to answer.
   * - R7
     - The SG13G2 start-up file finds the PSP library through ``$PDK``, and with ``PDK=sky130A``
       exported a ``sg13_lv_nmos`` run stops with a fatal error.
     - medium
     - Every SG13G2 run sets ``PDK=ihp-sg13g2`` and ``PDK_ROOT`` in its own environment and gets
       the kit's ``.spiceinit`` beside its deck.
     - ``tests/test_kits.py`` runs one ``sg13_lv_nmos`` operating point with ``PDK=sky130A``
       exported and expects a drain current. ``tests/test_gmid_tables.py`` checks the
       ``sg13_lv_nmos`` table at three points against an operating point run with
       ``PDK=sky130A`` exported.
   * - R8
     - Rows are judged on the extracted layout, so a fault patched into a committed netlist alone
       never reaches them and every fault passes.
     - high
     - Each fault patches the generator's source, and its ``build`` regenerates the cells and the
       layout.
     - The ``selector_mirror_1to2`` fault of the sign-off configuration, whose ``build`` runs
       ``make netlist layout NETLIST_CELLS=minsel`` on the patched copy, which regenerates the
       selector's netlist and layout. The single ``signoff run`` of CI must catch it
       through minsel_err. The faults that reach other parts are held by the pending rows
       ``release:fault:*``.
   * - R9
     - At ``ff_hot`` the low-threshold output PMOS leaves the summing stage's source and cascode
       about 0.14 V each, and the DC gain falls well under its limit.
     - high
     - The headroom check covers both ends of the corner range, and the output PMOS keeps L of
       1 µm or more.
     - Pending rows ``release:cell:class_ab_output`` and ``release:cell:summing_stage``.
   * - R10
     - Parsing the slower SKY130 model set in every run, and a second sign-off run in CI, take CI
       past its 60 minutes on two cores.
     - medium
     - CI runs ``signoff run`` once, the models come from the combined set, and CI prints each
       stage's minutes.
     - ``.ci/run``, which calls ``signoff run signoff/r2r_opamp.toml`` once and prints the time
       of every stage. ``reports/ci_time.md`` holds the minutes of the table build pinned to two
       cores. The other stages are not timed on two cores yet, and ``make ci-time`` is not
       written.
   * - R11
     - A converter with a current range of 31 gives only about 18 in UGF, because gm/ID falls
       with current and the output pole pulls the top codes down.
     - medium
     - The tail current is I_U times (code + 1/4), a range of 61, and the sizer keeps every
       predicted neighbour ratio at 1.04 or more.
     - Pending rows ``release:cell:bias_dac`` and ``release:bench:codes``.
   * - R12
     - Tables made from the ``libs.tech/ngspice`` SKY130 set give drain currents about 3% away
       from the set that ``signoff`` simulates, which biases every prediction.
     - medium
     - Tables and proofs load ``libs.tech/combined/sky130.lib.spice``.
     - ``tests/test_kits.py`` checks the model lines and runs one ``nfet_01v8`` operating point
       against 32.89 µA within 1%. ``tests/test_gmid_tables.py`` runs one ``nfet_01v8`` point
       between grid points through ``signoff sim --schematic`` and holds the table's drain
       current, gm and gds within 1% of it.
   * - C1
     - The wake-up time could pass on a current that overshoots to 160% and settles inside 110%
       only at 30 µs, and on a reference that never starts and settles at its leakage.
     - high
     - The codes bench prints the time after which the supply current stays inside ±10% of the
       live operating-point current of the same code until the end of a window of at least
       40 µs. It prints no figure, and so fails, if the current is outside the band at the
       window's end or never inside it.
     - Pending row ``release:bench:codes``.
   * - C2
     - The mismatch bench's pass could be read at one common-mode point against the nominal gm.
     - medium
     - A sample passes only if gm_dev_pct over the full rail-to-rail sweep in 5 mV steps is at
       most 15 and the phase margin is at least 50° at all five common-mode points of the pm row
       (0.1, 0.3, 0.5, 0.7 and 0.9 of vdd). The bench reads gm from two continued ``.dc`` sweeps
       at plus and minus a small differential input, checked against ``.ac`` at three points.
     - Pending row ``release:bench:mc``.
   * - T1
     - At code 0 the bias currents scale down with the code, so the diodes that set VBN and VBC fall
       into weak inversion and VBC sits only a few tens of millivolts above VBN. The cascodes then
       pull the drains of M1 to M4 almost onto their sources, and the output misses the smaller
       input by about 11%, more than the 5% that minsel_err allows.
     - high
     - VBC comes from a replica stack in ``cells/sky130/minsel.spice``, MRC (a diode copy of the
       loop cascodes) over MRL (a diode copy of M2), fed by IBC. The bias currents scale with the
       code, so the drain voltage of the loop devices follows the loop's own current at every code.
     - ``wingspan margin`` (``make margin``, ``src/wingspan/selector_margin.py`` and
       ``tests/test_selector_margin.py``) checks at codes 0, 8 and 15 and at all eight corners that
       each of M1 to M4 keeps at least 4 kT/q + 50 mV between drain and source wherever it must
       conduct. With the raised VBN of commit 54ad2e6 the check finds 10 points at 125 °C that keep
       5 to 47 mV too little, each a ``miss:minsel_margin`` row of ``signoff/pending``. The stretch
       row minsel_err_codes judges the error at codes 0 and 15. Its misses at code 0 and 125 °C stay
       open in the pending row ``release:stretch:minsel_err_codes``.
   * - T2
     - The gm sweeps against the common mode, the new rows at the lowest and highest codes with
       their fault, and the mismatch bench together need more simulation time on two cores than
       the sign-off budget leaves them.
     - medium
     - The new stretch rows gm_flat_codes and minsel_err_codes run at three corners each. Each
       bench is timed on two cores before it is adopted.
     - ``reports/ci_time.md``, which records one gm_stage run on the schematic. The gm_cm bench of
       the whole amplifier and the mismatch bench are not written, so their minutes are not
       recorded yet. They stay in the pending rows ``release:bench:gm_cm`` and
       ``release:bench:mc``.
   * - T3
     - At code 15, ``ss``, -40 °C and 1.62 V, VBC comes within a few tens of millivolts of the
       supply. The converter that feeds IBC and the cascode MC1 are left little voltage, and the
       output is about 7% off. A bench with ideal sources and a fixed output voltage does not show
       it.
     - high
     - VBC comes from the replica generator of T1. The bench minsel_dc surrounds the cell with its
       neighbours. It feeds IBN and IBC through PMOS mirrors as the converter's outputs do, feeds IN1
       and IN2 through low-threshold sense devices, and loads OUT with a low-threshold PMOS diode as
       the summing stage does. It runs at codes 0, 8 and 15. The bench still draws IN2 through an
       ideal current sink under its sense device. The input stage's bench
       ``benches/gm_stage.spice`` is the first to draw IN2 through a real device, and the study
       "Rail-to-rail input stage" records what that showed.
     - The margin check of T1, which also requires the converter output that feeds IBC to keep
       50 mV above its VDSAT at code 15 and ``slow_1v62``. The stretch row minsel_err_codes at
       ``slow_1v62``.
   * - T4
     - The wake-up time of a supply current that enters the ±10% band, overshoots out of it for a
       moment and then settles inside it is refused by a rule that prints no figure once the
       current leaves the band. A window that ends too early misses a reference that drifts out
       later.
     - medium
     - Not built. The codes bench is to print the time after which the supply current stays inside
       the band until the end of a window of at least 40 µs, as in C1, so that an early overshoot
       that settles is accepted.
     - Pending row ``release:bench:codes``, whose reason states the rule.
   * - U3
     - SKY130 bins do not join and are not monotonic inside, so a lookup that interpolates L
       across a bin's edge, or between sparse points of one bin, misses a fresh ``.op`` by up to
       17.7%.
     - not rated by the review
     - Each bin is gridded on its own from the model files' cards, L is interpolated by a cubic in
       log L inside one bin, and ranges that a dense sweep shows past 1% are refused.
     - ``tests/test_gmid_bins.py`` (bin edge lands in the bin above, no interpolation across an
       edge, refused range, bin reader on damaged files, fixed seed), ``tests/test_gmid_tables.py``
       (lookups off the grid against a second ``.op``), and the ``between`` check of
       ``wingspan tables``, whose figures the guide "gm/ID tables" records in section "How the
       tables are checked".
   * - U5
     - Judging every candidate of the Miller search at all eight corners, the search of the
       first per-corner plan, takes about 115 s on SKY130 and 135 s on SG13G2 against the 30 s
       budget, and CI sizes each block twice.
     - not rated by the review
     - ``wingspan.sizing.search`` predicts a candidate first at the corner that bound the last
       one and at the others only while it passes, stopping at its first miss. The Miller sizer
       sets the first-stage current at the corner that bound the GBW last before it judges.
     - ``make bench-sizing`` on the working tree on top of commit 48f7719, before its changes
       were committed: one sizing and its ``tt`` proof took 25.8 s on SKY130 and 19.0 s on SG13G2
       pinned to two cores, as its report "Sizing benchmark" records. ``tests/test_search.py`` checks that
       a miss stops a candidate and that its corner is predicted first for the next one.
   * - V1
     - One operating point of the committed input stage at ``tt``, code 8 and a common mode of
       0.9 V draws 60.1 µA from VDD and 13.9 µA in its bias inputs, 74 µA against the plan's 14.
       With the plan's other branches the amplifier draws about 223 µA at ``tt`` against the
       specification's 200 µA, and a PTAT unit over ``res_high_po`` lifts it to about 300 µA at
       ``ff_hot``.
     - not rated by the review
     - The replicas, sense mirrors, selector and copies of its output run at a fifth of the tail,
       and the sizer predicts the stage's supply current at every corner and code. The folding
       sources, IREF and the judgement of UGF, PM and Iq of the whole amplifier are not built.
     - ``make study-input-stage`` on commit 080d461: 22.9 µA at ``tt``, code 8 and 0.9 V, predicted
       22.7 µA, and every corner and code in ``reports/studies/input_stage_supply.csv`` (study
       "Rail-to-rail input stage", section "Supply current"). ``tests/test_input_stage.py`` holds the
       prediction within 3% of the ``stage_op`` bench at ``tt`` and code 8. The amplifier's row
       stays pending in ``r2r_opamp:spec:iq*``.
   * - V2
     - At ``ff_hot``, code 0 and a common mode of 0.1 V the sense mirror output MSPO puts 324 nA
       into the selector's IN1 while its replica tail carries 11 nA, because one device of its
       size leaks 322 nA at VSG = 0, so the P tail gets picoamperes.
     - not rated by the review
     - The PMOS mirrors MSP, MSPO, MOD and MOX and the selector's mirror M5 and M6 are
       standard-threshold. The sizer refuses a sizing in which any mirror output leaks 5% or more
       of its code-0 current at ``ff_hot`` with its gate at its source and the supply across it.
     - ``make study-input-stage`` on commit 080d461: the stage reads gm_dev_pct 6.55% at
       ``ff_hot`` and code 0, 99.1% before (study "Rail-to-rail input stage", section "Code 0 at
       125 °C"). ``tests/test_input_stage.py`` holds a leak 1 point past the limit and 1 point
       inside it, and the table's leak against a single ``.op``. The NMOS sense mirror's outputs
       still disagree at code 0, which stands in ``miss:input_stage:gm_stage:ff_cold:code_0``.
   * - V3
     - A ``.dc`` sweep of the stage's common mode at ``tt`` fell back to gmin stepping at 22 of 27
       points, about 700 Newton iterations a point, and ``itl2`` and ``rshunt`` changed nothing. A
       transient common-mode ramp loses the DC servo.
     - not rated by the review
     - Not built. The ``gm_cm`` bench is to be mended by convergence (the nodes where Newton
       fails, nodesets from the prediction), and its share settled once the first extracted run
       is timed.
     - The issue "The whole amplifier judged by sign-off on its schematic, with the compensation
       and mirror faults", and the pending row ``release:bench:gm_cm``.
   * - V4
     - ngspice 45 applies no temperature coefficient to SKY130's ``res_xhigh_po``: a 147.29 kΩ
       piece reads 147.25 kΩ at 125 °C against a card's tc1 of -2.47e-3/K. A chooser that picks
       a bias resistor by area would pick that body, and no run would show the real spread.
     - not rated by the review
     - The passives layer marks ``res_xhigh_po`` as a body that never sets a bias current, and it
       chooses a bias resistor by the least spread of its value over the corners. It records each
       resistor body's simulated value at -40, 27 and 125 °C beside the change that its card
       gives.
     - ``tests/test_passives.py`` runs that record on both kits and holds every body to its card
       within a quarter of the card's change plus 0.2 percentage points, and picks the bias
       resistor of least spread from made-up fits in both orders. The five ``res_xhigh_po`` widths
       differ from their cards and are the listed misses
       ``miss:passives:sky130:res_xhigh_po_<width>:temperature``.
   * - V5
     - The Miller sizer searched Cc and Rz on its six cheapest choices only and the folded cascode
       judged sixteen candidates in full, so a relaxed target could fill those places with
       cheaper candidates that all miss, and be refused while the stricter target sized.
     - not rated by the review
     - Both sizers go on down their whole ranked list before they refuse, within a budget counted
       in predictions (28000 for the Miller sizer, 96 full predictions for the folded cascode). A
       search that spends its budget fails with a message of its own and is not a refusal.
     - ``make relaxed`` sizes a fixed list of 17 pairs, each a target and a relaxed one, on both
       blocks and kits, and writes ``reports/sizing/relaxed.csv``. ``tests/test_relaxed.py`` runs
       the two pairs of the issue "The sizer on ordinary targets it was not tuned to" in CI.
   * - S1
     - The selector's VB loop oscillates after any disturbance, at every corner.
     - high
     - A Miller capacitor CC with a nulling resistor RZ across M7.
     - The rows minsel_kick_avg, minsel_kick_peak, stage_kick_supply and stage_kick_p_pair on the
       extracted cell.
   * - S2
     - After power-up the selector rests with OUT at the larger input, so the P pair stays off.
     - high
     - A start-up comparator of VB and IN2 that pulls G1 up.
     - The rows minsel_power_up_floor, minsel_power_up_half and stage_power_up_gm.
