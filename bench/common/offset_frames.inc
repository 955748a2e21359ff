* ----------------------------------------------------------------------------
* offset_frames.inc   zero-field frame referred to the slope
* ----------------------------------------------------------------------------
* Frame 1 at 0 mT and frame 2 at +10 mT, both spinning forward. The offset
* is frame 1's output over the slope of the two.

.include cells.inc
.include frame.inc


vfield field    0 pwl(0 0 {t0 + frame + 2u} 0 {t0 + frame + 2.1u} 10m)
vdir   spin_dir 0 dc 0
vtest  test_en  0 dc 0

.tran 100n {t0 + 2 * frame + 1u}
.save v(outp) v(outn) v(valid) v(xdut.xbias.trimg) v(xdut.vcm)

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
let slope_mv_mt = 1000 * (v_full - v_zero) / 10

* read_ramp_ut_ns is the output's rate over the 20 ns before the read, in the
* hold cycle, in field per ns of delay of a sampler that reads it late.
meas tran t_read when v(valid)=0.6 fall=1
let t_early = t_read - 20n
meas tran v_early find vout at=$&t_early

* A run whose integrator stays saturated gives no slope; its figures then
* print 1e12, a failing value.
if abs(slope_mv_mt) < 1e-6
  let offset_ut       = 1e12
  let read_ramp_ut_ns = 1e12
else
  let offset_ut       = 1e6 * v_zero / slope_mv_mt
  let read_ramp_ut_ns = 1e6 * (v_zero - v_early) / 20 / slope_mv_mt
end

* trim and vcm across the reset of frame 2
* The window of frame 1 ends 0.5 us before valid falls, and frame 2's reset
* releases 3.5 us after it. Both are held against their values at the end of
* the window.
let t_window_end   = t_read - 0.51u
let t_release      = t_read + 3.5u
let t_release_late = t_release + 0.1u
meas tran trim_end    find v(xdut.xbias.trimg) at=$&t_window_end
meas tran trim_next   find v(xdut.xbias.trimg) at=$&t_release_late
meas tran vcm_window  find v(xdut.vcm) at=$&t_window_end
meas tran vcm_release find v(xdut.vcm) at=$&t_release
let trim_step_mv  = 1000 * (trim_next - trim_end)
let vcm_settle_mv = 1000 * (vcm_release - vcm_window)
print slope_mv_mt offset_ut read_ramp_ut_ns trim_step_mv vcm_settle_mv
.endc
