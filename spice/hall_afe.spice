* ----------------------------------------------------------------------------
* hall_afe.spice   current-mode Hall read-out front end, top level
* ----------------------------------------------------------------------------

.include spin_matrix.spice
.include spin_ctrl.spice
.include amp.spice

.subckt hall_afe vdd vss vdd_core iref pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 outp outn
+ rst ph1 ph2 ph3 ph4 chop test_sel test_pol

* control, 1.2 V logic to vdd
xctrl  vdd vss vdd_core ph1 ph2 ph3 ph4 rst chop test_sel test_pol
+      b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b
+      rsth rsthb choph chophb tsel tselb tpol tpolb
+      spin_ctrl

* plates' switches
xspin  vdd vss pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 src snk inp inn tinp tinn
+      b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b spin_matrix

* bias and references
xbias  vdd vss iref src snk inp inn vcm iamp tbias plate_bias
xvcm   vdd vss vcm vcm_gen
* The mirror's inp and inn outputs feed the test switches of the spin
* matrix (tinp, tinn), which join them to the pairs on INP and INN.
xtest  vdd vss tbias tinp tinn vcm tsel tselb tpol tpolb test_mirror

* integrator
* A positive field drives Hall current out of INP, so INP goes to the
* amplifier's inverting side to give a positive slope.
xamp   vdd vss iamp vcm inn inp outp outn choph chophb rsth rsthb amp

.ends hall_afe
