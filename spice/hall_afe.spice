* ----------------------------------------------------------------------------
* hall_afe.spice   current-mode Hall read-out front end, top level
* ----------------------------------------------------------------------------

.include spin_matrix.spice
.include spin_ctrl.spice
.include amp.spice

.subckt hall_afe vdd vss vdd_core iref pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 outp outn
+ rst hold ph1 ph2 ph3 ph4 chop test_sel test_pol

* control, 1.2 V logic to vdd
xctrl  vdd vss vdd_core ph1 ph2 ph3 ph4 rst hold chop test_sel test_pol
+      b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b c1 c1b c2 c2b c3 c3b c4 c4b
+      rsth rsthb choph chophb tsel tselb tpol tpolb trim_on trim_off
+      spin_ctrl

* plates' switches
xspin  vdd vss pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 src snk inp inn tinp tinn vcm
+      b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b
+      c1 c1b c2 c2b c3 c3b c4 c4b spin_matrix

* bias and references
xbias  vdd vss iref src snk inp inn vcm iamp tbias trim_on trim_off plate_bias
xvcm   vdd vss vcm vcm_gen
* The mirror's inp and inn outputs feed the test switches of the spin
* matrix (tinp, tinn), which join them to the pairs on INP and INN.
xtest  vdd vss tbias tinp tinn vcm tsel tselb tpol tpolb test_mirror

* integrator
* A positive field drives Hall current out of INP, so INP goes to the
* amplifier's inverting side to give a positive slope.
xamp   vdd vss iamp vcm inn inp outp outn choph chophb rsth rsthb amp

* estimated wire loads
* Plate routes run about 300 um from the plates to the switch matrix, src and
* snk about 400 um across it, INP and INN about 200 um on to the chopper,
* at some 0.1 fF/um of metal 2 over substrate.
xwa1   pa1  vss cparasitic C=30f
xwa2   pa2  vss cparasitic C=30f
xwa3   pa3  vss cparasitic C=30f
xwa4   pa4  vss cparasitic C=30f
xwb1   pb1  vss cparasitic C=30f
xwb2   pb2  vss cparasitic C=30f
xwb3   pb3  vss cparasitic C=30f
xwb4   pb4  vss cparasitic C=30f
xwsrc  src  vss cparasitic C=40f
xwsnk  snk  vss cparasitic C=40f
xwinp  inp  vss cparasitic C=20f
xwinn  inn  vss cparasitic C=20f

.ends hall_afe
