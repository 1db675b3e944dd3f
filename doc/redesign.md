# Redesign of heamix_ilfd4 on SKY130: the second cell

The first cell's sign-off read its divide-by-4 band at 11.7 / 9.0 / 15.9 % (tt / ss_hot /
ff_cold) and its divide-by-2 band at 18.2 / 13.9 / 24.3 %, against at least 15 % and 40 %
(the lock bench record and the divide-by-2 bench record). This record gives what bound the
bands, the attempts that found the lever, the second cell's sizes, its input couplings, its
stored trims and edges, its start-up gain and its layout. Every figure names the run that made
it; the runs were on ngspice-45 and the SKY130 kit under `$PDK_ROOT`. The sign-off figures of
the second cell are in the README; the corner crossings in the corner-crossing record,
`doc/corner-cross.md`.

## 1. What changed

The circuit is the plan's (section 1.1 to 1.3): the same four stages, the same replica-stack
reference (TR over I4R, both gates at IBIAS) biasing the tails and the divide-by-4 devices
through MOS pseudo-resistors. Three things changed, all in `designs/ilfd4_sky130.dict` and the
device list of `heamix/netlist.tcl`:

| item | first cell (commit 6634274) | second cell (commit b0b6802) |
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
`cells/heamix_ilfd4.spice` of b0b6802 at 175 uA and 0.5936 V:

| quantity | first cell | second cell |
|---|---|---|
| supply current | 2.059 mA | 1.476 mA |
| tail current, one stage (T_0) | 416.7 uA | 299.3 uA |
| tail gm / id | 3.79 mS / 416.7 uA = 9.1 /V | 3.24 mS / 299.3 uA = 10.8 /V |
| S0 | 0.335 V | 0.398 V |
| OUT0P (output common mode) | 1.231 V | 1.272 V |
| X02 | 77.1 mV | 69.5 mV |
| I4P: vdsat, gm, gds | 170.5 mV, 3.90 mS, 8.94 mS | 151.2 mV, 3.53 mS, 6.93 mS |

The divide-by-4 device sits in deep triode in both cells (X02 well below vdsat; gds above gm),
as the issue's reading said: its 4 fo gate drive changes its conductance, which moves X02 and
so the tails' current; it does not act as a saturated current source. Adler's rule (the plan,
section 4.3) puts each half range at a ring factor times the injection ratio, the injected
current at fo over the ring's own current. The screens of section 3 show the ring current as
the lever that moves both bands most, and the divide-by-4 gate offset that the issue tried as
one that widens the divide-by-4 band only at the divide-by-2 band's cost: with the tails'
current lower, each injected current is a larger share of it, S0 rises by 63 mV and the output
common mode by 41 mV, so the tails keep more drain headroom under the ring's swing, and the
tails' gm per current rises from 9.1 to 10.8 per volt.

## 3. The attempts

Each attempt is a variant of `studies/redesign_probe.tcl`: the schematic netlist with 24 fF on
each ring node for the wiring (the first cell's extracted mean), either at VTUNE 0.36 V (the
first cell's trim) or trimmed to f0 = 1 GHz over a 0.05 V grid, then a grid of drives on each
input around R f0 with the lock bench's own points and detectors, no bias settling. The span
is the last locked grid point each side of R f0, outward; a point beyond the grid's last one
was not run, so a span that ends on the grid's last point is a lower bound. It is a screen of
the circuit, coarser than the bench (3 % and 6 % steps against 0.25 %): the cell's bands are
the long form's (section 4) and the sign-off run's.

ATTEMPTS_TABLE

The three rows the issue's ideal-source probe, the replica with an offset and the ring current
separate are the three attempts on the binding mechanism:

- **Divide-by-4 gates from an ideal 0.9 V** (the issue's probe, `old_ideal090`) widens both
  bands, but the ring current falls by a sixth with it (X02 rises as the divide-by-4 devices
  turn down), so its spans mix two levers; and an ideal source is no on-cell reference.
- **A replica with the divide-by-4 gates 80 or 120 mV below the tails'** (`old_offset*`, the
  offset from an ideal source in the probe only) keeps the ring current, as a real offset
  reference would. It widens the divide-by-4 span and narrows the divide-by-2 one: the offset
  turns the divide-by-4 devices toward saturation, the reference then raises the tails' gate
  to keep the current, and S0 falls. It was not built, since the divide-by-2 band is the one
  that missed most.
- **Less ring current** (`old_200`, `old_175`) widens both spans with no new device; the
  wider pair (`..._pair16`) adds ring-node load and slows the ring with no gain in span, the
  wider tails (`..._tail32`) load the coupling and narrow the divide-by-2 span.

The MIM couplings (`mim_*`, section 5) then replaced the MOS ones, whose value follows the
input's DC level; at 250 uA they alone widen the divide-by-2 span but not the divide-by-4
one. At 175 uA the MIM cell reached the spans in the last rows at all three corners, and the
loads were drawn apart (L 4 fingers, C 2) so that the planted fault `load_swap` has sizes to
exchange (section 7), at little cost in span.

## 4. Trims, stored edges and the settled bias

**Trims.** On the extraction of b0b6802 (`make extract`), free-running runs of the bench
(`heamix::bench::freerun_point`, no drive) 5 mV apart put f0 at 1 GHz at VTUNE 0.5936 (tt),
0.6218 (ss_hot) and 0.5880 V (ff_cold), by linear reading between the two runs around 1 GHz
(tt: 1.0144 GHz at 0.590 V, 0.9946 GHz at 0.595 V). The tuning is steep there, about -4 GHz per
volt, and the ring runs from about 2.8 GHz at 0.30 V to 0.70 GHz at 0.75 V; at tt and ff_cold it
did not oscillate at 0.80 V. These runs were made with the bench's procs from a scratch script
that is not kept; the free-running bench of section 5 reads f0 at the stored trims again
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
rise are left, at 600 ns none to 0.1 mV. The bench keeps its 1000 periods of settling.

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

The bands with each idle input at 0 V and at VDD (finding B1 of the first cell,
`studies/idle_inputs.tcl`) were not run on the second cell.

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

With the loads apart, the planted fault `load_swap` (stage 1's L and C exchange sizes) reads a
phase error of 18.75 degrees on the schematic netlist with 24 fF per ring node at tt and VTUNE
0.529 V (stage steps 63.8, 37.6, 37.4 and 41.2 degrees), against 0.13 degrees unfaulted; this
was a screen from a scratch script, not kept; the sign-off run judges the fault on the extraction.

## 8. Not run or not met

- The probe's spans are screens on the schematic netlist with a wiring stand-in, at 3 % and
  6 % steps; only the long form and the sign-off run judge the cell.
- The second cell's edges were not run against 1.2 us runs (the edge studies of the first
  cell), and the idle-input bands (B1) were not run.
- The trim grid's runs and the `load_swap` screen came from scratch scripts; their figures are
  stated here as seen and are not reproduced by a committed deck.
