* Comparator decisions at 10 uV

.option method=gear reltol=1e-5 vntol=1e-7

.param case_time=1u strobe_delay=0.4u strobe_high=487.28n tedge=1n

* supply
vsupply vdd 0 {vdd}

* integrator outputs, 0.45 V common mode
* Case k holds from k us and expects d = 0 for even k, 1 for odd k. In volts (y1, y2) the cases are
* (-0.1, 0), (+10u, 0), (-10u, 0), (0, +10u), (0, -10u), (+0.2, -0.2+10u), (+0.2, -0.2-10u),
* (-0.2, +0.2+10u), (-0.2, +0.2-10u), (+0.25, -0.25+10u), (-0.25, +0.25-10u), (+5u, +5u), (-5u, -5u).
vy1p y1p_src 0 pwl(0.000u 0.4000000 1.000u 0.4000000 1.010u 0.4500050 2.000u 0.4500050 2.010u 0.4499950 3.000u 0.4499950 3.010u 0.4500000 4.000u 0.4500000 4.010u 0.4500000 5.000u 0.4500000 5.010u 0.5500000 6.000u 0.5500000 6.010u 0.5500000 7.000u 0.5500000 7.010u 0.3500000 8.000u 0.3500000 8.010u 0.3500000 9.000u 0.3500000 9.010u 0.5750000 10.000u 0.5750000 10.010u 0.3250000 11.000u 0.3250000 11.010u 0.4500025 12.000u 0.4500025 12.010u 0.4499975)
vy1n y1n_src 0 pwl(0.000u 0.5000000 1.000u 0.5000000 1.010u 0.4499950 2.000u 0.4499950 2.010u 0.4500050 3.000u 0.4500050 3.010u 0.4500000 4.000u 0.4500000 4.010u 0.4500000 5.000u 0.4500000 5.010u 0.3500000 6.000u 0.3500000 6.010u 0.3500000 7.000u 0.3500000 7.010u 0.5500000 8.000u 0.5500000 8.010u 0.5500000 9.000u 0.5500000 9.010u 0.3250000 10.000u 0.3250000 10.010u 0.5750000 11.000u 0.5750000 11.010u 0.4499975 12.000u 0.4499975 12.010u 0.4500025)
vy2p y2p_src 0 pwl(0.000u 0.4500000 1.000u 0.4500000 1.010u 0.4500000 2.000u 0.4500000 2.010u 0.4500000 3.000u 0.4500000 3.010u 0.4500050 4.000u 0.4500050 4.010u 0.4499950 5.000u 0.4499950 5.010u 0.3500050 6.000u 0.3500050 6.010u 0.3499950 7.000u 0.3499950 7.010u 0.5500050 8.000u 0.5500050 8.010u 0.5499950 9.000u 0.5499950 9.010u 0.3250050 10.000u 0.3250050 10.010u 0.5749950 11.000u 0.5749950 11.010u 0.4500025 12.000u 0.4500025 12.010u 0.4499975)
vy2n y2n_src 0 pwl(0.000u 0.4500000 1.000u 0.4500000 1.010u 0.4500000 2.000u 0.4500000 2.010u 0.4500000 3.000u 0.4500000 3.010u 0.4499950 4.000u 0.4499950 4.010u 0.4500050 5.000u 0.4500050 5.010u 0.5499950 6.000u 0.5499950 6.010u 0.5500050 7.000u 0.5500050 7.010u 0.3499950 8.000u 0.3499950 8.010u 0.3500050 9.000u 0.3500050 9.010u 0.5749950 10.000u 0.5749950 10.010u 0.3250050 11.000u 0.3250050 11.010u 0.4499975 12.000u 0.4499975 12.010u 0.4500025)

* source impedance and integrator output load
ry1p y1p_src y1p 10k
ry1n y1n_src y1n 10k
ry2p y2p_src y2p 10k
ry2n y2n_src y2n 10k
cy1p y1p 0 250f
cy1n y1n 0 250f
cy2p y2p 0 250f
cy2n y2n 0 250f

* strobe pair from the phase drivers
vstrobe strobe_src 0 pulse(0 {vdd} {strobe_delay} {tedge} {tedge} {strobe_high} {case_time})
vstrobe_b strobe_b_src 0 pulse({vdd} 0 {strobe_delay} {tedge} {tedge} {strobe_high} {case_time})
rstrobe strobe_src strobe 200
rstrobe_b strobe_b_src strobe_b 200

* device under test
xdut vdd 0 y1p y1n y2p y2n strobe strobe_b d eb_comparator

* logic input and wire
cload d 0 10f

.control
set noaskquit
save v(d) v(strobe) v(vdd) i(vsupply) v(y1p) v(y1n)
tran 0.1n 13u 0 0.2n

let ncase = 13
compose expect values 0 1 0 1 0 1 0 1 0 1 0 1 0
let level = v(d) / v(vdd)
let strobe_level = v(strobe) / v(vdd)
let errors = 0
let worst_ns = 0

* check each case at the deadline and just before the next strobe
* Case 0 only sets d to 0 from its unknown power-up state, so it has no edge to time.
let k = 0
while k < ncase
  let t_case = k * 1u
  let t_from = t_case + 0.3u
  let t_to = t_case + 0.9u
  let t_edge = -1
  meas tran t_edge when strobe_level=0.5 rise=1 from=$&t_from to=$&t_to
  let t_deadline = t_edge + 244n
  let t_hold = t_case + 1.39u
  if k = ncase - 1
    let t_hold = t_case + 0.99u
  end
  let at_deadline = -1
  let at_hold = -1
  meas tran at_deadline find level at=$&t_deadline
  meas tran at_hold find level at=$&t_hold
  let want = expect[k]
  if (at_deadline > 0.5) ne want
    let errors = errors + 1
    echo "case $&k: d wrong at the deadline"
  end
  if (at_hold > 0.5) ne want
    let errors = errors + 1
    echo "case $&k: d not held to the next strobe"
  end
  if k > 0
    let t_settle = -1
    if want = 1
      meas tran t_settle when level=0.9 rise=1 from=$&t_edge to=$&t_deadline
    else
      meas tran t_settle when level=0.1 fall=1 from=$&t_edge to=$&t_deadline
    end
    if t_settle < 0
      let errors = errors + 1
      echo "case $&k: d did not settle before the deadline"
    else
      let delay_ns = (t_settle - t_edge) * 1e9
      if delay_ns > worst_ns
        let worst_ns = delay_ns
      end
    end
  end
  let k = k + 1
end

* energy per decision and idle current
* Start after case 0 because the set-reset latch can power up balanced and draw crowbar current until the first strobe.
meas tran q_total integ i(vsupply) from=1u to=13u
let energy_fj = -q_total * v(vdd)[0] / (ncase - 1) * 1e15
meas tran q_idle integ i(vsupply) from=12.93u to=12.99u
let idle_na = -q_idle / 60n * 1e9

* differential kickback on y1 in case 3, where y1 is held at zero
let y1_diff = v(y1p) - v(y1n)
meas tran kick_high max y1_diff from=3.3u to=3.99u
meas tran kick_low min y1_diff from=3.3u to=3.99u
let kickback_mv = abs(kick_high) * 1e3
if abs(kick_low) > abs(kick_high)
  let kickback_mv = abs(kick_low) * 1e3
end

echo "decision_errors = $&errors"
echo "decision_ns = $&worst_ns"
echo "comparator_energy_fj = $&energy_fj"
echo "comparator_idle_na = $&idle_na"
echo "kickback_mv = $&kickback_mv"
quit 0
.endc

.end
