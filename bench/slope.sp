* slope.sp   output slope from frames at +10 and -10 mT
*-----------------------------------------------------------------------------

.include common/cells.inc
.include common/frame.inc


* field: +10 mT in the first frame, -10 mT in the second
vfield field 0 pwl(0 0 {t_rstn} 0 {t_rstn + 0.1u} 10m {t0 + frame + 2u} 10m {t0 + frame + 2.1u} -10m)
vdir   spin_dir 0 dc 0
vtest  test_en  0 dc 0

.tran 100n {t0 + 2 * frame + 1u}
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
meas tran v_pos find vout when v(valid)=0.6 fall=1
meas tran v_neg find vout when v(valid)=0.6 fall=2
let slope_mv_mt = 1000 * (v_pos - v_neg) / 20
print v_pos v_neg slope_mv_mt
.endc
.end
