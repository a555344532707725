skaref core: bias, core and EA on at code 16, DC over temperature and supply
* The model bench runs this circuit with a control section of its own, so the circuit ends at the
* CONTROL comment. vcore is tap 16 through the mux, which carries no DC current.
Vbat vbat 0 {vdd} ac 1
Vss vss 0 0

* on, trim code 16 through 1 kOhm; the high levels are vbat itself, so that they follow a supply sweep
Ron vbat on_h 1k
Voff onl_s 0 0
Roff onl_s on_l 1k
Rt4h vbat t4_h 1k
Vt4l t4l_s 0 0
Rt4l t4l_s t4_l 1k
Vth tlo_s 0 0
Rt3h tlo_s t3_h 1k
Rt2h tlo_s t2_h 1k
Rt1h tlo_s t1_h 1k
Rt0h tlo_s t0_h 1k
Rt3l vbat t3_l 1k
Rt2l vbat t2_l 1k
Rt1l vbat t1_l 1k
Rt0l vbat t0_l 1k

Xbias vbat vss on_h on_h top nbias pbias start pg skaref_bias
Xcore vbat vss on_h pg tail va vb vcore top t4_h t4_l t3_h t3_l t2_h t2_l t1_h t1_l t0_h t0_l skaref_core
* EA input offset, zero here; the model bench steps it for the offset's gain to vcore
Vos va_os va 0
Xea vbat vss va_os vb tail pbias pg on_l start skaref_ea

.nodeset v(pg)={vdd-1.35} v(va)=0.7 v(vb)=0.7 v(vcore)=1.17

* CONTROL
.control
set num_threads=1
op
let vcore_corner = v(vcore)
echo "vcore_v = $&vcore_corner"

* TAP LAW
* largest departure of taps 0 to 31 from tap16 (1 + 0.004 (k - 16)), in %
let taps = vector(32)
let taps[0] = v(xcore.tp0)
let taps[1] = v(xcore.tp1)
let taps[2] = v(xcore.tp2)
let taps[3] = v(xcore.tp3)
let taps[4] = v(xcore.tp4)
let taps[5] = v(xcore.tp5)
let taps[6] = v(xcore.tp6)
let taps[7] = v(xcore.tp7)
let taps[8] = v(xcore.tp8)
let taps[9] = v(xcore.tp9)
let taps[10] = v(xcore.tp10)
let taps[11] = v(xcore.tp11)
let taps[12] = v(xcore.tp12)
let taps[13] = v(xcore.tp13)
let taps[14] = v(xcore.tp14)
let taps[15] = v(xcore.tp15)
let taps[16] = v(xcore.tp16)
let taps[17] = v(xcore.tp17)
let taps[18] = v(xcore.tp18)
let taps[19] = v(xcore.tp19)
let taps[20] = v(xcore.tp20)
let taps[21] = v(xcore.tp21)
let taps[22] = v(xcore.tp22)
let taps[23] = v(xcore.tp23)
let taps[24] = v(xcore.tp24)
let taps[25] = v(xcore.tp25)
let taps[26] = v(xcore.tp26)
let taps[27] = v(xcore.tp27)
let taps[28] = v(xcore.tp28)
let taps[29] = v(xcore.tp29)
let taps[30] = v(xcore.tp30)
let taps[31] = v(top)
let codes = vector(32)
let law = taps[16]*(1 + 0.004*(codes - 16))
let tap_error = 100*maximum(abs(taps/law - 1))
echo "tap_error_pct = $&tap_error"

* TEMPERATURE
* box method from 0 to 70 C at the corner's supply, against the mean of the sweep
dc temp 0 70 10
let core_tc = 1e6*(maximum(v(vcore)) - minimum(v(vcore)))/(mean(v(vcore))*70)
echo "core_tc_ppm = $&core_tc"
.endc
.end
