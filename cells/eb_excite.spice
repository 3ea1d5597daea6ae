* Bridge excitation switch

.subckt eb_excite vdd vss excite_b exp exn tie

* input buffer
xn1 early excite_b vss vss sg13_lv_nmos w=0.5u l=0.13u        ; small input load, about 2 fF on excite_b
xp1 early excite_b vdd vdd sg13_lv_pmos w=1u l=0.13u          ; twice the NMOS width for a centred threshold

* Delay both edges by a few nanoseconds. The share switch opens on the clock edge
* that ends the excitation, and must be open before the bridge outputs start to fall.
xn3 slow early vss vss sg13_lv_nmos w=0.5u l=2u               ; long channel, a weak drive into the delay capacitor
xp3 slow early vdd vdd sg13_lv_pmos w=1u l=2u
xcd slow vss cap_cmim w=6.4u l=6.4u                           ; one 62.5 fF unit, 4.2 to 7.5 ns to the switch gate's turn-off
xn4 mid slow vss vss sg13_lv_nmos w=0.5u l=0.13u              ; restores a sharp edge
xp4 mid slow vdd vdd sg13_lv_pmos w=1u l=0.13u

* gate driver
xn2 gate mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2           ; pulls 0.7 pF of switch gate low in about 1 ns at slow
xp2 gate mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2           ; turn-off edge comparable to turn-on edge
cw1 mid vss 2f                                                ; wire load estimate
cw2 gate vss 20f                                              ; wire load estimate, gate strap along the switch

* excitation switch
* Use L = 0.2 um, not minimum, because it cuts the off leakage at ff 85 C by about three for the same R_on.
xsw exp gate vdd vdd sg13_lv_pmos w=256u l=0.2u ng=64         ; 3.9 kOhm um at ss 0 C and 1.08 V gives 15 Ohm, margin for metal
cw3 exp vss 30f                                               ; wire load estimate, route to the pad

* bridge tie
* Short exp to exn from one period after the pulse through the transfer. Left floating,
* exp sits at the switch's off leakage (190 nA at ff 85 C) times the bridge's 5 kOhm,
* about 1 mV, which the input capacitors' bottom plates see in the transfer.
xtie exp tie exn vss sg13_lv_nmos w=20u l=0.13u ng=4          ; about 100 Ohm at ss 0 C and 1.08 V, 20 uV of the leakage left, 30 fF on transfer1
cw4 exn vss 30f                                               ; wire load estimate, route to the pad

.ends eb_excite
