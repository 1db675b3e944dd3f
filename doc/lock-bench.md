# Lock bench of heamix_ilfd4: the divide-by-4 band

The lock bench runs transients of the divider and reads each with two lock detectors; one
pass per corner finds the ring's free-running frequency at its trim, the point at fin, the
band's edges and the false locks at ratio 3 and 5. This record gives the runs, their counts,
the detectors and their fixtures, what a run costs, the slow bias of the divide-by-4 path and
how the bench meets it, the pass, the checks of its figures against a hand calculation and a
second simulation, the sign-off figures, and the time of the project's CI on 2 cores. Every
figure names the run that made it; the runs were on ngspice-45 and the SKY130 kit under
`$PDK_ROOT`.

## 1. The run

One ngspice process a run, `set num_threads=1`, in a run folder of its own (`heamix/spice.tcl`;
`-jobs` runs at a time, the core count by default, in tclsh and under the sign-off command).
The deck of a point (`heamix/bench.tcl`):

- VDD at the corner's supply; IBIAS from the dict (250 uA) drawn from VDD, so the supply
  current includes it; VTUNE at the dict's trim for the corner (tt 0.36 V, ss_hot 0.35 V,
  ff_cold 0.36 V);
- IN4 driven 300 mV peak differential (150 mV a side, 180 degrees apart) on the dict's input
  DC level, 1.7 V, the lower end of the stated input range 1.7 V to VDD, where the gate-on-pin
  coupling capacitor is weaker (the project's design review, case SR2); IN2 idle at 1.8 V;
- 10 fF on each output port; a kick of about 8 fC into OUT0P (20 uA for 0.4 ns), since a
  balanced ring under a symmetric drive need not leave balance in a simulator;
- a free-running point (the trim and f0) has no drive: IN4 sits at its DC level, and a sine at
  fin computed in the control lines stands as the reference of the phase reading;
- every point after the settled run at fin starts with the divide-by-4 gate bias nodes G4P and
  G4N at that run's window means (`.ic`; section 5);
- `.tran` to the window's end with a largest step of 10 ps; then `heamix/lock_measure.spice`
  writes the run's results file `lock.out`: the window, the peak-to-peak differential output,
  the mean supply current, one rising edge of the drive, every rising edge of OUTP-OUTN in the
  window (counted first, so that no `meas` runs off the data), and ngspice's `fourier` table;
  the deck then writes the window means of G4P and G4N to `bias.out`.

A run fails, with one line naming its folder, when ngspice exits non-zero or logs an error or
an aborted run, when the results file is missing, holds a line of no known form or lacks a
part, or when its data end before the window does. No oscillation and no lock are results.

## 2. Counts

Sized by Adler from the planned edge resolution r = 0.25 % of fin and the least half band the
specification allows, h = 7.5 % (a 15 % band): one step outside an edge the output beats every
1/sqrt(2hr) = 51.6 output periods, and one step inside it settles with tau = 51.6/(2 pi) =
8.2 periods. In output periods:

| count | value | rule |
|---|---|---|
| start-up | 10 | the kicked ring is at full swing and at fin/4 within 10 periods (section 4) |
| settling | 42 | at least 5 tau = 41 |
| window, detector 1 | 78 | at least 1.5 beat periods = 77.5 |
| fourier, detector 2 | 52 = K' | at least one beat period; the last 52 periods of the window |

So a run lasts 130 output periods, 130 ns at fin = 4 GHz. `tests/bench.test` (bench-2.adler)
holds the counts to these rules. Three runs of a pass differ: the run at fin settles 1000 more
periods first (section 5), 1130 in all; a false-lock drive on which the detectors disagree is
run again with twice the window and fourier periods (156 and 104); the windows of a false-lock
drive count periods of drive/3 or drive/5.

## 3. Detectors and fixtures

Detector 1 (`heamix::detect::period_phase`): locked when the mean output period over the window
is 4/fin within 1e-3, the phase of the output edges against the drive moves less than 30
degrees in all (largest less smallest) over the window, and the edges reach both ends of the
window (within 2 periods). Detector 2 (`heamix::detect::fourier`): ngspice's `fourier` with
fundamental fo/52 over the last 52 output periods, `nfreqs` 157 (above 3 x 52) and a grid of
1664 points; locked when the harmonics of fo (components 52, 104 and 156) hold at least 0.98
of the power of components 1 to 156. Both take less than 0.1 V peak-to-peak differential over
the window (detector 2: 0.05 V at fo) as a dead ring. A 30-degree ramp over 52 periods leaves
about 0.977 of the power at fo, so the two limits sit close together. A point is locked only
when both detectors say so; a disagreement is taken as unlocked and counted.

The fixtures are written by ngspice from behavioural sources through the bench's own
`lock_measure.spice` (`tests/cases/lock_fixtures.sp`, `make fixtures`), with fin = 4 GHz and
the bench's window. Read by `tests/detect.test`:

| fixture | waveform | detector 1 | detector 2 |
|---|---|---|---|
| locked | fo, phase settling from 90 degrees (tau 8 ns), a third harmonic | locked | locked |
| beat | 1.00 GHz plus 1.03 GHz at half the amplitude | unlocked (60 degrees) | unlocked (0.783) |
| slip | one slip per 30 cycles, slow near the locked phase | unlocked | unlocked (0.321) |
| dead | a dying kick and 4 mV of the drive | unlocked (dead) | unlocked (dead) |
| am | fo, amplitude modulated by 50 % every 7.3 ns | locked | unlocked (0.886) |
| late | one slip between 55 and 70 ns, then locked | unlocked | locked |

The last two make the detectors disagree, one in each order. Hand checks in the same file: the
late fixture's slip is +360 degrees and its period error 1/75; the am fixture's share is
0.36/(0.36 + 2 x 0.0225) = 0.889 by hand against 0.886 read.

Two pairs for the two-kick test (design review, DR16), driven at 3 GHz and judged at ratio 3,
read by `tests/falselock.test`: `lock3a`/`lock3b`, a ring locked at ratio 3 whose second run
settles one drive period (120 output degrees) away, and `free3a`/`free3b`, a ring free at
exactly drive/3 whose second run is a quarter period later. Both detectors read all four
locked, which is why the phase decides: the locked pair's phase moves 0.0 degrees modulo 120,
the free pair's -30.0 (90 folded). By hand the first free run's phase is 199.9 degrees (its
rise at 319.9 degrees after a drive crossing at a multiple of 1 ns, less the 120 degrees to
the drive's first rising crossing in the window, 1/3 ns later), read as 199.9.

## 4. Cost of a run, and what a shorter run decides

`tclsh studies/lock_cost.tcl build/extracted/heamix_ilfd4.spice DIR 6` on a clean clone of
commit 4092d0a (6 jobs on 6 of 8 cores) ran the lock point at tt on the extracted cell at seven
fin points, for four variants of the counts and the largest step. CPU seconds are ngspice's
own analysis time, the mean over the seven runs. L: locked by both detectors; U: unlocked by
both; no point disagreed.

| variant | step | settle | window | 3.68 | 3.72 | 3.76 | 4.00 | 4.24 | 4.28 | 4.32 | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| long | 5 ps | 84 | 156 | U | U | L | L | L | U | U | 71.9 |
| 5ps | 5 ps | 42 | 78 | U | L | L | L | L | L | U | 36.0 |
| 10ps (the bench) | 10 ps | 42 | 78 | U | L | L | L | L | L | U | 17.0 |
| 20ps | 20 ps | 42 | 78 | U | L | L | L | L | L | U | 10.4 |

The same study ran the fixtures' generator at 5, 10 and 20 ps: every fixture read the same
by both detectors at all three steps.

The largest step does not change a decision at these points. 10 ps is kept: it halves the
cost of 5 ps, where the plan's budget asks for a third. 20 ps would cut a further 39 %, but it
leaves 12 points per period of the 4 GHz drive and was checked at these seven points only.
The counts do change decisions: at 3.72 and 4.28 GHz the bench reads locked and the run with
twice the settling and window reads unlocked. That is not the beat that Adler sizes (section
5). Start-up and settling together, 52 periods: every locked run of the table moved its phase
by at most 3.9 degrees over the window, so the kicked ring had locked before the window
opened; the start-up count alone was not varied.

Per-run cost in sign-off: in CI on commit 4092d0a (`taskset -c 0,1 bash .ci/run`)
each corner's run of `lock4` took 19.0 to 19.7 s of ngspice analysis time for 13019 time
points. The plan's reading was 40 CPU-s for 150 ns at a 5 ps step: per ns of simulated time
this run costs 0.15 s against 0.27 s. In the sign-off run of commit 0b2a613 (section 8) the
twenty ordinary runs of each corner's pass took 16.9 (ff_cold) to 19.3 (tt) CPU-s on average.

## 5. Finding: the divide-by-4 gate bias settles slowly

`ngspice -b tests/cases/bias_drift_ilfd4_sky130_extracted.sp` runs the bench's stimulus on the
extracted cell at tt for 600 ns at 4.00, 3.76 and 4.24 GHz and prints 50 ns means. From its
run on a clean clone of commit 68a1dd5, the divide-by-4 gate G4P rises from 985.6 mV (0 to 50
ns) to 1004.0 mV (550 to 600 ns), in steps that shrink by about 0.78 every 50 ns: a time constant of
about 200 ns, from the C4 coupling device and the R4 pseudo-resistor, while the tail gate
GT0 stays within 1 mV (982.5 to 983.4 mV). S0 falls from 354 to
321 mV and the supply current rises from 2.032 to 2.068 mA at 4 GHz. The lock point drifts
with it: at 3.76 GHz the output holds 0.94006 GHz until 500 ns and then slips (0.9458 GHz over
500 to 540 ns), while 4.00 and 4.24 GHz hold to 600 ns.

So a 130 ns run from the DC bias, and the 250 ns one of section 4, measure a band wider than
the settled one. The cell is not changed here; the bench meets the drift instead. Each pass
first runs the point at fin for more output periods (600 when this was written, 3 tau at
1 GHz, which leaves about 1 mV of the 19 mV rise; 1000 since, below), judges fin on the last window of that run, reads the supply current
there, and starts every later run of the corner with `.ic` on G4P and G4N at that window's
means. Each run reads the two means again over its own window, and the pass prints the
largest departure from the start as `bias_drift_mv`. The point at `-fin` in tclsh is the same
settled run. In the sign-off run of commit 0b2a613 (section 8) the settled run's means of
G4P were 1004.35 mV at tt, 1033.46 mV at ss_hot and 973.33 mV at ff_cold, and the runs that
started from them read their own window means at most 0.90, 0.93 and 0.73 mV away
(`bias_drift_mv`): the later runs see the settled bias within 1 mV, against the 19 mV rise.
The settled run cost 98 to 120 CPU-s there, about five ordinary runs; at 1000 periods it costs
151 to 175 CPU-s (section 8).

Those 600 periods were not enough. The edge study of section 7 found the ss_hot low edge one
step wide against 1.2 us runs, whose G4P means sat 1.2 to 1.5 mV above the settled run's
(finding P3 of the project's design review). With the band's run at 3.82 GHz started from a
bias settled over 600 periods (G4P 1033.46 mV) it read locked; settled over 1000 periods (G4P
1035.05 mV, as in the long runs) it read unlocked, and 3.83 GHz locked, as the long runs and
the review's own 1.2 us runs read (ss_hot, the extracted cell of commit 7ecdb10, the bench's
settled run and band runs from tclsh, once with each count; `tests/bench.test`,
bench-4.edge_settle, repeats the 1000-period case and prints its G4P). The bench now settles 1000 periods, 5 tau at 1 GHz, which
leaves about 0.1 mV of the rise; `tests/bench.test`, bench-4.edge_settle, runs that case on
every CI run. Section 8 gives the sign-off figures after the change (commit 6aec527) and
before it (commit 0b2a613).

`tests/bench.test`, bench-4.edge_drift, which was a listed miss, now passes: the settled point
at 3.72 GHz at tt reads unlocked. `make test` builds the extraction first (`make extract`), so
the case runs in every CI run, and fails rather than skips where the extraction is missing.

## 6. The pass

One pass a corner (`heamix/lockpass.tcl`), the same from tclsh (`heamix::bench lock $d -ratio
4`, no `-fin`) and as sign-off bench `lock4` (`benches/lock4.tcl`, one corner a run):

1. **Trim.** With the dict's stored trim for the corner, one free-running run there gives f0,
   and the pass runs it beside the settled run at fin. With none, secant steps on VTUNE
   (`heamix/band.tcl`, at most 6 runs, done within 0.2 %) aim at fo (1 + a), a the band's
   asymmetry stored by the long form; a trim that ends on a VTUNE rail is printed as such.
2. **fin.** The settled run (section 5). If fin is not locked, the pass prints `range_pct = 0`
   and `centre_err_pct = 100` and stops; no false-lock drive runs, and no `false_locks` is
   printed.
3. **Edges** (`heamix::band::edges`). Where the dict holds the corner's edges from the long
   form, four runs a side: the grid's two points inside the stored edge (a third and two
   thirds of its distance from fin, the grid's step with a stored edge), the edge, and one
   0.25 % step beyond it. The side holds when all but the last are locked and the last is
   not. Otherwise the band ends at the first unlocked point outward from fin (a hole inside
   the stored band ends it there, as it would end the grid's band), and the side halves the
   interval from the last locked point before it to 0.25 % of fin; a lock beyond the edge
   sends the grid on outward. With no stored edge, the side steps outward from fin on a grid
   of 8 steps of 4 % of fin to the first unlocked point, then halves the interval to 0.25 % of
   fin; the edge is the last locked point. A hole narrower than the grid's step, between two
   of its points, is missed either way. A side locked at every grid point prints "grid end":
   the band reaches past 32 %. Both sides' next points run together. A disagreement reads
   unlocked and is counted.
4. **False locks** (`heamix/falselock.tcl`; since the fourth review's repairs, section 10).
   For ratio 3 and 5 the pass chases the drive where the ring's output under that drive meets
   drive/R: short runs (the band's counts) from the bias settled at fin, the first at R f0, the
   next at R times the output under the last drive, then secant steps (a bracket's midpoint
   where a secant leaves it), at most 6 runs, done within 0.1 % of drive/R, every drive within
   10 % of R f0. Settled runs (478 periods of settling at ratio 3, 287 at ratio 5, a window of
   200) then step on to a drive D where the output follows the drive, within 100 ppm of
   drive/R (at most 4 steps), and run D (1 -/+ 2.5e-4). A false lock counts where a side
   follows too and D/R lies inside the band's output range; a chase that stops, leaves its
   span or finds no such D is undecided and counts. Both ratios run a round at a time. The
   output frequency of these runs is a least-squares line through the window's rising
   edges. Until the fourth review the pass drove IN4 at 3 and 5 times six fixed output
   frequencies and ran two-kick pairs at exactly 3 f0 and 5 f0; that pass is described in
   the history of this record (commit 00330dc) and could not see locks that the drive's own
   move of the ring places elsewhere.
5. **Figures:** `fin_lo_ghz`, `fin_hi_ghz`, `range_pct`, `centre_err_pct`, `false_locks`,
   `idd_ma`, `transients`, `disagreements`, and for the record `locked_at_fin`, `trim_v`,
   `f0_ghz`, `bias_drift_mv` and `cpu_s` (ngspice's analysis time summed over the runs).

With `-long FILE` the pass ignores the stored edges, searches from fin, and writes each
corner's edges, its asymmetry a (the shift of f0 that would centre the band on fin) and any
trim it made into FILE, keeping the file's leading comments, for the designer to commit. The
stored values only say where to look: the two checks run every time, and a failure falls back
to the grid.

The searches are tested on stubbed circuits in `tests/band.test` (edges asymmetric either way,
at +/-30 %, between grid points, a hole, the grid's end, stored edges holding and failing on
each side, the trim reaching its target or a rail) and the false-lock chase and judgement in
`tests/falselock.test` (stubbed rings moved either way, following the drive a little, with a
lock interval, captured at ratio 4, dead; each side alone, the follow tolerance just inside
and past in both senses).

## 7. Second opinions

The edge search against a uniform 1 % sweep, and detector 1 against detector 2 at each point:
`tclsh studies/detector_sweep.tcl build/extracted/heamix_ilfd4.spice DIR doc/detector-sweep.md`
wrote `doc/detector-sweep.md` (its run and commit are in its text): at tt on the extracted
cell, from the bench's settled run at fin, 31 points from 3.40 to 4.60 GHz and the edge search
from fin with no stored edges. On commit c72df92 (1000 periods of settling) the sweep read
locked from 3.80 to 4.24 GHz and the search 3.7800 to 4.2500 GHz: 20 and 10 MHz apart, within
the sweep's 40 MHz step, as the plan asks (the search resolves to 10 MHz, so its edges lie
beyond the grid points). No point of the 31 made the detectors disagree. On commit 9d02c49
(600 periods) the sweep read the same and the search 3.7700 to 4.2500 GHz.

The band's edges against long runs, one point beyond each edge and one inside it:
`tclsh studies/edge_long.tcl build/extracted/heamix_ilfd4.spice DIR doc/edge-long.md` wrote
`doc/edge-long.md` (its run and commit are in its text). At tt and ss_hot it runs the lock
point at each of the dict's stored edges, one 0.25 % step inside and one beyond, with the
bench's deck and detectors but 1.21 us long: started from the DC point, 900 output periods of
settling after the start-up, judged over the last 300 (fourier over the last 52), so that the
divide-by-4 gate bias settles under the point's own drive. On the stored edges of the long
form of commit e265e4b, the long runs agree with three of the four edges: ss_hot 3.83 and 4.19
GHz and tt 4.25 GHz lock and one step beyond does not. At tt's low edge the long run also locks
at 3.77 GHz, where the bench reads unlocked: the bench reads that edge one step (10 MHz)
narrow, the edge error measured at this corner. The study's first form, run on the sign-off
edges of commit 0b2a613 (600 periods of settling), found the opposite at ss_hot's low edge: the
bench read 3.82 GHz locked, where the long run slips (629.7 degrees over its window, in the
table), its G4P 1.2 to 1.5 mV above the bench's settled start of 1033.46 mV: one step wide.
That is finding P3 of the project's design review (section 5); `tests/bench.test`, bench-4.edge_settle and bench-4.edge_acquire (a listed
miss) hold the two cases. The review's own 1.2 us runs had read ss_hot's upper edge at 4.20 GHz;
here 4.20 GHz does not lock, in either form, and how those runs were started is not recorded.

Supply current, by hand: each tail T (8 x 2 um) is twice the replica TR (4 x 2 um) and each
divide-by-4 device I4 (16 x 2 um), which carries two tails, four times I4R (4 x 2 um), all on
the IBIAS gate level, so each tail carries 2 x 250 uA and the ring 2.0 mA; the eight buffer
sinks (0.42 um each, on the IBIAS gate) about 13 uA each at the replica's current density,
0.1 mA; IBIAS itself 0.25 mA: 2.36 mA in all, with the stacks taken as matched. The bench reads
2.042 mA at tt (CI, commit 4092d0a), 13 % lower; the first sizing record already saw the tails
leave saturation as the output common mode falls, which lowers it. The sense and the scale
hold.

Supply current and output frequency, by a second simulation: the first-look deck
`tests/cases/first_look_ilfd4_sky130_extracted.sp`, written apart from the bench (its own
stimulus on a 1.8 V input level, an `.ic` start, its own measures over 130 to 190 ns), run on a
clean clone of commit 68a1dd5, read at 4 GHz 2.0489 mA and 0.999995 GHz with IN2 idle at 1.8 V
(2.0521 mA with IN2 idle at 0 V). The bench at the same input level read 2.040 mA over 52 to
130 ns and 1.000014 GHz, on a clean clone of commit d854918, after `make all` and `signoff extract
signoff/ilfd4_sky130.toml heamix_ilfd4`, in tclsh from the project root:

    lappend auto_path .; package require heamix
    set d [heamix::read designs/ilfd4_sky130.dict]
    dict set d bias input dc 1.8
    heamix::bench lock $d -ratio 4 -fin 4e9 -netlist build/extracted/heamix_ilfd4.spice

The current differs by 0.4 %, as in the drift of section 5 between the two windows (2.040 mA
over 50 to 100 ns and 2.052 mA over 150 to 200 ns in that run). The bench now reads the
current in the settled run at fin: 2.0683 mA at tt (section 8), against 2.068 mA over 550 to
600 ns in the 600 ns drift deck of section 5, run apart from the bench.

The stand-in cells `tests/cases/standin_*.spice` check the figures' path through sign-off mode
by hand: 1.8 V over 900 ohm plus the 0.25 mA of IBIAS gives `idd_ma` 2.25, read as 2.2500
(`tests/bench.test`, bench-5.x).

## 8. Sign-off figures

`signoff run signoff/ilfd4_sky130.toml` in `.ci/run` on a clean clone of commit 6aec527, with
an empty HOME, on 2 cores (`taskset -c 0,1`; SIGNOFF OPEN), on the extracted cell, one `lock4`
pass a corner with the stored trim and the stored edges of the long form of commit e265e4b, and
1000 periods of settling at fin:

| corner | fin_lo GHz | fin_hi GHz | range_pct (at least 15) | centre_err_pct (at most 10) | false_locks (0) | idd_ma (at most 3) | f0 GHz | bias_drift_mv | disagreements | transients | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 3.7800 | 4.2500 | 11.706 | 0.375 | 0 | 2.0696 | 0.999797 | 0.66 | 0 | 26 | 637.5 |
| ss_hot  | 3.8300 | 4.1900 | 8.978  | 0.250 | 1 | 2.0565 | 0.999490 | 0.51 | 0 | 26 | 635.5 |
| ff_cold | 3.7700 | 4.4200 | 15.873 | 2.375 | 0 | 2.0784 | 1.020386 | 0.67 | 1 | 26 | 630.4 |

Every stored edge held (locked at the grid's two points inside it and at the edge, unlocked
0.25 % of fin beyond it), so each pass ran 2 + 8 + 16 transients: the free-running run, the
settled run at fin (151 to 175 CPU-s), eight edge checks and sixteen false-lock runs (the 25
runs other than the settled one took 15.4 to 28.1 CPU-s each); no false-lock drive needed a
rerun. The spec check took 22.0 min wall for the three corners on 2 cores.

Rows: `supply_current` and `lock_centre_div4` are met at all three corners. `lock_range_div4`
misses at tt (11.71 %) and ss_hot (8.98 %). `false_lock` misses at ss_hot: driven at exactly
3 f0 (2.9985 GHz), both runs of the two-kick pair held drive/3 (outputs 0.999287 and 0.999578
GHz), and their phases against the drive moved 12.0 degrees between them, neither a repeat
(within 9 degrees of a multiple of 120) nor the kick's own 30 degrees, so the pair is undecided
and counted (finding P4). The same pair run 1.21 us long from the DC point
(`studies/falselock_long.tcl` of that time, written to `doc/falselock-long.md` on commit
d5f6c38; the file now holds the second cell's chase, and this text is in its history) holds
drive/3 in both runs (mean period within 1.3e-4 of drive/3, phase within 15.5 degrees over 300
periods) and its phase repeats within 6.4 degrees modulo 120: the two-kick rule reads a false
lock there too, so the count stands for a ring held by the drive at ratio 3. All
twelve drives off f0 read no false lock at every corner. These rows stay in `signoff/pending`
with these figures; the redesign is the plan's step 5.

The same sign-off run on a clean clone of commit 0b2a613, with 600 periods of settling and the
stored edges of that time, read:

| corner | fin_lo GHz | fin_hi GHz | range_pct | centre_err_pct | false_locks | idd_ma | f0 GHz | bias_drift_mv | disagreements | transients | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 3.7700 | 4.2500 | 11.970 | 0.250 | 0 | 2.0683 | 0.999797 | 0.90 | 0 | 22 | 527.3 |
| ss_hot  | 3.8200 | 4.1900 | 9.238  | 0.125 | 1 | 2.0545 | 0.999490 | 0.93 | 0 | 22 | 509.6 |
| ff_cold | 3.7700 | 4.4200 | 15.873 | 2.375 | 0 | 2.0781 | 1.020386 | 0.73 | 1 | 22 | 456.4 |

There each pass ran 2 + 4 + 16 transients (the edge and one step beyond, each side). The
disagreement at ff_cold, in both runs, is the point beyond the low edge, 3.76 GHz: detector 1
reads a mean period 0.32 % off, detector 2 a clean fo over its last 52 periods, a lock reached
late in the window; it reads unlocked, as the rule says. Its ss_hot false lock was of the other
undecided kind: the first run of the pair held 0.999089 GHz (period within 4e-4 of drive/3,
phase within 11.1 degrees, fourier share 0.9991), the second ran at 0.996523 GHz and held
nothing; a pair held in one run only counts.

Planted fault `inj4_min_width`: the sign-off command runs nothing for it, because the row it
must fail, `lock_range_div4`, fails without it too. Run alone on the faulted copy (a clean clone
of 0b2a613, the patch applied, `make all`, then `signoff sim signoff/ilfd4_sky130.toml lock4`,
extracted), `lock4` reads `range_pct` 0 and `centre_err_pct` 100 at all three corners: with both
divide-by-4 devices at 0.42 um the tails starve, the ring stops (f0 0) and the supply current
falls to 0.43 to 0.52 mA, two transients a corner.

From tclsh on the schematic netlist (a clean clone of 0b2a613, tt, `heamix::bench lock $d -ratio
4`): at the stored trim the ring runs at 2.226 GHz and fin does not lock, so the band is empty
(two transients); with the tt trim removed from the dict, five secant steps brought VTUNE to
1.1265 V (f0 0.997737 GHz, 0.04 % from its target) and the band read 3.7700 to 4.2917 GHz,
12.94 %, at 1.05 mA, in 34 transients.

## 9. Not done

- The schematic netlist has no wiring capacitance, so its figures are not the cell's.
- The sweep of section 7 and the cost study ran at tt only; the bias drift was measured at tt
  in its own deck, and at all three corners only through `bias_drift_mv`.
- The tt low edge of the first cell read one step narrow against long runs (bench-4.edge_acquire,
  a listed miss written against the first cell; on the second cell its point lies inside the
  band). On the second cell the low edges agree with long runs at the step, and the upper
  edges do with 200 periods of settling above fin (section 10).
- The review's own 1.2 us runs, quoted in sections 7 and 10, are not kept in the project; how
  they were started is not recorded beyond the review's words.
- The divide-by-2 edges of the second cell were not run against long runs; they keep 42 periods
  of settling above fin.

## 10. The second cell: upper edges and false locks after the fourth review

The fourth review ran the sign-off extraction of commit 00330dc for 1.2 us at the bench's
points. It confirmed every stored low edge at the step, found every stored upper edge a step or
more narrow (4.44, 4.38 and 4.50 GHz locked, past 4.43, 4.37 and 4.49), and found locks at
ratio 3 and 5 at tt and ss_hot where drive/R meets the ring's frequency under that drive (tt
2.8922 to 2.8951 and 5.0237 to 5.0288 GHz; ss_hot 2.9020 to 2.9049 and 4.9859 to 4.9908 GHz),
which the pass of section 6 never drove.

### 10.1 Upper edges

From the bias settled at fin, the lock point above fin acquires the lock slowly near the edge:
the output slips a few cycles before it holds. `studies/edge_settle.tcl` runs the points at
and around each stored edge with 42, 100, 200 and 1000 periods of settling before the bench's
78-period window, and the points at the low edge and one step beyond with 42 and 1000
(`doc/edge-settle.md`, its run and commit in its text): see there how the upper points read
with each settling, against the low edge, which is abrupt.

So points above fin now settle 200 periods (`high_settle_cycles` in `heamix/bench.tcl`; the
divide-by-4 input only, since the divide-by-2 edges were not run long on this cell). The long
form, run with it at each corner (the band search of commit 8d439d9), stored 3.50 to 4.45 GHz
(tt), 3.54 to 4.38 GHz (ss_hot) and 3.48 to 4.51 GHz (ff_cold). `studies/edge_long.tcl`
runs each stored edge, one step inside and one beyond, 1.21 us from the DC point at all three
corners (`doc/edge-long.md`). `tests/bench.test`, bench-4.edge_high holds the tt case: from
the settled bias 4.45 GHz locked and 4.46 GHz unlocked. Since ef665f2 the stored-edge check's
inner points above fin, at a third and two thirds of the way to the stored high edge, settle 42
periods, as they read locked with 42 at every corner (`doc/edge-settle.md`); the edge and the
point one step beyond settle 200, 37 to 43 CPU-s each in the CI run of ef665f2 below, against
17 to 24 s for the check's other points. In ef665f2 the bound was three quarters of the way to
the stored edge, and the long form read it from the design's stored edges too; since the
review of that change (`heamix::bench::band_settle`, `stored_in_use`) every point above fin
but those inner points settles 200, so a bisection after a failed check and the long form's
own search settle 200 at every point above fin. The sign-off pass runs the same points with
the same settling as before.

### 10.2 The false-lock chase

This section is the cell as it stood before the false-lock attempts (commit 4a11189 and
earlier); the path of these locks, the three attempts and the chased points of the cell that
was kept are in the redesign record, section 9.

The drive moves the ring: on the extraction at tt a 3.0003 GHz drive (3 f0) holds the output at
0.959639 GHz unlocked, 4 % below f0, and a 5.0005 GHz drive at 1.003695 GHz, 0.4 % above (the
chase's first short runs below). Near a narrow lock the short runs cannot settle: tt's ratio-3
chase read +857 ppm at 2.891108 GHz where the settled run at the same drive reads +2 ppm: the
ring is still pulling in over the short window, and a first form of the chase that asked for
25 ppm from short runs ran out of steps at every corner (its runs were not kept). So the chase
stops at 0.1 %, and settled runs, sized for the narrowest lock the row resolves (0.1 % of the
drive, tau of about 106 output periods at its centre at ratio 3), decide.

The settled runs judge D and then one side, D (1 + 2.5e-4) or D (1 - 2.5e-4), the one in
whose sense the chase's last short run placed drive/R's crossing (its output above drive/R
leans up); the other side runs only where the first does not follow. `lock4` in the clean-clone
CI of ef665f2 (2 cores, empty HOME, 2026-12-23; the README's lock bench table at that commit), each corner with the stored
trims and edges (every stored edge held):

| corner | ratio | chase (short runs), GHz | settled runs: drive GHz and miss of drive/R | verdict |
|---|---|---|---|---|
| tt | 3 | 3.000300, 2.878917, 2.891108 | 2.891108 +2, 2.891830 +1 ppm (D + step) | false lock |
| tt | 5 | 5.000499, 5.018473 | 5.018473 +935, 5.023167 +15, 5.024423 +21 ppm (D + step) | false lock |
| ss_hot | 3 | 3.000081, 2.896482, 2.902595 | 2.902595 +1, 2.903321 -1 ppm (D + step) | false lock |
| ss_hot | 5 | 5.000134, 4.988502 | 4.988502 -5, 4.987255 -3 ppm (D - step) | false lock |
| ff_cold | 3 | 2.999439, 2.874241, 2.887782 | 2.887782 +0, 2.888504 +0 ppm (D + step) | false lock |
| ff_cold | 5 | 4.999066, 5.064469, 5.057204 | 5.057204 +1, 5.058468 +2 ppm (D + step) | false lock |

At tt ratio 5 the first settled run, 935 ppm off, took a step to 5.023167 GHz, where the output
followed. Every output lies inside the band's output range (0.885 to 1.095 GHz at the
narrowest corner, ss_hot), so `false_locks` reads 2 at every corner, and the row stays in
`signoff/pending`. The settled runs start from the divide-by-4 gate bias settled at fin and
moved it by at most 0.35 mV over their own settling (each run's line prints it). The ss_hot and
tt points lie inside or beside the review's ranges. The pass of commit 8d439d9, which ran both
sides at every D (`heamix::bench lock` with `-jobs 2`), read the same verdicts at the same
chased drives, with one settled run more for each ratio.

Cost in that CI run, ngspice's analysis time (the machine's other six cores ran a study at the
same time; a quiet run of the same commit earlier that day read 619 to 744 CPU-s a corner): 19
or 20 transients and 728 to 848 CPU-s a corner (tt 848.2, ss_hot 727.7, ff_cold 812.0), of which
the chase's 5 or 6 short runs 90 to 122 s and the 4 or 5 settled runs 332 to 427 s; the
free-running run, the fin run and the eight edge checks took 306 to 345 s. The pass of section
8 on the second cell (CI of 429a3f1) took 26 transients, 486 to 534 CPU-s, of which its sixteen
false-lock runs about 270 s.

The long runs of `studies/falselock_long.tcl` (`doc/falselock-long.md`, run on ef665f2) check
the chased points with 1.21 us runs (900 periods of settling, a window of 300) at D (1 + k
2.5e-4), k = -4 to 4, at each corner, and at tt a grid of short runs at R f0 (1 + 0.01 k), k = -6
to 6:

- The grid: the output's miss of drive/R falls steadily with the drive at both ratios (ratio 3
  from +26458 ppm at 0.94 x 3 f0 to -103555 ppm at 1.06 x 3 f0, ratio 5 from +83082 to -58604
  ppm), crossing zero once, between the grid points at 0.96 and 0.97 (ratio 3) and at 1.00 and
  1.01 (ratio 5) times R f0. The chased drives, 2.891108 and 5.018473 GHz, lie in those gaps.
  The grid's step, 1 % of the drive, is wider than the locks, so the grid cannot show a lock
  itself; it shows the one crossing the chase must find.
- The long runs: around each chased point the following drives form one interval, with no gap.
  At ratio 3 they reach the last run on one side or both (tt 2.888939 to 2.893999 GHz, ss_hot
  2.901144 to 2.905498, ff_cold all nine runs, 2.884894 to 2.890670): the locks are at least
  0.15 to 0.20 % of the drive wide, wider than the 0.1 % the row resolves. At ratio 5 at
  ss_hot (4.986008 to 4.993491) and ff_cold (5.054675 to 5.062261) the same. At tt ratio 5 the
  long run at the short chase's D, 5.018473 GHz, misses drive/5 by 773 ppm, as the bench's
  settled run there did (935 ppm); the long runs follow from 5.019727 GHz to the last, 5.023491
  GHz, which holds the bench's settled D, 5.023167 GHz: the lock lies beside the short chase's
  point, and the bench's settled step reached it. The study applies the bench's rule only at
  the short chase's D, so at tt ratio 5 it reads no false lock where the bench, stepping on,
  reads one.
- The bias: these runs start from the bias settled at fin and settle 900 periods at their own
  drive, against the bench's 478 and 287; at every chased point the long runs at D and at the
  side the bench ran agree with the bench's settled runs (follow, or at tt ratio 5 D, miss).

The stand-ins `tests/cases/standin_pulled.spice` and `standin_pulled_lock3.spice` (a ring in
the phase domain moved 4 % by any drive, without and with a ratio-3 lock about 0.1 % wide)
run through `lock4` in sign-off mode and read `false_locks` 0 and 1 (`tests/bench.test`,
bench-5.pulled and bench-5.pulled_lock3); the 0.1 % lock reads as a lock from four start
phases (bench-5.lock3_phases).

## 11. CI times

Each row is one run of `.ci/run` (`make all`, `make extract`, `make test` and `signoff run` on
every configuration) on 2 cores, oldest commit first; from a7ff996 on, each was
`taskset -c 0,1 bash .ci/run` on a clean clone of the commit with an empty HOME, and a dash
marks a figure this record does not give.

| commit | wall time | tests passed, failed, skipped | spec min | faults min | beside it on the machine | note |
|---|---|---|---|---|---|---|
| 429a3f1 | 30 min 21 s | - | 22.5 | - | - | before the fourth review's repairs; the mended false-lock pass costs the later runs' extra time |
| ef665f2 | 37 min 17 s | - | - | - | nothing | |
| ef665f2 | 40 min 29 s | - | - | - | a study | |
| c351650 | 42 min 7 s | - | 30.2 | - | nothing | the cell before the false-lock attempts |
| a7ff996 | 42 min 48 s | 665, 0, 1 (bench-4.edge_acquire, a listed miss) | 33.0 | 4.1 | studies on the other six cores | 2026-12-24; SIGNOFF OPEN, with `false_lock` open; the run of the tables in the README's section "Sign-off" |
| 45e8e2b | 40 min 10 s | 665, 0, 2 (bench-4.edge_acquire and bench-4.div2_edge_slip, listed misses) | 30.1 | 4.4 | nothing | records and a comment of the design dict changed since a7ff996; SIGNOFF OPEN, with `false_lock` open; the same figures as a7ff996 but for CPU time (`lock4` 730.6 to 912.9 CPU-s a corner) |
| b600d0f | 44 min 55 s | 675, 0, 2 (the same listed misses) | 32.7 | 5.3 | nothing heavy | the shared capacitor and fourier readers, the study's checks and their cases, no shape changed; SIGNOFF OPEN, with `false_lock` open; the same figures (`lock4` 791.3 to 1022.8 CPU-s a corner); close to the 45-minute budget, the machine slower than in the run of 45e8e2b |
| 812e442 | 46 min 31 s | - | 35.4 | 4.7 | tests on the other cores | the loop's divide-by-4 knob still I4's width; over the budget |
| 8e50e87 | 41 min 57 s | 740, 0, 2 (the same listed misses) | 31.5 | 3.9 | nothing | with the sizing tool (its characterisation runs, `make size` and the tests of the characterisation, the model and the loop); build 10 s, tests 6 min 25 s; SIGNOFF OPEN, with `false_lock` open |
| deafec5 | 46 min 43 s | 740, 0, 2 (the same listed misses) | 36.3 | 4.3 | only edits of records | the `-wiring` stand-ins mended, one `.spiceinit` writer; SIGNOFF OPEN, with `false_lock` open; over the 45-minute goal and within the 60-minute limit |
| c16f0ec | 44 min 26 s | 740, 0, 2 (the same listed misses) | 34.3 | 4.7 | test runs and timings on other cores | user time 79.5 min; SIGNOFF OPEN, with `false_lock` open; the tests before the sign-off |
| 2d2e83a | 46 min 24 s | 815, 0, 2 (the same listed misses) | 41.7 | 4.6 | studies and a bench run on the other six cores | issue 30's repairs; the tests beside the sign-off (they ended 10 min in); user time 87.6 min |
| 13eeaac | 50 min 12 s | 816, 0, 2 (the same listed misses) | 44.7 | 5.4 | nothing heavy | the tests beside the sign-off; user time 94.5 min; the same lock4 run's ngspice solo read 108 s at 17:31 and 91 s at 17:57, against 88 s inside the c16f0ec run: the machine's speed moves by a fifth within hours |
| 853d16c | 46 min 39 s | 816, 0, 2 (the same listed misses) | 35.0 | 4.2 | the run of 13eeaac below, on cores 4 and 5 | `taskset -c 2,3`; the tests before the sign-off; user time 82.4 min |
| 13eeaac | 45 min 10 s | 816, 0, 2 (the same listed misses) | 40.6 | 4.4 | the run of 853d16c above, on cores 2 and 3 | `taskset -c 4,5`, started with it; the tests beside the sign-off; user time 85.3 min: 1.5 min sooner than the tests before it, so `.ci/run` keeps them beside it (cfd1add) |
| cfd1add | 44 min 36 s | 816, 0, 2 (the same listed misses) | 39.2 | 5.2 | nothing heavy | the final code of issue 30 (the tree of 13eeaac); the tests beside the sign-off; user time 83.5 min; SIGNOFF OPEN, with `false_lock` open |
| bf64eed | 45 min 41 s | 839, 0, 2 (the same listed misses) | 40.3 | 5.2 | nothing heavy | issue 23: the xschem views, their netlist the schematic of record, the testbench's case (two ngspice runs, 24 and 26 s each when run alone outside CI); the tests beside the sign-off; user time 85.6 min; SIGNOFF OPEN, with `false_lock` open; over the 45-minute goal by 41 s and within the 60-minute limit |
| a72c463 | 48 min 55 s | 839, 0, 2 (the same listed misses) | 44.2 | 4.5 | nothing heavy | the final code of issue 23 (bf64eed with a refused double quote, comments and a test line); user time 92.6 min, against 85.6 min an hour earlier for nearly the same work: the machine ran slower; SIGNOFF OPEN, with `false_lock` open; over the 45-minute goal, within the 60-minute limit |
| be39348 | 50 min 0 s | 840, 0, 2 (the same listed misses) | 44.8 | 5.1 | nothing heavy | the final code of issue 23 (a72c463 with one table of the stage's joins, xschem's non-zero exit a failure, case schematic-2.garbled_sheet); user time 94.3 min; SIGNOFF OPEN, with `false_lock` open; over the 45-minute goal, within the 60-minute limit |
| 6f4fac1 | 68 min 1 s | 855, 0, 2 (the same listed misses) | 61.1 | 6.8 | the sign-off run of section 13.3 on cores 2 to 7, then test files on cores 4 to 7 | KLU and the cost studies (issue 32, first part); user time 128.9 min: every core of the machine was busy, so this time does not measure the commit; SIGNOFF OPEN, with `false_lock` open; over the 60-minute limit on that loaded machine. Its spec folder is the reference of section 13.3 |
| b3fb762 | 25 min 17 s | 875, 0, 2 (the same listed misses) | 22.8 | 2.3 | nothing | the extraction's fingers merged for the lock runs (issue 32, second part); user time 48.3 min; SIGNOFF OPEN, with `false_lock` open; within the 30-minute goal of issue 32 |
| c56d5d3 | 23 min 16 s | 875, 0, 2 (the same listed misses) | 20.9 | 2.2 | nothing | records only since b3fb762 (the README's tables, this record's section 13.4); user time 44.4 min; SIGNOFF OPEN, with `false_lock` open; the same specification table as b3fb762 (compared by diff) |
| 0a833d4 | 26 min 9 s | 880, 0, 2 (the same listed misses) | 23.3 | 2.6 | nothing | the review's mends (a `-netlist` without the cell refused before any file, the pairing's cases); user time 50.0 min; the benches 2139.5 CPU-s (35.7 CPU-min) over the same 130 runs; SIGNOFF OPEN, with `false_lock` open; the same specification table as b3fb762 (compared by diff) |

The spec stage alone moved from 31.5 min (8e50e87) to 36.3 min (deafec5) between runs of the
same benches.

## 12. Where the sign-off benches' CPU goes, and cheaper runs that decide the same

This section is the first part of issue 32 ("The sign-off's benches at half their CPU with the
same decisions"). It has the cost table from one sign-off run, the candidates measured
against it, and what was kept. It does not reach the issue's goal: see 12.4.

### 12.1 CPU of a run

Until commit 3580eda, `cpu_s` and the record's CPU figures were ngspice's "Total analysis
time". That is the run's elapsed time, not its CPU. Two copies of one deck run at once on one
core each read 2.86 s of analysis time, while the shell's `times` gave 2.86 s of CPU for the
two together (a check run by hand on this machine, not kept). Since 3580eda each run writes the
CPU of its ngspice process, user and system, into `cpu.txt` beside its log
(`heamix::spice::run`, the shell's `times`), and `cpu_s` sums those. `tests/bench.test`,
bench-8.cpu_runs, checks each record against ngspice's own elapsed time, on two runs of
different lengths. The figures of this section are CPU seconds from `cpu.txt`. Figures in the
earlier sections are analysis time, as those sections say.

### 12.2 The table

`signoff run signoff/ilfd4_sky130.toml` ran on a clean clone of commit 3580eda, on cores 2 to 7
of the 8, on 2026-12-25. During part of it, `studies/bench_variant.tcl` ran on cores 6 and 7.
The verdict was SIGNOFF OPEN with only `false_lock` open (`false_locks` 2 at every corner);
spec took 1130 s and faults 314 s. `tclsh studies/bench_cost.tcl
build/signoff/ilfd4_sky130/spec` read every run folder of that run. Its table of every run is
in 12.5. By bench, corner and kind:

| bench | corner | kind | runs | periods | CPU s | share |
|---|---|---|---|---|---|---|
| lock4 | ff_cold | free-running | 1 | 130 | 21.3 | 0.5 % |
| lock4 | ff_cold | fin | 1 | 688 | 117.1 | 2.8 % |
| lock4 | ff_cold | edge check | 8 | 1356 | 215.0 | 5.1 % |
| lock4 | ff_cold | chase | 6 | 780 | 117.9 | 2.8 % |
| lock4 | ff_cold | settled false | 4 | 2370 | 379.2 | 9.1 % |
| lock4 | ss_hot | free-running | 1 | 130 | 18.7 | 0.4 % |
| lock4 | ss_hot | fin | 1 | 688 | 114.2 | 2.7 % |
| lock4 | ss_hot | edge check | 8 | 1356 | 206.7 | 4.9 % |
| lock4 | ss_hot | chase | 5 | 650 | 96.5 | 2.3 % |
| lock4 | ss_hot | settled false | 7 | 4434 | 683.6 | 16.3 % |
| lock4 | tt | free-running | 1 | 130 | 21.8 | 0.5 % |
| lock4 | tt | fin | 1 | 688 | 103.0 | 2.5 % |
| lock4 | tt | edge check | 8 | 1356 | 210.5 | 5.0 % |
| lock4 | tt | chase | 5 | 650 | 103.4 | 2.5 % |
| lock4 | tt | settled false | 7 | 4243 | 664.2 | 15.9 % |
| lock2 | ff_cold | free-running | 1 | 130 | 20.9 | 0.5 % |
| lock2 | ff_cold | fin | 1 | 588 | 108.2 | 2.6 % |
| lock2 | ff_cold | edge check | 8 | 1040 | 178.0 | 4.3 % |
| lock2 | ss_hot | free-running | 1 | 130 | 19.2 | 0.5 % |
| lock2 | ss_hot | fin | 1 | 588 | 91.2 | 2.2 % |
| lock2 | ss_hot | edge check | 8 | 1040 | 173.0 | 4.1 % |
| lock2 | tt | free-running | 1 | 130 | 20.1 | 0.5 % |
| lock2 | tt | fin | 1 | 588 | 96.2 | 2.3 % |
| lock2 | tt | edge check | 8 | 1040 | 166.7 | 4.0 % |
| freerun | ff_cold | free-running | 1 | 60 | 12.7 | 0.3 % |
| freerun | ff_cold | start-up gain | 1 | 0 | 0.4 | 0.0 % |
| freerun | ss_hot | free-running | 1 | 60 | 9.2 | 0.2 % |
| freerun | ss_hot | start-up gain | 1 | 0 | 0.4 | 0.0 % |
| freerun | tt | free-running | 1 | 60 | 9.3 | 0.2 % |
| freerun | tt | start-up gain | 1 | 0 | 0.5 | 0.0 % |
| freerun | tt samples | sample | 30 | 1200 | 208.4 | 5.0 % |

By bench and kind, over the corners:

| bench | kind | runs | periods | CPU s | CPU s per 100 periods | share |
|---|---|---|---|---|---|---|
| lock4 | free-running | 3 | 390 | 61.8 | 15.84 | 1.5 % |
| lock4 | fin | 3 | 2064 | 334.3 | 16.20 | 8.0 % |
| lock4 | edge check | 24 | 4068 | 632.1 | 15.54 | 15.1 % |
| lock4 | chase | 16 | 2080 | 317.8 | 15.28 | 7.6 % |
| lock4 | settled false | 18 | 11047 | 1727.0 | 15.63 | 41.2 % |
| lock2 | free-running | 3 | 390 | 60.1 | 15.42 | 1.4 % |
| lock2 | fin | 3 | 1764 | 295.6 | 16.76 | 7.1 % |
| lock2 | edge check | 24 | 3120 | 517.7 | 16.59 | 12.4 % |
| freerun | free-running | 3 | 180 | 31.2 | 17.31 | 0.7 % |
| freerun | start-up gain | 3 | 0 | 1.2 | - | 0.0 % |
| freerun | sample | 30 | 1200 | 208.4 | 17.37 | 5.0 % |

all runs: 130, 4187.2 CPU s (69.8 CPU-min). Where the CPU goes:

- The false-lock judgement's settled runs take 41 % of it: 18 runs, 478 or 287 periods of
  settling and a 200-period window each.
- The edge checks of both lock benches take 27 %: 48 runs, 16 of them 288 periods long
  (points above fin settle 200 periods).
- The settled runs at fin take 15 % (600 or 500 periods more).
- The chase's short runs take 8 %.
- The free-running bench takes 6 %, mostly its 30 mismatch samples.

Every kind costs 15.3 to 17.4 CPU-s per 100 output periods at the 10 ps step. So the cost is the
count of periods, and nothing else of note. The grid's two points inside each stored edge
(runs 03, 04, 07 and 08 of each lock pass) took 241.2 CPU-s in `lock4` and 241.5 in `lock2`:
11.5 % of the total.

### 12.3 Candidates

Each candidate below was run or left out as stated. A candidate is kept only if every decision of
the pass stays the same.

| candidate | run | decisions | CPU | kept |
|---|---|---|---|---|
| KLU, ngspice's other sparse matrix solver (`.options klu` in each lock and free-running deck) | one chase deck (tt, `15_x3_chase2.899891` of the table's run), alone on core 0, both solvers; then the whole sign-off run of commit 7c4b3d0 on cores 2 to 7, compared with the table's run by `tclsh studies/bench_compare.tcl` | the same in every run: 94 lock runs paired by folder name, the same verdicts; fout and the fitted output frequency of every run equal as printed; every figure of every corner and sample alike but `cpu_s` (411) | the chase deck 26.35 to 22.77 CPU-s (-14 %); the whole run 4187.2 to 3879.2 CPU-s (-7.4 %; the two runs shared the machine differently) | yes |
| largest step 20 ps instead of 10 ps | the chase deck above alone on core 0; `studies/bench_variant.tcl` for `lock2` at the three corners, with Sparse, on the table's run | changed: the chase deck read its output 0.17 % lower and "detectors disagree" against "locked". `lock2` at tt and ff_cold read the stored high edge 2.545 and 2.630 GHz not locked, and bisected to 2.5393 and 2.6234 GHz. At ss_hot all 10 runs read as before. Every free-running run read f0 650 to 1350 ppm lower | the chase deck 26.35 to 14.93 CPU-s (-43 %); `lock2` ss_hot 283.4 to 215.0 CPU-s; at tt and ff_cold the failed edge cost six more runs | no |
| settled false-lock runs at 3 tau of the narrowest lock instead of 4.5 | not run | - | the settled runs are 41 % of the total; 3 tau would cut them by about a quarter | no: in the table's run, runs that follow the drive missed drive/R by up to +71 ppm (tt, ratio 5, `19_x5_settled5.023830`) against the 100 ppm tolerance. Shorter settling leaves more residual phase, and the review's R5-5 found the judged runs already sized by Adler |
| two points per stored edge (the edge, one step beyond) instead of four | not run: dropping the inner points changes no remaining decision | every inner point of the table's run read locked | 483 CPU-s, 11.5 % | not yet: the inner points are the only check for a hole inside a stored band. Without them a band with a hole would pass `lock_range_div4` at its stored width. The next part of issue 32 weighs this together with the bias lever |
| a shorter time constant for the input bias network (pseudo-resistor times coupling), so that the settled runs at fin shorten | not attempted: it changes the cell, its layout and every stored edge | - | the runs at fin are 15 % of the total | not yet |
| warm starts of the slow bias nodes and one undriven ring state per corner (R5-4) | not attempted | - | each short run's 10 start-up periods, about 8 % of it | no: no warm start was added, and every run still starts from the DC point with only the slow bias nodes set (`.ic`) |

At 20 ps a run takes half the time points of 10 ps, and its CPU fell by 24 % (`lock2` at
ss_hot) to 43 % (the chase deck), but its readings moved. Section 4 found the same decisions
at 20 ps at seven points of the first cell; on this cell two `lock2` edges moved.

### 12.4 The budget

With KLU, a whole sign-off run costs 64.7 CPU-min in its runs; the table's run cost 69.8. The
issue asks for half: about 35 CPU-min, and CI within 30 minutes on 2 cores. KLU gives 7 to
14 %. The next levers are the inner edge points (11.5 %), the bias network's time constant
(the runs at fin, 15 %) and the settled false-lock runs (41 %, already sized by Adler). None of
them is taken here. The CI time of the commit that lands KLU is in section 11. Section 13
adds a lever that the issue did not list: the transistor count of the netlist that every run
reads.

### 12.5 Every run of the table's run

From `tclsh studies/bench_cost.tcl build/signoff/ilfd4_sky130/spec runs` on the sign-off run of
3580eda (12.2). "read" gives each lock run's verdict and detector 1's output frequency. For a
free-running run it gives f0 alone: the sine that stands as its phase reference is not a drive.
Periods are the run's whole length (start-up, settling and window) in output periods, fin/ratio
of the run.

| bench | corner | run | kind | periods | step | CPU s | read |
|---|---|---|---|---|---|---|---|
| lock4 | ff_cold | 01_f0_vtune0.5977 | free-running | 130 | 10e-12 | 21.3 | f0 0.999771 GHz |
| lock4 | ff_cold | 02_fin | fin | 688 | 10e-12 | 117.1 | locked, 1.000000 GHz |
| lock4 | ff_cold | 03_fin3.8333 | edge check | 130 | 10e-12 | 23.7 | locked, 0.958334 GHz |
| lock4 | ff_cold | 04_fin3.6667 | edge check | 130 | 10e-12 | 22.8 | locked, 0.916666 GHz |
| lock4 | ff_cold | 05_fin3.5000 | edge check | 130 | 10e-12 | 21.6 | locked, 0.874994 GHz |
| lock4 | ff_cold | 06_fin3.4900 | edge check | 130 | 10e-12 | 23.1 | unlocked, 0.894979 GHz |
| lock4 | ff_cold | 07_fin4.1600 | edge check | 130 | 10e-12 | 20.0 | locked, 1.040004 GHz |
| lock4 | ff_cold | 08_fin4.3200 | edge check | 130 | 10e-12 | 21.6 | locked, 1.080010 GHz |
| lock4 | ff_cold | 09_fin4.4800 | edge check | 288 | 10e-12 | 41.5 | locked, 1.120003 GHz |
| lock4 | ff_cold | 10_fin4.4900 | edge check | 288 | 10e-12 | 40.7 | unlocked, 1.107983 GHz |
| lock4 | ff_cold | 11_x3_chase2.999313 | chase | 130 | 10e-12 | 19.3 | unlocked, 0.961407 GHz |
| lock4 | ff_cold | 12_x5_chase4.998855 | chase | 130 | 10e-12 | 21.9 | unlocked, 1.012368 GHz |
| lock4 | ff_cold | 13_x3_chase2.884750 | chase | 130 | 10e-12 | 20.7 | unlocked, 0.965437 GHz |
| lock4 | ff_cold | 14_x5_chase5.061267 | chase | 130 | 10e-12 | 18.8 | detectors disagree, 1.010654 GHz |
| lock4 | ff_cold | 15_x3_chase2.896750 | chase | 130 | 10e-12 | 18.9 | locked, 0.965633 GHz |
| lock4 | ff_cold | 16_x5_chase5.054772 | chase | 130 | 10e-12 | 18.3 | locked, 1.011167 GHz |
| lock4 | ff_cold | 17_x3_settled2.896750 | settled false | 688 | 10e-12 | 99.8 | locked, 0.965584 GHz |
| lock4 | ff_cold | 18_x5_settled5.054772 | settled false | 497 | 10e-12 | 69.8 | locked, 1.010964 GHz |
| lock4 | ff_cold | 19_x3_settled2.897474 | settled false | 688 | 10e-12 | 114.1 | locked, 0.965839 GHz |
| lock4 | ff_cold | 20_x5_settled5.056036 | settled false | 497 | 10e-12 | 95.5 | locked, 1.011211 GHz |
| lock4 | ss_hot | 01_f0_vtune0.6306 | free-running | 130 | 10e-12 | 18.7 | f0 1.000034 GHz |
| lock4 | ss_hot | 02_fin | fin | 688 | 10e-12 | 114.2 | locked, 0.999999 GHz |
| lock4 | ss_hot | 03_fin3.8567 | edge check | 130 | 10e-12 | 19.4 | locked, 0.964165 GHz |
| lock4 | ss_hot | 04_fin3.7133 | edge check | 130 | 10e-12 | 22.4 | locked, 0.928333 GHz |
| lock4 | ss_hot | 05_fin3.5700 | edge check | 130 | 10e-12 | 23.9 | locked, 0.892499 GHz |
| lock4 | ss_hot | 06_fin3.5600 | edge check | 130 | 10e-12 | 22.6 | unlocked, 0.898688 GHz |
| lock4 | ss_hot | 07_fin4.1200 | edge check | 130 | 10e-12 | 16.9 | locked, 1.030001 GHz |
| lock4 | ss_hot | 08_fin4.2400 | edge check | 130 | 10e-12 | 17.8 | locked, 1.060001 GHz |
| lock4 | ss_hot | 09_fin4.3600 | edge check | 288 | 10e-12 | 38.9 | locked, 1.090005 GHz |
| lock4 | ss_hot | 10_fin4.3700 | edge check | 288 | 10e-12 | 44.9 | unlocked, 1.073760 GHz |
| lock4 | ss_hot | 11_x3_chase3.000103 | chase | 130 | 10e-12 | 18.8 | unlocked, 0.969060 GHz |
| lock4 | ss_hot | 12_x5_chase5.000171 | chase | 130 | 10e-12 | 20.4 | unlocked, 0.998156 GHz |
| lock4 | ss_hot | 13_x3_chase2.907417 | chase | 130 | 10e-12 | 19.4 | unlocked, 0.970711 GHz |
| lock4 | ss_hot | 14_x5_chase4.989857 | chase | 130 | 10e-12 | 20.3 | locked, 0.998018 GHz |
| lock4 | ss_hot | 15_x3_chase2.911822 | chase | 130 | 10e-12 | 17.7 | locked, 0.971100 GHz |
| lock4 | ss_hot | 16_x3_settled2.911822 | settled false | 688 | 10e-12 | 94.4 | detectors disagree, 0.971497 GHz |
| lock4 | ss_hot | 17_x5_settled4.989857 | settled false | 497 | 10e-12 | 66.5 | locked, 0.997967 GHz |
| lock4 | ss_hot | 18_x3_settled2.914795 | settled false | 688 | 10e-12 | 105.3 | locked, 0.971215 GHz |
| lock4 | ss_hot | 19_x5_settled4.991105 | settled false | 497 | 10e-12 | 73.9 | locked, 0.998213 GHz |
| lock4 | ss_hot | 20_x3_settled2.913965 | settled false | 688 | 10e-12 | 121.8 | locked, 0.971328 GHz |
| lock4 | ss_hot | 21_x3_settled2.914693 | settled false | 688 | 10e-12 | 117.8 | locked, 0.971205 GHz |
| lock4 | ss_hot | 22_x3_settled2.913236 | settled false | 688 | 10e-12 | 103.9 | locked, 0.971148 GHz |
| lock4 | tt | 01_f0_vtune0.6023 | free-running | 130 | 10e-12 | 21.8 | f0 0.999978 GHz |
| lock4 | tt | 02_fin | fin | 688 | 10e-12 | 103.0 | locked, 1.000000 GHz |
| lock4 | tt | 03_fin3.8400 | edge check | 130 | 10e-12 | 18.8 | locked, 0.960004 GHz |
| lock4 | tt | 04_fin3.6800 | edge check | 130 | 10e-12 | 20.9 | locked, 0.920002 GHz |
| lock4 | tt | 05_fin3.5200 | edge check | 130 | 10e-12 | 25.4 | locked, 0.880012 GHz |
| lock4 | tt | 06_fin3.5100 | edge check | 130 | 10e-12 | 21.6 | unlocked, 0.894514 GHz |
| lock4 | tt | 07_fin4.1433 | edge check | 130 | 10e-12 | 20.0 | locked, 1.035842 GHz |
| lock4 | tt | 08_fin4.2867 | edge check | 130 | 10e-12 | 16.9 | locked, 1.071681 GHz |
| lock4 | tt | 09_fin4.4300 | edge check | 288 | 10e-12 | 40.6 | locked, 1.107517 GHz |
| lock4 | tt | 10_fin4.4400 | edge check | 288 | 10e-12 | 46.3 | unlocked, 1.087319 GHz |
| lock4 | tt | 11_x3_chase2.999933 | chase | 130 | 10e-12 | 20.0 | unlocked, 0.962877 GHz |
| lock4 | tt | 12_x5_chase4.999888 | chase | 130 | 10e-12 | 23.1 | unlocked, 1.003742 GHz |
| lock4 | tt | 13_x3_chase2.890331 | chase | 130 | 10e-12 | 22.1 | unlocked, 0.966769 GHz |
| lock4 | tt | 14_x5_chase5.017824 | chase | 130 | 10e-12 | 19.4 | locked, 1.002620 GHz |
| lock4 | tt | 15_x3_chase2.899891 | chase | 130 | 10e-12 | 18.8 | locked, 0.967033 GHz |
| lock4 | tt | 16_x3_settled2.899891 | settled false | 688 | 10e-12 | 96.4 | detectors disagree, 0.967836 GHz |
| lock4 | tt | 17_x5_settled5.017824 | settled false | 497 | 10e-12 | 68.1 | detectors disagree, 1.004519 GHz |
| lock4 | tt | 18_x3_settled2.904109 | settled false | 688 | 10e-12 | 104.6 | locked, 0.967980 GHz |
| lock4 | tt | 19_x5_settled5.023830 | settled false | 497 | 10e-12 | 75.2 | locked, 1.004849 GHz |
| lock4 | tt | 20_x3_settled2.904835 | settled false | 688 | 10e-12 | 129.3 | detectors disagree, 0.967793 GHz |
| lock4 | tt | 21_x5_settled5.022574 | settled false | 497 | 10e-12 | 85.8 | locked, 1.004581 GHz |
| lock4 | tt | 22_x3_settled2.903383 | settled false | 688 | 10e-12 | 104.8 | locked, 0.967798 GHz |
| lock2 | ff_cold | 01_f0_vtune0.5977 | free-running | 130 | 10e-12 | 20.9 | f0 0.999771 GHz |
| lock2 | ff_cold | 02_fin | fin | 588 | 10e-12 | 108.2 | locked, 1.000000 GHz |
| lock2 | ff_cold | 03_fin1.8567 | edge check | 130 | 10e-12 | 22.4 | locked, 0.928346 GHz |
| lock2 | ff_cold | 04_fin1.7133 | edge check | 130 | 10e-12 | 24.3 | locked, 0.856674 GHz |
| lock2 | ff_cold | 05_fin1.5700 | edge check | 130 | 10e-12 | 27.6 | locked, 0.784972 GHz |
| lock2 | ff_cold | 06_fin1.5650 | edge check | 130 | 10e-12 | 26.4 | unlocked, 0.803601 GHz |
| lock2 | ff_cold | 07_fin2.2100 | edge check | 130 | 10e-12 | 18.0 | locked, 1.105021 GHz |
| lock2 | ff_cold | 08_fin2.4200 | edge check | 130 | 10e-12 | 20.4 | locked, 1.210020 GHz |
| lock2 | ff_cold | 09_fin2.6300 | edge check | 130 | 10e-12 | 18.3 | locked, 1.315177 GHz |
| lock2 | ff_cold | 10_fin2.6350 | edge check | 130 | 10e-12 | 20.5 | detectors disagree, 1.309500 GHz |
| lock2 | ss_hot | 01_f0_vtune0.6306 | free-running | 130 | 10e-12 | 19.2 | f0 1.000034 GHz |
| lock2 | ss_hot | 02_fin | fin | 588 | 10e-12 | 91.2 | locked, 1.000000 GHz |
| lock2 | ss_hot | 03_fin1.8483 | edge check | 130 | 10e-12 | 20.1 | locked, 0.924182 GHz |
| lock2 | ss_hot | 04_fin1.6967 | edge check | 130 | 10e-12 | 20.9 | locked, 0.848347 GHz |
| lock2 | ss_hot | 05_fin1.5450 | edge check | 130 | 10e-12 | 31.2 | locked, 0.772514 GHz |
| lock2 | ss_hot | 06_fin1.5400 | edge check | 130 | 10e-12 | 26.0 | unlocked, 0.786101 GHz |
| lock2 | ss_hot | 07_fin2.1550 | edge check | 130 | 10e-12 | 19.5 | locked, 1.077506 GHz |
| lock2 | ss_hot | 08_fin2.3100 | edge check | 130 | 10e-12 | 17.8 | locked, 1.154993 GHz |
| lock2 | ss_hot | 09_fin2.4650 | edge check | 130 | 10e-12 | 17.4 | locked, 1.232445 GHz |
| lock2 | ss_hot | 10_fin2.4700 | edge check | 130 | 10e-12 | 20.1 | unlocked, 1.203251 GHz |
| lock2 | tt | 01_f0_vtune0.6023 | free-running | 130 | 10e-12 | 20.1 | f0 0.999978 GHz |
| lock2 | tt | 02_fin | fin | 588 | 10e-12 | 96.2 | locked, 1.000000 GHz |
| lock2 | tt | 03_fin1.8500 | edge check | 130 | 10e-12 | 19.6 | locked, 0.925019 GHz |
| lock2 | tt | 04_fin1.7000 | edge check | 130 | 10e-12 | 22.5 | locked, 0.850013 GHz |
| lock2 | tt | 05_fin1.5500 | edge check | 130 | 10e-12 | 25.0 | locked, 0.774949 GHz |
| lock2 | tt | 06_fin1.5450 | edge check | 130 | 10e-12 | 28.3 | unlocked, 0.801936 GHz |
| lock2 | tt | 07_fin2.1817 | edge check | 130 | 10e-12 | 18.3 | locked, 1.090856 GHz |
| lock2 | tt | 08_fin2.3633 | edge check | 130 | 10e-12 | 17.7 | locked, 1.181688 GHz |
| lock2 | tt | 09_fin2.5450 | edge check | 130 | 10e-12 | 18.9 | locked, 1.272640 GHz |
| lock2 | tt | 10_fin2.5500 | edge check | 130 | 10e-12 | 16.5 | detectors disagree, 1.267069 GHz |
| freerun | ff_cold | freerun | free-running | 60 | 10e-12 | 12.7 |  |
| freerun | ff_cold | gain | start-up gain | 0 | - | 0.4 |  |
| freerun | ss_hot | freerun | free-running | 60 | 10e-12 | 9.2 |  |
| freerun | ss_hot | gain | start-up gain | 0 | - | 0.4 |  |
| freerun | tt | freerun | free-running | 60 | 10e-12 | 9.3 |  |
| freerun | tt | gain | start-up gain | 0 | - | 0.5 |  |
| freerun | tt_sample_1 | freerun | sample | 40 | 10e-12 | 7.0 |  |
| freerun | tt_sample_2 | freerun | sample | 40 | 10e-12 | 6.5 |  |
| freerun | tt_sample_3 | freerun | sample | 40 | 10e-12 | 6.2 |  |
| freerun | tt_sample_4 | freerun | sample | 40 | 10e-12 | 6.7 |  |
| freerun | tt_sample_5 | freerun | sample | 40 | 10e-12 | 6.4 |  |
| freerun | tt_sample_6 | freerun | sample | 40 | 10e-12 | 8.7 |  |
| freerun | tt_sample_7 | freerun | sample | 40 | 10e-12 | 8.6 |  |
| freerun | tt_sample_8 | freerun | sample | 40 | 10e-12 | 6.8 |  |
| freerun | tt_sample_9 | freerun | sample | 40 | 10e-12 | 7.4 |  |
| freerun | tt_sample_10 | freerun | sample | 40 | 10e-12 | 6.8 |  |
| freerun | tt_sample_11 | freerun | sample | 40 | 10e-12 | 6.8 |  |
| freerun | tt_sample_12 | freerun | sample | 40 | 10e-12 | 6.5 |  |
| freerun | tt_sample_13 | freerun | sample | 40 | 10e-12 | 7.9 |  |
| freerun | tt_sample_14 | freerun | sample | 40 | 10e-12 | 7.0 |  |
| freerun | tt_sample_15 | freerun | sample | 40 | 10e-12 | 6.5 |  |
| freerun | tt_sample_16 | freerun | sample | 40 | 10e-12 | 8.1 |  |
| freerun | tt_sample_17 | freerun | sample | 40 | 10e-12 | 6.0 |  |
| freerun | tt_sample_18 | freerun | sample | 40 | 10e-12 | 6.0 |  |
| freerun | tt_sample_19 | freerun | sample | 40 | 10e-12 | 6.5 |  |
| freerun | tt_sample_20 | freerun | sample | 40 | 10e-12 | 7.3 |  |
| freerun | tt_sample_21 | freerun | sample | 40 | 10e-12 | 6.8 |  |
| freerun | tt_sample_22 | freerun | sample | 40 | 10e-12 | 6.1 |  |
| freerun | tt_sample_23 | freerun | sample | 40 | 10e-12 | 8.4 |  |
| freerun | tt_sample_24 | freerun | sample | 40 | 10e-12 | 7.2 |  |
| freerun | tt_sample_25 | freerun | sample | 40 | 10e-12 | 6.8 |  |
| freerun | tt_sample_26 | freerun | sample | 40 | 10e-12 | 6.9 |  |
| freerun | tt_sample_27 | freerun | sample | 40 | 10e-12 | 6.7 |  |
| freerun | tt_sample_28 | freerun | sample | 40 | 10e-12 | 6.3 |  |
| freerun | tt_sample_29 | freerun | sample | 40 | 10e-12 | 7.3 |  |
| freerun | tt_sample_30 | freerun | sample | 40 | 10e-12 | 6.3 |  |

## 13. The fingers of the extraction, merged

This section is the second part of issue 32. Every lock run of `lock4` and `lock2` now reads the
extracted cell with its parallel transistors merged (`heamix::netlist::merge`, called by
`heamix::bench::merged_netlist`). The free-running bench under the sign-off command still reads
the netlist as given (13.4).

### 13.1 What the runs read before

Section 12.2 found that every kind of run costs about the same per output period, and that
the transistor models take most of a run's CPU. The extraction that the sign-off command gives
the benches (`cells.spice` in each bench folder) writes every finger as its own instance: 184
transistor instances, 6 MIM capacitors and 304 parasitic capacitors. The schematic has 54
transistors. Each finger carries its own drain and source areas (an outer finger's source is
0.62 um2, a shared one 0.33 um2), and the layout's dummies are instances too. Ten of them have
their drain, gate, source and body all on one net (VSS or VDD).

### 13.2 The merge

Fingers group where the model, the gate net, the body net, the pair of drain and source nets
(either way round) and every other parameter as written are the same. Each group becomes one
instance of the kit's device with `m` set to its finger count. Its `ad`, `as`, `pd` and `ps`
are the group's areas and perimeters on each net, summed over the fingers and divided by the
count, so that `m` times them gives the sum back. A junction's capacitance and current are
linear in its area and perimeter, and the fingers of a group see the same voltages, so the
group's currents and charges are the sum of its fingers'. The ten dummies on one net carry no
current and no charge between two nets, and are left out. Every net keeps its name: the
`.ic` of the slow bias nodes and the kick into `x1.out0p` reach the same nodes. On the
signed-off cell the 184 instances become 54. A transistor whose parameters the merge cannot
read (a scale word, an expression, a missing `ad`) stays as written, and the bench's progress
line counts it. `tests/netlist.test` (merge-1.* to merge-3.*) checks the sums by hand on
`tests/cases/merge_fingers.spice`, with the fingers in both orders.

Mismatch is drawn once for each instance: the kit's mismatch term divides by the instance's
own area, and `m` does not enter it. So a merged netlist is for corner runs only. The
free-running bench under the sign-off command reads the netlist as given, for its 30
mismatch samples and for its corner runs alike.

### 13.3 Runs

One run at a time, each ngspice alone on a core (cores 2 and 3, the machine otherwise idle,
2026-12-25), on the decks of the CI run of 6f4fac1 at tt with only the included netlist
changed. Each deck is the run folder's `deck.sp` of that CI run; the merged copy is what
`heamix::netlist::merge` writes from the run's `cells.spice` (as `heamix::bench::merged_netlist`
writes it under the sign-off command); the run folders themselves were not kept:

| run | periods | netlist | CPU s | verdict | fout GHz | fitted output GHz | largest edge difference |
|---|---|---|---|---|---|---|---|
| `03_fin3.8400` (edge check, inner point) | 130 | as given | 30.42 | locked | 0.960004349 | 0.960003755 | - |
| `03_fin3.8400` | 130 | merged | 9.47 | locked | 0.960004349 | 0.960003756 | 1e-14 s over 78 edges |
| `16_x3_settled2.899891` (settled false-lock run) | 688 | as given | 156.19 | detectors disagree | 0.967835909 | 0.968036420 | - |
| `16_x3_settled2.899891` | 688 | merged | 44.40 | detectors disagree | 0.967835909 | 0.968036315 | 4e-13 s over 201 edges |

The merged netlist costs 28 to 31 % of the CPU of the one as given, and reads the same
figures to seven digits or more. `tests/bench.test`, bench-12.merge_same, runs the first pair
of this table in every CI (from the bias of bench-4.edge_high) and holds the two to 1 ppm in
output frequency and 0.1 ps on every edge.

The whole sign-off then ran with the merge: `signoff run signoff/ilfd4_sky130.toml` on the
working tree of this change, before the merge's counts moved from a line of their own into the
progress lines (the decks as in b3fb762), on cores 2 to 7, while the
CI run of 6f4fac1 (the netlist as given, otherwise the same benches) ran on cores 0 and 1.
`tclsh studies/bench_compare.tcl` on the two spec folders:

- verdict `SIGNOFF OPEN` in both, with `false_lock` the only open row, and the same
  `false_locks` 2 at every corner;
- all 94 lock runs paired, every verdict the same. 60 runs pair by folder name. The other 34
  are the false-lock chases and settled runs. They pair by their number and kind, because each
  chase steps from the ring's own frequency: the merged ring ran 1 ppm faster (`f0_ghz`
  0.999979 against 0.999978 at tt, and alike at the other corners), so its chases chose drives
  up to 7.6 ppm from the first run's;
- of the figures printed, 404 are alike and 7 differ: `f0_ghz` in the sixth digit at each
  corner of both lock benches, and `lock2` ss_hot `bias_drift_mv` 2.91 against 2.90;
- the largest difference of a paired run's detector-1 output frequency is 250 ppm, at tt's
  `10_fin4.4400`, one step above the high edge, where the output beats and its reading
  depends on where the beat falls in the window. Every other difference above 10 ppm is at a
  point beyond an edge (unlocked or "detectors disagree"), but one: `18_x3_settled`, at tt,
  26 ppm, whose drives differed by 4 ppm.

The CPU of the two runs is not compared here: the machine was loaded on every core (the CI
run's user time was 128.9 min, against 83.5 to 94.3 min in the CI runs of section 11 from
cfd1add on), and the
free-running samples, which read the netlist as given in both, cost 2.2 times their quiet CPU
in the merged run. The CPU of the merged benches in CI is in 13.4, from a CI run with nothing
beside it.

### 13.4 The budget

`.ci/run` on a clean clone of b3fb762, the commit that lands the merge, on 2 cores
(`taskset -c 0,1`, empty HOME, nothing else on the machine, 2026-12-25): 25 min 17 s, user
time 48.3 min, `875 passed, 0 failed, 2 skipped`, SIGNOFF OPEN with `false_lock` open. The spec
check took 22.8 min (1365 s) and the faults 2.3 min (140 s), against 34.3 to 44.8 and 4.2 to
5.4 min in the CI runs of section 11 from c16f0ec to be39348. Its sign-off made every lock
decision of the CI run of 6f4fac1 (`studies/bench_compare.tcl` on the two: 94 runs paired, the
same verdicts, the same 7 figures apart as in 13.3).

The cost table of that run (`tclsh studies/bench_cost.tcl build/signoff/ilfd4_sky130/spec
kinds`):

| bench | kind | runs | periods | CPU s | CPU s per 100 periods | share |
|---|---|---|---|---|---|---|
| lock4 | free-running | 3 | 390 | 31.1 | 7.96 | 1.5 % |
| lock4 | fin | 3 | 2064 | 144.0 | 6.98 | 6.9 % |
| lock4 | edge check | 24 | 4068 | 276.4 | 6.79 | 13.3 % |
| lock4 | chase | 16 | 2080 | 132.0 | 6.35 | 6.3 % |
| lock4 | settled false | 18 | 11047 | 758.1 | 6.86 | 36.4 % |
| lock2 | free-running | 3 | 390 | 27.3 | 7.01 | 1.3 % |
| lock2 | fin | 3 | 1764 | 120.1 | 6.81 | 5.8 % |
| lock2 | edge check | 24 | 3120 | 232.1 | 7.44 | 11.2 % |
| freerun | free-running | 3 | 180 | 50.1 | 27.82 | 2.4 % |
| freerun | start-up gain | 3 | 0 | 1.5 | - | 0.1 % |
| freerun | sample | 30 | 1200 | 308.5 | 25.70 | 14.8 % |

all runs: 130, 2081.1 CPU s (34.7 CPU-min), against 4187.2 CPU s (69.8 CPU-min) in the table
of 12.2: 49.7 %. The same 130 runs and periods; the merged lock runs cost 6.4 to 8.0 CPU-s per
100 periods, against 15.3 to 17.4. By corner, the three benches without the mismatch samples:

| corner | lock4 CPU s | lock2 CPU s | freerun CPU s | together | in 12.2 | share |
|---|---|---|---|---|---|---|
| tt | 478.5 | 131.6 | 16.6 | 626.7 | 1395.7 | 44.9 % |
| ss_hot | 469.8 | 112.2 | 16.0 | 598.0 | 1412.7 | 42.3 % |
| ff_cold | 393.2 | 135.8 | 19.0 | 548.0 | 1170.7 | 46.8 % |

The 30 mismatch samples at tt read the netlist as given (13.2) and cost 308.5 CPU-s, against
208.4 in 12.2: the same runs, 48 % dearer in CI, where the tests shared the two cores. So the
two tables are not measured under the same load: the run of 12.2 had most of the machine to
itself. With the samples, tt comes to 935.2 CPU-s, 58 % of its 1604.1 in 12.2. Every CPU figure
of this CI run is likely high by the same kind of margin, but that is not measured here.

The target for all four configurations. The divider's configuration now costs 34.7 CPU-min in
its benches and 25 min 17 s of CI. A second divider configuration at the same count of runs and
periods adds its spec check and faults: about 20 min on 2 cores by the CPU above (34.7 CPU-min
over two cores, and 2.3 min of faults), at most 25 min by this run's wall times (22.8 and 2.3
min, the spec check sharing the cores with the tests). CI would take 45 to 50 min, more with
the run-to-run spread of 15 %. That fits the 60-minute limit, and not surely the 45-minute
goal. The two VCO configurations are not built, and their benches are not
costed. The budget each divider configuration keeps is a count: at most 130 runs and 26,500
output periods at the 10 ps step on the merged netlist (this run: 130 and 26,303), with the
bench's `minutes` of 45 for cores shared. Further levers, not taken here: the mismatch samples
on a merged netlist that keeps the kit's per-finger mismatch (the kit's `mult`; 15 % of the
runs' CPU), the free-running corner runs merged (2 %), and the levers of 12.3 that were not
taken.
