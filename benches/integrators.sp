* Integrator charge transfer and sign

.include cells/eb_int1.spice
.include cells/eb_int2.spice

.option method=gear reltol=1e-4
.param tclk=488.28125n tcycle={64*tclk} vstep=15m

* supply ramp, common mode and bias
vsupply vdd 0 pwl(0 0 200n {vdd})
vvcm vcmsrc 0 0.45
rvcm vcmsrc vcm 100
ibias1 ibias1 0 0.5u
ibias2 ibias2 0 0.5u

* phase drivers with 2 ns edges and 200 Ohm source resistance
.subckt phase out out_b vdd on=0 off=1 period=64
vtrue a 0 pulse(0 {vdd} {on*488.28125n} 2n 2n {(off-on)*488.28125n-2n} {period*488.28125n})
vcomp b 0 pulse({vdd} 0 {on*488.28125n} 2n 2n {(off-on)*488.28125n-2n} {period*488.28125n})
rtrue a out 200
rcomp b out_b 200
.ends phase
xhold1 hold1 hold1_b vdd phase on=0.01 off=5.5
xaz1 az1 az1_b vdd phase on=0.5 off=5
xreset reset reset_b vdd phase on=1 off=4 period=6400
xtransfer1 transfer1 transfer1_b vdd phase on=8 off=24
xsample2 sample2 sample2_b vdd phase on=25 off=41
xintegrate2 integrate2 integrate2_b vdd phase on=42 off=58

* Stand in for the sampler: the top plates are purged to VCM from 0.5 to 6.5
* and the bottom plates carry +/-vstep/2 during excite, so transfer pulls
* Cs vstep/2 out of VG1p and pushes it into VG1n.
.model purge_switch sw(vt=0.6 vh=0.1 ron=1k roff=1e13)
vpurge purge 0 pulse(0 1.2 {0.5*tclk} 2n 2n {6*tclk} {tcycle})
spurgep topp vcm purge 0 purge_switch
spurgen topn vcm purge 0 purge_switch
vbottomp bottomp 0 pulse(0 {vstep/2} {6*tclk} 2n 2n {tclk} {tcycle})
vbottomn bottomn 0 pulse(0 {-vstep/2} {6*tclk} 2n 2n {tclk} {tcycle})
xcsp topp bottomp cap_cmim w=51.59u l=51.59u
xcsn topn bottomn cap_cmim w=51.59u l=51.59u

* integrators and comparator input pairs
xint1 vdd 0 topp topn y1p y1n vcm ibias1 hold1 hold1_b az1 az1_b reset reset_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b eb_int1
xint2 vdd 0 y1p y1n y2p y2n vcm ibias2 reset reset_b sample2 sample2_b integrate2 integrate2_b eb_int2
ccompy1p y1p 0 25f
ccompy1n y1n 0 25f
ccompy2p y2p 0 25f
ccompy2n y2n 0 25f

.control
tran 5n 94u uic
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)

* Start from a supply ramp with every node at 0 V, as at power-up, and
* measure the third cycle, after the bias and common mode have settled.
* Read the values off a uniform time grid; meas would print extra lines.
linearize y1 y2
let grid = 5e-9
let tclk = 488.28125e-9
let y1_before = y1[floor((128 + 7.9)*tclk/grid)]
let y1_late = y1[floor((128 + 20)*tclk/grid)]
let y1_end = y1[floor((128 + 24)*tclk/grid)]
let y2_before = y2[floor((64 + 58.5)*tclk/grid)]
let y2_after = y2[floor((128 + 58.5)*tclk/grid)]

* Expect y1 to rise by 2 Q / Cf1 = (Cs / Cf1) vstep = 2 vstep.
let y1_step = y1_end - y1_before
let y1_step_mv = 1e3*y1_step
let y1_step_ratio = y1_step/(2*15e-3)
let transfer_settle_pct = 100*abs(y1_end - y1_late)/abs(y1_step)
let y2_step_ratio = (y2_after - y2_before)/y1_end
if abs(y1_step_ratio - 1) < 0.2 & abs(y2_step_ratio - 1) < 0.2
  echo "y1_step_mv = $&y1_step_mv"
  echo "y1_step_ratio = $&y1_step_ratio"
  echo "transfer_settle_pct = $&transfer_settle_pct"
  echo "y2_step_ratio = $&y2_step_ratio"
else
  echo "error: integrator steps off by more than 20% or of the wrong sign (y1 $&y1_step_ratio, y2 $&y2_step_ratio)"
end
.endc

.end
