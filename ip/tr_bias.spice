* tr_bias: beta-multiplier bias with a start-up branch, and every bias line of the front end
* (IHP SG13G2, sg13_lv devices and rsil, hand-written).
*
* Ports: vdd vss vsu vbp vbn vbcg vbd ibdac
*   vsu   = return of the start-up branch (tied to vss at the top level; a bench may measure its current there).
*   vbp   = PMOS gate line, ~0.9 uA per W/L of 1/4 (W8/L32 diode; feedback branch of the core).
*   vbn   = NMOS gate line, ~0.9 uA per W/L of 1/10 (W4/L40 diode; I_fix, follower sink, vbp leg).
*   vbcg  = gate of the core's input common gate: one replica VGS of it over one diode VGS, ground-referenced,
*           so the photodiode node sits near 0.3 V whatever VDD does.
*   vbd   = gate of the core's feedback device: an NMOS diode at ~9x its current density, so the triode drain sits
*           one density step (n*UT*ln 9, ~70 mV) below (tt operating point: vbd 0.202 V, drain 0.072 V).
*   ibdac = ~0.5 uA sourced into the trim DAC's reference diode (4 x ILSB).
*
* Core: weak-inversion beta multiplier, I = n*UT*ln(K)/R with K = 8 and R = 8 x 3.6 kOhm rsil (29 kOhm at the
* nominal 7 ohm/sq): ~2.5 uA a branch (2.63 uA in the tt operating point).
.subckt tr_bias vdd vss vsu vbp vbn vbcg vbd ibdac

* Beta multiplier.
Xn1 gn gn vss vss sg13_lv_nmos w=10u l=2u ng=2          ; unit NMOS diode, weak inversion at 2.5 uA
Xn2 gp gn rb vss sg13_lv_nmos w=80u l=2u ng=16           ; K = 8 units (one device, 16 fingers, matched to Xn1's finger)
Xp1 gn gp vdd vdd sg13_lv_pmos w=6u l=16u ng=1          ; PMOS mirror, moderate inversion; long L for matching and output resistance
Xp2 gp gp vdd vdd sg13_lv_pmos w=6u l=16u ng=1          ; PMOS diode of the mirror
* R = 8 series segments of rsil, 0.5 um x 260 um (520 squares, ~3.6 kOhm each at 7 ohm/sq), typed out as one serpentine.
Xr1 rb r1 vss rsil w=0.5u l=260u
Xr2 r1 r2 vss rsil w=0.5u l=260u
Xr3 r2 r3 vss rsil w=0.5u l=260u
Xr4 r3 r4 vss rsil w=0.5u l=260u
Xr5 r4 r5 vss rsil w=0.5u l=260u
Xr6 r5 r6 vss rsil w=0.5u l=260u
Xr7 r6 r7 vss rsil w=0.5u l=260u
Xr8 r7 vss vss rsil w=0.5u l=260u

* Start-up: a weak pull-up raises su while the multiplier is off; Xsi then pulls the PMOS gate line down until the
* multiplier's NMOS gate rises and Xss pulls su low again. At the end only the pull-up's ~30 nA flows (into vsu).
Xsp1 su1 vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1    ; weak pull-up, half 1: two long devices in series
Xsp2 su vss su1 vdd sg13_lv_pmos w=0.15u l=40u ng=1     ; weak pull-up, half 2: ~30 nA at the end
Xss su gn vsu vss sg13_lv_nmos w=4u l=2u ng=1           ; sense: sinks up to ~1 uA once gn is up, so su falls
Xsi gp su vsu vss sg13_lv_nmos w=1u l=0.5u ng=1         ; injection: pulls gp low while su is high
Xcsu su vss cparasitic c=2f

* Output legs from the PMOS line gp (W/L relative to Xp2's 6/16; currents from the tt operating point).
Xl1 vbn gp vdd vdd sg13_lv_pmos w=4u l=32u ng=1         ; leg into the NMOS line: 1/3 of Xp2, 0.88 uA
Xbn vbn vbn vss vss sg13_lv_nmos w=4u l=40u ng=1        ; NMOS line diode: long L, low gm/I (noise), L matches I_fix
Xl2 vbp vbn vss vss sg13_lv_nmos w=4u l=40u ng=1        ; NMOS leg into the PMOS line
Xbp vbp vbp vdd vdd sg13_lv_pmos w=8u l=32u ng=1        ; PMOS line diode, the same size as the core's Mpb
Xl3 vbd gp vdd vdd sg13_lv_pmos w=8u l=32u ng=1         ; leg into the feedback-device diode: 2/3 of Xp2, 1.72 uA
Xbd vbd vbd vss vss sg13_lv_nmos w=32u l=12u ng=4        ; 1.72 uA in W32/L12: ~9x the density of Mcs (W80/L6, ~1 uA), so
*                                                        vbd = VGS_cs + ~70 mV (weak inversion)
Xl4 vbcg gp vdd vdd sg13_lv_pmos w=2u l=16u ng=1        ; leg into the common-gate line: 1/3 of Xp2, 0.93 uA
Xcg1 vbcg vbcg cg0 vss sg13_lv_nmos w=1u l=1u ng=1      ; replica of the core's Mcg (W20/L1) at ~1 uA/um
Xcg0 cg0 cg0 vss vss sg13_lv_nmos w=3u l=1u ng=1        ; ground-referenced diode: sets the photodiode node (~0.3 V)
Xl5 ibdac gp vdd vdd sg13_lv_pmos w=2.2u l=32u ng=1      ; DAC reference: 0.18 of Xp2, 0.51 uA

* Decoupling of the lines that reach the input node (ripple and noise), kit MIM capacitors.
Xc1 vbcg vss cap_cmim w=20u l=20u                        ; ~0.6 pF on the common-gate line
Xc2 vbn vss cap_cmim w=20u l=20u                         ; ~0.6 pF on the NMOS line

* Estimated wire loads on the long lines.
Xw1 vbp vss cparasitic c=5f
Xw2 vbn vss cparasitic c=5f
Xw3 vbcg vss cparasitic c=5f
Xw4 vbd vss cparasitic c=5f
Xw5 ibdac vss cparasitic c=5f
.ends tr_bias
