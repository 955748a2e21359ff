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
.endc
.end
