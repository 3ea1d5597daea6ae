* Excitation switch into a 5 kOhm bridge

.option method=gear reltol=1e-4

.param period=488.28n ton=1u
.param tedge=1n rdrive=200

* supply
vsupply vdd 0 {vdd}

* Drive excite for one period and transfer1 over periods 8 to 24, two periods after
* the pulse starts, as the controller does, through the 200 Ohm of a controller output
* and the phase buffers of eb_drivers.
vexcite excite_level 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {ton+period} {vdd} {ton+period+tedge} 0)
rexcite excite_level excite_i {rdrive}
vtransfer transfer_level 0 pwl(0 0 {ton+2*period} 0 {ton+2*period+tedge} {vdd} {ton+18*period} {vdd}
+ {ton+18*period+tedge} 0)
rtransfer transfer_level transfer1_i {rdrive}
xdrivers vdd 0 0 0 0 0 0 excite_i transfer1_i 0 0 0 0 0 0
+ hold1 hold1_b az1 az1_b reset reset_b share share_b purge purge_b excite excite_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b strobe strobe_b
+ dacp dacp_b dacn dacn_b span span_b eb_drivers

* device under test
xdut vdd 0 excite_b exp_die exn_pad transfer1 eb_excite

* measure the switch current
vsense exp_die exp_pad 0

* exp pin: pad and ESD capacitance, bond wire, board
cpad_exp exp_pad 0 2p
rpkg_exp exp_pad exp_pkg 0.3
lpkg_exp exp_pkg exp_board 2n
cboard_exp exp_board 0 3p

* bridge, 5 kOhm arms
rarm1 exp_board inp_board 5k
rarm2 inp_board exn_board 5k
rarm3 exp_board inn_board 5k
rarm4 inn_board exn_board 5k

* exn return to ground
cboard_exn exn_board 0 3p
lpkg_exn exn_board exn_pkg 2n
rpkg_exn exn_pkg exn_pad 0.3
cpad_exn exn_pad 0 2p
rreturn exn_pad 0 1

* bridge outputs, pin and pad load
cboard_inp inp_board 0 3p
lpkg_inp inp_board inp_pkg 2n
rpkg_inp inp_pkg inp_pad 0.3
cpad_inp inp_pad 0 2p
cboard_inn inn_board 0 3p
lpkg_inn inn_board inn_pkg 2n
rpkg_inn inn_pkg inn_pad 0.3
cpad_inn inn_pad 0 2p

.control
set noaskquit
save v(vdd) v(exp_die) v(exn_pad) v(excite_b) v(transfer1) v(xdut.gate) i(vsupply) i(vsense)
tran 0.05n 31.25u 0 0.1n

* find the pulse edges
let input_level = v(excite_b) / v(vdd)
meas tran t_on when input_level=0.5 fall=1
meas tran t_off when input_level=0.5 rise=1
let tie_level = v(transfer1) / v(vdd)
meas tran t_tie_on when tie_level=0.5 rise=1
meas tran t_tie_off when tie_level=0.5 fall=1
let t_transfer_end = t_tie_off - 2n
let t_end = t_off - 2n
let t_cycle = 31.25u

* gate edges of the switch
let gate_level = v(xdut.gate) / v(vdd)
meas tran t_gate_on when gate_level=0.1 fall=1
meas tran t_gate_off when gate_level=0.9 rise=1
let gate_on_ns = (t_gate_on - t_on) * 1e9
let gate_off_ns = (t_gate_off - t_off) * 1e9

* switch resistance at the end of the pulse
meas tran v_rail find v(vdd) at=$&t_end
meas tran v_exp find v(exp_die) at=$&t_end
meas tran i_sw find i(vsense) at=$&t_end
let r_on = (v_rail - v_exp) / i_sw

* settle within 0.01 percent of the end value
let deviation = abs(v(exp_die) - v_exp) / v_exp
meas tran t_last when deviation=1e-4 cross=last from=$&t_on to=$&t_end
let settle = (t_last - t_on) * 1e9

* exp across the bridge at the end of the transfer, tie on
let across = v(exp_die) - v(exn_pad)
meas tran v_transfer find across at=$&t_transfer_end
let exp_transfer_uv = v_transfer * 1e6

* break before make: the tie closes after the switch gate is back at the rail
let tie_gap_ns = (t_tie_on - t_gate_off) * 1e9

* average supply current over one cycle
meas tran q_cycle integ i(vsupply) from=0 to=$&t_cycle
let i_avg = -q_cycle / t_cycle * 1e6

* leakage when off, just before the next pulse
meas tran i_leak find i(vsense) at=30u
let leak_na = i_leak * 1e9

if (i_sw < 200u) or (i_sw > 300u)
  echo "excite bench: switch current out of range, no figures"
  quit 1
end
if tie_gap_ns < 100
  echo "excite bench: the tie closes $&tie_gap_ns ns after the switch opens, no figures"
  quit 1
end
echo "r_on_ohm = $&r_on"
echo "exp_settle_ns = $&settle"
echo "excite_avg_ua = $&i_avg"
echo "excite_leak_na = $&leak_na"
echo "gate_on_ns = $&gate_on_ns"
echo "gate_off_ns = $&gate_off_ns"
echo "exp_final_v = $&v_exp"
echo "exp_transfer_uv = $&exp_transfer_uv"
echo "tie_gap_ns = $&tie_gap_ns"
quit 0
.endc

.end
