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

`tclsh studies/model/run.tcl NAME 2` for each design, on commit c215fbe, at tt and ss_hot:

- the model's figures for the design (`heamix::size::predict`, the same code the loop uses);
- `heamix::bench freerun` at the model's trims: the ring's f0 there and the start-up gain;
- `heamix::bench lock -ratio 4` and `-ratio 2` on a copy of the dict with no trims and no
  stored edges, so that the bench trims the ring itself (secant steps from the middle of the
  dict's VTUNE range) and searches both edges from fin.

Every bench ran the schematic netlist written from the dict, with the ring nodes' wiring as
stand-in capacitors from each ring node to ground in the bench deck (`-wiring`), never in the
cell's netlist: each node's whole extracted capacitance on the signed-off cell (to VSS and to
other nets together, 16.05 to 17.10 fF; `heamix::layout::ring_caps` on
`build/extracted/heamix_ilfd4.spice` of that commit; every value is in the results files). The
model's own wiring estimate is the mean of the same eight, 16.5 fF (the kit's file). The
figures are in `studies/model/results/NAME.txt`; `tclsh studies/model/table.tcl` turns them
into `studies/model/table.md`, and also evaluates the model at the bench's own trims, so that
the band and current errors are not only the trim's error seen again.

A first run of this study, on ffe3fb4, is void: the deck wrote the stand-ins onto its comment
line, so ngspice read none of them and every ring ran with no wiring (mended in c215fbe; the
design review, SZ7). Its figures are not used anywhere.

Not run: ff_cold (the issue asks for tt and ss_hot), the extracted netlist of any sized design
(none has a layout yet), and a sized design's `heamix::bench lock` at its stored trims (the
passes ran with the trims removed, so each band is the band at fo).

## 2. The errors

From `studies/model/table.md` (model over bench, less one), on the three sized designs at tt
and ss_hot, six points:

| figure | the three sized designs |
|---|---|
| trim, model - bench | +0.032 to +0.043 V: the model's trims are high |
| f0 at the model's trim | where the ring runs (3 points): the model's fo is 17 to 32 % above the bench's f0; at 3 points (f4p5G_i2m at both corners, r2_f2G_i2m at ss_hot) the ring at the model's trim did not grow to full swing in the free-running bench's start-up count (f0 read 0) |
| start-up gain at the model's trim | -4 % to 0 % |
| divide-by-4 band, model at the bench's trim | -2 %, -27 %, -29 %, -37 %, -33 %, -43 %: low |
| divide-by-2 band | not measured: at every point the bench's band reached both ends of its search grid (1.02 and 1.98 GHz, 64.00 %), so the band is at least 64 %; the model reads 60.7 to 72.9 % at the bench's trims |
| supply current, model at the bench's trim | -1 % to 0 % |

- **f0 and trim.** The model's ring is fast near its trim: its trims sit 0.03 to 0.04 V above
  the bench's, where the real ring runs 17 to 32 % below fo or, on two designs, does not start
  within the bench's count. The factor that is off is the stage delay, t_d = 0.69 C / g_out with
  g_out the stage's small-signal output conductance at balance (the plan, section 4.2). The
  capacitance is not it (the devices on a ring node read within 4 % of an AC run's admittance,
  `tests/char.test`, char-4.2) and the gain is not it (within 4 %). Near the trim the
  cross-coupled load nearly cancels the triode load at balance, so f0 falls steeply with VTUNE
  there and a small error in g_out is a large one in the trim's f0. What was tried: the first
  model read BSIM4's `cgg` without its overlaps, 37 % low on the next pair's gate; char-4.2
  caught it, and the model measured here adds the overlaps. Not tried yet: a large-signal delay.
- **Divide-by-4 band: low by more than 30 % at three of six points** (f4p5G_i2m ss_hot, and
  r2_f2G_i2m at both corners). The factors: the injection ratio from the small-signal I4 gm
  times its gate drive and its share into the tails, the crossing pulses' ratio (about 0.95)
  and the delay ring's factor 1/pi. What was tried, each against the signed-off cell's
  extracted bands (divide-by-4 22.9 / 19.9 / 24.6 %, divide-by-2 48.6 / 45.9 / 50.5 % at tt /
  ss_hot / ff_cold, from the stored edges of `designs/ilfd4_sky130.dict`, the lock bench's long
  form on the extraction, a7ff996), before this study: the linear RC ring's factor (Q = 1),
  which put both bands at about twice the cell's; a class-A limit on the injected current,
  which held the divide-by-2 band at 42 % at every corner and design; and the square wave's
  third and fifth harmonics for the divide-by-4 drive (4/(15 pi)), which put that band at half
  the cell's. The forms kept are the delay ring (Q = pi/2) and the pulse ratio.
- **Supply current and start-up gain: within 2 % and 4 %**, the operating point being the part
  of the model that the DC tables hold best (`tests/model.test`, model-2.1, against an ngspice
  operating point of the whole cell).
- **The signed-off cell gives no bench figure here but f0 and the gain.** With its trims
  removed, the bench's secant trim from the middle of its 0 to 1.8 V range did not reach fo in
  its six steps at either corner (f0 0.744 and 0.803 GHz at its last step), so fin did not lock
  and both bands read empty; those rows of the table measure the trim search, not the cell. At
  the model's trims (0.5915 and 0.6284 V) its schematic with the stand-ins runs at 0.953 and
  0.925 GHz (the model reads fo, 5 and 8 % high); its extraction runs at fo at 0.6023 and
  0.6306 V (table, section 3, where the model's f0 is within 8 % at three corners).

## 3. What the designs were and were not used for

The signed-off cell is not a held-out design: its extracted bands and f0 were read while the
model's forms were chosen (section 2). The three sized designs were not used to choose any
form or number of the model, with two exceptions stated here: f3G_i3m's free-running f0 at its
predicted trim was read once while the `-wiring` option was checked, after the model's last
change, and the void first run of this study (section 1) was read in full; nothing in the
model changed after either. The sizing loop's own numbers (the tail's starting gm/Id, the
coupling ratio, the current share, the VTUNE margin, the area factor) were set while sizing the
4 GHz request and the bounds' requests, not on these runs.

## 4. What it means for the sized dicts

The model's trims sit 0.03 to 0.04 V above the ring's own on these designs, where the ring
runs slow or does not start: a lock bench run at them would not lock at fin. When this study
ran (c215fbe) heamix::size wrote them as the dict's stored trims, and the study removed them
before the lock passes. Since issue 30 heamix::size writes them under `predicted trim` and
leaves `bias trim` empty, with the model's wiring estimate under `predicted wiring`: the lock
and free-running benches then trim the ring themselves, starting at the model's trim, on the
dict's schematic netlist with those stand-ins. The three dicts here were written again by
heamix::size for that form (their sizes, bias and predictions unchanged); the results and the
table were not run again, and a new run's lock passes would start their trims at the model's
trims instead of mid-range, and print each band that reaches its grid's end as a bound. Each sized dict's VTUNE range (the
model's trims with 0.1 V to spare) held the bench's trims on these three designs (0.571 to
0.679 V against ranges from 0.4 or 0.5 V).
