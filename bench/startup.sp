* startup.sp   settling of bias and common modes after a supply ramp
*-----------------------------------------------------------------------------
* vdd, vdd_core and the chip reference ramp from zero in 10 us. settle_us is
* the last time, counted from the start of the ramp, at which the plate
* current leaves 1 % of its final value or either common mode (plates' sense
* nodes, amplifier outputs) leaves 10 mV of its final value.

.include common/cells.inc
.include common/frame.inc

.param t_end = 80u

* supplies from zero, reset held until they are up
.param start  = 0
.param t_rstn = 12u
vfield field    0 dc 0
vdir   spin_dir 0 dc 0
vtest  test_en  0 dc 0

.options method=gear reltol=1e-4
.tran 20n {t_end}
.save v(outp) v(outn) v(xdut.inp) v(xdut.inn) i(vma1) i(vma2) i(vma3) i(vma4)

.control
set num_threads=1
run
let plate   = (abs(i(vma1)) + abs(i(vma2)) + abs(i(vma3)) + abs(i(vma4))) / 2
let cm_in   = (v(xdut.inp) + v(xdut.inn)) / 2
let cm_out  = (v(outp) + v(outn)) / 2
let n       = length(plate) - 1
let e_plate = abs(plate / plate[n] - 1) / 0.01
let e_in    = abs(cm_in - cm_in[n]) / 0.01
let e_out   = abs(cm_out - cm_out[n]) / 0.01
meas tran t_plate when e_plate=1 cross=last
meas tran t_in    when e_in=1    cross=last
meas tran t_out   when e_out=1   cross=last
let settle = t_plate
if t_in > settle
  let settle = t_in
end
if t_out > settle
  let settle = t_out
end
let settle_us = 1e6 * settle
print t_plate t_in t_out settle_us
.endc
.end
