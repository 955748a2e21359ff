* ----------------------------------------------------------------------------
* spin_ctrl.spice   switch control, 1.2 V logic to vdd
* ----------------------------------------------------------------------------

.subckt spin_ctrl vdd vss vdd_core ph1 ph2 ph3 ph4 hold rst chop test_sel test_pol
+ b1 b1b b2 b2b b3 b3b b4 b4b l1 l1b l2 l2b l3 l3b l4 l4b
+ j1 j1b j2 j2b j3 j3b j4 j4b rsth rsthb choph chophb tsel tselb tpol tpolb

* bias of pair k in phases k-1 and k
* A plain OR of the phases glitches low where one phase hands over to the
* next, and the bias switch of the pair that stays biased would open. Each
* pair is held by a NOR latch instead, set in its two phases and reset in
* the other two, so the handover gap leaves it unchanged.
xset1   set1     ph4 ph1 vdd_core vss sg13g2_or2_1
xclr1   clr1     ph2 ph3 vdd_core vss sg13g2_or2_1
xlq1    bias1    clr1 bias1_n vdd_core vss sg13g2_nor2_1
xlqn1   bias1_n  set1 bias1 vdd_core vss sg13g2_nor2_1

xset2   set2     ph1 ph2 vdd_core vss sg13g2_or2_1
xclr2   clr2     ph3 ph4 vdd_core vss sg13g2_or2_1
xlq2    bias2    clr2 bias2_n vdd_core vss sg13g2_nor2_1
xlqn2   bias2_n  set2 bias2 vdd_core vss sg13g2_nor2_1

xset3   set3     ph2 ph3 vdd_core vss sg13g2_or2_1
xclr3   clr3     ph4 ph1 vdd_core vss sg13g2_or2_1
xlq3    bias3    clr3 bias3_n vdd_core vss sg13g2_nor2_1
xlqn3   bias3_n  set3 bias3 vdd_core vss sg13g2_nor2_1

xset4   set4     ph3 ph4 vdd_core vss sg13g2_or2_1
xclr4   clr4     ph1 ph2 vdd_core vss sg13g2_or2_1
xlq4    bias4    clr4 bias4_n vdd_core vss sg13g2_nor2_1
xlqn4   bias4_n  set4 bias4 vdd_core vss sg13g2_nor2_1

* junctions of phase k, open in hold
xhold   hold_b   hold vdd_core vss sg13g2_inv_1
xjunc1  junc1_n  ph1 hold_b vdd_core vss sg13g2_nand2_1
xjunc2  junc2_n  ph2 hold_b vdd_core vss sg13g2_nand2_1
xjunc3  junc3_n  ph3 hold_b vdd_core vss sg13g2_nand2_1
xjunc4  junc4_n  ph4 hold_b vdd_core vss sg13g2_nand2_1

* reset, delayed by a buffer to open together with the junctions at hold
xrstd   rst_d    rst vdd_core vss sg13g2_buf_2
xrst    rst_n    rst_d vdd_core vss sg13g2_inv_1

* Every switch opens early and closes late, from the off side of its
* skewed shifter, so a pair's bias and link are never on together, which
* would short the source to the sink. Pair k+1 stays biased across the
* edge between phases k and k+1, so the source and sink always keep a path.
* The links of pair k+2 are on exactly while pair k is biased, so they share
* its shifter.
xsb1    vdd vss vdd_core bias1_n bon1_n boff1_n skew_shift
xsb2    vdd vss vdd_core bias2_n bon2_n boff2_n skew_shift
xsb3    vdd vss vdd_core bias3_n bon3_n boff3_n skew_shift
xsb4    vdd vss vdd_core bias4_n bon4_n boff4_n skew_shift
xsj1    vdd vss vdd_core junc1_n jon1_n joff1_n skew_shift
xsj2    vdd vss vdd_core junc2_n jon2_n joff2_n skew_shift
xsj3    vdd vss vdd_core junc3_n jon3_n joff3_n skew_shift
xsj4    vdd vss vdd_core junc4_n jon4_n joff4_n skew_shift
xsr     vdd vss vdd_core rst_n   ron_n roff_n skew_shift

* switch gate drivers
xdb1    vdd vss boff1_n bon1_n b1 b1b switch_drive
xdb2    vdd vss boff2_n bon2_n b2 b2b switch_drive
xdb3    vdd vss boff3_n bon3_n b3 b3b switch_drive
xdb4    vdd vss boff4_n bon4_n b4 b4b switch_drive
xdl3    vdd vss boff1_n bon1_n l3 l3b switch_drive
xdl4    vdd vss boff2_n bon2_n l4 l4b switch_drive
xdl1    vdd vss boff3_n bon3_n l1 l1b switch_drive
xdl2    vdd vss boff4_n bon4_n l2 l2b switch_drive
xdj1    vdd vss joff1_n jon1_n j1 j1b switch_drive
xdj2    vdd vss joff2_n jon2_n j2 j2b switch_drive
xdj3    vdd vss joff3_n jon3_n j3 j3b switch_drive
xdj4    vdd vss joff4_n jon4_n j4 j4b switch_drive
xdr     vdd vss roff_n ron_n rsth rsthb switch_drive

* chopper and test controls, edges mirrored
xlsc    vdd vss vdd_core chop     choph chophb level_shift
xlst    vdd vss vdd_core test_sel tsel  tselb  level_shift
xlsp    vdd vss vdd_core test_pol tpol  tpolb  level_shift

.ends spin_ctrl
