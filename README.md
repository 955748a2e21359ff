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
| hall_afe | SPICE | top level, ports in the table below |
| spin_matrix | SPICE | bias, link and junction switches of the twin plates, the test switches on the B terminals, and a clamp from each pair to vcm |
| spin_ctrl | SPICE | bias and junction latches (1.2 V phases to vdd), hold decode, clamp drivers, reset and trim shifters, gate drivers and level shifters |
| amp | SPICE | input chopper, ota, output chopper at the first stage's outputs ahead of the followers, cmfb and integ_cap |
| plate_bias, tgate, ota, chopper, cmfb, integ_cap, test_mirror, level_shift, skew_shift, bias_latch, junc_latch, pair_drive, vcm_gen, clamp_gate, clamp_drive | xschem | leaf cells, each a wired schematic |
| hall_plate | Verilog-A | eight-resistor plate model (four sides R_S, four arms R_D to a center node, the offset resistor in one side) with its N-well junction capacitance, compiled by OpenVAF |
| hall_seq | SystemVerilog | 68-cycle phase sequencer, run in the benches through d_cosim and Icarus |

The ports of hall_afe are listed below, and the results of section 2 hold
with the reference current and the output load that the table gives.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V analog supply and ground |
| vdd_core | supply | 1.2 V supply of the control inputs and their logic |
| iref | input | reference, 4 uA drawn out of the pin |
| pa1 to pa4, pb1 to pb4 | inout | terminals of plates A and B in ring order (the plates sit outside hall_afe) |
| outp, outn | output | integrator outputs, each loaded with 1 pF to ground. With no load the hold cycle rings at ss_3v0_m40c, and with 2 pF the common-mode loop's phase margin falls below 45 degrees at ff_3v6_85c |
| rst | input | reset with offset storage |
| hold | input | hold cycle while rst is low, and the plate-bias trim held while rst is high |
| ph1 to ph4 | input | spin phase, one-hot |
| chop | input | chopper state, low for state A |
| test_sel, test_pol | input | test current on, and its sign (high: that of a positive field). The sequencer alternates test_pol between test frames, starting low |

## 2. Results

Each row of signoff/hall_afe.limits.toml, and each row of the project's own
in signoff/hall_afe.toml, is listed below with its limit, its figure at each
corner and whether it is met. The figures come from one run, "CI", which is
`.ci/run` on a clean clone of commit 6e83d32 on 2026-12-24 with an empty
HOME, unless the Run column names another. That run ended SIGNOFF OPEN. All
figures are from the schematic. Nothing is drawn yet, so the gain and
phase-margin rows, which the specification binds on extracted transistors,
are met on the schematic only.

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_85c | Status | Run |
|---|---|---|---|---|---|---|
| gain | >= 90 dB | 149.6 | 150.0 | 149.0 | met on the schematic | CI |
| gain_swing (project) | >= 100 dB, outputs 0.6 V from vcm | 149.6 | 150.0 | 149.0 | met | CI |
| cm_out (project) | +-10 mV from vcm | -3.2 | +7.9 | -8.0 | met | CI |
| pm_diff | >= 55 deg | 115.4 | 113.4 | 117.8 | met on the schematic | CI |
| pm_cm_amp | >= 45 deg | 58.6 | 66.9 | 49.8 | met on the schematic | CI |
| pm_cm_bias | >= 45 deg | 90.6 | 90.1 | 91.0 | met on the schematic | CI |
| pm_hold (project) | >= 55 deg | 25.9 | 15.5 | 22.8 | pending | CI |
| pm_cm_amp_reset (project) | >= 45 deg | 81.5 | 78.8 | 79.4 | met | CI |
| startup | <= 50 us | 11.2 | 16.2 | 11.2 | met | CI |
| slope_typical | 7.6 to 8.4 mV/mT, tt | 8.12 | | | met | CI |
| slope | 6.5 to 10.5 mV/mT | 8.12 | 7.71 | 8.67 | met | CI |
| offset | +-200 uT | +94.7 | +39.8 | +73.9 | met | CI |
| offset_mismatch | +-200 uT, 10 samples | -240.6 to +1099.3; 4 of 10 within | -421.3 to +1063.5; 5 of 10 within | | pending | CI |
| read_ramp (project) | +-0.01 uT/ns, in the hold cycle | -0.0000006 | +0.0000013 | -0.0000012 | met | CI |
| read_ramp_mismatch (project) | +-0.01 uT/ns, 10 samples | -0.00013 to +0.00060 | -0.0010 to +0.0012 | | met | CI |
| trim_step (project) | +-5 mV across one reset | -2.8 | +6.0 | -6.5 | pending | CI |
| vcm_settle (project) | +-1 mV at reset release | +0.019 | +0.009 | +0.041 | met | CI |
| overrange_clip (project) | <= 0.1, rise at the end of a +500 mT window over its start | 0.0079 | 0.00037 | 0.021 | met (clipped) | CI |
| overrange_offset (project) | +-200 uT, the frame after +500 mT | +95.4 | +60.4 | +74.2 | met | CI |
| mirror_ratio (project) | +-3 % against 1/370 | +2.14 | +1.46 | +2.62 | met | CI |
| amp_residual (project) | +-0.03 uV, 10 samples | -0.0120 to +0.0154 | -0.0145 to +0.0198 | | met | CI |
| amp_chopped (project, stretch) | reported, uV, 10 samples; plan 1 mV sigma | -1851 to +1435, sd 1391 | -1739 to +1323, sd 1324 | | reported; above the plan (chopped_offset in signoff/pending) | CI |
| amp_window, amp_window_slot (project, stretch) | reported, uT | +0.008, -0.137 | +0.005, -0.052 | -0.332, -0.448 | reported | CI |
| ripple | <= 100 uT | 66.1 | 54.3 | 89.6 | met | CI |
| test_mode | +-10 % | -0.08 | -0.57 | +0.47 | met | CI |
| power | <= 300 uW, tt | 290.3 | | | met | CI |
| noise (stretch) | reported, uT rms | 1281 | 1067 | 1458 | estimate from .noise | CI |
| offset_clean (project, stretch) | +-160 uT | -19.1 | -27.6 | -26.7 | met, outside CI, on the frame before the hold cycle | `make records` of 3bd45f6 (doc/records/offset_clean.txt) |
| model_agree, nonlinearity | +-3 %, <= 0.2 %FS | - | - | - | pending, not built | - |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | 0, 0, >= 0 ns, >= 0 ns, 0 | - | | | pending, not built | - |

The offsets are read in the middle of the hold cycle, where the output is
flat, with the plates spinning forward in chopper state A; signoff/pending
gives each mismatch sample. The test_mode figure is half the difference of
two consecutive test frames over the slope, against 5 mT. The loop bench
also gives the loop plateau, 2.03 at tt, 2.39 at ss and 1.79 at ff against
at least 1.5, and pm_reset_deg, 84.9, 89.3 and 81.3 degrees. The crossings of the
specification's ranges were run outside CI (doc/design_review.rst, section
8). The amplifier's chopped offset is a new draw of the mismatch samples,
since the buffered vcm and the reset switches added devices to the
netlists. amp_offset holds the amplifier with the plates in spin phase 1, so
with mismatch its windows also carry the unspun offset of the plates'
switches; the difference of the two windows is the chopper edges' share.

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

The table below gives the user CPU time of each bench at tt_3v3_27c from
single `signoff sim` runs on the work tree before 22d1617 (the frame with the
hold cycle and clamps, before the vcm buffer), with up to eight other runs
on the machine's eight cores, so each figure is an upper bound.

| Bench | Frames | CPU at tt |
|---|---|---|
| mirror | none (DC) | 1 s |
| noise | none (.noise) | 8 s |
| loop | none (AC) | 48 s |
| amp_ac | none (AC, five operating points) | 107 s |
| startup | 80 us from the supply ramp | 217 s |
| slope | start-up and 2 | 414 s |
| offset | start-up and 2 | 444 s |
| overrange | start-up and 3 | 609 s |
| testmode | start-up and 4 | 803 s |
| ripple | start-up and 5 | 978 s |

A frame costs about 190 s of CPU at tt against the plan's 90 s (frame_cpu in
signoff/pending): most of the time points fall in the 10 ns after each spin
edge, and the clamps with their drivers add about 17 %. The whole CI run of
6e83d32 took 60.6 minutes for `make test` (3633 s, clean clone, empty HOME,
CI=true), above the project's 45-minute target; the earlier landings took
25.6 to 34.3 minutes. The 20 mismatch runs of the offset bench came first
and the ripple, testmode and overrange benches, about 20 minutes each at ss,
only after them. offset_clean and the edge charge run outside CI, by `make
records` and `make edge`.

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
