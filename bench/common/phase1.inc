* ----------------------------------------------------------------------------
* phase1.inc   plates, switches and bias held in spin phase 1
* ----------------------------------------------------------------------------
* The switch gates are driven from the bench through 1 kohm, so the loop and
* noise benches need no sequencer. A bench sets dr_plate and start, adds its
* own amplifier on inp, inn and vcm, joins snkb to snk (directly or through a
* probe), drives the plates' field node and drives junc and juncb, the
* junction enable of phase 1 and its complement, through 1 kohm.
* The supply, the reference and the static controls rise from start x their
* final value in t_ramp: start = 1 holds them at it for the AC benches, and
* start = 0 ramps them from zero in a transient, since an operating point of
* the amplifier alone can settle latched.

.param vdd    = 3.3
.param t_ramp = 10u
.param rplate = 1

* supply and reference
vsup   vdd_src 0 pwl(0 {start * vdd} {t_ramp} {vdd})
rsup   vdd_src vdd 1
iref   iref 0 pwl(0 {start * 4u} {t_ramp} 4u)
rref   iref 0 50meg

* static controls through 1 kohm: spin phase 1, chopper state A
vhi    hi 0 pwl(0 {start * vdd} {t_ramp} {vdd})
vlo    lo 0 0
rhi    hi high 1k
rlo    lo low 1k

* plates in spin phase 1
.model plate hall_plate dr={dr_plate} rs={18k * rplate} rd={8k * rplate}
npa    pa1 pa2 pa3 pa4 field plate
npb    pb1 pb2 pb3 pb4 field plate
xspin  vdd 0 pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 src snk inp inn tinp tinn vcm
+      high low high low low high low high
+      junc juncb low high low high low high
+      low high low high low high low high spin_matrix

* bias, references, test mirror off
xbias  vdd 0 iref src snkb inp inn vcm iamp tbias high low plate_bias
xvcm   vdd 0 vcm vcm_gen
xtest  vdd 0 tbias tinp tinn vcm low high low high test_mirror
