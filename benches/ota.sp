* OTA DC gain against output swing

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* supplies, each OTA on its own so that its current can be read
vsupply vdd 0 {vdd}
vsupply1 vdd1 0 {vdd}
vsupply2 vdd2 0 {vdd}

* bias and common mode from the chip's generator
xbias vdd 0 vcm ib1 ib2 eb_bias
vmeter1 ibias1 ib1 0
vmeter2 ibias2 ib2 0

* differential output target, swept by .dc
vtarget target 0 0

* OTA1 under test, the core of eb_int1 with estimated wire loads, on ib1
xota1 vdd1 0 inp1 inn1 outp1 outn1 cmfb1 vbcm1 ibias1 eb_ota branch=2

* OTA2 under test, the eb_ota of eb_int2 with one branch step, on ib2
xota2 vdd2 0 inp2 inn2 outp2 outn2 cmfb2 vbcm2 ibias2 eb_ota branch=1

* Servo the inputs around VCM so that the differential output follows the
* target. The OTA gain is then the slope of output against input along the
* sweep. The servo is a fixture of the .dc sweep, as no switched-capacitor
* loop holds an operating point in .dc.
bservo1 servo1 0 v = (v(target) - v(outp1) + v(outn1))
bdrivep1 drvp1 0 v = v(vcm) + 0.5*v(servo1)
bdriven1 drvn1 0 v = v(vcm) - 0.5*v(servo1)
rsrcp1 drvp1 inp1 10k
rsrcn1 drvn1 inn1 10k
bservo2 servo2 0 v = (v(target) - v(outp2) + v(outn2))
bdrivep2 drvp2 0 v = v(vcm) + 0.5*v(servo2)
bdriven2 drvn2 0 v = v(vcm) - 0.5*v(servo2)
rsrcp2 drvp2 inp2 10k
rsrcn2 drvn2 inn2 10k

* Hold the output common mode at VCM as the switched-capacitor feedback does
* once its capacitors have settled: cmfb sits at vbcm plus the common-mode
* error. A fixture of the .dc sweep, like the input servo.
bcm1 cmsrc1 0 v = v(vbcm1) + 0.5*(v(outp1) + v(outn1)) - v(vcm)
rcm1 cmsrc1 cmfb1 10k
bcm2 cmsrc2 0 v = v(vbcm2) + 0.5*(v(outp2) + v(outn2)) - v(vcm)
rcm2 cmsrc2 cmfb2 10k

* Load both outputs with the comparator's input pairs, idle as between strobes.
* The integrators' capacitors carry no current in .dc.
vstrobe strobe 0 0
vstrobe_b strobe_b 0 {vdd}
xcomparator vdd 0 outp1 outn1 outp2 outn2 strobe strobe_b decision eb_comparator
cdecision decision 0 5f

.control
* sweep the differential output beyond +/-0.2 V for central differences
dc vtarget -0.22 0.22 0.01
let vod1 = v(outp1) - v(outn1)
let vid1 = v(inp1) - v(inn1)
let vod2 = v(outp2) - v(outn2)
let vid2 = v(inp2) - v(inn2)
let gain1 = deriv(vod1) / deriv(vid1)
let gain2 = deriv(vod2) / deriv(vid2)
let gain1_db = db(gain1)
let gain2_db = db(gain2)
let vocm1 = 0.5*(v(outp1) + v(outn1))
let target_v = v(target)
let idd1 = -i(vsupply1)
let idd2 = -i(vsupply2)

* write the gain table for the model, one row per output step
set wr_singlescale
set wr_vecnames
let ota1_gain_db = gain1_db
let ota2_gain_db = gain2_db
wrdata gain_vs_vout.txt ota1_gain_db ota2_gain_db

* check that the servo tracked and the common mode settled
let track_err = maximum(abs(vod1 - target_v)) + maximum(abs(vod2 - target_v))
let cm_err = maximum(abs(vocm1 - v(vcm)))
if track_err > 5e-3 | cm_err > 20e-3
  echo "error: output did not follow the target (tracking $&track_err V, common mode $&cm_err V)"
  quit 1
end

* Pick the rows at -0.2, -0.1, 0, 0.1 and 0.2 V differential
* (-100 to +100 mV per side).
let index_m100 = 2
let index_m50 = 7
let index_0 = 22
let index_p50 = 37
let index_p100 = 42
let swing1 = gain1_db[index_m100,index_p100]
let swing2 = gain2_db[index_m100,index_p100]
let dc_gain_db = gain1_db[index_0]
let dc_gain_min_db = minimum(swing1)
let ota2_dc_gain_db = gain2_db[index_0]
let ota2_dc_gain_min_db = minimum(swing2)
let ota1_current_ua = idd1[index_0] * 1e6
let ota2_current_ua = idd2[index_0] * 1e6

* Refuse a bias that never started
let ib1_ua = i(vmeter1)*1e6
let ib2_ua = i(vmeter2)*1e6
let ib1_at_zero = ib1_ua[index_0]
let ib2_at_zero = ib2_ua[index_0]
if ib1_at_zero < 0.1 | ib2_at_zero < 0.1
  echo "error: eb_bias did not start (ib1 $&ib1_at_zero uA, ib2 $&ib2_at_zero uA)"
  quit 1
end

* gain table, OTA1
let gain_vout_m100_db = gain1_db[index_m100]
let gain_vout_m50_db = gain1_db[index_m50]
let gain_vout_0_db = gain1_db[index_0]
let gain_vout_p50_db = gain1_db[index_p50]
let gain_vout_p100_db = gain1_db[index_p100]
let vocm_at_zero = vocm1[index_0]
let vcm_at_zero = v(vcm)[index_0]

echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_min_db = $&dc_gain_min_db"
echo "gain_vout_m100_db = $&gain_vout_m100_db"
echo "gain_vout_m50_db = $&gain_vout_m50_db"
echo "gain_vout_0_db = $&gain_vout_0_db"
echo "gain_vout_p50_db = $&gain_vout_p50_db"
echo "gain_vout_p100_db = $&gain_vout_p100_db"
echo "ota2_dc_gain_db = $&ota2_dc_gain_db"
echo "ota2_dc_gain_min_db = $&ota2_dc_gain_min_db"
echo "output_cm_v = $&vocm_at_zero"
echo "vcm_v = $&vcm_at_zero"
echo "ib1_ua = $&ib1_at_zero"
echo "ib2_ua = $&ib2_at_zero"
echo "ota1_current_ua = $&ota1_current_ua"
echo "ota2_current_ua = $&ota2_current_ua"
.endc

.end
