* eb_bias bias generator

.subckt eb_bias vdd vss vcm ib1 ib2

* Beta multiplier core
xm3 vbn vbp vdd vdd sg13_lv_pmos w=2u l=4u        ; unit PMOS, 0.25 uA near Vsg 0.43 V, long L for mirror accuracy
xm4 vbp vbp vdd vdd sg13_lv_pmos w=2u l=4u        ; matches xm3 for the 1:1 branch ratio
xm1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u        ; unit NMOS, weak inversion at 0.25 uA
xm2 vbp vbn nr vss sg13_lv_nmos w=32u l=2u ng=8   ; K = 8 units, n UT ln 8 = 73 mV across the resistor
xr1 nr vss vss rhigh w=1u l=18u b=10              ; 300 kOhm sets 0.25 uA from 73 mV

* Start-up
xm13 x vstart vdd vdd sg13_lv_pmos w=0.15u l=20u  ; Vsg = 3/8 vdd keeps the pull-up at 0.4 to 25 nA
xm14 x vcn vss vss sg13_lv_nmos w=0.5u l=5u       ; overrides xm13 as soon as the cascode bias is up
xm15 vbp x vbn vss sg13_lv_nmos w=0.5u l=1u       ; kick path from the PMOS diode into the NMOS diode
xc2 x vdd cap_cmim w=5u l=5u                      ; 38 fF lifts x with a fast supply ramp before xm13 can

* Cascode bias
xm7 vcn vbp vdd vdd sg13_lv_pmos w=1u l=4u        ; half a unit, 0.12 uA
xm8 vcn vcn vss vss sg13_lv_nmos w=0.3u l=30u     ; W/L 1/100 puts vcn near 0.45 V, 0.2 V of Vds on the sinks

* Output sinks
xm5a n5a vbn vss vss sg13_lv_nmos w=8u l=2u ng=2  ; two units of xm1, 0.5 uA
xm6a ib1 vcn n5a vss sg13_lv_nmos w=4u l=2u       ; cascode, weak inversion keeps its Vgs low
xm5b n5b vbn vss vss sg13_lv_nmos w=8u l=2u ng=2  ; two units of xm1, 0.5 uA
xm6b ib2 vcn n5b vss sg13_lv_nmos w=4u l=2u       ; cascode, weak inversion keeps its Vgs low

* Common-mode reference divider
xr2 vdd d1 vss rhigh w=0.5u l=25u b=9             ; eight equal 760 kOhm units, 0.2 uA at 1.2 V
xr3 d1 d2 vss rhigh w=0.5u l=25u b=9              ; equal unit
xr4 d2 vstart vss rhigh w=0.5u l=25u b=9          ; vstart = 5/8 vdd biases the start-up pull-up
xr5 vstart d4 vss rhigh w=0.5u l=25u b=9          ; equal unit
xr6 d4 vref vss rhigh w=0.5u l=25u b=9            ; vref = 3/8 vdd below this unit
xr7 vref d6 vss rhigh w=0.5u l=25u b=9            ; equal unit
xr8 d6 d7 vss rhigh w=0.5u l=25u b=9              ; equal unit
xr9 d7 vss vss rhigh w=0.5u l=25u b=9             ; equal unit

* Tail reference of the common-mode buffer. The tail's own diode keeps the kicks
* that VCM's loads put on the tail drain off vbp, where they moved ib1 and ib2 by 1.8%.
xm17 vtail vbn vss vss sg13_lv_nmos w=4u l=2u      ; one unit of xm1, 0.25 uA
xm18 vtail vtail vdd vdd sg13_lv_pmos w=2u l=4u    ; unit PMOS diode

* Common-mode buffer
xm9 ntail vtail vdd vdd sg13_lv_pmos w=32u l=4u ng=16 ; sixteen units, 4 uA refills the nodes that reset ties to VCM
xm10 nmir vref ntail vdd sg13_lv_pmos w=16u l=2u ng=4 ; input pair, weak inversion at 2 uA for gm
xm11 vcm vcm ntail vdd sg13_lv_pmos w=16u l=2u ng=4 ; matches xm10, output tied back for unity gain
xm12 nmir nmir vss vss sg13_lv_nmos w=4u l=4u ng=2 ; mirror diode, long L for low offset
xm16 vcm nmir vss vss sg13_lv_nmos w=4u l=4u ng=2 ; mirror output, sinks up to the whole tail current
xc1 vcm vss cap_cmim w=57.5u l=57.5u              ; 5 pF, half of the decoupling
xc3 vcm vss cap_cmim w=57.5u l=57.5u              ; 5 pF, second half

* Wire loads
cw1 vbp vss 5f   ; wire load estimate
cw2 vbn vss 5f   ; wire load estimate
cw3 vcn vss 5f   ; wire load estimate
cw4 vref vss 3f  ; wire load estimate
cw7 vtail vss 5f ; wire load estimate
cw5 ib1 vss 10f  ; wire load estimate
cw6 ib2 vss 10f  ; wire load estimate

.ends eb_bias
