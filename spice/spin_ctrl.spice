* ----------------------------------------------------------------------------
* spin_ctrl.spice   switch control, 1.2 V logic to vdd
* ----------------------------------------------------------------------------

.subckt spin_ctrl vdd vss vdd_core ph1 ph2 ph3 ph4 rst hold chop test_sel test_pol
+ b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b c1 c1b c2 c2b c3 c3b c4 c4b
+ rsth rsthb choph chophb tsel tselb tpol tpolb trim_on trim_off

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

* hold cycle
* hold with rst low is the hold cycle: junctions open, clamps on. hold with
* rst high is the frame's reset, where only the trim is held, and rst alone is
* the power-on reset, where the trim settles freely.
xhc     hc       rst hold vdd_core vss sg13g2_nor2b_1
xhcb    hcb      rst hold vdd_core vss sg13g2_nand2b_1

* junction enables
* A phase's junctions close at its spin edge, except in the hold cycle. The
* latches are set by one gate with their enable tied on, since a set stack of
* two gated devices leaves its middle node floating.
xen1    en1      ph1 hcb vdd_core vss sg13g2_and2_1
xen2    en2      ph2 hcb vdd_core vss sg13g2_and2_1
xen3    en3      ph3 hcb vdd_core vss sg13g2_and2_1
xen4    en4      ph4 hcb vdd_core vss sg13g2_and2_1

* junctions of phase k
xlj1    vdd vss en1 vdd_core ph4 ph2 ph3 hc junc1 junc_latch
xlj2    vdd vss en2 vdd_core ph1 ph3 ph4 hc junc2 junc_latch
xlj3    vdd vss en3 vdd_core ph2 ph4 ph1 hc junc3 junc_latch
xlj4    vdd vss en4 vdd_core ph3 ph1 ph2 hc junc4 junc_latch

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

* clamps
* Pair p is a sense pair while its link is on (bias of pair p+2), and is
* clamped while neither of its junctions (j of phases p+1 and p+2) is closed:
* through the hold cycle, and for the nanosecond of each spin edge between
* the old junctions opening and the new ones closing.
xdc1    vdd vss b3b j2 j3 c1 c1b clamp_drive
xdc2    vdd vss b4b j3 j4 c2 c2b clamp_drive
xdc3    vdd vss b1b j4 j1 c3 c3b clamp_drive
xdc4    vdd vss b2b j1 j2 c4 c4b clamp_drive

* wire loads of the 1.2 V control nets
xwhc    hc     vss cparasitic C=5f
xwhcb   hcb    vss cparasitic C=5f
xwe1    en1    vss cparasitic C=5f
xwe2    en2    vss cparasitic C=5f
xwe3    en3    vss cparasitic C=5f
xwe4    en4    vss cparasitic C=5f

* chopper, trim hold and test controls, edges mirrored
xlsc    vdd vss vdd_core chop     choph chophb level_shift
xlsh    vdd vss vdd_core hold     trim_off trim_on level_shift
xlst    vdd vss vdd_core test_sel tsel  tselb  level_shift
xlsp    vdd vss vdd_core test_pol tpol  tpolb  level_shift

.ends spin_ctrl
