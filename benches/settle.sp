skaref settle: bias, core, EA and skaref_sh from a cold on edge with conn and smp switching
* The window is held open to 1.2 ms, so the end of the run gives the DC value of vcore with S1 and
* PR closed. The first 80 us after on are those of a regular cycle. The EA offset source stands
* for a 3-sigma input offset of either sign; those runs are repeated at 0 C. Their rows are judged
* at the corners, so a mismatch sample (MC_MM_SWITCH = 1) runs only the first transient.
Vbat vbat 0 {vdd}
Vdd18 vdd18 0 {vdd18}
Vss vss 0 0

.param vos = 0

* LOGIC INPUTS
* en at 5 us, on at 200 us, conn at 260 us, smp at 280 us, trim code 16
Ven en_s 0 PWL(0 0 5u 0 5.02u {vdd18})
Ren en_s en 1k
Von on_s 0 PWL(0 0 200u 0 200.02u {vdd18})
Ron on_s on 1k
Vconn conn_s 0 PWL(0 0 260u 0 260.02u {vdd18})
Rconn conn_s conn 1k
Vsmp smp_s 0 PWL(0 0 280u 0 280.02u {vdd18})
Rsmp smp_s smp 1k
Vlow low_s 0 0
Rbyp low_s byp 1k
Rt3 low_s trim3 1k
Rt2 low_s trim2 1k
Rt1 low_s trim1 1k
Rt0 low_s trim0 1k
Vhigh high_s 0 {vdd18}
Rt4 high_s trim4 1k

XBIAS vbat vss bias_h on_h top nbias pbias start pg skaref_bias
XCORE vbat vss on_h pg tail va vb vcore top t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l skaref_core
Vos va_offset va {vos}
XEA vbat vss va_offset vb tail pbias pg on_l start skaref_ea
XSH vcore vref nbias en on conn smp byp trim4 trim3 trim2 trim1 trim0
+ en_h bias_h on_h on_l t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l vbat vdd18 vss skaref_sh
* 1 pF MOS gate on vref
XMLOAD vss vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 as=5.8 ad=5.8 ps=40.58 pd=40.58

* MISMATCH SAMPLE FLAG
Vsample sample 0 {MC_MM_SWITCH}
Rsample sample 0 1meg

.include cells/skaref_sh.spice
.ic v(vref)=1.17
* KLU gave the same figures as the default solver in 16 % less time (doc/bench_times.md)
.option klu

.control
set num_threads=1
save v(vcore) v(sample)

* NO OFFSET, CORNER TEMPERATURE
tran 0.2u 1.2m
meas tran at_window find v(vcore) at=280u
meas tran at_dc find v(vcore) at=1.2m
if tran1.time[length(tran1.time) - 1] > 1.1999m
  let settle = 1000*abs(at_window - at_dc)
  echo "settle_mv = $&settle"
  echo "vcore_dc_v = $&at_dc"
end
if tran1.v(sample)[0] < 0.5

  * EA OFFSET OF BOTH SIGNS, AT THE CORNER AND AT 0 C
  * Each run is its own plot (tran2 to tran5), so the figures are read from those plots at the end.
  alterparam vos = 3.3m
  reset
  tran 0.2u 1.2m
  meas tran os_window find v(vcore) at=280u
  meas tran os_dc find v(vcore) at=1.2m
  let os_distance = 1000*abs(os_window - os_dc)

  alterparam vos = 3.3m
  reset
  option temp = 0
  tran 0.2u 1.2m
  meas tran os_window find v(vcore) at=280u
  meas tran os_dc find v(vcore) at=1.2m
  let os_distance = 1000*abs(os_window - os_dc)

  alterparam vos = -3.3m
  reset
  tran 0.2u 1.2m
  meas tran os_window find v(vcore) at=280u
  meas tran os_dc find v(vcore) at=1.2m
  let os_distance = 1000*abs(os_window - os_dc)

  alterparam vos = -3.3m
  reset
  option temp = 0
  tran 0.2u 1.2m
  meas tran os_window find v(vcore) at=280u
  meas tran os_dc find v(vcore) at=1.2m
  let os_distance = 1000*abs(os_window - os_dc)

  let ends = vector(4)
  let ends[0] = tran2.time[length(tran2.time) - 1]
  let ends[1] = tran3.time[length(tran3.time) - 1]
  let ends[2] = tran4.time[length(tran4.time) - 1]
  let ends[3] = tran5.time[length(tran5.time) - 1]
  let distances = vector(4)
  let distances[0] = tran2.os_distance
  let distances[1] = tran3.os_distance
  let distances[2] = tran4.os_distance
  let distances[3] = tran5.os_distance
  let levels = vector(4)
  let levels[0] = tran2.os_dc
  let levels[1] = tran3.os_dc
  let levels[2] = tran4.os_dc
  let levels[3] = tran5.os_dc
  if minimum(ends) > 1.1999m
    let worst = maximum(distances)
    let lowest = minimum(levels)
    echo "settle_offset_mv = $&worst"
    echo "vcore_offset_min_v = $&lowest"
  end
end
.endc
.end
