* ----------------------------------------------------------------------------
* spin_matrix.spice   twin-plate bias, link, junction and clamp switches
* ----------------------------------------------------------------------------
* Terminal pairs share a role in every phase: P1 = A1-B2, P2 = A2-B1,
* P3 = A3-B4, P4 = A4-B3. In phase k the pairs k and k+1 take the bias
* (source on the A side, sink on the B side), pair k+2 joins INP and pair
* k+3 joins INN. bk is high when pair k is biased. The link of pair k+2, which
* carries the 18 uA that plate A passes to plate B, is on exactly then, so it
* shares bk. Pair k+1 stays biased across the edge from phase k to k+1, so the
* source and sink never lose their path. The junction switches see only the
* Hall current, and each pair's link error reaches INP in one phase and INN in
* another, so spinning removes it.
*
* A pair's node swings between the bias and the sense potential at its spin
* edges, and the charge that this leaves on INP or INN is the difference of
* the A and B terminal capacitances times the swing. The B terminals carry
* the test switches, the same tgates as the junctions and driven by the same
* gates, so that the two match.
* The Hall current of a sense pair divides between the plates' port
* conductance and the junction switch, 1/(1 + R_on G_D). The test switches
* join the test mirror's outputs (tinp, tinn) to the B terminal of the pair
* that is on INP or INN, so that the test current leaves through the same
* link and junction switch and sees the same divider.
* A clamp joins each pair's A terminal to vcm while the pair is a sense pair
* and both its junctions are open, which is the hold cycle and the instant
* of each spin edge, so that the plates keep their common mode while the
* result is held.

.subckt spin_matrix vdd vss pa1 pa2 pa3 pa4 pb1 pb2 pb3 pb4 src snk inp inn
+ tinp tinn vcm b1 b1b b2 b2b b3 b3b b4 b4b j1 j1b j2 j2b j3 j3b j4 j4b
+ c1 c1b c2 c2b c3 c3b c4 c4b

* bias source, A side
xsrc1  pa1 src  b1  b1b  vdd vss tgate
xsrc2  pa2 src  b2  b2b  vdd vss tgate
xsrc3  pa3 src  b3  b3b  vdd vss tgate
xsrc4  pa4 src  b4  b4b  vdd vss tgate

* bias sink, B side
xsnk1  pb2 snk  b1  b1b  vdd vss tgate
xsnk2  pb1 snk  b2  b2b  vdd vss tgate
xsnk3  pb4 snk  b3  b3b  vdd vss tgate
xsnk4  pb3 snk  b4  b4b  vdd vss tgate

* links
xlnk1  pa1 pb2  b3  b3b  vdd vss tgate
xlnk2  pa2 pb1  b4  b4b  vdd vss tgate
xlnk3  pa3 pb4  b1  b1b  vdd vss tgate
xlnk4  pa4 pb3  b2  b2b  vdd vss tgate

* junctions to INP: pair k in phase k-2
xinp1  pa1 inp  j3  j3b  vdd vss tgate
xinp2  pa2 inp  j4  j4b  vdd vss tgate
xinp3  pa3 inp  j1  j1b  vdd vss tgate
xinp4  pa4 inp  j2  j2b  vdd vss tgate

* junctions to INN: pair k in phase k+1
xinn1  pa1 inn  j2  j2b  vdd vss tgate
xinn2  pa2 inn  j3  j3b  vdd vss tgate
xinn3  pa3 inn  j4  j4b  vdd vss tgate
xinn4  pa4 inn  j1  j1b  vdd vss tgate

* test switches on the B side: the test current into the pair on INP or INN
xtsp1  pb2 tinp j3  j3b  vdd vss tgate
xtsn1  pb2 tinn j2  j2b  vdd vss tgate
xtsp2  pb1 tinp j4  j4b  vdd vss tgate
xtsn2  pb1 tinn j3  j3b  vdd vss tgate
xtsp3  pb4 tinp j1  j1b  vdd vss tgate
xtsn3  pb4 tinn j4  j4b  vdd vss tgate
xtsp4  pb3 tinp j2  j2b  vdd vss tgate
xtsn4  pb3 tinn j1  j1b  vdd vss tgate

* clamps to vcm, pair k on the A side
xclp1  pa1 vcm  c1   c1b  vdd vss clamp_gate
xclp2  pa2 vcm  c2   c2b  vdd vss clamp_gate
xclp3  pa3 vcm  c3   c3b  vdd vss clamp_gate
xclp4  pa4 vcm  c4   c4b  vdd vss clamp_gate

.ends spin_matrix
