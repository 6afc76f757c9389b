* tr_trimdac: 6-bit binary trim DAC with a half-LSB cell, sinking current from the photodiode node (IHP SG13G2).
*
* Ports: vdd vss iout d0 d1 d2 d3 d4 d5 dh ibdac
*   iout  = the transresistor's input (photodiode) node, held low-impedance at about 0.25-0.40 V.
*   d0-d5 = binary bits (high = cell on), dh = half-LSB cell; rail-to-rail from kit sg13g2_buf_1 outputs.
*   ibdac = reference current input: 500 nA (= 4 ILSB) sourced INTO this port by a PMOS source in the bias
*           block. It is the diode node of the DAC's NMOS mirror (about 0.19 V at tt), so that source has
*           about 1 V of headroom.
* I(iout) = ILSB * (32 d5 + 16 d4 + 8 d3 + 4 d2 + 2 d1 + d0 + dh/2), ILSB = 125 nA (500 nA / 4).
*
* Structure: every cell is made of one unit: a series switch (gate = bit), a cascode and a source device.
*   Bit k repeats the unit 2^k times; the half cell is one unit with two source devices in series (W/L / 2).
*   The reference diode is 12 strings of 3 units in series (W/L = 4 units exactly, 36 units of gate area),
*   under a cascode at the cells' density, so its VDS is near the cells' and ILSB follows 500 nA / 4 (+2% tt).
*   The big reference area keeps its 1/f noise, mirrored 8x into the 32-unit cell, equal to the cell's own.
* Cascode bias: a unit-density NMOS (gate vbn) pulls 1 uA from a PMOS mirror that feeds a self-biased
*   cascode stack (Xt diode on top of Xb in triode, both gates on vcas): the node under Xt sits near the
*   cells' source-device VDS (0.13 V at tt), and vcas tracks the cascodes' VGS and body effect.
* Headroom at iout = 0.22 V: switch < 1 mV, cascode ~0.09 V, source device ~0.13 V, both in weak inversion
*   (the model's vdss reads ~0.11 V for both: neither keeps 50 mV beyond it at 0.22 V; see doc/notes/trimdac.md).
* Bias legs from vdd: 0.5 uA (reference, from the bias block) + 1 uA (Xn1/Xp1) + 1 uA (Xp2 stack) nominal;
* 4.1 uA simulated at tt (Xn1 sits at VDS ~0.6 V and runs ~50% above 1 uA).
* Switching: a switch in series at the top of each unit, driven straight from the bit; no inverter is
*   needed. An off unit's inner nodes fall to vss; at a bit edge the units that turn on draw ~0.7 pC from
*   iout, and the kick on vcas and vbn dies to 1/4 LSB within 0.4-1.3 us (31 <-> 32, all corners).

* Unit cell: 125 nA. Switch, cascode and source device.
.subckt tr_trimdac_cell iout d vbn vcas vss
Xsw iout d c vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; ~2 kohm on; minimum L: its halo VT gives the least off leakage
Xc c vcas m vss sg13_lv_nmos w=4u l=4u ng=1        ; cascode: W/L=1, weak inversion; L=4u for gm/gds, small gate for settling
Xs m vbn vss vss sg13_lv_nmos w=4u l=8u ng=1       ; source device: W/L=0.5 weak inversion, 32 um^2 for 1/f noise
.ends tr_trimdac_cell

* Half cell: 62.5 nA. Two unit source devices in series make W/L / 2 with the unit's own geometry.
.subckt tr_trimdac_half iout d vbn vcas vss
Xsw iout d c vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; as the unit
Xc c vcas m vss sg13_lv_nmos w=4u l=4u ng=1        ; as the unit
Xs1 m vbn m2 vss sg13_lv_nmos w=4u l=8u ng=1       ; upper half of the series pair (saturated)
Xs2 m2 vbn vss vss sg13_lv_nmos w=4u l=8u ng=1     ; lower half (triode): together W/L = 0.25
.ends tr_trimdac_half

* Reference string: three unit source devices in series (W/L = unit / 3).
.subckt tr_trimdac_ref3 top vbn vss
Xs1 top vbn n1 vss sg13_lv_nmos w=4u l=8u ng=1     ; unit device
Xs2 n1 vbn n2 vss sg13_lv_nmos w=4u l=8u ng=1      ; unit device
Xs3 n2 vbn vss vss sg13_lv_nmos w=4u l=8u ng=1     ; unit device
.ends tr_trimdac_ref3

.subckt tr_trimdac vdd vss iout d0 d1 d2 d3 d4 d5 dh ibdac

* Reference side: 500 nA into ibdac = vbn. 12 strings x (unit/3) = 4 units of W/L, under a 4-unit cascode.
Xrc ibdac vcas rm vss sg13_lv_nmos w=16u l=4u ng=4 ; cascode of 4 units (4 x 4u/4u): rm near the cells' m
Xr1 rm ibdac vss tr_trimdac_ref3           ; reference string 1 of 12
Xr2 rm ibdac vss tr_trimdac_ref3           ; reference string 2 of 12
Xr3 rm ibdac vss tr_trimdac_ref3           ; reference string 3 of 12
Xr4 rm ibdac vss tr_trimdac_ref3           ; reference string 4 of 12
Xr5 rm ibdac vss tr_trimdac_ref3           ; reference string 5 of 12
Xr6 rm ibdac vss tr_trimdac_ref3           ; reference string 6 of 12
Xr7 rm ibdac vss tr_trimdac_ref3           ; reference string 7 of 12
Xr8 rm ibdac vss tr_trimdac_ref3           ; reference string 8 of 12
Xr9 rm ibdac vss tr_trimdac_ref3           ; reference string 9 of 12
Xr10 rm ibdac vss tr_trimdac_ref3          ; reference string 10 of 12
Xr11 rm ibdac vss tr_trimdac_ref3          ; reference string 11 of 12
Xr12 rm ibdac vss tr_trimdac_ref3          ; reference string 12 of 12

* Cascode bias: 1 uA through a PMOS mirror into the self-biased stack Xt/Xb; 1 uA keeps vcas stiff enough
* that the cascode gates' kick at a bit edge dies within ~1 us.
Xn1 pg ibdac vss vss sg13_lv_nmos w=32u l=8u ng=4  ; 8 units of W/L: 1 uA (VDS ~0.6 V: some % more, harmless)
Xp1 pg pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1      ; PMOS diode; long L for a quiet, well-matched mirror
Xp2 vcas pg vdd vdd sg13_lv_pmos w=4u l=8u ng=1    ; copies 1 uA into the vcas stack
Xt vcas vcas mc vss sg13_lv_nmos w=32u l=4u ng=4   ; 8 cascode units at 1 uA: VGS as the cells' cascodes at 125 nA
Xb mc vcas vss vss sg13_lv_nmos w=1.6u l=1u ng=1   ; triode: I*Ron puts the cells' m at 0.13 V (tt), balancing droop

* Half-LSB cell (dh).
Xh iout dh ibdac vcas vss tr_trimdac_half

* Bit 0: 1 unit(s), 125 nA.
X0_0 iout d0 ibdac vcas vss tr_trimdac_cell

* Bit 1: 2 unit(s), 250 nA.
X1_0 iout d1 ibdac vcas vss tr_trimdac_cell
X1_1 iout d1 ibdac vcas vss tr_trimdac_cell

* Bit 2: 4 unit(s), 500 nA.
X2_0 iout d2 ibdac vcas vss tr_trimdac_cell
X2_1 iout d2 ibdac vcas vss tr_trimdac_cell
X2_2 iout d2 ibdac vcas vss tr_trimdac_cell
X2_3 iout d2 ibdac vcas vss tr_trimdac_cell

* Bit 3: 8 unit(s), 1000 nA.
X3_0 iout d3 ibdac vcas vss tr_trimdac_cell
X3_1 iout d3 ibdac vcas vss tr_trimdac_cell
X3_2 iout d3 ibdac vcas vss tr_trimdac_cell
X3_3 iout d3 ibdac vcas vss tr_trimdac_cell
X3_4 iout d3 ibdac vcas vss tr_trimdac_cell
X3_5 iout d3 ibdac vcas vss tr_trimdac_cell
X3_6 iout d3 ibdac vcas vss tr_trimdac_cell
X3_7 iout d3 ibdac vcas vss tr_trimdac_cell

* Bit 4: 16 unit(s), 2000 nA.
X4_0 iout d4 ibdac vcas vss tr_trimdac_cell
X4_1 iout d4 ibdac vcas vss tr_trimdac_cell
X4_2 iout d4 ibdac vcas vss tr_trimdac_cell
X4_3 iout d4 ibdac vcas vss tr_trimdac_cell
X4_4 iout d4 ibdac vcas vss tr_trimdac_cell
X4_5 iout d4 ibdac vcas vss tr_trimdac_cell
X4_6 iout d4 ibdac vcas vss tr_trimdac_cell
X4_7 iout d4 ibdac vcas vss tr_trimdac_cell
X4_8 iout d4 ibdac vcas vss tr_trimdac_cell
X4_9 iout d4 ibdac vcas vss tr_trimdac_cell
X4_10 iout d4 ibdac vcas vss tr_trimdac_cell
X4_11 iout d4 ibdac vcas vss tr_trimdac_cell
X4_12 iout d4 ibdac vcas vss tr_trimdac_cell
X4_13 iout d4 ibdac vcas vss tr_trimdac_cell
X4_14 iout d4 ibdac vcas vss tr_trimdac_cell
X4_15 iout d4 ibdac vcas vss tr_trimdac_cell

* Bit 5: 32 unit(s), 4000 nA.
X5_0 iout d5 ibdac vcas vss tr_trimdac_cell
X5_1 iout d5 ibdac vcas vss tr_trimdac_cell
X5_2 iout d5 ibdac vcas vss tr_trimdac_cell
X5_3 iout d5 ibdac vcas vss tr_trimdac_cell
X5_4 iout d5 ibdac vcas vss tr_trimdac_cell
X5_5 iout d5 ibdac vcas vss tr_trimdac_cell
X5_6 iout d5 ibdac vcas vss tr_trimdac_cell
X5_7 iout d5 ibdac vcas vss tr_trimdac_cell
X5_8 iout d5 ibdac vcas vss tr_trimdac_cell
X5_9 iout d5 ibdac vcas vss tr_trimdac_cell
X5_10 iout d5 ibdac vcas vss tr_trimdac_cell
X5_11 iout d5 ibdac vcas vss tr_trimdac_cell
X5_12 iout d5 ibdac vcas vss tr_trimdac_cell
X5_13 iout d5 ibdac vcas vss tr_trimdac_cell
X5_14 iout d5 ibdac vcas vss tr_trimdac_cell
X5_15 iout d5 ibdac vcas vss tr_trimdac_cell
X5_16 iout d5 ibdac vcas vss tr_trimdac_cell
X5_17 iout d5 ibdac vcas vss tr_trimdac_cell
X5_18 iout d5 ibdac vcas vss tr_trimdac_cell
X5_19 iout d5 ibdac vcas vss tr_trimdac_cell
X5_20 iout d5 ibdac vcas vss tr_trimdac_cell
X5_21 iout d5 ibdac vcas vss tr_trimdac_cell
X5_22 iout d5 ibdac vcas vss tr_trimdac_cell
X5_23 iout d5 ibdac vcas vss tr_trimdac_cell
X5_24 iout d5 ibdac vcas vss tr_trimdac_cell
X5_25 iout d5 ibdac vcas vss tr_trimdac_cell
X5_26 iout d5 ibdac vcas vss tr_trimdac_cell
X5_27 iout d5 ibdac vcas vss tr_trimdac_cell
X5_28 iout d5 ibdac vcas vss tr_trimdac_cell
X5_29 iout d5 ibdac vcas vss tr_trimdac_cell
X5_30 iout d5 ibdac vcas vss tr_trimdac_cell
X5_31 iout d5 ibdac vcas vss tr_trimdac_cell

.ends tr_trimdac
