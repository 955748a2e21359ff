* loop.sp   loop gains of the integrator with plates, Tian probes
*-----------------------------------------------------------------------------

.include common/cells.inc
.include ../spice/spin_matrix.spice
.include ../spice/amp.spice

.param dr_plate = 11.48
.param start    = 1
.include common/phase1.inc
vfield field 0 0

* junctions of phase 1 closed
vjunc  junc_src  0 {vdd}
rjunc  junc_src  junc  1k
vjuncb juncb_src 0 0
rjuncb juncb_src juncb 1k

* reset asserted, the runs in integration alter these four
rrsth  hi rst 1k
rrstl  lo rst 1e12
rrstbh hi rstb 1e12
rrstbl lo rstb 1k

* integrator, 1 pF on each output
xamp   vdd 0 iamp vcm inp inn inp inn drvp drvn outp outn low high rst rstb
+      amp_core
clp    outp 0 1p
cln    outn 0 1p

* Tian probes: amplifier drive to its outputs, and the plate-bias sink
vprp   drvp outp dc 0 ac 0
iprp   0 drvp dc 0 ac 0
vprn   drvn outn dc 0 ac 0
iprn   0 drvn dc 0 ac 0
vprb   snkb snk dc 0 ac 0
iprb   0 snkb dc 0 ac 0

* The integrating configuration has no DC path around the amplifier, and the
* plate offset would drive it to a rail. These resistors hold its operating
* point near the reset one. They act below f_dc = 1 / (2 pi rc_dc),
* about 30 kHz with the 5.3 pF of C_INT, far under every crossing.
.param r_dc = 1meg
* c_int is the C_INT of integ_cap, 16 units of 0.33 pF a side.
.param c_int = 5.3p
rfbn   outn inp {r_dc}
rfbp   outp inn {r_dc}

.csparam rc_dc = {r_dc * c_int}
.csparam vdd_level = {vdd}
.options method=gear reltol=1e-4
.save v(drvp) v(drvn) v(snkb) vprp#branch vprn#branch vprb#branch

.control
set num_threads=1

* Newton and its stepping fail on this circuit and fall back to a 10 us
* transient, too short for vcm and the trim loop. Go straight to a 50 us one.
optran 0 0 0 100n 50u 0

* Each margin is read from the unwrapped phase where the loop gain last falls
* through unity, and stays 0, which fails its row, if it never does. For the
* integrating differential loop only crossings above fmin count, ten times
* f_dc, so that a crossing made by the bench's own resistors is never read;
* the other loops have a DC gain of their own.

* differential loop in reset
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 15 1k 1g
let v1 = (v(drvp) - v(drvn)) / 2
let i1 = (vprp#branch - vprn#branch) / 2
alter vprp acmag = 0
alter vprn acmag = 0
alter vprn acphase = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 15 1k 1g
let v2 = (v(drvp) - v(drvn)) / 2
let i2 = (vprp#branch - vprn#branch) / 2
alter iprp acmag = 0
alter iprn acmag = 0
alter iprn acphase = 0
let t = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let pm_reset_deg = 0
let k = length(tmag) - 1
while k > 0
  if tmag[k - 1] >= 1 and tmag[k] < 1
    let x = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
    let pm_reset_deg = 180 - abs(tph[k - 1] + x * (tph[k] - tph[k - 1]))
    let k = 0
  else
    let k = k - 1
  end
end

* amplifier common-mode loop in reset, its outputs on the inputs and C_INT's
* bottom plates on vcm
alter vprp acmag = 1
alter vprn acmag = 1
ac dec 15 1k 1g
let v1 = (v(drvp) + v(drvn)) / 2
let i1 = (vprp#branch + vprn#branch) / 2
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
ac dec 15 1k 1g
let v2 = (v(drvp) + v(drvn)) / 2
let i2 = (vprp#branch + vprn#branch) / 2
alter iprp acmag = 0
alter iprn acmag = 0
let t = -1 / (1 - 1 / (2 * (ac3.i1 * v2 - ac3.v1 * i2) + ac3.v1 + i2))
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let pm_cm_amp_reset_deg = 0
let k = length(tmag) - 1
while k > 0
  if tmag[k - 1] >= 1 and tmag[k] < 1
    let x = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
    let pm_cm_amp_reset_deg = 180 - abs(tph[k - 1] + x * (tph[k] - tph[k - 1]))
    let k = 0
  else
    let k = k - 1
  end
end

* integrate from here on
alter rrsth = 1e12
alter rrstl = 1k
alter rrstbh = 1k
alter rrstbl = 1e12

* differential loop
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 15 1k 1g
let v1 = (v(drvp) - v(drvn)) / 2
let i1 = (vprp#branch - vprn#branch) / 2
alter vprp acmag = 0
alter vprn acmag = 0
alter vprn acphase = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 15 1k 1g
let v2 = (v(drvp) - v(drvn)) / 2
let i2 = (vprp#branch - vprn#branch) / 2
alter iprp acmag = 0
alter iprn acmag = 0
alter iprn acphase = 0
let t = -1 / (1 - 1 / (2 * (ac5.i1 * v2 - ac5.v1 * i2) + ac5.v1 + i2))
let fmin = 10 / (2 * pi * rc_dc)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let pm_diff_deg = 0
let k = length(tmag) - 1
while k > 0
  if real(frequency[k - 1]) >= fmin and tmag[k - 1] >= 1 and tmag[k] < 1
    let x = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
    let pm_diff_deg = 180 - abs(tph[k - 1] + x * (tph[k] - tph[k - 1]))
    let k = 0
  else
    let k = k - 1
  end
end

* plateau as measured, the largest loop gain above five times f_dc
let plateau = vecmax(tmag * (real(frequency) ge 5 / (2 * pi * rc_dc)))

* amplifier common-mode loop
alter vprp acmag = 1
alter vprn acmag = 1
ac dec 15 1k 1g
let v1 = (v(drvp) + v(drvn)) / 2
let i1 = (vprp#branch + vprn#branch) / 2
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
ac dec 15 1k 1g
let v2 = (v(drvp) + v(drvn)) / 2
let i2 = (vprp#branch + vprn#branch) / 2
alter iprp acmag = 0
alter iprn acmag = 0
let t = -1 / (1 - 1 / (2 * (ac7.i1 * v2 - ac7.v1 * i2) + ac7.v1 + i2))
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let pm_cm_amp_deg = 0
let k = length(tmag) - 1
while k > 0
  if tmag[k - 1] >= 1 and tmag[k] < 1
    let x = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
    let pm_cm_amp_deg = 180 - abs(tph[k - 1] + x * (tph[k] - tph[k - 1]))
    let k = 0
  else
    let k = k - 1
  end
end

* plate-bias common-mode loop
alter vprb acmag = 1
ac dec 15 1k 1g
let v1 = v(snkb)
let i1 = vprb#branch
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 15 1k 1g
let v2 = v(snkb)
let i2 = vprb#branch
alter iprb acmag = 0
let t = -1 / (1 - 1 / (2 * (ac9.i1 * v2 - ac9.v1 * i2) + ac9.v1 + i2))
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let pm_cm_bias_deg = 0
let k = length(tmag) - 1
while k > 0
  if tmag[k - 1] >= 1 and tmag[k] < 1
    let x = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
    let pm_cm_bias_deg = 180 - abs(tph[k - 1] + x * (tph[k] - tph[k - 1]))
    let k = 0
  else
    let k = k - 1
  end
end

* differential loop with the junctions open, C_INT alone as feedback
* With the plates off, rfbn and rfbp still turn the loop over with C_INT
* below f_dc, so here too only a crossing above fmin is read, and
* that one is the amplifier's own.
alter vjunc dc = 0
alter vjuncb dc = $&vdd_level
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 15 1k 1g
let v1 = (v(drvp) - v(drvn)) / 2
let i1 = (vprp#branch - vprn#branch) / 2
alter vprp acmag = 0
alter vprn acmag = 0
alter vprn acphase = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 15 1k 1g
let v2 = (v(drvp) - v(drvn)) / 2
let i2 = (vprp#branch - vprn#branch) / 2
alter iprp acmag = 0
alter iprn acmag = 0
alter iprn acphase = 0
alter vjunc dc = $&vdd_level
alter vjuncb dc = 0
let t = -1 / (1 - 1 / (2 * (ac11.i1 * v2 - ac11.v1 * i2) + ac11.v1 + i2))
let fmin = 10 / (2 * pi * rc_dc)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let pm_hold_deg = 0
let k = length(tmag) - 1
while k > 0
  if real(frequency[k - 1]) >= fmin and tmag[k - 1] >= 1 and tmag[k] < 1
    let x = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
    let pm_hold_deg = 180 - abs(tph[k - 1] + x * (tph[k] - tph[k - 1]))
    let k = 0
  else
    let k = k - 1
  end
end

setplot new
let pm_diff_deg          = ac6.pm_diff_deg
let pm_cm_amp_deg        = ac8.pm_cm_amp_deg
let pm_cm_bias_deg       = ac10.pm_cm_bias_deg
let plateau              = ac6.plateau
let pm_reset_deg         = ac2.pm_reset_deg
let pm_cm_amp_reset_deg  = ac4.pm_cm_amp_reset_deg
print pm_diff_deg pm_cm_amp_deg pm_cm_bias_deg plateau pm_reset_deg
print pm_cm_amp_reset_deg
let pm_hold_deg          = ac12.pm_hold_deg
print pm_hold_deg
.endc
.end
