* Banba core with trimmed output string and tap mux
.subckt skaref_core vbat vss on_h pg tail va vb vcore top
+ t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l

* MIRROR
* W/L 16/16: 256 um2 keeps the branch mismatch near 0.25 %, Vov about 0.25 V leaves the EA tail headroom at 2.2 V
XM1 va pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM2 vb pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM3 top pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM4 tail pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
* half-size diode: the EA second stage sinks 0.5 uA through it and sets pg
XM5 pg pg vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58

* POWER GATE
XMOFF pg on_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIPOLARS
* Q2 is eight separate devices so that each carries its own mismatch draw
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H vss vss q2e sky130_fd_pr__pnp_05v5_W3p40L3p40

* RESISTORS
* R0 sets the PTAT half of the branch current, 0.5 uA from VT ln 8
XR0 vb q2e vss sky130_fd_pr__res_high_po w=1 l=333
* R1a and R1b carry VBE/R1; l = 3570 (R1/R0 = 10.7) was set for the least bow from 0 to 70 C at tt
XR1A va vss vss sky130_fd_pr__res_high_po w=1 l=3570
XR1B vb vss vss sky130_fd_pr__res_high_po w=1 l=3570

* OUTPUT STRING
* base up to tap 0 is 93.6 % of the mid-code resistance (1.104 MOhm puts tap 16 at 1.170 V at tt)
XRB tp0 vss vss sky130_fd_pr__res_high_po w=1 l=3179.4
* 31 equal steps of 0.4 % of the mid-code resistance, so the taps run from -6.4 % to +6.0 % of tap 16;
* each length carries the 1.17 um that the contact heads add
XRS1 tp1 tp0 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS2 tp2 tp1 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS3 tp3 tp2 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS4 tp4 tp3 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS5 tp5 tp4 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS6 tp6 tp5 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS7 tp7 tp6 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS8 tp8 tp7 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS9 tp9 tp8 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS10 tp10 tp9 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS11 tp11 tp10 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS12 tp12 tp11 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS13 tp13 tp12 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS14 tp14 tp13 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS15 tp15 tp14 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS16 tp16 tp15 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS17 tp17 tp16 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS18 tp18 tp17 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS19 tp19 tp18 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS20 tp20 tp19 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS21 tp21 tp20 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS22 tp22 tp21 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS23 tp23 tp22 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS24 tp24 tp23 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS25 tp25 tp24 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS26 tp26 tp25 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS27 tp27 tp26 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS28 tp28 tp27 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS29 tp29 tp28 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS30 tp30 tp29 vss sky130_fd_pr__res_high_po w=1 l=12.42
XRS31 top tp30 vss sky130_fd_pr__res_high_po w=1 l=12.42

* TAP MUX
* a binary tree, t0 picks within tap pairs and t4 last; the selected path is five switches
XU0_0 tp0 tp1 m1_0 t0_h t0_l vcore skaref_core_sel
XU0_1 tp2 tp3 m1_1 t0_h t0_l vcore skaref_core_sel
XU0_2 tp4 tp5 m1_2 t0_h t0_l vcore skaref_core_sel
XU0_3 tp6 tp7 m1_3 t0_h t0_l vcore skaref_core_sel
XU0_4 tp8 tp9 m1_4 t0_h t0_l vcore skaref_core_sel
XU0_5 tp10 tp11 m1_5 t0_h t0_l vcore skaref_core_sel
XU0_6 tp12 tp13 m1_6 t0_h t0_l vcore skaref_core_sel
XU0_7 tp14 tp15 m1_7 t0_h t0_l vcore skaref_core_sel
XU0_8 tp16 tp17 m1_8 t0_h t0_l vcore skaref_core_sel
XU0_9 tp18 tp19 m1_9 t0_h t0_l vcore skaref_core_sel
XU0_10 tp20 tp21 m1_10 t0_h t0_l vcore skaref_core_sel
XU0_11 tp22 tp23 m1_11 t0_h t0_l vcore skaref_core_sel
XU0_12 tp24 tp25 m1_12 t0_h t0_l vcore skaref_core_sel
XU0_13 tp26 tp27 m1_13 t0_h t0_l vcore skaref_core_sel
XU0_14 tp28 tp29 m1_14 t0_h t0_l vcore skaref_core_sel
XU0_15 tp30 top m1_15 t0_h t0_l vcore skaref_core_sel
XU1_0 m1_0 m1_1 m2_0 t1_h t1_l vcore skaref_core_sel
XU1_1 m1_2 m1_3 m2_1 t1_h t1_l vcore skaref_core_sel
XU1_2 m1_4 m1_5 m2_2 t1_h t1_l vcore skaref_core_sel
XU1_3 m1_6 m1_7 m2_3 t1_h t1_l vcore skaref_core_sel
XU1_4 m1_8 m1_9 m2_4 t1_h t1_l vcore skaref_core_sel
XU1_5 m1_10 m1_11 m2_5 t1_h t1_l vcore skaref_core_sel
XU1_6 m1_12 m1_13 m2_6 t1_h t1_l vcore skaref_core_sel
XU1_7 m1_14 m1_15 m2_7 t1_h t1_l vcore skaref_core_sel
XU2_0 m2_0 m2_1 m3_0 t2_h t2_l vcore skaref_core_sel
XU2_1 m2_2 m2_3 m3_1 t2_h t2_l vcore skaref_core_sel
XU2_2 m2_4 m2_5 m3_2 t2_h t2_l vcore skaref_core_sel
XU2_3 m2_6 m2_7 m3_3 t2_h t2_l vcore skaref_core_sel
XU3_0 m3_0 m3_1 m4_0 t3_h t3_l vcore skaref_core_sel
XU3_1 m3_2 m3_3 m4_1 t3_h t3_l vcore skaref_core_sel
XU4_0 m4_0 m4_1 vcore t4_h t4_l vcore skaref_core_sel

* HOLD-OVER CAPACITANCE
* 3 pF slows the collapse of vcore after on falls and absorbs the kick of S1
XCV vcore vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* estimated wiring: 40 fF on the mirror gates across five devices
XCWPG pg vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.ends skaref_core

* one level of the tap mux
.subckt skaref_core_sel in0 in1 out sel_h sel_l well
* PMOS only, in the mux well at vcore, so there is no body effect; 1.17 V of gate drive
XMA out sel_h in0 well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB out sel_l in1 well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends skaref_core_sel
