* eb_bias start-up on a supply ramp

.csparam ramp_time={ramp_us}
.option method=gear reltol=1e-4

* Supply ramp through package impedance
vramp src 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply src nl 2
lsupply nl vdd 5n

* Device under test
vmeter vdd vddbias 0
xdut vddbias 0 vcm ib1 ib2 eb_bias

* Hold the beta-multiplier core at zero current through the ramp: both of its
* diodes shorted by switch transistors, driven by a source with 1 ns edges and
* released when the ramp ends, so that only the start-up circuit can kick it.
vhold hold_level 0 pwl(0 {vdd} {ramp_us*1u} {vdd} {ramp_us*1u + 1n} 0)
rhold hold_level hold 1k
vhold_b hold_b_level 0 pwl(0 0 {ramp_us*1u} 0 {ramp_us*1u + 1n} {vdd})
rhold_b hold_b_level hold_b 1k
xholdn xdut.vbn hold 0 0 sg13_lv_nmos w=1u l=0.5u          ; holds vbn at ground
xholdp xdut.vbp hold_b vdd vdd sg13_lv_pmos w=1u l=0.5u    ; holds vbp at the supply

* Load the outputs with the two OTAs, inputs at VCM and common-mode
* control at its reset level, as during the first periods of a conversion
xota1 vdd 0 vcm vcm outp1 outn1 vbcm1 vbcm1 l1 eb_ota branch=2
vsense1 l1 w1 0
rwire1 w1 ib1 1k
xota2 vdd 0 vcm vcm outp2 outn2 vbcm2 vbcm2 l2 eb_ota branch=1
vsense2 l2 w2 0
rwire2 w2 ib2 1k

* Switched-capacitor load on vcm
* Both switches stay open during the ramp, and the first dump comes 0.24 us after it.
bhigh high 0 v=min(1.1, v(vdd))
rcharge high hs 1k
xcharge top chargeb hs hs sg13_lv_pmos w=2u l=0.13u
xdump top dump vcm 0 sg13_lv_nmos w=2u l=0.13u
cload top 0 8p
vdump dump 0 pulse(0 {vdd} {ramp_us*1u+0.244u} 2n 2n 1.95u 31.25u)
vcharge chargeb 0 pulse({vdd} 0 {ramp_us*1u+2.93u} 2n 2n 0.484u 31.25u)

.control
let ramp = ramp_time * 1e-6
let tcycle = 31.25e-6
let tstop = ramp + 10 * tcycle + 0.1e-6
save i(vsense1) i(vsense2) i(vmeter) v(vcm) v(xdut.vref) v(xdut.nr) @n.xdut.xm15.nsg13_lv_nmos[ide]
tran 20n $&tstop 0 0.1u uic

* Take final values at the end of the run
let last = length(time) - 1
let window = (time[last] - ramp) * 1e6
let i1 = i(vsense1)
let i2 = i(vsense2)
let vcore = v(xdut.nr)
let i1_final = i1[last]
let i2_final = i2[last]
let core_final = vcore[last]

* Read the start-up device's drain current inside the kit's model, so that
* the cell is simulated as drawn with no meter of its own
let kick = abs(@n.xdut.xm15.nsg13_lv_nmos[ide])
let tdump = ramp + 9 * tcycle + 0.244e-6
let tend = ramp + 10 * tcycle
let lastcycle = (time ge tdump) * (time le tend)
let kick_end = vecmax(kick * lastcycle)

* A core that never started, or one still moving or with its start-up device
* conducting in the last cycle, takes the whole window after the ramp.
* The start-up device counts as off below 1 % of an output current.
if ( i1_final < 0.1u ) | ( i2_final < 0.1u ) | ( core_final < 20m )
  echo "start-up failed, ib1 $&i1_final A, ib2 $&i2_final A, core $&core_final V"
  let settle = window
else
  let outside1 = abs(i1 / i1_final - 1) gt 0.01
  let outside2 = abs(i2 / i2_final - 1) gt 0.01
  let outsidec = abs(vcore / core_final - 1) gt 0.01
  let kicking = kick gt 0.01 * i1_final
  let outside = (outside1 + outside2 + outsidec + kicking) gt 0
  let tlast = vecmax(outside * time)
  let settle = (tlast - ramp) * 1e6
  if tlast > ramp + 9 * tcycle
    echo "start-up failed, a current is outside its 1 % band or the start-up device conducts in the last cycle"
    let settle = window
  end
  if settle < 0
    let settle = 0
  end
end

* Average vcm and supply current at the end of the last cycle
let tail = (time ge tend - 0.5e-6) * (time le tend)
let vcm_end = mean(v(vcm) * tail) / mean(tail)
let vref_end = mean(v(xdut.vref) * tail) / mean(tail)
let vcm_peak = vecmax(v(vcm) * lastcycle)
let idd = mean(i(vmeter) * lastcycle) / mean(lastcycle)

* Find when vcm is back within 2 mV of its end-of-cycle value
let disturbed = (abs(v(vcm) - vcm_end) gt 2m) * lastcycle
let recover = (vecmax(disturbed * time) - tdump) * 1e6

* Print figures
let vcm_kick = (vcm_peak - vcm_end) * 1e3
let error = (vcm_end - vref_end) * 1e3
let ib1_ua = i1_final * 1e6
let ib2_ua = i2_final * 1e6
let idd_ua = idd * 1e6
let kick_na = kick_end * 1e9
echo "settle_us = $&settle"
echo "startup_device_na = $&kick_na"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "vcm_v = $&vcm_end"
echo "bias_current_ua = $&idd_ua"
echo "vcm_kick_mv = $&vcm_kick"
echo "vcm_error_mv = $&error"
echo "vcm_recover_us = $&recover"
.endc

.end
