* Two-stage error amplifier of the core
.subckt skaref_ea vbat vss inp inn tail pbias out on_l n1

* TAIL FLOOR
* The tail comes from the core mirror. A floor of about 0.1 uA from the bias keeps the EA alive
* when the mirror is off: with equal inputs the EA then sinks half its tail from pg, the mirror
* returns all of it to the tail, and the current grows until the PNPs conduct. So neither the zero
* state nor the resistor-only state is an equilibrium.
XMT tail pbias tsw vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMTS tsw on_l vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* INPUT PAIR
* W/L 40/8 in weak inversion: lowest VSG for headroom, 320 um2 for the pair offset; wells on tail
XMP1 n0 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP2 n1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 as=11.6 ad=11.6 ps=80.58 pd=80.58

* LOAD
* long devices with low gm, so the load adds little offset
XMN1 n0 n0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMN2 n1 n0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58

* SECOND STAGE
* same size and current as the load, so n1 balances at the diode voltage; drives the core's diode
XMN3 out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58

* COMPENSATION
* Miller capacitor across the second stage, about 3 pF: its coupling holds n1 up while pg rises,
* so a kick that overshoots cannot turn the second stage off and let the mirror collapse
XCC n1 cz sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
* about 420 kOhm moves the zero of the Miller path into the left half-plane, near the crossover
XRZ cz out vss sky130_fd_pr__res_high_po w=1 l=1300

* OFF
* n1 is a port because the bias's kick current enters there
XMOFF n1 on_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends skaref_ea
