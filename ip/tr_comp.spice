* tr_comp: current-starved PMOS-input StrongARM latch with a NAND SR latch behind it (IHP SG13G2, sg13_lv devices).
*
* Ports: vdd vss inp inn clk outp outn
*   inp  = transresistor output vout, inn = reference vref; common mode 0.1 to 0.45 V, hence a PMOS pair.
*   clk  = strobe from a kit logic buffer (rail to rail). The comparator decides on the RISING edge of clk;
*          while clk is high the StrongARM holds its decision, while clk is low it is reset (all inner nodes
*          at vss).
*   outp = high when inp > inn at the rising edge, outn its complement. The SR latch holds outp/outn
*          through the reset phase, until the next rising edge of clk.
* Current: clk low, leakage only (9 nA at tt). clk high after the decision, the tail is stopped; the output
* inverter on the winning x node (which rests near 0.7 V) passes ~1 uA until the reset (tt, simulated).
*
* Why current-starved: the strobe rate is 1 MHz, so the evaluation may take tens of ns. A long tail device
* limits the tail to ~2.5 uA, which keeps the pair in weak inversion (gm/I ~ 25 /V) while dp/dn integrate:
* the gain to the latch is then high, and the latch's mismatch divides by it. The tail stops once the SR
* latch is set, so the pair never turns fully on; current-limited charging and resets spread what channel
* charge does move over tens of ns, so most of the kickback flows back through the source resistance.
*
* Nodes: ck_b = inverted clock (drives tail and resets), tail = common source of the pair,
*        dp/dn = drains of the inp/inn devices, xp/xn = StrongARM outputs (xn rises when inp > inn),
*        sp_b/sn_b = set inputs of the SR latch (active low), done = decision made (stops the tail),
*        tn1/tn2 = tail switch stack, r1..r4 = reset stacks.
.subckt tr_comp vdd vss inp inn clk outp outn

* Clock inverter: drives the tail gate and the four reset gates (~10 fF); fast edges, it carries no signal.
Xci_n ck_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; pulls ck_b low: tail on at the rising edge
Xci_p ck_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; twice the NMOS for the hole mobility

* Tail: a short switch, a short stop device and a long PMOS limiting the current to ~2.5 uA at tt (0.3u/4u
* measured 2.5 uA). The long device sits next to the tail with its gate at vss, so no clock edge couples into
* the tail; the switch (ck_b) and the stop device (done) couple only into tn1/tn2.
Xmt tn1 ck_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; on while clk is high
Xms tn2 done tn1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; off once the SR latch is set: the tail stops
Xml tail vss tn2 vdd sg13_lv_pmos w=0.3u l=4u ng=1       ; sets the integration current and its slow edges

* Input pair: the offset is set here. AVT 2.2 mV*um per PMOS: W*L = 12 um^2 gives 0.9 mV sigma for the pair.
* Wide for weak inversion at ~1.2 uA each (gm 50 uS at 2 uA measured); bulk to vdd (n-well tied to the rail).
Xm1 dp inp tail vdd sg13_lv_pmos w=16u l=0.75u ng=4      ; inp device, W*L = 12 um^2 for the offset target
Xm2 dn inn tail vdd sg13_lv_pmos w=16u l=0.75u ng=4      ; inn device, the same

* Regeneration, PMOS half: cross-coupled, in series with the pair; their mismatch divides by the pair's gain.
Xm3 xp xn dp vdd sg13_lv_pmos w=2u l=0.5u ng=1           ; W*L = 1 um^2: 2.2 mV per device before the gain
Xm4 xn xp dn vdd sg13_lv_pmos w=2u l=0.5u ng=1           ; the same

* Regeneration, NMOS half: cross-coupled to vss; NMOS matches worst (3.9 mV*um), so the larger latch devices.
Xm5 xp xn vss vss sg13_lv_nmos w=4u l=0.5u ng=2          ; W*L = 2 um^2: 2.8 mV per device before the gain
Xm6 xn xp vss vss sg13_lv_nmos w=4u l=0.5u ng=2          ; the same

* Reset: while clk is low (ck_b high) pull the drains and outputs to vss, each through a long NMOS with its gate
* at vdd (0.15u/8u measured 2.6 uA at 0.6 V, so ~1.3 uA at 16u) and a minimum switch below it. The switch's
* clock charge goes into the middle node, not into dp/dn/xp/xn; the long device spreads the pair's channel
* charge over some 10 ns. All four are back at vss within ~60 ns (tt), far inside the low phase.
Xr1 dp vdd r1 vss sg13_lv_nmos w=0.15u l=16u ng=1        ; limits the discharge of dp
Xs1 r1 ck_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; switch
Xr2 dn vdd r2 vss sg13_lv_nmos w=0.15u l=16u ng=1        ; dn, the same
Xs2 r2 ck_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xr3 xp vdd r3 vss sg13_lv_nmos w=0.15u l=16u ng=1        ; xp, the same
Xs3 r3 ck_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xr4 xn vdd r4 vss sg13_lv_nmos w=0.15u l=16u ng=1        ; xn, the same
Xs4 r4 ck_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* Output inverters: equal small loads on xp/xn. A weak NMOS puts the threshold high, so an inverter switches
* only once the latch has pulled its x node well up: the common-mode rise before regeneration sets nothing.
Xip_n sn_b xn vss vss sg13_lv_nmos w=0.15u l=4u ng=1     ; xn high (inp > inn) sets outp; weak: ~1 uA at 0.7 V
Xip_p sn_b xn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; threshold near 0.7 V, little crowbar once stopped
Xin_n sp_b xp vss vss sg13_lv_nmos w=0.15u l=4u ng=1     ; xp high (inp < inn) sets outn
Xin_p sp_b xp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; the same

* SR latch, two NANDs: outp = nand(sn_b, outn), outn = nand(sp_b, outp); holds while both inputs are high.
* Drives a kit buf_1 input (~2 fF) and the wire.
Xa1 outp sn_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; pull-up from the set input
Xa2 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; pull-up from the feedback
Xa3 outp sn_b na vss sg13_lv_nmos w=1u l=0.13u ng=1      ; series pull-down
Xa4 na outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; series pull-down
Xb1 outn sp_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; mirror image of the outp NAND
Xb2 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xb3 outn sp_b nb vss sg13_lv_nmos w=1u l=0.13u ng=1
Xb4 nb outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Stop: done = nand(sn_b, sp_b) goes high as soon as either set input falls, and turns the tail off. The pair
* then rests in weak inversion instead of turning fully on, so little channel charge moves at the pins.
Xd1 done sn_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; minimum NAND: it drives one gate
Xd2 done sp_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xd3 done sn_b nd vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xd4 nd sp_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Wire loads (kit cparasitic): the inputs come from afar, the outputs run to the kit buffer; inner nodes short.
Xw1 inp vss cparasitic c=5f       ; input wire from the transresistor output
Xw2 inn vss cparasitic c=5f       ; input wire from the reference, the same length
Xw3 outp vss cparasitic c=3f      ; output wire to the buffer
Xw4 outn vss cparasitic c=3f      ; output wire, the same
Xw5 xp vss cparasitic c=1f        ; StrongARM outputs to the inverters, equal
Xw6 xn vss cparasitic c=1f

.ends tr_comp
