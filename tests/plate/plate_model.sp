* plate_model.sp   hall_plate against the hand calculation
*-----------------------------------------------------------------------------
* Terminals 1 and 2 take the bias together and 3, 4 are held at one potential,
* the current mode of the twin plates. Figures print as name = value.

.param ibias = 36u
.param field = 0.01

* plate under test
.model plate hall_plate dr=0
N1 t1 t2 t3 t4 bf plate
vbf   bf 0 {field}
ib    0  t1 {ibias}
vtie  t1 t2 0
vs3   t3 0 1.65
vs4   t4 0 1.65

* twin plates in spin phase 1: source into A1, A2, sink from B2, B1,
* INP junction A3-B4, INN junction A4-B3
.model twin hall_plate dr=0
N3 a1 a1 a3 a4 bf twin
N4 b1 b1 a4 a3 bf twin
itsrc 0 a1 {ibias}
itsnk b1 0 {ibias}
vjp   a3 0 1.65
vjn   a4 0 1.65

* differential port, bias pair open
.model plate2 hall_plate dr=0
N2 u1 u2 u3 u4 0 plate2
vtie2 u1 u2 0
vdiff u3 u4 dc 0 ac 1
rref  u4 0 1e12

* four spin phases of one plate
* Phase k takes the bias into terminals k and k+1 and holds k+2 (m) and
* k+3 (n) at one potential. Its output is I(n) - I(m).
.model spin hall_plate dr=0
N11 p1 p1 m1 n1 bf spin
N12 n2 p2 p2 m2 bf spin
N13 m3 n3 p3 p3 bf spin
N14 p4 m4 n4 p4 bf spin
ip1   0  p1 {ibias}
ip2   0  p2 {ibias}
ip3   0  p3 {ibias}
ip4   0  p4 {ibias}
vm1   m1 0 1.65
vn1   n1 0 1.65
vm2   m2 0 1.65
vn2   n2 0 1.65
vm3   m3 0 1.65
vn3   n3 0 1.65
vm4   m4 0 1.65
vn4   n4 0 1.65

* voltage mode of the cross-plate paper: bias 1 to 3, sense 2, 4 open
N21 r1 r2 r3 r4 0 spin
ir    0  r1 {ibias}
vr3   r3 0 1.65

* well junction, all terminals tied
.model well hall_plate dr=0
N31 w w w w 0 well
vw    w 0 dc 0 ac 1

.control
set num_threads=1
pre_osdi ../../build/hall_plate.osdi
op
let idiff = i(vs4) - i(vs3)
let s_i_pct_per_t = 100 * idiff / (36e-6 * 0.01)
let g_bias_us = 1e6 * 36e-6 / (v(t1) - v(t3))
print s_i_pct_per_t g_bias_us
let twin_hall_na = 1e9 * (i(vjp) - i(vjn))
print twin_hall_na
let hall_ph1_na = 1e9 * (i(vn1) - i(vm1))
let hall_ph2_na = 1e9 * (i(vn2) - i(vm2))
let hall_ph3_na = 1e9 * (i(vn3) - i(vm3))
let hall_ph4_na = 1e9 * (i(vn4) - i(vm4))
print hall_ph1_na hall_ph2_na hall_ph3_na hall_ph4_na

* port conductance of one plate, then of the twin (two in parallel)
ac lin 1 1 1
let g_plate_us = 1e6 * real(-i(vdiff))
let g_twin_us = 2 * g_plate_us
print g_plate_us g_twin_us

* well capacitance at 0 V and at the sense potential
ac lin 1 1meg 1meg
let c_well_ff = 1e15 * imag(-i(vw)) / (2 * pi * 1e6)
print c_well_ff
alter vw dc = 1.65
ac lin 1 1meg 1meg
let c_well_bias_ff = 1e15 * imag(-i(vw)) / (2 * pi * 1e6)
print c_well_bias_ff

* offset resistor for full scale in one spin phase: 5.4 nA, the Hall current of 10 mT
alter vbf dc = 0
set dr = 10
repeat 6
  altermod plate dr = $dr
  op
  let next = $dr * 5.4e-9 / abs(i(vs4) - i(vs3))
  set dr = "$&next"
end
altermod plate dr = $dr
op
let ioff_na = 1e9 * abs(i(vs4) - i(vs3))
let dr_fs_ohm = $dr
print dr_fs_ohm ioff_na

* both plates at that dR: their offsets add in the twin
altermod twin dr = $dr
op
let twin_offset_na = 1e9 * (i(vjp) - i(vjn))
print twin_offset_na

* offset of each spin phase at that dR, and R_offset in the voltage mode
altermod spin dr = $dr
op
let off_ph1_na = 1e9 * (i(vn1) - i(vm1))
let off_ph2_na = 1e9 * (i(vn2) - i(vm2))
let off_ph3_na = 1e9 * (i(vn3) - i(vm3))
let off_ph4_na = 1e9 * (i(vn4) - i(vm4))
let off_sum_na = off_ph1_na + off_ph2_na + off_ph3_na + off_ph4_na
print off_ph1_na off_ph2_na off_ph3_na off_ph4_na off_sum_na
let roff_ohm = (v(r2) - v(r4)) / 36e-6
print roff_ohm
.endc
.end
