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
 hall_seq (1.2 V) ── stdcell glue ── level_shift ── switch gates
```

## 2. Results

RESULTS_TABLE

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

`.ci/run` installs what it needs and calls `make test`.
