* tr_core: low-voltage feedback transresistor (IHP SG13G2, sg13_lv devices, hand-written).
*
* Ports: vdd vss iin vout vbp vbn vbcg vbd y g4
*   iin  = photodiode node (cathode); the photodiode, I_fix and the trim DAC sink current from it.
*   vout = output to the ADC sampling capacitor and to the comparator.
*   vbp  = PMOS gate line (~0.9 uA per W/L of 1/4, VDD-referenced), vbn = NMOS gate line (~0.9 uA per W/L of 1/10),
*   vbcg = ground-referenced gate of the input common-gate device (sets the photodiode node near 0.3 V),
*   vbd  = gate of the feedback device: the triode drain voltage (~70 mV) plus one VGS of the feedback device.
*   y, g4 = the loop node as driven (y) and the triode pair's gate (g4); the top level ties them, the loop bench
*          opens them with its probe. Nothing else reaches y or g4.
*
* Signal path: the input current I_in = Iph + I_fix + I_dac flows up through the NMOS common gate Mcg (its source
* holds the photodiode node at a ground-referenced level, so the 10 pF of the photodiode does not see VDD) out of the
* PMOS diode Mp1; Mp2 copies it 1:1 into node d4. Node d4 is held at Vd (~70 mV) by the loop
* Mcs -> y -> triode pair M4a/M4b -> d4: if the triode pair takes less than Imirror + Ib, d4 rises, Mcs (common gate,
* gate at vbd) turns down, Mpb pulls y up and the triode gate takes more. Three devices between the rails on that
* branch: Mpb, Mcs, M4. The triode's gate y is then Vt + I/(beta*Vd), quasi-linear in I; the follower Mf (same
* type and length as the pair) takes one VGS off it so vout carries no threshold voltage to first order.
.subckt tr_core vdd vss iin vout vbp vbn vbcg vbd y g4

* Input branch: PMOS diode, NMOS common gate, I_fix.
Xmp1 m m vdd vdd sg13_lv_pmos w=96u l=6u ng=8        ; mirror diode: W/L 16 for VSG ~0.55 V at 28 uA (headroom); 576 um^2 for flicker
Xmp2 d4 m vdd vdd sg13_lv_pmos w=96u l=6u ng=8       ; mirror output, 1:1 with Mp1
Xmcg m vbcg iin vss sg13_lv_nmos w=20u l=1u ng=2     ; ground-referenced common gate: source = photodiode node; moderate inversion for a small VDsat
Xmfix iin vbn vss vss sg13_lv_nmos w=12u l=40u ng=1  ; I_fix = 3 uA: keeps the loop alive in the dark at code 0; long L: low gm/I for low noise

* Output branch and feedback loop.
Xm4a d4 g4 vss vss sg13_lv_nmos w=5u l=4u ng=1        ; triode pair, half A: at Vd ~70 mV, W/L sets Rt ~15 kOhm (both halves)
*                                                     dark 8 uA puts it ~0.12 V above VT, clear of the weak-inversion bend
Xm4b d4 g4 vss vss sg13_lv_nmos w=5u l=4u ng=1        ; triode pair, half B: drawn interleaved with A
Xmcs y vbd d4 vss sg13_lv_nmos w=80u l=6u ng=8       ; feedback device: common gate at 1 uA, weak inversion; its VGS noise is Vd
*                                                     noise (I/Vd ~ 260 uS to the input), hence 480 um^2
Xmpb y vbp vdd vdd sg13_lv_pmos w=8u l=32u ng=1      ; feedback branch current Ib = 1 uA; its noise reaches the input 1:1: 256 um^2
Xmp3 y m vdd vdd sg13_lv_pmos w=1.2u l=9u ng=1       ; I_in/120 added to Ib: Mcs's VGS then rises as y rises and cancels the
*                                                     drain-induced fall of its VGS (this kit's NMOS has an early voltage of
*                                                     ~1.6 V at L=2 in weak inversion), which moved Vd 7 mV over the range

* Output follower: cancels the threshold of the triode pair in vout.
Xmf vdd y vout vss sg13_lv_nmos w=16u l=4u ng=2      ; follower, same L as the pair so its VT tracks; 2 uA in weak inversion
Xmfs vout vbn vss vss sg13_lv_nmos w=8u l=40u ng=1   ; follower sink 2 uA (same density as I_fix)

* Estimated wire loads (kit cparasitic) on the long nets.
Xw1 iin vss cparasitic c=5f        ; photodiode node: to the pad side and the DAC
Xw2 vout vss cparasitic c=10f      ; output: to the ADC and the comparator
Xw3 m vss cparasitic c=2f          ; mirror gate line
Xw4 y vss cparasitic c=2f          ; loop node
.ends tr_core
