* amp_offset.sp   amplifier offsets, held chopper states and clocked windows
*-----------------------------------------------------------------------------

.include common/cells.inc
.include ../spice/spin_matrix.spice
.include ../spice/amp.spice

* plates balanced, spin phase 1
.param dr_plate = 0
.param start    = 0
.include common/phase1.inc
vsnk   snkb snk 0

* ------------------------------------------------------------------ timing --
* Held states end at t_a (chopper A) and t_b (chopper B). Each window starts
* when reset falls and lasts 64 us, after 4 us of reset in state A.
.param edge  = 5n
.param t_a   = 36u
.param t_b   = 44u
.param tw1   = {t_b + 4u}
.param tw2   = {tw1 + 68u}
.param tw3   = {tw2 + 68u}
.param t_end = {tw3 + 64u + 10n}
.param open  = 10n
.param close = 20n
.csparam t_a = {t_a}
.csparam t_b = {t_b}
.csparam tw1 = {tw1}
.csparam tw2 = {tw2}
.csparam tw3 = {tw3}

* ---------------------------------------------------------------- controls --
* Reset and chopper repeat every 68 us from t_b on: 4 us of reset in state A,
* then the window in the frame's order A B B A, 8 us between edges.
vrst   rst_src 0 pwl(0 0 {t_ramp} {vdd}
+      {tw1 - edge/2} {vdd} {tw1 + edge/2} 0
+      {tw1 + 64u - edge/2} 0 {tw1 + 64u + edge/2} {vdd} {tw2 - edge/2} {vdd})
+      r={tw1 - edge/2}
rrst   rst_src rst 1k
vrstb  rstb_src 0 pwl(0 0
+      {tw1 - edge/2} 0 {tw1 + edge/2} {vdd}
+      {tw1 + 64u - edge/2} {vdd} {tw1 + 64u + edge/2} 0 {tw2 - edge/2} 0)
+      r={tw1 - edge/2}
rrstb  rstb_src rstb 1k

vchop  chop_src 0 pwl(0 0 {t_a - edge/2} 0 {t_a + edge/2} {vdd}
+      {t_b - edge/2} {vdd} {t_b + edge/2} 0
+      {tw1 +  4u - edge/2} 0 {tw1 +  4u + edge/2} {vdd}
+      {tw1 + 12u - edge/2} {vdd} {tw1 + 12u + edge/2} 0
+      {tw1 + 20u - edge/2} 0 {tw1 + 20u + edge/2} {vdd}
+      {tw1 + 28u - edge/2} {vdd} {tw1 + 28u + edge/2} 0
+      {tw1 + 36u - edge/2} 0 {tw1 + 36u + edge/2} {vdd}
+      {tw1 + 44u - edge/2} {vdd} {tw1 + 44u + edge/2} 0
+      {tw1 + 52u - edge/2} 0 {tw1 + 52u + edge/2} {vdd}
+      {tw1 + 60u - edge/2} {vdd} {tw1 + 60u + edge/2} 0 {t_b + 68u + edge/2} 0)
+      r={t_b + edge/2}
rchop  chop_src chop 1k
vchopb chopb_src 0 pwl(0 0 {t_ramp} {vdd} {t_a - edge/2} {vdd} {t_a + edge/2} 0
+      {t_b - edge/2} 0 {t_b + edge/2} {vdd}
+      {tw1 +  4u - edge/2} {vdd} {tw1 +  4u + edge/2} 0
+      {tw1 + 12u - edge/2} 0 {tw1 + 12u + edge/2} {vdd}
+      {tw1 + 20u - edge/2} {vdd} {tw1 + 20u + edge/2} 0
+      {tw1 + 28u - edge/2} 0 {tw1 + 28u + edge/2} {vdd}
+      {tw1 + 36u - edge/2} {vdd} {tw1 + 36u + edge/2} 0
+      {tw1 + 44u - edge/2} 0 {tw1 + 44u + edge/2} {vdd}
+      {tw1 + 52u - edge/2} {vdd} {tw1 + 52u + edge/2} 0
+      {tw1 + 60u - edge/2} 0 {tw1 + 60u + edge/2} {vdd} {t_b + 68u + edge/2} {vdd})
+      r={t_b + edge/2}
rchopb chopb_src chopb 1k

* Junctions of phase 1 closed, and in the second window open from 10 ns
* before to 20 ns after each chopper edge.
vjunc  junc_src 0 pwl(0 0 {t_ramp} {vdd}
+      {tw2 +  4u - open - edge/2} {vdd} {tw2 +  4u - open + edge/2} 0
+      {tw2 +  4u + close - edge/2} 0 {tw2 +  4u + close + edge/2} {vdd}
+      {tw2 + 12u - open - edge/2} {vdd} {tw2 + 12u - open + edge/2} 0
+      {tw2 + 12u + close - edge/2} 0 {tw2 + 12u + close + edge/2} {vdd}
+      {tw2 + 20u - open - edge/2} {vdd} {tw2 + 20u - open + edge/2} 0
+      {tw2 + 20u + close - edge/2} 0 {tw2 + 20u + close + edge/2} {vdd}
+      {tw2 + 28u - open - edge/2} {vdd} {tw2 + 28u - open + edge/2} 0
+      {tw2 + 28u + close - edge/2} 0 {tw2 + 28u + close + edge/2} {vdd}
+      {tw2 + 36u - open - edge/2} {vdd} {tw2 + 36u - open + edge/2} 0
+      {tw2 + 36u + close - edge/2} 0 {tw2 + 36u + close + edge/2} {vdd}
+      {tw2 + 44u - open - edge/2} {vdd} {tw2 + 44u - open + edge/2} 0
+      {tw2 + 44u + close - edge/2} 0 {tw2 + 44u + close + edge/2} {vdd}
+      {tw2 + 52u - open - edge/2} {vdd} {tw2 + 52u - open + edge/2} 0
+      {tw2 + 52u + close - edge/2} 0 {tw2 + 52u + close + edge/2} {vdd}
+      {tw2 + 60u - open - edge/2} {vdd} {tw2 + 60u - open + edge/2} 0
+      {tw2 + 60u + close - edge/2} 0 {tw2 + 60u + close + edge/2} {vdd})
rjunc  junc_src junc 1k
vjuncb juncb_src 0 pwl(0 0
+      {tw2 +  4u - open - edge/2} 0 {tw2 +  4u - open + edge/2} {vdd}
+      {tw2 +  4u + close - edge/2} {vdd} {tw2 +  4u + close + edge/2} 0
+      {tw2 + 12u - open - edge/2} 0 {tw2 + 12u - open + edge/2} {vdd}
+      {tw2 + 12u + close - edge/2} {vdd} {tw2 + 12u + close + edge/2} 0
+      {tw2 + 20u - open - edge/2} 0 {tw2 + 20u - open + edge/2} {vdd}
+      {tw2 + 20u + close - edge/2} {vdd} {tw2 + 20u + close + edge/2} 0
+      {tw2 + 28u - open - edge/2} 0 {tw2 + 28u - open + edge/2} {vdd}
+      {tw2 + 28u + close - edge/2} {vdd} {tw2 + 28u + close + edge/2} 0
+      {tw2 + 36u - open - edge/2} 0 {tw2 + 36u - open + edge/2} {vdd}
+      {tw2 + 36u + close - edge/2} {vdd} {tw2 + 36u + close + edge/2} 0
+      {tw2 + 44u - open - edge/2} 0 {tw2 + 44u - open + edge/2} {vdd}
+      {tw2 + 44u + close - edge/2} {vdd} {tw2 + 44u + close + edge/2} 0
+      {tw2 + 52u - open - edge/2} 0 {tw2 + 52u - open + edge/2} {vdd}
+      {tw2 + 52u + close - edge/2} {vdd} {tw2 + 52u + close + edge/2} 0
+      {tw2 + 60u - open - edge/2} 0 {tw2 + 60u - open + edge/2} {vdd}
+      {tw2 + 60u + close - edge/2} {vdd} {tw2 + 60u + close + edge/2} 0)
rjuncb juncb_src juncb 1k

* field stepped to +10 mT in the reset before the third window
vfield field 0 pwl(0 0 {tw3 - 4u + 50n} 0 {tw3 - 4u + 150n} 10m)

* --------------------------------------------------------------- amplifier --
* as xamp in hall_afe, INP on the inverting side, 1 pF on each output
xamp   vdd 0 iamp vcm inn inp inn inp outp outn outp outn chop chopb rst rstb
+      amp_core
clp    outp 0 1p
cln    outn 0 1p

.options method=gear reltol=1e-4
.tran 100n {t_end}
.save v(inp) v(inn) v(outp) v(outn) v(vdd)

.control
set num_threads=1

* A chopped first stage leaves a residual of a few nanovolts at the sense
* port, which the default vntol (1 uV) and reltol hide. The held states run
* with reltol 1e-5, vntol 1 nV and abstol 10 fA. Runs of seed 1 at tt with
* all three ten times tighter moved the residual by at most 0.05 nV.
* The windows run with reltol 1e-5, against which 1e-4 moved window_slot_ut
* of the same seed by 7 uT.
stop when time > 12u
run
delete all
option reltol=1e-5 vntol=1e-9 abstol=1e-14
stop when time > $&t_b
resume
delete all
option reltol=1e-5 vntol=1e-6 abstol=1e-12
resume

* held states, read at the sense port
let vsense = v(inp) - v(inn)
let read_a = t_a - 10n
let read_b = t_b - 10n
meas tran v_a    find vsense  at=$&read_a
meas tran v_b    find vsense  at=$&read_b
meas tran outp_a find v(outp) at=$&read_a
meas tran outn_a find v(outn) at=$&read_a
meas tran outp_b find v(outp) at=$&read_b
meas tran outn_b find v(outn) at=$&read_b
meas tran vdd_a  find v(vdd)  at=$&read_a

* windows, read as reset rises again
let vout  = v(outp) - v(outn)
let end_1 = tw1 + 64u
let end_2 = tw2 + 64u
let end_3 = tw3 + 64u
meas tran w_zero  find vout    at=$&end_1
meas tran w_slot  find vout    at=$&end_2
meas tran w_full  find vout    at=$&end_3
meas tran outp_1  find v(outp) at=$&end_1
meas tran outn_1  find v(outn) at=$&end_1
meas tran outp_2  find v(outp) at=$&end_2
meas tran outn_2  find v(outn) at=$&end_2
meas tran outp_3  find v(outp) at=$&end_3
meas tran outn_3  find v(outn) at=$&end_3

* An output within 0.2 V of a rail has lost its input. Each offset that
* rests on such a reading prints 1e12, a failing figure.
let rail = vdd_a - 0.2
compose held  values outp_a outn_a outp_b outn_b
compose ends  values outp_1 outn_1 outp_3 outn_3
compose slots values outp_2 outn_2

let chopped_uv  = 1e12
let residual_uv = 1e12
if vecmin(held) > 0.2 & vecmax(held) < rail
  let chopped_uv  = 1e6 * (v_a - v_b) / 2
  let residual_uv = 1e6 * (v_a + v_b) / 2
end

let slope_mv_mt    = 1e12
let window_ut      = 1e12
let window_slot_ut = 1e12
if vecmin(ends) > 0.2 & vecmax(ends) < rail
  let slope_mv_mt = 1000 * (w_full - w_zero) / 10
  let window_ut   = 1e6 * w_zero / slope_mv_mt
  if vecmin(slots) > 0.2 & vecmax(slots) < rail
    let window_slot_ut = 1e6 * w_slot / slope_mv_mt
  end
end
print chopped_uv residual_uv slope_mv_mt window_ut window_slot_ut
.endc
.end
