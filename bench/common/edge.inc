* ----------------------------------------------------------------------------
* edge.inc   twin plates on the switch matrix, INP and INN on vcm
* ----------------------------------------------------------------------------
* A bench includes this and adds the switch control and matrix under test
* (xctrl, xspin). INP and INN sit on a buffered copy of vcm through
* ammeters, the virtual ground of an ideal integrator, so the charge of a
* spin edge is the integral of their currents. Phase 1 runs until t_forward,
* phase 2 until t_reverse and phase 1 again after it, one forward and one
* reverse edge.

.param vdd       = 3.3
.param vdd_core  = 1.2
.param t_ramp    = 10u
.param t_forward = 40u
.param t_reverse = 42u
.param t_edge    = 2n

* supplies and reference
vsup   vdd_src  0 pwl(0 0 {t_ramp} {vdd})
rsup   vdd_src  vdd 1
cdec   vdd      0 100n
vcore  core_src 0 pwl(0 0 2u {vdd_core})
rcore  core_src vdd_core 1
iref   iref 0 pwl(0 0 {t_ramp} 4u)
rref   iref 0 50meg
vhi    hi 0 pwl(0 0 {t_ramp} {vdd})
rhi    hi high 1k
rlo    0 low 1k
rlc    0 low_core 1k

* spin phases from the sequencer's buffers, through 1 kohm
vph1   ph1_src 0 pwl(0 0 2u {vdd_core} {t_forward} {vdd_core} {t_forward + t_edge} 0
+                    {t_reverse} 0 {t_reverse + t_edge} {vdd_core})
vph2   ph2_src 0 pwl(0 0 {t_forward} 0 {t_forward + t_edge} {vdd_core}
+                    {t_reverse} {vdd_core} {t_reverse + t_edge} 0)
rph1   ph1_src ph1 1k
rph2   ph2_src ph2 1k
cph1   ph1 0 5f
cph2   ph2 0 5f

* plates, balanced, no field
.model plate hall_plate dr=0
npa    pa1 pa2 pa3 pa4 0 plate
npb    pb1 pb2 pb3 pb4 0 plate

* bias, references, test mirror off
xbias  vdd 0 iref src snk inp inn vcm iamp tbias high low plate_bias
xvcm   vdd 0 vcm vcm_gen
xtest  vdd 0 tbias tinp tinn vcm low high low high test_mirror
ramp   iamp 0 100k

* virtual ground
evg    vg 0 vcm 0 1
vmp    inp vg 0
vmn    inn vg 0
