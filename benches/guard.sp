skaref guard: offset across vbat and loop gain of the guard buffer in hold
* The loop is opened at the guard output. The OTA output is a current source and the load is
* mostly capacitive, so voltage and current injection are both run and combined (Middlebrook's
* general formula).

* SUPPLIES
Vbat vbat 0 {vdd}
* the hold stage's deep n-well supply, kept apart so that its leakage can be read
Vhold vbat vbat_hold 0
* the guard's own supply, to read its current
Vguard vbat vbat_guard 0
Vss vss 0 0

* HOLD PHASE
* conn, smp and byp low, as the shifters drive them, through 1 kOhm
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Rconnh lo_s conn_h 1k
Rconnl hi_s conn_l 1k
Rsmph lo_s smp_h 1k
Rsmpl hi_s smp_l 1k
Rbyph lo_s byp_h 1k
Rbypl hi_s byp_l 1k
Renh hi_s en_h 1k
Ronh lo_s on_h 1k
Rvc lo_s vcore 1k

* held reference at its DC value
Vref vref_s 0 1.17
Rref vref_s vref 1k
XMLOAD vss vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 as=5.8 ad=5.8 ps=40.58 pd=40.58

* BIAS, SWITCH, HOLD, GUARD
XHOLD x vref vg smp_h smp_l byp_h byp_l nbias vbat_hold vss skaref_hold
XSW vcore x vg conn_h conn_l byp_h vbat vss skaref_switch
XB vbat vss en_h on_h vcore nbias pbias start kick skaref_bias
Rkick vbat kick 1meg
XG vbat_guard vss nbias vref vg eo skaref_guard

* LOOP BREAK
Vsense j eo 0
Vinj vg j dc 0 ac 1
Iinj 0 j dc 0 ac 0

* The self-biased bias has a zero-current solution, so the operating point is steered to the
* running one.
.nodeset v(xb.nm)=0.7 v(nbias)=0.7 v(pbias)={vdd-0.9} v(xb.gr)={vdd-1.75} v(xb.sb)={vdd-0.03}
+ v(xb.stb)={vdd} v(vg)=1.17 v(eo)=1.17 v(x)=1.17 v(xhold.prg)=1.17 v(xhold.vpr)=0.3
+ v(xhold.prd)=0.3

* The offset is a few pA over the pair's gm. The default gmin of 1e-12 S moved it by 0.03 mV, and
* 1e-19 and 1e-22 agree.
.option gmin=1e-19

* The drawn skaref_sh is extracted flat, so the blocks inside it come from their schematics here.
.include cells/skaref_switch.spice
.include cells/skaref_hold.spice
.include cells/skaref_guard.spice

.control
set num_threads=1

* AT THE CORNER SUPPLY
op
let vg_dc = v(vg)
let nb = v(nbias)
let guard_na = 1e9*i(vguard)
let replica_na = -1e9*i(vsense)
echo "vg_v = $&vg_dc"
echo "nbias_v = $&nb"
echo "guard_na = $&guard_na"
echo "replica_na = $&replica_na"

* LOOP GAIN
ac dec 40 1 10meg
let tv = -v(j)/v(vg)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 10meg
let ti = -i(vsense)/i(vinj)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let dc_gain_db = tdb[0]
echo "dc_gain_db = $&dc_gain_db"
let ugf_hz = -1
meas ac ugf_hz when tdb=0 fall=1
if ugf_hz > 0
  meas ac ph_at find tph at=ugf_hz
  let pm_deg = 180 + ph_at
  let ugf_khz = ugf_hz/1000
  echo "ugf_khz = $&ugf_khz"
  echo "pm_deg = $&pm_deg"
else
  echo "no crossover found"
end

* OFFSET ACROSS VBAT
alterparam vdd = 2.2
reset
op
let offset_low_mv = 1000*(v(vg) - v(vref))
alterparam vdd = 2.8
reset
op
let offset_mid_mv = 1000*(v(vg) - v(vref))
alterparam vdd = 3.2
reset
op
let offset_high_mv = 1000*(v(vg) - v(vref))
let offset_2v2_mv = op2.offset_low_mv
let offset_2v8_mv = op3.offset_mid_mv
let offset_3v2_mv = offset_high_mv
let offsets = vector(3)
let offsets[0] = offset_2v2_mv
let offsets[1] = offset_2v8_mv
let offsets[2] = offset_3v2_mv
let offset_mv = vecmax(abs(offsets))
let offset_change_mv = vecmax(offsets) - vecmin(offsets)
echo "offset_2v2_mv = $&offset_2v2_mv"
echo "offset_2v8_mv = $&offset_2v8_mv"
echo "offset_3v2_mv = $&offset_3v2_mv"
echo "offset_mv = $&offset_mv"
echo "offset_change_mv = $&offset_change_mv"
.endc
.end
