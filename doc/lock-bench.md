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

The spec stage alone moved from 31.5 min (8e50e87) to 36.3 min (deafec5) between runs of the
same benches.
