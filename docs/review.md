# Review table of the plan's findings

Each finding of the plan's design review ("Design review of the plan", the table of findings
DR1 to DR13) with the test or run in this project that shows it is handled, or the step of the
plan's order of work ("heamix — architecture", section 9) in which that test comes. A row says
what exists today; nothing here is claimed for a part that is not built.

| ID | finding, in short | status | test or run in the project |
|---|---|---|---|
| DR1 | `fourier` over one period of fo calls a beating output locked | open: step 2 | detector 2 with fundamental fo/K' and the four fixtures (locked, beating, slipping, dead) come with the lock detectors; `unbuilt:heamix_bench` in `signoff/pending` |
| DR2 | a free-running ring at drive/3 reads as a false lock at the trim centre | open: step 3 | the false-lock case with a free-running ring at exactly drive/3 comes with `lock`; see also `doc/design_review.rst`, case 1 |
| DR3 | the ÷2 bench trimmed to fin/2 | open: step 3 | one fo per cell: the dict holds one fin and one VTUNE trim per corner, read by both lock benches when they exist |
| DR4 | bisection from a model bracket misses `inj4_min_width` | open: step 3 | fin tested first, then outward steps; the fault `inj4_min_width` comes with the lock bench |
| DR5 | a dead ring made the bench exit non-zero | open: step 2 | the dead-ring netlist case comes with `freerun` |
| DR6 | IN2/IN4 idle levels and the bias owner | handled in the circuit; the band check waits for `lock` | one bias owner: the on-cell reference from IBIAS biases all four tails and both ÷4 devices through MOS pseudo-resistors, and both inputs are AC-coupled by MOS capacitors (`heamix/netlist.tcl`, `tests/netlist.test`); the first look `tests/cases/first_look_ilfd4_sky130.sp` runs the ÷4 drive with IN2 idle at 0 V and at 1.8 V (figures in the README); the band comparison at both levels comes with `lock` |
| DR7 | `load_swap` can only be probed on labelled nets | handled | every ring node OUT0P..OUT3N, S0..S3, X02 and X13 is labelled on metal3 in the top cell with the schematic's name (`tests/layout.test` reads the labels back from the GDS); `load_swap` itself comes with `freerun` |
| DR8 | a slip once per ~36 cycles passes a short window | open: step 2 | window and settling sized by Adler in the lock detectors; the slipping fixture |
| DR9 | about 360 transients per kit against 2 core-hours | open: steps 2-3 | each bench prints `transients`; the README keeps the measured table when benches exist |
| DR10 | SG13G2 stack headroom at ff_cold | open: step 7 | the stack-budget study |
| DR11 | steps too large | handled in the plan | each issue lands with green CI |
| DR12 | in-line stage order gives unequal stage-to-stage wires | handled in the floorplan; the phase figure waits for `freerun` | stages 2 x 2 (0 and 1 above, 3 and 2 below) in `heamix/layout.tcl`; extracted ring-node wiring in `docs/first-design.md`; phase error after extraction at three corners comes with `freerun` |
| DR13 | dates in generated files break the rebuilt check | handled | no dates or times in the dict, the netlist or the Magic script (`tests/netlist.test`, `tests/layout.test`); the configuration's `[[rebuilt]]` entry holds `cells/heamix_ilfd4.spice` to the freshly built one on every sign-off run |
