# heamix_ilfd4 on SKY130: first hand-sized design

A hand-sizing record, not sign-off. Every simulated figure comes from ngspice-45, one thread a
run, at VDD 1.8 V with ideal IBIAS, VTUNE and inputs and 10 fF on each output port; corners tt
(27 C), ss_hot (ss, 125 C) and ff_cold (ff, -40 C) from the kit's `sky130.lib.spice`. Sections 2
to 5 and 7 ran on a working copy of the Magic extraction of the layout built from
`designs/ilfd4_sky130.dict`, with working scripts and run folders that were not kept: no
committed deck reproduces their figures, and they stand as a record only. The decks in
`tests/cases/` are kept, and the figures of section 6 come from them. Each section names the
commit that first carried its figures; no deck, run folder or log of theirs is in the project.

## 1. Sizes, bias, trims
The sizes of candidate B2, as in the design dict:

| role | w um | l um | nf | what it is |
|---|---|---|---|---|
| M   | 2    | 0.15 | 4  | differential pair, 8 um a side |
| L   | 1    | 0.15 | 3  | triode load, gate on VTUNE |
| C   | 1    | 0.15 | 3  | cross-coupled PMOS |
| T   | 2    | 0.15 | 8  | tail (2x the replica TR) |
| RT, R4 | 0.42 | 5 | 1 | MOS pseudo-resistors |
| CT  | 2    | 2    | 1  | ÷2 coupling MOS capacitor |
| I4  | 2    | 0.15 | 16 | ÷4 device (4x I4R: two tails at 2x) |
| C4  | 4    | 2    | 4  | ÷4 coupling MOS capacitor |
| TR, I4R | 2 | 0.15 | 4 | bias replica |
| BF / BS | 1 / 0.42 | 0.15 | 1 | source-follower buffer / its sink |

These sizes were committed in 4b93c83 ("Sizes trimmed on the extracted cell"), which took loads
and cross pair from 2 to 3 fingers; the dict has not changed them since.

IBIAS 250 uA, in the dict since 39f0925. VTUNE trims for fo = 1 GHz on the extraction: tt
0.36 V, ss_hot 0.35 V, ff_cold 0.36 V, interpolated from the f0 sweeps of section 3: 0.35 V
above the 0 V rail and 1.44 V below 1.8 V at every corner. The trims were committed in 4b93c83,
in place of 0.3 V at every corner in 39f0925; they stand on the working runs of section 3. From
the earlier pass: pair 2 to 4 fingers, loads and cross pair 1 to 3, tail 4 to 8 and I4 8 to 16
(mirror 2:1 on IBIAS). The earlier pass's counts are those of the netlist committed in 39f0925;
the dict committed with it already had pair 4, loads and cross pair 2, tail 8 and I4 16 fingers.

## 2. Layout of the working build
64.88 x 63.58 um, DRC and LVS clean under `signoff run --only drc,lvs` (the sign-off figures of
the committed cell, 65.13 x 63.83 um, are in the README). Ring-node wiring after extraction
21.3 to 26.3 fF, mean 24.3 fF; S nodes 18.7 to 22.0 fF; X02 35.0 fF, X13 35.8 fF, summed from
the extracted netlist's capacitors.

Figures first recorded in commit 4b93c83, from a working build at the sizes committed in
4b93c83, drawn by a working layout script (a second working build was recorded as extracting
to the same netlist); the script, the extraction, the DRC and LVS log and the capacitance sum
were not kept. Which layout generator the script ran is not recorded. No committed generator
lacks the guard ring: it is in `heamix/layout.tcl` from 39f0925 on, and the code of that file
is the same in every commit since (52f7adc changed its comments only).

The two sizes are two measures of one outline. `make layout` on an export of commit 4b93c83
(`git archive`, Magic 8.3, 2026-12-22) writes a LEF of SIZE 64.880 BY 63.580, the outline the
generator sets; the GDS's bounding box is 65.13 x 63.83 um, because the p+ implant of the guard
ring (GDS layer 94/20) reaches 0.125 um past the outline on every side. So 64.88 x 63.58 um is
also the committed generator's outline on the sizes of 4b93c83, and the 0.25 um between the two
figures is that implant, not a change of generator. The wiring figures were not checked against
the committed cell's extraction.

## 3. Free-running f0 against VTUNE
No .ic: the run starts from the DC operating point with 0.1 uA for 0.4 ns into out0p (about
1 mV), 60 ns long; f0 from rising zero crossings of OUTP-OUTN over 40 to 60 ns. Figures first
recorded in commit 4b93c83, from runs on the extraction of section 2 at the sizes and IBIAS
committed in 4b93c83 (VTUNE swept, so no trim); the decks and run folders were not kept, and
the tt row came from two run folders. f0 in GHz:

| VTUNE V | 0 | 0.2 | 0.3 | 0.35 | 0.4 | 0.45 | 0.5 | 0.6 | 0.7 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 2.30 | 1.48 | 1.13 | 1.017 | 0.948 | 0.903 | 0.863 | - | 0.696 | - | 0.504 |
| ss_hot  | 1.95 | 1.36 | 1.09 | 1.001 | 0.944 | - | - | 0.780 | - | - | - |
| ff_cold | 2.29 | 1.36 | 1.09 | - | 0.938 | - | - | 0.784 | - | 0.570 | - |

Supply current (IBIAS included), free-running at VTUNE 0.35 to 0.4 V: tt 1.98 to 2.06 mA,
ss_hot 1.97 to 2.04 mA, ff_cold 1.96 mA (0.4 V); 2.25 to 2.28 mA at VTUNE 0. It falls as VTUNE
rises (1.09 mA at 1.0 V, tt), because the tails leave saturation as the output common mode
drops (S0 at 0.61 V with VTUNE 0, 0.10 V with VTUNE 1.0 V, tt).

## 4. Start-up and the common-mode latch
Every point of section 3 started by itself from the DC operating point with the 1 mV kick and
oscillated with 0.58 to 1.69 V peak-to-peak differential over 40 to 60 ns; the common modes of
out0p and out1p stayed within 25 mV of each other (no stage pair high and the other low) at
every point: tt 0 to 1.0 V, ss_hot 0 to 0.6 V, ff_cold 0 to 0.9 V. So no latch showed up to
0.55 V above the trim at ff_cold (the earlier sizes latched there at 0.45 V on the schematic).
Not run: a start from a forced latched state, VTUNE above 0.6 V at ss_hot or above 1.0 V at tt.

Figures first recorded in commit 4b93c83, read from the runs of section 3 (same sizes, same
working copy, not kept). The earlier sizes' latch was first recorded in 39f0925, in the
project's design review (now case SR3), from a run of the first sizing pass that was not kept.

## 5. Lock, as first recorded
The measure: 100 ns from the DC operating point with a 20 uA, 0.4 ns kick; rising zero
crossings of OUTP-OUTN over the last 60 output cycles; locked when fin/(4 fout) = 1 within
1e-3 and the unwrapped edge phase against fin/4 moved less than 5 degrees over the window.
Drive 300 mV peak differential on a 1.8 V common mode; the idle input at 1.8 V. Figures first
recorded in commit 4b93c83, from runs on the extraction of section 2 at the sizes, IBIAS and
trims committed in 4b93c83; the decks and the measure scripts (one of them from the first
sizing pass's working folder) were not kept. The unconfirmed note on the band came in 52f7adc,
with the runs of section 6.

- ÷4 at fin = 4 GHz, locked at every corner: supply current tt 2.035 mA, ss_hot 2.036 mA,
  ff_cold 2.008 mA (IBIAS included).
- ÷4 band at tt, VTUNE 0.36 V, 2 % steps: recorded as locked from 3.68 to 4.32 GHz (16.0 % of
  4.00 GHz), unlocked at 3.60, 3.52 and 4.40 GHz. **Unconfirmed:** the committed decks do not
  reproduce it (section 6); the band stands unconfirmed. The lock bench has since measured the
  band at all three corners in the sign-off run of 0b2a613 (the lock bench record, section 8).
- ÷2 at tt, VTUNE 0.36 V: locked at 2.0 GHz, not at 1.6 GHz. The ÷2 band was not swept, and
  its 40 % row is not shown.

## 6. First-look decks
`tests/cases/first_look_ilfd4_sky130_extracted.sp` runs the sign-off extraction (`make all`,
then `signoff extract signoff/ilfd4_sky130.toml heamix_ilfd4`, with no stand-ins);
`tests/cases/first_look_ilfd4_sky130.sp` runs the schematic netlist `cells/heamix_ilfd4.spice`
with 24 fF on each ring node for wiring (the mean of section 2). Both: tt, VTUNE 0.36 V, 200 ns
from a stated imbalance (.ic on OUT0P and OUT0N), output over 60 rising crossings of OUTP after
130 ns; `slip_deg` is the output phase lost against fin/4 over those 60 cycles, negative when
the output runs fast. Hand check at 3.68 GHz, extracted: 60 periods of 0.947661 GHz last
63.313 ns, which is 58.248 periods of fin/4 = 0.92 GHz, so slip = (58.248 - 60) x 360 = -630.7
degrees against -630.5 printed (fout is printed to six digits). Run with
ngspice-45 from the project root of a clean clone of commit 52f7adc, 2026-12-22 (the cell is
that of 3def025, unchanged; the extracted netlist was the same file):

| fin GHz | IN2 idle | extracted: fout GHz | slip deg | schematic: fout GHz | slip deg |
|---|---|---|---|---|---|
| 4.00 | 0 V   | 1.00001  | -0.1  | 1.00005  | -1.0  |
| 4.00 | 1.8 V | 0.999995 | 0.1   | 1.00003  | -0.6  |
| 3.68 | 1.8 V | 0.94766  | -630  | 0.97004  | -1114 |
| 3.76 | 1.8 V | 0.94003  | -0.7  | 0.94015  | -3.4  |
| 4.24 | 1.8 V | 1.05995  | 1.0   | 1.06001  | -0.2  |
| 4.32 | 1.8 V | 1.05333  | 547   | 1.08000  | 0.1   |

Read by frequency and slip alone, which is a look and not a sign-off figure: on the extracted
cell 3.76 and 4.24 GHz lock and 3.68 and 4.32 GHz do not, so the ÷4 band at tt lies between
12 % and 16 % of 4 GHz, short of the recorded 16 %. The schematic with stand-ins also locks at
4.32 GHz, and misses 3.68 GHz.

## 7. Input DC range
Not swept in this pass. Every lock run above used a 1.8 V common mode on the driven input; IN2
idle at 0 V or 1.8 V leaves the 4 GHz lock in place (section 6). The earlier pass's bound (pin
at least about 0.7 V above the IBIAS node for the gate-on-pin MOS capacitor) was not measured
again, nor was the IBIAS node voltage read on this design.

Nothing was run for this section in this pass; its text was first recorded in commit 4b93c83.
The earlier pass's bound was first recorded in 39f0925, in the project's design review (now
case SR2), from an AC run of the coupling device alone whose deck was not kept. Since 62afb30
that review names the committed deck `tests/cases/coupling_cap_cv_sky130.sp` (in the project
since 39f0925) for those figures; no run of it on a named commit is recorded.

## 8. Not run, not met
Every item was first recorded in commit 4b93c83, from the working copy of sections 2 to 5.
- ÷4 band at ss_hot and ff_cold: not run in this pass (only fin = 4 GHz, locked); the lock bench
  record, section 8, has them from the sign-off run of 0b2a613.
- ÷2 band at any corner: not swept; 2.0 GHz locks at tt, 1.6 GHz does not (section 5).
- Candidate B5 (I4 24 and I4R 6 fingers, C4 6 fingers; built, DRC and LVS clean, 83.64 x
  62.88 um) was not simulated. No commit holds its dict, layout or DRC and LVS log, and whether
  its size is the outline or the GDS bounding box (section 2) is not recorded.
- False locks at ratio 3 or 5, phase error, mismatch, injection sensitivity: not run.
- The extraction shows unequal wiring between the halves of a stage (out0n 21.3 fF against
  out0p 25.3 fF; out3n 22.7 fF against out3p 26.3 fF): the phase-error row may feel it. These
  are figures of the extraction of section 2.
