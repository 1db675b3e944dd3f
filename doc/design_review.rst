Design review: cases from the second review of the plan
=======================================================

Cases found by reading the plan and the specification (project issue 4). Each entry says
whether the case holds for the plan, what was run to show it, and where its rule now lives.
A rule for a part that is not built yet is written here and named in the reason of the
``unbuilt:heamix_bench`` or ``unbuilt:ringvco_sky130`` row of ``signoff/pending``, so that it
goes into that part when it is built.

Case 1: false locks near the free-running frequency
---------------------------------------------------
Holds for the plan. The plan's false-lock drives sit at the band's edges and quarter points
only, so a ratio-3 or ratio-5 lock confined to a few percent around f0 would never be driven
and ``false_locks`` would read 0. Nothing was simulated: the lock bench is not built.

Rule for ``lock`` step 4: besides the edges and quarter points, drive IN4 at 3 and 5 times
f0 x (1 - 0.02) and f0 x (1 + 0.02), keeping the test that the output moved off f0 toward
fin/3 or fin/5. At a 2 % offset a free-running ring is still told apart from a pulled one.

Case 2: the input DC level sets the MOS coupling capacitance
------------------------------------------------------------
Holds. A short AC run of the coupling device alone (an nfet w 4 l 2, gate on the pin,
source and drain on the internal node held at 1.1 V, tt, 4 GHz; deck
``tests/cases/coupling_cap_cv_sky130.sp``, ngspice-45) gave about 2 fF with
the pin at 0 to 1.0 V, 7.8 fF at 1.5 V, 39.5 fF at 1.8 V and 55 fF at 2.0 V: the capacitor
works only when the pin sits about 0.7 V above the bias node. The benches of this step drive
IN4 and IN2 on a 1.8 V common mode, and the cell's stated input DC range is 1.7 V to VDD (from the earlier sizing pass; not re-measured on the present sizes).

Still open, and listed: the VCO's output level must fall in that range at every corner, and a
bench in which the VCO drives the divider's IN4 joins the two. Both go into the ring VCO
(reason of ``unbuilt:ringvco_sky130``). If the VCO cannot sit that high, the other orientation
(gate on the internal node) works with the pin at 0 to 0.3 V, with CT1 and CT3 tied to VSS
to keep the four stages alike; that was not run in the ring.

Case 3: a ring that cannot start by itself
------------------------------------------
The named failure did not show in the shortest run, but a related one did. The schematic
ring at ss_hot, VTUNE 0.3 V, started from its DC operating point (balanced to 1e-13 V) with a
0.1 uA, 0.3 ns current pulse into OUT0P, grew to full swing in under 1 ns
(a working run of the first sizing pass, not kept). On the present sizes, every free-running
point on the extracted cell at three corners started from the DC operating point with a
1 mV kick (``docs/first-design.md``, "Start-up and the common-mode latch"). The first sizing pass found a common-mode latch: with
four stages the common mode is inverted an even number of times, and the DC operating point
and the transient can settle with stages 0 and 2 high and 1 and 3 low, tails off (ff_cold at
VTUNE 0.45 V and above; tt with IBIAS 350 uA). A bench started from a set imbalance hides it.

Rule for ``freerun``: at each corner's trim, run once from the balanced DC operating point
with about 1 mV of imbalance, and report no oscillation (``f0_mhz = 0``,
``phase_err_deg = 180``) when the ring does not grow to full swing; the latch margin in VTUNE
is part of the sizing record (``docs/first-design.md``).

Case 4: phase error measured at the typical VTUNE
-------------------------------------------------
Holds for the plan: ``freerun`` keeps VTUNE at the tt trim at every corner, so at ss_hot
and ff_cold it measures a ring that is not at the output frequency. Nothing was simulated:
the free-running bench is not built.

Rule for ``freerun``: run at the stored trim of its own corner; keep that value fixed over
the mismatch samples, so that the drift row still shows drift.

Case 5: a disagreement counted as no false lock
-----------------------------------------------
Holds for the plan: a point where the detectors disagree is taken as unlocked, which is the
passing result for the false-lock row. Nothing was simulated: the detectors are not built.

Rule for ``lock`` step 4: a point counts as a false lock when either detector reports lock
and the output has moved off f0 toward fin/3 or fin/5; a disagreement there is re-run with a
longer window (fixed count) and stays counted if it is still undecided.
