# heamix_ilfd4 on SKY130: first hand-sized design (extracted netlist)

A hand-sizing record, not sign-off. Every figure below comes from ngspice-45 (one thread
per run) on the Magic extraction of the layout built from `designs/ilfd4_sky130.dict`
(snapshot `/tmp/sizing2/cand/B2/extracted.spice`; the final build `/tmp/sizing2/cand/B2f`
extracts to the same file). Models `sky130.lib.spice` tt / ss / ff; corners tt 27 C,
ss_hot (ss, 125 C), ff_cold (ff, -40 C); VDD 1.8 V; ideal IBIAS, VTUNE and inputs;
10 fF on each output port. Runs are named by their folder under `/tmp/sizing2/`; those
folders were working copies and are not kept in the project: only the first-look decks in
`tests/cases/` and the coupling-capacitor deck `tests/cases/coupling_cap_cv_sky130.sp` are.

## Sizes (candidate B2), bias, trims
| role | w um | l um | nf | what it is |
|---|---|---|---|---|
| M   | 2    | 0.15 | 4  | differential pair, 8 um a side |
| L   | 1    | 0.15 | 3  | triode load, gate on VTUNE |
| C   | 1    | 0.15 | 3  | cross-coupled PMOS |
| T   | 2    | 0.15 | 8  | tail (2x the replica TR) |
| RT, R4 | 0.42 | 5 | 1 | MOS pseudo-resistors |
| CT  | 2    | 2    | 1  | ÷2 coupling MOS cap |
| I4  | 2    | 0.15 | 16 | ÷4 device (4x I4R: two tails at 2x) |
| C4  | 4    | 2    | 4  | ÷4 coupling MOS cap |
| TR, I4R | 2 | 0.15 | 4 | bias replica |
| BF / BS | 1 / 0.42 | 0.15 | 1 | source-follower buffer / its sink |

IBIAS 250 uA. VTUNE trims (fo = 1 GHz, extracted): tt 0.36 V, ss_hot 0.35 V, ff_cold
0.36 V, interpolated from the f0 sweeps below: 0.35 V above the 0 V rail and 1.44 V below
1.8 V at every corner. Changes from the earlier pass: pair 2 -> 4 fingers, loads and cross
pair 1 -> 3 fingers, tail 4 -> 8 and I4 8 -> 16 fingers (mirror 2:1 on IBIAS).

Layout (`/tmp/sizing2/bin/size.tcl`): 64.88 x 63.58 um. DRC and LVS PASS
(`signoff run --only drc,lvs`, log `/tmp/sizing2/cand/B2f/flow.log`). Ring-node wiring
after extraction 21.3 to 26.3 fF, average 24.3 fF; S nodes 18.7 to 22.0 fF; X02 35.0, X13
35.8 fF (`/tmp/sizing2/bin/nodecap.awk` on the extracted netlist).

## Free-running f0 (GHz) against VTUNE, extracted, start from DC op + 1 mV kick
Deck `/tmp/sizing2/fr_B2_<corner>[_b]/bench.sp`: no .ic; 0.1 uA for 0.4 ns into out0p
(about 1 mV), 60 ns; f0 from rising zero crossings of OUTP-OUTN over 40..60 ns.
| VTUNE V | 0 | 0.2 | 0.3 | 0.35 | 0.4 | 0.45 | 0.5 | 0.6 | 0.7 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 2.30 | 1.48 | 1.13 | 1.017 | 0.948 | 0.903 | 0.863 | - | 0.696 | - | 0.504 |
| ss_hot  | 1.95 | 1.36 | 1.09 | 1.001 | 0.944 | - | - | 0.780 | - | - | - |
| ff_cold | 2.29 | 1.36 | 1.09 | - | 0.938 | - | - | 0.784 | - | 0.570 | - |
(tt 0, 0.3, 0.5 from `fr_B2_tt`; the rest of tt from `fr_B2_tt_b`.)
Supply current (IBIAS included), free-running at VTUNE 0.35-0.4: tt 1.98-2.06 mA,
ss_hot 1.97-2.04 mA, ff_cold 1.96 mA (0.4 V); 2.25-2.28 mA at VTUNE 0; it falls with
VTUNE (1.09 mA at 1.0 V, tt) because the tails leave saturation as the output common mode
drops (S0 0.61 V at VTUNE 0, 0.10 V at 1.0 V, tt).

## Start-up and the common-mode latch
Every point of the sweeps above started by itself from the DC operating point with the
1 mV kick and oscillated with 0.58 to 1.69 V peak-to-peak differential over 40..60 ns; the
stage common modes of out0p and out1p stayed within 25 mV of each other (no stage pair
high, the other low) at every point: tt 0..1.0 V, ss_hot 0..0.6 V, ff_cold 0..0.9 V.
So no latch was seen up to 0.55 V above the trim at ff_cold (the earlier design latched
there at 0.45 V on the schematic). Not run: starts from a forced latched state (.ic),
VTUNE above 0.6 V at ss_hot, above 1.0 V at tt.

## Lock
Measure (`/tmp/sizing2/bin/lk.sh`, `/tmp/sizing/bin/edges.awk`): 100 ns; start from DC op
with a 20 uA, 0.4 ns kick; rising zero crossings of OUTP-OUTN over the last 60 output
cycles; locked when fin/(R fout) = 1 within 1e-3 and the unwrapped edge phase against fin/R
moves less than 5 degrees over the window. Drive 300 mV peak differential, common mode
1.8 V; the idle input at 1.8 V DC.

÷4 at fin = 4 GHz, locked at every corner (`l4_B2_<corner>_vt<trim>_f4e9`): tt 2.035 mA,
ss_hot 2.036 mA, ff_cold 2.008 mA (IBIAS included).

÷4 band, tt, VTUNE 0.36 (`l4_B2_tt_vt0.36_f<fin>`, 2 % steps): locked 3.68, 3.76, 3.84,
3.92, 4.00, 4.08, 4.16, 4.24, 4.32 GHz (4.32: ratio 1.0002, phase 3.4 deg; 3.68: 4.3 deg,
both near the edge); not locked 3.60, 3.52, 4.40. Band 3.68 to 4.32 GHz = 16.0 % of its
centre 4.00 GHz (target 15 %: met at tt).

÷2, tt, VTUNE 0.36: locked at fin2 = 2.0 GHz (`l2_B2_tt_vt0.36_f2e9`), not at 1.6 GHz
(`l2_B2_tt_vt0.36_f1.6e9`): the low edge lies between 1.6 and 2.0 GHz. The ÷2 band was not
swept; the 40 % target is NOT shown.

## First-look decks (tt, 4 GHz on IN4, IN2 idle at 0 V then 1.8 V)
`tests/cases/first_look_ilfd4_sky130_extracted.sp` (extracted, no stand-ins): 0.99989 and
0.99989 GHz. `tests/cases/first_look_ilfd4_sky130.sp` (schematic `cells/`, 24 fF stand-in
per ring node = the extracted average above): 0.99999 and 0.99997 GHz. Logs
`/tmp/sizing2/fl_ext/log.txt`, `/tmp/sizing2/fl_sch/log.txt`. The schematic has no
junction area and no wiring on S and X, so with the stand-ins it is still faster than the
extracted cell at the same VTUNE.

## Input common mode (DC) range
Not swept in this pass. All lock runs use 1.8 V on the driven input; the first-look runs
show IN2 idle at 0 V or 1.8 V leaves the 4 GHz lock in place. The earlier pass's bound
(pin >= about VB + 0.7 V for the gate-on-pin MOS cap) was not re-measured; VB (IBIAS node)
was not re-read on this design.

## Not run, not met
- ÷4 band at ss_hot and ff_cold: not run (only fin = 4 GHz, locked).
- ÷2 band at any corner: not swept; 2.0 GHz locks at tt, 1.6 GHz does not.
- Candidate B5 (I4 24 and I4R 6 fingers, C4 6 fingers; built, DRC/LVS PASS, 83.64 x
  62.88 um, `/tmp/sizing2/cand/B5`) was not simulated.
- False locks at ratio 3 or 5, phase error, mismatch, injection sensitivity: not run.
- The extraction shows unequal wiring between the halves of a stage (out0n 21.3 against
  out0p 25.3 fF; out3n 22.7 against out3p 26.3 fF): the phase-error row may feel it.
