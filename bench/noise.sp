* noise.sp   input-referred noise per conversion, an estimate from .noise
*-----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the integrator is held in spin
* phase 1, chopper state A, integrating, with the switch gates driven from
* the bench as in the loop bench, and its noise is read from .noise. A bench
* inductor across each C_INT closes the loop for the operating point only.

.include common/cells.inc
.include ../spice/spin_matrix.spice
.include ../spice/amp.spice

* plates balanced, no field
.param dr_plate = 0
.param start    = 1
.include common/phase1.inc
vfield field 0 0

* junctions of phase 1 closed
vjunc  junc_src  0 {vdd}
rjunc  junc_src  junc  1k
vjuncb juncb_src 0 0
rjuncb juncb_src juncb 1k
vsnk   snkb snk 0

* integrator as in hall_afe, INP on the inverting side, 1 pF on each output
xamp   vdd 0 iamp vcm inn inp outp outn low high low high amp
clp    outp 0 1p
cln    outn 0 1p

* operating point only
ldcp   outp inp 1e12
ldcn   outn inn 1e12

* Hall-current input, out of inp and into inn as a positive field drives it
iin    inp inn dc 0 ac 1

.options method=gear reltol=1e-4

.control
set num_threads=1

* Newton and its stepping fail on this circuit, so the operating point comes
* from a 50 us transient.
optran 0 0 0 100n 50u 0

* The chopper moves the amplifier's flicker noise to 62.5 kHz and above,
* where the integration window rejects it. The estimate takes the input
* density there as white over the window's noise bandwidth 1/(2T). The
* plain integral from 10 Hz, with the chopper held, is printed beside it.
noise v(outp,outn) iin lin 5 62.4k 62.6k
let density = inoise_total / sqrt(200)
set density_value = "$&density"
noise v(outp,outn) iin dec 20 10 7812.5
let unchopped = inoise_total
let density   = $density_value

* iin drives inp and inn in opposite sense, so the differential current is
* twice iin, 1.08 nA per mT.
let noise_ut_rms           = 1e3 * 2 * density * sqrt(7812.5) / 1.08e-9
let noise_unchopped_ut_rms = 1e3 * 2 * unchopped / 1.08e-9
print noise_ut_rms noise_unchopped_ut_rms
.endc
.end
