.subckt tr_core vdd vss iin vout vbp vbd y g4 amp cgate

* INPUT BRANCH
Xmp1 m m vdd vdd sg13_lv_pmos w=160u l=10u ng=8        ; mirror diode: W/L 16 keeps VSG ~0.55 V at 31 uA (ss); 1600 um^2 for flicker
Xmp2 d4 m vdd vdd sg13_lv_pmos w=160u l=10u ng=8       ; mirror output 1:1; L 10 holds the ratio over 3 to 31 uA
Xmcg m cgate iin vss sg13_lv_nmos w=40u l=1u ng=4      ; input device, gate driven by the node regulator; wide for a small VDsat
Xmfix iin fix vss vss sg13_lv_nmos w=48u l=8u ng=4     ; I_fix 3 uA: W/L 6, VDsat ~0.13 V at ff 85 C, below the node's 0.19 V
Xmfd fix fix vss vss sg13_lv_nmos w=48u l=8u ng=4      ; I_fix diode, 1:1
Xmpf fix vbp vdd vdd sg13_lv_pmos w=26u l=32u ng=2     ; I_fix leg: 3 uA from vbp; 832 um^2, its noise reaches the input 1:1

* NODE REGULATOR
* The node's conductance to ground is only I_fix's and the DAC's output conductance, so the regulator's own noise
* voltage reaches the input as a current of well under 1 pA/rtHz; keep any resistive load off iin.
Xma amp iin vss vss sg13_lv_nmos w=2u l=4u ng=1        ; sense device: its VGS at 0.45 uA sets the node, 0.19 to 0.30 V
Xmpa amp vbp vdd vdd sg13_lv_pmos w=4u l=32u ng=1      ; load 0.45 uA; gain gm/gds ~35
Xcc amp vss cap_cmim w=44u l=44u                       ; 3 pF: dominant pole of this loop, ~450 kHz crossing at every current

* OUTPUT BRANCH
Xm4a d4 g4 vss vss sg13_lv_nmos w=8.7u l=8u ng=2        ; triode pair, half A: W/L 2.17 (both halves) at Vd ~70 mV sets Rt ~13.5 kOhm
Xm4b d4 g4 vss vss sg13_lv_nmos w=8.7u l=8u ng=2        ; triode pair, half B: a quad with A; 4.35 um fingers keep 5 % of span at ff 0 C
Xmcs y vbd d4 vss sg13_lv_nmos w=80u l=6u ng=8         ; feedback device at ~1 uA: vbd's diode is 9x denser, so d4 sits ~70 mV below
Xmpb y vbp vdd vdd sg13_lv_pmos w=12u l=48u ng=1       ; feedback branch Ib 1 uA; 576 um^2, its noise reaches the input 1:1
Xmp3 y m vdd vdd sg13_lv_pmos w=1.8u l=18u ng=1        ; I_in/160 into y: cancels the drain-induced drift of Mcs's VGS

* FOLLOWER
Xmf vdd g4 vout vss sg13_lv_nmos w=26.1u l=8u ng=6     ; the pair's type, L and 4.35 um finger, so its VT cancels; weak inversion at 2 uA
Xmfs vout snk vss vss sg13_lv_nmos w=8u l=40u ng=1     ; sink 2 uA; low gm/I for noise, in triode at the lowest dark codes
Xmsd snk snk vss vss sg13_lv_nmos w=8u l=40u ng=1      ; sink diode: a line of its own, so the sink's Cgd kicks no shared line
Xmps snk vbp vdd vdd sg13_lv_pmos w=18u l=32u ng=2     ; sink leg 2 uA from vbp

.ends tr_core
