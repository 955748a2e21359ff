* ----------------------------------------------------------------------------
* frame.inc   conversion fixture: supplies, plates, sequencer, front end
* ----------------------------------------------------------------------------
* A bench includes this and defines the field source vfield (node field, in
* tesla), spin_dir and test_en sources, its .tran and its measures. Results
* are read where valid falls, in the middle of the hold cycle.
*
* The supplies ramp up from zero, because the operating point of the whole
* front end at full supply does not converge, and vdd_core comes up before
* vdd so that the level shifters never see an undefined input. rst_n is
* released after 30 us, and the first frame starts at t0, on the third rising
* clock edge after that. The field stays at zero during the ramp and benches
* step it at t_rstn.

.include ../../spice/hall_afe.spice
.include sequencer.inc

* solver settings
* pivtol keeps the matrix from being reordered at -40 C, where some of its
* diagonal entries fall below the default threshold. Gear integrates the ramp
* and the settling after it, and each bench's control block switches to the
* trapezoidal rule, slightly damped, at 20 us. The benches limit the step to
* 100 ns. rshunt holds the control path's nodes while the supplies ramp at
* -40 C. doc/design_notes.md, sections 2 and 5, has the runs behind each
* setting.
.options method=gear reltol=1e-4 pivtol=1e-18 xmu=0.45 rshunt=1e12

.param vdd      = 3.3
.param vdd_core = 1.2
.param dr       = 11.48
.param rplate   = 1
.param ripple   = 0
.param t_ripple = 0
.param start    = 0
.param t_ramp   = 10u
.param t_core   = 2u
.param t_rstn   = 30.2u
.param frame    = 68u
.param t0       = {t_rstn + 2.3u}

* supplies through 1 mohm with 100 nF of decoupling, ramping from start x
* final in t_ramp. Without the decoupling a slope run at ss_3v0_m40c stopped
* with "timestep too small" at vdd in its first frame.
vsup   vdd_src  0        pwl(0 {start * vdd} {t_ramp} {vdd})
vrip   vdd_rip  vdd_src  dc 0 sin(0 {ripple} 100k {t_ripple} 0 0)
rsup   vdd_rip  vdd      1m
cdec   vdd      0        100n
vcore  core_src 0        pwl(0 {start * vdd_core} {t_core} {vdd_core})
rcore  core_src vdd_core 1m
cdecc  vdd_core 0        100n

* reference, 4 uA drawn out of iref, rising with the supply
iref   iref 0 pwl(0 {start * 4u} {t_ramp} 4u)
rref   iref 0 50meg

* clock 1 MHz through 100 ohm into the 1 pF of its pin and route, power-on
* reset. The load gives the step control a charge to watch at each clock
* edge, which the adc_bridge reads only at a time point.
vclk   clk_src 0 pulse(0 {vdd_core} 0.5u 1n 1n 499n 1u)
rclk   clk_src clk 100
cclk   clk     0   1p
vrstn  rstn_src 0 pwl(0 0 {t_rstn} 0 {t_rstn + 5n} {vdd_core})
rrstn  rstn_src rst_n 100

* time points before each read
* The corners of this source keep the step at 10 ns or less over the 300 ns
* before valid falls, once a frame from the first read on. With 100 ns steps
* the trapezoidal rule alternated by up to 35 uV between time points in the
* hold cycle of a mismatch sample, which the read and its ramp then picked up.
vbrk   brk 0 pwl(
+      0n 0 50n 1m 100n 0 110n 1m 120n 0 130n 1m 140n 0
+      150n 1m 160n 0 170n 1m 180n 0 190n 1m 200n 0 210n 1m
+      220n 0 230n 1m 240n 0 250n 1m 260n 0 270n 1m 280n 0
+      285n 1m 290n 0 295n 1m 300n 0 305n 1m 310n 0
+      {frame} 0) r=0 td={t0 + frame + 200n}
rbrk   brk 0 1k

* sequencer and its stdcell drivers
xseq   vdd_core 0 clk rst_n spin_dir test_en ph1 ph2 ph3 ph4 rst hold chop
+      test_sel test_pol valid seq_drive

* twin plates, full-scale offset resistor on side 2-3 of each
.model plate hall_plate dr={dr} rs={18k * rplate} rd={8k * rplate}
npa    ta1 ta2 ta3 ta4 field plate
npb    tb1 tb2 tb3 tb4 field plate

* plate terminal ammeters
vma1   pa1 ta1 0
vma2   pa2 ta2 0
vma3   pa3 ta3 0
vma4   pa4 ta4 0
vmb1   pb1 tb1 0
vmb2   pb2 tb2 0
vmb3   pb3 tb3 0
vmb4   pb4 tb4 0

* front end, 1 pF on each output
xdut   vdd 0 vdd_core iref pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 outp outn
+      rst hold ph1 ph2 ph3 ph4 chop test_sel test_pol hall_afe
cloadp outp 0 1p
cloadn outn 0 1p
