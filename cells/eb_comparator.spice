* StrongARM comparator, two input pairs

.subckt eb_comparator vdd vss y1p y1n y2p y2n strobe strobe_b d

* tail switch
xtail tail strobe_b vdd vdd sg13_lv_pmos w=2u l=0.13u         ; not the limit, the pairs set about 60 uA peak at ss, decision under 5 ns

* input pairs, equal weights
* Tie the input wells to tail so that the pairs keep their overdrive at 1.08 V and 0.45 V common mode.
xin1p ap y1p tail tail sg13_lv_pmos w=2u l=0.5u               ; 3 fF in reset, 13 fF once decided, long L for matching between the pairs
xin1n an y1n tail tail sg13_lv_pmos w=2u l=0.5u               ; same as xin1p
xin2p ap y2p tail tail sg13_lv_pmos w=2u l=0.5u               ; identical to the first pair for the 1:1 weight
xin2n an y2n tail tail sg13_lv_pmos w=2u l=0.5u               ; same as xin2p

* regenerative latch
xlatp op on ap vdd sg13_lv_pmos w=1u l=0.13u                  ; cascode of the input pair, then positive feedback
xlatpn on op an vdd sg13_lv_pmos w=1u l=0.13u                 ; same as xlatp
xlatn op on vss vss sg13_lv_nmos w=0.5u l=0.13u               ; cross-coupled pull-down, small to load op and on lightly
xlatnn on op vss vss sg13_lv_nmos w=0.5u l=0.13u              ; same as xlatn

* reset to ground while strobe is low
xrstap ap strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u        ; clears ap well within the low half of strobe
xrstan an strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u        ; same as xrstap
xrstop op strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u        ; clears op
xrston on strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u        ; same as xrstop
cw1 ap vss 2f                                                 ; wire load estimate
cw2 an vss 2f                                                 ; wire load estimate
cw3 op vss 2f                                                 ; wire load estimate
cw4 on vss 2f                                                 ; wire load estimate

* output inverters, equal loads on op and on
xbufsn set_b on vss vss sg13_lv_nmos w=0.3u l=0.13u           ; minimum load on the latch
xbufsp set_b on vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; balanced inverter threshold
xbufrn reset_b op vss vss sg13_lv_nmos w=0.3u l=0.13u         ; same as xbufsn
xbufrp reset_b op vdd vdd sg13_lv_pmos w=0.6u l=0.13u         ; same as xbufsp

* NAND set-reset latch holding d
* Note that on rises when y1p + y2p is above y1n + y2n, so set_b going low sets d.
xqna1 d set_b qn1 vss sg13_lv_nmos w=0.6u l=0.13u             ; two-high stack, twice the inverter NMOS
xqna2 qn1 d_b vss vss sg13_lv_nmos w=0.6u l=0.13u             ; two-high stack
xqpa1 d set_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u             ; parallel pull-up, equal to the inverter PMOS
xqpa2 d d_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u               ; parallel pull-up
xqnb1 d_b reset_b qn2 vss sg13_lv_nmos w=0.6u l=0.13u         ; same as xqna1
xqnb2 qn2 d vss vss sg13_lv_nmos w=0.6u l=0.13u               ; same as xqna2
xqpb1 d_b reset_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u         ; same as xqpa1
xqpb2 d_b d vdd vdd sg13_lv_pmos w=0.6u l=0.13u               ; same as xqpa2
cw5 d vss 3f                                                  ; wire load estimate
cw6 d_b vss 3f                                                ; wire load estimate

.ends eb_comparator
