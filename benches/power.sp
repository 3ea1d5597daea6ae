easbridge power in continuous conversion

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

.control
* The bridge current leaves the chip through the exp pin's package inductor, as a
* negative branch current. wrdata would read a second leading minus as a subtraction.
save i(vsupply) transfer1_i lexp_pkg#branch
tran 20n {stop_time}
wrdata power.txt -i(vsupply) v(transfer1_i) lexp_pkg#branch
.endc
.end
