* Zero-current level shifters from vdd18 to vbat
.subckt skaref_ls in out_h out_l en_h vdd18 vbat vss

* INPUT INVERTER
XMIP in_l in vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMIN in_l in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* LATCH
* 0.42/4 keeps each PMOS over ten times weaker than its pull-down at ss, 0 C, vbat 3.2 V, vdd18 1.62 V
XMPH out_h out_l vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPL out_l out_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
* holds out_h low while en_h forces out_l high with in high
XMNH out_h out_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* PULL-DOWNS
XMDL out_l in dl vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMDLE dl en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMDH out_h in_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ENABLE
XMF out_l en_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends skaref_ls

* en shifter, which falls low when vdd18 is lost
.subckt skaref_ls_en en en_h en_l nbias vdd18 vbat vss

* INPUT INVERTER
XMIP en_b en vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMIN en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* LEAKER
* Without vdd18 neither pull-down acts, and a bias-limited current lifts en_l until the latch flips.
* While en is high it flows on into XMDL, so it adds to the supply current. Two units in series
* halve the unit current, and two output units copy it twice, about 2.6 nA at tt.
XMLS1 lsa nbias lsm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMLS2 lsm nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMLD lsa lsa vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMLP1 en_l lsa vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMLP2 en_l lsa vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* LATCH
* en_l is kept local and its devices sit side by side, because its charge time at the leaker's
* current is most of the time from a vdd18 loss to the core turning off.
XMPL en_l en_m vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMDL en_l en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMPH en_m en_l vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
* 1/0.5 flips en_m with en_l at about 0.8 V, for no more gate area on en_l than 0.42/1
XMNH en_m en_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMDH en_m en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* BUFFER
* A buffer drives en_h, so the latch sees none of its 140 fF. Driven by the latch itself, en_h fell
* over about 30 us after a vdd18 loss, the forced shifters flipped one by one, and the window-end
* order was lost.
XMBP1 en_n en_m vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMBN1 en_n en_m vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMBP2 en_h en_n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBN2 en_h en_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends skaref_ls_en
