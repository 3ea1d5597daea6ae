* eb_int2 second integrator

.subckt eb_int2 vdd vss y1p y1n y2p y2n vcm ibias reset reset_b sample2 sample2_b integrate2 integrate2_b
+ init init_b

* OTA2, inn is inverting with respect to y2p
xota vdd vss gatep gaten y2p y2n cmfb vbcm ibias eb_ota branch=1

* capacitors and switches
xnetwork vdd vss y1p y1n y2p y2n vcm gatep gaten cmfb vbcm reset reset_b sample2 sample2_b
+ integrate2 integrate2_b init init_b eb_int2_network

.ends eb_int2

* Keep the network apart from the OTA so that a testbench can break the loop
* at the OTA inputs and at its cmfb pin.
.subckt eb_int2_network vdd vss y1p y1n y2p y2n vcm gatep gaten cmfb vbcm reset reset_b sample2 sample2_b
+ integrate2 integrate2_b init init_b

* sampling and integrating capacitors, 4 units each
xcs2p topp bottomp cap_cmim w=12.86u l=12.86u  ; 250 fF, a2 = Cs2/Cf2 = 1
xcs2n topn bottomn cap_cmim w=12.86u l=12.86u  ; 250 fF
xcf2p gaten y2p cap_cmim w=12.86u l=12.86u  ; 250 fF, y2p follows charge taken from y1p
xcf2n gatep y2n cap_cmim w=12.86u l=12.86u  ; 250 fF

* bottom plates on y1 during sample2
xmn_sbp bottomp sample2 y1p vss sg13_lv_nmos w=0.5u l=0.13u  ; 250 fF settles in a few ns
xmp_sbp bottomp sample2_b y1p vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS so their injection cancels
xmn_sbn bottomn sample2 y1n vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_sbn bottomn sample2_b y1n vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side

* top plates on VCM during sample2
xmn_stp topp sample2 vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; as the bottom-plate switch
xmp_stp topp sample2_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_stn topn sample2 vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_stn topn sample2_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side

* bottom plates on VCM during integrate2
xmn_ibp bottomp integrate2 vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; as the sampling switches
xmp_ibp bottomp integrate2_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_ibn bottomn integrate2 vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_ibn bottomn integrate2_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side

* top plates into the summing nodes during integrate2
xmn_itp topp integrate2 gaten vss sg13_lv_nmos w=0.5u l=0.13u  ; as the sampling switches
xmp_itp topp integrate2_b gaten vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_itn topn integrate2 gatep vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_itn topn integrate2_b gatep vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side

* Cf2 reset, OTA2 in unity gain meanwhile
xmn_rsp gaten reset y2p vss sg13_lv_nmos w=0.5u l=0.13u  ; discharges 250 fF within 3 periods
xmp_rsp gaten reset_b y2p vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_rsn gatep reset y2n vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_rsn gatep reset_b y2n vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side

* Initialise the common-mode loop in warm-up: the outputs sit on VCM and cmfb
* on vbcm, so the sense capacitors take the charge they hold in operation.
* cmfb is never forced while y2 is free, and a conversion start clears Cf2 only.
xmn_ocmp y2p init vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; overrides the OTA output current of under 1 uA
xmp_ocmp y2p init_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; same area as the NMOS
xmn_ocmn y2n init vcm vss sg13_lv_nmos w=0.5u l=0.13u  ; mirror of the p side
xmp_ocmn y2n init_b vcm vdd sg13_lv_pmos w=0.5u l=0.13u  ; mirror of the p side
xmn_cmini cmfb init vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cmini cmfb init_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS

* Sense the output common mode. The two folding-sink gates put about 0.55 pF on
* cmfb, so 4 units pass about half of the common mode. Eight units passed 0.65 and
* added about 10 deg of differential margin at fast, but lost 1 deg of common-mode
* margin and took a third instead of half of a common-mode error off each cycle.
xccp y2p cmfb cap_cmim w=12.86u l=12.86u  ; 250 fF, half the refresh capacitor
xccn y2n cmfb cap_cmim w=12.86u l=12.86u  ; matched to xccp

* Connect the common-mode capacitors during sample2, when the summing nodes
* are idle, and refresh them during integrate2.
xcsp1 cmsp cmfbp cap_cmim w=12.86u l=12.86u  ; 500 fF with xcsp2, twice the sense capacitor, so each cycle removes about two thirds of an error
xcsp2 cmsp cmfbp cap_cmim w=12.86u l=12.86u
xcsn1 cmsn cmfbn cap_cmim w=12.86u l=12.86u  ; matched to xcsp1 and xcsp2
xcsn2 cmsn cmfbn cap_cmim w=12.86u l=12.86u
xmn_rfop cmsp integrate2 vcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch, settles 500 fF within a period
xmp_rfop cmsp integrate2_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_rfon cmsn integrate2 vcm vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_rfon cmsn integrate2_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_rfbp cmfbp integrate2 vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_rfbp cmfbp integrate2_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_rfbn cmfbn integrate2 vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_rfbn cmfbn integrate2_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_rsop cmsp init vcm vss sg13_lv_nmos w=0.3u l=0.13u  ; refresh during init too, sample2 follows before integrate2
xmp_rsop cmsp init_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_rson cmsn init vcm vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_rson cmsn init_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_rsbp cmfbp init vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; as xmn_rsop
xmp_rsbp cmfbp init_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_rsbn cmfbn init vbcm vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_rsbn cmfbn init_b vbcm vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_cnop cmsp sample2 y2p vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cnop cmsp sample2_b y2p vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_cnon cmsn sample2 y2n vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_cnon cmsn sample2_b y2n vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side
xmn_cnbp cmfbp sample2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum switch
xmp_cnbp cmfbp sample2_b cmfb vdd sg13_lv_pmos w=0.3u l=0.13u  ; same area as the NMOS
xmn_cnbn cmfbn sample2 cmfb vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of the p side
xmp_cnbn cmfbn sample2_b cmfb vdd sg13_lv_pmos w=0.3u l=0.13u  ; mirror of the p side

* Load the outputs for phase margin. With Cf2 shorted in reset the loop runs at
* unity feedback, and the comparator's 3 fF alone left 52.7 deg at fast.
xcloadp y2p vss cap_cmim w=15.75u l=15.75u  ; 375 fF, 69 deg at fast in reset where 250 fF gave 65
xcloadn y2n vss cap_cmim w=15.75u l=15.75u  ; matched to xcloadp

* wire loads
cw_topp topp vss 3f  ; wire load estimate
cw_topn topn vss 3f  ; wire load estimate
cw_gatep gatep vss 5f  ; wire load estimate
cw_gaten gaten vss 5f  ; wire load estimate
cw_y2p y2p vss 10f  ; wire load estimate
cw_y2n y2n vss 10f  ; wire load estimate

.ends eb_int2_network
