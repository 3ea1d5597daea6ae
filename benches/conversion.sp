easbridge 32-cycle conversion

* XSPICE parts cut the time-step tolerance to 1, which triples the run time, so
* xtrtol puts back the usual 7. rshunt gives capacitor-only nodes a DC path for the
* operating point, 10 fA at 0.1 V.
.option method=gear reltol=1e-3 rshunt=1e13 xtrtol=7
.include cells/eb_int2.spice
.include cells/easbridge.spice
.include benches/common/board.spice
.include benches/common/bridge.spice

* comparator decides
rcomp decision comp 100

* time points around each sampling and strobe, written by the bench script
.include forced_points.inc

.control
save xdut.y1p xdut.y1n xdut.y2p xdut.y2n xdut.vcm exp_pad exn_pad transfer1_i valid strobe_i decision
tran 200n {stop_time} {tran_options}
wrdata conversion.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(exp_pad)-v(exn_pad) v(transfer1_i)
+ v(valid) v(strobe_i) v(decision) v(xdut.vcm)
.endc
.end
