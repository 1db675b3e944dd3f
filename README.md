# heamix

heamix sizes, draws, simulates and signs off ring-based injection-locked frequency dividers
with progressive mixing (divide-by-4 and divide-by-2 inputs on one four-stage ring), and later
the ring VCO that drives them, on SKY130 (`sky130_fd_pr__nfet_01v8` / `pfet_01v8`, 1.8 V) and
SG13G2 (`sg13_lv_nmos` / `sg13_lv_pmos`, 1.2 V). It is a Tcl package, `package require heamix`,
usable from `tclsh`, `xschem` and `magic -dnull`. The circuit follows "A 20GHz ILFD with Locking
Range of 31% for Divide-by-4 and 15% for Divide-by-8 Using Progressive Mixing" (Musa, Okada,
Matsuzawa), section "Proposed ILFD".

## Set-up

`PDK_ROOT` must be set; the Makefile, `.ci/run` and the decks stop without it. The times below
were measured on 2 cores with an empty HOME on 2026-12-24, while other runs used other cores of
the machine; the machine's own speed moved by a fifth within hours that day (the lock bench
record, section 11), so read them as rough.

Build every view and the extraction, and run the sign-off of the default design:

    make all && make extract && signoff run signoff/ilfd4_sky130.toml

`make all && make extract` writes the netlist, the layout, its GDS and LEF and the extraction
under `build/`, in 2.1 s (c16f0ec). `signoff run` then judges the extracted cell and takes most
of the time: in the CI run of 853d16c (the tests before it, as here) its spec stage (`lock4`,
`lock2` and `freerun` at three corners, and the 30 mismatch samples) took 35.0 min and its
faults stage 4.2 min.

Size the 4 GHz request with the sizing tool (its dict and netlist under `build/`):

    make size

It characterises the kit at three corners, one ngspice operating-point run each kept under
`build/char/`, sizes the cell on its model and writes the dict and its netlist: 2.3 s from an
empty `build/char/` (c16f0ec).

Run the tests (`make test` builds the views and the extraction first, since one case runs
the extracted cell):

    make test

It prints each test file's counts, the skips by constraint and a closing line
`N passed, N failed, N skipped`, and fails when a test fails. With the views and the extraction
already built it took about 7.5 min in the CI run of 853d16c (from the run's start to the
sign-off's first bench, the few seconds of build included); in the CI run of 0a833d4 it closed
with `880 passed, 0 failed, 2 skipped`: the two skips are the listed misses bench-4.edge_acquire and
bench-4.div2_edge_slip (constraint `knownMiss`). The heaviest cases are the four that run the
extracted cell: bench-4.edge_settle 144 s, edge_drift 135 s, edge_high 51 s and dead_ring 28 s
of the 493 s that tcltest's `-verbose msec` read over every case on 2 cores (5f9a5d0, before
the lock runs read the merged netlist; not timed again since).

Tools the project needs, all on the `chip` machine image: Tcl 8.6 (`tclsh`, tcltest), GNU make,
`patch`, Magic 8.3, netgen, KLayout with its Python module (`$PYTHON_EXE`), ngspice-45, xschem 3.4, the
SKY130 kit under `$PDK_ROOT` (`sky130A`), and **`signoff`**, the project's sign-off command.
`signoff run` judges DRC, LVS, extraction, the LEF, the specification's rows, the rebuilt views
and the planted faults; its last line is the verdict, and **only a last line `SIGNOFF PASS` is
signed off**. `SIGNOFF OPEN` means that everything that failed is on the pending list. `.ci/run`
installs what is missing, runs `make all`, `make extract` and `make size`, then `make test` beside
`signoff run` on every configuration (the tests' output follows the sign-off's), and prints the
pending list. CI time: run at the same time on the same machine, `.ci/run` with the tests beside
the sign-off took 45 min 10 s (13eeaac, `taskset -c 4,5`) and with them before it 46 min 39 s
(853d16c, `taskset -c 2,3`); alone on a quiet machine cfd1add (the same tree as 13eeaac) took
44 min 36 s, and 13eeaac 50 min 12 s at an hour when the machine ran slower. With the xschem
views (issue 23) bf64eed took 45 min 41 s, a72c463 48 min 55 s an hour later and be39348, the
final tree, 50 min 0 s (user time 85.6, 92.6 and 94.3 min for nearly the same work). Since the
lock runs read the extraction with its parallel fingers merged (b3fb762; "Which netlist a bench
runs" below), CI took 25 min 17 s on a clean clone with an empty HOME and nothing else on the
machine (`taskset -c 0,1`, 2026-12-25), user time 48.3 min: the spec check 22.8 min, the faults
2.3 min, and the sign-off's benches 34.7 CPU-min over their 130 runs, half of the 69.8 of the
cost table of 3580eda (the lock bench record, sections 12 and 13). The final tree, 0a833d4,
took 26 min 9 s the same way (user time 50.0 min, `880 passed, 0 failed, 2 skipped`, the
benches 35.7 CPU-min, SIGNOFF OPEN with `false_lock` open). Every run is in the lock bench
record, section 11.

Numbers in a design dict take an optional SPICE scale word and, where the value has one, its unit:
`4e9`, `4G` and `4GHz` are the same `fin`; `250uA` is an `ibias`. A lone `M` is refused, since
SPICE reads it as milli; write `m` or `meg`. As in SPICE, a scale word is read before a unit, so
`10F` is 10 fF. Device sizes are plain numbers in um. Anything else, such as `4abc` or `1.2.3`,
is a one-line error naming the word. Each value must lie in a stated range, so that a forgotten
or doubled scale word stops at the reader: `fin` 0.1 to 40 GHz, `ibias` 1 uA to 3 mA, each
finger's width and length from the kit's least (0.42 and 0.15 um on SKY130) to 100 um (where
the kit's model bins end), fingers and copies 1 to 64, and VTUNE, trims and input levels within
0 V to VDD (the ring runs over only part of VTUNE's range: "Lock bench"). A dict's `name`,
which names its run folders under `build/`, is one word of letters,
digits and `_` starting with a letter (`-name` of `heamix::size` takes the same).

## What is built

Built so far: the SKY130 divider cell `heamix_ilfd4`, generated from its design dict
`designs/ilfd4_sky130.dict` into a SPICE netlist (`cells/heamix_ilfd4.spice`), xschem schematics
and symbols with a lock testbench (`xschem/`, see "Schematic" below) and a Magic Tcl
layout (`build/layout/heamix_ilfd4.tcl`, drawn with the kit's Magic device generators), clean in
DRC and LVS, extracted, and run through the sign-off command on every landing; the ngspice
runner, both lock detectors, the lock bench on each input (trim, the point at fin, the band's
edges, and on the divide-by-4 input the false locks at ratio 3 and 5) and the free-running bench
(f0, swing, phase error, supply current and start-up gain, with 30 mismatch samples), which the
sign-off command runs on the extracted cell at three corners as benches `lock4`, `lock2` and
`freerun`. The cell is the second design (the redesign record, `doc/redesign.md`): MIM input
couplings, a lower ring current, the tail and divide-by-4 devices common-centroid. Every binding
row of its configuration is met at all three corners on the extracted cell but one: the
false-lock pass, mended after the plan's fourth review to chase the ring's frequency under
drive, finds locks at ratio 3 and 5 at every corner. Their path is the difference between
stages two apart in the ring, which this floorplan cannot draw away; three layout attempts
narrowed the locks without removing them (the redesign record, section 9), so `false_lock`
stands in `signoff/pending` with its best figure (see "Sign-off" below); the stretch drift
row is missed, and the other kits' cells and the ring VCOs are not built. The sizing tool
`heamix::size` is built for the SKY130 divider: it characterises the kit at three corners in
one ngspice operating-point run each, sizes the cell on its model and writes a dict; its model
is measured against the lock bench in `studies/model/` (see "Sizing" below), and the signed-off
cell stays the hand-sized `designs/ilfd4_sky130.dict`.

## Sign-off

`signoff run signoff/ilfd4_sky130.toml` from `.ci/run` on a clean clone of commit a7ff996 (2 cores,
empty HOME, 2026-12-24), on the extracted cell of the third false-lock attempt (the redesign
record, section 9), ended with the verdict line

    SIGNOFF OPEN ilfd4_sky130 (not signed off): 6 passed; open: spec; not applicable: lock, goals

`SIGNOFF OPEN`: the row `false_lock` fails and stands in `signoff/pending`; the cell is not
signed off. The CI run of b3fb762 (2026-12-25), whose lock runs read the extraction with its
fingers merged, wrote the same specification table (`spec/table.md`, compared by diff with that
of the CI run of 6f4fac1, which read it as given), and the table below holds for both.
(`lock` is not applicable in a clone outside the workplace, where there is no `../shared/lock`
to compare; `signoff lock` in the project passes). Worst figure and margin per row, over tt,
ss_hot and ff_cold:

| row | limit | worst | where | margin |
|---|---|---|---|---|
| `lock_range_div4` | at least 15 % | 19.924 % | ss_hot | 4.924 points |
| `lock_centre_div4` | at most 10 % | 0.875 % | ss_hot | 9.125 points |
| `lock_range_div2` | at least 40 % | 45.885 % | ss_hot | 5.885 points |
| `false_lock` | 0 | 2 | every corner | not met (in `signoff/pending`) |
| `supply_current` | at most 3 mA | 1.4988 mA | ss_hot | 1.5012 mA |
| `width`, `height` | at most 100 um | 65.45 um, 76.82 um | the cell | 34.55 um, 23.18 um |
| `phase_error` | at most 5 degrees | 0.989 degrees | ff_cold | 4.011 degrees |
| `freerun_drift_mc` (stretch) | at most 0.01 | 0.017356 | tt, 30 samples | missed by 0.007356 |
| `min_injection` (stretch) | at most 50 mV | not measured | | no `sens` bench yet |

Against the cell before the attempts (CI of c351650) the divide-by-4 range at ss_hot fell from
21.212 % to 19.924 %, the divide-by-2 range from 48.568 % to 45.885 %, and the height grew from
70.52 to 76.82 um: what the narrower false locks cost (the redesign record, section 9.5).

DRC (Magic and the kit's KLayout deck), LVS, extraction, the LEF and the rebuilt netlist pass,
and the four planted faults are caught. Corner crossings outside the specification (1.62 V,
slow-cold, fast-hot, passives against transistors) are in the corner-crossing record,
`doc/corner-cross.md`; on this cell two cases at 1.62 V miss 15 %, slow and hot with high
passives (12.955 %) and fast and cold with low passives (14.542 %), and tt at 1.62 V reads
15.000 %; the two are listed there with their figures and in `signoff/pending` as
`crossing:ilfd4_sky130:ss_hot_1v62` and `crossing:ilfd4_sky130:ff_cold_1v62`.

## Commands

From tclsh in the project root, after `lappend auto_path .; package require heamix`. Every
command checks all of its input before it writes a file or starts a run; a bad word is a one-line
error that starts `heamix:` and names it.

| command | what it does | returns |
|---|---|---|
| `heamix::read FILE` | reads a design dict file and checks every key and value | the dict |
| `heamix::check DICT` | the reader's checks on a dict in hand | the dict |
| `heamix::value WORD ?WHAT? ?UNIT?` | a number with an optional scale word and unit | the number |
| `heamix::bench` | prints the bench kinds and their options | nothing |
| `heamix::bench lock DICT -ratio 4\|2 ?options?` | the lock pass of each corner on the divide-by-4 or divide-by-2 input, or one settled point with `-fin` (below) | a dict: corner, then that corner's figures |
| `heamix::bench freerun DICT ?options?` | the ring free-running from balance at each corner's stored trim, or at the trim its search finds from the model's predicted trim (below) | a dict: corner, then that corner's figures |
| `heamix::bench supply`, `falselock`, `sens`; `lock -ratio 8` | not built yet: one line naming the row (`unbuilt:heamix_bench`, `unbuilt:ilfd8_sky130`) | (error) |
| `heamix::size -kit sky130 -ratio 4\|2 -fin F -idd I ?options?` | sizes the divider for the request and writes its dict (below, "Sizing") | the dict |
| `heamix::size -kit sg13g2`, `-block ringvco` | not built yet: one line naming the rows (`unbuilt:heamix_size` and the kit's or block's) | (error) |
| `heamix::schematic DICT ?-dir DIR? ?-netlist FILE?` | the xschem sheets and symbols of the divider and its stage, the lock testbench and an `xschemrc` into DIR (default `xschem/`), then xschem's netlist of the divider into FILE (default `build/xschem/heamix_ilfd4.spice`; below, "Schematic") | the files written |
| `heamix::layout`, `heamix::sheet` | not built yet: one line naming the row (`unbuilt:heamix_layout`, `_sheet`) of `signoff/pending` | (error) |

Options of `heamix::bench lock`: `-ratio 4` or `-ratio 2` (required), `-fin F` (the one point at
F, within 50 % of the ratio's input frequency: 2 to 6 GHz for `-ratio 4` and 1 to 3 GHz for
`-ratio 2` on `ilfd4_sky130`; it runs at a stored trim, so a dict with only the model's
predicted trims is refused with `-fin`), `-corners tt|all|LIST`
(default `tt`; each corner of the kit at most once), `-netlist FILE` (default: the extraction
`build/extracted/heamix_ilfd4.spice` when `make extract` has built it from this dict's layout,
else the schematic netlist written from the dict, with one line saying why and what wiring it
carries: see "Which netlist a bench runs" below), `-vinj V` (peak differential drive, above 0
and at most VDD; default 0.3), `-dir DIR` (default `build/bench/NAME/lock4/SOURCE`, where SOURCE
is `extracted`, `schematic` or the given netlist's folder and name, with `_wiring` when
stand-ins are added, so runs on different netlists never share a folder; a folder that exists
and refuses new files, or cannot be made, is one line naming it before any file), `-jobs N`
(ngspice runs at once; default the core count), `-long FILE`
(write the measured trims and edges into FILE; `-ratio 2` writes its edges only, since the trim
is the divide-by-4 design's), `-wiring {NODE C ...}` (stand-in capacitors from the cell's labelled
inner nodes, `OUT0P` to `OUT3N`, `S0` to `S3`, `X02`, `X13`, to ground, written into each run's
deck beside the cell and never into its netlist; each above 0 and at most 1 pF; the folder's
SOURCE gains `_wiring`). Options of `heamix::bench freerun`: `-corners`, `-netlist`, `-dir`
(default `build/bench/NAME/freerun/SOURCE`), `-jobs`, `-wiring`, as for `lock`. With `-fin`, each corner's value in the returned
dict is the point's reading: `locked`, `agree`, `fout` (Hz), `idd` (A), `d1` and `d2` (each
detector's `locked` and `why`), `folder`; without it, the pass's figures: `band` (`lo`, `hi` in Hz
and how each was found, and `bound`, which side's edge was not found), `range_pct`,
`range_bound` (1 when an edge was not found: `range_pct` is then a lower bound),
`centre_err_pct` (empty when an edge was not found), `false_locks`, `idd`, `f0`, `trim`,
`transients`, `cpu`, `disagreements`. A corner whose trim search did not converge returns
nothing (below); the command then ends with one line naming those corners, after the others.

Which netlist a bench runs. `make layout` writes beside the layout's Magic script the record
of the dict it was drawn from (`build/layout/heamix_ilfd4.drawn`: the kit and every device's
size), and `make extract` copies it beside the extraction. `bench lock` and `bench freerun`
without `-netlist` run the extraction only for a dict whose kit and sizes equal that record's;
for any other dict (a sized dict, say) they run that dict's own schematic netlist and print one
line saying whose extraction it is. On the schematic, a dict from `heamix::size` carries the
model's wiring estimate (`predicted wiring`, 16.5 fF on each ring node), which the bench adds as
stand-in capacitors as `-wiring` would; a `-wiring` given wins. A dict with no wiring estimate
(the hand-sized `designs/ilfd4_sky130.dict`) runs the bare schematic with a warning that it
lacks the ring nodes' wiring.

Whichever netlist it is, the runs of `bench lock` and `bench freerun` read a copy with its
parallel transistors merged (`heamix::netlist::merge`), written into the bench's folder as
`heamix_ilfd4_merged.spice`: the extraction writes each finger as its own instance, 184 on the
signed-off cell, which become 54 of `m` fingers each, their drain and source areas summed on
each net, and the ten dummies whose four terminals share one net are left out. Every net keeps
its name. A run then takes 28 to 31 % of the CPU and reads the same edges to 0.4 ps (the lock
bench record, section 13). The progress line under the first one gives the counts; the decks
name the netlist given. Under the sign-off command `lock4` and `lock2` read the merged copy,
and `freerun` reads the netlist as given: mismatch is drawn once for each instance, so its
samples need every finger.

Trims. A corner's stored trim (`bias trim`, written by the long form or given in the dict) is taken as
measured. A dict from `heamix::size` stores none: the model's trims stand under `predicted
trim`, and both benches start a trim search there (secant steps kept inside the bracket of
VTUNEs that ran too fast and too slow, a run where the ring does not run counting as too slow;
at most 8 free-running runs, done within 0.2 % of fo), then run at the trim found. A target
past a rail ends at that rail, said so, and the pass goes on there. A search that does not
converge within its 8 runs is an error of its corner: one line `heamix: CORNER: the trim did
not converge (...)` naming the last run's VTUNE and f0 and the closest, and nothing is reported
from that corner; the other corners go on, and the command then fails with one line naming the
corners. Under the sign-off command the benches run at stored trims only.

Bounds. The band search steps outward from fin on a grid (8 steps of 4 % of fin) and bisects;
an edge past the grid's last point is not found, and the band's figure is a bound. In tclsh the
pass prints it as one: `fin_hi_ghz = >= 5.2800`, `range_pct = >= 57.247`, `range_pct_is_bound
= 1` and `centre_err_pct = undetermined`. Under the sign-off command, whose figures are `name =
number`, `range_pct` prints the bound's number (which the specification's "at least" row passes
only where that number itself meets it), `range_pct_is_bound = 1` goes into its results, and no
`centre_err_pct` is printed, so that the centre's row fails as one that could not be decided. A
false lock past a side whose edge is a bound counts, since the band reaches past it.

What it prints, flushed as it goes: a first line per corner (corner, netlist, run folder, runs
planned), a line as each run ends (its folder, its verdict and output frequency, the count so
far), then the trim, the point at fin, the band and each false-lock drive with both detectors'
reasons in GHz, %, mV and degrees, and last the figures as `name = value` lines.

Make targets: `make all` (netlist and layout, GDS and LEF under `build/`), `make extract` (the
sign-off command's extraction, `build/extracted/heamix_ilfd4.spice`), `make size` (the 4 GHz
request's sized dict `build/designs/ilfd4_sky130_f4G_i3m.dict` and its netlist
`build/size/heamix_ilfd4.spice`), `make views` (copies the
built netlist over the committed one), `make fixtures` (the detectors' fixtures and the
characterisation parser's), `make test`,
`make signoff`, `make clean`. `tclsh heamix/main.tcl netlist|layout DICT OUT` writes one view
(`tclsh heamix/main.tcl size "OPTIONS" OUT` one sized dict);
`tclsh benches/lock4.tcl DICT`, `lock2.tcl` and `freerun.tcl` are the sign-off benches (below).

## Sizing

`heamix::size -kit sky130 -ratio 4 -fin 4e9 -idd 3m` (the plan, section 4) returns the dict and
writes it atomically to `-o FILE` (default `build/designs/NAME.dict`). Options: `-kit` (`sky130`;
`sg13g2` answers that it is not built yet), `-block` (`ilfd`, the default; `ringvco` is not built
yet), `-ratio` (4 or 2; 8 is a later release), `-fin` (the ratio's input frequency, 0.1 to 40
GHz), `-idd` (the supply current the cell may draw, the specification's bound), `-name`
(default `ilfd4_sky130_f4G_i3m` for that request), `-o`. Every word is checked before anything
runs or is written; a bad one is a one-line error naming it.

What it does, printing as it goes:

1. **Characterisation** (`heamix/char.tcl`): one ngspice run per corner (tt, ss_hot, ff_cold),
   one thread each, in its own folder under `build/char/`, keyed by kit, corner and a checksum
   of the deck and its header: one finger of each device kind the loop uses (nfet 2, 1 and
   0.42 um, pfet 1 um, all 0.15 um long) over gate and drain levels 0 to 1.8 V (50 and 100 mV
   steps), the pair's kind over its source-to-body level, drain current, gm, gds and the gate,
   drain and gate-to-drain capacitances through the kit's probes, and the MIM coupling at one
   AC point. It prints the runs it made: three when the cache is cold, none when warm.
2. **The model** (`heamix/model.tcl`): the cell's DC balance on the tables (the reference, the
   tail current, the output common mode, S, X, the buffers), the stage's gm and output
   conductance, the ring node's capacitance (with the kit's wiring estimate, 16.5 fF a ring
   node), t_d = 0.69 C / g_out and f0 = 1 / (8 t_d), the start-up gain g_m / g_out, and both
   lock bands by Adler's rule along the mixing path (the divide-by-2 drive on the tails mixed by
   the pair; the divide-by-4 drive's share into the tails, its 4 fo current through the
   crossing pulses and its 2 fo part from the tails' swing with S), and the supply current.
3. **The loop** (`heamix/size.tcl`): 0.4 of `-idd` at tt for the cell; the most tail fingers
   that fit it at the tail's density; the fewest load fingers for f0 = fo at VTUNE 0.6 V; each
   corner's trim, and a VTUNE range holding every trim with 0.1 V to spare; the tail's gm/Id
   raised until the divide-by-2 band is 1.5 times the specification's at the worst corner, the
   couplings at three times the gates they drive; C4's plate widened until the divide-by-4 band
   is 1.5 times the specification's; then the bounds. It writes `sizes`, `bias` (with `trim`
   empty: no trim is measured yet), `char` (per corner, per um at the trim's operating point,
   with the run's folder), `predicted` (the model's trim per corner, where the benches start
   their trim search; its wiring estimate, 16.5 fF on each ring node, which the benches add to
   the dict's schematic netlist; f0, tuning range, start-up gain, both bands, the current, the
   area estimate) and `provenance` (heamix and ngspice versions, no dates): the same request
   twice writes the same bytes.

`-idd` must lie within the kit's plausible supply currents (0.1 to 30 mA on SKY130, in the kit's
file), checked with every other word before the characterisation runs: `-idd 3` (3 A for 3 mA)
is one line naming `-idd`. A request that cannot be met stops with one line, `heamix: the
request cannot be met: BOUND: ...`, naming the bound: `current` (two tail fingers
draw more than 0.4 of `-idd`: `-idd 1.25m` at 4 GHz; or the cell draws more than `-idd` at a
corner), `headroom` (the tail's S - X under 0.15 V at a trim: `-fin 1.2e9`), `frequency` (fo
above what 64 load fingers reach at 0.6 V, or no trim at a corner: `-ratio 2 -fin 21.5e9`),
`start-up` (g_m R under 1.6 at ss_hot at the range's lowest VTUNE: `-fin 6.5e9`), `area` (the
estimate over 100 um x 100 um: `-idd 4.5m` at 4 GHz), `injection` (a band short of its target
with the tail's gm/Id at 20 /V or C4 at its largest plate). `tests/size.test` holds each of
these just past and just inside, but the divide-by-2 side of `injection`, which no test reaches.

**The model's error** against the lock bench (`studies/model/README.md` and its generated table
`studies/model/table.md`; `studies/model/run.tcl` on commit c215fbe, the schematic netlists with
the signed-off cell's ring-node wiring as stand-in capacitors, tt and ss_hot; the three sized
designs were not used to choose the model's forms, two readings excepted as the study says, and
the signed-off cell was):

| figure | error on the three sized designs (six points) |
|---|---|
| trim | the model's 0.032 to 0.043 V above the bench's |
| f0 at the model's trim | the model 17 to 32 % fast where the ring runs; at 3 points the ring did not start there |
| divide-by-4 band (model at the bench's trim) | -43 % to -2 % |
| divide-by-2 band | not measured: the bench's band reached its search's ends (at least 64 %) at every point |
| supply current (model at the bench's trim) | -1 % to 0 % |
| start-up gain | -4 % to 0 % |

So the model's trims are high, and the ring there runs slow or not at all. A sized dict
therefore stores no trim: the model's trims stand under `predicted trim`, with its wiring
estimate under `predicted wiring`, and the benches trim the ring themselves from there (see
"Trims" under "Commands"). The factor off in f0 is the stage delay from the small-signal output
conductance; the study names what was tried. On the signed-off cell the bench's trim search as
it was at the study (plain secant steps from the middle of 0 to 1.8 V) did not reach fo in its
six steps, so that cell gives the study only f0 and gain.

From `heamix::size` to the lock bench in one step, after `make all && make extract`:

    lappend auto_path .; package require heamix
    set d [heamix::size -kit sky130 -ratio 4 -fin 4e9 -idd 3m]
    heamix::bench lock $d -ratio 4

It printed, on commit 2d2e83a at tt on 4 cores (33 transients, 323 CPU-s, 291 s; the lines
of each finished run and the false-lock chase's are left out here):

    heamix::size: wrote build/designs/ilfd4_sky130_f4G_i3m.dict
    note: the extraction build/extracted/heamix_ilfd4.spice was drawn from design 'ilfd4_sky130',
      whose kit or sizes differ from this dict's: running the schematic netlist written from this
      dict, with the dict's wiring estimate (predicted wiring, 16.5 fF on each of OUT0P, OUT0N,
      OUT1P, OUT1N, OUT2P, OUT2N, OUT3P, OUT3N) as stand-in capacitors to ground
    trim tt: from the model's predicted trim, VTUNE 0.6015 V
    trim tt: VTUNE 0.5744 V (trimmed), f0 0.999856 GHz, -0.01 % from its target 1.000000 GHz
    lock tt fin 4.0000 GHz: locked (...)
    band tt: 2.7200 to 4.8100 GHz (low edge: grid end; high edge: grid and bisection); the band
      reaches past the lo edge given, which is a bound
    false-lock tt ratio 3: undecided, counted: the chase ended: the next drive, 2.249787 GHz,
      leaves 10 % of 3 f0: the ring follows another ratio or none near there
    false-lock tt ratio 5: false lock: the output follows the drive at D and at D - step; ...
    fin_lo_ghz = <= 2.7200
    fin_hi_ghz = 4.8100
    range_pct = >= 55.511
    range_pct_is_bound = 1
    centre_err_pct = undetermined (an edge lies past the search's grid)
    false_locks = 2
    idd_ma = 1.1310
    trim_v = 0.5744
    f0_ghz = 0.999856

The trim took 4 free-running runs from the model's 0.6015 V (0.823, 0.949, 1.007 and 1.000
GHz). The band's low edge lies past the grid's last point, 32 % below fin, so its range is a
bound and its centre is not known. The ratio-3 chase's first drive, 3 f0, lies inside this
band's divide-by-4 range, where the ring locks at ratio 4 (output 0.7499 GHz), so the chase
leaves its span and counts as undecided; ratio 5 locks. These are the figures of this sized
design's schematic with the model's wiring at tt, not of a layout. The free-running bench at
the trim found here, on the same netlist, reads f0 994.34 MHz: its window (20 to 60 periods
from balance) is earlier than the lock bench's free-running run (52 to 130), and this ring's f0
still rises as its bias settles (the design review, row RS9).

## Lock bench

From tclsh, after `make all && make extract`, the divide-by-4 pass at the chosen corners (`tt`
by default, or `all`), each run in its own folder under `build/bench/` with one ngspice thread,
`-jobs` runs at a time (the core count by default):

    lappend auto_path .; package require heamix
    set d [heamix::read designs/ilfd4_sky130.dict]
    heamix::bench lock $d -ratio 4 -corners all

Per corner it runs the ring free at the dict's stored trim (secant steps on VTUNE when the dict
has none), the point at fin after the divide-by-4 bias has settled, the band's edges, and the
false-lock drives, and prints each run's verdict, then `fin_lo_ghz`, `fin_hi_ghz`, `range_pct`,
`centre_err_pct`, `false_locks`, `idd_ma`, `transients` and `disagreements`. A stored edge
from the dict is checked at the grid's points inside it (a third and two thirds of its distance
from fin), at the edge and one 0.25 % step beyond: a hole inside the stored band or a failure at
the edge ends the band where the grid would, by bisection from the points already run; a lock
beyond it sends the grid on outward. With no stored edge the side steps outward from fin on a
grid and bisects to 0.25 % of fin. `-fin F` runs the one settled point at F instead. `-long FILE`
ignores the stored edges and writes the measured edges and trims into FILE for the designer to
commit; the stored edges in `designs/ilfd4_sky130.dict` came from it. Under the sign-off command
the same code runs as bench `lock4` (`benches/lock4.tcl`), one corner a run.

With no extraction of this dict built (none at all, or one drawn from another dict), the bench
runs the schematic netlist written from the dict and says so in one line: for
`designs/ilfd4_sky130.dict`, which carries no wiring estimate, that netlist lacks the 16-17 fF
of wiring on each ring node (the redesign record, sections 6 and 9.5), so at the stored trim it
free-runs faster than fo and the band is read around the wrong frequency. For this cell the
extraction is the one to run. (On the first cell,
commit 0b2a613, the secant steps with the trim removed brought the schematic to 1 GHz and its
band read 12.94 %, the lock bench record, section 8.)

The run: drive 300 mV peak differential on IN4 at the dict's input DC level (0.9 V: the MIM
couplings hold their value at any level from 0 V to VDD, the stated input range), IN2 idle at 1.8 V, VTUNE at the dict's trim for the corner,
IBIAS from the dict drawn from VDD (so the supply current includes it), 10 fF on each output,
and an 8 fC kick into OUT0P at the start.

On a chip VTUNE must be set at the die's own temperature and supply, as each stored trim was
found, by a loop or a trim repeated there. A trim found at 27 C and held fails to lock at 4 GHz
at 125 C on slow transistors and at -40 C on fast ones. No committed deck holds one die's trim
over temperature, so that failure rests on runs that none reproduces; the records give its
scale. At 1.8 V on this cell the trim is 0.4185 V at -40 C and 0.6306 V at 125 C on slow
transistors, 0.5977 V at -40 C and 0.8301 V at 125 C on fast ones (the corner-crossing record,
section 2.1, `studies/corner_cross.tcl` on a7ff996, with typical passives at -40 C on slow and
at 125 C on fast transistors; the dict's trims, the redesign record, section 9.6), while near
the trim the ring tunes at about -4 GHz per volt (the redesign record, section 4:
`studies/trim_grid.tcl` on 429a3f1, on the cell before the false-lock attempts), so 25 mV moves
f0 by about 10 % (by hand), about the half width of the divide-by-4 band (19.9 to 24.6 % wide in
the `lock4` table below). The three stored trims lie within 33 mV of each other because the
specification's corners pair slow transistors with heat and fast ones with cold: the point at 4
GHz with the tt trim, 0.6023 V, locks at ss_hot and at ff_cold (`heamix::bench lock $d -ratio 4
-fin 4e9 -corners {ss_hot ff_cold}` on e14b37c, the dict's trims all set to tt's).

The ring runs over only part of VTUNE's range: it stops when VTUNE rises above its trim by at
most 0.07 V on slow transistors at -40 C and 1.62 V (it did not run at 0.30 V or above, against
the trim 0.232 V) and by at most 0.14 V there at 1.8 V (from 0.55 V, trim 0.4122 V), so whatever
drives VTUNE must hold it near the trim. These figures were read on the second cell before the
false-lock attempts, on the trim grid's 0.05 V steps (the corner-crossing record, section 3:
`studies/corner_cross.tcl` on 429a3f1), and were not read again on this cell. The dict's range
for VTUNE, 0 V to VDD, is what the reader accepts, not the range in which the ring runs.

The benches start from the DC operating point, and the time to lock after power-up is not
measured. After a fast supply ramp GT1 and GT3 settle slowly on slow transistors when cold, and
the divider fails to lock until they have, far longer than at the specification's corners. CT_1
and CT_3 couple GT1 and GT3 to VDD, so a ramp lifts them, and they come down only through RT_1
and RT_3 (pseudo-resistors 0.42 um wide and 5 um long, from IBIAS), which conduct least on slow
transistors when cold. No committed deck ramps the supply; this rests on ramped runs that none
reproduces. The nearest committed figure is a settling from the DC point under drive, not a
ramp: with the divide-by-2 drive on IN2, GT0 rises 24.7 mV at ss_hot and has 1.3 mV of it left
at 300 ns (the redesign record, section 4, on b0b6802's cell).

Counts, in output periods, sized by Adler from the
edge resolution of 0.25 % of fin and the least half band the specification allows (7.5 %): 10
of start-up, 42 of settling (at least 5 tau) and a window of 78 (at least 1.5 beat periods);
largest time step 10 ps. The run at fin settles 600 periods more, and the later runs start from
its divide-by-4 gate bias, which on the second cell rises about 15 mV with a time constant of
about 100 ns (under 0.2 mV left; the redesign record, section 4). On the first cell the bias
settled with about 200 ns, the run took 1000 periods, and 600 had left 1.6 mV, enough to read
the ss_hot low edge one step wide against 1.2 us runs (the lock bench record, sections 5 and 7). Detector 1 reads the mean period over the window (within
1e-3 of the ratio over the drive frequency) and the total excursion of the output edges' phase
against the drive (under 30 degrees); detector 2 reads ngspice's `fourier` with fundamental
fo/52 over the last 52 output periods and `nfreqs` 157, locked when the harmonics of fo hold at
least 0.98 of the output's power up to 3 fo. Both treat less than 0.1 V peak-to-peak (0.05 V
at fo) as a dead ring. A band point is locked only when both say so; a disagreement is taken as
unlocked and counted. Points above fin settle 200 periods instead of 42, but for the inner
points of a stored high edge's check, deep in the band: near the band's upper edge the ring
acquires the lock slowly (the lock bench record, section 10.1).

False locks at ratio 3 and 5 (the plan, section 5.3 step 4; the lock bench record, sections 6
and 10): a drive near 3 f0 or 5 f0 moves the ring itself (at tt 4 % down and 0.4 % up), so for
each ratio the pass chases the drive where the output under that drive meets drive/R, by short
runs (the first at R f0, then R times the output under the last drive, then secant steps; at
most 6, done within 0.1 %, within 10 % of R f0). Settled runs, sized by Adler for the narrowest
lock the row resolves (0.1 % of the drive: 478 periods of settling at ratio 3, 287 at ratio 5,
a window of 200), then step on to a drive D where the output follows the drive (its frequency,
a least-squares line through the window's edges, within 100 ppm of drive/R), and run the sides
D (1 -/+ 2.5e-4) one at a time, first the one in whose sense the chase's last short run placed
drive/R's crossing. At D a ring with no lock runs at D/R by construction; a free ring misses
drive/R by about the step at a side, a locked one stays on it. A false lock counts where a side
follows too (the other side is then not run) and D/R lies inside the band's output range; a chase that stops, leaves its span or finds
no such D is undecided and counts. The detectors do not judge these runs: at a 1e-3 period
tolerance they read a free ring a step off drive/R as locked. No oscillation and no lock are
results; only an ngspice error, a missing or garbled results file or CPU-time line,
or a run that stops early makes the bench fail, with one line naming the run folder or log.

The detectors' fixtures (`tests/cases/fixture_*.out`) are written by ngspice from plain
sources through the bench's own measuring lines (`make fixtures`, from
`tests/cases/lock_fixtures.sp`): a locked output, a beating one, one slipping once per 30
cycles, a dead one, and two on which the detectors disagree, one in each order. The stand-ins
`tests/cases/standin_pulled.spice` and `standin_pulled_lock3.spice` are rings in the phase
domain that any drive moves about 4 %, without and with a ratio-3 lock about 0.1 % wide.

`lock4` in `signoff run signoff/ilfd4_sky130.toml`, from `.ci/run` on a clean clone of commit
b3fb762 on 2 cores (`taskset -c 0,1`, empty HOME, 2026-12-25), on the extracted cell of the third
false-lock attempt, its parallel fingers merged (the
lock bench record, `doc/lock-bench.md`, has the counts, the cost study, the pass, the sweep, the
long runs and the hand checks of the first cell, and in section 10 the second cell's upper edges
and false-lock chase; the redesign record, `doc/redesign.md`, the long form, in section 9 on
this cell):

| corner | fin_lo GHz | fin_hi GHz | range_pct (at least 15) | centre_err_pct (at most 10) | false_locks (0) | idd_ma (at most 3) | bias_drift_mv | transients | CPU-min | disagreements |
|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 3.5200 | 4.4300 | 22.893 | 0.625 | 2 | 1.4892 | 0.31 | 22 | 8.0 | 0 |
| ss_hot  | 3.5700 | 4.3600 | 19.924 | 0.875 | 2 | 1.4988 | 0.28 | 22 | 7.8 | 0 |
| ff_cold | 3.5000 | 4.4800 | 24.561 | 0.250 | 2 | 1.4769 | 0.43 | 20 | 6.6 | 0 |

CPU-min is `cpu_s` of the pass: the runs' CPU, user and system, which each run writes into
`cpu.txt` since commit 3580eda (before it, ngspice's analysis time, which counted the wait for a
core; the lock bench record, section 12.1). Every figure but CPU-min is the same as in the CI
run of a7ff996, which read the extraction as given: 17.1, 17.3 and 12.8 min of analysis time. Each pass ran the free-running
run, the settled run at fin (600 periods more), eight edge checks (every stored edge held: the
grid's two points inside it, the edge, one step beyond), and for each of ratio 3 and 5 the chase's
two or three short runs and two to five settled runs (at tt, both ratios, and at ss_hot ratio 3
the first settled run missed drive/R by 1021 to 1455 ppm and the chase stepped on). At every
corner the output followed the drive at D and at a step to one side, at both ratios, inside the
band's output range: `false_locks` reads 2 at every corner, the row `false_lock` is not met and
stands in `signoff/pending` (the chased points are in the redesign record, section 9.5; those
of the cell before the attempts in the lock bench record, section 10.2). The pass runs 20 to 22
transients and 6.6 to 8.0 CPU-min a corner in this run (12.8 to 17.3 min of analysis time in the
CI of a7ff996, before the merge, which shared the machine with studies on its other six cores;
the cell before the attempts: 19 or 20 transients, 12.1 to 14.1
CPU-min, CI of ef665f2; before the fourth review's repairs, CI of 429a3f1: 26 transients, 8.1 to
8.9 CPU-min, whose sixteen false-lock runs at fixed drives missed these locks). The planted
fault `inj4_min_width` is caught: on its copy the starved ring does not oscillate (f0 0, idd
0.30 to 0.38 mA) and `range_pct` reads 0 at every corner. The first cell read 11.706 / 8.978 /
15.873 % with one false lock at ss_hot (CI run of c724fa6; the lock bench record). The bench's
`minutes` is 45: its three corners share 2 cores in CI with `lock2` and `freerun`, and the spec
check took 22.8 min wall for all of them (b3fb762, in the run of the table; 33.0 min in the CI
of a7ff996, before the merge).

## Divide-by-2 lock bench

`heamix::bench lock $d -ratio 2` is the same pass with the drive on IN2 around 2 fo (2 GHz for
the 1 GHz ring of `ilfd4_sky130`), the ring at the corner's stored trim (one trim for both
inputs), IN4 idle at the dict's idle level (1.8 V), the tail gates GT0 and GT2 as the settled
bias (500 periods of settling: on the second cell they settle with a time constant of about
110 ns at ss_hot) and no false-lock drives, whose row judges the divide-by-4 input. The stored
divide-by-2 edges come from its long form. Under the sign-off command it is bench `lock2`
(`benches/lock2.tcl`), 10 transients a corner with both stored edges held. From `.ci/run` on
commit b3fb762 (2 cores, empty HOME, the run of the `lock4` table), on the extracted cell of the
third false-lock attempt, its fingers merged (in the CI of a7ff996, on the extraction as given,
`f0` read 1 ppm lower at each corner, ss_hot's `bias_drift_mv` 2.90, and CPU-min 4.0 to 4.4 of
analysis time; every other figure the same):

| corner | fin_lo GHz | fin_hi GHz | range_pct (at least 40) | centre_err_pct | idd_ma | f0 GHz | bias_drift_mv | transients | CPU-min | disagreements |
|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 1.5500 | 2.5450 | 48.596 | 2.375 | 1.5000 | 0.999979 | 3.81 | 10 | 2.2 | 1 |
| ss_hot  | 1.5450 | 2.4650 | 45.885 | 0.250 | 1.5060 | 1.000035 | 2.91 | 10 | 1.9 | 0 |
| ff_cold | 1.5700 | 2.6300 | 50.476 | 5.000 | 1.4925 | 0.999772 | 4.12 | 10 | 2.3 | 1 |

Every stored edge held. The two disagreements are the points one step beyond the stored high
edges, 2.5500 GHz at tt and 2.6350 GHz at ff_cold: detector 1 reads the output 0.63 % and
0.61 % off fo, unlocked, while detector 2, whose 52-period window cannot resolve so small an
offset, reads it locked; each is taken as unlocked. Against 1.21 us runs from the DC point
(`doc/edge-long-div2.md`, a7ff996) the ss_hot high edge reads one step wide: the long run at
2.465 GHz slips (0.17 % off) and 2.460 GHz locks, 45.69 % by the long runs, a listed miss
(bench-4.div2_edge_slip); the tt and ff_cold high edges lock one step beyond in the long runs
too. `lock_range_div2` is met at every corner (the
cell before the false-lock attempts read 51.095 / 48.568 / 52.474 %, the first cell 18.182 /
13.896 / 24.344 %). With each idle input at 0 V and at VDD the bands do not move
(`studies/idle_inputs.tcl` on 1176572, the redesign record, section 5).

## Free-running bench

`heamix::bench freerun $d -corners all` runs the ring with no injection at each corner's own
stored trim, from its balanced DC operating point (no `.ic`) with a 40 aC kick into OUT0P,
allows 20 periods of start-up and reads a window of 40: `f0_mhz`, `swing_mv`, `phase_err_deg`
(the largest departure of the four adjacent stage steps from 45 degrees, each stage's phase read
from its rising crossings, the closing step from stage 3's falling ones, since the ring closes
crossed), `idd_ma` and `startup_gain` (the least stage's g_m R at balance, from an operating
point of the schematic netlist). A ring that does not reach full swing within the count prints
`f0_mhz = 0` and `phase_err_deg = 180`. Under the sign-off command it is bench `freerun`
(`benches/freerun.tcl`): one run a corner, and one a mismatch sample of the stretch row
`freerun_drift_mc` (30 fixed seeds at tt, the tt trim held, a 20-period window). It reads the
extraction as given, each finger its own instance, since mismatch is drawn once for each
instance. From `.ci/run` on commit b3fb762 (the run of the `lock4` table; every figure but CPU
the same as in the CI of a7ff996, whose CPU column was analysis time, 8.7 to 9.7 s):

| corner | f0_mhz | swing_mv | phase_err_deg (at most 5) | idd_ma | startup_gain | CPU s |
|---|---|---|---|---|---|---|
| tt      | 999.3878  | 2883.3 | 0.924 | 1.4748 | 8.712 | 16.5 |
| ss_hot  | 1000.5062 | 2813.1 | 0.801 | 1.4841 | 7.215 | 16.0 |
| ff_cold | 999.0041  | 2926.1 | 0.989 | 1.4666 | 8.544 | 19.0 |

`phase_error` is met (the cell before the false-lock attempts read at most 1.745 degrees); the
start-up gain is at least 7.22 against the plan's 1.6 at ss_hot (the redesign record, section
7, has the gain at the lowest trim, on the cell before the attempts; not run again). The 30
samples' sigma/mean of f0 read 0.017356 against at most 0.01 (f0 969.4 to 1039.1 MHz): the
stretch row `freerun_drift_mc` is missed (0.015808 on the cell before the attempts, 0.005109 on
the first cell), and listed in `signoff/pending`; their phase error was at most 2.192 degrees. A stage whose output
conductance at balance is not positive regenerates by itself: the bench leaves it out of the
least gain and counts it in `stages_regenerating` (0 on this cell). The free-running bench
record, `doc/freerun-bench.md`, has the counts, the reading, its second opinions
(`doc/freerun-check.md`) and the samples, of the first cell.

The planted fault `load_swap` (`tests/faults/load_swap.patch`) exchanges stage 1's triode-load
and cross-coupled sizes in the device list that both views read. The second cell draws them
apart (L 4 fingers, C 2), and the fault is caught: in the CI run of a7ff996 the faulted copy
read phase errors of 25.932 degrees (ss_hot, f0 770.9 MHz) and 25.503 degrees (ff_cold, f0
800.4 MHz), and at tt its ring did not grow (f0 0, phase error 180), with stage 1 regenerating
at balance.

## Schematic

`heamix::schematic $d` (and `make schematic`, part of `make all`) draws the divider from its dict
with xschem and the kit's own symbols. `xschem/` holds what it writes, committed and held by the
sign-off's rebuilt check to what `make all` writes into `build/xschem/`:

- `heamix_ilfd4_stage.sch` and `.sym`: one stage of the ring, the triode loads L1 and L2 outside
  and the cross-coupled pair C1 and C2 inside under the VDD rail, the input pair M1 and M2 under
  the output nodes, the tail T under the common source S with the divide-by-2 injection on its
  gate GT and the divide-by-4 node X at its source. S is a pin so that the divider names it S0 to
  S3, as the layout labels it and the benches probe it.
- `heamix_ilfd4.sch` and `.sym`: the four stages in a row, each one's outputs wired to the next
  one's inputs and the last crossed back to the first by name; above each stage its two source
  followers, below it the tail's gate bias (the pseudo-resistor RT from IBIAS and the coupling CT);
  at the left the divide-by-4 devices I4P and I4N with their gate bias and MIM couplings, and
  IBIAS into the replica stack TR over I4R. The symbol's 12 pins are in the netlist's order.
- `tb_heamix_ilfd4_lock.sch`: the lock bench's point at the dict's fin on the divide-by-4 input at
  tt, drawn from the bench's own deck pieces: the drive, IN2 idle, IBIAS from VDD, VTUNE at the
  dict's tt trim, the output loads, the kick, stand-in wiring on the ring nodes (the kit's
  estimate, 16.5 fF each, since a schematic has no wiring) and the transient with the lock
  benches' measurement, which writes `lock.out` where ngspice runs.
- `xschemrc`: the kit's start-up file, then this folder for the project's symbols.

![the divider, heamix_ilfd4](doc/xschem/heamix_ilfd4.svg)

![one stage, heamix_ilfd4_stage](doc/xschem/heamix_ilfd4_stage.svg)

To open them: `cd xschem && xschem heamix_ilfd4.sch` (xschem reads `./xschemrc`); from the
testbench, netlist and simulate as usual (its models name the kit by `$PDK_ROOT`). `make
schematic-svg` (part of `make all`) exports the stage, the divider and their symbols to SVG in
`build/xschem/svg/`, and `make views` copies them to `doc/xschem/`.

**The schematic of record** is xschem's netlist of the divider in LVS form,
`build/xschem/heamix_ilfd4.spice`: the sign-off configuration matches the layout against it
(`[library] schematic`), and `signoff extract` takes its port order and net names from it. The
netlist writer's `cells/heamix_ilfd4.spice`, from the same device list, stays the netlist that
the benches write for a dict's schematic. Both hold the same devices: a finger is a device of its
own in the layout, so each device has its finger's width and `m` = fingers times copies, and no
junction areas (the extraction gives the drawn ones). The kit's three-terminal symbols
(`nfet3_01v8`, `pfet3_01v8`) carry the body as an attribute, so it reads beside each device;
each instance takes the symbol's own LVS format, so that a simulation from xschem writes the
same device lines as the netlist of record. A stage whose devices differ from stage 0's (the
planted fault `load_swap` resizes stage 1) gets a cell of its own.

The testbench is a second path to the lock point at fin: `tests/schematic.test`, case
schematic-4.tb_point, netlists it with xschem, runs ngspice (one thread, its own folder), reads
the output with detector 1 and runs `heamix::bench lock $d -ratio 4 -fin 4e9` on the netlist of
record with the same stand-in wiring; both must read locked, at fout within 1e-6 of each other,
over the same window, and the case passed in the CI run of a72c463 (tcltest keeps a passing
case's printed lines to itself). On the signed-off dict at tt, VTUNE 0.6023 V, the testbench as
committed at a72c463, netlisted by xschem and run by ngspice outside the tests, read locked by
detector 1 at fout 1.000000 GHz, mean period within 0.000 % and phase within 0.0 deg, as the
bench's point at 4 GHz on the netlist writer's netlist with the same stand-ins reads (the
project's design review, row RS12).

## Layout

Six rows from the bottom: the PMOS loads of stages 3 | 2, their NMOS row, the tail row, the NMOS
row of stages 0 | 1, their PMOS loads, and a row of the six MIM input couplings, drawn by the
kit's generator with no wiring over or under them; so the four stages sit 2 x 2, each stage a
mirror image of itself about the axis its two rows share. The tail row holds T_0 and T_2 split in
halves around I4P (T_0a T_2a I4P T_2b T_0b), and the same for T_1, T_3 and I4N, so that each
group shares one centroid and X02 and X13 see equal wiring. A dummy device at each row end; a
tap strip along every row and a substrate guard ring along the cell's edge. Wiring: metal1 for
device stripes, gate straps and tap strips, metal2 columns from each terminal, metal3 tracks in
a channel above and below each row, metal4 trunks between channels. Since the false-lock
attempts (the redesign record, section 9): the ring trunks of stages two apart lie at the same
distances from their stages' axes, VTUNE's trunk on the centre line; a free track separates a
channel's ring-node tracks from its other tracks; other trunks keep 3 um from a ring trunk.
65.20 x 76.57 um. Every port and the inner
nets OUT0P..OUT3N, S0..S3, X02 and X13 are labelled on metal3 with the schematic's names.
`tclsh studies/ring_caps.tcl` prints each ring node's extracted wiring capacitance and the
difference between a stage's two nodes (at most 3.6 % on b0b6802, against the first cell's
up to 18.9 %; the redesign record, section 6; at most 2.7 % on 1da095e, section 9.5), and
`tclsh studies/falselock_path.tcl caps EXTRACTION` the capacitors that differ most from their
image two stages on (2.47 fF in all on 1da095e, 6.13 fF before the attempts).

LVS engine: on SKY130 the sign-off command's own match (Magic extraction and netgen) matched
the cell, the split tail halves merged into their devices; no KLayout LVS deck was needed.

## First look at the circuit

This section is the first cell's (the figures hold for commit 52f7adc): the decks keep the first
cell's levels (250 uA, VTUNE 0.36 V, IN4 on 1.8 V), and on today's netlist they run the second
cell at those levels, which is not its operating point.

`tests/cases/first_look_ilfd4_sky130.sp` runs the schematic netlist at tt with 300 mV peak
differential on IN4 (common mode 1.8 V), VTUNE at the tt trim 0.36 V and a 24 fF stand-in on
each ring node for wiring (the extracted mean); `..._extracted.sp` runs the same on the sign-off
extraction with no stand-ins (`make all`, then `signoff extract signoff/ilfd4_sky130.toml
heamix_ilfd4`). Run from the project root with `PDK_ROOT` set, e.g.

    ngspice -b tests/cases/first_look_ilfd4_sky130.sp

Output frequency over 60 cycles after 130 ns of a 200 ns run, ngspice-45, both decks run on a
clean clone of commit 52f7adc on 2026-12-22; fin = 4 GHz with IN2 idle at 0 V and at 1.8 V
(design review DR6), then the hand-sizing record's edge points with IN2 at 1.8 V. `slip` is the
output phase lost against fin/4 over the 60 cycles, negative when the output runs fast:

| fin | IN2 idle | extracted: fout, slip | schematic: fout, slip |
|---|---|---|---|
| 4.00 GHz | 0 V   | 1.00001 GHz, -0.1 deg  | 1.00005 GHz, -1.0 deg |
| 4.00 GHz | 1.8 V | 0.999995 GHz, 0.1 deg  | 1.00003 GHz, -0.6 deg |
| 3.68 GHz | 1.8 V | 0.94766 GHz, -630 deg  | 0.97004 GHz, -1114 deg |
| 3.76 GHz | 1.8 V | 0.94003 GHz, -0.7 deg  | 0.94015 GHz, -3.4 deg |
| 4.24 GHz | 1.8 V | 1.05995 GHz, 1.0 deg   | 1.06001 GHz, -0.2 deg |
| 4.32 GHz | 1.8 V | 1.05333 GHz, 547 deg   | 1.08000 GHz, 0.1 deg |

At 4 GHz both read fin/4 with IN2 idle at either level. The hand-sizing record's divide-by-4
band at tt, 3.68 to 4.32 GHz (16 %), does not reproduce: the extracted cell locks at 3.76 and
4.24 GHz but not at 3.68 or 4.32 GHz, so its band lies between 12 % and 16 %. The lock bench measures the
band from the settled divide-by-4 bias: 3.77 to 4.25 GHz at tt, 11.97 % (sign-off run of commit
0b2a613, above), narrower than the 14 % that 130 ns runs from the DC bias read in the 1 % sweep of commit
4092d0a. This is a look, not a sign-off
figure: lock is judged by frequency and slip alone. The hand-sizing record, with the tuning
curves, currents and what was not run, is `doc/first-design.md`; the coupling capacitor against
the input DC level is `tests/cases/coupling_cap_cv_sky130.sp`.

## Not met yet

`signoff/pending` lists every open item, a row each with its reason; CI prints it. In short:
every binding row of the SKY130 divider is met but `false_lock`, which the mended pass reads 2
at every corner (locks at ratio 3 and 5, at most 0.2 % of the drive wide; three layout attempts
narrowed them and the floorplan cannot remove them: the redesign record, section 9), and its
four planted faults are caught; two corner crossings at 1.62 V miss the divide-by-4 range
(slow, 125 C, high passives, 12.955 %; fast, -40 C, low passives, 14.542 %) and are listed under
`crossing:`; the divide-by-2 bench reads its ss_hot high edge one step wide against 1.21 us runs
(a listed miss, the row still met); the stretch
row `freerun_drift_mc` is missed (sigma/mean 0.0174 against 0.01) and the
stretch row `min_injection` has no bench yet; the sizing tool is built for the SKY130 divider
only (its model's trims are high and its divide-by-4 band up to 43 % low against the bench:
`studies/model/`), and so are the xschem views; the datasheet, the SG13G2 divider, the ring VCOs, the divide-by-8 variant and the PLL loop are
not built. No release can be cut while the list holds a row.

## Folders

    heamix/        the Tcl package: heamix.tcl (dict, values, options, errors),
                   kits/sky130.tcl, char.tcl (characterisation), model.tcl (the sizing
                   model), size.tcl (heamix::size and its loop),
                   netlist.tcl, schematic.tcl (the xschem views and testbench),
                   layout.tcl, spice.tcl (ngspice runs
                   and corner headers), detect.tcl (lock detectors), bench.tcl (lock
                   bench: options, decks, runs), lockpass.tcl (a corner's pass),
                   band.tcl (trim and edge searches), falselock.tcl (the false-lock
                   chase under drive and its judgement), freerun.tcl and
                   freerun_measure.spice (the free-running bench), lock_measure.spice
                   (the lock runs' measuring lines), main.tcl (the Makefile's command
                   line)
    benches/       sign-off bench entry points (lock4.tcl, lock2.tcl, freerun.tcl)
    studies/       studies of the benches and the cell: the cost of a run, the detectors
                   and the edge search against a uniform sweep, the band's edges against
                   1.2 us runs, the settling of the edge points, the false-lock chase
                   against a grid and 1.2 us runs, the settling of the gate bias, the
                   idle inputs, the redesign's screens (redesign_probe.tcl), the
                   operating point, the trim grid, the ring nodes' wiring, the corner
                   crossings, and the false-lock path's probe copies and the ring's
                   capacitors against their images two stages on (falselock_path.tcl),
                   the free-running f0 in windows ever later after start
                   (freerun_settle.tcl), the sign-off benches' CPU by run and kind
                   (bench_cost.tcl), a lock pass again with other counts (bench_variant.tcl)
                   and two sign-off runs compared run for run (bench_compare.tcl);
                   studies/model/ (the sizing model against the lock bench: its run
                   script, three sized dicts, results, table and record)
    designs/       design dicts, one per design
    cells/         generated SPICE netlists (committed; the sign-off's rebuilt check holds
                   them to the freshly built ones)
    xschem/        generated xschem sheets and symbols of the divider and its stage, the
                   lock testbench and the xschemrc that finds the kit's symbols (committed,
                   held to the built ones as cells/ is); doc/xschem/ their SVG pictures
    signoff/       configurations, the locked limits and the pending list
    tests/         tcltest files; tests/cases (own inputs: bad dicts, decks, the detectors'
                   fixtures and their generator, the characterisation parser's fixture and
                   its generator, stand-in cells), tests/faults (planted-fault
                   patches)
    doc/           the design review table (design_review.rst), the hand-sizing record of
                   the first cell (first-design.md), the redesign record (redesign.md),
                   the corner-crossing record (corner-cross.md), the bench records
                   (lock-bench.md, lock2-bench.md, freerun-bench.md), and the studies'
                   generated records (detector-sweep.md, edge-long.md, edge-long-div2.md,
                   edge-settle.md, falselock-long.md, freerun-check.md)
