skaref bias: start-up from vbat ramps of 1 us and 1 ms
* One copy of the bias with its en shifter and five unit sinks on nbias, run once for each ramp.
* Vsense carries the current of the bias alone.

.param ramp=1u

* SUPPLIES
Vbat vbat 0 PWL(0 0 {ramp} {vdd})
Vsense vbat vbi 0
Vdd18 vdd18 0 {vdd18}

* en high, on low and vcore at rest, through 1 kOhm
Ven en_s 0 {vdd18}
Ren en_s en 1k
Ron 0 on_h 1k
Rvc 0 vcore 1k

* BIAS AND LOAD
XLS en en_h en_l nbias vdd18 vbat 0 skaref_ls_en
XB vbi 0 en_h on_h vcore nbias pbias start kick skaref_bias
Rkick vbat kick 1meg
XSA vbat nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSB vbat nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSC vbat nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSD vbat nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSE vbat nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Gear integration: trapezoidal ringing on the supply current is of the order of the bias itself
.option method=gear

* The drawn skaref_sh is extracted flat, so the en shifter inside it comes from its schematic here.
.include cells/skaref_ls.spice

.control
set num_threads=1
save i(vsense) v(nbias)
set results = ( none )

* Both ramps run to 2.5 ms, so the 1 ms ramp has 1.5 ms to settle. The current is judged from
* 1 us after the ramp so that the step of the source slope is not read as a bias transient.
foreach ramp_s 1e-6 1e-3
  alterparam ramp = $ramp_s
  reset
  tran 0.1u 2.5m
  let ib = i(vsense)
  meas tran ifin avg ib from=2.4m to=2.5m
  if ifin > 0
    let dev = abs(ib/ifin - 1)*10
    let late = (time ge ($ramp_s + 1e-6))*(dev ge 1)
    let t_last = vecmax(late*time)
    let t_ramp_us = 0
    if t_last > 0
      let t_ramp_us = 1e6*(t_last - $ramp_s)
    end
    let ifin_na = 1e9*ifin
    let nb_end = v(nbias)[length(time)-1]
    echo "ramp $ramp_s s: settled $&t_ramp_us us after it, final $&ifin_na nA"
    set results = ( $results $&t_ramp_us )
    set ib_last = $&ifin_na
    set nb_last = $&nb_end
  end
  let ifin = 0
end

* WORSE OF THE TWO RAMPS
if $#results = 3
  let t_both = vector(2)
  let t_both[0] = $results[2]
  let t_both[1] = $results[3]
  let t_start_us = vecmax(t_both)
  let ib_na = $ib_last
  let nbias_v = $nb_last
  echo "t_start_us = $&t_start_us"
  echo "ib_na = $&ib_na"
  echo "nbias_v = $&nbias_v"
else
  echo "the bias did not start in every run"
end
.endc
.end
