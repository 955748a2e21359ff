* power.sp   supply power over one frame, less the plate current
*-----------------------------------------------------------------------------
* The plate bias is excluded: vdd times the current that plate A takes in at
* its biased terminals, half the sum of its terminal current magnitudes. The
* average runs over the first frame, its 68 clock cycles up to the fall of
* valid at its end.

.include common/cells.inc
.include common/frame.inc


vfield field    0 pwl(0 0 {t_rstn} 0 {t_rstn + 0.1u} 10m)
vdir   spin_dir 0 dc 0
vtest  test_en  0 dc 0

.tran 100n {t0 + frame + 1u}
.save v(valid) v(vdd_src) v(core_src) i(vsup) i(vcore) i(vma1) i(vma2) i(vma3) i(vma4)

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
meas tran t_stop  when v(valid)=0.6 fall=1
let t_start = t_stop - 68u
let p_supply = -v(vdd_src) * i(vsup) - v(core_src) * i(vcore)
let p_plate  = v(vdd_src) * (abs(i(vma1)) + abs(i(vma2)) + abs(i(vma3)) + abs(i(vma4))) / 2
meas tran supply_w avg p_supply from=$&t_start to=$&t_stop
meas tran plate_w  avg p_plate  from=$&t_start to=$&t_stop
let power_uw       = 1e6 * (supply_w - plate_w)
let plate_power_uw = 1e6 * plate_w
print plate_power_uw power_uw
.endc
.end
