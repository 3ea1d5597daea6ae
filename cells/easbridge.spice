* easbridge converter

.subckt easbridge vdd vss exp exn inp inn hold1_i az1_i reset_i share_i purge_i excite_i
+ transfer1_i sample2_i integrate2_i strobe_i dacp_i dacn_i span_i init_i d

* bias and common mode
xbias vdd vss vcm ib1 ib2 eb_bias

* phase buffers
xdrivers vdd vss hold1_i az1_i reset_i share_i purge_i excite_i transfer1_i sample2_i
+ integrate2_i strobe_i dacp_i dacn_i span_i init_i
+ hold1 hold1_b az1 az1_b reset reset_b share share_b purge purge_b excite excite_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b strobe strobe_b
+ dacp dacp_b dacn dacn_b span span_b init init_b eb_drivers

* bridge excitation
xexcite vdd vss excite_b exp exn transfer1 eb_excite

* sampling network and first integrator
xfrontend vdd vss inp inn exp exn y1p y1n vcm ib1
+ hold1 hold1_b az1 reset reset_b share share_b purge purge_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b
+ dacp dacp_b dacn dacn_b span span_b init init_b eb_frontend

* second integrator
xint2 vdd vss y1p y1n y2p y2n vcm ib2 reset reset_b sample2 sample2_b integrate2 integrate2_b init init_b
+ eb_int2

* quantizer
xcomparator vdd vss y1p y1n y2p y2n strobe strobe_b d eb_comparator

* wire loads
cw1 y1p vss 15f                        ; wire load estimate, y1 to integrator 2 and comparator
cw2 y1n vss 15f                        ; wire load estimate
cw3 y2p vss 10f                        ; wire load estimate
cw4 y2n vss 10f                        ; wire load estimate
cw5 vcm vss 20f                        ; wire load estimate, VCM spread over the block
.ends easbridge
