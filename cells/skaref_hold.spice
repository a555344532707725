* Pseudo-resistor hold stage with its replica, dummy, bypass and hold capacitor
.subckt skaref_hold x vref vg smp_h smp_l byp_h byp_l nbias vbat vss

* PSEUDO-RESISTOR
* one 6/2 device, half the replica's W/L: about 40 MOhm at 2 nA, so one window moves vref by 2 to
* 6 % of its distance to X. At 4/2 the share fell to 1.4 % at 70 C and 2.2 V and the fixed point
* reached 0.67 mV on the extracted block. A single device has no inner nodes to store charge from
* the gate edges and release it into vref through the hold.
XMPR x prg vref x sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58

* PR GATE SWITCHES
* In the window the gate takes vpr, otherwise it sits on the guard output, so VSG is zero in hold.
* The high level is not taken from X, because the gate charge would then kick X and vcore by a few
* mV in the window and move the window average of X.
XMGS prg smp_h vpr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* well on vg, no body effect, and 4/0.5 so that prg leaves vpr within 0.5 us at ss 0 C
XMGH prg smp_h vg vg sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 2 pF reservoir on the guard output, so that the gate charge of PR and its dummies sags vg by
* about 10 mV and not 50 mV, and the dummies switch in step with PR
XCVG vg vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* REPLICA
* six 2/2 units in parallel on the guard output, so vpr follows X and not a rail
XMRP1 vpr vpr vg vg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRP2 vpr vpr vg vg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRP3 vpr vpr vg vg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRP4 vpr vpr vg vg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRP5 vpr vpr vg vg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMRP6 vpr vpr vg vg sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* one bias unit, about 2 nA
XMRB vpr nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 3 pF holds vpr within a few mV while the gate charge of PR and its dummies is shared at each
* edge; with 0.5 pF vpr rose 20 mV and PR's conductance changed by half within the window
XCPR vpr vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* PR DUMMIES
* Half of PR on each side, gates opposite to prg, so each side gets back the charge that PR's
* gate edges take from it. The vref side's share of the edge spike is small: wired in phase
* instead, it moved the largest vref excursion at a window edge by 15 uV at tt.
XMPDX x prd x x sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMPDR vref prd vref x sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMDS prd smp_l vpr vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMDH prd smp_l vg vg sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* BYPASS
* first cycle only; PMOS in the X well plus an NMOS half whose isolated p-well is on X
XMBP x byp_l vref x sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Its n+ on vref faces the p-well at X, so in hold it carries the guard's offset across about
* 2 pS at ff, 70 C, the largest conductance between X and vref. The width stays at 2 um because
* at minimum width the first cycle left vref 80 mV short at ss, 0 C, 2.2 V; the guard's offset is
* kept small instead.
XMBN x byp_h vref x sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The p-well to deep n-well junction is not modelled: the kit's pw2dn diode scales its series
* resistance to about 4e-11 Ohm at this area, which makes the operating point singular.

* GUARD OUTPUT PRESET
* In the first cycle vg is joined to X, so the core charges the 2 pF reservoir and the guard
* starts from vref. Without it the guard could still be 100 mV short when rel closes at the end
* of the first cycle. A PMOS in the X well and an NMOS half with its p-well on X, as the bypass.
XMPVP x byp_l vg x sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPVN x byp_h vg x sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* HOLD CAPACITOR
* 10 pF, top plate on vref
XCH vref vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
.ends skaref_hold
