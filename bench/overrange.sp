* overrange.sp   recovery from a saturated frame
*-----------------------------------------------------------------------------

.include common/cells.inc
.include common/frame.inc


* field: +500 mT in the first frame, 0 in the second, +10 mT in the third
vfield field 0 pwl(0 0 {t_rstn} 0 {t_rstn + 0.1u} 500m
+                     {t0 + frame + 2u} 500m {t0 + frame + 2.1u} 0
+                     {t0 + 2 * frame + 2u} 0 {t0 + 2 * frame + 2.1u} 10m)
vdir   spin_dir 0 dc 0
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
meas tran v_over find vout when v(valid)=0.6 fall=1
meas tran v_zero find vout when v(valid)=0.6 fall=2
meas tran v_ten  find vout when v(valid)=0.6 fall=3
meas tran t_end1 when v(valid)=0.6 fall=1
let t_start1 = t_end1 - 64.5u
meas tran peak_v max vout from=$&t_start1 to=$&t_end1
let slope_mv_mt = 1000 * (v_ten - v_zero) / 10

* clipping of the first frame
* The output's rise over the last 8 us of the +500 mT window against its rise
* over the first 8 us. A frame that clipped has stopped rising at its end.
let t_early0 = t_start1 + 2u
let t_early1 = t_start1 + 10u
let t_late0  = t_end1 - 8.5u
let t_late1  = t_end1 - 0.5u
meas tran v_early0 find vout at=$&t_early0
meas tran v_early1 find vout at=$&t_early1
meas tran v_late0  find vout at=$&t_late0
meas tran v_late1  find vout at=$&t_late1
if abs(v_early1 - v_early0) < 1e-6
  let clip_ratio = 1e12
else
  let clip_ratio = (v_late1 - v_late0) / (v_early1 - v_early0)
end

if abs(slope_mv_mt) < 1e-6
  let offset_ut = 1e12
else
  let offset_ut = 1e6 * v_zero / slope_mv_mt
end
print peak_v clip_ratio slope_mv_mt offset_ut
.endc
.end
