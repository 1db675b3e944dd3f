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

CROSS_TABLE

## 3. Reading

CROSS_READING
