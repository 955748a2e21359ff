* edge_charge.sp   charge of one forward and one reverse spin edge
*-----------------------------------------------------------------------------

.include common/cells.inc
.include ../spice/spin_ctrl.spice
.include ../spice/spin_matrix.spice
.include common/edge.inc

* window cycle, with the clamps
xctrl  vdd 0 vdd_core ph1 ph2 low_core low_core low_core low_core low_core
+      low_core low_core
+      b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b c1 c1b c2 c2b c3 c3b c4 c4b
+      rsth rsthb choph chophb tsel tselb tpol tpolb trim_on trim_off spin_ctrl
xspin  vdd 0 pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 src snk inp inn tinp tinn vcm
+      b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b
+      c1 c1b c2 c2b c3 c3b c4 c4b spin_matrix

.include common/edge_measure.inc
.end
