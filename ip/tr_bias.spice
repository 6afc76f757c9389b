.subckt tr_bias vdd vss vsu vbp vbd ibdac

* BETA MULTIPLIER
* I = n*UT*ln(8)/R, 2.6 uA a branch at tt. Xn2 and Xp1 are cascoded so that neither sees VDD, which is what
* made the first cut move 0.5% per 1% of supply.
Xn1 gn gn vss vss sg13_lv_nmos w=10u l=2u ng=2          ; unit diode, weak inversion
Xn2 n2 gn rb vss sg13_lv_nmos w=80u l=2u ng=16          ; K = 8 units, same finger as Xn1
Xc2 gp vcn n2 vss sg13_lv_nmos w=20u l=1u ng=2          ; NMOS cascode, VDS(Xn2) ~0.18 V from vcn
Xp2 gp gp vdd vdd sg13_lv_pmos w=24u l=16u ng=2         ; PMOS diode, W/L 1.5: VSG 0.58 V at ss leaves gp room for Xc2
Xp1 p1 gp vdd vdd sg13_lv_pmos w=24u l=16u ng=2         ; mirror, 1:1
Xpc1 gn vcp p1 vdd sg13_lv_pmos w=12u l=1u ng=2         ; PMOS cascode, VSD(Xp1) ~0.25 V from vcp
* R: 9 rsil segments of 0.5 x 224 um (~3.1 kOhm each at 7 ohm/sq), drawn as one serpentine.
Xr1 rb r1 vss rsil w=0.5u l=224u
Xr2 r1 r2 vss rsil w=0.5u l=224u
Xr3 r2 r3 vss rsil w=0.5u l=224u
Xr4 r3 r4 vss rsil w=0.5u l=224u
Xr5 r4 r5 vss rsil w=0.5u l=224u
Xr6 r5 r6 vss rsil w=0.5u l=224u
Xr7 r6 r7 vss rsil w=0.5u l=224u
Xr8 r7 r8 vss rsil w=0.5u l=224u
Xr9 r8 vss vss rsil w=0.5u l=224u

* CASCODE GATES
Xl6 vcn gp vdd vdd sg13_lv_pmos w=3u l=16u ng=1         ; 0.33 uA; L 16, so its channel charge pulls vcn less below vss as gp falls
Xtn vcn vcn tn vss sg13_lv_nmos w=2.5u l=1u ng=1        ; replica of Xc2 at 1/8 of its current
Xbn2 tn tn vss vss sg13_lv_nmos w=5u l=40u ng=1         ; sets Xn2's drain: 0.3 V at ss, 0.17 V at ff
Xsk vcp vbd vss vss sg13_lv_nmos w=4u l=12u ng=1        ; 0.17 uA; gate on vbd, which rises during start-up while gn is still low
Xtp vcp vcp tp vdd sg13_lv_pmos w=0.6u l=1u ng=1        ; replica of Xpc1, slightly denser
Xbp2 tp vcp vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1      ; triode, sets Xp1's drain 0.24-0.36 V below vdd

* START-UP
* While the multiplier is off, the weak pull-up holds su high, Xsi pulls gp down and Xsc pulls vcp down, so both
* mirror sides conduct. Once gn is up, Xss holds su near vss. At the end only the pull-up's 24-60 nA flows into vsu.
Xsp1 su1 vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1    ; weak pull-up, four long devices in series
Xsp2 su2 vss su1 vdd sg13_lv_pmos w=0.15u l=40u ng=1
Xsp3 su3 vss su2 vdd sg13_lv_pmos w=0.15u l=40u ng=1
Xsp4 su vss su3 vdd sg13_lv_pmos w=0.15u l=40u ng=1
Xss su gn vsu vss sg13_lv_nmos w=0.5u l=3u ng=1         ; sense: holds su near vss once gn is up
Xsi gp su vsu vss sg13_lv_nmos w=0.5u l=1u ng=1         ; injection into the PMOS gate line
Xsc vcp su vsu vss sg13_lv_nmos w=0.3u l=2u ng=1        ; injection into the PMOS cascode gate
* The pull-up's long gates take about 2 us to charge at ff/1.08 V/85 C before su rises. A small cap from vdd
* lifts su with the supply ramp, so the injection starts with VDD.
Xck su vdd cap_cmim w=5u l=5u                           ; 37 fF, about the rest of su's load
* Precharge vbn up to about vcn - VT with a follower, because its leg alone slews Xl2's wide gate at 0.9 uA.
* In operation vcn - vbn is 0.04-0.21 V, below the follower's threshold, and it leaks under 10 nA.
Xpre vdd vcn vbn vss sg13_lv_nmos w=2u l=0.5u ng=1

* OUTPUT LINES
* The legs keep L 32 for noise and are widened with Xp2 to keep their currents; at L 32 their own
* drain dependence adds under 0.01 %/% to the supply sensitivity.
Xl1 vbn gp vdd vdd sg13_lv_pmos w=16u l=32u ng=2        ; 0.86 uA into the NMOS line
Xbn vbn vbn vss vss sg13_lv_nmos w=4u l=40u ng=1        ; NMOS line diode, Xl2's L: Xl2 carries 4 times its current
Xl2 vbp vbn vss vss sg13_lv_nmos w=16u l=40u ng=4      ; NMOS leg into the PMOS line, 3.4 uA: it slews the core's PMOS gates
Xbp vbp vbp vdd vdd sg13_lv_pmos w=32u l=32u ng=4       ; PMOS line diode, four of the core's Mpb at its density
Xl3 vbd gp vdd vdd sg13_lv_pmos w=31.3u l=32u ng=4      ; 1.68 uA into the feedback-device diode
Xbd vbd vbd vss vss sg13_lv_nmos w=32u l=12u ng=4       ; ~9x the density of Mcs: vbd = VGS(Mcs) + ~70 mV
Xl5 ibdac gp vdd vdd sg13_lv_pmos w=37u l=32u ng=4      ; 1.96 uA into the DAC's 16 reference diodes

* DECOUPLING
Xc2f vbn vss cap_cmim w=20u l=20u
.ends tr_bias
