* UNIT CELL
.subckt tr_trimdac_cell iout d vbn vdd vss
Xsw iout d m vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; ~2 kohm on; minimum L, whose halo VT leaks least when off
Xdu m d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; dump while off: m never collapses to vss and kicks vbn
Xs m vbn vss vss sg13_lv_nmos w=4u l=32u ng=1      ; 125 nA; L 32u because VA is only 2-3 V in weak inversion
.ends tr_trimdac_cell

* HALF CELL
.subckt tr_trimdac_half iout d vbn vdd vss
Xsw iout d m vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; as the unit
Xdu m d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; as the unit
Xs1 m vbn m2 vss sg13_lv_nmos w=4u l=32u ng=1      ; two unit devices in series: W/L / 2
Xs2 m2 vbn vss vss sg13_lv_nmos w=4u l=32u ng=1
.ends tr_trimdac_half

.subckt tr_trimdac vdd vss iout d0 d1 d2 d3 d4 d5 dh ibdac

* HALF-LSB CELL
Xh iout dh ibdac vdd vss tr_trimdac_half

* REFERENCE AND CELLS
* Sixteen unit diodes take 1.96 uA from the bias block, so ILSB = 122 nA. Four units fed 0.49 uA left the ~50 pF
* gate line 3.3 us to close, and the first decision met it 1.4 LSB short at ss 1.08 V 85 C. Sixteen give four
* times the gm for a fifth more gate capacitance, and divide the reference's noise at high codes by two.
* The instances below are written by `python3 ip/tr_trimdac_gen.py`.
* CELLS BEGIN
* Reference, 16 unit diodes
Xr0 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr1 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr2 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr3 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr4 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr5 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr6 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr7 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr8 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr9 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr10 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr11 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr12 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr13 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr14 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1
Xr15 ibdac ibdac vss vss sg13_lv_nmos w=4u l=32u ng=1

* Bit 0, 1 unit
X0_0 iout d0 ibdac vdd vss tr_trimdac_cell

* Bit 1, 2 units
X1_0 iout d1 ibdac vdd vss tr_trimdac_cell
X1_1 iout d1 ibdac vdd vss tr_trimdac_cell

* Bit 2, 4 units
X2_0 iout d2 ibdac vdd vss tr_trimdac_cell
X2_1 iout d2 ibdac vdd vss tr_trimdac_cell
X2_2 iout d2 ibdac vdd vss tr_trimdac_cell
X2_3 iout d2 ibdac vdd vss tr_trimdac_cell

* Bit 3, 8 units
X3_0 iout d3 ibdac vdd vss tr_trimdac_cell
X3_1 iout d3 ibdac vdd vss tr_trimdac_cell
X3_2 iout d3 ibdac vdd vss tr_trimdac_cell
X3_3 iout d3 ibdac vdd vss tr_trimdac_cell
X3_4 iout d3 ibdac vdd vss tr_trimdac_cell
X3_5 iout d3 ibdac vdd vss tr_trimdac_cell
X3_6 iout d3 ibdac vdd vss tr_trimdac_cell
X3_7 iout d3 ibdac vdd vss tr_trimdac_cell

* Bit 4, 16 units
X4_0 iout d4 ibdac vdd vss tr_trimdac_cell
X4_1 iout d4 ibdac vdd vss tr_trimdac_cell
X4_2 iout d4 ibdac vdd vss tr_trimdac_cell
X4_3 iout d4 ibdac vdd vss tr_trimdac_cell
X4_4 iout d4 ibdac vdd vss tr_trimdac_cell
X4_5 iout d4 ibdac vdd vss tr_trimdac_cell
X4_6 iout d4 ibdac vdd vss tr_trimdac_cell
X4_7 iout d4 ibdac vdd vss tr_trimdac_cell
X4_8 iout d4 ibdac vdd vss tr_trimdac_cell
X4_9 iout d4 ibdac vdd vss tr_trimdac_cell
X4_10 iout d4 ibdac vdd vss tr_trimdac_cell
X4_11 iout d4 ibdac vdd vss tr_trimdac_cell
X4_12 iout d4 ibdac vdd vss tr_trimdac_cell
X4_13 iout d4 ibdac vdd vss tr_trimdac_cell
X4_14 iout d4 ibdac vdd vss tr_trimdac_cell
X4_15 iout d4 ibdac vdd vss tr_trimdac_cell

* Bit 5, 32 units
X5_0 iout d5 ibdac vdd vss tr_trimdac_cell
X5_1 iout d5 ibdac vdd vss tr_trimdac_cell
X5_2 iout d5 ibdac vdd vss tr_trimdac_cell
X5_3 iout d5 ibdac vdd vss tr_trimdac_cell
X5_4 iout d5 ibdac vdd vss tr_trimdac_cell
X5_5 iout d5 ibdac vdd vss tr_trimdac_cell
X5_6 iout d5 ibdac vdd vss tr_trimdac_cell
X5_7 iout d5 ibdac vdd vss tr_trimdac_cell
X5_8 iout d5 ibdac vdd vss tr_trimdac_cell
X5_9 iout d5 ibdac vdd vss tr_trimdac_cell
X5_10 iout d5 ibdac vdd vss tr_trimdac_cell
X5_11 iout d5 ibdac vdd vss tr_trimdac_cell
X5_12 iout d5 ibdac vdd vss tr_trimdac_cell
X5_13 iout d5 ibdac vdd vss tr_trimdac_cell
X5_14 iout d5 ibdac vdd vss tr_trimdac_cell
X5_15 iout d5 ibdac vdd vss tr_trimdac_cell
X5_16 iout d5 ibdac vdd vss tr_trimdac_cell
X5_17 iout d5 ibdac vdd vss tr_trimdac_cell
X5_18 iout d5 ibdac vdd vss tr_trimdac_cell
X5_19 iout d5 ibdac vdd vss tr_trimdac_cell
X5_20 iout d5 ibdac vdd vss tr_trimdac_cell
X5_21 iout d5 ibdac vdd vss tr_trimdac_cell
X5_22 iout d5 ibdac vdd vss tr_trimdac_cell
X5_23 iout d5 ibdac vdd vss tr_trimdac_cell
X5_24 iout d5 ibdac vdd vss tr_trimdac_cell
X5_25 iout d5 ibdac vdd vss tr_trimdac_cell
X5_26 iout d5 ibdac vdd vss tr_trimdac_cell
X5_27 iout d5 ibdac vdd vss tr_trimdac_cell
X5_28 iout d5 ibdac vdd vss tr_trimdac_cell
X5_29 iout d5 ibdac vdd vss tr_trimdac_cell
X5_30 iout d5 ibdac vdd vss tr_trimdac_cell
X5_31 iout d5 ibdac vdd vss tr_trimdac_cell

* CELLS END

.ends tr_trimdac
