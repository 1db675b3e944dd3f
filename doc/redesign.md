# Redesign of heamix_ilfd4 on SKY130: the second cell

The first cell's sign-off read its divide-by-4 band at 11.7 / 9.0 / 15.9 % (tt / ss_hot /
ff_cold) and its divide-by-2 band at 18.2 / 13.9 / 24.3 %, against at least 15 % and 40 %
(the lock bench record and the divide-by-2 bench record). This record gives what bound the
bands, the attempts that found the lever, the second cell's sizes, its input couplings, its
stored trims and edges, its start-up gain and its layout. The second cell runs at IBIAS
175 uA; an attempt at 150 uA, to mend a corner crossing at 1.62 V, is recorded in section 3.2
and was not kept. Section 9 finds the path of the second cell's false locks at ratio 3 and 5
and records three attempts at its layout; the third was kept, and its trims and edges replace
those of section 4 in the design dict. Every figure names the run that made
it; the runs were on ngspice-45 and the SKY130 kit under `$PDK_ROOT`. The sign-off figures of
the second cell are in the README; the corner crossings in the corner-crossing record,
`doc/corner-cross.md`.

## 1. What changed

The circuit is the plan's (section 1.1 to 1.3): the same four stages, the same replica-stack
reference (TR over I4R, both gates at IBIAS) biasing the tails and the divide-by-4 devices
through MOS pseudo-resistors. Three things changed, all in `designs/ilfd4_sky130.dict` and the
device list of `heamix/netlist.tcl`:

| item | first cell (commit 6634274) | second cell |
|---|---|---|
| IBIAS, the reference current in | 250 uA | 175 uA |
| triode load L | w 1, l 0.15, 3 fingers | w 1, l 0.15, 4 fingers |
| cross-coupled load C | w 1, l 0.15, 3 fingers | w 1, l 0.15, 2 fingers |
| divide-by-2 coupling CT (4 of them) | nfet w 2, l 2, gate on the pin | MIM capacitor 7 um x 7 um, 102 fF |
| divide-by-4 coupling C4 (2 of them) | nfet w 4, l 2, 4 fingers, gate on the pin | MIM capacitor 7 um x 7 um, 102 fF |
| VTUNE trim tt / ss_hot / ff_cold | 0.36 / 0.35 / 0.36 V | 0.5936 / 0.6218 / 0.5880 V |

Pair M (w 2, 4 fingers), tails T (w 2, 8 fingers), I4 (w 2, 16 fingers), the pseudo-resistors,
the reference and the buffers keep their sizes. The layout was redrawn (section 6).

## 2. What bound the bands

`tclsh studies/op_point.tcl NETLIST IBIAS VTUNE DIR` gives the operating point at balance, tt,
on the schematic netlist: the first cell's netlist read with `git show
6634274:cells/heamix_ilfd4.spice` at 250 uA and VTUNE 0.36 V, the second cell's
`cells/heamix_ilfd4.spice` of b0b6802 at 175 uA and 0.5936 V, and the same netlist at the
attempt's 150 uA and 0.6111 V (section 3.2):

| quantity | first cell | second cell (175 uA) | attempt at 150 uA |
|---|---|---|---|
| supply current | 2.059 mA | 1.476 mA | 1.303 mA |
| tail current, one stage (T_0) | 416.7 uA | 299.3 uA | 264.9 uA |
| tail gm / id | 3.79 mS / 416.7 uA = 9.1 /V | 3.24 mS / 299.3 uA = 10.8 /V | 3.04 mS / 264.9 uA = 11.5 /V |
| S0 | 0.335 V | 0.398 V | 0.483 V |
| OUT0P (output common mode) | 1.231 V | 1.272 V | 1.356 V |
| X02 | 77.1 mV | 69.5 mV | 68.6 mV |
| I4P: vdsat, gm, gds | 170.5 mV, 3.90 mS, 8.94 mS | 151.2 mV, 3.53 mS, 6.93 mS | 143.3 mV, 3.44 mS, 6.07 mS |

The divide-by-4 device sits in deep triode in both cells (X02 well below vdsat; gds above gm),
as the issue's reading said: its 4 fo gate drive changes its conductance, which moves X02 and
so the tails' current; it does not act as a saturated current source. Adler's rule (the plan,
section 4.3) puts each half range at a ring factor times the injection ratio, the injected
current at fo over the ring's own current. The screens of section 3 show the ring current as
the lever that moves both bands most, and the divide-by-4 gate offset that the issue tried as
one that widens the divide-by-4 band only at the divide-by-2 band's cost: with the tails'
current lower, each injected current is a larger share of it, S0 rises (by 63 mV at 175 uA,
148 mV at 150 uA) and so does the output common mode, so the tails keep more drain headroom
under the ring's swing, and the tails' gm per current rises from 9.1 to 10.8 per volt (11.5 at
150 uA).

## 3. The attempts

### 3.1 Screens on the schematic netlist

Each attempt is a variant of `studies/redesign_probe.tcl`: the schematic netlist with 24 fF on
each ring node for the wiring (the first cell's extracted mean), either at VTUNE 0.36 V (the
first cell's trim) or trimmed to f0 = 1 GHz over a 0.05 V grid, then a grid of drives on each
input around R f0 with the lock bench's own points and detectors, no bias settling. The span
is the last locked grid point each side of R f0, outward; a point beyond the grid's last one
was not run, so a span that ends on the grid's last point is a lower bound. It is a screen of
the circuit, coarser than the bench (3 % and 6 % steps against 0.25 %): the cell's bands are
the long form's (section 4) and the sign-off run's.

`tclsh studies/redesign_probe.tcl VARIANT CORNER DIR 2`: the `old_` rows on commit 1176572, the
`mim_` rows on 429a3f1, whose study only adds the variant `mim_150`; "first" is the first cell's netlist, "second" the netlist written from
today's dict (MIM couplings, L 4 and C 2 fingers unless the row says otherwise). The spans are
the last locked grid point each side; "grid end" marks a span that reached the grid's last point
(-15 and +30 % on the divide-by-4 input, -30 and +42 % on the divide-by-2), where the band goes
on further:

| variant | cell | IBIAS uA | change | corner | VTUNE V | f0 GHz | idd mA | divide-by-4 locked | divide-by-2 locked |
|---|---|---|---|---|---|---|---|---|---|
| `old_250` | first | 250 | none | tt | 0.3600 | 1.0143 | 2.010 | -6 to +6 % | -6 to +6 % |
| `old_ideal090` | first | 250 | divide-by-4 gates from an ideal 0.9 V (the issue's probe) | tt | 0.3600 | 1.1093 | 1.723 | -15 to +30 % (grid end: low and high) | -18 to +24 % |
| `old_offset080` | first | 250 | replica, divide-by-4 gates 80 mV below the tails' (ideal offset) | tt | 0.3600 | 1.0609 | 2.056 | -12 to +9 % | -6 to +6 % |
| `old_offset080_caps100` | first | 250 | as above, couplings ideal 100 fF | tt | 0.3600 | 1.0352 | 2.047 | -9 to +9 % | -6 to +12 % |
| `old_offset080_200` | first | 200 | replica, offset 80 mV | tt | 0.3600 | 1.0222 | 1.795 | -15 to +25 % (grid end: low) | -12 to +18 % |
| `old_offset120_200` | first | 200 | replica, offset 120 mV | tt | 0.3600 | 1.0192 | 1.832 | -15 to +25 % (grid end: low) | -6 to +12 % |
| `old_offset080_200_pair16` | first | 200 | offset 80 mV, pair 8 fingers (16 um) | tt | 0.3600 | 0.8057 | 1.808 | -15 to +25 % (grid end: low) | -12 to +18 % |
| `old_offset080_200_tail32` | first | 200 | offset 80 mV, tails 16 fingers, reference TR 8 | tt | 0.3600 | 1.0838 | 1.832 | -15 to +15 % (grid end: low) | -6 to +12 % |
| `old_200` | first | 200 | none | tt | 0.3600 | 1.0347 | 1.737 | -12 to +15 % | -12 to +18 % |
| `old_175` | first | 175 | none | tt | 0.3600 | 1.1690 | 1.571 | -15 to +20 % (grid end: low) | -24 to +30 % |
| `mim_250_lc33` | second | 250 | loads 3 and 3 fingers | tt | 0.3526 | 0.9994 | 2.013 | -6 to +6 % | -12 to +18 % |
| `mim_175_lc33` | second | 175 | loads 3 and 3 fingers | tt | 0.3979 | 0.9979 | 1.548 | -15 to +20 % (grid end: low) | -24 to +42 % (grid end: high) |
| `mim_175` | second | 175 | none (the second cell) | tt | 0.5293 | 0.9823 | 1.537 | -15 to +15 % (grid end: low) | -24 to +36 % |
| `mim_175` | second | 175 | none (the second cell) | ss_hot | 0.5512 | 0.9985 | 1.543 | -12 to +15 % | -24 to +42 % (grid end: high) |
| `mim_175` | second | 175 | none (the second cell) | ff_cold | 0.5200 | 0.9903 | 1.539 | -15 to +15 % (grid end: low) | -24 to +36 % |
| `mim_150` | second | 150 | none (the attempt of section 3.2) | tt | 0.5535 | 0.9947 | 1.350 | -15 to +20 % (grid end: low) | -30 to +42 % (grid end: low and high) |

The three rows the issue's ideal-source probe, the replica with an offset and the ring current
separate are the three attempts on the binding mechanism:

- **Divide-by-4 gates from an ideal 0.9 V** (the issue's probe, `old_ideal090`) widens both
  bands, but the ring current falls by a sixth with it (X02 rises as the divide-by-4 devices
  turn down), so its spans mix two levers; and an ideal source is no on-cell reference.
- **A replica with the divide-by-4 gates 80 or 120 mV below the tails'** (`old_offset*`, the
  offset from an ideal source in the probe only) keeps the ring current, as a real offset
  reference would. It widens the divide-by-4 span (the offset turns the divide-by-4 devices
  toward saturation), leaves the divide-by-2 span where it was at 80 mV and narrows it at
  120 mV. It was not built, since the divide-by-2 band is the one that missed most.
- **Less ring current** (`old_200`, `old_175`) widens both spans with no new device; the
  wider pair (`..._pair16`) adds ring-node load and slows the ring (0.81 GHz at the same VTUNE)
  with no gain in span, and the wider tails (`..._tail32`) narrow both spans.

The MIM couplings (`mim_*`, section 5) then replaced the MOS ones, whose value follows the
input's DC level; at 250 uA they alone widen the divide-by-2 span but not the divide-by-4
one. At 175 uA the MIM cell reached the spans in the last rows at all three corners, and the
loads were drawn apart (L 4 fingers, C 2) so that the planted fault `load_swap` has sizes to
exchange (section 7), at the cost of one grid point on each input at tt (`mim_175_lc33`
against `mim_175`).

### 3.2 A third attempt: 150 uA

At 175 uA the second cell meets every binding row at the specification's three corners
(section 4, and the sign-off runs in the README), but at 1.62 V the slow-hot crossing misses
the divide-by-4 row: 13.106 % in a first run of the crossings (`studies/corner_cross.tcl` of
1176572 with the lock bench of b0b6802, 1000 settled periods; stopped after six of its nine
cases), 13.912 % in the corner-crossing record's run with the bench's 600 periods, where
the fast-cold case at 1.62 V read 14.599 % and 15.967 %. The supply's 180 mV comes out of the
stages' headroom, where the ring current had proved the lever. So the current was taken to
150 uA on the same extraction (IBIAS is the bench's, the cell does not change):

- `studies/corner_cross.tcl`'s case ss, 125 C, res and cap high, 1.62 V, with the dict's
  current set to 150 uA in the working tree of commit 561ecc1 (as for every run of this list), read 3.4852 to 4.2390 GHz, 19.517 %, at
  VTUNE 0.4702 V, where 175 uA reads under 15 %.
- `studies/trim_grid.tcl` put f0 at 1 GHz at VTUNE 0.6111 / 0.6483 / 0.5973 V (tt / ss_hot /
  ff_cold), and the divide-by-4 long form with those trims (`heamix::bench lock -long`, 2 jobs a
  corner, the bench of 561ecc1) read 3.38 to 4.50 GHz, 28.426 % (tt), 3.42 to 4.43 GHz,
  25.732 % (ss_hot) and 3.36 to 4.58 GHz, 30.730 % (ff_cold), at 1.317 to 1.323 mA.
- `heamix::bench freerun` read start-up gains of 7.394 / 5.535 / 7.989, and at ss_hot 4.011 at
  VTUNE 0.5973 V, 2.470 at 0.45 V and 1.869 at 0.30 V.
- But at ss_hot the two-kick pair at exactly 5 f0 (drive 5.0006 GHz) read a false lock: both
  runs held within the detectors' tolerance of drive/5 (outputs 1.000154 and 0.999646 GHz) and
  the phase moved -7.5 degrees, a repeat under the bench's rule (within 9 degrees modulo 72),
  where a free ring keeps the kick's 18. The second run's output lies 474 ppm from drive/5,
  about 13 degrees of drift over the window, so it may be a weak pull and not a lock; the bench
  counts an undecided pair, and the row `false_lock` would fail at ss_hot.

A binding row failing at a specification corner weighs more than a crossing case, so the cell
stays at 175 uA and the slow-hot case at 1.62 V is listed with its figure (the corner-crossing
record; the design review, finding R1). Longer runs of the ss_hot pair at 150 uA, and currents
between 150 and 175 uA, were not run.

## 4. Trims, stored edges and the settled bias

**Trims.** On the extraction of b0b6802 (`make extract`), `tclsh studies/trim_grid.tcl
build/extracted/heamix_ilfd4.spice CORNER LO HI STEP DIR` (the lock bench's free-running run, no
drive) puts f0 at 1 GHz at VTUNE 0.5936 (tt), 0.6218 (ss_hot) and 0.5880 V (ff_cold), read
linearly between the two runs around 1 GHz, 5 mV apart (run again on commit 429a3f1):

| corner | VTUNE V: f0 GHz | VTUNE V: f0 GHz | trim V |
|---|---|---|---|
| tt      | 0.590: 1.0144 | 0.595: 0.9946 | 0.5936 |
| ss_hot  | 0.620: 1.0071 | 0.625: 0.9877 | 0.6218 |
| ff_cold | 0.585: 1.0098 | 0.590: 0.9933 | 0.5880 |

The tuning is steep there, about -4 GHz per volt. The free-running bench of section 7 reads f0 at the stored trims again
(999.61, 1000.51 and 998.94 MHz).

**Long form.** `heamix::bench lock $d -ratio R -corners C -netlist build/extracted/heamix_ilfd4.spice
-jobs 2 -long COPY` on the extraction of b0b6802, each corner and ratio a run into its own copy
of the dict, the edges then copied into `designs/ilfd4_sky130.dict`; the divide-by-4 rows with
the bench of b0b6802 (1000 settled periods), the divide-by-2 rows with the bench of 1176572
(500 settled periods; with 300 the ss_hot high edge read 2.500 GHz and the others the same):

| ratio | corner | band (GHz) | range % | centre error % | a | false locks | idd mA | transients | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| 4 | tt      | 3.500 to 4.430 | 23.455 | 0.875 | 0.0089 | 0 | 1.4985 | 33 | 878.9 |
| 4 | ss_hot  | 3.540 to 4.370 | 20.986 | 1.125 | 0.0114 | 0 | 1.5080 | 32 | 835.1 |
| 4 | ff_cold | 3.480 to 4.490 | 25.345 | 0.375 | 0.0036 | 0 | 1.4869 | 34 | 955.0 |
| 2 | tt      | 1.530 to 2.580 | 51.095 | 2.750 | | | 1.5118 | 24 | 553.6 |
| 2 | ss_hot  | 1.520 to 2.495 | 48.568 | 0.375 | | | 1.5173 | 24 | 537.4 |
| 2 | ff_cold | 1.555 to 2.640 | 51.728 | 4.875 | | | 1.5068 | 20 | 462.8 |

Every edge came from the grid and bisection, except the divide-by-2 high edge at ff_cold,
which is the grid's end (32 % above fin): the band reaches past it and 51.7 % is a lower bound.
At ss_hot the two-kick runs at exactly 3 f0 no longer hold drive/3 (outputs 0.9655 GHz in both
runs): the first cell's one false lock is gone.

**Settled bias.** `tclsh studies/bias_settle_div2.tcl build/extracted/heamix_ilfd4.spice DIR
"tt ss_hot" 4` (b0b6802) runs the bench's deck at 4 GHz for 600 periods and prints the gates'
means: G4P rises 15.2 mV at tt (0.9337 to 0.9489 V) and 15.7 mV at ss_hot, with about 63 % of
the rise by 100 ns, against about 200 ns on the first cell (the MIM coupling is 102 fF against
the first cell's MOS coupling of 128 um^2). At 300 ns 0.4 mV (tt) and 1.2 mV (ss_hot) of the
rise are left, at 600 ns none to 0.1 mV. With ratio 2 (the same study, b0b6802) GT0 rises
25.0 mV at tt (0.9308 to 0.9558 V) and 24.7 mV at ss_hot (0.9515 to 0.9762 V), with 1.3 mV of it
left at 300 ns at ss_hot, 0.5 mV at 400 ns and 0.1 mV at 500 ns, against a rise of about 12 mV
and a time constant of about 50 ns on the first cell (its MOS coupling of CT was 4 um^2). From
commit 1176572 the bench settles 600 periods at ratio 4 (1000 before) and 500 at ratio 2 (300
before); finding R3 of the design review.

## 5. Input couplings and the input DC range

`ngspice -b tests/cases/mim_cap_cv_sky130.sp` (tt, 4 GHz, the internal node held at 0.9 V,
the pin swept 0 to 2 V) reads the MIM coupling at 102.245 fF at every pin level, against the
first cell's MOS coupling (nfet w 4, l 2, gate on the pin), which reads 1.97 fF from 0 to 0.6 V,
2.65 fF at 1.0 V, 18.5 fF at 1.4 V, 43.1 fF at 1.6 V and 56.6 fF at 1.8 V. By hand, the kit's
MIM values (2 fF/um^2 and 0.19 fF/um of edge) give 2 x 49 + 0.19 x 28 = 103.3 fF for a
7 um x 7 um plate, within 1.1 % of the model's reading. The stated input DC range is therefore
0 V to VDD at every corner: the coupling has no DC level to lose its value at, and the benches
drive the inputs at 0.9 V. The bottom plate (metal3) is on the pin and the top plate on the
biased gate, so the plate's own capacitance to the substrate loads the driven pin.

`tclsh studies/idle_inputs.tcl build/extracted/heamix_ilfd4.spice DIR 1` on commit 1176572
(tt, the lock bench's pass of each ratio with the other input idle at 0 V and at 1.8 V): the
divide-by-4 band reads 3.5000 to 4.4300 GHz (23.455 %, 26 transients) and the divide-by-2 band
1.5300 to 2.5800 GHz (51.095 %, 10 transients) at both idle levels, every stored edge held:
the first cell's finding B1 (with IN2 idle at 0 V its divide-by-4 band moved up 4.6 steps)
does not show on the second.

## 6. Layout

The cell was redrawn by `heamix/layout.tcl` for the second cell's device list: 65.20 x 70.27 um
(the first 64.88 x 63.58 um).

- Rows from the bottom: the PMOS loads of stages 3 | 2, their NMOS row, the tail row, the NMOS
  row of stages 0 | 1, their PMOS loads, and a row of the six MIM capacitors at the top, drawn
  by the kit's generator (`sky130::sky130_fd_pr__cap_mim_m3_1`), with no metal3 or metal4 of
  the wiring over or under them.
- Each stage is its own mirror image about the axis that its load row and pair row share.
- The tail row holds T_0a T_2a I4P T_2b T_0b (and the same for X13): T_0, T_2 and I4P share one
  centroid, as the plan's floorplan asks (`tests/layout.test` checks the centroids). netgen
  merges the halves: "60 devices and 12 ports match".
- `tclsh studies/ring_caps.tcl` reads each ring node's extracted wiring capacitance from the
  extraction of b0b6802:

| node pair | first cell (fF) | second cell (fF) | P/N difference |
|---|---|---|---|
| OUT0P / OUT0N | 25.31 / 21.28 | 17.03 / 17.19 | 0.9 % |
| OUT1P / OUT1N | 25.74 / 24.34 | 18.08 / 18.17 | 0.5 % |
| OUT2P / OUT2N | 26.14 / 22.83 | 16.61 / 17.21 | 3.6 % |
| OUT3P / OUT3N | 26.34 / 22.72 | 17.29 / 17.69 | 2.3 % |

Every stage's two nodes lie within 10 % of each other (the issue's bar). The gates that the
couplings drive carry more wiring than before, GT0 / GT2 23.2 / 29.3 fF and G4P / G4N 22.7 fF
(long trunks down from the MIM row), which takes a little of the coupling.

## 7. Start-up gain and the free-running ring

`heamix::bench freerun $d -corners all` on the extraction of b0b6802, each corner at its trim:

| corner | f0 MHz | swing mV | phase error deg | idd mA | start-up gain |
|---|---|---|---|---|---|
| tt      | 999.6132  | 2814.3 | 1.644 | 1.4833 | 8.357 |
| ss_hot  | 1000.5064 | 2743.1 | 1.499 | 1.4927 | 6.608 |
| ff_cold | 998.9409  | 2858.5 | 1.745 | 1.4766 | 8.392 |

At ss_hot with VTUNE at the lowest of the three trims, 0.588 V, the start-up gain is 5.055, and
lower still it is 2.895 at 0.45 V (f0 1.88 GHz) and 2.121 at 0.30 V (f0 2.47 GHz), each from
the same bench with the ss_hot trim set to that VTUNE: at least 1.6 (DR18) down to 0.30 V.

With the loads apart, the planted fault `load_swap` (stage 1's L and C exchange sizes) is
caught: in the CI run of 429a3f1 the faulted copy read phase errors of 28.276 degrees at tt (f0 765.0
MHz) and 27.233 degrees at ff_cold, and at ss_hot its ring did not grow (f0 0, phase error 180). On that copy stage 1's cross-coupled pair outweighs its triode load
at balance (output conductance -0.122 mS at tt), and the bench first stopped there with an
error before printing the phase error (finding R2 of the design review, mended in 1176572).

## 8. Not run or not met

- The probe's spans are screens on the schematic netlist with a wiring stand-in, at 3 % and
  6 % steps; only the long form and the sign-off run judge the cell.
- Section 4's edges were not run against 1.2 us runs when this section was written; the edge
  study ran later on 950f9af (`doc/edge-long.md` of that commit), and on the renewed edges of
  section 9.6.

## 9. False locks at ratio 3 and 5: the path, three attempts, the outcome

Where the pass drives at drive/R equal to the ring's frequency under that drive, the second
cell locks at ratio 3 and at ratio 5 at every corner (the lock bench record, section 10.2).
This section finds what carries those locks (9.1 to 9.3), shows why the drawn cell cannot be
made free of it (9.4), records three attempts at the layout (9.5), the trims and edges renewed
on the cell that was kept (9.6), and the outcome (9.7). The runs were on ngspice-45 and the
SKY130 kit under `$PDK_ROOT`, on 2026-12-24.

### 9.1 Probe copies

`tclsh studies/falselock_path.tcl VARIANT CORNER RATIO VINJ DIR 2 EXTRACTED` (the study as
committed in 27893e5; its header gives the whole method) writes the cell's schematic netlist
from the dict and adds every capacitor of the extraction EXTRACTED as a stand-in for the
wiring, as extracted (`ext`) or averaged over a symmetry; zero-volt sources read the currents
of I4P, I4N and the four tails. It trims VTUNE to f0 = 1 GHz, runs the bench's chase for the
drive D where the output under drive meets drive/R, then settled runs from the bias settled at
fin at D (1 + k s), k = -3 to 3, s = 2.5e-4 (VINJ / 0.3 V), extended while the runs that follow
reach the last one and each edge halved twice. A run follows where its output lies within the
bench's 100 ppm of drive/R; the result is the interval of following drives and its width as a
share of the drive ("at most": out to the first runs that do not follow).

The symmetry is R2, the ring taken two stages on: stage 0 to 2 and 1 to 3 as they are, 2 to 0
and 3 to 1 with P and N exchanged. It maps the circuit onto itself and each waveform onto
itself a quarter of the output period later; X02, X13, G4P and G4N are their own images. A
quarter of the output period is one period of a drive at 4 fo, so the wanted lock keeps the
symmetry; a drive at 3 fo or 5 fo does not. Variants: `sym4` averages every capacitor over
R2's four images; `pn` over P and N exchanged only (R2 twice), so that stage 0 and stage 2 keep
their own wiring; `sym4_tail` only the capacitors on the tail side (tails, their gates, X02,
X13); `cut_drive` moves each capacitor between a net of the drive (G4P, G4N, IN4P, IN4N, X02,
X13) and a ring node or a buffer's output to VSS at both ends; `sym4_ring_gnd`, `_ring`,
`_tail` average one class of the ring nodes' capacitors only (to a supply, VTUNE or IBIAS; to
another ring node; to the tail side).

### 9.2 Results at tt

On the extraction of 4a11189 (the second cell as it stood before this issue), tt:

| variant | ratio | drive mV | drives that follow, GHz | width, % of the drive (at most) |
|---|---|---|---|---|
| ext | 3 | 300 | 2.886885 to 2.896825 | 0.3437 (0.3562) |
| ext | 3 | 200 | none (D 2.941709, step 1.67e-4, 717 settled periods) | no lock |
| ext | 3 | 100 | 2.983934 to 2.987355 (step 8.33e-5, 1434 settled periods) | 0.1146 (0.1187) |
| ext | 5 | 300 | 5.036867 to 5.047893 | 0.2187 (0.2312) |
| ext | 5 | 200 | 5.018924 to 5.026457 (step 1.67e-4, 431 settled periods) | 0.1500 (0.1583) |
| ext | 5 | 100 | 5.003897 to 5.008069 (step 8.33e-5, 861 settled periods) | 0.0833 (0.0875) |
| sym4 | 3 | 300 | 2.890433 to 2.890794: two runs half a step apart | 0.0125 (0.0250) |
| sym4 | 5 | 300 | none (D 5.037198) | no lock |
| pn | 3 | 300 | 2.888978 to 2.893313 | 0.1499 (0.1624) |
| pn | 5 | 300 | 5.039916 to 5.042751 | 0.0562 (0.0687) |
| sym4_tail | 3 | 300 | 2.889878 to 2.896204 | 0.2187 (0.2312) |
| cut_drive | 3 | 300 | 2.885944 to 2.898053 | 0.4187 (0.4312) |

On the extraction of attempt 1 (commit 27893e5, section 9.5), tt, ratio 3, 300 mV: `ext`
2.889792 to 2.898837 GHz (0.3125 %); one class averaged at a time, `sym4_ring_gnd` 2.889816 to 2.898860 GHz (0.3125 %),
`sym4_ring_ring` 2.890241 to 2.896933 (0.2313 %), `sym4_ring_tail` 2.891846 to 2.896367
(0.1562 %).

The study's last run, at the interval's middle, prints the probes' spectra at the output's
harmonics. Ratio 3, 300 mV, on the extraction of 4a11189 (drive 2.891855 GHz for `ext`,
2.890614 GHz for `sym4`), magnitudes:

| node | copy | fo | 2 fo | 3 fo | 4 fo |
|---|---|---|---|---|---|
| I4P current, uA | ext | 8.20 | 2.45 | 147.68 | 25.32 |
| I4P current, uA | sym4 | 7.80 | 1.48 | 148.27 | 25.72 |
| tail T0 current, uA | ext | 17.65 | 64.48 | 71.58 | 12.28 |
| tail T2 current, uA | ext | 9.55 | 63.99 | 79.32 | 12.53 |
| X02, mV | ext | 0.398 | 0.451 | 22.412 | 3.214 |
| X02, mV | sym4 | 0.176 | 0.097 | 22.337 | 3.183 |
| X13, mV | ext | 0.231 | 0.496 | 22.372 | 3.219 |
| X13, mV | sym4 | 0.233 | 0.234 | 22.298 | 3.252 |
| X02, mV | pn | 0.247 | 0.572 | 22.479 | 3.120 |

At ratio 5, 300 mV (drives 5.042380, 5.037198 and 5.041334 GHz), X02 at fo, 2 fo, 4 fo and
5 fo: `ext` 0.366, 0.479, 3.273 and 21.574 mV; `sym4` 0.704, 0.195, 3.376 and 21.552 mV; `pn`
0.627, 0.719, 3.378 and 21.522 mV.

### 9.3 The path

- The drive reaches the ring the way the wanted one does: through I4P and I4N (148 uA at 3 fo
  into X02 and X13) and the tails, which steer it into the stages' sources. Cutting the
  drive nets' own couplings into the ring nodes (`cut_drive`) does not remove the lock; the
  lock widens to 0.4187 %.
- Both locks come from differences between stages that a symmetric ring would not have: with
  the wiring averaged over R2 (`sym4`) ratio 5 does not lock and ratio 3 holds two runs half a
  step apart (0.0125 %), below what the pass resolves. A ring with R2 answers a drive at 3 or 5
  fo only at a higher order.
- Ratio 3: the tails of stages 0 and 2 each carry about 64 uA at 2 fo, half a cycle apart, and
  cancel at X02 where the two stages are alike. As extracted X02 keeps 0.451 mV at 2 fo, with
  the wiring averaged over R2 0.097 mV, averaged over P and N only (stage 0 and 2 keep their own
  wiring) 0.572 mV. The drive at 3 fo and that residual at 2 fo give a product at fo. Averaging
  P and N only halves the lock (0.1499 %): the rest is the difference between stage 0 and
  stage 2 (1 and 3).
- Ratio 5: the lock is mostly the difference between each stage's P and N wiring: averaged
  over P and N only it narrows from 0.2187 % to 0.0562 %, although X02 keeps its 2 fo residual
  (0.719 mV). A stage whose two halves differ can answer the drive at odd harmonics of fo,
  which the pair's symmetry otherwise cancels.
- No one class of capacitor carries it: on attempt 1's cell each class of the ring nodes'
  capacitors averaged alone narrows the ratio-3 lock, the tail-side class most (0.3125 % to
  0.1562 %), and the tail side's own capacitors averaged alone take a third on 4a11189's cell.
- The drive's amplitude: at ratio 5 the lock narrows about in proportion to the drive (0.2187 %
  at 300 mV, 0.1500 % at 200 mV, 0.0833 % at 100 mV). At ratio 3 it is not so simple: at 300 mV the drive pulls the
  ring 4 % down and the lock is 0.3437 % wide; at 100 mV the pull is 0.5 % and the lock
  0.1146 % wide; at 200 mV no settled run followed within 0.05 % of the chased drive, so a
  lock there, if any, lies farther from the chase's drive or is narrower than the probe's step
  (no wider search was run). The fo components in I4P's current (7.8 and 8.2 uA at ratio 3) are the same
  with and without the symmetry and are not the path.

### 9.4 Why the drawn cell cannot be made exactly symmetric

R2 maps stage 0 (top left) on stage 2 (bottom right) and stage 1 (top right) on stage 3 (bottom
left): drawn, the cell's turn about its centre. Each stage has its P node inside (toward the
centre line) and its N node outside. A link from a stage's outputs to the next stage's gates
crosses when the P node drives the gate on the N side: the links 0 to 1, 1 to 2 and 2 to 3 cross
and the link 3 to 0, which carries the ring's inversion, does not. A ring with an odd count of
inversions has an odd count of crossings, whichever side each stage puts its P node on.
R2 takes link 0 to 1 onto 2 to 3 and link 1 to 2 onto 3 to 0, so a symmetric drawing would need
the crossings in pairs, an even count. So link 1 to 2 and its image 3 to 0 differ in the
drawing: OUT1P and OUT1N run 5 um along the channel of stage 2's gates, OUT3P and OUT3N 2 um
along that of stage 0's (attempt 3's cell, `heamix::layout::build`). And the two wires of a
crossing link pass each other, one on the nearer track: they are not mirror images about the
stage's axis, as a stage's P and N halves are, so a stage whose outputs cross carries unequal
wiring on its two nodes. The tail row is the second
such place: T_0 and T_2 share a centroid with I4P, T_0 in the two outer places and T_2 in the
inner ones, which R2 (taking T_0 to T_2) does not keep. The layout can narrow the differences;
this floorplan cannot remove them.

### 9.5 Three attempts

Each attempt is a commit of `heamix/layout.tcl`; `make all extract` and `signoff run
signoff/ilfd4_sky130.toml --only drawn` passed on attempts 1 and 2 (DRC, LVS, extraction,
LEF), and the whole sign-off on attempt 3's layout in the CI run of a7ff996 (the same layout:
a7ff996 changes no shape). The R2
difference is `tclsh studies/falselock_path.tcl caps EXTRACTION` (the form added in a7ff996):
the root of the sum of squares of every ring-node capacitor's difference from its image.

1. **27893e5: the ring trunks.** Stage 2's ring-node trunks at the same distances from its axis
   as stage 0's, 3's as 1's, and VTUNE's trunk on the centre line (before, VTUNE's trunk ran
   between stage 3's two trunks, 1.5 um from each, and stage 1's two trunks lay 1.1 um apart
   against stage 3's 3.0 um: OUT1P to OUT1N 3.28 fF against OUT3P to OUT3N 1.08 fF, OUT3P and
   OUT3N to VTUNE 2.46 fF against 0.39 fF).
2. **33c10ff: a free track.** A free track between a channel's ring-node tracks and its other
   nets' tracks (before, OUT0N ran 14 um beside a VSS track: 4.27 fF to VSS against OUT2N's
   2.86 fF). As run, the code also put a free track into channels with no ring node (2.8 um of
   height); attempt 3 mended that.
3. **1da095e: trunks kept off.** Other nets' trunks at least 3 um (before 1.5 um) from a ring
   node's trunk where their runs meet (S2 and S3 ran 2.6 um beside OUT3P and OUT1P), and the
   free track of attempt 2 only where ring nodes run.

| cell | area um x um | R2 difference fF | largest difference | tt ratio 3 (probe) | tt ratio 5 (probe) |
|---|---|---|---|---|---|
| 4a11189 | 65.20 x 70.27 | 6.13 | OUT1P-OUT1N 3.28 against 1.08 fF | 0.3437 % | 0.2187 % |
| attempt 1 | 65.20 x 70.27 | 3.45 | OUT0N-VSS 4.31 against 2.80 fF | 0.3125 % | not run |
| attempt 2 | 65.20 x 79.37 | 2.89 | OUT1N-VDD 5.08 against 4.34 fF | 0.1500 % | 0.2312 % |
| attempt 3 | 65.20 x 76.57 | 2.47 | OUT1N-OUT2N 0.59 against 0.02 fF | 0.1375 % | 0.1937 % |

The pass of each attempt: `heamix::bench lock $d -ratio R -corners C -netlist EXTRACTION -jobs 2
-long COPY` (the long form; the bench of 4a11189, unchanged since), each corner and ratio its
own run, at the trims the dict held when the run started. Attempt 2 ran at the trims stored for
4a11189's cell, at which its ring ran at f0 1.028 to 1.031 GHz; attempt 1's divide-by-4 runs at
tt and ss_hot also (f0 1.010 GHz at both), while its rows marked (*) started after the dict took
attempt 3's trims (0.6023, 0.6306 and 0.5977 V), at which its ring ran at f0 0.977 to 0.978 GHz.
So the bands of attempts 1 and 2 sit 1 to 3 % off and their centres move; the false-lock chase
follows the ring under drive, whatever f0. Attempt 3 ran at its own trims (section 9.6). Bands in GHz and range, false locks (each a
ratio-3 and a ratio-5 lock: the output followed the drive at the chased D and at a step to one
side), supply current at fin:

| cell | corner | divide-by-4 band | range % | false locks | divide-by-2 band | range % | idd mA |
|---|---|---|---|---|---|---|---|
| attempt 1 | tt | 3.530 to 4.490 | 23.940 | 2 | 1.520 to 2.500 (*) | 48.756 | 1.4987 |
| attempt 1 | ss_hot | 3.580 to 4.420 | 21.000 | 2 | 1.510 to 2.420 (*) | 46.310 | 1.5077 |
| attempt 1 | ff_cold | 3.420 to 4.400 (*) | 25.064 | 2 | 1.540 to 2.590 (*) | 50.847 | 1.4755 |
| attempt 2 | tt | 3.600 to 4.570 | 23.745 | 2 | 1.565 to 2.640 (grid end) | 51.130 | 1.4990 |
| attempt 2 | ss_hot | 3.650 to 4.500 | 20.859 | 2 | 1.555 to 2.560 | 48.846 | 1.5079 |
| attempt 2 | ff_cold | 3.580 to 4.620 | 25.366 | 2 | 1.590 to 2.640 (grid end) | 49.645 | 1.4888 |
| attempt 3 | tt | 3.520 to 4.430 | 22.893 | 2 | 1.550 to 2.545 | 48.596 | 1.4892 |
| attempt 3 | ss_hot | 3.570 to 4.360 | 19.924 | 2 | 1.545 to 2.465 | 45.885 | 1.4988 |
| attempt 3 | ff_cold | 3.500 to 4.480 | 24.561 | 2 | 1.570 to 2.630 | 50.476 | 1.4769 |

The chased drives of attempt 3 (settled runs, miss of drive/R): tt ratio 3 2.903383 GHz +3 ppm
and 2.904109 -56 ppm, ratio 5 5.022574 +64 and 5.023830 +71 ppm; ss_hot ratio 3 2.913965 +7 and
2.913236 +72 ppm, ratio 5 4.989857 -4 and 4.991105 -8 ppm; ff_cold ratio 3 2.896750 +1 and
2.897474 +15 ppm, ratio 5 5.054772 +8 and 5.056036 +3 ppm. Attempt 2's: tt 2.979820 -0 and 2.980565 +3
ppm, 5.170180 +50 and 5.171473 +56 ppm; ss_hot 2.992611 +11 and 2.993360 +69 ppm, 5.135561 -1
and 5.136846 -2 ppm; ff_cold 2.968507 +0 and 2.969249 -0 ppm, 5.195323 +8 and 5.196622 +4 ppm.
Attempt 1's: tt 2.920028 +0 and 2.920758 +3 ppm, 5.069928 +42 and 5.071195 +47 ppm; ss_hot
2.931614 -0 and 2.932347 +0 ppm, 5.037888 -4 and 5.039148 -9 ppm; ff_cold (at attempt 3's trim)
2.833361 +0 and 2.834069 -0 ppm, 4.948965 +3 and 4.950202 +2 ppm.

On attempt 3's cell the probe at 300 mV reads, per corner (ratio 3; ratio 5): tt 2.900031 to
2.904022 GHz, 0.1375 %; 5.036961 to 5.046725 GHz, 0.1937 %. ss_hot 2.913798 to 2.916712 GHz,
0.1000 %; 5.010806 to 5.020839 GHz, 0.2000 %. ff_cold 2.894508 to 2.899214 GHz, 0.1624 %;
5.068387 to 5.077263 GHz, 0.1750 %. At tt, ratio 3, 250 mV: no run followed (D 2.921502 GHz,
574 settled periods); 200 mV: none either (D 2.952289 GHz, 717 settled periods); 100 mV:
none (D 2.990559 GHz, 1434 settled periods). Ratio 5, tt: 250 mV 5.036824 to 5.045750 GHz, 0.1771 %
(at most 0.1875 %); 200 mV 5.028115 to 5.035032 GHz, 0.1375 % (at most 0.1458 %); 100 mV 5.013916 to 5.017782 GHz, 0.0771 % (at most 0.0812 %; step 8.33e-5, 861
settled periods).

Every attempt kept each binding row but `false_lock` at the three corners; what attempt 3 cost:
the divide-by-4 range at ss_hot 19.924 % against 20.986 % (the long form of section 4), the
divide-by-2 range at ss_hot 45.885 % against 48.568 %, and 9 % more area (5027.9 against 4615.5 um^2 in the sign-off runs of a7ff996 and ef665f2).

### 9.6 Trims and edges of the kept cell

Attempt 3's cell is kept: its false locks are the narrowest of the four. On its extraction
(1da095e), `tclsh studies/trim_grid.tcl EXTRACTION CORNER LO HI 0.005 DIR 3`:

| corner | VTUNE V: f0 GHz | VTUNE V: f0 GHz | trim V |
|---|---|---|---|
| tt      | 0.600: 1.0088 | 0.605: 0.9898 | 0.6023 |
| ss_hot  | 0.630: 1.0023 | 0.635: 0.9837 | 0.6306 |
| ff_cold | 0.595: 1.0085 | 0.600: 0.9925 | 0.5977 |

The long form at those trims (the attempt-3 rows of section 9.5; CPU s 1228, 1206 and 1043 for
divide-by-4, 489, 488 and 537 for divide-by-2) gave the edges now in
`designs/ilfd4_sky130.dict` (commit a7ff996); every edge came from the grid and bisection. Edge
asymmetry a: tt 0.0063, ss_hot 0.0089, ff_cold 0.0023. The 1.21 us runs at the renewed
divide-by-4 edges (`tclsh studies/edge_long.tcl build/extracted/heamix_ilfd4.spice DIR
doc/edge-long.md 3 4 "tt ss_hot ff_cold"` on a7ff996, `doc/edge-long.md`): every edge agrees,
locked at the edge and not one step beyond. At the divide-by-2 edges (the same with ratio 2,
`doc/edge-long-div2.md`): the low edges agree; the tt and ff_cold high edges lock one step
beyond as well (the bench's edges narrow); the ss_hot high edge, 2.465 GHz, does not lock in
the long run (output 0.17 % off, slipping) and 2.460 GHz does: the bench reads that edge one
step wide, 45.69 % by the long runs against the stored 45.885 %, still over 40 % (the design
review, FL8; `tests/bench.test`, bench-4.div2_edge_slip, a listed miss). The corner
crossings again on this cell: the corner-crossing record, section 2.1; two cases at 1.62 V now
miss the divide-by-4 row (12.955 % and 14.542 %) and are listed in `signoff/pending`.

### 9.7 Outcome

`false_lock` is not met and stays in `signoff/pending`. Best figure, on the kept cell: the
pass reads 2 false locks at every corner; the widest lock is 0.2000 % of the drive, at ss_hot,
ratio 5 (5.010806 to 5.020839 GHz, the probe); the least drive that makes one is at most
100 mV, at ratio 5 (tt: 0.0771 % wide at 100 mV). At ratio 3 the probe found none below 300 mV
(at 100, 200 and 250 mV, within its search about the chased drive, which does not show that
there is none; on the cell before the attempts it found one at 100 mV, 0.1146 % wide). Reason: the locks come
from wiring differences that R2 would cancel, between stages two apart (most of ratio 3) and
between a stage's P and N nodes (most of ratio 5); this floorplan cannot draw the ring with R2
(section 9.4), and three attempts at the layout narrowed the locks (tt ratio 3 from 0.3437 % to
0.1375 % of the drive, tt ratio 5 from 0.2187 % to 0.1937 %) without removing any. Not tried:
a floorplan in which a crossing link and a straight one load their nodes alike (every link
routed through the same crossover, crossed or not, with its two wires of equal length and
neighbours) and a tail row in which T_0 and T_2 take equal places; each is a new cell.

### 9.8 Not run

- The 1.2 us runs at the chased points and a step each side: the issue asks for them where the
  row is met, and it is not.
- Probes at ss_hot and ff_cold on the cells before attempt 3; the probes' spectra at ratio 5
  beyond X02 are not tabulated (the study prints them; the run folders were not kept).
- A wider search at 200 mV, ratio 3, on either cell.
- A circuit change at the divide-by-4 device (its operating region, a filter at X02): not
  simulated; the probes place the path in the ring's wiring, and none of them changed the
  divide-by-4 device.
