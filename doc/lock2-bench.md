# Divide-by-2 lock bench of heamix_ilfd4

The divide-by-2 bench is the lock bench of the lock bench record (`doc/lock-bench.md`) run with
`-ratio 2`: the same deck, detectors, counts, band search and figures, with the drive moved to
IN2. This record gives what differs, the settling of the divide-by-2 gate bias, the long form
that stored the edges, the bands with each idle input at both levels, and the sign-off
figures. Every figure names the run that made it; the runs were on ngspice-45 and the SKY130
kit under `$PDK_ROOT`, on the extracted cell (`make extract`).

## 1. The run

- One output frequency for the cell (the plan, section 2; the design review, DR3): fo is the
  design's fin over its ratio, 4 GHz / 4 = 1 GHz, and IN2 is driven around 2 fo = 2 GHz, 300 mV
  peak differential on the input DC level, 1.7 V, as IN4 is in the divide-by-4 bench.
- The ring keeps the divide-by-4 design's stored trim at each corner (tt 0.36 V, ss_hot 0.35 V,
  ff_cold 0.36 V); with no stored trim, the secant steps aim at the divide-by-4 band's
  asymmetry, so both benches trim to the same VTUNE (`tests/bench.test`, bench-3.div2_context).
- IN4 sits idle at the dict's idle level, 1.8 V, on both pins (bench-3.div2_idle_*).
- The phase reference of detector 1 is IN2's drive; the window means of GT0 and GT2, the tail
  gates that IN2 drives through their coupling capacitors, are the settled bias that later runs
  start from (.ic) and whose drift the pass reports as `bias_drift_mv`.
- No false-lock drives: the row `false_lock` judges the divide-by-4 input (the plan, section
  5.3, step 4), so the divide-by-2 pass ends at its band and prints no `false_locks`.
- `fin_lo_ghz` and `fin_hi_ghz` are on the divide-by-2 input; `range_pct` and `centre_err_pct`
  are against 2 GHz.
- Under the sign-off command the bench is `lock2` (`benches/lock2.tcl`). It reads the
  specification's `fin`, the divide-by-4 input's 4 GHz, and checks it against the design's;
  `SIGNOFF_FIN` at 2 GHz is an error (bench-5.lock2_fin).

## 2. Settling of the divide-by-2 gate bias

`tclsh studies/bias_settle_div2.tcl build/extracted/heamix_ilfd4.spice DIR` (commit 59a303b,
tt and ss_hot) runs the bench's own deck at fin, 600 periods past start-up, and prints the mean
of GT0, GT2 and G4P over the period that ends at each mark:

| corner | node | 5 ns | 50 ns | 100 ns | 200 ns | 300 ns | 600 ns |
|---|---|---|---|---|---|---|---|
| tt | GT0 | 0.9797 | 0.9872 | 0.9900 | 0.9914 | 0.9916 | 0.9916 |
| tt | GT2 | 0.9794 | 0.9871 | 0.9903 | 0.9918 | 0.9920 | 0.9920 |
| tt | G4P | 0.9819 | 0.9820 | 0.9820 | 0.9820 | 0.9820 | 0.9819 |
| ss_hot | GT0 | 1.0131 | 1.0185 | 1.0213 | 1.0235 | 1.0239 | 1.0241 |
| ss_hot | GT2 | 1.0127 | 1.0182 | 1.0215 | 1.0238 | 1.0244 | 1.0245 |
| ss_hot | G4P | 1.0152 | 1.0153 | 1.0153 | 1.0153 | 1.0153 | 1.0152 |

(volts; 93.3 and 92.8 CPU-s.) GT0 and GT2 rise about 12 mV with a time constant of about 50 ns
(63 % of the rise by 50 ns), four times faster than the divide-by-4 gates' 200 ns (the lock
bench record, section 5): their coupling capacitor is 4 um^2 against 128 um^2. G4P does not move
when IN2 is driven. The settled run at fin therefore runs 300 periods more (6 time constants,
under 0.1 mV left at both corners) instead of the divide-by-4 bench's 1000
(`bias_settle_cycles` in `heamix/bench.tcl`); in the CI run of e9bce80 the settled run at fin cost 61.5, 57.4 and 60.3 CPU-s (tt, ss_hot, ff_cold).

Later runs of the pass start from the settled bias at fin, and the bias they settle toward
differs with the drive frequency: at the low edge (1.85 GHz, tt) the window mean of GT0 was
4.5 mV below the settled 0.9916 V, against under 1 mV in the divide-by-4 pass. The runs'
52 periods before the window are about one time constant, so an edge point's gate bias is
not yet at its own steady value. Against runs of 1.2 us from the DC
point (`tclsh studies/edge_long.tcl build/extracted/heamix_ilfd4.spice DIR doc/edge-long-div2.md 2 2`
on commit 25560cf, `doc/edge-long-div2.md`: 900 periods of settling, a 300-period window) the
bench reads three of the four edges at tt and ss_hot at least one step narrow: the long runs
lock one step beyond the tt low (1.845 GHz), tt high (2.225 GHz) and ss_hot low (1.870 GHz)
edges, with GT0 at 987.2 mV at 1.845 GHz against the 991.6 mV the bench starts from, and agree
at the ss_hot high edge. A narrow edge never passes a band that misses its row (finding B2 of
the project's design review).

## 3. Long form: the stored edges

`heamix::bench lock $d -ratio 2 -corners C -netlist build/extracted/heamix_ilfd4.spice -long
COPY` on commit 3a17aeb, one corner a run into its own copy of the dict; the three corners'
edges were then copied into `designs/ilfd4_sky130.dict` (edges `2`). The grid of 4 % of fin
and the bisection to 0.25 % of fin found:

| corner | fin_lo GHz | fin_hi GHz | range_pct | centre_err_pct | f0 GHz | idd_ma | transients | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt      | 1.8500 | 2.2200 | 18.182 | 1.750 | 1.000659 | 2.0472 | 15 | 285.3 |
| ss_hot  | 1.8750 | 2.1550 | 13.896 | 0.750 | 0.999944 | 2.0430 | 14 | 263.1 |
| ff_cold | 1.8400 | 2.3500 | 24.344 | 4.750 | 1.021561 | 2.0424 | 18 | 342.6 |

Each edge lies 6.3 to 17.5 % from fin, inside the grid's reach of 32 % (DR15). The stored edges
are checked in four runs a side (the grid's two points inside, the edge and one step beyond),
so a pass with both edges held runs 10 transients.

## 4. Idle inputs at 0 V and at VDD

`tclsh studies/idle_inputs.tcl build/extracted/heamix_ilfd4.spice DIR` (commit c65c7cb, tt)
runs each ratio's pass with the other ratio's input idle at 0 V and at 1.8 V, from the stored
edges (a band that moved fails the check and is found by bisection):

| ratio | other input idle at | fin_lo GHz | fin_hi GHz | range_pct | f0 at the trim GHz | how the edges were found | transients |
|---|---|---|---|---|---|---|---|
| 4 | IN2 at 1.8 V | 3.7800 | 4.2500 | 11.706 | 0.999797 | both stored edges held | 26 |
| 4 | IN2 at 0 V   | 3.8258 | 4.2692 | 10.953 | 1.007665 | low: unlocked at the stored edge, then bisection; high: locked beyond it, then grid and bisection | 33 |
| 2 | IN4 at 1.8 V | 1.8500 | 2.2200 | 18.182 | 1.000659 | both stored edges held | 10 |
| 2 | IN4 at 0 V   | 1.8500 | 2.2200 | 18.182 | 1.000659 | both stored edges held | 10 |

The divide-by-2 band does not move with IN4's level. The divide-by-4 band does: with IN2 idle at
0 V its low edge lies 4.6 steps and its high edge 1.9 steps (0.25 % of fin each) above where they
lie with IN2 at VDD, and the ring free-runs 0.79 % faster at the same trim. That is more than one
step, a finding (B1 of the project's design review), listed in the reason of
`ilfd4_sky130:spec:lock_range_div4` in `signoff/pending`. The likely cause, not simulated apart:
CT0 and CT2 have their gate on IN2, and at 0 V they lose their channel (the coupling capacitor's
C-V deck of the project's design review, case SR2: about 2 fF with the pin at 0 to 1.0 V against 39.5 fF at 1.8 V, for one w 4, l 2 coupling device; CT is w 2, l 2), so the tail
gates of stages 0 and 2 no longer carry the load that CT1 and CT3 give stages 1 and 3. The plan
(section 1.3) asks that an unused input may sit at any DC level; the coupling is the redesign's
(the plan's step 5).

## 5. Sign-off figures

`signoff sim signoff/ilfd4_sky130.toml lock2` on commit c65c7cb (the extracted cell, the sign-off
command's headers); `.ci/run` on a clean clone of c724fa6 read the same edges, ranges, currents,
drifts and counts (CPU 250.6, 225.1 and 226.9 s), in the README:

| corner | fin_lo GHz | fin_hi GHz | range_pct (at least 40) | centre_err_pct | idd_ma | f0 GHz | bias_drift_mv | disagreements | transients | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 1.8500 | 2.2200 | 18.182 | 1.750 | 2.0472 | 1.0007  | 4.82 | 1 | 10 | 227.5 |
| ss_hot  | 1.8750 | 2.1550 | 13.896 | 0.750 | 2.0430 | 0.99994 | 3.09 | 1 | 10 | 218.5 |
| ff_cold | 1.8400 | 2.3500 | 24.344 | 4.750 | 2.0424 | 1.0216  | 4.33 | 0 | 10 | 212.9 |

Every stored edge held, so each pass ran 10 transients: the free-running run, the settled run at
fin, and four checks of each edge. The one disagreement at tt and at ss_hot is the point one step
beyond the low edge (1.845 and 1.870 GHz), read as unlocked as the rule says. `lock_range_div2`
misses at every corner, by 16 to 26 points: the divide-by-2 injection through the tails is too
weak, as the reading of the first cell's extraction found (12 to 28 %); it stays in
`signoff/pending` with these figures, for the redesign.

## 6. Not done

- The long runs of section 2 went one step beyond each edge only, so how far the bench's
  divide-by-2 edges read narrow is not known; ff_cold was not run long.
- The stored edges come from the bench's own long form, which settles the same way as the
  sign-off pass; a second search method (a uniform fine sweep) was not run for divide-by-2.
- The long form and the idle-input study ran at the corners named, on one extraction.
