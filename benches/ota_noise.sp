OTA1 noise in transfer and autozero

.option reltol=1e-4

* supply
vsupply vdd 0 {vdd}

* Bias and common mode from the chip's generator, one for each configuration.
* ib2 feeds OTA2, which is left out; its sink is a branch of its own.
xbias1 vdd 0 vcm1 ibias1 ib2_open1 eb_bias
xbias2 vdd 0 vcm ibias2 ib2_open2 eb_bias

* Transfer: C_AZ in series with each input, the sampling network on the summing node
* and Cf1 in feedback. Teraohm resistors only set the operating point.
xtransfer vdd 0 gatep1 gaten1 outp1 outn1 cmfb1 vbcm1 ibias1 eb_ota branch=2
cazp1 vg1p gaten1 {c_az}
cazn1 vg1n gatep1 {c_az}
cfp1 vg1p outp1 {c_f1}
cfn1 vg1n outn1 {c_f1}
csamplep vg1p source 0 {c_in}
csamplen vg1n 0 {c_in}
vinput source 0 dc 0 ac 1
rdcp1 gaten1 outp1 1t
rdcn1 gatep1 outn1 1t
rvgp1 vg1p vcm1 1t
rvgn1 vg1n vcm1 1t
cloadp1 outp1 0 {c_load}
cloadn1 outn1 0 {c_load}

* Hold the output common mode at VCM as the switched-capacitor feedback does
* once settled, a fixture of the operating point
bcm1 cmsource1 0 v = v(vbcm1) + 0.5 * (v(outp1) + v(outn1)) - v(vcm1)
rcm1 cmsource1 cmfb1 10k

* Autozero: unity gain through the autozero switches, summing nodes tied to VCM
xautozero vdd 0 gatep2 gaten2 outp2 outn2 cmfb2 vbcm2 ibias2 eb_ota branch=2
razp gaten2 outp2 {r_switch}
razn gatep2 outn2 {r_switch}
cazp2 vg2p gaten2 {c_az}
cazn2 vg2n gatep2 {c_az}
rtiep vg2p tie {r_switch}
rtien vg2n vcm {r_switch}
vtie tie vcm dc 0 ac 1
cloadp2 outp2 0 {c_load}
cloadn2 outn2 0 {c_load}

* The offset stored is the difference of the two C_AZ voltages.
bstored stored 0 v = v(vg2p) - v(gaten2) - v(vg2n) + v(gatep2)
bcm2 cmsource2 0 v = v(vbcm2) + 0.5 * (v(outp2) + v(outn2)) - v(vcm)
rcm2 cmsource2 cmfb2 10k

.control
noise v(outp1, outn1) vinput dec 20 10k 10g
setplot noise2
let transfer_uv = onoise_total * 1e6
echo "transfer_output_uv = $&transfer_uv"
noise v(stored) vtie dec 20 10k 10g
setplot noise4
let autozero_uv = onoise_total * 1e6
echo "autozero_stored_uv = $&autozero_uv"
.endc
.end
