* ----------------------------------------------------------------------------
* phase1.inc   plates, switches and bias held in spin phase 1
* ----------------------------------------------------------------------------
* The switch gates are driven from the bench through 1 kohm, so the loop and
* noise benches need no sequencer. A bench sets dr_plate, adds its own
* amplifier on inp, inn and vcm, joins snkb to snk (directly or through a
* probe), and drives junc and juncb, the junction enable of phase 1 and its
* complement, through 1 kohm.

.param vdd = 3.3

* supply and reference
vsup   vdd_src 0 {vdd}
rsup   vdd_src vdd 1
iref   iref 0 4u
rref   iref 0 50meg

* static controls through 1 kohm: spin phase 1, chopper state A
vhi    hi 0 {vdd}
vlo    lo 0 0
rhi    hi high 1k
rlo    lo low 1k

* plates in spin phase 1, field at 0
.model plate hall_plate dr={dr_plate}
npa    pa1 pa2 pa3 pa4 0 plate
npb    pb1 pb2 pb3 pb4 0 plate
xspin  vdd 0 pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 src snk inp inn tinp tinn
+      high low high low low high low high
+      junc juncb low high low high low high spin_matrix

* bias, references, test mirror off
xbias  vdd 0 iref src snkb inp inn vcm iamp tbias plate_bias
xvcm   vdd 0 vcm vcm_gen
xtest  vdd 0 tbias tinp tinn vcm low high low high test_mirror
