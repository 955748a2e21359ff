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

* The first frame asks 500 mT times the slope of the two after it. A ratio
* of its peak to that near 1 means that it converted without clipping.
if abs(slope_mv_mt) < 1e-6
  let peak_ratio = 1e12
  let offset_ut  = 1e12
else
  let peak_ratio = peak_v / (500 * slope_mv_mt / 1000)
  let offset_ut  = 1e6 * v_zero / slope_mv_mt
end
print peak_v peak_ratio slope_mv_mt offset_ut
.endc
.end
