* Sampling switch S1 with its dummy and the guard release
.subckt skaref_switch vcore x vg conn_h conn_l byp_h vbat vss

* S1
* PMOS in the X well, no body effect; 2/0.5 is under 100 kOhm at ss 0 C with 1.17 V of drive
XMS1P x conn_l vcore x sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* NMOS half for the first cycle; its isolated p-well sits on vcore, so in hold, with vcore
* collapsed and X at 1.17 V, both of its junctions to X are reverse biased
* l = 1: in hold it sits at VGS = 0 with 1.17 V from X to the collapsed vcore, and at l = 0.5 it
* leaked 56 pA there at ff, 70 C, which the guard sourced through rel with a 1 mV offset
XMS1N x byp_h vcore vcore sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* its deep n-well sits on vbat; the p-well junction is not modelled, as in skaref_hold

* DUMMY
* half of S1, source and drain on X, driven in anti-phase to cancel the channel charge
XMS1D x conn_h x x sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* RELEASE
* joins the guard output to X while conn is low
XMREL x conn_h vg x sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends skaref_switch
