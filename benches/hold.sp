skaref hold: skaref_sh from a source with the tap's impedance, one regular window and its hold
* A first-cycle window (bypass closed) charges vref to the source less 10 mV, then one regular
* window moves it towards the source. A second run starts 10 mV above instead. The difference of
* the two moves gives the share of the distance that one window moves vref (track_pct), free of
* the kick and pedestal.
* Both rails ramp from zero with en low, and the run starts from every node at zero (uic).
Vbat vbat 0 PWL(0 0 2u {vdd})
Vdd18 vdd18 0 PWL(0 0 2u {vdd18})
Vss vss 0 0

.param offset = -10m
.param vsource = 1.170

* CORE STAND-IN
* The tap's Thevenin impedance is the string below the tap, about 1.2 MOhm, with 3 pF on vcore.
* The source collapses 10 us after each on-phase, once S1 has opened at every corner, as the core
* does behind its turn-off delay.
Vsrc src 0 PWL(0 0 150u 0 170u {vsource + offset} 410u {vsource + offset} 411u 0
+ 600u 0 620u {vsource} 710u {vsource} 711u 0)
XRTAP src vcore vss sky130_fd_pr__res_high_po w=1 l=3690
XCCORE vcore vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* LOGIC INPUTS
* en at 5 us. First cycle: on 150 to 400 us, conn, smp and byp 150 to 380 us. Regular window:
* on 600 to 700 us, conn from 660 us, smp from 680 us.
Ven en_s 0 PWL(0 0 5u 0 5.02u {vdd18})
Ren en_s en 1k
Von on_s 0 PWL(0 0 150u 0 150.02u {vdd18} 400u {vdd18} 400.02u 0
+ 600u 0 600.02u {vdd18} 700u {vdd18} 700.02u 0)
Ron on_s on 1k
Vconn conn_s 0 PWL(0 0 150u 0 150.02u {vdd18} 380u {vdd18} 380.02u 0
+ 660u 0 660.02u {vdd18} 700u {vdd18} 700.02u 0)
Rconn conn_s conn 1k
Vsmp smp_s 0 PWL(0 0 150u 0 150.02u {vdd18} 380u {vdd18} 380.02u 0
+ 680u 0 680.02u {vdd18} 700u {vdd18} 700.02u 0)
Rsmp smp_s smp 1k
Vbyp byp_s 0 PWL(0 0 150u 0 150.02u {vdd18} 380u {vdd18} 380.02u 0)
Rbyp byp_s byp 1k
Vlow low_s 0 0
Rt3 low_s trim3 1k
Rt2 low_s trim2 1k
Rt1 low_s trim1 1k
Rt0 low_s trim0 1k
Vhigh high_s 0 {vdd18}
Rt4 high_s trim4 1k

XBIAS vbat vss bias_h on_h vcore nbias pbias start kick skaref_bias
XMSTART start start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
* the kick's drain sees a mirror gate line near vbat - 1.3 V
XMKICK kick kick vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
XSH vcore vref nbias en on conn smp byp trim4 trim3 trim2 trim1 trim0
+ en_h bias_h on_h on_l t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l vbat vdd18 vss skaref_sh
* 1 pF MOS gate on vref
XMLOAD vss vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 as=5.8 ad=5.8 ps=40.58 pd=40.58

* The bias is the bench's source of nbias and no part of the drawn block. Where a configuration
* lists it as a cell, the netlist defines it first and this copy is ignored.
.include cells/skaref_bias.spice
.include cells/skaref_sh.spice

* A droop of a few uV over 10 ms needs tight tolerances, and a gmin far below 1 fA/V.
.option reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-19
.control
set num_threads=1
save v(vref) v(xsh.x) v(src)
tran 0.1u 10.68m 0 1u uic
meas tran source find v(src) at=690u
meas tran before_low find v(vref) at=679u
meas tran after_low find v(vref) at=800u
meas tran x_before find v(xsh.x) at=679.9u
meas tran x_max max v(xsh.x) from=680u to=683u
meas tran x_min min v(xsh.x) from=680u to=683u
meas tran held_end find v(vref) at=10.68m
meas tran vref_min min v(vref) from=679u to=800u
meas tran vref_max max v(vref) from=679u to=800u

alterparam offset = 10m
reset
tran 0.1u 800u 0 1u uic
meas tran before_high find v(vref) at=679u
meas tran after_high find v(vref) at=800u

* The window's move is read 100 us after it ends, once the edges have settled.
if tran1.time[length(tran1.time) - 1] > 10.679m & tran2.time[length(tran2.time) - 1] > 799.9u
  let moved_low = tran1.after_low - tran1.before_low
  let moved_high = after_high - before_high
  let share = (moved_low - moved_high)/(before_high - tran1.before_low)
  let track = 100*share
  echo "track_pct = $&track"
  let droop = 1000*abs(tran1.held_end - tran1.after_low)
  echo "droop_mv = $&droop"
  let kick_up = abs(tran1.x_max - tran1.x_before)
  let kick_down = abs(tran1.x_min - tran1.x_before)
  let kick = 1000*kick_up
  if kick_down > kick_up
    let kick = 1000*kick_down
  end
  echo "kick_mv = $&kick"
  * vref's excursion at the window's edges, beyond the band between its values before and after
  let below = tran1.before_low - tran1.vref_min
  let above = tran1.vref_max - tran1.after_low
  let edge = 1000*below
  if above > below
    let edge = 1000*above
  end
  echo "edge_mv = $&edge"
end
.endc
.end
