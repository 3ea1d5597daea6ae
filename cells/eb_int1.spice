* eb_int1 first integrator

* four parallel capacitor units
.subckt eb_int1_cap4 top bottom
xu0 top bottom cap_cmim w=6.4u l=6.4u  ; 62.5 fF unit, the same as the sampling units
xu1 top bottom cap_cmim w=6.4u l=6.4u
xu2 top bottom cap_cmim w=6.4u l=6.4u
xu3 top bottom cap_cmim w=6.4u l=6.4u
.ends eb_int1_cap4

* sixteen parallel capacitor units
.subckt eb_int1_cap16 top bottom
xq0 top bottom eb_int1_cap4
xq1 top bottom eb_int1_cap4
xq2 top bottom eb_int1_cap4
xq3 top bottom eb_int1_cap4
.ends eb_int1_cap16

.subckt eb_int1 vdd vss topp topn y1p y1n vcm ibias hold1 hold1_b az1 reset reset_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b init init_b

* OTA1, inn is inverting with respect to y1p. The core has no estimated wire
* loads, because the front end's extracted layout carries the real ones.
xota vdd vss gatep gaten y1p y1n cmfb vbcm ibias foldp foldn eb_ota_core branch=2

* capacitors and switches
xnetwork vdd vss topp topn y1p y1n vcm gatep gaten cmfb vbcm hold1 hold1_b az1
+ reset reset_b transfer1 transfer1_b integrate2 integrate2_b init init_b sample2 sample2_b eb_int1_network

.ends eb_int1

* Keep the network apart from the OTA so that a testbench can break the loop
* at the OTA inputs and at its cmfb pin.
.subckt eb_int1_network vdd vss topp topn y1p y1n vcm gatep gaten cmfb vbcm hold1 hold1_b az1
+ reset reset_b transfer1 transfer1_b integrate2 integrate2_b init init_b sample2 sample2_b

* autozero capacitors, 64 units per side
xcazp1 vg1p gaten eb_int1_cap16  ; 4 pF in all, VG1p drives inn
xcazp2 vg1p gaten eb_int1_cap16
xcazp3 vg1p gaten eb_int1_cap16
xcazp4 vg1p gaten eb_int1_cap16
xcazn1 vg1n gatep eb_int1_cap16  ; 4 pF in all, VG1n drives inp
xcazn2 vg1n gatep eb_int1_cap16
xcazn3 vg1n gatep eb_int1_cap16
xcazn4 vg1n gatep eb_int1_cap16

* integrating capacitors, 32 units per side
xcf1p1 vg1p platep eb_int1_cap16  ; 2 pF in all, a1 = Cref/Cf1 = 1/32
xcf1p2 vg1p platep eb_int1_cap16
xcf1n1 vg1n platen eb_int1_cap16  ; 2 pF in all
xcf1n2 vg1n platen eb_int1_cap16

* transfer switches
xmn_trp topp transfer1 vg1p vss sg13_lv_nmos w=1u l=0.13u  ; about 5 kOhm with the PMOS, small against the bridge arms
xmp_trp topp transfer1_b vg1p vdd sg13_lv_pmos w=1u l=0.13u  ; same area as the NMOS so their injection cancels
xmn_trn topn transfer1 vg1n vss sg13_lv_nmos w=1u l=0.13u  ; mirror of the p side
xmp_trn topn transfer1_b vg1n vdd sg13_lv_pmos w=1u l=0.13u  ; mirror of the p side

* Cf1 output switches, closed while hold1 is low
xmn_hdp platep hold1_b y1p vss sg13_lv_nmos w=1u l=0.13u  ; pole with Cf1 above 10 MHz
xmp_hdp platep hold1 y1p vdd sg13_lv_pmos w=1u l=0.13u  ; same area as the NMOS
xmn_hdn platen hold1_b y1n vss sg13_lv_nmos w=1u l=0.13u  ; mirror of the p side
xmp_hdn platen hold1 y1n vdd sg13_lv_pmos w=1u l=0.13u  ; mirror of the p side

* The autozero switches are NMOS alone. Their nodes sit at VCM, where a PMOS has
* only about 0.4 V of gate drive at 1.08 V, and the az1_b edge that opened such
* PMOS kicked the summing nodes and outputs while the NMOS were still closing.
* autozero feedback, OTA1 in unity gain
xmn_azp gaten az1 y1p vss sg13_lv_nmos w=0.5u l=0.13u  ; small, its release charge lands on C_AZ
xmn_azn gatep az1 y1n vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side

* summing nodes tied to VCM during autozero
xmn_tiep vg1p az1 vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; only has to settle 6 pF in 2 us
xmn_tien vg1n az1 vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side

* Cf1 reset
xmn_rsp platep reset vg1p vss sg13_lv_nmos w=0.5u l=0.13u  ; discharges 2 pF within 3 periods
xmp_rsp platep reset_b vg1p vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_rsn platen reset vg1n vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_rsn platen reset_b vg1n vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side

* output load for phase margin while transfer1 is off and beta is near 1
xcloadp1 y1p vss eb_int1_cap4  ; 0.5 pF in all
xcloadp2 y1p vss eb_int1_cap4
xcloadn1 y1n vss eb_int1_cap4  ; 0.5 pF in all
xcloadn2 y1n vss eb_int1_cap4

* Initialise the common-mode loop in warm-up: y1 sits on VCM and cmfb on vbcm,
* so the sense and refresh capacitors take the charge they hold in operation.
* cmfb is never forced while y1 is free, and a conversion start clears Cf1 only.
xmn_ocmp y1p init vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; overrides the OTA output current of under 2 uA
xmp_ocmp y1p init_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_ocmn y1n init vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_ocmn y1n init_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side
xmn_cmini cmfb init vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cmini cmfb init_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS

* Sense the output common mode. The two folding-sink gates put about 1.1 pF on
* cmfb, so 4 units pass about 0.3 of the common mode. Eight units passed 0.5 and
* added about 5 deg of differential margin at fast, but lost 1 deg of common-mode
* margin and took a third instead of half of a common-mode error off each cycle.
xccp y1p cmfb eb_int1_cap4  ; 250 fF, half the refresh capacitor
xccn y1n cmfb eb_int1_cap4  ; matched to xccp

* Refresh the common-mode capacitors during sample2 and connect them during
* integrate2, in the configuration that the strobe sees. Gate leakage of the
* folding sinks (about 110 pA at fast) drains cmfb, and the loop answers by moving
* y1; connected in autozero, the capacitors left 54 periods of that drift, 7 mV
* at fast, before the strobe. Refreshed in autozero, they took VCM while purge
* pulled it down, and refreshed in transfer1 they kicked OTA1's vbcm while the
* transfer settled.
xcsp1 cmsp cmfbp eb_int1_cap4  ; 500 fF with xcsp2, twice the sense capacitor, so each cycle removes about two thirds of an error
xcsp2 cmsp cmfbp eb_int1_cap4
xcsn1 cmsn cmfbn eb_int1_cap4  ; matched to xcsp1 and xcsp2
xcsn2 cmsn cmfbn eb_int1_cap4
xmn_rfop cmsp sample2 vcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch, settles 500 fF within a period
xmp_rfop cmsp sample2_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_rfon cmsn sample2 vcm vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_rfon cmsn sample2_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_rfbp cmfbp sample2 vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_rfbp cmfbp sample2_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_rfbn cmfbn sample2 vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_rfbn cmfbn sample2_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_cnop cmsp integrate2 y1p vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cnop cmsp integrate2_b y1p vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_cnon cmsn integrate2 y1n vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_cnon cmsn integrate2_b y1n vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_cnbp cmfbp integrate2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cnbp cmfbp integrate2_b cmfb vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_cnbn cmfbn integrate2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_cnbn cmfbn integrate2_b cmfb vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side


.ends eb_int1_network
