# Free-running bench of heamix_ilfd4

The free-running bench runs the divider's ring with no injection, at each corner's own stored
VTUNE trim, started from its balanced DC operating point with a small kick, and reads the
free-running frequency f0, the swing, the phase steps of adjacent stages and their largest
departure from 45 degrees, the supply current, and the start-up gain at balance. This record
gives the run and its counts, the reading, the checks of f0 and the phase steps against a
second reading of the same runs, and the sign-off figures. Every figure names the run that made
it; the runs were on ngspice-45 and the SKY130 kit under `$PDK_ROOT`, on the extracted cell
`build/extracted/heamix_ilfd4.spice` as the work tree held it (not rebuilt for this record).

## 1. The run

One ngspice process a run, `set num_threads=1`, in a run folder of its own; from tclsh as
`heamix::bench freerun $d ?-corners tt|all|LIST? ?-netlist FILE? ?-dir DIR? ?-jobs N?`, and as
sign-off bench `freerun` (`benches/freerun.tcl`), one corner a run, or one mismatch sample a run
when `SIGNOFF_SEED` holds its number. A corner run is two runs side by side: the transient and
the start-up gain's operating point (section 2); a mismatch sample runs the transient alone. The
deck of the transient (`heamix/freerun.tcl`, `cell_lines` and `deck`):

- VDD at the corner's supply, 1.8 V; IBIAS from the dict (250 uA) drawn from VDD, so the supply
  current includes it; VTUNE at the dict's stored trim for the corner that runs (tt 0.36 V,
  ss_hot 0.35 V, ff_cold 0.36 V). A corner with no stored trim is an error, never a run at
  another corner's trim (the project's design review, SR4; the plan, section 5.3). The trim stays
  fixed over the mismatch samples, so that their spread of f0 shows drift.
- No injection: IN4P and IN4N sit at the input DC level, 1.7 V; IN2P and IN2N idle at 1.8 V.
- 10 fF on each output port, as in the lock bench.
- The kick: 1 uA into OUT0P, 30 ps flat with 10 ps edges, 40 aC, about 1 mV on the ring node's
  some 40 fF. It is small, so that a ring which cannot start by itself shows it (design review,
  SR3), where the lock runs use 8 fC to save start-up cycles. Section 6 says what it does not
  decide.
- From balance: no `.ic` and no `uic`. The transient starts from the balanced DC operating
  point (the plan, section 5.1), since a bench started from a set imbalance hides the
  common-mode latch the design review found (SR3: stages 0 and 2 high, 1 and 3 low, tails off).
- `.tran` to the window's end with a largest step of 10 ps (the lock bench's step). Then
  `heamix/freerun_measure.spice` writes the results file `freerun.out`: fo, the window, the last
  time of the data; per stage (ring0 to ring3, each stage's differential output
  v(x1.outIp) - v(x1.outIn)) the peak-to-peak over the window and over its first and its last
  output period, the count of rising zero crossings in the window (counted first, so that no
  `meas` runs off the data) and each crossing's time; then the mean supply current over the
  window. Under 1 mV peak-to-peak no crossing is recorded: there the output is the solver's
  noise about 0 V, where `meas ... rise=k` misses crossings the count sees.

Counts, in periods of the design's output frequency fo = 1 GHz, with the reasons the comments of
`heamix/freerun.tcl` give:

| count | periods | reason |
|---|---|---|
| start-up | 20 | the ring must reach full swing within it, or it reads as not grown; from the kick the extracted cell reached full swing within 2 periods at tt, ss_hot and ff_cold, each stage's gain at balance 6.1 to 8.1 (runs of 2026-12-23 at the stored trims, quoted in the comment; not kept); 20 leave room for a ring whose gain falls toward the plan's 1.6 (design review, DR18) |
| window, corner run | 40 | each stage's phase is a mean over about 40 crossings |
| window, mismatch sample | 20 | start-up plus about 20 cycles is enough for f0 (the plan, section 5.3) |

So a corner run lasts 60 ns and a mismatch sample 40 ns. A corner run's transient cost 7.8 to
8.0 CPU-s of ngspice analysis time in the runs of section 3 (commit 9d2cd30).

A run fails, with one line naming its folder or file, when ngspice exits non-zero or logs an
error or an aborted run, when a results file is missing, has another first line, a line of no
known form or no closing `end`, or when its data end before the window does. A ring that does not
oscillate is a result, not a failure (design review, DR5).

## 2. The reading

`heamix::freerun::read` reads `freerun.out` and `heamix::freerun::figures` makes the figures.

- **Full swing.** A ring has grown when every stage swings at least the lock detectors' dead-ring
  level, 0.1 V peak-to-peak differential, over the window, with at least 3 rising crossings, and
  its first window period holds at least 0.95 of its last period's swing: a ring still growing
  at the window's start did not reach full swing within the start-up count (DR5, DR18).
- **f0** (`f0_mhz`): from stage 0's rising crossings over the window, (last - first) /
  (count - 1).
- **Phases and steps.** Each stage's phase against stage 0 is the circular mean, over its rising
  crossings t, of 360 (t - t0) / T, t0 the latest rising crossing of stage 0 at or before t and T
  the mean period; crossings before stage 0's first are left out. The steps 0 to 1, 1 to 2 and
  2 to 3 are differences of adjacent phases. The ring closes crossed, so stage 0 follows the
  inverse of stage 3, whose rising crossings are stage 3's falling ones: the step 3 to 0 is
  stage 0's phase less the phase of stage 3's falling crossings, read the same way (finding B5
  of the project's design review: it was first taken as stage 3's phase + 180, which section 3
  found about one degree off). Each step is taken into -180 to 180 degrees and printed as
  `phase_01_deg` to `phase_30_deg`. The specification's figure `phase_err_deg` is the largest
  departure of the four from 45 degrees (360 / (2 x 4)).
- **Swing** (`swing_mv`): the least stage's peak-to-peak over the window.
- **Supply current** (`idd_ma`): the mean over the window, IBIAS included.
- **Start-up gain** (`startup_gain`, corner runs only; the plan, section 4.2): an operating point
  of the schematic netlist at the same bias, whose device names the probes can name (the
  extraction renumbers them; at DC its wiring capacitance does not matter). Per stage: gm and gds
  of M1, gds of the triode load L1, gm and gds of the cross-coupled C1; the output conductance
  g_out = gds(M1) + gds(L1) + gds(C1) - gm(C1), the cross-coupled pair's negative conductance in
  parallel with the load; the gain gm(M1) / g_out. The figure is the least stage's gain. A stage
  whose g_out is not positive regenerates on its own, where the g_m R reading does not apply:
  the reader fails naming the stage, never a pass.
- **A ring that has not grown** prints `f0_mhz = 0`, `phase_err_deg = 180` and no steps (DR5);
  a grown ring with a stage that has no crossing after stage 0's first also prints
  `phase_err_deg = 180`, undecided.

Each run prints `f0_mhz`, `swing_mv`, `phase_err_deg`, `idd_ma`, `startup_gain` (corner runs),
`grown`, `transients`, `cpu_s` (both runs: ngspice's analysis time when this was written; since commit 3580eda the
runs' CPU from `cpu.txt`, the lock bench record, section 12.1) and the four steps.

`signoff sim signoff/ilfd4_sky130.toml freerun --samples 30` on commit c811da5 (the extracted cell,
the sign-off command's own headers), corner runs:

| corner | trim V | f0_mhz | swing_mv | phase_err_deg | steps 01 / 12 / 23 / 30 deg | idd_ma | startup_gain | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt      | 0.36 | 999.68  | 3055.4 | 1.160 | 45.650 / 46.160 / 45.160 / 44.082 | 2.0425 | 7.217 | 7.6 |
| ss_hot  | 0.35 | 999.25  | 2975.1 | 1.092 | 45.755 / 46.092 / 45.120 / 44.249 | 2.0400 | 6.090 | 7.2 |
| ff_cold | 0.36 | 1020.4  | 3055.7 | 1.202 | 45.578 / 46.202 / 45.087 / 43.827 | 2.0434 | 8.109 | 7.7 |

Each ring grew. The start-up gain is at least 6.09 at every corner, against the plan's 1.6 at
ss_hot (design review, DR18). The gain and the steps read alike from tclsh
(`heamix::bench freerun $d -corners all`, whose headers read the kit's corner library).

## 3. Second opinions

**f0 and the phase steps.** `tclsh studies/freerun_check.tcl build/extracted/heamix_ilfd4.spice DIR
doc/freerun-check.md "tt ss_hot ff_cold"` on commit 9d2cd30 wrote `doc/freerun-check.md`. At each
corner it runs the bench's own deck of a corner run and adds, after the bench's measures, ngspice's
`fourier` of ring0 with fundamental fo/40 = 25 MHz (the whole window, 81 harmonics) and the four
ring vectors linearized to 1 ps and written out. The hand reading is the study's own code, none of
the bench's procs: zero crossings by linear interpolation, rising and falling, f0 from ring0's
rising crossings in the window's last 20 periods, and each step as the mean lag from a crossing of
one stage to the next like crossing of the next stage (the step 3 to 0 from stage 3's falling
crossing to stage 0's rising one, and from rising to falling).

- f0: the hand reading agrees with the bench within 0.0063 % at all three corners (tolerance 0.2 %);
  `fourier` peaks at harmonic 40 (1000 MHz) at tt and ss_hot and at 41 (1025 MHz) at ff_cold, the
  bench 0.32, 0.75 and 4.58 MHz below (tolerance one harmonic, 25 MHz). The fourier check catches
  a factor of 2 or a 5 % error, not a 0.1 % one.
- Steps from rising crossings: all four agree with the bench's within 0.003 degree at every
  corner, and so does the phase error (1.161, 1.095 and 1.201 degrees by hand).
- Finding B5: the first run of this study (commit 8840efc) found the bench's step 3 to 0 1.05,
  1.22 and 0.69 degrees low (tt, ss_hot, ff_cold) and its phase error 0.81, 0.87 and 0.67
  degrees high (1.970, 1.966, 1.867). The bench took stage 3's falling crossing as lying half a
  period after its rising one; read off the saved waveform, stage 3 is above zero for 178.95,
  178.80 and 179.30 degrees a period, which accounts for the difference within 0.02 degree. The
  bench now reads the falling crossings (`heamix/freerun_measure.spice`, results format 2) and
  takes the closing step from stage 3's falling crossings (commit c811da5; `tests/freerun.test`,
  freerun-1.duty3_*: stage 3 high for 179 or 181 degrees reads a closing step of 46 or 44).
  Under mismatch the first form read one sample at 5.13 degrees, past the row's 5; with the
  closing step read from the falling crossings the 30 samples read at most 3.13 (section 5).
- Steps from falling crossings differ from the rising ones by up to 1.52 degrees (ss_hot, step 1
  to 2), since each stage's time above zero differs from half a period by 0.4 to 1.6 degrees; their
  largest departure from 45 is 0.50 to 0.80 degrees, below the rising reading's. The bench's figure
  is the rising reading, the larger of the two at these corners; no reading from the fundamental's
  phase was built.

The hand reading reads the same run as the bench, so it checks the bench's reading, not the
simulation; it reads the waveform as linearized to 1 ps, not the solver's own points.

**Start-up gain.** `tclsh studies/startup_gain_check.tcl DIR` (the file as committed in 46a4949, run just before that commit) puts stage 0 alone
(its pair, triode loads and cross-coupled pair at the dict's sizes, its tail with gate and X02 held
at the whole cell's operating-point voltages, the next stage's pair as its load) at the ring's
balanced common mode and steps its input by +/-0.5 mV differential, two operating points:

| corner | bench, gm / g_out | one stage, dVout / dVin | ratio |
|---|---|---|---|
| tt      | 7.217 | 7.436 | 1.030 |
| ss_hot  | 6.090 | 6.768 | 1.111 |
| ff_cold | 8.109 | 8.283 | 1.021 |

(magnitudes; the stage inverts.) The bench's figure reads 2 to 10 % below the stage's own DC gain,
on the safe side of the 1.6 bound; the check catches a factor of 2. It does not catch the sign of
the cross-coupled pair's term at tt (where gm of C1 is 7 uS, the gain with it added would read
6.9), and why the two differ by 10 % at ss_hot was not found.

## 4. Sign-off figures

From `.ci/run` on a clean clone of commit c724fa6 (2 cores, empty HOME), `signoff run
signoff/ilfd4_sky130.toml`, bench `freerun`: the figures of section 2 to every printed digit
(phase error 1.160, 1.092 and 1.202 degrees at tt, ss_hot and ff_cold against at most 5: met;
start-up gain 7.217, 6.090, 8.109; 8.4 to 9.4 CPU-s a corner, both runs), and the stretch row
`freerun_drift_mc` 0.005109 (met). The planted fault `load_swap` ran on its faulted copy and read
the same phase errors: not caught, since on this cell the two loads it exchanges are the same
size (`signoff/pending`; the project's design review, B4).

## 5. Mismatch samples

`signoff sim signoff/ilfd4_sky130.toml freerun --samples 30` on commit c811da5: 30 fixed-seed
samples at tt (the sign-off command's header with `MC_MM_SWITCH=1` and `.option seed=N`), each
the transient alone with the 20-period window, VTUNE at the tt trim 0.36 V for all of them.

| figure | least | greatest | sigma |
|---|---|---|---|
| f0_mhz | 989.71 | 1014.9 | 5.13 |
| phase_err_deg | 0.562 | 3.126 | 0.559 |
| swing_mv | 2918.7 | 3112.1 | 43 |
| idd_ma | 1.988 | 2.078 | 0.0231 |

The stretch row `freerun_drift_mc` reads sigma/mean 0.005109 (at most 0.01): met. By hand from the
30 samples' printed `f0_mhz` (each sample's `command.log`): the sum is 30105.7470 MHz, the mean
1003.5249 MHz, the sum of squared deviations 762.2761 MHz^2, so sigma with n - 1 is
sqrt(762.2761 / 29) = 5.1269 MHz and sigma/mean 0.005109, the command's figure; with n it would be
0.005023. The samples' mean lies 0.38 % above the nominal tt run's 999.68 MHz.

## 6. Not done

- The kick does not decide the start. The solver's own disturbance of the balanced point also
  starts this ring: with no kick the extracted cell at tt swung 0.51 V over the first nanosecond
  and 2.94 V over the second, against 2.53 and 3.07 V with it (runs of 2026-12-23, quoted in the
  comment on `kick` in `heamix/freerun.tcl`; not kept). So a grown ring shows that it starts in
  the simulator from balance, not that the 40 aC kick was needed or enough; a ring that starts
  only from the solver's disturbance reads as grown.
- The start-up count rests on those same runs of 2026-12-23, which are not kept in the project;
  the count was not varied here.
- The phase error is read from rising crossings; a reading of each stage's phase at the
  fundamental, which would not depend on which edge is read, was not built.
- The second opinions ran once a corner, on the extracted cell at the stored trims, with the
  corner run's 40-period window: not on the schematic netlist, not on a mismatch sample's
  20-period window, not on the planted fault `load_swap`, and not on SG13G2.
- No second simulation of f0 was made apart from the bench's deck (another step, another deck
  written apart from it): both other readings read the bench's own run.
- That the study's comparisons catch a swapped edge, a swapped stage order or a factor of 2 is
  argued in `doc/freerun-check.md`, not held by a test in the project.
- The start-up gain's second opinion ran on stage 0 alone; the 10 % difference at ss_hot is not
  explained.
