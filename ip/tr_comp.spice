.subckt tr_comp vdd vss inp inn clk outp outn

* INPUT ISOLATION
* Each gate sits behind 39 kohm with 6 pF of its own, so the pair sees the same source on both sides whatever
* drives the pins (the core's follower at 17-25 kohm, the reference at 1 kohm). The charge that the pair moves
* before the decision lands on these caps, and little of it leaks through the unequal pin sources in time.
Xrp inp gp vss rhigh w=0.5u l=12u                        ; 39 kohm at tt: 240 ns with the cap, 4 time constants to the next strobe
Xrn inn gn vss rhigh w=0.5u l=12u                        ; the same
Xcgp gp vss cap_cmim w=62.5u l=62.5u                     ; 6 pF: 4 pF left 0.57 mV of differential kick at ff
Xcgn gn vss cap_cmim w=62.5u l=62.5u                     ; the same

* SUPPLY DECOUPLING
* The comparator's own 2 pF holds its rail through the strobe edges, so its decision does not depend on
* the impedance of the supply or on the kit buffers that switch on it.
Xcdd vdd vss cap_cmim w=36u l=36u                        ; 2 pF

* CLOCK INVERTER
Xci_n ck_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; minimum L: a sharp edge on the tail switch and resets
Xci_p ck_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; twice the NMOS for the hole mobility

* TAIL
* The long device limits the tail to about 2.5 uA (tt), so the pair integrates in weak inversion. The tail is
* not stopped after the decision: the winning node then rises to vdd, well clear of the output inverters'
* threshold, and the latch draws no current once it has settled.
Xmt tn1 ck_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; minimum L: a switch, its resistance small against the limit
Xml tail vss tn1 vdd sg13_lv_pmos w=0.3u l=4u ng=1       ; gate at vss, narrow and long: about 2.5 uA at tt

* INPUT PAIR
Xm1 dp gp tail vdd sg13_lv_pmos w=16u l=0.75u ng=4       ; 12 um^2: 0.9 mV sigma for the pair
Xm2 dn gn tail vdd sg13_lv_pmos w=16u l=0.75u ng=4       ; the same

* REGENERATION
Xm3 xp xn dp vdd sg13_lv_pmos w=4u l=0.5u ng=2          ; 2 um^2 by W: at L 1 the decision slowed and the kick grew
Xm4 xn xp dn vdd sg13_lv_pmos w=4u l=0.5u ng=2          ; the same
Xm5 xp xn vss vss sg13_lv_nmos w=8u l=0.5u ng=4          ; 4 um^2: NMOS matches worst
Xm6 xn xp vss vss sg13_lv_nmos w=8u l=0.5u ng=4          ; the same

* RESET
* L 0.5, four times a minimum switch's area: the minimum switches' threshold scatter (28 mV) put about 0.4 mV
* of the offset sigma at ff.
Xs1 dp ck_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1     ; minimum W: little channel charge at the release
Xs2 dn ck_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1     ; the same
Xs3 xp ck_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1     ; the same
Xs4 xn ck_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1     ; the same

* OUTPUT INVERTERS
* A weak NMOS puts the threshold near 0.7 V, above the common-mode rise before regeneration.
Xip_n sn_b xn vss vss sg13_lv_nmos w=0.15u l=4u ng=1     ; long: the weak pull-down
Xip_p sn_b xn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; minimum L: the strong pull-up
Xin_n sp_b xp vss vss sg13_lv_nmos w=0.15u l=4u ng=1     ; the same
Xin_p sp_b xp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; the same

* SR LATCH
* Two NAND gates of 1 um devices, strong enough to drive a kit buffer's input with a clean edge.
Xa1 outp sn_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xa2 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xa3 outp sn_b na vss sg13_lv_nmos w=1u l=0.13u ng=1
Xa4 na outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xb1 outn sp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xb2 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xb3 outn sp_b nb vss sg13_lv_nmos w=1u l=0.13u ng=1
Xb4 nb outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends tr_comp
