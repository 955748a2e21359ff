* ----------------------------------------------------------------------------
* spin_ctrl.spice   switch control, 1.2 V logic to vdd
* ----------------------------------------------------------------------------

.subckt spin_ctrl vdd vss vdd_core ph1 ph2 ph3 ph4 rst chop test_sel test_pol
+ b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b
+ rsth rsthb choph chophb tsel tselb tpol tpolb

* bias of pair k, in phases k-1 and k
* Each latch is set by the phases of its pair and reset by the other two,
* straight from the 1.2 V phases, so the gap where one phase hands over to
* the next leaves it unchanged. A latch that is reset opens its switches as
* soon as the new phase arrives, and one that is set closes its switches
* about 0.6 ns later, so a pair's bias and link are never on at once.
xlb1    vdd vss ph4 ph1 ph2 ph3 bias1 bias_latch
xlb2    vdd vss ph1 ph2 ph3 ph4 bias2 bias_latch
xlb3    vdd vss ph2 ph3 ph4 ph1 bias3 bias_latch
xlb4    vdd vss ph3 ph4 ph1 ph2 bias4 bias_latch

* junctions of phase k
* The frame has no hold cycle: the junctions follow the phases in reset as
* in the window, so the plates always have a DC path for their common mode.
* Opened in a hold cycle, they left the plates' bias with none, and at
* ss_3v0_m40c the source and sink fell to 0.31 and 0.11 V within 0.5 us.
* The latch's enable input is tied on (vdd_core) and its hold reset off.
xlj1    vdd vss ph1 vdd_core ph4 ph2 ph3 vss junc1 junc_latch
xlj2    vdd vss ph2 vdd_core ph1 ph3 ph4 vss junc2 junc_latch
xlj3    vdd vss ph3 vdd_core ph2 ph4 ph1 vss junc3 junc_latch
xlj4    vdd vss ph4 vdd_core ph3 ph1 ph2 vss junc4 junc_latch

* reset switch
xrstd   rst_d    rst vdd_core vss sg13g2_buf_2
xrst    rst_n    rst_d vdd_core vss sg13g2_inv_1
xsr     vdd vss vdd_core rst_n ron roff_n skew_shift

* switch gate drivers
* The links of pair k+2 are on exactly while pair k is biased, so both share
* the bias driver of pair k.
xdb1    vdd vss bias1 b1 b1b pair_drive
xdb2    vdd vss bias2 b2 b2b pair_drive
xdb3    vdd vss bias3 b3 b3b pair_drive
xdb4    vdd vss bias4 b4 b4b pair_drive
xdj1    vdd vss junc1 j1 j1b pair_drive
xdj2    vdd vss junc2 j2 j2b pair_drive
xdj3    vdd vss junc3 j3 j3b pair_drive
xdj4    vdd vss junc4 j4 j4b pair_drive
xdr     vdd vss ron rsth rsthb pair_drive

* chopper and test controls, edges mirrored
xlsc    vdd vss vdd_core chop     choph chophb level_shift
xlst    vdd vss vdd_core test_sel tsel  tselb  level_shift
xlsp    vdd vss vdd_core test_pol tpol  tpolb  level_shift

.ends spin_ctrl
