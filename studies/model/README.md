# The sizing model against the lock bench

`heamix::size` predicts, from its characterisation and never from a transient, each corner's
VTUNE trim, f0, start-up gain, both lock bands and the supply current (the plan, section 4).
This study puts those predictions beside what the benches measure, on four designs:

| design | request | dict |
|---|---|---|
| `ilfd4_sky130` | the signed-off cell, sized by hand | `designs/ilfd4_sky130.dict` |
| `f3G_i3m` | `-ratio 4 -fin 3e9 -idd 3m` | `studies/model/f3G_i3m.dict` |
| `f4p5G_i2m` | `-ratio 4 -fin 4.5e9 -idd 2m` | `studies/model/f4p5G_i2m.dict` |
| `r2_f2G_i2m` | `-ratio 2 -fin 2e9 -idd 2m` | `studies/model/r2_f2G_i2m.dict` |

The three sized dicts are written by `heamix::size` (their first line names the request) and
committed; `studies/model/run.tcl NAME` sizes again and stops if the bytes differ.

## 1. What was run

`tclsh studies/model/run.tcl NAME 2` for each design, on commit ffe3fb4, at tt and ss_hot:

- the model's figures for the design (`heamix::size::predict`, the same code the loop uses);
- `heamix::bench freerun` at the model's trims: the ring's f0 there and the start-up gain;
- `heamix::bench lock -ratio 4` and `-ratio 2` on a copy of the dict with no trims and no
  stored edges, so that the bench trims the ring itself and searches both edges from fin.

Every bench ran the schematic netlist written from the dict, with the ring nodes' wiring as
stand-in capacitors from each ring node to ground in the bench deck (`-wiring`), never in the
cell's netlist: each node's whole extracted capacitance on the signed-off cell (to VSS and to
other nets together, 16.05 to 17.10 fF; `heamix::layout::ring_caps` on
`build/extracted/heamix_ilfd4.spice` of that commit; every value is in the results files). The
model's own wiring estimate is the mean of the same eight, 16.5 fF (the kit's file). The
figures are in `studies/model/results/NAME.txt`; `tclsh studies/model/table.tcl` turns them
into `studies/model/table.md`, and also evaluates the model at the bench's own trims, so that
the band and current errors are not only the trim's error seen again.

Not run: ff_cold (the issue asks for tt and ss_hot), the extracted netlist of any sized design
(none has a layout yet), and a sized design's `heamix::bench lock` at its stored trims (the
passes ran with the trims removed, so each band is the band at fo).

## 2. The errors

From `studies/model/table.md` (model over bench, less one):

| figure | signed-off cell (tt, ss_hot) | the three sized designs (tt and ss_hot, six points) |
|---|---|---|
| f0 at the model's trim | -48 %, -46 % | -34 % to -46 % |
| trim, model - bench | -0.374 V, -0.401 V | -0.075 V to -0.121 V |
| start-up gain at the model's trim | -3 %, -3 % | -4 % to 0 % |
| divide-by-4 band, model at the bench's trim | +85 %, +104 % | -28 % to +52 % |
| divide-by-2 band, model at the bench's trim | no band at tt, +11 % | +5 % to +59 % |
| supply current, model at the bench's trim | -14 %, -1 % | -7 % to 0 % |

- **f0 and trim: off by more than 30 % everywhere.** The model's ring runs at about 0.55 to
  0.65 of the bench's f0 at the same VTUNE, so every predicted trim is too low (the ring must
  be slowed by 0.08 to 0.40 V more of VTUNE). The factor that is off is the stage delay,
  t_d = 0.69 C / g_out with g_out the stage's small-signal output conductance at balance (the
  plan, section 4.2). The capacitance is not it: the devices on a ring node read within 10 %
  of an AC run's admittance (tests/char.test, char-4.2, 3 % on the signed-off cell), and the
  bench carries the model's own wiring value. The stage gain g_m / g_out is right (within
  4 %), so the small-signal g_out is right; the ring's large swing is what the small-signal
  R = 1/g_out does not describe: near the trim the cross-coupled load nearly cancels the
  triode load at balance, and over the swing it does not. What was tried: the first model
  read BSIM4's `cgg` without its overlaps, 37 % low on the next pair's gate; char-4.2 caught
  it and the model measured here adds the overlaps. Not tried yet: a large-signal delay
  (swing over slew, or the load's conductance averaged over the swing).
- **The signed-off cell's own schematic with these stand-ins runs at 1.91 GHz at the model's
  trim and trims at 0.97 V (tt)**, where its extraction runs at fo = 1 GHz at 0.60 V (the
  redesign record, section 9.6): the extraction loads each ring node about twice as much as
  the same capacitance to ground does. Most of the extracted wiring runs to other nets (12.7
  to 14.1 fF of each node's 16.1 to 17.1 fF, `studies/ring_caps.tcl`), and a capacitance to a
  net that swings against the node loads it up to twice; the extracted devices also carry
  their drawn junction areas, which the schematic's do not. This study did not read which
  nets, nor part the two. So the stand-ins to ground, which the issue asks for, make the
  schematic ring a faster ring than the drawn one; that is why this cell trims near where the
  triode load turns off here, and why its divide-by-2 input locks nothing at tt there. The
  model's f0 for this cell at its sign-off trims (table, section 3) is within 8 % of the
  extraction's, by two errors of opposite sign: the delay above, and a wiring estimate that
  counts no swing across the wiring.
- **Divide-by-4 band: over 30 % at two of six points on the sized designs** (+52 % at
  f3G_i3m tt, -28 % at f4p5G_i2m ss_hot) and at both corners of the signed-off cell at its odd
  trim here. **Divide-by-2 band: over 30 % at three of six points** (+59 % and +40 % at
  f3G_i3m, +39 % at r2_f2G_i2m tt), high at every point. The factors: the injection ratio from
  the small-signal tail gm times the gate drive, with no limit, and the delay ring's factor
  1/pi; the divide-by-4 path's pulse ratio (the crossing window's 4 fo against 2 fo
  component, about 0.95) carries most of its band. What was tried, each against the signed-off
  cell's extracted bands (divide-by-4 22.9 / 19.9 / 24.6 %, divide-by-2 48.6 / 45.9 / 50.5 % at
  tt / ss_hot / ff_cold, from the stored edges of `designs/ilfd4_sky130.dict`, the lock bench's
  long form on the extraction, a7ff996), before this study: the linear RC ring's factor
  (Q = 1), which put both bands at about twice the cell's; a class-A limit on the injected
  current, which held the divide-by-2 band at 42 % at every corner and design; and the square
  wave's third and fifth harmonics for the divide-by-4 drive (4/(15 pi)), which put that band
  at half the cell's. The forms kept are the delay ring (Q = pi/2) and the pulse ratio.
- **Supply current and start-up gain: within 14 % and 4 %**, the operating point being the
  part of the model that the DC tables hold best (tests/model.test, model-2.1, against an
  ngspice operating point of the whole cell).

## 3. What the designs were and were not used for

The signed-off cell is not a held-out design: its extracted bands and f0 were read while the
model's forms were chosen (section 2). The three sized designs were not used to choose any
form or number of the model, with one exception stated here: f3G_i3m's free-running f0 at its
predicted trim (1.177 GHz at tt) was read once while the `-wiring` option was checked, after
the model's last change; nothing in the model changed after it. The sizing loop's own
numbers (the tail's starting gm/Id, the coupling ratio, the current share, the VTUNE margin,
the area factor) were set while sizing the 4 GHz request and the bounds' requests, not on
these runs.

## 4. What it means for the sized dicts

A sized dict's stored trims are the model's and are 0.08 to 0.12 V low on these designs, so
the ring runs 1.5 to 2 times fo there: a lock bench run at the stored trims would not lock at
fin. Run the lock bench with the trims removed (as here), or trim first with the long form,
before trusting a sized dict's point at fin. Each sized dict's VTUNE range (the model's trims
with 0.1 V to spare) held the bench's trims on these three designs.
