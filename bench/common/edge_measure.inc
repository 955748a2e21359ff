* ----------------------------------------------------------------------------
* edge_measure.inc   edge charge at INP and INN, in fC
* ----------------------------------------------------------------------------
* Each edge's charge is the integral of the current from 20 ns before it
* to 1 us after it, less the mean current of the 1 us before.

.options method=gear reltol=1e-4 rshunt=1e12
.tran 10n 44u
.save i(vmp) i(vmn)

.control
set num_threads=1
run
let window = 1.02u
let t_forward = 40u
let t_reverse = 42u
foreach edge forward reverse
  let t_from = t_{$edge} - 20n
  let t_to = t_from + window
  let t_base = t_from - 1u
  meas tran qp integ i(vmp) from=$&t_from to=$&t_to
  meas tran qn integ i(vmn) from=$&t_from to=$&t_to
  meas tran ip avg i(vmp) from=$&t_base to=$&t_from
  meas tran in avg i(vmn) from=$&t_base to=$&t_from
  let q_{$edge}_inp_fc = 1e15 * (qp - ip * window)
  let q_{$edge}_inn_fc = 1e15 * (qn - in * window)
  let q_{$edge}_diff_fc = q_{$edge}_inp_fc - q_{$edge}_inn_fc
end
print q_forward_inp_fc q_forward_inn_fc q_forward_diff_fc
print q_reverse_inp_fc q_reverse_inn_fc q_reverse_diff_fc
.endc
