* Guard buffer: cascoded OTA with an NMOS input pair
.subckt skaref_guard vbat vss nbias inp inn out

* INPUT PAIR
* 8/16 in weak inversion: 128 um2 of gate for a low random offset
XMN1 pd1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMN2 pd2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58
* self-cascode on the same gate: at 16 times the pair's W/L it holds pd1 and pd2 about 0.1 V
* above the tail and within 1 mV of each other, although gd follows vbat and out stays at vref
XMN1C gd inp pd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMN2C out inn pd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* LOAD
* 1/20 has less gm than the pair, so it adds little random offset
XMP1 pl1 gd vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP2 pl2 gd vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The load cascodes take their gate from the feed diode (fd), and the feed cascodes take theirs
* from gd, so no bias branch is needed. 32/1 against the feed's 0.42/20 leaves 0.15 to 0.22 V
* across XMP1 and XMP2, and its small gate lets one bias unit pull fd down quickly at start-up.
XMP1C gd fd pl1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMP2C out fd pl2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58

* TAIL
* four unit sinks
XMT1 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT2 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT3 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMT4 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* REPLICA FEED
* The PR replica draws one bias unit from the output at all times. A matched unit is mirrored into
* the output, so the pair does not unbalance by that current.
XMF1 fs nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 2/2 holds fs within 0.07 V of the replica's vpr, so the unit matches the replica's sink. The gate
* is on inp and not on out, because on out a cold output would keep the feed, and with it the load
* cascodes, off.
XMF1C fd inp fs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.42/20 sets fd low enough for the load cascodes
XMF2 pf2 fd vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMF3 pf3 fd vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMF2C fd gd pf2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMF3C out gd pf3 vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* START-UP
* Conducts only while the output is far below inp: it pulls fd down, which turns on the feed and
* the load cascodes, and charges the output from the feed diode. At zero VGS it leaks under 10 fA.
XMFB fd inp out vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends skaref_guard
