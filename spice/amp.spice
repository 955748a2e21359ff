* ----------------------------------------------------------------------------
* amp.spice   chopped integrating amplifier, upper level
* ----------------------------------------------------------------------------

* The core keeps the amplifier's drive (drvp, drvn) apart from the output
* nodes, and the input plates of C_INT (sinp, sinn) apart from the inputs, so
* that a testbench can open the loop there. amp joins them.
.subckt amp_core vdd vss ibias vcm inp inn sinp sinn drvp drvn outp outn
+ chop chopb rst rstb

* choppers and amplifier
* The output chopper sits at the first stage's high-impedance outputs, ahead
* of the followers, so every device of the first stage is chopped. The Miller
* capacitors return to the follower side (fgp, fgn), where they keep their
* sign in both chopper states.
xchin  vdd vss inp inn gp gn chop chopb chopper
xota   vdd vss ibias pb gp gn o1p o1n fgp fgn cmc drvp drvn ota
xchout vdd vss o1p o1n fgp fgn chop chopb chopper

* common mode
xcmfb  vdd vss ibias pb vcm outp outn cmc cmfb

* integrating capacitors
xint   vdd vss sinp sinn outp outn vcm rst rstb integ_cap

.ends amp_core

.subckt amp vdd vss ibias vcm inp inn outp outn chop chopb rst rstb
xcore  vdd vss ibias vcm inp inn inp inn outp outn outp outn chop chopb rst rstb
+      amp_core
.ends amp
