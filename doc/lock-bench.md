# Lock bench of heamix_ilfd4: the divide-by-4 point at fin

The lock bench runs one transient of the divider at fin and reads it with two lock detectors.
This record gives the run, its counts, the detectors and their fixtures, what a run costs,
what a shorter run decides, and the checks of its figures against a hand calculation and a
second simulation. Every figure names the run that made it; the runs were on ngspice-45 and
the SKY130 kit under `$PDK_ROOT`.

## 1. The run

One ngspice process a run, `set num_threads=1`, in a run folder of its own (`heamix/spice.tcl`;
in tclsh `-jobs` runs at a time, the core count by default). The deck (`heamix/bench.tcl`):

- VDD at the corner's supply; IBIAS from the dict (250 uA) drawn from VDD, so the supply
  current includes it; VTUNE at the dict's trim for the corner (tt 0.36 V, ss_hot 0.35 V,
  ff_cold 0.36 V);
- IN4 driven 300 mV peak differential (150 mV a side, 180 degrees apart) on the dict's input
  DC level, 1.7 V, the lower end of the stated input range 1.7 V to VDD, where the gate-on-pin
  coupling capacitor is weaker (the project's design review, case SR2); IN2 idle at 1.8 V;
- 10 fF on each output port; a kick of about 8 fC into OUT0P (20 uA for 0.4 ns), since a
  balanced ring under a symmetric drive need not leave balance in a simulator;
- `.tran` to the window's end with a largest step of 10 ps; then `heamix/lock_measure.spice`
  writes the run's results file `lock.out`: the window, the peak-to-peak differential output,
  the mean supply current, one rising edge of the drive, every rising edge of OUTP-OUTN in the
  window (counted first, so that no `meas` runs off the data), and ngspice's `fourier` table.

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
holds the counts to these rules.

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

Per-run cost in sign-off: in CI on commit 4092d0a (`taskset -c 0,1 bash .ci/run`, section 7)
each corner's run of `lock4` took 19.0 to 19.7 s of ngspice analysis time for 13019 time
points. The plan's reading was 40 CPU-s for 150 ns at a 5 ps step: per ns of simulated time
this run costs 0.15 s against 0.27 s.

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

So a 130 ns run, and the 250 ns one of section 4, measure a band wider than the settled one,
on the low side at least. This is a listed miss, not fixed here: `tests/bench.test`,
bench-4.edge_drift (constraint knownMiss) runs 3.72 GHz and expects unlocked, and the bench
reads locked. The band search must start from the settled bias, or the bias network must
settle within the settling count (a redesign of the cell); the pending row
`unbuilt:heamix_bench` carries it. At fin itself the point stays locked to 600 ns at tt, and
the supply current the bench reports (2.042 mA) is 1.3 % below the settled 2.068 mA.

## 6. Second opinions

Detector 1 against detector 2 on a uniform 1 % sweep: `tclsh studies/detector_sweep.tcl
build/extracted/heamix_ilfd4.spice DIR doc/detector-sweep.md 6` on a clean clone of commit
4092d0a wrote `doc/detector-sweep.md`: 31 points from 3.40 to 4.60 GHz at tt on the extracted
cell, no disagreement. Both read locked from 3.72 to 4.28 GHz (14.0 % on the 1 % grid), with
the reservation of section 5.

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
over 50 to 100 ns and 2.052 mA over 150 to 200 ns in that run).

The stand-in cells `tests/cases/standin_*.spice` check the figures' path through sign-off mode
by hand: 1.8 V over 900 ohm plus the 0.25 mA of IBIAS gives `idd_ma` 2.25, read as 2.2500
(`tests/bench.test`, bench-5.x).

## 7. Sign-off figures

`signoff run signoff/ilfd4_sky130.toml` in `.ci/run` on a clean clone of commit 4092d0a, with
an empty HOME, on 2 cores (`taskset -c 0,1`; 66.5 s wall for the whole of CI, SIGNOFF OPEN), on
the extracted cell:

| corner | locked_at_fin | fout GHz | idd_ma | disagreements | transients |
|---|---|---|---|---|---|
| tt | 1 | 1.000016 | 2.0423 | 0 | 1 |
| ss_hot | 1 | 1.000010 | 2.0379 | 0 | 1 |
| ff_cold | 1 | 1.000025 | 2.0440 | 0 | 1 |

Row `supply_current` (at most 3 mA): met at all three corners. The other `lock4` rows wait for
the band search and the false-lock drives.

## 8. Not done

- No VTUNE trim step: the point runs at the dict's stored trim; the band's asymmetry is not
  used yet.
- No band search, false-lock drives or rerun of a disagreement with twice the window: the next
  step.
- The bias drift of section 5 is open, as is whether the other corners drift alike (run at tt
  only).
- The detector sweep ran at tt only, on the extracted cell.
- The divide-by-2 bench is not built: `-ratio 2` is refused.
