* power.sp   supply power over one frame, less the plate current
*-----------------------------------------------------------------------------
* The plate bias is excluded: vdd times the current that plate A takes in at
* its biased terminals, half the sum of its terminal current magnitudes.

.include common/cells.inc
.include common/frame.inc

.param t0    = 0.5u
.param frame = 68u

vfield field    0 dc 10m
vdir   spin_dir 0 dc 0
vtest  test_en  0 dc 0

.options method=gear reltol=1e-4
.tran 20n {t0 + frame + 1u}
.save v(valid) v(vdd_src) v(core_src) i(vsup) i(vcore) i(vma1) i(vma2) i(vma3) i(vma4)

.control
set num_threads=1
run
meas tran t_start when v(valid)=0.6 fall=1
meas tran t_stop  when v(valid)=0.6 fall=2
let p_supply = -v(vdd_src) * i(vsup) - v(core_src) * i(vcore)
let p_plate  = v(vdd_src) * (abs(i(vma1)) + abs(i(vma2)) + abs(i(vma3)) + abs(i(vma4))) / 2
meas tran supply_w avg p_supply from=$&t_start to=$&t_stop
meas tran plate_w  avg p_plate  from=$&t_start to=$&t_stop
let power_uw       = 1e6 * (supply_w - plate_w)
let plate_power_uw = 1e6 * plate_w
print plate_power_uw power_uw
.endc
.end
