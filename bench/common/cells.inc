* ----------------------------------------------------------------------------
* cells.inc   kit models and leaf cells for a standalone run
* ----------------------------------------------------------------------------
* The sign-off tool drops these lines and supplies the corner's models and
* its own netlists of the cells.

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice

.include ../../build/xschem/plate_bias.spice
.include ../../build/xschem/tgate.spice
.include ../../build/xschem/ota.spice
.include ../../build/xschem/chopper.spice
.include ../../build/xschem/cmfb.spice
.include ../../build/xschem/integ_cap.spice
.include ../../build/xschem/test_mirror.spice
.include ../../build/xschem/level_shift.spice
.include ../../build/xschem/skew_shift.spice
.include ../../build/xschem/bias_latch.spice
.include ../../build/xschem/junc_latch.spice
.include ../../build/xschem/pair_drive.spice
.include ../../build/xschem/vcm_gen.spice
.include ../../build/xschem/clamp_gate.spice
.include ../../build/xschem/clamp_drive.spice
