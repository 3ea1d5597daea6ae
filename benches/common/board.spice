* easbridge bench board

* The converter sits on the 1.2 V rail of its host chip, whose regulator and the
* decoupling of the other blocks hold it, so the rail has no bond wire of its own.
* A bench that powers up from discharged capacitors starts the rail at 0 and runs with uic.
vsupply vdd_source 0 pwl(0 {supply_start} 1u {vdd})
rsupply vdd_source vdd 0.5
crail vdd rail_esr 1n
rrail rail_esr vss 0.5
rvss vss 0 0.1

* bridge return; the arms are in a bridge file of their own
rreturn exn_board 0 0.05

* bond wires and package of the four bridge pins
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

* analog pads, loading taken from the pad bench of the kit's analog pad cell
cpad_exp exp_pad 0 0.3p
cpad_exn exn_pad 0 0.3p
cpad_inp inp_pad 0 0.3p
cpad_inn inn_pad 0 0.3p
xsecondary_inp inp_pad inp 0 rppd l=2u w=1u
xsecondary_inn inn_pad inn 0 rppd l=2u w=1u

* The clock reaches only the controller, so it stays digital and adds no analog edges.
aclock 0 clock_d clock_oscillator
.model clock_oscillator d_osc(cntl_array = [-1 1] freq_array = [2.048meg 2.048meg] duty_cycle = 0.5
+ init_phase = 180 rise_delay = 1n fall_delay = 1n)

* reset and pins through a real source impedance
vreset reset_source 0 pwl(0 0 2u 0 2.002u {vdd})
rreset reset_source reset_n 1k
venable enable_source 0 {vdd}
renable enable_source enable 1k
vspan span_source 0 {span_bit * vdd}
rspan span_source span 1k
vshort short_source 0 {vdd}
rshort short_source short_mode 1k

* logic inputs of the controller
ainputs [reset_n enable span short_mode comp] [reset_d enable_d span_d short_d comp_d] to_logic
.model to_logic adc_bridge(in_low = {0.3 * vdd} in_high = {0.7 * vdd})

* controller in Icarus
acontroller [clock_d reset_d enable_d span_d short_d comp_d]
+ [hold1_d az1_d reset1_d init_d share_d purge_d excite_d transfer1_d sample2_d integrate2_d strobe_d dacp_d dacn_d spanq_d
+ valid_d] controller
.model controller d_cosim simulation = "ivlng" sim_args = ["eb_cosim.vvp"]

* controller outputs with real edges
aoutputs [hold1_d az1_d reset1_d init_d share_d purge_d excite_d transfer1_d sample2_d integrate2_d strobe_d dacp_d dacn_d
+ spanq_d valid_d]
+ [hold1_l az1_l reset1_l init_l share_l purge_l excite_l transfer1_l sample2_l integrate2_l strobe_l dacp_l dacn_l spanq_l
+ valid]
+ to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)
rhold1 hold1_l hold1_i 200
raz1 az1_l az1_i 200
rreset1 reset1_l reset_i 200
rinit init_l init_i 200
rshare share_l share_i 200
rpurge purge_l purge_i 200
rexcite excite_l excite_i 200
rtransfer1 transfer1_l transfer1_i 200
rsample2 sample2_l sample2_i 200
rintegrate2 integrate2_l integrate2_i 200
rstrobe strobe_l strobe_i 200
rdacp dacp_l dacp_i 200
rdacn dacn_l dacn_i 200
rspanq spanq_l span_i 200
rvalid valid 0 1meg

* converter under test
xdut vdd vss exp_pad exn_pad inp inn hold1_i az1_i reset_i share_i purge_i excite_i transfer1_i
+ sample2_i integrate2_i strobe_i dacp_i dacn_i span_i init_i decision easbridge
cdecision decision 0 5f
