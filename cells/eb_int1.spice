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

.subckt eb_int1 vdd vss topp topn y1p y1n vcm ibias hold1 hold1_b az1 az1_b reset reset_b
+ transfer1 transfer1_b sample2 sample2_b integrate2 integrate2_b init init_b

* OTA1, inn is inverting with respect to y1p. The core has no estimated wire
* loads, because the front end's extracted layout carries the real ones.
xota vdd vss gatep gaten y1p y1n cmfb vbcm ibias foldp foldn eb_ota_core branch=2

* capacitors and switches
xnetwork vdd vss topp topn y1p y1n vcm gatep gaten cmfb vbcm hold1 hold1_b az1 az1_b
+ reset reset_b transfer1 transfer1_b integrate2 integrate2_b init init_b eb_int1_network

.ends eb_int1

* Keep the network apart from the OTA so that a testbench can break the loop
* at the OTA inputs and at its cmfb pin.
.subckt eb_int1_network vdd vss topp topn y1p y1n vcm gatep gaten cmfb vbcm hold1 hold1_b az1 az1_b
+ reset reset_b transfer1 transfer1_b integrate2 integrate2_b init init_b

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

* autozero feedback, OTA1 in unity gain
xmn_azp gaten az1 y1p vss sg13_lv_nmos w=0.5u l=0.13u  ; small, its release charge lands on C_AZ
xmp_azp gaten az1_b y1p vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_azn gatep az1 y1n vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_azn gatep az1_b y1n vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side

* summing nodes tied to VCM during autozero
xmn_tiep vg1p az1 vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; only has to settle 6 pF in 2 us
xmp_tiep vg1p az1_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_tien vg1n az1 vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_tien vg1n az1_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side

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

* Start every conversion with the common-mode control at its operating point.
* The outputs stay free, so autozero settles C_AZ during reset too.
xmn_cmini cmfb reset vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cmini cmfb reset_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS

* Sense the output common mode. The two folding-sink gates put about 1.1 pF on
* cmfb, so 4 units pass about 0.3 of the common mode. Eight units passed 0.5 and
* added about 5 deg of differential margin at fast, but lost 1 deg of common-mode
* margin and took a third instead of half of a common-mode error off each cycle.
xccp y1p cmfb eb_int1_cap4  ; 250 fF, equal to the refresh capacitor so that each cycle halves a common-mode error
xccn y1n cmfb eb_int1_cap4  ; matched to xccp

* Refresh the common-mode capacitors during integrate2 and connect them during
* autozero, when y1 carries no signal and any kick settles before transfer.
xcsp cmsp cmfbp eb_int1_cap4  ; equal to the sense capacitor for a start-up within a few cycles
xcsn cmsn cmfbn eb_int1_cap4
xmn_rfop cmsp integrate2 vcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch, 250 fF only
xmp_rfop cmsp integrate2_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_rfon cmsn integrate2 vcm vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_rfon cmsn integrate2_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_rfbp cmfbp integrate2 vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_rfbp cmfbp integrate2_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_rfbn cmfbn integrate2 vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_rfbn cmfbn integrate2_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_cnop cmsp az1 y1p vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cnop cmsp az1_b y1p vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_cnon cmsn az1 y1n vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_cnon cmsn az1_b y1n vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_cnbp cmfbp az1 cmfb vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cnbp cmfbp az1_b cmfb vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_cnbn cmfbn az1 cmfb vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_cnbn cmfbn az1_b cmfb vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side


.ends eb_int1_network
