# Hall Front End: Design Notes

Each failure met while designing the front end is kept here with its cause and its fix, newest last within each section.

## 1. Build and Verification

| Failure | Cause | Fix |
|---|---|---|
| The post-script tests for a garbled and a missing figure passed although their logs were not in the repository. | `*.log` in .gitignore also dropped tests/cases/*.log, and a log that does not exist makes the script fail for the wrong reason. | tests/cases/*.log is excepted in .gitignore, and the tests first check that every case file is present. |
| plate_bias netlisted with every device "IS MISSING" and the build went on. | The environment sets `PDK` to another kit, which the Makefile's `?=` accepted, so xschem read the wrong rc file. The guard only looked for the `.subckt` line. | The Makefile sets `PDK := ihp-sg13g2` and fails on any "IS MISSING" in a netlist. |
| Every frame bench stopped with "no such vector" after the whole run. | `meas ... find v(outp,outn)` is not accepted by ngspice's measure. | The benches form `vout = v(outp) - v(outn)` after `run` and measure that. |
| The first noise estimate read 12 mT rms per conversion. | With the chopper held in one state, .noise integrates the amplifier's flicker noise from 10 Hz, which the chopper moves to 62.5 kHz and above in operation. | noise_ut_rms takes the input density at 62.5 kHz as white over 1/(2T). The plain integral stays printed beside it as noise_unchopped_ut_rms. |
| The startup bench read 79 us, the end of its run. | Spin and chopper edges move the plate current and the common modes for a few ns at every edge, so a last-crossing measure always found one near the end. | The bench samples once a clock cycle, 0.2 us after the falling edge, and reports the first sample after the last one out of tolerance (20.2 us at tt). |

## 2. Operating Point and Simulation Time

| Failure | Cause | Fix |
|---|---|---|
| The operating point of the whole front end did not converge at full supply (gmin and source stepping and the transient operating point all failed, ending in NaN or "timestep too small"). | Not found. The sequencer's bridges start at 0, which leaves the integrator without a DC path, and many high-impedance nodes (subthreshold test mirror, cascodes) make the Jacobian nearly singular. | The bridges hold rst and ph1 at their reset values until the first clock edge. The frame benches ramp the supplies from zero through 1 mohm, keep the field at zero during the ramp, and release rst_n after 30 us. The static benches (loop, noise) take their operating point from a 50 us transient (`optran`) and drive the switch gates from the bench. |
| With the operating point forced by `rshunt=1e9` (1 Gohm from every node to ground), the test mode read 2.93 mT for 5 mT (testmode at tt, -41.4 %). | rshunt draws about 1.6 nA from every node, as much as the 2.7 nA test mirror carries, and the frames no longer needed it once the supplies ramp from zero. | rshunt was removed from every bench. |
| One 68 us frame of the switch control alone took 763 s of CPU at tt, against 90 s for a whole frame. | Eight delay cells a phase (32 sg13g2_dlygate4sd3_1) and a gate tree for each enable, 588 transistors switching in long cascades at every spin edge. | Make-before-break and break-before-make come from one skewed level shifter per enable (skew_shift), with the links sharing the bias shifters (190 transistors). ngspice's trtol, which any XSPICE device cuts to 1, is set back to 7. |
| Chopper state times moved by up to 1 ns from frame to frame. | The sequencer's `timescale 1ns / 1ns` quantised the co-simulated output edges. | `timescale 1ns / 1ps`. |
| The slope bench at ss_3v0_m40c stopped with "timestep too small" at node vdd in its first frame (CI run of 45a7f72), after the same bench ran at tt and ff. | The supplies reach the circuit through 1 mohm with no capacitance, so every switching current lands on a stiff node. | The bench supplies carry 100 nF of decoupling. The slope bench then runs at ss_3v0_m40c and reads 7.90 mV/mT (sim). |

## 3. Circuit

| Failure | Cause | Fix |
|---|---|---|
| The amplifier latched in reset with its outputs at 3.18 V. | The outputs pulled the inputs up through the reset switches and the input pair cut off, so the CMFB could not recover. | The first-stage loads can source more than the fold sinks take at full CMFB error, so the loop recovers. |
| test_mirror pushed its current into INN for test_pol low. | The steering gates were crossed. | The gates of the steering pairs were swapped. |
| vcm took 6.1 us (tt) and 10.6 us (ss) to settle. | The filter capacitors were too large for the divider. | 20 um by 20 um cmim capacitors settle in 2.4 us (tt) and 4.1 us (ss). |
| The first conversions read -6.2 mV/mT with an offset of 20 mT, and every spin edge stepped the output by up to 4.4 mV (slope and testmode at tt). | The Hall current of a positive field leaves INP, which was wired to the amplifier's non-inverting side. The steps come from the pair nodes, which swing by about 0.1 V between the bias and the sense potential at every spin edge. Only the A terminals carry junction switches, so the A and B capacitances differ and the difference times the swing lands on INP or INN. | INP goes to the amplifier's inverting input. Two junction switches held off (dummies) load each B terminal, so the A and B capacitances match. The offset did not move (-19.7 mT forward, +19.8 mT in reverse, offset_clean at tt), see the last rows. |
| Junction switches made small (2 um and 3.15 um) to cut their charge dropped the slope to 4.3 mV/mT, and the offset stayed at 15.5 mT with its sign following the spin direction (slope and offset_clean at tt). | The Hall current has the plate's own port resistance (3.43 kohm differential) in parallel, so about 1.4 kohm of switch resistance on each side divides it away. | The junction switches are the 200 ohm tgate again, and the dummies address the charge. |
| The slope from the loop figures falls short of 8 mV/mT at C_INT = 6.5 pF. | The amplifier reaches an effective unity-gain frequency near 22 MHz, not 43 MHz, so its input resistance 1/(omega_u C_INT) divides the Hall current with the plate's port resistance. | C_INT is trimmed to 16 units a side (4.0 pF). The plateau then falls near 1, see signoff/pending. |
| At every spin edge the plate current fell to 0.4 uA and rose to 50 uA, and the source and sink nodes moved by 0.1 V (a 46 us run at tt with 2 ns steps, plate terminal currents read at the edges). | Bias and link of a pair made before they broke, as the plan asked, so for a few ns a pair had its bias switches and its link on together, which shorts the source to the sink past both plates. | Every switch now breaks before it makes. The source keeps its path because pair k+1 stays biased across the edge from phase k to k+1. |
| With every switch breaking before it makes, the source rose to 2.9 V and the sink fell to 0.51 V at the spin edges. | The OR of two one-hot phases glitches low where one phase hands over to the next, and the fast-opening bias switch of the pair that stays biased followed the glitch. | Each pair's bias is held by a NOR latch of stdcells, set in its two phases and reset in the other two. The source then stays between 1.74 and 1.88 V and the sink between 1.43 and 1.61 V across the edges, and the plate A current between 25 and 69 uA (same run). |
| The offset stays near 20 mT with its sign following the spin direction (slope and offset_clean at tt, and the 46 us run). Each of three spin edges out of four steps the output by about 3.4 mV, and the sense nodes jump by 14 mV differential and 21 mV common mode at the instant the old switches open. | Open. The pair that has just left the bias joins INN (INP in reverse), and its link and its junction switch close with the same delay, so the pair's A terminal can dump its charge into the sense node before the link has equalised it with the B terminal. The two gates of each tgate also switch at different times (one side of the skewed shifter is fast, the other slow), so the overlap charge of the 20 um and 31.5 um devices does not cancel. | Not fixed yet. The junction must close well after the link of the same pair, and each tgate's two gates must switch together. Both change spin_ctrl and its cells. |
