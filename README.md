# Hall Read-Out Front End on IHP SG13G2

This IP reads two cross-shaped Hall plates in the current mode and converts
the field into a differential voltage for a position-sensing chip. Plate A is
fed 36 uA by a cascode PMOS source and plate B returns it to a cascode NMOS
sink, while link switches pass the current from one plate to the other. The
junctions of the sense terminals reach a chopper-stabilised integrator, which
collects only the Hall currents on C_INT for 64 us. Spinning removes the
plates' own offset, chopping removes the amplifier offset that the plate
conductance turns into current, and a reset with offset storage keeps the
rest out of the result. The amplifier's whole first stage, a folded cascode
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
 vss ── NMOS cascode 0.9 x 36 uA + common-mode trim       integ_cap: C_INT, reset with offset storage
                 test_mirror ±2.7 nA ─ test switches ─ B terminal of the pairs on INP, INN    cmfb ── vcm_gen
 hall_seq (1.2 V) ── bias_latch / junc_latch / skew_shift ── pair_drive ── switch gates,  level_shift ── chopper, test
```

The cells are xschem schematics in xschem/ and the upper levels are SPICE
in spice/. The table below lists them.

| Cell | Kind | Content |
|---|---|---|
| hall_afe | SPICE | top level, ports as in the architecture |
| spin_matrix | SPICE | bias, link and junction switches of the twin plates, and the test switches on the B terminals |
| spin_ctrl | SPICE | bias and junction latches (1.2 V phases to vdd), reset shifter, gate drivers and level shifters |
| amp | SPICE | input chopper, ota, output chopper at the first stage's outputs ahead of the followers, cmfb and integ_cap |
| plate_bias, tgate, ota, chopper, cmfb, integ_cap, test_mirror, level_shift, skew_shift, bias_latch, junc_latch, pair_drive, vcm_gen | xschem | leaf cells |
| hall_plate | Verilog-A | plate model with four sides and two diagonals, compiled by OpenVAF (the eight-resistor form is not built yet) |
| hall_seq | SystemVerilog | 68-cycle phase sequencer, run in the benches through d_cosim and Icarus |

## 2. Results

Each row of signoff/hall_afe.limits.toml, and each row of the project's own
in signoff/hall_afe.toml, is listed below with its limit, its figure at each
corner and whether it is met. The figures come from one run, "CI", which is
`.ci/run` on a clean clone of commit 9bc6e49 on 2026-12-24 (with an empty
HOME), unless the Run column names another; the CI run of fbbf90f gave the
same figures. All figures are from the
schematic. Nothing is drawn yet, so the gain and phase-margin rows, which the
specification binds on extracted transistors, are met on the schematic only.

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_85c | Status | Run |
|---|---|---|---|---|---|---|
| gain | >= 90 dB | 118.0 | 121.1 | 113.8 | met on the schematic | CI |
| pm_diff | >= 55 deg | 151.7 | 134.5 | 0 (no unity crossing) | pending | CI |
| pm_cm_amp | >= 45 deg | 60.9 | 66.9 | 53.7 | met on the schematic | CI |
| pm_cm_bias | >= 45 deg | 92.5 | 92.2 | 92.8 | met on the schematic | CI |
| pm_cm_amp_reset (project) | >= 45 deg | 35.6 | 36.1 | 36.3 | pending | CI |
| pm_cm_bias_reset (project) | >= 45 deg | 0 (no loop) | 0 | 0 | pending | CI |
| startup | <= 50 us | 19.2 | 17.2 | 20.2 | met | CI |
| slope_typical | 7.6 to 8.4 mV/mT, tt | 8.21 | | | met | CI |
| slope | 6.5 to 10.5 mV/mT | 8.21 | 7.96 | 8.62 | met | CI |
| offset | +-200 uT | -45.9 | -21.4 | -77.1 | met | CI |
| offset_mismatch | +-200 uT, 10 samples | 1 and 10 read +143 and -55 mT; 4 saturate, 2 in part, 1 gives no slope (1e12 printed), 1 stops in a reset after saturating | 1 and 10 read +170 and -81 mT; 3 saturate (one run void: co-simulation time reversal), 2 in part, 3 stop in a reset after saturating | | pending | CI |
| ripple | <= 100 uT | 36.4 | 18.2 | 60.4 | met | CI |
| test_mode | +-10 % | +2.04 | +1.62 | +2.49 | met | CI |
| power | <= 300 uW, tt | 220.7 | | | met | CI |
| noise (stretch) | reported, uT rms | 2163 | 1803 | 2445 | estimate from .noise | CI |
| offset_clean (project, stretch) | +-160 uT | -46.9 | -23.6 | -77.1 | met, outside CI | `make records` of 2e9e63e (doc/records/offset_clean.txt): the circuit of CI, with a 50 ns step limit |
| model_agree, nonlinearity | +-3 %, <= 0.2 %FS | - | - | - | pending, not built | - |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | 0, 0, >= 0 ns, >= 0 ns, 0 | - | | | pending, not built | - |

Each offset figure is the larger of the two spin directions, with its sign:
forward and reverse read +18.8 and -45.9 uT at tt, -7.6 and -21.4 uT at ss
and +52.4 and -77.1 uT at ff. The spin reverses with the chopper state, so
the edge charge that follows the direction cancels over the window; before
that the offsets were -20.4 mT at tt and -38.4 mT at ff. Each mismatch
figure is the larger of the two directions of its sample, and signoff/pending
gives each sample. The loop bench also gives the loop plateau, 1.11 at tt,
1.30 at ss and 0.98 at ff against at least 1.5, and pm_reset_deg, 74.8, 75.3
and 74.5 degrees (CI). pm_diff is read only above 400 kHz, ten times the corner of the
loop bench's own DC path, and reads 0 at ff, where the loop gain stays below
one there.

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
converge. Results are read at the fall of `valid`, at the end of the window,
where `rst` rises. The frame benches set a pivot threshold of 1e-18, without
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

The table below gives the CPU time of each bench at tt_3v3_27c. The rows of
fbbf90f are copies of that CI run's slope deck run by ngspice on 2026-12-23,
alone or beside one other run; the older rows were measured with
`signoff sim` while other runs shared the machine's eight cores (the number
of runs in the Load column), on the commits named, whose circuits differ
from today's (eb2e0d9 and 43d20f8 keep the hold cycle, the dummy junctions
and a 50 ns step limit). The AC benches were measured on commit 548668c,
whose amplifier and plates they share. The other frame benches have not been
timed on today's circuit.

| Bench | Frames | CPU at tt | Commit | Load |
|---|---|---|---|---|
| amp_ac | none (AC) | 3 s | 548668c | up to 8 |
| loop | none (AC) | 19 s | 548668c | up to 8 |
| noise | none (.noise) | 6 s | 548668c | up to 8 |
| startup | 80 us from the supply ramp | 93 s | 43d20f8 | 5 |
| power | start-up and 1 | 98 s | 43d20f8 | 5 |
| slope | start-up and 2 | 197 s | fbbf90f | 1 |
| slope | start-up and 2 | 188 s | fbbf90f | 2 |
| slope | start-up and 2 | 185 s | c4a7a2e | 2, beside the run above |
| offset | start-up and 3 | 289 s | eb2e0d9 | 7 |
| testmode | start-up and 4 | 388 s | eb2e0d9 | 7 |
| ripple | start-up and 5 | 485 s | eb2e0d9 | 6 |

The start-up costs about 13 s, so a frame costs 88 to 92 s of CPU at tt on
today's circuit, against the plan's 90 s (frame_cpu in signoff/pending). The
circuit of c4a7a2e, whose frames measured 82 s in an earlier session, took
185 s beside the 188 s run, so about 2 % of the difference is the circuit
and the rest the machine on the day. The whole CI run took 21.5 minutes on
a clean clone of f1ce721 (1288 s for `make test`, `bash .ci/run` as given),
22.5 minutes on one of 9bc6e49 (1353 s) and 24.5 minutes on one of fbbf90f
(1468 s). f1ce721 changes against 9bc6e49 only the loop bench's crossing
search, where it is the same for every loop but the integrating one, and a
comment in the sequencer; its failed rows read as in the table, and its met
rows were not printed by that run. The 20 mismatch runs of the offset bench, 3 frames each,
cost most of it. offset_clean runs outside CI, by `make records`.

The project's own tests (`tclsh tests/run_tests.tcl`) cover the two post
scripts in tools/, which fit the ripple shift and pick the worst offset, with
known answers, both orders and missing or garbled logs, and check the plate
model against the hand calculation (S_I, port conductance and the full-scale
offset resistor of 17.56 ohm).

## 5. Records

doc/design_review.rst keeps the findings of the plan reviews with the test or
run that covers each, and the runs that the review asked for.
doc/design_notes.md keeps each design failure met so far with its cause and
fix, and doc/records/ the output of `make records`, failures too. What is not
met or not built yet stands in signoff/pending.
