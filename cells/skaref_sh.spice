* Sample-and-hold core: level shifters, sampling switch, hold stage and guard
.subckt skaref_sh vcore vref nbias en on conn smp byp trim4 trim3 trim2 trim1 trim0
+ en_h bias_h on_h on_l t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l vbat vdd18 vss

* LEVEL SHIFTERS
XLSEN en en_h en_l nbias vdd18 vbat vss skaref_ls_en
XLSON on on_hs on_ls en_h vdd18 vbat vss skaref_ls
XLSCN conn conn_hs conn_ls en_h vdd18 vbat vss skaref_ls
XLSSM smp smp_h smp_l en_h vdd18 vbat vss skaref_ls
XLSBY byp byp_h byp_l en_h vdd18 vbat vss skaref_ls
* The trim shifters are never forced, so the tap code holds through a vdd18 loss while S1 is
* still closed. Unforced, they keep their state once the inputs fall with vdd18.
XLST4 trim4 t4_h t4_l vbat vdd18 vbat vss skaref_ls
XLST3 trim3 t3_h t3_l vbat vdd18 vbat vss skaref_ls
XLST2 trim2 t2_h t2_l vbat vdd18 vbat vss skaref_ls
XLST1 trim1 t1_h t1_l vbat vdd18 vbat vss skaref_ls
XLST0 trim0 t0_h t0_l vbat vdd18 vbat vss skaref_ls

* WINDOW-END ORDER
* on, conn and smp fall on one clock edge. PR's gate returns at once, S1 opens and rel closes
* about 1 us later (conn), and the core turns off about 1 us after that (on). Each delay is a weak
* pull-up stack charging a MIM capacitor, so both scale alike over the corners and keep their
* order; the rising edges pass at once through the strong pull-downs.
XMC1P1 conn_dm conn_hs vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMC1P2 conn_dly conn_hs conn_dm vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMC1N conn_dly conn_hs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCCD conn_dly vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XMC2P conn_h conn_dly vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMC2N conn_h conn_dly vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMC3P conn_l conn_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMC3N conn_l conn_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the core's stack is twice as long as the switch's
XMO1P1 on_dm1 on_hs vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMO1P2 on_dm2 on_hs on_dm1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMO1P3 on_dm3 on_hs on_dm2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMO1P4 on_dly on_hs on_dm3 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMO1N on_dly on_hs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCOD on_dly vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XMO2P on_h on_dly vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO2N on_h on_dly vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO3P on_l on_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMO3N on_l on_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BIAS ENABLE
* The bias, and with it the guard and the replica, stops only when en is low with vdd18 present.
* A loss of vdd18 takes en and en_d down with the rail, both pull-downs stay off and the latch keeps
* its state, so vref stays guarded as in a hold while en_h holds the core and the phases off.
* Without it the guard's input pair gave up its gate charge to vref as its tail rose, and vref
* moved by 3 to 5 mV in 500 us.
XMEDP en_d en vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMEDN en_d en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
* 0.42/4 keepers, as in the shifters' latches, several times weaker than the 1/0.5 pull-downs
XMBEP bias_h bias_l vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMBEQ bias_l bias_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMBES bias_l en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBER bias_h en_d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* FIRST-CYCLE END ORDER
* The NMOS halves of the bypass, the guard preset and S1 open with smp, four clocks before byp, so
* their charge lands while the PMOS halves still join vref, X and vg to the core. The PMOS halves
* take an inverter of byp_h, because byp_l rises through the shifter's keeper about 100 ns late.
* bypn_h = byp and smp
XMBNP1 bypn_l byp_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBNP2 bypn_l smp_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBNN1 bypn_l byp_h bypn_m vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBNN2 bypn_m smp_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBNIP bypn_h bypn_l vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBNIN bypn_h bypn_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bypp_l, byp inverted
XMBPIP bypp_l byp_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMBPIN bypp_l byp_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SWITCH, HOLD, GUARD
XSW vcore x vg conn_h conn_l bypn_h vbat vss skaref_switch
XHOLD x vref vg smp_h smp_l bypn_h bypp_l nbias vbat vss skaref_hold
XGUARD vbat vss nbias vref vg vg skaref_guard
.ends skaref_sh
