* amp_ac.sp   open-loop gain of the amplifier in both chopper states
*-----------------------------------------------------------------------------

.include common/cells.inc
.include ../spice/amp.spice

.param vdd = 3.3
.param rd  = 1.71k

* supply, bias and common-mode reference
vsup   vdd_src 0 {vdd}
rsup   vdd_src vdd 1
xvcm   vdd 0 vcm vcm_gen
ibia   vdd iba 2u
rbia   vdd iba 50meg
ibib   vdd ibb 2u
rbib   vdd ibb 50meg

* static controls through 1 kohm: integrate, state A on amplifier a, B on b
vlo    lo 0 0
vhi    hi 0 {vdd}
rlo    lo low 1k
rhi    hi high 1k

* inputs held at vcm through the plate conductance, driven differentially
vipa   ipa vcm dc 0 ac 0.5
vina   ina vcm dc 0 ac -0.5
ripa   ipa inpa {rd}
rina   ina inna {rd}
vipb   ipb vcm dc 0 ac 0.5
vinb   inb vcm dc 0 ac -0.5
ripb   ipb inpb {rd}
rinb   inb innb {rd}

* C_INT returns to the plate conductance, 1 pF on each output
rspa   sinpa vcm {rd}
rsna   sinna vcm {rd}
rspb   sinpb vcm {rd}
rsnb   sinnb vcm {rd}
xampa  vdd 0 iba vcm inpa inna sinpa sinna outpa outna outpa outna
+      low high low high amp_core
xampb  vdd 0 ibb vcm inpb innb sinpb sinnb outpb outnb outpb outnb
+      high low low high amp_core

* DC feedback for the operating point only. The gain is read at the pins, so
* it does not enter the figure.
rfpa   outpa inna 1meg
rfna   outna inpa 1meg
rfpb   outpb innb 1meg
rfnb   outnb inpb 1meg
clpa   outpa 0 1p
clna   outna 0 1p
clpb   outpb 0 1p
clnb   outnb 0 1p

.options method=gear reltol=1e-4
.ac dec 20 1 1g
.save v(outpa) v(outna) v(inpa) v(inna) v(outpb) v(outnb) v(inpb) v(innb)
+      v(vcm)

.control
set num_threads=1
optran 0 0 0 100n 100u 0
run
let f = real(frequency)
let gain_a = mag((v(outpa) - v(outna)) / (v(inpa) - v(inna)))
let gain_b = mag((v(outpb) - v(outnb)) / (v(inpb) - v(innb)))
let gain_db = db(min(gain_a[0], gain_b[0]))

* unity crossing of the lower gain, 0 if it never falls through
let tmag = gain_a
if gain_b[0] < gain_a[0]
  let tmag = gain_b
end
let ugf_mhz = 0
let k = length(tmag) - 1
while k > 0
  if tmag[k - 1] >= 1 and tmag[k] < 1
    let x = ln(tmag[k - 1]) / (ln(tmag[k - 1]) - ln(tmag[k]))
    let ugf_mhz = f[k - 1] * (f[k] / f[k - 1]) ^ x / 1e6
    let k = 0
  else
    let k = k - 1
  end
end
print gain_db ugf_mhz

* Gain at full swing, the outputs 1.2 V apart and about 0.6 V each side of
* vcm. The DC feedback sets them from a differential input of 1.2 V x rd /
* 1 Mohm, raised by the loss of that loop at the gain found above. A point
* more than 1 mV off has its input scaled by the ratio and is found again,
* and one that still misses by 1 % leaves a failing 0 dB.
let ratio = @rfpa[resistance] / @ripa[resistance]
let vstart = 0.6 / ratio * (1 + (1 + ratio) / min(gain_a[0], gain_b[0]))
set vstart = "$&vstart"

* At some inputs the transient operating point ends in NaN with 100 ns
* steps, so these points take 20 ns steps. They settle within 50 us.
optran 0 0 0 20n 50u 0
set gain_swing = 1e30
set out_swing = 1e30
foreach polarity 1 -1

  * output point
  let vapos = $polarity * $vstart
  let vaneg = -vapos
  let vbpos = vapos
  let vbneg = vaneg
  alter vipa dc = $&vapos
  alter vina dc = $&vaneg
  alter vipb dc = $&vbpos
  alter vinb dc = $&vbneg
  op
  let outa = v(outpa) - v(outna)
  let outb = v(outpb) - v(outnb)
  set outa = "$&outa"
  set outb = "$&outb"
  if abs(abs(outa) - 1.2) > 1e-3 | abs(abs(outb) - 1.2) > 1e-3
    let vapos = $polarity * $vstart * 1.2 / max(abs(outa), 0.1)
    let vaneg = -vapos
    let vbpos = $polarity * $vstart * 1.2 / max(abs(outb), 0.1)
    let vbneg = -vbpos
    alter vipa dc = $&vapos
    alter vina dc = $&vaneg
    alter vipb dc = $&vbpos
    alter vinb dc = $&vbneg
    op
    let outa = v(outpa) - v(outna)
    let outb = v(outpb) - v(outnb)
    set outa = "$&outa"
    set outb = "$&outb"
  end

  * gain there
  ac lin 1 1 1
  let gaina = mag((v(outpa) - v(outna)) / (v(inpa) - v(inna)))
  let gainb = mag((v(outpb) - v(outnb)) / (v(inpb) - v(innb)))
  let gain = min(min(gaina, gainb), $gain_swing)
  let swing = min(min(abs($outa), abs($outb)), $out_swing)
  set gain_swing = "$&gain"
  set out_swing = "$&swing"
end
alter vipa dc = 0
alter vina dc = 0
alter vipb dc = 0
alter vinb dc = 0

* output common mode against vcm at zero input, the larger of the two
op
let cm_a = 1000 * ((v(outpa) + v(outna)) / 2 - v(vcm))
let cm_b = 1000 * ((v(outpb) + v(outnb)) / 2 - v(vcm))
let cm_err = cm_a
if abs(cm_b) > abs(cm_a)
  let cm_err = cm_b
end
set cm_err = "$&cm_err"

setplot new
let cm_err_mv = $cm_err
let gain_swing_db = db($gain_swing)
let out_swing_v = $out_swing
if out_swing_v < 1.188
  let gain_swing_db = 0
end
print gain_swing_db out_swing_v cm_err_mv
.endc
.end
