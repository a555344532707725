* Two-stage error amplifier of the core
.subckt skaref_ea vbat vss inp inn tail pbias out on_l n1

* TAIL FLOOR
* The tail comes from the core mirror. A floor of about 0.1 uA from the bias keeps the EA alive
* when the mirror is off: with equal inputs the EA then sinks half its tail from pg, the mirror
* returns all of it to the tail, and the current grows until the PNPs conduct. So neither the zero
* state nor the resistor-only state is an equilibrium.
* 58/1 holds the 160:1 ratio to the bias's 2.9/8 diode
XMT tail pbias tsw vbat sky130_fd_pr__pfet_g5v0d10v5 w=58 l=1 as=16.82 ad=16.82 ps=116.58 pd=116.58
XMTS tsw on_l vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* INPUT PAIR
* W/L 80/16 in weak inversion: lowest VSG for headroom, 1280 um2 for the pair offset; wells on tail
XMP1 n0 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=16 as=23.2 ad=23.2 ps=160.58 pd=160.58
XMP2 n1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=16 as=23.2 ad=23.2 ps=160.58 pd=160.58

* LOAD
* two 6/20 in series (6/40): the longer channel lowers gm, so the load's offset reaches the input
* at about half the strength of a single 6/20; the model bins end at l = 20
XMN1A n1a n0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMN1B n0 n0 n1a vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMN2A n2a n0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMN2B n1 n0 n2a vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58

* SECOND STAGE
* two copies of the load stack carry 1 uA at the load's current density, so n1 balances at the
* diode voltage; drives the core's diode
XMN3A n3a n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMN3B out n1 n3a vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMN3C n3c n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMN3D out n1 n3c vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58

* COMPENSATION
* Miller capacitor across the second stage, about 7 pF for the larger mirror gates on pg; its
* coupling holds n1 up while pg rises, so the mirror cannot collapse after the kick
XCC n1 cz sky130_fd_pr__cap_mim_m3_1 w=60 l=60
* about 280 kOhm puts the zero of the Miller path in the left half-plane near the crossover; the
* phase margin falls on either side (l = 700 and l = 1050 lose 10 to 20 degrees at one corner)
XRZ cz out vss sky130_fd_pr__res_high_po w=1 l=850

* OFF
* n1 is a port because the bias's start current enters there
XMOFF n1 on_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends skaref_ea
