* Self-biased nanoamp reference with its start-up, the bias output and the core kick
.subckt skaref_bias vbat vss en_h on_h sense nbias pbias start kick

* ENABLE INVERTERS
XMENP en_l en_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMENN en_l en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMONP on_l on_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMONN on_l on_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* NMOS MIRROR
* unit 1/8 devices, about 2.6 nA a branch at tt
XMNB nm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNA pbias nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNC gr nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* BETA MULTIPLIER
* MPB is two units in parallel beside MPA, which leaves about 30 mV across the triode stack; one wider
* device would sit in another model bin, and its threshold step upsets the ratio
XMPA pbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB1 nm pbias sb vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPB2 nm pbias sb vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* TRIODE STACK
* 8 units of 0.42/20 in series stand in for a resistor of about 12 MOhm
XMR1 r1 gr vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR2 r2 gr r1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR3 r3 gr r2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR4 r4 gr r3 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR5 r5 gr r4 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR6 r6 gr r5 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR7 r7 gr r6 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMR8 sb gr r7 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
* two diodes hold the stack's gate two VSG below vbat, so its resistance does not follow vbat
XMGA gm gm vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMGB gr gr gm vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OUTPUT
XMPO nbias pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* unit sink diode, so every w=1 l=8 sink on nbias copies the branch current
XMNO nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* estimated wiring on nbias to the guard, the replica and the leaker: 20 fF
XCWNB nbias vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* OFF
XMOFFA pbias en_h vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMOFFM nm en_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMOFFO nbias en_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* START-UP
* stb starts low, held by its capacitor during a vbat ramp and reset while en_h is low; MSU then
* lifts the NMOS mirror until a copy of the branch current has charged stb to vbat
XCST stb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMSTR stb en_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSTC stb pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSUE sue en_l vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
* 0.42/8 limits the injection to a few uA
XMSU nm stb sue vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42

* KICK SENSOR
* four units, about 10 nA of reference while on_h is high
XMKR1 kr pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMKR2 kr pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMKR3 kr pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMKR4 kr pbias vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMKRS k on_l kr vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
* 0.42/80 on vcore takes the whole reference at 0.82 to 1.07 V over the corners, above VBE and
* below the settled vcore; the remainder flows into the kick mirror
XMKS1 k sense ks1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMKS2 ks1 sense ks2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMKS3 ks2 sense ks3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMKS4 ks3 sense kse vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMKSE kse on_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMKD k k vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMKOFF k on_l vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* KICK
* Two outputs while the sensor sees no PNP current: kick sinks from the mirror gate line and start
* sources into the EA's first-stage output. start keeps the EA's second stage on through the kick,
* so the mirror cannot collapse when the kick lets go.
XMK kick k kk1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMKM kd k kk1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMKP kd kd vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMKQ start kd vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMKO kk1 on_h kk2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMKE kk2 en_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends skaref_bias
