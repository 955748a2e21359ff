* mirror.sp   test mirror alone: its output currents over its input
*-----------------------------------------------------------------------------
* The mirror takes 1 uA at tbias, as plate_bias gives it, and its outputs
* feed two sources at vcm, the potential of the sense nodes in a frame, in
* test mode with pol low: current into its inp port and out of its inn port.
* Unit ratio 1/370 (37 input fingers against 10 in series), 2.70 nA per uA.
* The supply ramps in a transient and the currents are read at its end.

.include common/cells.inc

.param vdd = 3.3

vsup   vdd_src 0 pwl(0 0 10u {vdd})
rsup   vdd_src vdd 1
ibias  vdd tin pwl(0 0 10u 1u)
rbias  vdd tin 50meg
vmi    tin tbias 0
vvcm   vcm_src 0 pwl(0 0 10u {vdd / 2})
rvcm   vcm_src vcm 1k

* controls through 1 kohm: selected, pol low
vhi    hi 0 pwl(0 0 10u {vdd})
rhi    hi high 1k
rlo    0 low 1k

xtest  vdd 0 tbias outp outn vcm high low low high test_mirror

* the sense nodes, held at vcm through ammeters
vmp    outp vcm_o 0
vmn    vcm_o outn 0
vo     vcm_o 0 pwl(0 0 10u {vdd / 2})

.options method=gear reltol=1e-4
.tran 100n 60u
.save i(vmp) i(vmn) i(vmi)

.control
set num_threads=1
run
meas tran i_in  find i(vmi)   at=60u
meas tran i_src find i(vmp)   at=60u
meas tran i_snk find i(vmn)   at=60u
let ratio_src_ppm = 1e6 * i_src / i_in
let ratio_snk_ppm = 1e6 * i_snk / i_in
let ratio_mismatch_pct = 100 * (i_src - i_snk) / (i_src + i_snk) * 2

* error against 1/370, the larger of the two outputs
let error_src_pct = 100 * (ratio_src_ppm / (1e6 / 370) - 1)
let error_snk_pct = 100 * (ratio_snk_ppm / (1e6 / 370) - 1)
let ratio_error_pct = error_src_pct
if abs(error_snk_pct) > abs(error_src_pct)
  let ratio_error_pct = error_snk_pct
end
print ratio_src_ppm ratio_snk_ppm ratio_mismatch_pct ratio_error_pct
.endc
.end
