* ----------------------------------------------------------------------------
* amp_fixture.inc   phase-1 plates and bias with ramped supplies
* ----------------------------------------------------------------------------
* The circuit of phase1.inc with the plate-bias sink joined, the supply, the
* reference and the static controls ramping up from zero, and the plates'
* field on node field. An operating point of the amplifier alone can settle
* latched, so a bench that includes this starts its transient from zero
* supplies. The bench drives junc and juncb through 1 kohm.

.param vdd    = 3.3
.param t_ramp = 10u

* supply and reference
vsup   vdd_src 0 pwl(0 0 {t_ramp} {vdd})
rsup   vdd_src vdd 1
iref   iref 0 pwl(0 0 {t_ramp} 4u)
rref   iref 0 50meg

* static controls through 1 kohm: spin phase 1, chopper state A
vhi    hi 0 pwl(0 0 {t_ramp} {vdd})
vlo    lo 0 0
rhi    hi high 1k
rlo    lo low 1k

* plates in spin phase 1
.model plate hall_plate dr={dr_plate}
npa    pa1 pa2 pa3 pa4 field plate
npb    pb1 pb2 pb3 pb4 field plate
xspin  vdd 0 pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 src snk inp inn tinp tinn
+      high low high low low high low high
+      junc juncb low high low high low high spin_matrix

* bias, references, test mirror off
xbias  vdd 0 iref src snk  inp inn vcm iamp tbias plate_bias
xvcm   vdd 0 vcm vcm_gen
xtest  vdd 0 tbias tinp tinn vcm low high low high test_mirror
