* easbridge sampling network

* sixteen parallel capacitor units
.subckt eb_cap16 top bottom
xu0 top bottom cap_cmim w=6.4u l=6.4u  ; 62.5 fF unit, 6.4 um square
xu1 top bottom cap_cmim w=6.4u l=6.4u
xu2 top bottom cap_cmim w=6.4u l=6.4u
xu3 top bottom cap_cmim w=6.4u l=6.4u
xu4 top bottom cap_cmim w=6.4u l=6.4u
xu5 top bottom cap_cmim w=6.4u l=6.4u
xu6 top bottom cap_cmim w=6.4u l=6.4u
xu7 top bottom cap_cmim w=6.4u l=6.4u
xu8 top bottom cap_cmim w=6.4u l=6.4u
xu9 top bottom cap_cmim w=6.4u l=6.4u
xu10 top bottom cap_cmim w=6.4u l=6.4u
xu11 top bottom cap_cmim w=6.4u l=6.4u
xu12 top bottom cap_cmim w=6.4u l=6.4u
xu13 top bottom cap_cmim w=6.4u l=6.4u
xu14 top bottom cap_cmim w=6.4u l=6.4u
xu15 top bottom cap_cmim w=6.4u l=6.4u
.ends eb_cap16

.subckt eb_sampler vdd vss inp inn exp exn topp topn vcm share share_b purge purge_b
+ dacp dacp_b dacn dacn_b span span_b

* input capacitors, 16 units per side in both spans
xcsp_a topp inp eb_cap16
xcsn_a topn inn eb_cap16

* input capacitors, 48 more units per side in the narrow span
xcsp_b1 topp_b inp_b eb_cap16
xcsp_b2 topp_b inp_b eb_cap16
xcsp_b3 topp_b inp_b eb_cap16
xcsn_b1 topn_b inn_b eb_cap16
xcsn_b2 topn_b inn_b eb_cap16
xcsn_b3 topn_b inn_b eb_cap16

* reference capacitors, one unit per side
xcrefp topp refp cap_cmim w=6.4u l=6.4u                 ; same unit as the input capacitors
xcrefn topn refn cap_cmim w=6.4u l=6.4u

* connect the extra units in the narrow span
xspnp topp span_b topp_b vss sg13_lv_nmos w=2u l=0.13u   ; static, about 3 kOhm with the PMOS beside it at the slow corner
xsppp topp span topp_b vdd sg13_lv_pmos w=4u l=0.13u     ; passes the top plates at VCM + VEX/2
xspnn topn span_b topn_b vss sg13_lv_nmos w=2u l=0.13u
xsppn topn span topn_b vdd sg13_lv_pmos w=4u l=0.13u

* park the extra units in the wide span, top plates at VCM
xpkp topp_b span vcm vss sg13_lv_nmos w=0.5u l=0.13u    ; static, only holds the plates
xpkn topn_b span vcm vss sg13_lv_nmos w=0.5u l=0.13u

* Cut the extra units off the bridge as well in the wide span. Left on it, each
* excitation edge kicked their top plates 0.6 V through the park switch, below
* ground, and the wide-span offset reached 2 mV/V. The gates pass the bridge common
* mode at mid-supply, where both halves are weakest at ss, 0 C and 1.08 V; at 2/4 um
* they did not settle 3 pF in the 244 ns of sampling there.
xbtnp inp span_b inp_b vss sg13_lv_nmos w=12u l=0.13u   ; static, six times the width that read 5% low at the slow corner
xbtpp inp span inp_b vdd sg13_lv_pmos w=24u l=0.13u
xbtnn inn span_b inn_b vss sg13_lv_nmos w=12u l=0.13u
xbtpn inn span inn_b vdd sg13_lv_pmos w=24u l=0.13u
xbgp inp_b span vss vss sg13_lv_nmos w=0.5u l=0.13u     ; grounds the parked bottom plates
xbgn inn_b span vss vss sg13_lv_nmos w=0.5u l=0.13u

* short the top plates while sampling
xshn topp share topn vss sg13_lv_nmos w=0.5u l=0.13u    ; minimum size keeps injection low
xshp topp share_b topn vdd sg13_lv_pmos w=1u l=0.13u    ; carries the plates near 1.05 V

* purge the top plates to VCM
xpgp topp purge vcm vss sg13_lv_nmos w=0.5u l=0.13u     ; plates sit near VCM, NMOS is enough
xpgn topn purge vcm vss sg13_lv_nmos w=0.5u l=0.13u

* select the reference plate of the positive side
xrpen refp dacp exp vss sg13_lv_nmos w=0.5u l=0.13u     ; 62.5 fF settles in a few ns
xrpep refp dacp_b exp vdd sg13_lv_pmos w=1u l=0.13u
xrpnn refp dacp_b exn vss sg13_lv_nmos w=0.5u l=0.13u
xrpnp refp dacp exn vdd sg13_lv_pmos w=1u l=0.13u

* select the reference plate of the negative side
xrnen refn dacn exp vss sg13_lv_nmos w=0.5u l=0.13u
xrnep refn dacn_b exp vdd sg13_lv_pmos w=1u l=0.13u
xrnnn refn dacn_b exn vss sg13_lv_nmos w=0.5u l=0.13u
xrnnp refn dacn exn vdd sg13_lv_pmos w=1u l=0.13u

.ends eb_sampler
