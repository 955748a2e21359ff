* testmode.sp   test-mode result against the slope, with no field
*-----------------------------------------------------------------------------
* Frames at +10 and -10 mT give the slope; two test frames at 0 mT follow,
* with the test current in alternating sign. Half their difference over the
* slope must read 5 mT, with the sign of a positive field when test_pol is
* high.

.include common/cells.inc
.include common/frame.inc


vfield field   0 pwl(0 0 {t_rstn} 0 {t_rstn + 0.1u} 10m {t0 + frame + 2u} 10m {t0 + frame + 2.1u} -10m
+                    {t0 + 2 * frame + 2u} -10m {t0 + 2 * frame + 2.1u} 0)
vdir   spin_dir 0 dc 0
vtest  test_en  0 pwl(0 0 {t0 + 2 * frame - 10u} 0 {t0 + 2 * frame - 9.99u} {vdd_core})

.tran 100n {t0 + 4 * frame + 1u}
.save v(outp) v(outn) v(valid) v(test_pol) v(test_sel)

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
meas tran v_pos   find vout when v(valid)=0.6 fall=1
meas tran v_neg   find vout when v(valid)=0.6 fall=2
meas tran v_test1 find vout when v(valid)=0.6 fall=3
meas tran v_test2 find vout when v(valid)=0.6 fall=4
meas tran pol1    find v(test_pol) when v(test_sel)=0.6 rise=1
let slope_mv_mt = 1000 * (v_pos - v_neg) / 20
let sign = 1
if pol1 < 0.6
  let sign = -1
end
let test_mt   = sign * 1000 * (v_test1 - v_test2) / 2 / slope_mv_mt
let error_pct = 100 * (test_mt - 5) / 5
print slope_mv_mt test_mt error_pct
.endc
.end
