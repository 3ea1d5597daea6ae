* easbridge front end

.subckt eb_frontend vdd vss inp inn exp exn y1p y1n vcm ibias
+ hold1 hold1_b az1 reset reset_b share share_b purge purge_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b
+ dacp dacp_b dacn dacn_b span span_b init init_b

* sampling network
xsampler vdd vss inp inn exp exn topp topn vcm share share_b purge purge_b
+ dacp dacp_b dacn dacn_b span span_b eb_sampler

* first integrator
xint1 vdd vss topp topn y1p y1n vcm ibias hold1 hold1_b az1 reset reset_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b init init_b eb_int1
.ends eb_frontend
