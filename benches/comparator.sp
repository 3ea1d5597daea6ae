* Comparator decisions driven by the integrators

* Use the conversion bench's tolerances, so that a decision resolved here is
* resolved there. rshunt gives the floating top plates a DC path for the
* operating point, and xtrtol does nothing without XSPICE parts.
.option method=gear reltol=1e-3 rshunt=1e13 xtrtol=7
.include cells/eb_int1.spice
.include cells/eb_int2.spice

* Cycle 0 starts two periods before the run, so that the operating point is
* found in reset and autozero as in periods 2 to 4 of a first cycle. Four
* warm-up cycles precede the cases, as in the converter, because the common
* mode of y1 starts about 0.14 V below VCM and halves its distance each cycle,
* and the comparator weighs each input pair by its common mode.
.param tclk=488.28125n cycle={64*tclk} first={-2*tclk} warmup=4 ncase=10
.param stop_time={first + (warmup + ncase - 1)*cycle + 62*tclk}
.csparam tclk={tclk}
.csparam cycle={cycle}
.csparam first={first}
.csparam warmup={warmup}
.csparam ncase={ncase}
.csparam stop_time={stop_time}

* meter the comparator's supply apart
vsupply vdd 0 {vdd}
vmeter vdd vdd_comparator 0

* bias and common mode from eb_bias
xbias vdd 0 vcm ib1 ib2 eb_bias

* drive the converter's phases with the controller's 1 ns edges and 200 Ohm
vhold1 hold1_l 0 pulse({vdd} 0 {first + 5.5*tclk} 1n 1n {58.5*tclk - 1n} {cycle})
vaz1 az1_l 0 pulse({vdd} 0 {first + 5*tclk} 1n 1n {59.5*tclk - 1n} {cycle})
vreset reset_l 0 pwl(0 {vdd} {first + 4*tclk} {vdd} {first + 4*tclk + 1n} 0)
vinit init_l 0 pwl(0 {vdd} {first + 4*tclk} {vdd} {first + 4*tclk + 1n} 0)
vtransfer1 transfer1_l 0 pulse(0 {vdd} {first + 8*tclk} 1n 1n {16*tclk - 1n} {cycle})
vsample2 sample2_l 0 pulse(0 {vdd} {first + 25*tclk} 1n 1n {16*tclk - 1n} {cycle})
vintegrate2 integrate2_l 0 pulse(0 {vdd} {first + 42*tclk} 1n 1n {16*tclk - 1n} {cycle})
vstrobe strobe_l 0 pulse(0 {vdd} {first + 59*tclk} 1n 1n {tclk - 1n} {cycle})
vshare share_l 0 pulse(0 {vdd} {first + 64.5*tclk} 1n 1n {6.5*tclk - 1n} {cycle})
vpurge purge_l 0 pulse(0 {vdd} {first + 64.5*tclk} 1n 1n {4*tclk - 1n} {cycle})
rhold1 hold1_l hold1_i 200
raz1 az1_l az1_i 200
rreset reset_l reset_i 200
rinit init_l init_i 200
rtransfer1 transfer1_l transfer1_i 200
rsample2 sample2_l sample2_i 200
rintegrate2 integrate2_l integrate2_i 200
rstrobe strobe_l strobe_i 200
rshare share_l share_i 200
rpurge purge_l purge_i 200

* buffer the phases, excitation and reference selection held low
xdrivers vdd 0 hold1_i az1_i reset_i share_i purge_i 0 transfer1_i sample2_i integrate2_i strobe_i 0 0 0 init_i
+ hold1 hold1_b az1 az1_b reset reset_b share share_b purge purge_b excite excite_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b strobe strobe_b
+ dacp dacp_b dacn dacn_b span span_b init init_b eb_drivers

* Integrator 1 takes its charge from two capacitors whose bottom plates a source
* moves during transfer, in place of the sampler. From the summing nodes on, both
* integrators are the converter's, so y1 and y2 reach the comparator through the
* OTAs' own output impedance in the hold configuration, with Cf1, Cf2, the 0.5 pF
* y1 loads, the common-mode sense capacitors and the second integrator's sampling
* capacitors on y1 during sample2. A unity-gain follower would need a common-mode
* loop of its own and would show a different output impedance.
xcsp topp bottomp cap_cmim w=51.59u l=51.59u  ; 4 pF, the narrow span's 64 input units
xcsn topn bottomn cap_cmim w=51.59u l=51.59u  ; 4 pF

* Short the top plates and tie them to VCM in every cycle, with the sampler's own
* switches. Left floating, at ss MOS with bcs passives and 85 C they took y1's
* common mode 73 mV below y2's, and the comparator, which weighs each pair by its
* common mode, decided +6.9 mV the wrong way.
xshn topp share topn 0 sg13_lv_nmos w=0.5u l=0.13u    ; as in eb_sampler
xshp topp share_b topn vdd sg13_lv_pmos w=1u l=0.13u  ; as in eb_sampler
xpgp topp purge vcm 0 sg13_lv_nmos w=0.5u l=0.13u     ; as in eb_sampler
xpgn topn purge vcm 0 sg13_lv_nmos w=0.5u l=0.13u     ; as in eb_sampler
xint1 vdd 0 topp topn y1p y1n vcm ib1 hold1 hold1_b az1 reset reset_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b init init_b eb_int1
xint2 vdd 0 y1p y1n y2p y2n vcm ib2 reset reset_b sample2 sample2_b integrate2 integrate2_b init init_b
+ eb_int2

* device under test
xdut vdd_comparator 0 y1p y1n y2p y2n strobe strobe_b d eb_comparator

* load with wire and the controller's input
cw1 y1p 0 15f  ; wire load estimate, as in the converter
cw2 y1n 0 15f  ; wire load estimate
cw3 y2p 0 10f  ; wire load estimate
cw4 y2n 0 10f  ; wire load estimate
cload d 0 10f  ; logic input and wire

* move the bottom plates by +/-volts in one cycle's transfer
.subckt transfer_step p_in p_out n_in n_out index=0 volts=0
vp p_out p_in pwl(0 0 {first + (64*index + 10)*tclk} 0 {first + (64*index + 10)*tclk + 50n} {volts})
vn n_out n_in pwl(0 0 {first + (64*index + 10)*tclk} 0 {first + (64*index + 10)*tclk + 50n} {-volts})
.ends transfer_step

* Cases 1 to 10 run in cycles 4 to 13. Each sets y1 + y2 at its strobe, in mV,
* with y1 and y2 in brackets.
* 1: +200 (+100, +100), a large input of one sign
* 2 to 5: +5 after a 1, -5 after a 1, -5 after a 0, +5 after a 0, opposite signs
* 6 to 9: -12 after a 1, -5 after a 0, +5 after a 0, +5 after a 1, both of one sign
* 10: 0 (-1.4, +1.4), which must decide in time and is judged only beyond 1 mV
xcase1 0 p1 0 n1 transfer_step index=4 volts=-25.000m
xcase2 p1 p2 n1 n2 transfer_step index=5 volts=36.875m
xcase3 p2 p3 n2 n3 transfer_step index=6 volts=-4.688m
xcase4 p3 p4 n3 n4 transfer_step index=7 volts=-3.594m
xcase5 p4 p5 n4 n5 transfer_step index=8 volts=-3.047m
xcase6 p5 p6 n5 n6 transfer_step index=9 volts=1.852m
xcase7 p6 p7 n6 n7 transfer_step index=10 volts=-2.074m
xcase8 p7 p8 n7 n8 transfer_step index=11 volts=-1.412m
xcase9 p8 p9 n8 n9 transfer_step index=12 volts=0.544m
xcase10 p9 bottomp n9 bottomn transfer_step index=13 volts=0.897m

* Force a time point every 40 ps from 0.5 ns before to 2.6 ns after each strobe
* edge, as the conversion bench does. Each source puts four corners 40 ps apart
* into every cycle, and ngspice lands a time point on each.
.subckt force_four start=0
v0 a 0 pulse(0 1m {start} 40p 40p 40p {cycle})
v1 b 0 pulse(0 1m {start + 160p} 40p 40p 40p {cycle})
v2 c 0 pulse(0 1m {start + 320p} 40p 40p 40p {cycle})
v3 d 0 pulse(0 1m {start + 480p} 40p 40p 40p {cycle})
r0 a 0 1meg  ; any load, the source only marks time
r1 b 0 1meg
r2 c 0 1meg
r3 d 0 1meg
.ends force_four
* The strobe reaches half supply at the drivers' input 0.5 ns into its 1 ns edge.
.param window={first + 59*tclk}
xforce0 force_four start={window}
xforce1 force_four start={window + 640p}
xforce2 force_four start={window + 1280p}
xforce3 force_four start={window + 1920p}
xforce4 force_four start={window + 2560p}

.control
set noaskquit
save v(d) v(strobe_i) v(strobe_b) v(vdd) i(vmeter) v(y1p) v(y1n) v(y2p) v(y2n) v(xdut.set_b) v(xdut.reset_b)
tran 200n $&stop_time

* list the decision each case wants, 2 where it wants none
compose expect values 1 1 0 0 1 0 0 1 1 2
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let total = y1 + y2
let level = v(d) / v(vdd)
let strobe_level = v(strobe_i) / v(vdd)
let strobe_b_level = v(strobe_b) / v(vdd)
let set_level = v(xdut.set_b) / v(vdd)
let reset_level = v(xdut.reset_b) / v(vdd)
let errors = 0
let worst_ns = 0
let kick_mv = 0

* Judge each case against y1 + y2 read 1 ns before its strobe edge, as the
* conversion bench does. A case that lands within 1 mV of zero or on the wrong
* side of it tests nothing, so it counts as an error. The decision must stand
* half a period after the strobe and hold until the next one.
let k = 1
while k le ncase
  let t_from = first + (warmup + k - 1) * cycle + 58.5 * tclk
  let t_to = t_from + tclk
  let t_edge = -1
  let t_strobe = -1
  meas tran t_edge when strobe_level=0.5 rise=1 from=$&t_from to=$&t_to
  meas tran t_strobe when strobe_b_level=0.5 fall=1 from=$&t_from to=$&t_to
  let t_read = t_edge - 1n
  let t_before = t_strobe - 1n
  let t_deadline = t_strobe + 244n
  let t_hold = t_from + cycle
  if t_hold gt stop_time
    let t_hold = stop_time - 1n
  end
  meas tran input find total at=$&t_read
  meas tran y1_read find y1 at=$&t_read
  meas tran y2_read find y2 at=$&t_read
  meas tran previous find level at=$&t_before
  meas tran at_deadline find level at=$&t_deadline
  meas tran at_hold find level at=$&t_hold
  let want = expect[k - 1]
  let decided = at_deadline gt 0.5
  let input_mv = input * 1e3
  echo "case $&k: y1 + y2 = $&input_mv mV, d = $&decided"
  if abs(at_deadline - 0.5) lt 0.25
    let errors = errors + 1
    echo "case $&k: d undecided at the deadline"
  end
  if (at_hold gt 0.5) ne decided
    let errors = errors + 1
    echo "case $&k: d not held to the next strobe"
  end
  if want lt 2
    if abs(input) lt 1m
      let errors = errors + 1
      echo "case $&k: input within 1 mV of zero"
    else
      if (input gt 0) ne want
        let errors = errors + 1
        echo "case $&k: input on the wrong side of zero for this case"
      end
    end
  end
  if abs(input) ge 1m
    if decided ne (input gt 0)
      let errors = errors + 1
      echo "case $&k: decision against the sign of y1 + y2"
    end
  end

  * time d to its new level, or the latch output that fired where d keeps its level
  * Both ends go into one measure, whose result keeps only seven digits.
  let delay = -1
  if (previous gt 0.5) ne decided
    if decided
      meas tran delay trig strobe_b_level val=0.5 fall=1 td=$&t_from targ level val=0.9 rise=1 td=$&t_from
    else
      meas tran delay trig strobe_b_level val=0.5 fall=1 td=$&t_from targ level val=0.1 fall=1 td=$&t_from
    end
  else
    if decided
      meas tran delay trig strobe_b_level val=0.5 fall=1 td=$&t_from targ set_level val=0.5 fall=1 td=$&t_from
    else
      meas tran delay trig strobe_b_level val=0.5 fall=1 td=$&t_from targ reset_level val=0.5 fall=1 td=$&t_from
    end
  end
  if delay lt 0 or delay gt 244n
    let errors = errors + 1
    echo "case $&k: no decision before the deadline"
  else
    let delay_ns = delay * 1e9
    echo "case $&k: decided in $&delay_ns ns"
    if delay_ns gt worst_ns
      let worst_ns = delay_ns
    end
  end

  * find the largest kick on y1 or y2, to 20 ns after the strobe ends
  let t_kick_end = t_edge + tclk + 20n
  meas tran y1_high max y1 from=$&t_edge to=$&t_kick_end
  meas tran y1_low min y1 from=$&t_edge to=$&t_kick_end
  meas tran y2_high max y2 from=$&t_edge to=$&t_kick_end
  meas tran y2_low min y2 from=$&t_edge to=$&t_kick_end
  let excursion = vector(4)
  let excursion[0] = y1_high - y1_read
  let excursion[1] = y1_low - y1_read
  let excursion[2] = y2_high - y2_read
  let excursion[3] = y2_low - y2_read
  let kick = vecmax(abs(excursion)) * 1e3
  if kick gt kick_mv
    let kick_mv = kick
  end
  let k = k + 1
end

* measure energy per decision and the current between strobes
let t_first = first + warmup * cycle
let t_last = stop_time
meas tran q_total integ i(vmeter) from=$&t_first to=$&t_last
let energy_fj = q_total * v(vdd)[0] / ncase * 1e15
let t_idle = first + (warmup + ncase - 1) * cycle + 50 * tclk
let t_idle_end = t_idle + 8 * tclk
meas tran q_idle integ i(vmeter) from=$&t_idle to=$&t_idle_end
let idle_na = q_idle / (8 * tclk) * 1e9

echo "decision_errors = $&errors"
echo "decision_ns = $&worst_ns"
echo "kickback_mv = $&kick_mv"
echo "comparator_energy_fj = $&energy_fj"
echo "comparator_idle_na = $&idle_na"
quit 0
.endc

.end
