* eb_ota folded-cascode OTA

.subckt eb_ota vdd vss inp inn outp outn cmfb vbcm ibias branch=2
xcore vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn eb_ota_core branch={branch}

* wire loads
cw_foldp foldp vss 2f  ; wire load estimate
cw_foldn foldn vss 2f  ; wire load estimate
cw_outp outp vss 5f  ; wire load estimate
cw_outn outn vss 5f  ; wire load estimate
.ends eb_ota

* The transistors alone, for a drawn OTA whose extraction carries its wires.
.subckt eb_ota_core vdd vss inp inn outp outn cmfb vbcm ibias foldp foldn branch=2

* reference mirror
xmp_ref ibias ibias vdd vdd sg13_lv_pmos w=6u l=4u ng=4  ; 0.5 uA from eb_bias, four 0.125 uA units, long L for mirror accuracy

* input pair
xmp_tail tail ibias vdd vdd sg13_lv_pmos w={9u*branch} l=4u ng={6*branch}  ; six units per branch step (1.5 uA in OTA1), gm about 20 uS
xmp_inp foldn inp tail tail sg13_lv_pmos w=16u l=1u ng=4  ; weak inversion at 0.75 uA, bulk on source for headroom
xmp_inn foldp inn tail tail sg13_lv_pmos w=16u l=1u ng=4  ; matched to xmp_inp

* folding current sinks
xmn_sinkp foldp cmfb vss vss sg13_lv_nmos w={8u*branch} l=8u ng={4*branch}  ; half the tail plus the output branch, 0.125 uA per finger, L=8u for output resistance
xmn_sinkn foldn cmfb vss vss sg13_lv_nmos w={8u*branch} l=8u ng={4*branch}  ; matched to xmn_sinkp

* output cascodes
xmn_casp outp vcn foldp vss sg13_lv_nmos w={3u*branch} l=6u ng={branch}  ; 0.125 uA per finger, long L since NMOS output resistance limits the gain
xmn_casn outn vcn foldn vss sg13_lv_nmos w={3u*branch} l=6u ng={branch}  ; matched to xmn_casp
xmp_casp outp vcp srcp vdd sg13_lv_pmos w={1.5u*branch} l=2u ng={branch}  ; 0.125 uA per finger, same density as xmp_cbias
xmp_casn outn vcp srcn vdd sg13_lv_pmos w={1.5u*branch} l=2u ng={branch}  ; matched to xmp_casp
xmp_srcp srcp ibias vdd vdd sg13_lv_pmos w={1.5u*branch} l=4u ng={branch}  ; low output branch current raises the gain, one unit per branch step
xmp_srcn srcn ibias vdd vdd sg13_lv_pmos w={1.5u*branch} l=4u ng={branch}  ; matched to xmp_srcp

* sink gate reference
xmp_feedbcm vbcm ibias vdd vdd sg13_lv_pmos w=1.5u l=4u  ; one 0.125 uA unit
xmn_diobcm vbcm vbcm vss vss sg13_lv_nmos w=2u l=8u  ; one sink finger, same density as the folding sinks

* NMOS cascode bias
xmp_feedcn vcn ibias vdd vdd sg13_lv_pmos w=1.5u l=4u  ; one 0.125 uA unit
xmn_cbias vcn vcn dropn vss sg13_lv_nmos w=3u l=6u  ; one cascode finger, same density as the output cascodes
xr_dropn dropn vss vss rhigh w=0.5u l=60u b=7  ; 1.43 MOhm, 0.18 V at one 0.125 uA unit keeps the folding sinks out of triode when hot

* PMOS cascode bias
xr_dropp vdd dropp vdd rhigh w=0.5u l=50u b=7  ; 1.20 MOhm, 0.15 V at one 0.125 uA unit across the output sources
xmp_cbias vcp vcp dropp vdd sg13_lv_pmos w=1.5u l=2u  ; one cascode finger, same density as the output cascodes
xmn_sinkcp vcp vbcm vss vss sg13_lv_nmos w=2u l=8u  ; one sink finger, 0.125 uA

.ends eb_ota_core
