* ripple.sp   conversion shift under 50 mV of 100 kHz supply ripple
*-----------------------------------------------------------------------------
* Two clean frames at +10 and -10 mT give the slope, then three frames at
* +10 mT see the ripple, which starts with frame 3, so their ripple phases
* at frame start are 0, 288 and 216 degrees. A post script fits a sine
* through the three shifts and reports the worst over every phase.

.include common/cells.inc
.include common/frame.inc

.param ripple   = 50m
.param t_ripple = {t0 + 2 * frame}

vfield field    0 pwl(0 0 {t_rstn} 0 {t_rstn + 0.1u} 10m {t0 + frame + 2u} 10m {t0 + frame + 2.1u} -10m
+                     {t0 + 2 * frame + 2u} -10m {t0 + 2 * frame + 2.1u} 10m)
vdir   spin_dir 0 dc 0
vtest  test_en  0 dc 0

.tran 100n {t0 + 5 * frame + 1u}
.save v(outp) v(outn) v(valid)

.control
set num_threads=1
* XSPICE bridges cut trtol to 1 for every device, so it is set back to 7.
set xtrtol=7
* Gear integrates the supply ramp and the settling after it, the trapezoidal
* rule the frames, from 20 us on (frame.inc).
stop when time > 20u
run
option method=trap
delete all
resume
let vout = v(outp) - v(outn)
meas tran v_pos  find vout when v(valid)=0.6 fall=1
meas tran v_neg  find vout when v(valid)=0.6 fall=2
meas tran v_rip1 find vout when v(valid)=0.6 fall=3
meas tran v_rip2 find vout when v(valid)=0.6 fall=4
meas tran v_rip3 find vout when v(valid)=0.6 fall=5
let slope_mv_mt = 1000 * (v_pos - v_neg) / 20
let shift1_ut = 1e6 * (v_rip1 - v_pos) / slope_mv_mt
let shift2_ut = 1e6 * (v_rip2 - v_pos) / slope_mv_mt
let shift3_ut = 1e6 * (v_rip3 - v_pos) / slope_mv_mt
let ripple_phase1_deg = 0
let ripple_phase2_deg = 288
let ripple_phase3_deg = 216
print slope_mv_mt shift1_ut shift2_ut shift3_ut
print ripple_phase1_deg ripple_phase2_deg ripple_phase3_deg
.endc
.end
