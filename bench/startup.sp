* startup.sp   settling of bias and common modes after a supply ramp
*-----------------------------------------------------------------------------
* vdd_core ramps from zero in 2 us, vdd and the chip reference in 10 us.
* settle_us counts from the start of the ramps until the plate current stays
* within 1 % of its final value and both common modes (plates' sense nodes,
* amplifier outputs) within 10 mV of theirs.

.include common/cells.inc
.include common/frame.inc

.param t_end = 80u

* supplies from zero, reset held until they are up
.param start  = 0
.param t_rstn = 12u
vfield field    0 dc 0
vdir   spin_dir 0 dc 0
vtest  test_en  0 dc 0

.tran 100n {t_end}
.save v(outp) v(outn) v(xdut.inp) v(xdut.inn) i(vma1) i(vma2) i(vma3) i(vma4)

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

* Spin and chopper edges disturb the plate current and the common modes for
* a few ns, so each is sampled once a clock cycle, 0.2 us after the falling
* edge, where every switch has settled. settle_us is the time of the first
* sample after the last one outside its tolerance.
let plate  = (abs(i(vma1)) + abs(i(vma2)) + abs(i(vma3)) + abs(i(vma4))) / 2
let cm_in  = (v(xdut.inp) + v(xdut.inn)) / 2
let cm_out = (v(outp) + v(outn)) / 2
meas tran plate_end  find plate  at=79.2u
meas tran cm_in_end  find cm_in  at=79.2u
meas tran cm_out_end find cm_out at=79.2u
let last_bad = -1
let cycle = 0
while cycle < 79
  let t_sample = cycle * 1u + 0.2u
  meas tran plate_k  find plate  at=$&t_sample
  meas tran cm_in_k  find cm_in  at=$&t_sample
  meas tran cm_out_k find cm_out at=$&t_sample
  let e_plate = abs(plate_k / plate_end - 1) / 0.01
  let e_in    = abs(cm_in_k - cm_in_end) / 0.01
  let e_out   = abs(cm_out_k - cm_out_end) / 0.01
  if e_plate > 1 | e_in > 1 | e_out > 1
    let last_bad = cycle
  end
  let cycle = cycle + 1
end
let settle_us = (last_bad + 1) + 0.2
print plate_end cm_in_end cm_out_end settle_us
.endc
.end
