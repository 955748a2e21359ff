# Hall Read-Out Front End on IHP SG13G2

This IP reads two cross-shaped Hall plates in the current mode and converts
the field into a differential voltage for a position-sensing chip. Plate A is
fed 36 uA by a cascode PMOS source and plate B returns it to a cascode NMOS
sink, while link switches pass the current from one plate to the other. The
junctions of the sense terminals reach a chopper-stabilised integrator, which
collects only the Hall currents on C_INT for 64 us. Spinning removes the
plates' own offset, chopping removes the amplifier offset that the plate
conductance turns into current, and a reset with offset storage keeps the
rest out of the result. The target is 8 mV/mT over a full scale of +-10 mT
at 3.0 to 3.6 V and -40 to 85 C. A phase sequencer in SystemVerilog runs the
68-cycle frame from a 1 MHz clock, and a test mode adds a mirror current
equal to 5 mT so that the whole path can be checked without a magnet.

## 1. Block Diagram

```
 vdd ── plate_bias: PMOS cascode 36 uA ──┐
                                         A plate ──┐  links, 18 uA each
 iref ─ bias mirrors          spin_matrix│           junctions ─ INP ─ chopper ─ ota ─ SF ─ 2nd stage ─ outp
                                         B plate ──┘             INN ─ chopper ─ ota ─ SF ─ 2nd stage ─ outn
 vss ── NMOS cascode 0.9 x 36 uA + common-mode trim       integ_cap: C_INT, reset with offset storage
                                  test_mirror ±2.7 nA ─ INP, INN          cmfb ── vcm_gen
 hall_seq (1.2 V) ── stdcell decode ── skew_shift / level_shift ── switch_drive ── switch gates
```

The cells are xschem schematics in xschem/ and the upper levels are SPICE
in spice/. The table below lists them.

| Cell | Kind | Content |
|---|---|---|
| hall_afe | SPICE | top level, ports as in the architecture plus `hold` |
| spin_matrix | SPICE | bias, link and junction switches of the twin plates, and dummy junctions on the B side |
| spin_ctrl | SPICE | phase decode, bias latches, skewed shifters and gate drivers |
| amp | SPICE | input chopper, ota, folded chopper, cmfb and integ_cap |
| plate_bias, tgate, ota, chopper, cmfb, integ_cap, test_mirror, level_shift, skew_shift, switch_drive, vcm_gen | xschem | leaf cells |
| hall_plate | Verilog-A | plate model with four sides and two diagonals, compiled by OpenVAF (the eight-resistor form is not built yet) |
| hall_seq | SystemVerilog | 68-cycle phase sequencer, run in the benches through d_cosim and Icarus |

## 2. Results

Each row of signoff/hall_afe.limits.toml is listed below with its limit,
its figures on the schematic and whether it is met. Two runs made them, both
of commit 45a7f72 on 2026-12-23, except where the table says otherwise.
"CI" is `.ci/run` on a clean clone, which
was started at 00:44 UTC and had not finished when the work stopped, so only
the benches that it had finished are read from it. "sim" is `signoff sim` of
one bench at one corner. A dash marks a corner not simulated. All figures
are schematic-level. Nothing is drawn yet, so the gain and phase-margin
rows, which the specification binds on extracted transistors, are met on the
schematic only.

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_85c | Status | Run |
|---|---|---|---|---|---|---|
| gain | >= 90 dB | 118.0 | 121.1 | 113.8 | met on the schematic | CI |
| pm_diff | >= 55 deg | 151.8 | 134.6 | 161.1 | met on the schematic | CI |
| pm_cm_amp | >= 45 deg | 61.3 | 67.2 | 54.1 | met on the schematic | CI |
| pm_cm_bias | >= 45 deg | 92.5 | 92.2 | 92.7 | met on the schematic | CI |
| startup | <= 50 us | 19.2 | 18.2 | 20.2 | met | CI |
| slope_typical | 7.6 to 8.4 mV/mT, tt | 8.17 | | | met | CI |
| slope | 6.5 to 10.5 mV/mT | 8.17 | 7.90 | 8.59 | met | CI at tt and ff; sim at ss, after 100 nF of decoupling was added to the bench supplies, since the CI run stopped there with "timestep too small" |
| offset | +-200 uT | -22573 | - | -51427 | pending | CI |
| offset_mismatch | +-200 uT, 10 samples | samples 1 to 3 saturate (slope near 0), sample 4 -212475 | - | | pending | CI, samples 1 to 4 of 10 |
| ripple | <= 100 uT | 23.8 | - | - | met where run | sim ripple |
| test_mode | +-10 % | +13.3 | - | +12.8 | pending | sim testmode |
| power | <= 300 uW, tt | - | | | not yet run on 45a7f72 (229.8 uW on an earlier state) | - |
| noise (stretch) | reported, uT rms | 2163 | 1803 | 2445 | estimate from .noise | sim noise |
| offset_clean (project, stretch) | +-160 uT | - | - | - | not yet run on 45a7f72 (-21.0 mT on an earlier state) | - |
| model_agree, nonlinearity | +-3 %, <= 0.2 %FS | - | - | - | pending, not built | - |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | 0, 0, >= 0 ns, >= 0 ns, 0 | - | | | pending, not built | - |

The loop bench also gives the loop plateau, 1.11 at tt, 1.30 at ss and 0.98
at ff against the plan's 3, and pm_reset_deg, 74.9, 75.4 and 74.6 degrees.

## 3. Use

The project needs the machine's `signoff` command, the project's sign-off
tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in
[signoff/pending](signoff/pending), which CI prints.

Two commands set up and run everything on a fresh machine of the chip kind
(ngspice, xschem, OpenVAF, Icarus, Yosys and the kit under `PDK_ROOT`):

| Command | What it does |
|---|---|
| `make sim` | builds the netlists, the plate model and the sequencer, and runs one conversion at tt_3v3_27c (the slope bench), printing the result |
| `make test` | builds everything, runs the project's own tests, then `signoff run signoff/hall_afe.toml` whole, and prints signoff/pending |
| `make records` | runs the records kept outside CI (offset_clean at every corner, from records/hall_afe_records.toml) and writes them into doc/records/ |

`.ci/run` installs what it needs and calls `make test`.

The machine's own tools are used where they lie: ngspice 45, xschem, OpenVAF,
Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. `.ci/run` checks that
each is present and fails if one is missing.

## 4. Verification

Every bench is a plain ngspice deck in bench/, run by `signoff` at the three
corners of signoff/hall_afe.limits.toml. The frame benches run the whole front
end on transistors with both plates, the co-simulated sequencer and its
stdcell drivers. Their supplies ramp up from zero, vdd_core in 2 us and vdd
in 10 us, rst_n is released at 30 us and the first frame starts at 32.5 us,
because the operating point of the whole circuit at full supply does not
converge. Results are read at the fall of `valid`, in the hold cycle that
follows the window. The frame benches set a pivot threshold of 1e-18, without
which a frame at ss_3v0_m40c costs three times as much, and keep the time
step limit at 20 ns. The noise figure is an
estimate from .noise with the switches held in spin phase 1 and chopper
state A, because ngspice has no periodic noise analysis.

The table below gives the CPU time of each bench at tt_3v3_27c, measured with
`signoff sim` while up to eight runs shared the machine's eight cores, so a
run alone is faster.

| Bench | Frames | CPU at tt |
|---|---|---|
| amp_ac | none (AC) | 3 s |
| loop | none (AC) | 19 s |
| noise | none (.noise) | 6 s |
| startup | 80 us from the supply ramp | 213 s |
| power | start-up and 1 | 229 s |
| slope | start-up and 2 | 545 s |
| offset, offset_clean | start-up and 3 | 688 s (offset_clean) |
| testmode | start-up and 4 | 1004 s |
| ripple | start-up and 5 | 1245 s |

The project's own tests (`tclsh tests/run_tests.tcl`) cover the two post
scripts in tools/, which fit the ripple shift and pick the worst offset, with
known answers, both orders and missing or garbled logs, and check the plate
model against the hand calculation (S_I, port conductance and the full-scale
offset resistor of 17.56 ohm).

## 5. Records

doc/design_review.rst keeps the findings of the plan reviews with the test or
run that covers each, and the runs that the review asked for.
doc/design_notes.md keeps each design failure met so far with its cause and
fix. What is not met or not built yet stands in signoff/pending.
