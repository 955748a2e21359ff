# Hall Read-Out Front End on IHP SG13G2

This IP reads two cross-shaped Hall plates in the current mode and converts
the field into a differential voltage for a position-sensing chip. Plate A is
fed 36 uA by a cascode PMOS source and plate B returns it to a cascode NMOS
sink, while link switches pass the current from one plate to the other. The
junctions of the sense terminals reach a chopper-stabilised integrator, which
collects only the Hall currents on C_INT for 64 us. Spinning removes the
plates' own offset, chopping removes the amplifier offset that the plate
conductance turns into current, and a reset with offset storage keeps the
rest out of the result. Each frame opens with a hold cycle, in which the
junctions open, clamps hold the sense pairs at vcm and the result is read
from a flat output. The amplifier's whole first stage, a folded cascode
with regulated cascodes, sits between the input chopper and an output
chopper ahead of the source followers, so only the second stage's offset
divided by the first stage's gain of about 110 dB is left unchopped. The target is 8 mV/mT over a full scale of +-10 mT
at 3.0 to 3.6 V and -40 to 85 C. A phase sequencer in SystemVerilog runs the
68-cycle frame from a 1 MHz clock, and a test mode adds a mirror current
equal to 5 mT so that the whole path can be checked without a magnet.

## 1. Block Diagram

```
 vdd ── plate_bias: PMOS cascode 36 uA ──┐
                                         A plate ──┐  links, 18 uA each
 iref ─ bias mirrors          spin_matrix│           junctions ─ INP ─ chopper ─ 1st stage ─ chopper ─ SF ─ 2nd stage ─ outp
                                         B plate ──┘             INN ─ chopper ─ 1st stage ─ chopper ─ SF ─ 2nd stage ─ outn
 vss ── NMOS cascode 0.9 x 36 uA + common-mode trim (held in hold and reset)   integ_cap: C_INT, reset with offset storage
                 test_mirror ±2.7 nA ─ test switches ─ B terminal of the pairs on INP, INN    cmfb ── vcm_gen (buffered)
                 clamp_gate ─ each pair to vcm in the hold cycle, driven by clamp_drive
 hall_seq (1.2 V) ── bias_latch / junc_latch / skew_shift ── pair_drive ── switch gates,  level_shift ── chopper, test
```

The cells are xschem schematics in xschem/ and the upper levels are SPICE
in spice/. The table below lists them.

| Cell | Kind | Content |
|---|---|---|
| hall_afe | SPICE | top level, ports as in the architecture |
| spin_matrix | SPICE | bias, link and junction switches of the twin plates, the test switches on the B terminals, and a clamp from each pair to vcm |
| spin_ctrl | SPICE | bias and junction latches (1.2 V phases to vdd), hold decode, clamp drivers, reset and trim shifters, gate drivers and level shifters |
| amp | SPICE | input chopper, ota, output chopper at the first stage's outputs ahead of the followers, cmfb and integ_cap |
| plate_bias, tgate, ota, chopper, cmfb, integ_cap, test_mirror, level_shift, skew_shift, bias_latch, junc_latch, pair_drive, vcm_gen, clamp_gate, clamp_drive | xschem | leaf cells, each a wired schematic |
| hall_plate | Verilog-A | eight-resistor plate model (four sides R_S, four arms R_D to a center node, the offset resistor in one side) with its N-well junction capacitance, compiled by OpenVAF |
| hall_seq | SystemVerilog | 68-cycle phase sequencer, run in the benches through d_cosim and Icarus |

## 2. Results

Each row of signoff/hall_afe.limits.toml, and each row of the project's own
in signoff/hall_afe.toml, is listed below with its limit, its figure at each
corner and whether it is met. The figures come from one run, "CI", which is
`.ci/run` on a clean clone of commit 312b7b2 on 2026-12-24, unless the Run
column names another. That run ended SIGNOFF OPEN, and the run of 76feed1
(with an empty HOME) gave the same figures in every row. The CI runs of
3bd45f6 and 91d74cf gave the same figures in every row but amp_window,
amp_window_slot and amp_residual, whose bench took its fixture from
bench/common/phase1.inc in 76feed1. All figures are from the
schematic. Nothing is drawn yet, so the gain and phase-margin rows, which
the specification binds on extracted transistors, are met on the schematic
only.

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_85c | Status | Run |
|---|---|---|---|---|---|---|
| gain | >= 90 dB | 149.6 | 150.0 | 149.0 | met on the schematic | CI |
| gain_swing (project) | >= 100 dB, outputs 0.6 V from vcm | 149.6 | 150.0 | 149.0 | met | CI |
| cm_out (project) | +-10 mV from vcm | -3.3 | +4.2 | -8.0 | met | CI |
| pm_diff | >= 55 deg | 115.4 | 113.4 | 117.9 | met on the schematic | CI |
| pm_cm_amp | >= 45 deg | 60.0 | 68.2 | 51.4 | met on the schematic | CI |
| pm_cm_bias | >= 45 deg | 92.8 | 92.4 | 93.1 | met on the schematic | CI |
| pm_hold (project) | >= 55 deg | 25.9 | 15.4 | 22.8 | pending | CI |
| pm_cm_amp_reset (project) | >= 45 deg | 37.6 | 67.1 | 35.2 | pending | CI |
| pm_cm_bias_reset (project) | >= 45 deg | 0 (no loop) | 0 | 0 | pending | CI |
| startup | <= 50 us | 15.2 | 20.2 | 11.2 | met | CI |
| slope_typical | 7.6 to 8.4 mV/mT, tt | 7.97 | | | met | CI |
| slope | 6.5 to 10.5 mV/mT | 7.97 | 7.56 | 8.52 | met | CI |
| offset | +-200 uT | -16.6 | -25.1 | -25.8 | met | CI |
| offset_mismatch | +-200 uT, 10 samples | -554.7 to +629.7; 3 of 10 within | -1250.7 to +591.2; 3 of 10 within | | pending | CI |
| amp_residual (project) | +-0.03 uV, 10 samples | -0.0060 to +0.0113 | -0.0086 to +0.0165 | | met | CI |
| amp_chopped (project, stretch) | reported, uV, 10 samples; plan 1 mV sigma | -971 to +2971, sd 1183 | -903 to +2933, sd 1175 | | reported; above the plan (chopped_offset in signoff/pending) | CI |
| amp_window, amp_window_slot (project, stretch) | reported, uT | +0.005, -0.137 | +0.007, -0.129 | -0.342, -0.440 | reported | CI |
| ripple | <= 100 uT | 38.2 | 23.4 | 60.2 | met | CI |
| test_mode | +-10 % | +1.87 | +1.54 | +2.38 | met | CI |
| power | <= 300 uW, tt | 288.6 | | | met | CI |
| noise (stretch) | reported, uT rms | 1279 | 1064 | 1457 | estimate from .noise | CI |
| offset_clean (project, stretch) | +-160 uT | -19.1 | -27.6 | -26.7 | met, outside CI | `make records` of 3bd45f6 (doc/records/offset_clean.txt) |
| model_agree, nonlinearity | +-3 %, <= 0.2 %FS | - | - | - | pending, not built | - |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | 0, 0, >= 0 ns, >= 0 ns, 0 | - | | | pending, not built | - |

Each offset figure is the larger of the two spin directions, with its sign:
forward and reverse read -8.8 and -16.6 uT at tt, -25.1 and +2.1 uT at ss
and +2.4 and -25.8 uT at ff. signoff/pending gives each mismatch sample.
With the whole first stage chopped every mismatch sample now converts (the
first build saturated in most of them), and the amplifier's own unchopped
residual stays within 16.5 nV, about 9 uT. What limits offset_mismatch
arises only in the clocked frame, with the plates on INP and INN at every
chopper and spin edge, and is listed in signoff/pending. The loop bench also
gives the loop plateau, 2.03 at tt, 2.40 at ss and 1.79 at ff against at
least 1.5, and pm_reset_deg, 81.2, 86.6 and 77.0 degrees. amp_offset holds
the amplifier with the plates in spin phase 1, so with mismatch its windows
also carry the unspun offset of the plates' switches; the difference of the
two windows is the chopper edges' share.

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
| `make edge` | prints the charge of one forward and one reverse spin edge at INP and INN at tt, with the clamps and with the switch control of the landing before them, into doc/records/edge_charge.txt |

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
converge. Results are read at the fall of `valid`, in the middle of the hold
cycle, where the output is flat; a source in frame.inc keeps the time step at
10 ns or less over the 300 ns before each read. The sequencer's clock has 1 ns edges into 1 pF, so that
every clock edge reaches it on time. The frame benches set a pivot threshold of 1e-18, without
which a frame at ss_3v0_m40c costs three times as much, and 1 pS from every
node to ground (`rshunt`). They integrate the supply ramp with gear and
switch to the trapezoidal rule at 20 us, with a 100 ns step limit: in 62
copies of the first 14 us of the offset deck at ss_3v0_m40c (nominal, dR = 0
and 60 mismatch seeds) the trapezoidal rule stopped with "timestep too
small" in the ramp twice and gear never (50 ns steps), and 62 runs of the
switched scheme to 44 us, through the first reset and into the window, all
ran with 50 and with 100 ns steps. The noise figure is an
estimate from .noise with the switches held in spin phase 1 and chopper
state A, because ngspice has no periodic noise analysis.

The table below gives the wall time of each bench at tt_3v3_27c in the CI
run of 3bd45f6, where up to eight runs shared the machine's eight cores, so
each figure is an upper bound of its CPU time. A mismatch sample of amp_offset
takes 22 to 36 s at tt and 36 to 54 s at ss, one of offset 366 to 416 s.

| Bench | Frames | Wall time at tt |
|---|---|---|
| amp_ac | none (AC, five operating points) | 26 s |
| loop | none (AC) | 41 s |
| noise | none (.noise) | 7 s |
| amp_offset | none (amplifier alone, three windows) | 24 s |
| startup | 80 us from the supply ramp | 114 s |
| power | start-up and 1 | 144 s |
| slope | start-up and 2 | 257 s |
| offset | start-up and 3 | 390 s |
| testmode | start-up and 4 | 549 s |
| ripple | start-up and 5 | 649 s |

The slope deck alone took 230 s of CPU at tt (signoff sim of 6a02eca), so a
frame costs about 108 s against the plan's 90 s (frame_cpu in
signoff/pending). The whole CI run took 32.2 minutes on a clean clone of
3bd45f6, 34.3 minutes on one of 91d74cf, 25.6 minutes on one of 76feed1
(1933, 2057 and 1535 s for `make test`, with an empty HOME and CI=true) and
27.3 minutes on one of 312b7b2 with the clone (1637 s for `make test`); the
cause of the spread was not traced. The 20
mismatch runs of the offset bench, 3 frames each, and the ripple and
testmode benches cost most of it. offset_clean runs outside CI, by `make
records`.

amp_offset runs the amplifier alone, loaded by the plates held in spin
phase 1 (dR = 0, zero field) and by C_INT, with the supplies ramped in a
transient. It holds each chopper state in reset (each output on its input)
and reads the sense port, with reltol 1e-5, vntol 1 nV and abstol 10 fA,
which a run ten times tighter matched within 0.05 nV. It then clocks the
chopper in the frame's order for three windows: at 0 mT, at 0 mT with the
junctions open for 30 ns around each chopper edge, and at +10 mT for the
slope.

The project's own tests (`tclsh tests/run_tests.tcl`) cover the post script
in tools/, which fits the ripple shift, with known answers, both orders and
missing or garbled logs, and check the plate model against the hand
calculation (S_I, port conductance, the full-scale offset resistor of
11.48 ohm, and the offset of each spin phase against the cross-plate paper's
expression).

## 5. Records

doc/design_review.rst keeps the findings of the plan reviews with the test or
run that covers each, the runs that the review asked for, and the runs at
the crossings of the specification's ranges (section 8, with every printed
line in doc/records/crossings.txt).
doc/design_notes.md keeps each design failure met so far with its cause and
fix, and doc/records/ the output of `make records`, failures too. What is not
met or not built yet stands in signoff/pending.
