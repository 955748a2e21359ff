* noise.sp   input-referred noise per conversion, an estimate from .noise
*-----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the front end is held in spin
* phase 1, chopper state A, integrating, and its noise is integrated from
* 10 Hz to 1/(2T), T = 64 us. Unchopped flicker noise makes it pessimistic.
* A bench inductor across each C_INT closes the loop for the operating
* point only; at 10 Hz it is far above C_INT's impedance.

.include common/cells.inc
.include ../spice/hall_afe.spice

.param vdd      = 3.3
.param vdd_core = 1.2

* supplies and reference
vsup   vdd_src  0        dc {vdd}
rsup   vdd_src  vdd      1
vcore  core_src 0        dc {vdd_core}
rcore  core_src vdd_core 1
iref   iref 0 dc 4u
rref   iref 0 50meg

* static controls through 1 kohm: phase 1, state A, integrating
vhigh  high 0 dc {vdd_core}
rph1   high ph1 1k
rph2   0 ph2 1k
rph3   0 ph3 1k
rph4   0 ph4 1k
rhold  0 hold 1k
rrst   0 rst 1k
rchop  0 chop 1k
rtsel  0 test_sel 1k
rtpol  0 test_pol 1k

* twin plates, balanced, no field
.model plate hall_plate dr=0
npa    pa1 pa2 pa3 pa4 0 plate
npb    pb1 pb2 pb3 pb4 0 plate

xdut   vdd 0 vdd_core iref pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 outp outn
+      rst hold ph1 ph2 ph3 ph4 chop test_sel test_pol hall_afe
cloadp outp 0 1p
cloadn outn 0 1p

* operating point only
ldcp   outp xdut.inn 1e12
ldcn   outn xdut.inp 1e12

* Hall-current input, into inp and out of inn
iin    xdut.inn xdut.inp dc 0 ac 1

.control
set num_threads=1
noise v(outp,outn) iin dec 20 10 7812.5
setplot noise2
let noise_ut_rms = 1e3 * 2 * inoise_total / 1.08e-9
print noise_ut_rms
.endc
.end
