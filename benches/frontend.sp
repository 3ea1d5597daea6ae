easbridge front-end characterisation

* XSPICE parts cut the time-step tolerance to 1, which triples the run time, so
* xtrtol puts back the usual 7. rshunt gives capacitor-only nodes a DC path for the
* operating point, 10 fA at 0.1 V.
.option method=gear reltol=1e-3 rshunt=1e13 xtrtol=7
.include cells/eb_int2.spice
.include cells/easbridge.spice
.include benches/common/board.spice
.include benches/common/bridge.spice

* decisions forced by the bench: subtract in cycle 1, add in cycle 2
vcomp comp_source 0 pwl(0 {vdd} {comp_flip} {vdd} {comp_flip + 2n} 0)
rcomp comp_source comp 1k

* time points through each sampling, written by the bench script
.include forced_points.inc

.control
save xdut.y1p xdut.y1n xdut.y2p xdut.y2n exp_pad exn_pad transfer1_i integrate2_i
tran 200n {stop_time}
wrdata frontend.txt v(xdut.y1p)-v(xdut.y1n) v(xdut.y2p)-v(xdut.y2n) v(exp_pad)-v(exn_pad) v(transfer1_i) v(integrate2_i)
.endc
.end
