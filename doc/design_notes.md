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
| The first `make edge` gave no figure: "vector forward is not available" in both decks. | The measure's control block compared the loop variable with a bare word (`if $edge eq forward`), which ngspice reads as a vector name. | The edge times are vectors named after the edge (`t_forward`, `t_reverse`), picked by `t_{$edge}`, with no comparison. |

## 2. Operating Point and Simulation Time

| Failure | Cause | Fix |
|---|---|---|
| The operating point of the whole front end did not converge at full supply (gmin and source stepping and the transient operating point all failed, ending in NaN or "timestep too small"). | Not found. The sequencer's bridges start at 0, which leaves the integrator without a DC path, and many high-impedance nodes (subthreshold test mirror, cascodes) make the Jacobian nearly singular. | The bridges hold rst and ph1 at their reset values until the first clock edge. The frame benches ramp the supplies from zero through 1 mohm, keep the field at zero during the ramp, and release rst_n after 30 us. The static benches (loop, noise) take their operating point from a 50 us transient (`optran`) and drive the switch gates from the bench. |
| With the operating point forced by `rshunt=1e9` (1 Gohm from every node to ground), the test mode read 2.93 mT for 5 mT (testmode at tt, -41.4 %). | rshunt draws about 1.6 nA from every node, as much as the 2.7 nA test mirror carries, and the frames no longer needed it once the supplies ramp from zero. | rshunt was removed from every bench. |
| One 68 us frame of the switch control alone took 763 s of CPU at tt, against 90 s for a whole frame. | Eight delay cells a phase (32 sg13g2_dlygate4sd3_1) and a gate tree for each enable, 588 transistors switching in long cascades at every spin edge. | Make-before-break and break-before-make come from one skewed level shifter per enable (skew_shift), with the links sharing the bias shifters (190 transistors). ngspice's trtol, which any XSPICE device cuts to 1, is set back to 7. |
| Chopper state times moved by up to 1 ns from frame to frame. | The sequencer's `timescale 1ns / 1ns` quantised the co-simulated output edges. | `timescale 1ns / 1ps`. |
| The slope bench at ss_3v0_m40c stopped with "timestep too small" at node vdd in its first frame (CI run of 45a7f72), after the same bench ran at tt and ff. | The supplies reach the circuit through 1 mohm with no capacitance, so every switching current lands on a stiff node. | The bench supplies carry 100 nF of decoupling. The slope bench then runs at ss_3v0_m40c and reads 7.90 mV/mT (sim). |
| A frame at ss_3v0_m40c cost 3.2 times the CPU of one at tt with the same number of time points (955 s against 298 s for the start-up and one frame, in copies of the slope deck run outside the sign-off tool). | At -40 C some diagonal entries of the circuit matrix fall below ngspice's pivot threshold of 1e-13. The sparse solver then reorders the matrix, the fill-in rose from 3,321 to 21,168 non-zeroes, and factorisation took 580 s of the 955. | The frame benches set `pivtol=1e-18`. The same deck then took 298 s at ss_3v0_m40c, and its first-frame output moved by 28 uV (3.5 uT). |
| With a time step limit above 20 ns the frame benches stopped with "timestep too small" at node vdd during the supply ramp (50, 100 and 200 ns tried, with 1 mohm, 1 ohm and 10 ohm supplies). | vdd and vdd_core ramped together, so the level shifters had no defined input and their latches resolved on their own as vdd passed about 1.7 V, faster than Newton could follow in a long step. | vdd_core reaches 1.2 V in 2 us, before vdd, in the frame benches and in the startup bench. The startup bench had kept both ramping together, and its run at ss_3v0_m40c then stopped the same way at 7.1 us with 20 ns steps (commit 548668c). |
| With the ramp mended and a 100 ns step limit, the ripple bench at tt stopped with "timestep too small" 6 ns after a spin edge in its third or fourth frame, in four of six variants of the supply network and pivot threshold (copies of the ripple deck run to 240 us). | The same failure as the next row, which the longer steps made more frequent. | The step limit stays at 20 ns. The 100 ns limit had saved about 6 % of a frame. |
| In the CI run of 0ed6962, 4 of 46 frame runs stopped with "timestep too small" 6 to 15 ns after a spin edge (ripple and offset at ss_3v0_m40c, offset samples 4 and 6 at tt), so the row ripple had no value at ss. | Not found in full. Every stop fell while the sequencer's bridge outputs ramped into the stdcell buffers, which the bridges drove as ideal sources. A failing deck stopped at the same instant with the default pivot threshold and with a 20 ns instead of a 1 ns co-simulation delay, so neither the pivot threshold nor the timing of the co-simulated edges is the cause. | Each bridge output reaches its buffer through 1 kohm and 5 fF, the output resistance and wire of a flop. Three of the failing decks, rerun with that change, ran to the end (offset at ss: -2.29 mT forward; offset sample 4 at tt: -212.7 mT, saturated as before; ripple at ss). In the CI run of 817ca14 no run stopped. |
| A frame costs about 190 s of CPU at tt against 90 s (slope bench at tt, 410 s for the start-up and two frames at commit 548668c with up to seven other runs on the machine). | A frame takes 24,000 time points at 3.7 Newton iterations each and 2.2 to 2.6 ms an iteration, 56 % of it in the PSP model. About 200 points fall at each of the 68 spin edges, where the control path switches in two groups about 1 ns wide, the opening switches and then, 3 ns later, the closing ones. The control path holds 286 of the 464 MOS devices. Looser tolerances (reltol 1e-3, or trtol 15) save 20 to 60 % of the time points but move the first frame's output by 4.6 to 25 mV, and the KLU solver needs 20 % more iterations than it saves. | The control path was rebuilt and the frame benches moved to the trapezoidal rule, as the next two rows give: about 82 s a frame at tt. |
| The first frame's output moved by 5.8 mV (0.7 mT) between reltol 1e-4 and 3e-5 (copies of the slope deck at tt). | The output carries about -185 mV of spin-edge charge, and that charge depends on switch timing at the picosecond level, which the tolerance sets. | Open. The offset figures carry about 3 % of numerical uncertainty on the edge charge until the charge itself is cut. reltol stays at 1e-4, since 3e-5 costs 1.7 times the CPU. |
| A frame still took about 200 time points at each spin edge, in 10 to 30 ps steps across 6 ns (copies of the slope deck at tt, time points read per nanosecond). | A dozen gate edges followed each other at every spin edge: the stdcell buffers, the OR and NOR decode of the bias latches, the NAND of the junctions, skewed shifters whose two outputs moved about 2 ns apart, drivers that switched the two halves of a tgate at different times, and ph1, which the bench's XSPICE OR gates delayed by their default 1 ns behind the other phases. | The bias and junction latches are set and reset by the phases themselves (bias_latch and junc_latch, 6 and 8 transistors, no stdcell decode), each drives one pair_drive that switches both halves of its tgates from one node, the links share the bias drivers, and the bench's gates have 1 ps delays. Every switch that opens now moves at one instant and every switch that closes 0.57 to 0.64 ns later at all three corners, in about 110 points an edge, and the front end has 378 transistors instead of 464. The slope bench at tt took 234 s for the start-up and two frames against 455 s (signoff sim of the work tree, 2026-12-23). |
| With gear integration a frame still cost about 110 s of CPU at tt. | Gear takes about 30 % more points than the trapezoidal rule at each spin edge, and a 50 ns step limit saved it nothing because it rejected more steps. | The frame benches use the trapezoidal rule with a 50 ns step limit: 170 s for the start-up (13 s) and two frames, about 79 s a frame, in a copy of the slope deck at tt. The slope reads 8.2067 mV/mT against gear's 8.2058 and the first frame's output is within 1.0 mV of gear's, while the trapezoidal rule with 20 and 50 ns limits agree within 0.01 mV. |
| In the CI run of 4454af9 the loop and noise benches gave no value ("Too many parameters for subcircuit type spin_matrix"). | Their fixture (bench/common/phase1.inc) still passed the link enables that spin_matrix no longer has. | The fixture passes the bias and junction enables only. The benches had not been run after the change of ports, only the frame benches. |
| In the same CI run one mismatch run (sample 5 at ss_3v0_m40c) stopped with "timestep too small" at node vdd, 3.8 us into its first frame. | The undamped trapezoidal rule rang on the 100 ps time constant of the bench's supply (1 mohm and 100 nF) once steps near 30 ns followed a fast event. A supply through 1 ohm or a 1 ohm series resistance in the decoupling cured it, but changed the first steps of the supply ramp, and the sequencer's co-simulation, which cannot step back, then reported a time reversal at 7 ns or 52 ns (a 10 MHz arm tick did not help). | xmu = 0.45, a slight damping of the trapezoidal rule. The failing deck and its first 36.5 us run to the end with xmu at 0.45, 0.4 and 0.3, and the slope at tt reads 8.2052 mV/mT against 8.2067 undamped. |
| In the CI run of 43d20f8, with xmu = 0.45, two other mismatch runs at ss_3v0_m40c stopped with "timestep too small" at vdd: sample 10 at 0.86 us, in the supply ramp, and sample 3 at 104 us. | Not found. Stronger damping (xmu 0.3 and 0.2) moves sample 3's stop to 172 us, so the damping of the supply's time constant is not the whole cause. | Open, see trap_stops in signoff/pending. Both decks run to the end with gear at 20 and 50 ns step limits, which cost about 110 s a frame. The other 18 mismatch runs and every nominal run ended, and CI ends SIGNOFF OPEN with both runs under the pending row offset_mismatch. |
| Sample 10 of the mismatch run at ss_3v0_m40c stopped at 0.86 us in the supply ramp with the trapezoidal rule, the same deck with gear did not, and so did xmu 0.5, no decoupling or a 10 mohm supply (copies of the deck, run by ngspice). | At -40 C and 0.26 V of vdd the switch control's nodes are held by leakage alone, and whether Newton converges there depends on the path that led to them. | Every frame bench puts 1 pS from each node to ground (`rshunt=1e12`, 1000 times less than the rshunt of 1 Gohm once tried). The sample then runs to the end; at tt the slope deck's outputs move by 0.02 mV. |
| Sample 3 of the same run stopped at 104.19 us with the trapezoidal rule, with gear and trtol 14, and with the node shunts (copies of the deck). | Not numerical: the sample's integrator had saturated in its first frame (2.99 and 0.05 V), and at the reset that followed, the C_INT plates pulled every node of the front end to about 0.3 V (vcm to 0.47 V), after which the common-mode loops slewed them to 2.9 V, 0.1 V under vdd, for 2 us. The step stopped with every device near the rail. | The sample runs to the end once the spin direction follows the chopper state (below), and saturates. The reset entry after a saturated frame is listed in signoff/pending (reset_entry). |
| With the node shunts, 2 of 62 copies of the first 14 us of the offset deck at ss_3v0_m40c (nominal, dR = 0 and 60 mismatch seeds) still stopped in the supply ramp (at 1.26 and 8.15 us), one of them the offset_clean run of make records. | As above; the trapezoidal rule is not damped for the stiff, barely biased circuit of the ramp. | Gear integrates the ramp and the settling after it, and each frame bench's control block switches to the trapezoidal rule at 20 us (`stop when time > 20u`, `option method=trap`, `resume`). Gear stopped in none of the 62, and the switched scheme ran all 62 to 44 us once the hold cycle was gone (below). The switch keeps the frames' point count (20622 against 20453 points for the slope deck at tt). |
| A frame cost about 93 s of CPU at tt once the test switches and the spin reversal were in (the slope deck alone, 199.5 s for the start-up and two frames, 21031 points), against 90 s. | The device evaluation per Newton iteration rose by about 9 %, and about 14 % of a frame's points sit at the 50 ns step limit between edges. | The step limit is 100 ns: 6 % fewer points and 8 % less CPU, with the slope at 8.20856 against 8.20868 mV/mT (copies of the slope deck run side by side), and the 62 copies of the offset deck at ss_3v0_m40c still run to 44 us. |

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
| The ripple bench at ss_3v0_m40c reads 111.9 uT against 100 (signoff sim of 548668c), where the landed CI run of 633dfe5 passed with the row off the pending list, so met at every corner. Its three rippled frames read 85.5, 93.4 and 108.6 uT above the clean frame, 98.7 uT constant and 13.2 uT of amplitude over the ripple phase. tt and ff read 19.4 and 39.3 uT. | Not traced. The constant part does not follow the ripple phase, so it is either ripple rectified by the switches at 3.0 V and -40 C or a drift between the clean frame 1 and the rippled frames 3 to 5, which the bench takes as ripple. The bench changes of this session (vdd_core first, pivot threshold, flop output resistance) moved it above the limit. | The ss ripple deck of 548668c run again with the ripple set to 0 reads -2.6, -4.7 and -2.6 uT for frames 3 to 5, so there is no drift, and the constant is ripple rectified by the circuit at ss_3v0_m40c. With the switch control rebuilt from phase-driven latches (eb2e0d9) the row reads 40.8, 14.4 and 43.6 uT at tt, ss and ff (signoff sim of each corner), so it is met. Which part of the old control path rectified the ripple was not traced. |
| The offset stayed at -20.4 mT at tt with forward and reverse offsets of opposite sign (CI run of 43d20f8), with the switch control rebuilt. | Every spin edge leaves charge on INP and INN whose sign follows the direction of the step, and all 64 edges of a window stepped the same way. | The sequencer reverses the spin in chopper state B (direction exclusive-or the chopper state), so the window holds 32 forward and 32 reverse edges, each between neighbouring phases. The offset reads +37.5 and -38.7 uT at tt, +23.1 and -12.8 uT at ss_3v0_m40c and +52.0 and -58.6 uT at ff_3v6_85c (signoff sim of 5565ce5, nominal runs), and +36.5 and -37.7 uT at tt with gear (a copy of the deck). |
| The test mode read +12.3 % at tt (testmode, 5565ce5). | The Hall current divides between the plates' port conductance and the junction switch, 1/(1 + R_on G_D), and the mirror entered at INP after the switch. | The dummy tgates on the B terminals became test switches, driven with the junction gates, that join the mirror outputs to the B terminal of the pair on INP and on INN, so the test current leaves through the same link and junction switch. The terminal capacitances stay matched. test_mode reads +2.04 % at tt (52d7071); the mirror alone gives 2760 and 2721 ppm of its input against 2703 nominal (bench mirror at tt). |
| The loop bench read pm_diff 161 degrees at ff_3v6_85c, where the loop plateau is 0.98. | The crossing it read was the one that the bench's own 1 Mohm DC path makes with C_INT near 40 kHz. | pm_diff is read only above 400 kHz, from the unwrapped phase, and is 0 where the loop does not cross there: 0 at ff, 151.8 and 134.6 degrees at tt and ss (5565ce5). The common-mode loops keep a search from DC, since their gain is their own. |
| In reset the amplifier's common-mode loop has 35.6 to 36.4 degrees of margin and the plate-bias loop a gain of 0.018, with no crossing (loop bench, new rows pm_cm_amp_reset and pm_cm_bias_reset, 5565ce5). | In reset the outputs drive the inputs and about 8.5 pF, and the amplifier's CMFB, not the plate-bias trim, holds INP and INN. | Not fixed; both rows are in signoff/pending. |
| With gear in the ramp, one copy of the offset deck (seed 5 at ss_3v0_m40c) stopped at 36.28 us, in the first reset. | In the hold cycle the junctions opened and left the plates' bias without a DC path for its common mode. After the start-up's reset, in which the amplifier's CMFB holds INP and INN and supplies the plates' 4 uA of common-mode current, the source and sink fell to 0.31 and 0.11 V within 0.5 us, and the reset that followed drove the front end to 0.1 V under vdd. The shared review had removed the hold for the same reason (loops changed with the plates disconnected). | The frame follows the plan: reset in cycles 0 to 3, with the junctions following the phases, the window in cycles 4 to 67, and valid high in cycle 67, so that its fall, where rst rises, ends the window. The 62 copies then all ran to 44 us. The result is read from an output that still ramps with the chopped offset (read_timing in signoff/pending). |
| In the CI run of fbbf90f four of the 20 mismatch runs stopped with "timestep too small" (tt sample 9 at 102.17 us, ss samples 3, 5 and 2 at 104.1, 103.3 and 170.8 us), and one gave no value (tt sample 8, "argument out of range for divide"). | The four stops fall in the reset that follows a saturated frame, where the front end runs to the rail (reset_entry); without the hold cycle the reset follows the window directly. Sample 8 saturated in both of its first two frames, so its slope was exactly 0. | The offset bench prints 1e12 uT, a failing figure, where the slope is 0. The reset after a saturated frame is not mended (reset_entry in signoff/pending). |

## 4. Amplifier with the Whole First Stage Chopped

The output chopper now sits at the first stage's high-impedance outputs (o1p, o1n) ahead of the followers, with the Miller capacitors returned to the follower gates (fgp, fgn), so every device of the folded-cascode first stage is chopped. The rows below are the failures met while the amplifier was rebuilt, in the order they were met (hand runs of the amplifier in copies of the amp_ac and loop decks, outside the repository, unless a run is named).

| Failure | Cause | Fix |
|---|---|---|
| Arrangement (b), crossings at the folding nodes, the fold sinks and the loads, leaves an unchopped residual far above 30 nV. | The cascodes sit between the crossings and the unchopped o1, so a cascode's threshold step is divided only by the gain of the device under it. A 1 mV step on one PMOS cascode left 2.93 uV of residual at the sense port in (b) and 0.06 nV in (a), where it is chopped (2.49 uV); on one regulated NMOS cascode -11.4 nV against 0.03 nV; on a follower or a second-stage input 1.25 to 1.66 nV in both (held states of the amp_offset fixture at tt, gate sources of 1 mV in copies of the ota, both arrangements with the same devices). With the kit's mismatch that is about 3 uV sigma for (b) against about 8 nV for (a). | Arrangement (a): the output chopper at o1 ahead of the followers, so that the residual is the second stage's offset over the first-stage gain A1 alone. |
| With long fold sinks (8u/8u) and 3 um cascodes the first-stage gain A1 stayed at 96 dB, so the second stage's offset (about 3 mV sigma) over A1 would leave about 50 nV. | The fold sinks' output conductance at their 0.47 V drain, with an unboosted cascode gain of about 280. | Regulated NMOS cascodes: a 2u/2u device on each folding node drives its cascode gate, 1 uA each. A1 reads 107.0, 109.1 and 111.4 dB at ss, tt and ff, and the small, fast followers and second-stage inputs stay. |
| The amplifier latched with its outputs at vdd and its input pair cut off, in copies of the amp_ac deck at tt and at ss_3v0_m40c. The outputs pulled vcm up through the bench's 1 Mohm feedback paths, and vcm pulled the inputs above the input pair's range. | At full common-mode error the CMFB's diode took the whole error-amplifier tail, so the loads could source at most twice their nominal current, less than the fold sinks take with the input pair off. | The CMFB's error amplifier carries 10 uA, and 3 uA of it comes from PMOS sources (MS1, MS2) into each diode node, so that the diode carries 2 uA at balance and up to 7 uA at full error. The loads can then source 17.5 uA against 11.8 uA in each fold sink, and none of the copies latched at tt, ss_3v0_m40c or ff_3v6_85c. |
| The output common mode sat 22 mV above vcm at ss_3v0_m40c (copy of amp_ac). | Proportional CMFB with a 2u/7u error pair: too little transconductance for the load current the corner asks for. | Error pair 2u/4u: +3.8 mV at ss, -7.9 mV at ff (copies of amp_ac), with pm_cm_amp 68.2 and 51.4 degrees there (copies of the loop deck). |
| The margin with the junctions open, pm_hold, read 1.2, 4.9 and -4.2 degrees at tt, ss and ff on the first cut of this amplifier (loop bench). | In the hold configuration the feedback is C_INT alone, a unity-gain loop that crosses at about 25 MHz, while the second stage's pole gm5/C_L (246 uS into about 1.4 pF) sits near 28 MHz and the cascode, follower and chopper poles add more phase. | Three attempts, recorded in the next row. The row pm_hold stays in signoff/pending. |
| pm_hold after three attempts: 27, 16 and 23 degrees at tt, ss and ff (copies of the loop deck at C_INT 4.0 pF), and 25.9, 15.4 and 22.8 degrees with C_INT 5.3 pF (CI run of 3bd45f6). | Attempt 1: the nulling resistor from 4.9 to 15.6 kohm, whose zero gives back phase below the crossing (21, - and 18 degrees at tt, ss and ff; 26 and 39 kohm move the crossing up and lose it again). Attempt 2: a faster gain boost (2 uA) and a larger second-stage input: +3 degrees, and the larger input device moved the crossing up. Attempt 3: a larger Miller capacitor (with the faster boost, 41 and 38 degrees at tt and ff with 21 um, 55 and 52 degrees with 24 um), which lowers the plateau below 1.5 at ff after C_INT is trimmed, and a differential capacitor across INP and INN (33 to 44 degrees with 2 pF), which loads the output through C_INT as much as it cuts the feedback factor. | The Miller capacitor stays at 19 um, the largest that keeps the plateau above 1.5 at every corner. Reaching 55 degrees needs the second stage's pole near 45 MHz, about 400 uS of gm5, which the power row (288 uW of 300 at tt) does not leave. |
| The first build's C_INT of 4.0 pF gave 9.90 mV/mT at tt with the new amplifier (signoff sim). | The plateau rose from 1.11 to 1.54, so the velocity term G_D/omega_u shrank. | C_INT is 16 units of 0.33 pF a side (5.3 pF): 7.97 mV/mT at tt and 7.60 at ss_3v0_m40c (signoff sim), plateau 1.77 at ff_3v6_85c and 2.38 at ss. |
| In the mismatch run at tt the offsets reached -878 to +712 uT, and they followed each sample's chopped offset (signoff sim of offset --samples 10 on ea38845). | Part of it was the bench. The sequencer reads the clock through an adc_bridge, which sees an edge only at a time point, and the clock node carried no capacitance for the step control to watch. At two of the window's eight chopper edges the solver stepped from the start of the clock edge to 10 ns after it, and the clock reached Icarus 10 ns late (sample 6 at tt: clock to chop 3.07 ns at six edges and 13.0 ns at two), so the chopper states were unequal by about 25 ns, about 300 uT with 2 mV of chopped offset. A digital oscillator in place of the analog clock made every edge exact but stopped the runs with "time reversal in Icarus Shim VPI" at its falling edges (offset and startup at tt). | The bench clock has 1 ns edges into 1 pF, the load of a clock pin and its route (bench/common/frame.inc): clock to chop 3.62 to 3.79 ns at every edge, the chopper states equal within 2.3 ns over the window, and sample 6 reads -556 instead of -878 uT forward (copies of its deck, first frame). What remains follows the chopped offset too and is listed in signoff/pending (offset_mismatch). |

## 5. Frame with a Hold Cycle and Junction-Open Slots

Cycle 0 of the frame is a hold cycle: the junctions open, a clamp (clamp_gate, driven by clamp_drive) holds each sense pair at vcm, and valid falls in its middle. The plate-bias trim is held on a 0.3 pF capacitor through the hold cycle and the reset (hold high), and settles freely in the power-on reset, where the sequencer asserts rst alone. The chopper turns at the spin edge. Junction-open slots of about 30 ns after every spin edge, from an RC delay between two inverters (about 31 ns at tt, 47 ns at ss_3v0_m40c and 19 ns at ff_3v6_85c, a run of the cell alone), with the chopper edge 10 ns into the slot, were built and taken out again after three attempts, as the fifth row gives (slots in signoff/pending). vcm is buffered by a pair of source followers, and each plate of C_INT reaches vcm in reset through a 2 um switch and 30 kohm. The rows below are the failures met while the frame was rebuilt, in the order they were met (signoff sim runs in copies of the work tree, and copies of their decks run by ngspice).

| Failure | Cause | Fix |
|---|---|---|
| The trim's control voltage stepped by -13 mV when its hold switch opened, and vcm rose by about 50 mV in the hold cycle. | The charge of the 1u/0.45u hold switch on 0.15 pF, and the plates' common-mode current that the step leaves flowing into vcm through the clamps. | A half-size dummy switch on the held node and 0.3 pF of hold capacitance: the step then read -1.0 mV on the nominal run at tt. |
| The first cut's offset runs printed slopes near 0 and offsets up to 1e6 uT, because the first valid pulse fell 0.5 us after the first frame started and every bench read its first figure from the power-on reset. | While reset, the cycle count waits in the last cycle, which the falling-edge flop of valid took for the end of a frame. | valid rises only once a frame has started. |
| Frames stopped with "timestep too small" at node vdd 31 to 35 ns after a spin edge, the end of a slot, in 8 of 11 runs of the offset bench at tt. A 30 ns step limit, a 10 ns step limit and the set stack of the junction latches (a floating node at -0.3 V) were each tried and did not cure it in every run. Gear through the whole run did, at 1.7 times the time points. | A clamp of about 1 kohm (a fifth of the junction tgate) closed against the arriving pair's junction at the same instant, a stiff path from the amplifier's virtual ground to vcm that the trapezoidal rule could not follow; runs without clamps, and runs with clamps but no slot, did not stop. | A 0.6u/0.45u clamp of about 6 kohm, which still settles the pair in about 1 ns. The failing run then ran to its end with the trapezoidal rule. |
| The first cut of the clamp and slot control (stdcell decode and a level shifter per clamp) cost about 2.5 times the CPU of a frame of the landing before (53 us of the offset deck at tt: 11411 time points and 43854 iterations against 7580 and 22654). | Each spin edge now has two groups of events, the edge and the end of its slot, and the decode added about 170 transistors. | Each clamp is driven by a three-input NOR of its pair's link and junction gates (clamp_drive, eight transistors), the junction latches are set by one AND of the phase, its delayed copy and the hold condition, and the offset bench keeps two frames (0 and +10 mT, forward), since the reverse frame doubled the mismatch run's cost. |
| With the 6 kohm clamp, every run of the offset bench at tt (nominal and ten samples), the overrange bench at tt and the slope bench at ss_3v0_m40c still stopped with "timestep too small" at the end of a slot, 33 to 50 ns after a spin edge. Gear through the whole run, or gear switched on for 60 ns around each slot's end, ran the failing decks to 60 us, at about 2.9 times the CPU of a frame of the landing before, which puts CI far beyond 45 minutes. | The trapezoidal rule cannot follow the junction closing onto the amplifier's input while the plates are off, at an instant that no source marks. Not cured in the circuit. | The slots were taken out: the junctions close at the spin edge again, the clamps act only in the hold cycle (and for the nanosecond of each edge), and the chopper turns at the spin edge. The slot and chopper delay cells were removed. Without them the offset deck at tt ran to its end and read +91.2 uT, with read_ramp -0.0006 uT/ns and the trim's step -3.0 mV (signoff sim). |
| After a frame at +500 mT the zero-field frame read +1039.6 uT against +91.2 uT in the offset deck (overrange at tt, signoff sim), and vcm stood 30.8 mV away from its value at reset entry when the reset released. | vcm was a 1.46 Mohm divider with 1.2 pF. In reset the output plates of C_INT (10.6 pF) sit on vcm, so above about 37 kHz vcm followed the input common mode at 0.9 of its swing, and the amplifier's CMFB, which refers to vcm, lost most of its loop gain. After the clipped frame vcm swung between 0.88 and 2.87 V in the reset and had not settled at release (a copy of the deck's first two frames). | vcm is buffered by an NMOS and a PMOS source follower whose gates sit on a diode pair inside the divider, so each follower sees its diode's bias and body, and the pair is class AB for the step that C_INT draws. It takes 2.1 uA at tt against the divider's 2.3 uA before. The zero-field frame after overrange then read 0.785 mV against 0.722 mV on its own, and vcm swung between 0.57 and 2.05 V inside the reset and stood within 18 mV at release (the same copy). |
| With vcm buffered, pm_cm_amp_reset fell from 38.8 to 9.4 degrees at tt (loop bench, signoff sim). | The weak vcm had put C_INT in series with its 1.2 pF, which hid the full C_INT from the amplifier's common-mode loop in reset. On a stiff vcm both plates load the outputs to AC ground. | A 45 kohm rhigh resistor between each plate's vcm switch and vcm, a zero near 0.7 MHz that settles the plate in about 0.25 us. In copies of the loop deck at tt 10, 30 and 60 kohm gave 33.4, 61.8 and 77.7 degrees. With 45 kohm the row reads 74.1, 74.9 and 73.8 degrees at tt, ss_3v0_m40c and ff_3v6_85c (signoff sim). |
| With the buffer, the loop deck's operating point failed ("Transient op failed, timestep too small") at ss_3v0_m40c, and the amp_ac deck read cm_err -67.8 mV at tt (signoff sim). A transient of the amp_ac deck showed vcm swinging between 1.20 and 2.11 V and the output common mode between 1.23 and 2.16 V, and the deck's operating point landed at a different point of that swing in each analysis. | In amp_ac, C_INT returns to vcm through the plate conductance, so the followers drove C_INT as a capacitive load. With gates fed from about 30 kohm the followers turn inductive at such a load, and the node rang with the CMFB, which refers to it. | 0.6 pF on each follower gate and 4.8 pF on vcm (two 40u x 40u cmim to the rails, against 1.2 pF before). In copies of the decks 0.6 pF on the gates alone left +-2 mV of ringing in amp_ac and the ss loop operating point still failed, and 4.8 pF alone ran the loop deck at ss. With both, the amp_ac transient stays flat, cm_out reads -3.2, +7.9 and -8.0 mV at tt, ss_3v0_m40c and ff_3v6_85c, and the loop deck runs at every corner (signoff sim). |
| At ss_3v0_m40c the zero-field frame after overrange read +657.4 uT (overrange, signoff sim of 22d1617), while ff_3v6_85c read +74.4 uT. | The plate of C_INT that left the rail settled to vcm through the 0.5u/0.45u vcm switch and 45 kohm, about 0.5 us at ss and -40 C, so at the release of the 3 us reset it stood 7.9 mV above vcm and the next frame started from that charge (a copy of the deck's first two frames). | 2 um vcm switches and 30 kohm. In copies of the same deck the frame after overrange read 0.467 mV against 4.77 mV, and 2.94 mV with 2 um switches and 45 kohm. pm_cm_amp_reset reads 81.5, 78.8 and 79.4 degrees at tt, ss_3v0_m40c and ff_3v6_85c (copies of the loop deck). |
| In the mismatch run at tt every sample missed read_ramp, at -0.364 to +0.292 uT/ns against 0.01, while the nominal run read +0.0012 uT/ns (signoff sim of the offset bench on 22d1617). | With 100 ns steps in the hold cycle, the trapezoidal rule alternated by about 35 uV of differential output between consecutive time points in sample 10, and the read and the point 20 ns before it were interpolated across one such step. The circuit's output was flat: with the steps held to 10 ns over the 300 ns before the read, sample 10 settled at 0.8039 mV and read -0.0001 uT/ns (copies of its deck, first frame). A first try with fine steps over the last 100 ns only left the hold loop's own ringing, started by the change of step, at the read. | frame.inc has a source whose corners keep the step at 10 ns or less over the 300 ns before each of the first five reads. |
