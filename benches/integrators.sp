* Integrator charge transfer and sign

.include cells/eb_int2.spice
.include cells/easbridge.spice

.option method=gear reltol=1e-4
.param tclk=488.28125n tcycle={64*tclk} tstart=1u ratio_mvv=5

* host rail ramped from 0 V, with the decoupling of the bench board
vsupply vdd_source 0 pwl(0 0 200n {vdd})
rsupply vdd_source vdd 0.5
crail vdd rail_esr 1n
rrail rail_esr vss 0.5
rvss vss 0 0.1

* Bridge with 5 kOhm arms, package and pads of the bench board
.param arm = 5k
.param imbalance = {ratio_mvv / 1000}
rarm1 exp_board inp_board {arm * (1 - imbalance)}
rarm2 inp_board exn_board {arm * (1 + imbalance)}
rarm3 exp_board inn_board {arm * (1 + imbalance)}
rarm4 inn_board exn_board {arm * (1 - imbalance)}
rreturn exn_board 0 0.05
rexp_pkg exp_board exp_lead 0.1
lexp_pkg exp_lead exp_pad 1n
cexp_pkg exp_lead 0 0.5p
rexn_pkg exn_board exn_lead 0.1
lexn_pkg exn_lead exn_pad 1n
cexn_pkg exn_lead 0 0.5p
rinp_pkg inp_board inp_lead 0.1
linp_pkg inp_lead inp_pad 1n
cinp_pkg inp_lead 0 0.5p
rinn_pkg inn_board inn_lead 0.1
linn_pkg inn_lead inn_pad 1n
cinn_pkg inn_lead 0 0.5p
cpad_exp exp_pad 0 0.3p
cpad_exn exn_pad 0 0.3p
cpad_inp inp_pad 0 0.3p
cpad_inn inn_pad 0 0.3p
xsecondary_inp inp_pad inp 0 rppd l=2u w=1u
xsecondary_inn inn_pad inn 0 rppd l=2u w=1u

* One controller output with 1 ns edges through 200 Ohm, as on the bench board.
* Times are in clock periods from the start of each cycle.
.subckt phase out on=0 off=1 period=64
vlevel level 0 pulse(0 {vdd} {tstart + on*tclk} 1n 1n {(off - on)*tclk - 1n} {period*tclk})
rout level out 200
.ends phase

* Phases of the cycle table. Reset and init come in the first cycle only, and both
* reference plates stay on the bridge return, so the integrators take the
* bridge input alone.
xhold1 hold1_i phase on=0 off=5.5
xaz1 az1_i phase on=0.5 off=5
xreset reset_i phase on=1 off=4 period=6400
xinit init_i phase on=1 off=4 period=6400
xshare share_i phase on=0.5 off=7
xpurge purge_i phase on=0.5 off=4.5
xexcite excite_i phase on=6 off=7
xtransfer1 transfer1_i phase on=8 off=24
xsample2 sample2_i phase on=25 off=41
xintegrate2 integrate2_i phase on=42 off=58
xstrobe strobe_i phase on=59 off=60
rdacp dacp_i 0 200
rdacn dacn_i 0 200
rspan span_i 0 200

* Run the whole converter without its controller. The real sampling network
* takes the bridge, eb_bias biases and eb_drivers switch both integrators, and
* the comparator loads them.
xdut vdd vss exp_pad exn_pad inp inn hold1_i az1_i reset_i share_i purge_i excite_i transfer1_i
+ sample2_i integrate2_i strobe_i dacp_i dacn_i span_i init_i decision easbridge
cdecision decision 0 5f

.control
save xdut.y1p xdut.y1n xdut.y2p xdut.y2n inp inn
tran 5n 95u uic
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let vin = v(inp) - v(inn)

* Start from a supply ramp with every node at 0 V, as at power-up, and
* measure the third cycle, after the bias and common mode have settled.
* Read the values off a uniform time grid; meas would print extra lines.
linearize y1 y2 vin
let grid = 5e-9
let tclk = 488.28125e-9
let tstart = 1e-6
let vin_sampled = vin[floor((tstart + (128 + 6.45)*tclk)/grid)]
let y1_before = y1[floor((tstart + (128 + 7.9)*tclk)/grid)]
let y1_late = y1[floor((tstart + (128 + 20)*tclk)/grid)]
let y1_end = y1[floor((tstart + (128 + 23.95)*tclk)/grid)]
let y2_before = y2[floor((tstart + (64 + 58.5)*tclk)/grid)]
let y2_after = y2[floor((tstart + (128 + 58.5)*tclk)/grid)]

* Expect y1 to rise by (Cs / Cf1) times the sampled input, twice the input.
let y1_step = y1_end - y1_before
let y1_step_mv = 1e3*y1_step
let vin_mv = 1e3*vin_sampled
let y1_step_ratio = y1_step/(2*vin_sampled)
let transfer_change_pct = 100*abs(y1_end - y1_late)/abs(y1_step)

* Take the settling from four samples one period apart before transfer1 opens,
* as the front end's settling bench does. A steady ramp, such as leakage into
* the summing nodes, adds the same amount to each step, so the tail is found
* from the changes of the steps. Steps that do not shrink geometrically bound
* nothing and are reported whole.
let y1_s0 = y1[floor((tstart + (128 + 20.95)*tclk)/grid)]
let y1_s1 = y1[floor((tstart + (128 + 21.95)*tclk)/grid)]
let y1_s2 = y1[floor((tstart + (128 + 22.95)*tclk)/grid)]
let step_a = y1_s1 - y1_s0
let step_b = y1_s2 - y1_s1
let step_c = y1_end - y1_s2
let change_a = step_b - step_a
let change_b = step_c - step_b
let tail = abs(step_c) + abs(step_b)
if change_a = 0
  let tail = abs(change_b)
else
  let shrink = change_b/change_a
  if shrink >= 0 & shrink < 1
    let tail = abs(change_b)*shrink*shrink/((1 - shrink)*(1 - shrink))
  end
end
let transfer_settle_pct = 100*tail/abs(y1_step)
* the slope of the last period, in V/s, which is uV/us
let transfer_ramp_uv_per_us = step_c/tclk
let y2_step_ratio = (y2_after - y2_before)/y1_end
if abs(y1_step_ratio - 1) < 0.2 & abs(y2_step_ratio - 1) < 0.2
  echo "vin_mv = $&vin_mv"
  echo "y1_step_mv = $&y1_step_mv"
  echo "y1_step_ratio = $&y1_step_ratio"
  echo "transfer_settle_pct = $&transfer_settle_pct"
  echo "transfer_change_pct = $&transfer_change_pct"
  echo "transfer_ramp_uv_per_us = $&transfer_ramp_uv_per_us"
  echo "y2_step_ratio = $&y2_step_ratio"
else
  echo "error: integrator steps off by more than 20% or of the wrong sign (y1 $&y1_step_ratio, y2 $&y2_step_ratio)"
end
.endc

.end
