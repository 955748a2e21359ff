* slope.sp   output slope from frames at +10 and -10 mT
*-----------------------------------------------------------------------------

.include common/cells.inc
.include common/frame.inc

* frame timing
.param t0    = 0.5u
.param frame = 68u

* field: +10 mT in the first frame, -10 mT in the second
vfield field 0 pwl(0 10m {t0 + frame + 2u} 10m {t0 + frame + 2.1u} -10m)
vdir   spin_dir 0 dc 0
vtest  test_en  0 dc 0

.options method=gear reltol=1e-4
.tran 20n {t0 + 2 * frame + 1u}
.save v(outp) v(outn) v(valid)

.control
set num_threads=1
run
meas tran v_pos find v(outp,outn) when v(valid)=0.6 fall=2
meas tran v_neg find v(outp,outn) when v(valid)=0.6 fall=3
let slope_mv_mt = 1000 * (v_pos - v_neg) / 20
print v_pos v_neg slope_mv_mt
.endc
.end
