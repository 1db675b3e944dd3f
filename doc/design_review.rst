Design review of heamix
=======================

The findings of the plan's design review ("Design review of the plan": the first round, DR1 to
DR13, the third review, DR14 to DR18, and the fourth review, R4-1 to R4-8) and the cases of its
second review (SR1 to SR5), each with what the project holds for it today. A step named below is a step of the plan's order
of work ("heamix — architecture", section 9); a row says what exists now and claims nothing for a
part that is not built.

Severity: **high**, a specification row or a planted fault would be judged wrongly (a false pass
or a false fail); **medium**, a figure is biased, a fault run is voided or a budget is broken;
**low**, the way of working.

1. Findings
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, or the step that brings it
   * - DR1
     - ``fourier`` reads one period of its fundamental, so at fo a beating output reads locked
     - high
     - detector 2 with fundamental fo/K' over K' output periods, ``nfreqs`` above 3K'
     - now: ``tests/detect.test``: detect-1.x (the locked, beating, slipping and dead
       fixtures read locked, unlocked, unlocked, unlocked by each detector), detect-6.nfreqs
       (a table of 3K' harmonics is refused), detect-3.am_share (the share by hand); the
       bench runs K' = 52 with ``nfreqs`` 157
   * - DR2
     - a ring free-running at drive/3 counts as a false lock at the trim centre
     - high
     - at first: false-lock drives away from the trim centre, a lock needing held phase and
       the output moved off f0. Since the fourth review (R4-4): at the chased drive D a ring
       with no lock runs at D/R by construction, so D decides nothing; a lock needs the output
       to follow the drive a step to a side, where a free ring misses drive/R by about the step
     - now: ``tests/bench.test``, bench-5.locked (a stand-in that holds 1 GHz whatever the
       drive: the chase ends at exactly 3 and 5 GHz, and the sides miss drive/R by 250 ppm: no
       false lock); ``tests/falselock.test``, falselock-4.judge_free and judge_free_pulled;
       ``lock4`` in sign-off
   * - DR3
     - the ÷2 bench trims the ring to fin/2 (2 GHz on a 1 GHz ring): empty ÷2 band
     - high
     - one fo per cell; IN2 driven around 2 fo at the ÷4 trim
     - now: the dict holds one ``fin`` and one trim per corner (``tests/dict.test``, dict-1.1);
       ``tests/bench.test``, bench-3.div2_context (the ÷2 context keeps the ÷4 trim and
       asymmetry, fo 1 GHz), bench-3.div2_* (IN2 driven at 2 GHz, IN4 idle), bench-5.lock2_fin
       (``SIGNOFF_FIN`` of 2 GHz refused); ``lock2`` in sign-off sweeps IN2 around 2 GHz at the
       stored trims (the divide-by-2 bench record, ``doc/lock2-bench.md``)
   * - DR4
     - edges bisected inside a model bracket, fin never run: ``inj4_min_width`` reads 17-20 %
     - high
     - fin first, then an outward grid, then bisection; the model sets only the step
     - now: ``tests/band.test``, band-1.fin_first (fin unlocked: an empty band after one run,
       stored edges beyond it notwithstanding) and band-1.*; ``inj4_min_width`` in sign-off
       (the command runs nothing for it while ``lock_range_div4`` fails without it; run alone on the faulted copy, ``lock4`` reads ``range_pct`` 0 at all three corners, the lock bench record, section 8); the edge search against a uniform 1 % sweep (``doc/detector-sweep.md``)
   * - DR5
     - a dead ring makes the bench exit non-zero (a crash, not a catch); an empty band prints
       no false lock
     - high
     - no oscillation and no lock are figures; only an ngspice error or a missing file exits
       non-zero
     - now: ``tests/bench.test``, bench-4.dead_ring (the cell with 1 nA of IBIAS reads
       unlocked with fout 0 and no error) and bench-5.ngspice_error (an ngspice error exits
       1); ``tests/detect.test``, detect-5.no_edges; the empty band's figures:
       band-1.fin_first and ``tests/bench.test``, bench-5.am and bench-5.late (``range_pct`` 0,
       ``centre_err_pct`` 100, no ``false_locks`` printed), bench-5.lock2_am; ``tests/freerun.test``:
       a dead stand-in and a ring that reaches full swing just past the start-up count print
       ``f0_mhz = 0`` and ``phase_err_deg = 180`` and exit 0, one just inside reads grown
   * - DR6
     - IN2 and IN4 idle levels starve or unbalance stages (two owners of the tail bias)
     - high
     - one bias owner, the on-cell reference; both inputs AC-coupled by MOS capacitors
     - now: ``tests/netlist.test`` (netlist-5.x, netlist-6.x, netlist-3.1a: the couplings are
       MIM capacitors); on the first cell ``studies/idle_inputs.tcl`` (15ab257, tt) moved the ÷4
       band with IN2 idle at 0 V (finding B1); the second cell's couplings hold their value at
       any DC level (``tests/cases/mim_cap_cv_sky130.sp``, the redesign record, section 5);
       ``studies/idle_inputs.tcl`` on 1176572 (the second cell, tt): each band is the same with the
       other input idle at 0 V and at 1.8 V, every stored edge held (÷4 3.50 to 4.43 GHz, ÷2 1.53
       to 2.58 GHz; the redesign record, section 5)
   * - DR7
     - ``load_swap`` voids the run when ring nodes are not labelled in the top cell
     - medium
     - every ring node, S0..S3, X02 and X13 labelled on metal3 with the schematic's name
     - now: ``tests/layout.test`` (layout-2.1, and layout-6.1 reading the GDS); ``freerun``
       probes only the labelled ring nodes (``heamix/freerun.tcl``) and runs in sign-off on the
       extraction; ``load_swap`` is in the configuration and, on this cell, changes neither view
       (finding B4), so ``signoff run`` simulates the phase row on a copy equal to the clean cell
   * - DR8
     - a slip once per ~36 cycles passes a 20-cycle window; a 12 % band reads 15 %
     - high
     - window and settling sized by Adler; phase judged by its total unwrapped excursion
     - now: bench-2.adler (counts from r = 0.25 % and h = 7.5 %), detect-1.slip (one slip per
       30 cycles reads unlocked by both), detect-5.excursion_* (30 degrees, either way),
       detect-2.late (a slip early in the window fails detector 1)
   * - DR9
     - about 360 transients per kit against 2 core-hours of CI
     - medium
     - one ``lock4`` pass gives band, centre, false locks and current; stored trims
     - now: one ``lock4`` pass a corner prints band, centre, false locks, current and
       ``transients``; the README keeps the measured table per corner
   * - DR10
     - SG13G2's 1.2 V stack has no headroom at ff_cold
     - high; medium since the plan's second feasibility sweep
     - a stack-budget study at three corners before the SG13G2 layout
     - step 8: the study's table
   * - DR11
     - the plan's steps were 2-4 times the three-hour size
     - low
     - steps re-cut to about three hours
     - each landing's green CI
   * - DR12
     - the in-line stage order gives stage-to-stage wires of unequal length
     - medium
     - 2 x 2 floorplan
     - now: the 2 x 2 rows of ``heamix/layout.tcl``; the extracted ring-node wiring still
       differs between the halves of a stage, 21.3 to 26.3 fF (hand-sizing record, section 2):
       open, redrawn in step 5; phase error after extraction in step 4
   * - DR13
     - a date in a generated view breaks the rebuilt-equals-committed check
     - medium
     - no dates or times in generated or committed views
     - now: netlist-1.2 and layout-3.2; the sign-off command's ``[[rebuilt]]`` check on
       every run
   * - DR14
     - 40 CPU-s per extracted transient: 2.0-2.7 h per configuration on 2 cores
     - high
     - stored trims and edges checked in two runs each, 90-cycle runs, short mismatch runs,
       ``minutes`` per bench from its count
     - now: the cost of a run against its decision (``studies/lock_cost.tcl``; the lock bench
       record, section 4); stored edges checked in four runs a side, two more than the plan's
       two, since the edge and one step beyond miss a hole inside the band (finding LB6;
       ``tests/band.test``, band-2.stored_pass: nine runs with fin); the transients and CPU time per corner and
       the 2-core CI time in the README with their commits; ``minutes`` for ``lock4`` from
       the measured time
   * - DR15
     - five runs per edge reach 16 % from fin, so a 40 % ÷2 band reads at most 32 %
     - high
     - at least six grid steps per edge, or the stored-edge check
     - now: eight grid steps of 4 % of fin; ``tests/band.test``, band-1.wide30 (edges at ±30 %
       found within one resolution step) and band-1.grid_end; the ÷2 long form on 3a17aeb found
       every edge by grid and bisection, 6.3 to 17.5 % from fin (the divide-by-2 bench record,
       section 3)
   * - DR16
     - a ratio-3 or -5 lock narrower than ±2 % around f0 falls between the drives
     - high
     - at first: drives at exactly 3 f0 and 5 f0, twice, the second kick a quarter period
       later. Replaced after the fourth review (R4-1): the drive moves the ring, so the pass
       chases the drive where the output under it meets drive/R and judges a lock there
     - now: the chase and its judgement (rows R4-1, R4-4 and R4-5 below); the two-kick pair,
       its fixtures and tests were removed with it
   * - DR17
     - bisection to 1 % reports the last locked point: a 15.9 % band reads 14.9 %
     - medium
     - resolution 0.25 % of fin
     - now: ``tests/band.test``, band-1.between and band-1.one_step (edges between grid points
       found inside and within 0.25 % of fin)
   * - DR18
     - a ring of stage gain 1.44 needs ~55 cycles to grow from 1 mV; a short window calls it
       dead
     - medium
     - g_m R at least 1.6 at ss_hot at the lowest trim; a stated start-up count
     - now: ``freerun`` from balance with a 40 aC kick and a start-up count of 20 periods at each
       corner's trim; on the second cell its ``startup_gain`` (least stage g_m R at balance from
       the operating point) reads 8.357, 6.608 and 8.392 at tt, ss_hot and ff_cold, and at
       ss_hot 5.055 at the lowest of the three trims (0.588 V), 2.895 at 0.45 V and 2.121 at
       0.30 V (``heamix::bench freerun`` on the extraction of b0b6802, the redesign record,
       section 7); ``tests/freerun.test`` (the least of four in each order, a stage that
       regenerates at balance left out of the least and counted, every stage regenerating
       fails: finding R2); step 6 (the model's gain check)

Findings of the project's own runs:

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, or the step that brings it
   * - P1
     - the divide-by-4 gate bias G4P/G4N settles with a time constant of about 200 ns after
       the drive starts, so a 130 ns lock run near an edge reads a lock that is lost later:
       at tt the bench reads 3.72 and 4.28 GHz locked, a run of twice its counts unlocked,
       and 3.76 GHz slips after 500 ns (the lock bench record, section 5)
     - high: the band would read wide
     - the bench, not the cell: each pass settles the point at fin for 1000 more output
       periods (600 at first; finding P3), and every later run starts with ``.ic`` on G4P and G4N at that run's means;
       each run reads them again (``bias_drift_mv``). The cell's slow network stays, for the
       redesign of step 5 to weigh
     - ``tests/bench.test``, bench-4.edge_drift (first cell: the settled point at 3.72 GHz, tt,
       read unlocked; second cell: the settled point at 3.49 GHz, one step below the long
       form's tt low edge, reads unlocked; runs in CI, since ``make test`` builds the extraction
       first, finding LB8); on the second cell the divide-by-4 gates settle with tau of about
       100 ns and the settled run is 600 periods (finding R3);
       ``bias_drift_mv`` of ``lock4`` in sign-off (0.73 to 0.93 mV at the three corners, sign-off run of 0b2a613, against the 19 mV rise);
       ``tests/cases/bias_drift_ilfd4_sky130_extracted.sp``

   * - P2
     - a ring with no bias (IBIAS at the reader's least, 1 uA) sits at the solver's noise about
       0 V (6e-14 V peak-to-peak); its noise crosses zero 114 times in the window, and
       ngspice's ``meas ... rise=60`` missed one of the crossings that the count saw, so the
       run failed with an ngspice error instead of reading a dead ring (design review, DR5)
     - high: a dead ring would crash the bench, not fail its row
     - ``heamix/lock_measure.spice`` records no edge under 1 mV peak-to-peak; the detectors call
       anything under 0.1 V dead, so no verdict changes (the fixtures regenerate unchanged)
     - ``tests/bench.test``, bench-4.dead_ring (the real cell at 1 uA reads unlocked, fout 0,
       no error); ``tests/detect.test``, detect-4.regenerate

   * - P3
     - 600 periods of settling left G4P 1.6 mV short of its settled level at ss_hot (1033.46
       against 1035.05 mV), and the band's run at 3.82 GHz read locked there, where 1.2 us runs
       from the DC point read it unlocked (slipping 90 output degrees every 50 periods) and
       3.83 GHz locked: the ss_hot low edge read one step wide (the lock bench record,
       sections 5 and 7)
     - medium: a band would read one step wide
     - the settled run at fin runs 1000 more periods (5 tau), about 60 CPU-s more a corner;
       the long form, run again on commit e265e4b, stored ss_hot's low edge at 3.83 GHz and
       tt's at 3.78 GHz. Not mended: from the settled bias, tt's 3.77 GHz now reads unlocked
       (the output at 0.9484 GHz, not yet pulled in after 52 periods), where a 1.2 us run from
       the DC point locks: the tt low edge reads one step narrow. A narrow edge never passes a
       band that misses its row; it stays a listed miss until the counts are sized for the
       pull-in at the edge
     - ``tests/bench.test``, bench-4.edge_settle (first cell: ss_hot 3.82 GHz unlocked, 3.83
       GHz locked; second cell: ss_hot 3.53 GHz unlocked, 3.54 GHz locked from the settled
       bias, as its long form read them and as 1.21 us runs read them, ``doc/edge-long.md``);
       bench-4.edge_acquire (first cell, tt 3.77 GHz locked; a listed miss, off under
       ``knownMiss``; on the second cell 3.77 GHz lies inside the band);
       ``doc/edge-long.md``, written by ``studies/edge_long.tcl``
   * - P4
     - with 1000 periods of settling, the ss_hot pair at exactly 3 f0 was held at drive/3 in
       both runs but its phase moved 12.0 degrees between them (outputs 0.999287 and 0.999578
       GHz against drive/3 at 0.999500 GHz), and the rule read any shift past 9 degrees as a
       free ring: no false lock, where the review's 1.2 us runs hold drive/3 within 3.5e-5
       and 4 degrees over 300 periods. A free ring keeps the kick's shift (30 degrees at
       ratio 3, 18 at ratio 5); 12 degrees is neither that nor a repeat
     - high: a real false lock would pass
     - at the time: a shift that neither repeats nor keeps the kick was undecided, and
       counted. The pair itself was too short to decide a narrow lock (R4-5) and is gone
       since the fourth review; the chase judges by the output following the drive
     - then ``tests/falselock.test``, falselock-4.keeps_* and falselock-3.undecided_* (removed
       with the pair); the first cell's 1.21 us runs of that pair are in the history of
       ``doc/falselock-long.md`` (commit d5f6c38), which now holds the chase against long runs

Findings of the divide-by-2 and free-running benches:

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, or the step that brings it
   * - B1
     - with IN2 idle at 0 V in place of VDD, the tt ÷4 band moves up: 3.8258 to 4.2692 GHz
       against 3.7800 to 4.2500 GHz (low edge 4.6 steps, high edge 1.9 steps of 0.25 % of
       fin), and f0 at the trim rises from 0.999797 to 1.007665 GHz; the plan says an idle
       input may sit at any level (DR6). The coupling capacitors CT0 and CT2 have their gate
       on IN2: at 0 V they lose their channel, so stages 0 and 2 no longer match 1 and 3. The
       ÷2 band with IN4 idle at 0 V and at VDD is the same
     - medium: the ÷4 band depends on an unused pin's level
     - mended in the second cell: the couplings are MIM capacitors, whose value does not follow
       the DC level (the redesign record, section 5)
     - ``studies/idle_inputs.tcl`` on 15ab257 (the divide-by-2 bench record, section 4);
       ``tests/cases/mim_cap_cv_sky130.sp`` (102.245 fF from 0 to 2 V);
       ``studies/idle_inputs.tcl`` on 1176572 (the second cell, tt): each band is the same with the
       other input idle at 0 V and at 1.8 V, every stored edge held (÷4 3.50 to 4.43 GHz, ÷2 1.53
       to 2.58 GHz; the redesign record, section 5)
   * - B2
     - the ÷2 pass starts each edge point from the gate bias settled at fin, but at the low
       edge GT0's window mean settles 4.5 mV lower (tt, 1.85 GHz; ``bias_drift_mv`` 4.8 at tt
       against under 1 mV in the ÷4 pass); the 52 periods before the window are about one
       50 ns time constant, so an edge point's bias is not at its own steady value, and an
       edge may read a step off
     - low: the band reads narrow, never wide, on a row that misses by over 20 points
     - not mended. Run against 1.2 us runs from the DC point (``studies/edge_long.tcl`` with ratio
       2 on 25560cf, ``doc/edge-long-div2.md``): the long runs lock one step beyond the tt low,
       tt high and ss_hot low edges (their GT0 settles 4.4 mV below the bench's start at the tt
       low edge), and agree at the ss_hot high edge; how far beyond was not run. A narrow edge
       cannot pass a failing row; the counts are not sized for this bias yet
     - ``bias_drift_mv`` of ``lock2`` in sign-off; ``doc/edge-long-div2.md``; the divide-by-2
       bench record, sections 2 and 6
   * - B4
     - ``load_swap`` exchanges the triode load's and the cross-coupled pair's sizes in stage 1,
       but this cell gives both the same size (w 1, l 0.15, 3 fingers): the faulted copy equals
       the clean cell, and the phase row cannot catch it
     - medium: a planted fault that cannot fail
     - mended in the second cell, which sizes the two loads apart (L 4 fingers, C 2) for its
       tuning and swing; the fault is caught: in the CI run of 429a3f1 the faulted copy read phase errors of
       28.276 degrees (tt) and 27.233 degrees (ff_cold), and at ss_hot its ring did not grow
     - ``tests/netlist.test``, netlist-9.1 (with the two sizes apart, stage 1 alone exchanges
       them) and netlist-9.2 (on the second cell stage 1's four load lines change and no other
       line); ``signoff run`` runs the fault on every landing
   * - B5
     - the free-running bench took stage 3's falling crossing as lying half a period after its
       rising one when it read the closing step (stage 0 follows the inverse of stage 3); stage
       3 is above zero for 178.8 to 179.3 degrees a period, so the step read 0.7 to 1.2 degrees
       low and the phase error 0.67 to 0.87 degrees high (1.97 against 1.16 at tt), and under
       mismatch one of 30 samples read 5.13 degrees, past the row's 5
     - medium: a phase error off by a degree, on the side that fails a good ring
     - the measure records falling crossings too, and the closing step is read from stage 3's
       falling crossings (commit c811da5); the 30 samples now read at most 3.13 degrees
     - ``tests/freerun.test``, freerun-1.duty3_* (stage 3 high for 179 and 181 degrees reads a
       closing step of 46 and 44) and freerun-1.no_falls3; ``doc/freerun-check.md``, written by
       ``studies/freerun_check.tcl`` (the hand reading of the saved waveform agrees within 0.003
       degree at three corners)

Findings of the redesign (the second cell, the redesign record ``doc/redesign.md`` and the
corner-crossing record ``doc/corner-cross.md``):

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, or the step that brings it
   * - R1
     - at 1.62 V, slow transistors at 125 C with high passives, the divide-by-4 band reads
       13.912 % (3.6742 to 4.2235 GHz), under the row's 15 %; and at seven of the nine
       crossings the ring stops as VTUNE rises 0.07 to 0.28 V above its trim (the triode load
       weakens, the output common mode falls and the tails starve), 0.07 V at ss, -40 C, 1.62 V
       (the corner-crossing record, section 3)
     - medium: outside the specification's corners, which are all at 1.8 V
     - not mended: 150 uA read 19.517 % there but a ratio-5 false lock at ss_hot at 1.8 V (the
       redesign record, section 3.2); listed with its figure in the corner-crossing record, and
       no row was added to the configuration
     - ``studies/corner_cross.tcl`` (the corner-crossing record)
   * - R2
     - with the loads apart, ``load_swap`` gives stage 1 a cross-coupled pair twice its triode
       load: its output conductance at balance is negative (-0.122 mS, tt), and the
       free-running bench stopped with an error ("its start-up gain g_m R is undecided") before
       printing the phase error (28.28 degrees at tt), so the sign-off run read no value and the
       fault as not caught
     - high: a planted fault that the cell fails would read not caught
     - a stage that regenerates at balance has gain to spare and does not bound start-up: the
       least gain is taken over the other stages and ``stages_regenerating`` counts it; when
       every stage regenerates the gain is undecided and the bench fails (commit 1176572)
     - ``tests/freerun.test``, freerun-6.regenerates_* (the regenerating stage first, inside and
       last, output conductance negative and zero), freerun-6.regenerates_all,
       freerun-6.figure_regenerating; the fault in sign-off (CI run of 429a3f1: 28.276 degrees at tt, with
       ``stages_regenerating = 1``)
   * - R3
     - the MIM couplings change the bias nodes' time constants: the divide-by-4 gates settle
       with tau of about 100 ns (200 on the first cell), the divide-by-2 gates GT0 and GT2 rise
       about 25 mV with tau of about 110 ns at ss_hot (50 ns on the first cell), so the
       divide-by-2 settled run's 300 periods left 1.3 mV at ss_hot
     - medium: an edge may read a step off (finding P3's size)
     - settled runs of 600 periods at ratio 4 (under 0.2 mV left) and 500 at ratio 2 (0.1 mV
       left), commit 1176572; the divide-by-2 long form run again with 500
     - ``studies/bias_settle_div2.tcl`` with ratio 4 and 2 on b0b6802 (the redesign record,
       section 4); ``tests/bench.test``, bench-3.div2_context (500 and 600)
   * - R4
     - the stretch row ``freerun_drift_mc`` reads sigma/mean 0.0158 on the second cell against
       at most 0.01 (0.0051 on the first): the lower ring current and the steep tuning at the
       trim (about -4 GHz/V) spread f0 more under mismatch
     - low: a stretch row, which gates nothing
     - not worked on: listed in ``signoff/pending`` (``unbuilt:freerun_drift_mc``) with its figure
     - ``freerun`` samples in every sign-off run

Findings of the plan's fourth review (a second simulation of the second cell, commit 00330dc),
answered by the repairs that followed it:

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, or the step that brings it
   * - R4-1
     - the false-lock pass drove at 3 and 5 times the idle f0 and at fixed output
       frequencies, but a drive near 3 f0 moves the ring about 4 % down and one near 5 f0
       0.5 % up; where drive/R meets the ring's frequency under that drive the cell locks at
       tt and ss_hot, and ``false_lock`` read 0
     - high: a binding row passed that is not met
     - ``lock4`` chases, for ratio 3 and 5, the drive where the output under it meets drive/R
       (short runs: the first at R f0, then the drive at R times the output under the last,
       then secant steps, a bracket's midpoint where a secant leaves it; at most 6 runs,
       within 0.1 %, drives within 10 % of R f0), then settled runs step on to a drive D
       where the output follows and run a step each side (``heamix/falselock.tcl``). The
       row goes back on ``signoff/pending`` with its figure: 2 at every corner
     - ``tests/falselock.test``, falselock-2.chase_* (a ring moved either way, one that
       follows the drive a little, a lock interval, a ring captured at ratio 4, a dead ring,
       steps and span run out) and falselock-3.*; ``tests/bench.test``, bench-5.pulled and
       bench-5.pulled_lock3 (stand-ins moved 4 % under drive); ``lock4`` on the extraction at
       three corners (the lock bench record, section 10); the long runs of
       ``doc/falselock-long.md``
   * - R4-2
     - every stored upper edge read one 0.25 % step narrow against 1.2 us runs
     - medium: the band reads narrow
     - the cause is the ring's slow acquisition near the upper edge: from the bias settled at
       fin, tt's 4.45 GHz reads unlocked with 42 and 100 periods of settling and locked with
       200; below fin the edge is abrupt and 42 periods read as 1000 do. Points above fin now
       settle 200 periods; the long form stored 4.45, 4.38 and 4.51 GHz (tt, ss_hot,
       ff_cold), two, one and two steps past the old edges
     - ``tests/bench.test``, bench-4.edge_high (4.45 GHz locked, 4.46 GHz unlocked at tt);
       ``doc/edge-settle.md`` (``studies/edge_settle.tcl``: verdicts by settling at each
       corner) and ``doc/edge-long.md`` (``studies/edge_long.tcl``: 1.21 us runs at each
       stored edge and a step each side, three corners)
   * - R4-3
     - the corner-crossing miss (13.912 % at ss, 125 C, high passives, 1.62 V) stood in a
       record, not on the list that CI prints
     - low
     - a row ``crossing:ilfd4_sky130:ss_hot_1v62`` in ``signoff/pending`` with its figure and
       run
     - ``signoff lock`` (the row lies under the locked ``crossing:*``); ``.ci/run`` prints it
   * - R4-4
     - at the chased drive a free ring runs at drive/R by construction, and the detectors
       (period within 1e-3, 78 periods) read a step of 0.05 % as locked; the "moved off f0"
       test is met by the drive's own move
     - high: every design would count false locks
     - the detectors do not judge a chased drive: a run follows where its output frequency
       (a least-squares line through its window's edges) lies within 100 ppm of drive/R; a
       lock needs the output to follow at D and at a side 0.025 % away, where a free ring
       misses by about 250 ppm; no idle-f0 test
     - ``tests/falselock.test``, falselock-4.judge_* (each side alone, both, the tolerance just
       inside and past in both senses, a dead side); ``tests/bench.test``, bench-5.pulled (no
       lock read), bench-5.pulled_lock3 (one), bench-5.locked (a ring free at exactly
       drive/R: none)
   * - R4-5
     - a lock 0.1 % wide settles with tau of about 110 output periods at tt; the two-kick
       pair ended at 1.2 tau and could not decide it
     - high: a narrow lock read either way
     - the narrowest lock resolved is 0.1 % of the drive; settled runs settle 4.5 tau of its
       centre (478 periods at ratio 3, 287 at ratio 5) and read a window of 200; the sides
       lie a quarter of that width from D, so that a lock of that width holding D holds a
       side at least a quarter of its width inside each edge (tau there at most 1.15 times
       the centre's). The sides run one at a time, first the one in whose sense the chase's
       last short run placed drive/R's crossing; a lock ends the judgement there
     - ``tests/falselock.test``, falselock-4.settle and the judge cases of each lean; ``tests/bench.test``, bench-5.lock3_phases
       (the 0.1 % stand-in lock from four start phases reads a lock each time); the long
       runs of ``doc/falselock-long.md`` at the chased points
   * - R4-6
     - the budget: long judged runs added to the sixteen false-lock runs reach about 42
       minutes a kit
     - medium: CI past 45 minutes
     - the twelve fixed drives and the two-kick pairs are gone; the chase uses the bench's
       short runs; only the settled runs are long, and a judgement's second side runs only
       where the first does not follow. ``lock4`` runs 19 or 20 transients a corner (was
       26) at 10.3 to 12.4 CPU-min (was 8.1 to 8.9) in a clean-clone CI of ef665f2 on 2
       cores that took 37 min 17 s; a second, with a study on the machine's other cores,
       took 40 min 29 s (12.1 to 14.1 CPU-min), and a clean clone of bdde312 (records
       only changed) on a slower machine 43 min 36 s (12.6 to 14.8 CPU-min), and one of
       c351650 there 42 min 7 s: within 45 minutes. The claim that a lock region is one
       interval around the chased point rests on a grid at tt (the output's miss of
       drive/R falls steadily with the drive and crosses zero once at each ratio) and on
       1.21 us runs at nine drives around each chased point at every corner (the following
       drives form one interval; at tt ratio 5 it lies beside the short chase's point,
       where the bench's settled step reached it)
     - the README's table of transients and CPU time per corner and the 2-core CI time;
       ``doc/falselock-long.md`` (the grid at tt and the long runs, on ef665f2; the lock
       bench record, section 10.2); ``falselock`` itself (a full search, out
       of sign-off) is not built: ``unbuilt:heamix_bench``
   * - R4-7
     - a coupling whose value follows the input's DC level makes a false lock wider at the
       strong end of the input range than at the bench's level
     - medium
     - holds for the second cell: its couplings are MIM capacitors, 102.245 fF at every level
       from 0 to 2 V, so the chase at the bench's 0.9 V is at no weaker end. A cell with MOS
       couplings must chase at the strong end of its stated range
     - ``tests/cases/mim_cap_cv_sky130.sp`` (the C-V deck; not run in CI); the SG13G2
       cell's coupling choice (plan step 8)
   * - R4-8
     - ``falselock`` stepping outward by 0.05 % of drive reports a 0.1 % lock as 0.05 %
     - medium
     - brackets bisected to 0.01 % of drive, scaled by amplitude, in ``heamix::bench
       falselock``
     - not built: ``heamix::bench falselock`` is ``unbuilt:heamix_bench`` (issue 24)

Findings of the review after the lock bench (a clean clone of 6c616dc, run as a new user
would and read file by file). Each covering test fails on the code of 6c616dc and passes now,
except where the row says otherwise:

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix
     - test that covers it
   * - LB1
     - ``-fin 4`` (scale word forgotten) ran 688 us of ring for hours; ``-fin 4e99`` reached
       ngspice; ``-corners {}`` returned nothing without a word; each left a run folder
     - medium
     - ``-fin`` within 50 % of the design's input frequency (the error names the range), a
       non-empty list of the kit's corners each once, ``-vinj`` at most VDD, a positive
       ``-jobs``, a built ratio, a readable netlist file, all before the first folder
     - ``tests/bench.test``: bench-1.fin_noscale, fin_huge, fin_below, fin_above,
       corners_none, corners_twice, corners_garbled, vinj_over, dir_netlist (each also asserts
       that no folder was made); bench-1.fin_edge_* (the range's ends pass, on 6c616dc too). On
       6c616dc bench-1.fin_noscale does not fail in bounded time: it runs the 688 us transient,
       which is the bug
   * - LB2
     - ``heamix::size``, ``schematic``, ``layout``, ``sheet`` gave Tcl's "invalid command
       name"; bare ``heamix::bench`` Tcl's argument error; a directory or empty file read as a
       channel error or a missing key; ``nokit`` did not name the file; a 0.1 um width, a 1e6
       um width, ``ibias 1`` and ``fin 4e15`` were read
     - medium
     - one line naming the row of ``signoff/pending`` for each command and bench kind not
       built; bare ``heamix::bench`` prints kinds and options; the reader says "is a
       directory" or "is empty" and names the file in the kit's error; each finger from the
       kit's least to 100 um (the model bins' end), fingers and copies 1 to 64, ``fin`` 0.1
       to 40 GHz, ``ibias`` 1 uA to 3 mA
     - bench-1.unbuilt_*, bench-1.bare, bench-1.lock_no_dict; ``tests/dict.test``: dict-3.3,
       dict-3.4, dict-3.6, dict-4.1, dict-8.range_* (each bound just inside and just past; the
       cases just inside pass on 6c616dc too)
   * - LB3
     - a pass of 22 to 34 transients printed nothing until it ended; runs on the schematic
       and on the extraction shared one folder, the second overwriting the first
     - low
     - a flushed first line (corner, netlist, run folder, runs planned) and a line as each run
       ends (folder, verdict, output frequency, count); the default folder ends in the
       netlist's source
     - bench-5.progress, ``tests/spice.test`` spice-2.ended, bench-9.given
   * - LB4
     - without ``-netlist`` the bench ran the schematic, which lacks the wiring and reads
       "unlocked" with no hint; the README's example needed an extraction that ``make all``
       does not build
     - medium
     - ``make extract``; the default netlist is the extraction when it exists, else the
       schematic with a one-line warning that names what it lacks and ``make extract``
     - bench-9.extracted, bench-9.schematic, bench-9.warning, bench-9.warning_one_line
   * - LB5
     - verdicts such as "off by -0.551" had no unit, and "no output at fo" was printed for a
       ring running at another frequency
     - low
     - each detector's reason gives what was measured, in GHz, %, mV and degrees ("output at
       2.5000 GHz, not at fo 1.0000 GHz: mean period -60.000 % off")
     - ``tests/detect.test``, detect-5.words_fast
   * - LB6
     - the stored-edge check ran only the edge and one step beyond, so a band with a hole
       inside read whole: locked 3.5 to 4.5 GHz but for 4.10 to 4.20 read 25 %, where the
       grid finds 15.79 %
     - high: a band would read wide
     - the check also runs the grid's points inside the stored edge; the band ends at the
       first unlocked point outward from fin, by bisection from the points run, and a lock
       beyond the edge sends the grid on outward. A hole narrower than the check points'
       spacing (a third of the edge's distance from fin) is missed, as the grid misses it
     - ``tests/band.test``: band-2.hole_inside (the review's case), band-2.hole_grid,
       band-2.check_points, band-2.check_runs, band-2.stored_pass, band-2.lo_* and hi_*
   * - LB7
     - ``falselock::two_kick`` read a pair held in both runs with no phase reading as "no
       ring", no false lock: an undecided result passed
     - high
     - counted as a false lock, naming the run with no phase. The two-kick pair is gone since
       the fourth review (R4-1); the rule holds on: a chase that cannot end, and a settled run
       at D that is off drive/R after a second round, count as false locks, naming why
     - then ``tests/falselock.test``, falselock-3.no_phase_first and no_phase_second (removed
       with the pair); now falselock-2.chase_end_* and falselock-4.judge_mid_* (undecided
       states), and the bench's line "undecided, counted"
   * - LB8
     - the trim's pick of the closest run had no case in both orders; flipping its comparison
       passed every test
     - medium
     - cases added; the code was right
     - ``tests/band.test``, band-4.best_first, best_last, best_below (each fails with the
       comparison flipped; on 6c616dc they pass, since the code was right)
   * - LB9
     - a log without ngspice's CPU line gave -1, which the tally's ``max(0, ...)`` turned into
       0 CPU-s
     - low
     - a missing log, a missing line or a garbled or negative number fails the run in one line
       naming the log
     - ``tests/bench.test``, bench-8.cpu_no_line, cpu_garbled, cpu_negative, cpu_empty,
       cpu_no_log
   * - LB10
     - the dead-ring rule was written twice (``detect.tcl`` and ``falselock.tcl``)
     - low
     - one proc, ``heamix::detect::dead``, read by both
     - ``tests/detect.test``, detect-5.dead_* (each limit just inside and past; the
       false-lock output frequency reads 0 for a dead ring)
   * - LB11
     - tests that could not fail: dict-1.3 compared a value with itself; dict-1.1, dict-1.2
       and spice-2.cores accepted what the code returned; layout-1.1 re-checked the size rows
       that the sign-off command judges; Magic ran under a 25-second time-out; ``make test``
       printed "Sourced 0 Test Files"
     - medium
     - each compares with values written in the test (the committed design's values, a small
       file's dict, the core count under ``taskset -c 0`` and ``0,1``); layout-1.1 removed;
       no time-out; ``tests/all.tcl`` prints each file's counts and removes an empty
       ``build/tests``
     - dict-1.1, dict-1.2, dict-1.3, spice-2.cores_0, spice-2.cores_0,1 (all but dict-1.3
       pass on 6c616dc too: they test a reader and runner that were right; dict-1.3 fails
       there, since the old reader took a 0.41 um width)
   * - LB12
     - bench-4.edge_drift, the case for finding P1, was skipped in every CI run: the
       extraction existed only inside ``signoff run``
     - medium
     - ``make test`` depends on ``make extract``, and ``.ci/run`` runs ``make extract`` before
       it; the case fails, not skips, without the extraction
     - bench-4.edge_drift in every CI run (it passes on 6c616dc too where the extraction
       exists; what changed is that CI now builds it first)
   * - LB13
     - documents: the detector sweep named a machine path; the README's false-lock paragraph
       left out the pair held in one run; the configuration said "about 24 transients"; the
       hand-sizing record named no commit in sections 2 to 5 and 7; the README did not list
       the commands; the lock bench record gave no edge error against longer runs
     - low
     - the sweep's generator writes paths from the project's root (``heamix::project_path``);
       the README lists every command, its options and returns; the record states the edge
       check against 1.2 us runs
     - ``tests/dict.test``, dict-11.path_*; ``doc/detector-sweep.md`` and
       ``doc/edge-long.md``, each written by its study

Findings of the false-lock study on the second cell (the redesign record, section 9: probe
copies of the schematic netlist with the extraction's wiring as stand-ins, three attempts at
the layout, each with the long form at the three corners):

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - FL1
     - the cell locks at ratio 3 and 5 at every corner: the drive comes in through I4P, I4N
       and the tails; at ratio 3 it mixes with the 2 fo that the tails of stages 0 and 2 (1
       and 3) leave at X02 (X13) where the two stages' wiring differs, at ratio 5 it is mostly
       the difference between each stage's P and N wiring; not a stray coupling of the drive
       into the ring (with those couplings moved to VSS the lock widens)
     - high
     - none that removes it: three layout attempts narrowed the tt ratio-3 lock from 0.3437 %
       to 0.1375 % of the drive; ``false_lock`` stays in ``signoff/pending`` with its best
       figure (the redesign record, section 9.7)
     - ``studies/falselock_path.tcl`` (ext, sym4, pn, sym4_tail, cut_drive, the amplitude
       runs); the sign-off pass, ``lock4``, in every CI run
   * - FL2
     - the floorplan cannot be drawn with the ring's two-stage symmetry: a ring with an odd count
       of inversions has an odd count of crossing links, the symmetry pairs the links, a
       crossing link's two wires are not mirror images, and the tail row puts T_0 outside T_2
     - high
     - not mended: it needs a new floorplan (every link drawn alike, T_0 and T_2 in equal
       places), not attempted; the reason of the ``false_lock`` row says so
     - the redesign record, section 9.4 (reasoning, with the drawn run lengths of attempt 3)
   * - FL3
     - VTUNE's trunk ran between stage 3's ring trunks and not stage 1's (2.46 against 0.39 fF);
       stage 1's two trunks lay 1.1 um apart against stage 3's 3.0 um
     - medium
     - ``heamix::layout::ring_trunks``: stages two apart at the same distances from their
       axes; VTUNE on the centre line (attempt 1, 27893e5)
     - ``tests/layout.test``, layout-7.8
   * - FL4
     - OUT0N ran 14 um beside a VSS track, its image OUT2N beside none (4.27 against 2.86 fF)
     - medium
     - a free track between a channel's ring-node tracks and the rest (attempt 2, 33c10ff)
     - ``tests/layout.test``, layout-4.gap.*
   * - FL5
     - the tail sources' trunks S2 and S3 ran 2.6 um beside OUT3P and OUT1P, with no image on
       stages 1 and 3
     - low
     - other trunks kept 3 um from a ring trunk where their runs meet (attempt 3, 1da095e)
     - ``tests/layout.test``, layout-7.9
   * - FL6
     - attempt 2's code put the free track into channels with no ring node too (2.8 um of
       height), and with no gap asked for it still kept the other nets off the ring nodes'
       tracks (found by layout-4.nogap.*, written with the mend)
     - low
     - the gap only after leading nets and only when asked (1da095e, a7ff996)
     - ``tests/layout.test``, layout-4.gap_none_lead and layout-4.nogap.*
   * - FL7
     - the kept cell (attempt 3) gives up margin for its narrower locks: divide-by-4 range at
       ss_hot 19.924 % against 20.986 %, divide-by-2 45.885 % against 48.568 %, 9 % more area (5027.9 against 4615.5 um^2, the sign-off runs of a7ff996 and ef665f2);
       at 1.62 V two corner crossings now miss the divide-by-4 row (slow, 125 C, high passives
       12.955 %; fast, -40 C, low passives 14.542 %) and tt reads 15.000 %
     - medium
     - not mended: every binding row but ``false_lock`` holds at the three corners; stored
       trims and edges renewed by the long form on that cell; both crossings listed under
       ``crossing:`` in ``signoff/pending``
     - the long form (the redesign record, section 9.6); ``lock4`` and ``lock2`` in every CI
       run; ``studies/corner_cross.tcl`` (the corner-crossing record, section 2.1)
   * - FL8
     - on the kept cell the divide-by-2 bench reads its ss_hot high edge one step wide:
       1.21 us runs from the DC point lock at 2.460 GHz and not at 2.465 GHz (output 0.17 %
       off, slipping), where the bench, from the settled bias, reads 2.465 GHz locked; by the
       long runs the range is 45.69 %, still over 40 %. At tt and ff_cold the long runs lock
       one step past the stored high edge (narrow, the safe side)
     - medium
     - not mended here: the divide-by-2 input keeps 42 settled periods above fin (finding
       R4-2 lengthened only the divide-by-4 input's); the case stays in as a listed miss
     - ``tests/bench.test``, bench-4.div2_edge_slip (knownMiss: the bench reads 2.465 GHz
       locked); ``doc/edge-long-div2.md`` on a7ff996

Findings of the sizing tool's step (``heamix::size``, the plan, section 4; the model against
the lock bench, ``studies/model/README.md``):

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - SZ1
     - BSIM4's ``cgg`` and ``cdd`` operating-point probes leave out the overlap capacitances:
       the model read the next pair's gate 37 % low on the signed-off cell's ring node
     - medium
     - the kit's file sums ``cgg + cgdo + cgso`` for a gate and ``cdd + cgdo + capbd`` for a
       drain
     - ``tests/char.test``, char-4.2 (the node's devices against an AC run's admittance, 3 %)
   * - SZ2
     - the model's ring is fast near its trim: its trims sit 0.03 to 0.04 V above the schematic
       rings' own, where those run 17 to 32 % below fo or do not start within the free-running
       bench's count (three of six points), so the lock bench at a sized dict's stored trims
       would not lock at fin
     - high
     - not mended: the stage delay from the small-signal output conductance at balance is the
       factor off; a large-signal delay is not tried yet. The README and the study tell the
       user to run the lock bench with the trims removed, or the long form, before trusting
       a sized dict's point at fin
     - ``studies/model/run.tcl`` on c215fbe (``studies/model/table.md``, section 1)
   * - SZ3
     - the lock bench's trim with no stored trim (secant steps from the middle of the dict's
       VTUNE range) did not reach the signed-off cell's fo in six steps on its schematic with
       the stand-ins (f0 0.744 and 0.803 GHz at tt and ss_hot), so fin did not lock and both
       bands read empty; the study has no band of that cell
     - medium
     - not mended: the sign-off passes run from stored trims; a start nearer the steep part of
       the tuning curve, or more steps, is for the lock bench's next change. On the sized
       designs the bench's divide-by-2 search also reached both ends of its grid (a band of at
       least 64 %), so the study measures no divide-by-2 error
     - ``studies/model/results/ilfd4_sky130.txt`` (trim_how) and the sized designs' results
   * - SZ4
     - the free-running deck ended its transient at ``%.6g`` of the window's end: at fo 1.125
       GHz that fell 3 fs short and the reader called the run truncated
     - medium
     - the transient's end written to 12 digits, as the window reads it (ffe3fb4)
     - ``tests/freerun.test``, freerun-7.tend
   * - SZ5
     - two sizings at once shared a characterisation folder and one read the other's
       half-written tables
     - low
     - each run in a folder of its own process, renamed into the cache when it ends; a cached
       run that does not read is run again
     - ``tests/char.test``, char-3.3 (cold, warm and spoiled cache)
   * - SZ6
     - the loop first widened I4 for a short divide-by-4 band, but the model's band falls as
       I4 widens (19.6 % at 16 fingers to 4.1 % at 64 on the signed-off cell's counts at
       ss_hot: the gate takes more of the drive and its share into the tails falls), so the
       step could only make a short band shorter, and its bound could not be reached
     - medium
     - the knob is C4's plate, up to the kit's largest (the drive rises toward vinj/2); the
       three sized dicts of the study never used the step and are unchanged. The divide-by-2
       side of the bound (the tail at gm/Id 20 /V) has no test yet
     - ``tests/size.test``, size-2.11 (its first form found it)
   * - SZ7
     - ``-wiring`` joined its stand-in capacitors onto the deck's comment line, where ngspice
       read none of them: the model study's first run (ffe3fb4) measured rings with no wiring
       at all (1.9 times fo at the model's trims) and its record drew a wrong conclusion from it
       (that the stand-ins load the ring half as much as the drawn wiring)
     - high
     - each stand-in on a line of its own (c215fbe); the study run again on c215fbe, the first
       run's figures withdrawn. Found by reading the change again, not by a test: the deck
       tests matched each stand-in's words anywhere in the deck
     - ``tests/bench.test``, bench-9.wiring_deck, and ``tests/freerun.test``, freerun-7.wiring,
       now read each stand-in as a line of its own

Findings of a review of commit c16f0ec, run on a clean clone as a new user would and against a
second simulation (issue 30, "Repairs after sizing"):

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - RS1
     - ``bench lock`` and ``bench freerun`` without ``-netlist`` ran
       ``build/extracted/heamix_ilfd4.spice`` whenever it existed, whatever dict they were
       given: a sized dict was benched on the signed-off cell's extraction
     - high
     - ``make layout`` writes beside the layout's Magic script the record of the dict it was
       drawn from (its kit and every device's size, ``heamix::drawn_key``), ``make extract``
       copies it beside the extraction, and a bench runs the extraction only for a dict with
       the same key; any other dict runs its own schematic netlist, with one line saying whose
       extraction it is. A missing or garbled record owns the extraction for no dict
     - ``tests/bench.test``, bench-9.owner_drawn_a and owner_drawn_b (two dicts, the record of
       each in turn), bench-9.record_* (no record, a garbled one, one of another form),
       bench-9.drawn_key; ``tests/netlist.test``, netlist-10.drawn
   * - RS2
     - from ``heamix::size`` to a bench took hand work: writing the netlist, removing the model's
       trims (0.03 to 0.04 V high, where the ring runs slow or not at all), copying wiring
       stand-ins from a study, passing ``-netlist``
     - medium
     - ``heamix::size`` writes the model's trims under ``predicted trim`` and its wiring
       estimate (16.5 fF a ring node) under ``predicted wiring``, and leaves ``bias trim``
       empty; both benches then run the dict's schematic with that wiring and trim the ring
       from the model's trim (a bracketed secant: a run where the ring does not run counts as
       too slow; 8 runs at most). The reader checks both keys. The three dicts of the model
       study were written again in that form; the study's results were not run again
     - ``tests/size.test``, size-4.1; ``tests/bench.test``, bench-9.plan_* and
       bench-11.freerun_predicted (a stand-in that does not run at the predicted 0.66 V:
       trimmed to 0.6 V in 4 runs); ``tests/band.test``, band-4.dead_start, dead_low;
       ``tests/dict.test``, dict-8.range_ptrim_* and pwire_*; the README's example (the 4 GHz
       request at tt), run on commit 2d2e83a
   * - RS3
     - when the band search reached its grid's end the pass printed ``range_pct 57.247`` and
       ``centre_err_pct 0.000`` as measurements; only the band's line said "grid end"
     - high
     - a side not found is marked (``bound``); in tclsh the pass prints ``>= X``, the edge as
       ``>= F`` or ``<= F`` and the centre as undetermined; under the sign-off command the
       range prints its bound's number (the "at least" row passes only where that number meets
       it), the flag ``range_pct_is_bound`` beside it, and no centre figure, so that the centre's
       row fails as undecided; a false lock past an open side counts. The model study's results
       carry the flag from its next run; the search was not widened
     - ``tests/band.test``, band-1.bound_* (each side open, both, none, an empty band);
       ``tests/bench.test``, bench-10.figures_* (both modes, each side, 14.999 and 15.001 under
       the sign-off command) and bench-10.in_band_* (each side, open and found)
   * - RS4
     - on a sized design the trim stopped after six secant steps 3.8 % from fo and the pass
       read the band there as usual
     - high
     - a search that does not converge within its count (8 runs) is its corner's error: one line
       naming the corner, the last run's VTUNE and f0 and the closest, nothing reported from that
       corner, the other corners run, and the command fails naming the corners. A target past a
       rail still ends at the rail, printed, as the plan says
     - ``tests/bench.test``, bench-11.lock_trim_fails and freerun_trim_fails (a stand-in whose f0
       jumps across fo at 0.9 V); ``tests/band.test``, band-4.jump, dead, dead_everywhere,
       converged_*
   * - RS5
     - a dict named ``../../../escape`` made ``bench freerun`` write its run folder outside the
       project; ``-1``, ``1u``, ``{`` and ``{}`` were taken as names
     - medium
     - the reader takes a name of one word of letters, digits and ``_`` starting with a letter,
       as ``heamix::size`` takes ``-name``
     - ``tests/dict.test``, dict-8.range_name_*; ``tests/bench.test``, bench-1.name_escape
   * - RS6
     - a bench into an existing read-only ``-dir`` ended in a raw EPERM; ``main.tcl
       netlist|layout`` into a read-only folder gave a line without ``heamix:``; ``-idd 3`` ran
       three characterisations and then stopped on area; ``-idd 1e9`` blamed a ``-name`` never
       typed; the bound's line read ``heamix: heamix::size: ...``; ``-o`` outside the project
       printed only the file's name
     - low
     - every folder is checked before the first file (``heamix::writable_dir``: a folder that
       refuses files, read-only or marked immutable, which refuses root too, is one line naming
       it); ``-idd`` within the kit's 0.1 to 30 mA, checked before the characterisation; one
       prefix; the path written printed whole outside the project
     - ``tests/bench.test``, bench-1.dir_readonly_lock and _freerun; ``tests/netlist.test``,
       netlist-10.readonly_netlist and _layout; ``tests/size.test``, size-1.idd_* (3 A, 1e9 A,
       just past and inside each end), size-1.prefix, size-1.o_outside, size-1.o_readonly
   * - RS7
     - the README's set-up came after a long account; the history of CI times filled its set-up;
       the first-look deck printed a value in Hz under ``fin_ghz``
     - low
     - the set-up first, each command with what it does and its time on 2 cores; the history in
       the lock bench record, section 11; the deck prints GHz under ``fin_ghz``
     - the README; both first-look decks run once after the change
   * - RS8
     - found while the README's example was checked by a second simulation: ``bench freerun``
       with a ``-dir`` relative to the working folder wrote the gain run's deck with a relative
       path to its schematic, which ngspice, running in the run folder, could not find; the
       bench failed
     - low
     - both benches take ``-dir`` by full path once it is checked
     - ``tests/freerun.test``, freerun-2.relative_dir
   * - RS9
     - found by the same second simulation: the ring's f0 still rises after the benches'
       windows as its bias settles. ``studies/freerun_settle.tcl`` (on commit 5f9a5d0;
       windows of 40 periods from balance at the stored trim, or the trim the example found) reads, in
       windows ending at 60, 130, 170 and 340 periods: the 4 GHz sized dict's schematic with
       the model's wiring at tt, VTUNE 0.5744 V: 994.34, 999.73, 1002.16, 1003.15 MHz; the
       signed-off extraction at tt: 999.39, 999.98, 1000.35, 1000.60 MHz, and at ff_cold:
       999.00, 999.77, 1000.09, 1000.19 MHz. The free-running bench reads the first window,
       the lock bench's trim the second, so on the sized design the two read f0 0.55 % apart
       at one trim and the settled ring runs 0.3 % above the trim's target; a review's 2.4 us
       runs of the signed-off cell read ff_cold's f0 0.57 % above the bench's
     - medium
     - not mended here (issue 30 does not reach the benches' windows); on the signed-off cell
       the drift to 340 periods is 0.12 % of fo, against a band centre allowed 10 %. The
       windows' settling is for the sign-off's cost step (the plan, step 7b), which sets the
       settles from the bias network's time constant
     - ``studies/freerun_settle.tcl`` (the three runs above)
   * - RS10
     - the schematic (issue 23) draws one stage cell for the four stages, so a stage resized on
       its own, as the planted fault ``load_swap`` resizes stage 1 in the device list that the
       netlist writer and the layout read, would leave the schematic of record unlike the layout:
       ``lvs`` would fail and the extraction's benches would not run, so the fault would read as
       caught for the wrong reason
     - high
     - ``heamix::schematic`` reads each stage's devices from the device list; stages whose
       devices take the same roles share ``heamix_ilfd4_stage``, and a stage that differs gets a
       cell of its own (``heamix_ilfd4_stage_1``); a stage device joined otherwise than the stage
       is drawn is a one-line error, never a redrawing
     - ``tests/schematic.test``, schematic-3.stage_differs (the load_swap change applied to the
       device list in the test: two stage cells, and the writer's devices in xschem's netlist)
       and schematic-3.joined_otherwise; schematic-2.devices (the 60 device lines of the netlist
       writer in xschem's netlist, stages expanded)
   * - RS11
     - xschem writes the kit's symbols in their simulation form, with the kit's junction-area
       and diffusion-square estimates on every device, while the schematic of record (their LVS
       form) and the netlist writer's have none (the extraction gives the drawn ones); a
       testbench netlisted as a user's simulation is then not the circuit the benches run. Seen
       while this step was built: in that form, at tt with VTUNE 0.6023 V and the 16.5 fF
       stand-ins, the ring ran well below fo and the point at 4 GHz read unlocked (that run's deck
       was not kept, so no figure is given). xschem's LVS form makes the top a subcircuit, so a
       testbench cannot be netlisted in it
     - medium
     - each device instance takes its symbol's LVS format (named in the kit's file) as its own,
       so both forms write the same device lines
     - ``tests/schematic.test``, schematic-4.tb_point (the testbench's deck holds the same
       devices as the netlist of record, and its point at fin agrees with the bench's on that
       netlist)
   * - RS12
     - the schematic has no wiring: on it the ring runs fast and fin does not lock at the
       extraction's trim. ``heamix::bench lock $d -ratio 4 -fin 4e9 -netlist
       cells/heamix_ilfd4.spice`` at tt, VTUNE 0.6023 V, reads unlocked, the output at 1.8076 GHz
       (run on the tree of 2da2199, before this step; the bench's deck text is the same since,
       compared by diff on four decks); with 16.5 fF on each ring node (``-wiring``) it reads locked at
       1.000000 GHz
     - medium
     - the testbench carries stand-in capacitors on the eight ring nodes: the dict's predicted
       wiring, else the kit's wiring estimate ``wire_ring`` (16.5 fF, the mean ring node's whole
       extracted capacitance on the signed-off cell), and says which on the sheet
     - ``tests/schematic.test``, schematic-4.tb_point
   * - RS13
     - in an xschem attribute a double quote is read as a quoting mark: the testbench's control
       block lost the quotes of ``window_start`` and ``window_end``, which the measurement needs
       to keep 12 digits, and its ``results_by`` line was cut at the first comma
     - medium
     - the control block is evaluated by Tcl as xschem netlists it (``tcleval``) and writes each
       double quote as ``[format %c 34]``
     - ``tests/schematic.test``, schematic-4.tb_point (the testbench's window equals the
       bench's exactly) and schematic-4.tb_premises
   * - RS14
     - the kit's xschemrc opens a listening TCP port for a waveform viewer at start-up, also in
       batch; runs of xschem at once (make, the tests) would each search for a free port
     - low
     - the project's xschemrc sets no port
     - the xschemrc
   * - RS15
     - the benches' ``cpu_s``, and every CPU figure in the records before issue 32, was
       ngspice's "Total analysis time". That is the run's elapsed time. Two copies of one deck
       on one core read 2.86 s each, for 2.86 s of CPU together. A cost table built on it
       charges a run for the time it waited for a core, so runs that shared a core look dear
     - medium
     - each run writes its ngspice process's user and system CPU into ``cpu.txt`` (the shell's
       ``times``), and ``cpu_s`` sums those (3580eda). A missing or garbled record fails,
       naming the file
     - ``tests/bench.test``: bench-8.cpu and bench-8.cpu_* (the record's forms); bench-8.cpu_runs
       (two runs of different lengths, each at most its elapsed time and the longer at least 1.4
       times the shorter)
   * - RS16
     - the largest time step looks like a free lever: section 4 of the lock bench record found
       the same decisions at 20 ps at seven points of the first cell, for 39 % less cost. On the
       present cell 20 ps changed decisions. ``lock2`` read the stored high edge at tt and
       ff_cold not locked and bisected it 0.2 % lower, a chase run read its output 0.17 % lower,
       and free-running runs read f0 650 to 1350 ppm lower
     - medium
     - the step stays 10 ps; the solver changed instead (KLU), which read every run of the
       sign-off the same
     - ``studies/bench_variant.tcl``, variant step20, ``lock2`` at three corners on the sign-off
       run of 3580eda (the lock bench record, section 12.3); ``studies/bench_compare.tcl`` on
       the sign-off runs of 3580eda and 7c4b3d0 for the solver
   * - RS17
     - the extraction writes every finger as its own transistor, with the layout's dummies:
       184 instances where the schematic has 54. The transistor models take most of a run's
       CPU, once for each instance, so every lock run paid about three and a half times for the
       same circuit
     - high
     - the lock runs read the extraction with its parallel fingers merged into one instance of
       ``m`` fingers each, the areas and perimeters summed on each net, and the dummies whose
       four terminals share one net left out (``heamix::netlist::merge``). Mismatch is drawn once
       an instance, so the free-running bench's samples read the netlist as given
     - ``tests/netlist.test``, merge-1.* to merge-3.* (the sums by hand, both orders, the lines
       left as written); ``tests/bench.test``, bench-12.merge_same (a run of the extracted cell
       as given and merged: 1 ppm, 0.1 ps); ``studies/bench_compare.tcl`` on a sign-off run
       with the merge and on the CI run of b3fb762, each against the CI run of 6f4fac1
       (94 lock runs, every verdict the same; the lock bench record, sections 13.3 and 13.4)
   * - R5-4
     - a warm start from a locked run tests hold, not acquisition (the plan's review, R5-4)
     - high
     - no warm start was added: every run still starts from the DC point with only the slow
       bias nodes set from the settled run at fin. The one change kept, the solver, left every
       run's verdict, output frequency and figure as printed
     - the run-for-run comparison of the sign-off runs of 3580eda and 7c4b3d0 (the lock bench
       record, section 12.3); ``tests/bench.test``, bench-5.pulled_lock3 and
       bench-5.lock3_phases (the 0.1 % stand-in lock from four start phases), in every CI run
   * - R5-5
     - the listed levers reach about 11 %, not half (the plan's review, R5-5)
     - high
     - measured, not met. On the sign-off run of 3580eda the false-lock judgement's settled runs
       take 41 % of the benches' CPU, edge checks 27 %, the runs at fin 15 %, chases 8 % and the
       free-running bench 6 %. KLU took 7 to 14 % off with no reading changed. 20 ps was
       rejected (RS16). The inner edge points (11.5 %) and the bias network's time constant
       (the runs at fin) are not taken. A lever not on the list, the extraction's fingers
       merged (RS17), cut each lock run's CPU to 28 to 31 % with every verdict the same; the
       sign-off's benches then took 34.7 CPU-min, half of 69.8, and CI 25 min 17 s
     - the cost table (``studies/bench_cost.tcl`` on the sign-off run of 3580eda, the lock
       bench record, sections 12.2 and 12.5); the clean-clone CI on 2 cores of the commit
       that lands KLU and of b3fb762, which lands the merge (the lock bench record, sections 11
       and 13.4)
   * - DS1
     - the README gave VTUNE as the corner's trim alone: a trim held over temperature, VTUNE
       above its trim, or a fast supply ramp when slow and cold stops the lock
     - low
     - its lock bench section states all three
     - documents only

2. Cases of the second review
-----------------------------

Each case says whether it holds for the plan, what was run, and where its rule lives. A rule
for a part not built yet is named in the reason of the ``unbuilt:heamix_bench`` or
``unbuilt:ringvco_sky130`` row of ``signoff/pending``, so that it goes into that part.

SR1: false locks near the free-running frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Holds for the plan: drives only at the band's edges and quarter points never reach a ratio-3
or ratio-5 lock confined to a few percent around f0, and ``false_locks`` would read 0.

Built at first: ``lock4`` also drove IN4 at 3 and 5 times f0 x (1 - 0.02) and f0 x (1 + 0.02),
keeping the test that the output moved off f0 toward drive/3 or drive/5. In the sign-off run of
0b2a613 the four drives near f0 read no false lock at any corner. A ratio-5 drive raised and a
ratio-3 drive lowered the ring's own frequency by up to 1.2 % and 0.7 % at tt, unlocked.

Replaced after the fourth review (R4-1): on the second cell a drive near 3 f0 moves the ring
4 % down and one near 5 f0 0.5 % up, and the cell locks at ratio 3 and 5 where drive/R meets
the ring's frequency under that drive, which no fixed drive hit. ``lock4`` now chases that
drive by secant steps on short runs and judges a lock there (the plan, section 5.3 step 4;
``heamix/falselock.tcl``); the fixed drives are gone. A grid at tt showed one crossing of
drive/R at each ratio, and long runs around each chased point showed one lock interval
(row R4-6).

SR2: the input DC level sets the MOS coupling capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Holds. An AC run of the coupling device alone (nfet w 4 l 2, gate on the pin, source and drain
on the internal node held at 1.1 V, tt, 4 GHz; deck ``tests/cases/coupling_cap_cv_sky130.sp``,
ngspice-45) gave about 2 fF with the pin at 0 to 1.0 V, 7.8 fF at 1.5 V, 39.5 fF at 1.8 V and
55 fF at 2.0 V: the capacitor works only with the pin about 0.7 V above the bias node. The
first-look decks drive IN4 on a 1.8 V common mode. The stated input DC range, 1.7 V to VDD,
comes from the first sizing pass and was not re-measured on the present sizes.

Mended in the second cell (the redesign record, section 5): CT and C4 are the kit's MIM
capacitor, 7 um x 7 um, drawn by its generator. ``tests/cases/mim_cap_cv_sky130.sp`` reads it at
102.245 fF at every pin level from 0 to 2 V (the MOS coupling beside it: 1.97 fF at 0 V, 56.6 fF
at 1.8 V), within 1.1 % of the kit's area and edge values by hand. The stated input DC range is
0 V to VDD; the benches drive at 0.9 V, mid-supply, since the coupling has no worse end. A bench
in which the VCO drives IN4 is still to come with the VCO (``unbuilt:ringvco_sky130``).

SR3: a ring that cannot start by itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The named failure did not show, but a related one did. On the present sizes every
free-running point on the extracted cell at three corners started from the DC operating point
with a 1 mV kick (hand-sizing record, section 4; those runs were not kept). The first sizing
pass found a common-mode latch: four stages invert the common mode an even number of times, so
the DC point and the transient can settle with stages 0 and 2 high, 1 and 3 low and the tails
off (ff_cold at VTUNE 0.45 V and above; tt with IBIAS 350 uA). A bench started from a set
imbalance hides it.

Rule for ``freerun``: at each corner's trim, start once from the balanced DC operating point
with about 1 mV of imbalance, and report no oscillation (``f0_mhz = 0``,
``phase_err_deg = 180``) when the ring does not grow to full swing.

Built: ``heamix::bench freerun`` and sign-off bench ``freerun`` start from the operating point
(no ``.ic``, no ``uic``, ``tests/freerun.test``, freerun-6.no_ic; all eight ring nodes at
1.2312 V at tt) with a 40 aC kick into OUT0P
and allow 20 periods before the window; a stage still growing at the window's start (its first
period's swing under 0.95 of its last) reads as not grown. On the extracted cell every corner
grew within 2 periods. The kick does not decide the start here: with no kick the solver's own
disturbance of the balanced point also starts the ring (0.51 V over the first nanosecond at
tt), so the bench shows that this ring starts from balance, not that it grows from exactly 1 mV
(``tests/freerun.test``: stand-ins reaching full swing just inside and just past the count).

SR4: phase error measured at the typical VTUNE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Holds for the plan: ``freerun`` at the tt trim at every corner measures a ring that is not at
the output frequency at ss_hot and ff_cold.

Built: ``freerun`` reads the corner's own stored trim (a corner with none is a one-line error
before any file), and the mismatch samples keep the tt trim fixed; ``tests/freerun.test``,
freerun-6.deck_trim (the ss_hot deck at ss_hot's own 0.35 V, against tt's 0.36 V) and
freerun-5.no_trim (a corner with no stored trim fails, and no folder is written).

Rule for ``freerun``: run at its own corner's stored trim, and keep that trim fixed over the
mismatch samples, so that the drift row still shows drift.

SR5: a disagreement counted as no false lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Holds for the plan: a point where the detectors disagree is taken as unlocked, which passes
the false-lock row. The detectors are built, and two fixtures make them disagree, one in each
order: ``am`` (edges held, amplitude modulated: detector 1 locked, detector 2 unlocked) and
``late`` (one slip early in the window: detector 1 unlocked, detector 2 locked).
``tests/detect.test`` (detect-1.am, detect-1.late, detect-2.*) reads both, and
``tests/bench.test`` (bench-5.am, bench-5.late) runs both through ``lock4`` in sign-off
mode, where the point at fin is taken as unlocked and ``disagreements`` counts it.

Built at first: at a false-lock drive, either detector's lock counted when the output moved off
f0 toward drive/3 or drive/5, and a disagreement ran once more with twice the window. Since the
fourth review (R4-4) the detectors do not judge a chased drive: with a 1e-3 period tolerance
and a 78-period window they read a free ring 0.055 % off drive/R as locked. The judged runs
read the output frequency against drive/R within 100 ppm instead, and an undecided chase or
judgement still counts as a false lock (``tests/falselock.test``, falselock-2.chase_end_* and
falselock-4.judge_mid_*). At the band's points the detectors' disagreement is still read as
unlocked and counted, as above.
