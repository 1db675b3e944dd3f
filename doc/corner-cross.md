# Corner crossings of heamix_ilfd4 on SKY130

The specification judges the divider at tt, ss_hot (slow, 125 C, slow passives) and ff_cold
(fast, -40 C, fast passives), all at 1.8 V. This record runs it where those corners cross:
slow and cold, fast and hot, each at 1.62 V (the supply 10 % low) as well as 1.8 V; the
specification's three corners at 1.62 V; and passives against transistors (slow transistors
with low res and cap, fast ones with high). The runs were on ngspice-45 and the SKY130 kit
under `$PDK_ROOT`, on the extracted cell (`make extract`).

## 1. The run

`tclsh studies/corner_cross.tcl build/extracted/heamix_ilfd4.spice DIR 6` runs, at each case:

- the header of the kit's process section file by file with the case's res and cap parameters
  (`heamix::spice::corner_header`, as for the specification's corners), the case's temperature,
  and VDD at the case's supply;
- the ring trimmed to fo = 1 GHz by VTUNE, as the PLL would do: free-running runs from 0 to
  0.9 V in 0.05 V steps, then four runs 5 mV apart around the crossing, read linearly;
- the lock bench's shortest pass: the point at 4 GHz with its bias settled, then from that bias
  the two stored divide-by-4 edges of the specification's corner with the same process
  (ss_hot's for slow cases, ff_cold's for fast, tt's for tt);
- where a stored edge does not lock, the bench's own edge search from the stored edges (grid
  and bisection to 0.25 % of fin), which gives the band there and its range.

A stored edge that locks says the band is at least the stored one on that side; the study
does not search beyond it.

## 2. Results

### 2.1 The kept cell of the false-lock attempts

`tclsh studies/corner_cross.tcl EXTRACTION DIR 4` on commit a7ff996, with EXTRACTION the
extraction of the cell of the third false-lock attempt (its layout of 1da095e, the same as
`build/extracted/heamix_ilfd4.spice` of a7ff996) and the stored edges and trims of a7ff996
(the redesign record, section 9.6); the bench of 4a11189 (points above fin settle 200 periods),
2026-12-24, while other studies shared the machine. As the study printed it:

| case | process | temp C | res cap | VDD V | VTUNE V | f0 GHz | idd mA at fin | fin | stored low edge | stored high edge | band % where an edge failed | edges of |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v80   | ss |  -40 | typical typical | 1.80 | 0.4185 | 1.0000 | 1.462 | locked | locked | no | 17.6 | ss_hot |
| ss_cold_1v62   | ss |  -40 | typical typical | 1.62 | 0.2371 | 0.9999 | 1.334 | locked | locked | locked | - | ss_hot |
| ff_hot_1v80    | ff |  125 | typical typical | 1.80 | 0.8301 | 1.0000 | 1.553 | locked | no | locked | 24.9 | ff_cold |
| ff_hot_1v62    | ff |  125 | typical typical | 1.62 | 0.654 | 0.9999 | 1.477 | locked | no | no | 17.53 | ff_cold |
| ss_hot_1v62    | ss |  125 | high high | 1.62 | 0.4512 | 0.9999 | 1.420 | locked | no | no | 12.95 | ss_hot |
| ff_cold_1v62   | ff |  -40 | low  low  | 1.62 | 0.4145 | 0.9999 | 1.421 | locked | no | no | 14.54 | ff_cold |
| tt_1v62        | tt |   27 | typical typical | 1.62 | 0.421 | 1.0000 | 1.420 | locked | no | no | 15.0 | tt |
| ss_hot_rclow   | ss |  125 | low  low  | 1.80 | 0.6298 | 1.0001 | 1.498 | locked | no | no | 18.0 | ss_hot |
| ff_cold_rchigh | ff |  -40 | high high | 1.80 | 0.5982 | 1.0000 | 1.480 | locked | locked | locked | - | ff_cold |

The bands where an edge failed, in GHz (range, centre's distance from fin): ss -40 C 1.80 V
3.5100 to 4.1875 (17.603 %, 3.781 %); ff 125 C 1.80 V 3.5104 to 4.5088 (24.899 %, 0.240 %); ff
125 C 1.62 V 3.6406 to 4.3400 (17.527 %, 0.242 %); ss 125 C high passives 1.62 V 3.7044 to 4.2175
(12.955 %, 0.977 %); ff -40 C low passives 1.62 V 3.7344 to 4.3200 (14.542 %, 0.680 %); tt 1.62 V
3.6500 to 4.2419 (15.000 %, 1.352 %); ss 125 C low passives 1.80 V 3.6148 to 4.3300 (18.004 %,
0.690 %).

Reading: two cases miss the divide-by-4 row, both at 1.62 V: slow transistors at 125 C with
high passives, 12.955 % (13.912 % before the attempts), and fast transistors at -40 C with low
passives, 14.542 % (15.967 % before). tt at 1.62 V reads 15.000 %, at the limit (15.967 %
before). At 1.8 V every case reads at least 17.603 %. Every case trims to 1 GHz and locks at
fin, with 1.33 to 1.55 mA. The kept cell's lower wiring capacitance puts its trims 5 to 12 mV
higher than before (the ring runs faster at a given VTUNE), and its bands are narrower at
every low-supply case whose band was searched. Both misses are listed in `signoff/pending` under `crossing:` with their
figures and in the design review (finding R1, row FL7). The ring-stop VTUNEs of section 3 were
not read again from this run.

### 2.2 The second cell before the false-lock attempts

`tclsh studies/corner_cross.tcl build/extracted/heamix_ilfd4.spice DIR 6` on commit 429a3f1
(the extraction of b0b6802's cell, IBIAS 175 uA, the bench's 600 settled periods), as the study
printed it; "no" is a stored edge that did not lock, and the band column then gives the band's
range from the bench's own search:

| case | process | temp C | res cap | VDD V | VTUNE V | f0 GHz | idd mA at fin | fin | stored low edge | stored high edge | band % where an edge failed | edges of |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_1v80   | ss |  -40 | typical typical | 1.80 | 0.4122 | 1.0000 | 1.473 | locked | locked | no | 18.87 | ss_hot |
| ss_cold_1v62   | ss |  -40 | typical typical | 1.62 | 0.232 | 0.9996 | 1.343 | locked | locked | locked | - | ss_hot |
| ff_hot_1v80    | ff |  125 | typical typical | 1.80 | 0.818 | 0.9998 | 1.562 | locked | no | locked | 25.88 | ff_cold |
| ff_hot_1v62    | ff |  125 | typical typical | 1.62 | 0.6426 | 0.9998 | 1.491 | locked | no | no | 18.76 | ff_cold |
| ss_hot_1v62    | ss |  125 | high high | 1.62 | 0.443 | 0.9998 | 1.433 | locked | no | no | 13.91 | ss_hot |
| ff_cold_1v62   | ff |  -40 | low  low  | 1.62 | 0.4066 | 1.0000 | 1.436 | locked | no | no | 15.97 | ff_cold |
| tt_1v62        | tt |   27 | typical typical | 1.62 | 0.4138 | 0.9998 | 1.432 | locked | no | no | 16.04 | tt |
| ss_hot_rclow   | ss |  125 | low  low  | 1.80 | 0.621 | 0.9999 | 1.506 | locked | no | no | 18.95 | ss_hot |
| ff_cold_rchigh | ff |  -40 | high high | 1.80 | 0.5886 | 0.9999 | 1.490 | locked | locked | locked | - | ff_cold |

The bands where an edge failed, in GHz: ss -40 C 1.80 V 3.4762 to 4.2004 (centre 4.042 % from
fin); ff 125 C 1.80 V 3.4908 to 4.5287 (0.245 %); ff 125 C 1.62 V 3.6100 to 4.3573 (0.409 %);
ss 125 C high passives 1.62 V 3.6742 to 4.2235 (1.279 %); ff -40 C low passives 1.62 V 3.6913 to
4.3318 (0.288 %); tt 1.62 V 3.6198 to 4.2508 (1.617 %); ss 125 C low passives 1.80 V 3.5879 to
4.3392 (0.911 %).

## 3. Reading

- The cell works at every case: the ring trims to 1 GHz and locks at fin, with 1.34 to 1.56
  mA. Every centre lies within 4.1 % of fin (the row's 10 %).
- (Section 2.2's cell.) One case misses the divide-by-4 row: slow transistors at 125 C with high passives at 1.62 V,
  13.912 % against at least 15 %. Two more at 1.62 V are close to it: ff -40 C with low
  passives, 15.967 %, and tt, 16.035 %. At 1.8 V every case reads at least 18.867 %.
- Not mended. The ring current is the lever (the redesign record, section 2): the same case at
  150 uA read 19.517 %, but at 150 uA the specification's ss_hot corner counted a ratio-5 false
  lock (the redesign record, section 3.2), a binding row. The case is listed here with its
  figure, in the design review (finding R1) and in `signoff/pending` as
  `crossing:ilfd4_sky130:ss_hot_1v62`, so no release is cut while it stands; no row was added
  to the configuration. These figures were run on the bench of 429a3f1, before the upper edges
  settled 200 periods above fin (the lock bench record, section 10.1), and were not run again
  with it: at the specification's corners that settling moved every stored upper edge up by
  one or two steps, so the upper edges here may read low.
- The ring stops as VTUNE rises past its trim: of the free-running runs of the trim grid, the
  ring did not grow at every VTUNE from 0.30 V up at ss -40 C 1.62 V (trim 0.232 V, 0.07 V
  below), from 0.50 V at ff -40 C 1.62 V (trim 0.4066 V; 0.65 V alone grew again), from 0.55 V
  at tt 1.62 V (trim 0.4138 V; 0.80 V alone grew) and at ss -40 C 1.80 V (trim 0.4122 V), from
  0.65 V at ss 125 C 1.62 V (trim 0.443 V), from 0.80 V at ff -40 C high passives (trim
  0.5886 V) and at 0.90 V at ss 125 C low passives (trim 0.621 V); in the ff 125 C cases it
  grew up to 0.90 V, the grid's end, and did not grow at 0 V at 1.80 V. The triode load weakens
  as VTUNE rises, the output common mode falls and the tails starve. A loop that drives VTUNE
  more than about 0.07 V above the trim at the slow-cold, low-supply corner would stop the ring;
  the datasheet must state the VTUNE range, and the VCO bench that joins the two cells
  (`unbuilt:ringvco_sky130`) must hold it.
- Not run: the divide-by-2 input and the false-lock drives at the crossings, and mismatch
  samples there.
