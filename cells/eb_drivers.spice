* easbridge phase drivers

* one phase, true and complement
.subckt eb_phase_driver vdd vss in out out_b
xn1 out_b in vss vss sg13_lv_nmos w=0.6u l=0.13u       ; first stage, light load on the logic
xp1 out_b in vdd vdd sg13_lv_pmos w=1.2u l=0.13u       ; twice the NMOS width for equal edges
xn2 out out_b vss vss sg13_lv_nmos w=0.6u l=0.13u      ; true output, under 1 ns into 100 fF of switch gates
xp2 out out_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw1 out_b vss 2f                                      ; wire load estimate
cw2 out vss 2f                                        ; wire load estimate
.ends eb_phase_driver

.subckt eb_drivers vdd vss hold1_i az1_i reset_i share_i purge_i excite_i transfer1_i sample2_i
+ integrate2_i strobe_i dacp_i dacn_i span_i init_i
+ hold1 hold1_b az1 az1_b reset reset_b share share_b purge purge_b excite excite_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b strobe strobe_b
+ dacp dacp_b dacn dacn_b span span_b init init_b

* buffer every phase
xhold1 vdd vss hold1_i hold1 hold1_b eb_phase_driver
xaz1 vdd vss az1_i az1 az1_b eb_phase_driver
xreset vdd vss reset_i reset reset_b eb_phase_driver
xshare vdd vss share_i share share_b eb_phase_driver
xpurge vdd vss purge_i purge purge_b eb_phase_driver
xexcite vdd vss excite_i excite excite_b eb_phase_driver
xtransfer1 vdd vss transfer1_i transfer1 transfer1_b eb_phase_driver
xsample2 vdd vss sample2_i sample2 sample2_b eb_phase_driver
xintegrate2 vdd vss integrate2_i integrate2 integrate2_b eb_phase_driver
xstrobe vdd vss strobe_i strobe strobe_b eb_phase_driver
xdacp vdd vss dacp_i dacp dacp_b eb_phase_driver
xdacn vdd vss dacn_i dacn dacn_b eb_phase_driver
xspan vdd vss span_i span span_b eb_phase_driver
xinit vdd vss init_i init init_b eb_phase_driver
.ends eb_drivers
