* ----------------------------------------------------------------------------
* offset_frames.inc   zero-field frames in both spin directions
* ----------------------------------------------------------------------------
* Frame 1 at 0 mT and frame 2 at +10 mT spin forward, frame 3 at 0 mT spins
* in reverse, since edge charge that follows the spin direction changes sign
* with it. Each offset is referred to the slope of frames 1 and 2.

.include cells.inc
.include frame.inc


vfield field    0 pwl(0 0 {t0 + frame + 2u} 0 {t0 + frame + 2.1u} 10m
+                     {t0 + 2 * frame + 2u} 10m {t0 + 2 * frame + 2.1u} 0)
vdir   spin_dir 0 pwl(0 0 {t0 + 2 * frame - 10u} 0 {t0 + 2 * frame - 9.99u} {vdd_core})
vtest  test_en  0 dc 0

.tran 100n {t0 + 3 * frame + 1u}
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
meas tran v_zero find vout when v(valid)=0.6 fall=1
meas tran v_full find vout when v(valid)=0.6 fall=2
meas tran v_rev  find vout when v(valid)=0.6 fall=3
let slope_mv_mt   = 1000 * (v_full - v_zero) / 10
* The output still ramps where the result is read. read_ramp_ut_ns is its
* rate over the last 20 ns of the first window, in field per ns of delay of
* a sampler that reads it late.
meas tran t_read when v(valid)=0.6 fall=1
let t_early = t_read - 20n
meas tran v_early find vout at=$&t_early
* A run whose integrator stays saturated gives no slope; its offsets then
* print 1e12 uT, a failing figure.
if abs(slope_mv_mt) < 1e-6
  let offset_fwd_ut   = 1e12
  let offset_rev_ut   = 1e12
  let read_ramp_ut_ns = 1e12
else
  let offset_fwd_ut   = 1e6 * v_zero / slope_mv_mt
  let offset_rev_ut   = 1e6 * v_rev / slope_mv_mt
  let read_ramp_ut_ns = 1e6 * (v_zero - v_early) / 20 / slope_mv_mt
end
print slope_mv_mt offset_fwd_ut offset_rev_ut read_ramp_ut_ns
.endc
