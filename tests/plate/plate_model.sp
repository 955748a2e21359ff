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

.control
set num_threads=1
pre_osdi ../../build/hall_plate.osdi
op
let idiff = i(vs4) - i(vs3)
let s_i_pct_per_t = 100 * idiff / (36e-6 * 0.01)
print s_i_pct_per_t
let twin_hall_na = 1e9 * (i(vjp) - i(vjn))
print twin_hall_na

* port conductance of one plate, then of the twin (two in parallel)
ac lin 1 1 1
let g_plate_us = 1e6 * real(-i(vdiff))
let g_twin_us = 2 * g_plate_us
print g_plate_us g_twin_us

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
.endc
.end
