* edge_charge_before.sp   the same edges without the clamps
*-----------------------------------------------------------------------------
* The switch control and matrix of the landing before the clamps, taken from
* its commit by make edge.

.include common/cells.inc
.include ../build/edge/before.spice
.include common/edge.inc

* junctions switched at the spin edge, no clamps
xctrl  vdd 0 vdd_core ph1 ph2 low_core low_core low_core low_core low_core
+      low_core
+      b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b
+      rsth rsthb choph chophb tsel tselb tpol tpolb spin_ctrl_before
xspin  vdd 0 pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 src snk inp inn tinp tinn
+      b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b spin_matrix_before

.include common/edge_measure.inc
.end
