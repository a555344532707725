* Behavioural stand-in for the skaref macro, for the tests of the Python benches only.
* core = (1.176 + 8 (ratio - 0.5) + 0.4m (vbat - 2.8)) (1 + 30u (T - 27)) (1 + 0.004 (code - 16))
* follows en with a 20 us time constant. ratio comes from a matched res_high_po pair, so it
* carries the mismatch draw. on, conn and smp keep the macro's timing from a first on at 50 us, with
* the benches' shorter cycle of 4 ms.
* vref is sampled onto 10 pF during smp, through 200 kOhm in the first cycle and through 66.7 MOhm
* in regular windows, and sags through 2.34 TOhm in hold (23.4 s). In service it settles at
* vcore - (vref/2.34T) (10 ms) (66.7M) / (20 us), about 16.8 mV below the core, since the switch
* conducts for 20 us of each window. vbat draws 6 uA while on plus 10 nA, vdd18 draws
* 25 nA.
.subckt skaref vbat vdd18 vss clk en trim4 trim3 trim2 trim1 trim0 vref ready

* MISMATCH SOURCE
* The pair hangs from a copy of vbat so that its 200 uA stays out of the supply current.
Bdrive top vss V = v(vbat,vss)
XRa top mid vss sky130_fd_pr__res_high_po w=1 l=20
XRb mid vss vss sky130_fd_pr__res_high_po w=1 l=20

* ENABLE AND PHASES
* The phases follow the sequencer's clocks from a first on at 50 us, 15 ns after each clock edge,
* with the benches' shorter cycle of 200 clocks (4 ms), and only while en is high.
Ren en en_slow 1meg
Cen en_slow vss 20p
Bclock since vss V = time - 50.015u
Benable enabled vss V = v(en,vss) > 0.5 * v(vdd18,vss)
Bcount count vss V = v(since,vss) - 4m * floor(v(since,vss) / 4m)
Bon on vss V = v(vdd18,vss) * v(enabled,vss) * ((v(since,vss) >= 0 && v(since,vss) < 500u)
+ || (v(since,vss) >= 4m && v(count,vss) < 100u))
Bconn conn vss V = v(vdd18,vss) * v(enabled,vss) * ((v(since,vss) >= 0 && v(since,vss) < 480u)
+ || (v(since,vss) >= 4m && v(count,vss) >= 60u && v(count,vss) < 100u))
Bsmp smp vss V = v(vdd18,vss) * v(enabled,vss) * ((v(since,vss) >= 0 && v(since,vss) < 400u)
+ || (v(since,vss) >= 4m && v(count,vss) >= 80u && v(count,vss) < 100u))
Bbyp byp vss V = v(vdd18,vss) * v(enabled,vss) * (v(since,vss) >= 0 && v(since,vss) < 480u)
Bready ready vss V = v(vdd18,vss) * v(enabled,vss) * (v(since,vss) >= 4m)

* CORE AND TRIM
Bcode code vss V = (16 * v(trim4,vss) + 8 * v(trim3,vss) + 4 * v(trim2,vss)
+ + 2 * v(trim1,vss) + v(trim0,vss)) / v(vdd18,vss)
Bcore vcore vss V = v(en_slow,vss) / v(vdd18,vss)
+ * (1.176 + 8 * (v(mid,vss) / v(top,vss) - 0.5) + 0.4m * (v(vbat,vss) - 2.8))
+ * (1 + 30u * (temper - 27)) * (1 + 0.004 * (v(code,vss) - 16))

* SAMPLE AND HOLD
* The switch closes once smp_late passes half of vdd18, about 0.7 us after smp, so vref
* has not yet moved at the smp edge even with the step of a B-source phase.
Rsmp smp smp_late 100k
Csmp smp_late vss 10p
Bsample vcore vref I = (v(smp_late,vss) > 0.5 * v(vdd18,vss)) * (v(vcore,vss) - v(vref,vss))
+ / (time < 1m ? 200k : 66.7meg)
* the held side of the switch, as the macro names it
Xsh vcore skaref_standin_x
Chold vref vss 10p
Rleak vref vss 2.34T

* SUPPLY CURRENT
Bcore_supply vbat vss I = 6u * v(on,vss) / v(vdd18,vss)
Ibias vbat vss 10n
Iseq vdd18 vss 25n
.ends skaref

.subckt skaref_standin_x vcore
Rx vcore x 1
Cx x 0 1f
.ends skaref_standin_x
