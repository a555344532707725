skaref order: the order of the window-end steps in skaref_sh, from one edge of on, conn and smp
* A first-cycle phase with the bypass closed (60 to 180 us) charges vref and the guard. on, conn
* and smp then fall together at 250 us, as the sequencer drives them at the end of a regular
* window. The core stands in as a source behind the tap's impedance; it stays up, so the times
* are those of the switches and the delay stacks alone.
Vbat vbat 0 PWL(0 0 2u {vdd})
Vdd18 vdd18 0 PWL(0 0 2u {vdd18})
Vss vss 0 0

* LOGIC INPUTS
Ven en_s 0 PWL(0 0 5u 0 5.02u {vdd18})
Ren en_s en 1k
Von on_s 0 PWL(0 0 50u 0 50.02u {vdd18} 250u {vdd18} 250.02u 0)
Ron on_s on 1k
Vconn conn_s 0 PWL(0 0 60u 0 60.02u {vdd18} 180u {vdd18} 180.02u 0
+ 210u 0 210.02u {vdd18} 250u {vdd18} 250.02u 0)
Rconn conn_s conn 1k
Vsmp smp_s 0 PWL(0 0 60u 0 60.02u {vdd18} 180u {vdd18} 180.02u 0
+ 230u 0 230.02u {vdd18} 250u {vdd18} 250.02u 0)
Rsmp smp_s smp 1k
Vbyp byp_s 0 PWL(0 0 60u 0 60.02u {vdd18} 180u {vdd18} 180.02u 0)
Rbyp byp_s byp 1k
Vlow low_s 0 0
Rt4 low_s trim4 1k
Rt3 low_s trim3 1k
Rt2 low_s trim2 1k
Rt1 low_s trim1 1k
Rt0 low_s trim0 1k

* CORE STAND-IN
Vsrc src 0 1.17
XRTAP src vcore vss sky130_fd_pr__res_high_po w=1 l=3690
XCCORE vcore vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

XBIAS vbat vss bias_h on_h vcore nbias pbias start kick skaref_bias
XMSTART start start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMKICK kick kick vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
XSH vcore vref nbias en on conn smp byp trim4 trim3 trim2 trim1 trim0
+ en_h bias_h on_h on_l t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l vbat vdd18 vss skaref_sh
* 1 pF MOS gate on vref
XMLOAD vss vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 as=5.8 ad=5.8 ps=40.58 pd=40.58

.include cells/skaref_sh.spice

.control
set num_threads=1
save v(vbat) v(xsh.smp_h) v(xsh.conn_l) v(xsh.conn_h) v(on_h) v(xsh.xhold.prg) v(xsh.vg)
tran 20n 300u 0 20n uic
let half = v(vbat)[length(v(vbat)) - 1]/2
meas tran t_smp when v(xsh.smp_h)=half fall=LAST
meas tran t_s1 when v(xsh.conn_l)=half rise=LAST
meas tran t_rel when v(xsh.conn_h)=half fall=LAST
meas tran t_core when v(on_h)=half fall=LAST
* PR is off once its gate is within 100 mV of the guard output (VSG under 0.1 V against 0.7 V in
* the window, so its conductance has fallen by seven decades)
let gap = v(xsh.vg) - v(xsh.xhold.prg)
meas tran t_gate when gap=0.1 fall=LAST
if tran1.time[length(tran1.time) - 1] > 299.9u & t_gate > t_smp
  let gate_to_switch = 1e6*(t_s1 - t_gate)
  let release_lag = 1e6*abs(t_rel - t_s1)
  let switch_to_core = 1e6*(t_core - t_s1)
  echo "gate_to_switch_us = $&gate_to_switch"
  echo "switch_to_core_us = $&switch_to_core"
  echo "release_lag_us = $&release_lag"
end
.endc
.end
