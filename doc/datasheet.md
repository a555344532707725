# skaref datasheet

skaref is a 1.170 V bandgap reference hard macro on SKY130 for the regulator and ADC of an
implanted pacemaker. It runs from a lithium-iodine cell (vbat, 2.2 to 3.2 V) over 0 to 70 C and
draws about 100 nA on average. A Banba core on pnp_05v5 and res_high_po runs for 100 us in every
10 ms. In the last 20 us of each on-phase the core is sampled onto a 10 pF hold capacitor through
a switch with a half-size dummy and a gate-switched MOS pseudo-resistor (PR). In hold a guard
buffer drives the switch's held side (node X) and its well to vref, so that PR sees only the
guard's offset. Each window moves vref by a small share of its distance to X, which makes the
hold capacitor and PR a switched-RC filter of the core's output. A 5-bit code trims the output
once in production.

The sequencer is rtl/skaref_seq.sv, synthesised to sky130_fd_sc_hd on the 1.8 V rail (vdd18).
The sample-and-hold block (skaref_sh: level shifters, switch, hold stage and guard) is drawn in
Magic. The core, error amplifier and bias are schematics.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vbat | supply | | cell, 2.2 to 3.2 V |
| vdd18 | supply | | sequencer and level-shifter inputs, 1.62 to 1.98 V |
| vss | ground | | common to both supplies |
| clk | input | vdd18 | 50 kHz clock, running whenever en is high |
| en | input | vdd18 | high runs the macro; low with vdd18 present resets the sequencer and turns off everything on vbat; must be low while vdd18 ramps |
| trim4 to trim0 | input | vdd18 | static trim code, 16 is nominal |
| vref | output | vbat | 1.170 V, held on 10 pF, for one MOS gate of about 1 pF and no DC load |
| ready | output | vdd18 | high from the first regular cycle, low while en is low |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vbat | 2.2 | 2.8 | 3.2 | V |
| vdd18 | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| clk frequency | | 50 | | kHz |
| load on vref, MOS gate capacitance | | 1 | | pF |
| DC load on vref | | | 0 | A |
| edges of clk, en and trim (through 1 kOhm) | | 20 | | ns |

The clock frequency sets every phase of the cycle. Only 50 kHz has been simulated.

## Electrical characteristics

Every vref figure other than the trim reading is the in-service value, the fixed point that vref
reaches after about a second of regular cycles, measured on the whole macro by the two-run method. Typ is the tt
corner (tt, 2.8 V, 27 C, vdd18 1.8 V). Min and max are the extremes of the tt, slow (ss, 2.2 V,
0 C, resistors and capacitors high, vdd18 1.62 V) and fast (ff, 3.2 V, 70 C, resistors and
capacitors low, vdd18 1.98 V) corners, or of the mismatch samples where the conditions say so.
They are simulated extremes, not tested limits.

"Extracted" means the whole macro (or skaref_sh alone, where the source says so) with skaref_sh
simulated from its Magic extraction (capacitance only), and the core, error amplifier and bias
as schematics with junction areas. "Schematic" means schematics only. The sources are the runs
below.

| run | what was run |
|---|---|
| CI | clean-clone CI run of 2026-12-24 on commit e39fb5c (`.ci/run`, which runs `make test`), corners tt, slow and fast; its in-service runs take the benches' 200-clock cycle (doc/bench_times.md) |
| R1 | `signoff sim signoff/skaref.toml BENCH --corner C` runs of 2026-12-23 on commit 18cc8f8, whose circuits are those of 459394b (a trim step of 0.25 %, with tap 16 within 0.1 mV of today's at tt) and whose in-service runs took the product's cycle and steps of two codes, with the sequencer and layout built from that commit: tc and line at tt, slow and fast, fixed at tt with `--at temp=27 --at vdd=2.8`, trim at tt with `--samples 30` |

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| vref in service, untrimmed | code 16 | 1.1693 | 1.1700 | 1.1700 | V | system, extracted, CI |
| vref in service after trim | 30 mismatch samples, tt, 27 C, 2.8 V | 1.1669 | 1.1697 | 1.1730 | V | trim, extracted, CI |
| trim reading (first cycle, code 16), spread | 30 mismatch samples, tt, 27 C, 2.8 V | 1.1303 | 1.1739 | 1.2061 | V | trim, extracted, CI |
| trim reading, sigma | same | | 1.69 | | % | trim, extracted, CI |
| temperature coefficient after trim | 0 to 70 C at the corner's process and vbat, box method | 11.7 | 12.6 | 13.4 | ppm/C | tc, extracted, CI |
| line regulation | vbat 2.2 to 3.2 V at the corner's process and temperature, code 16 | 0.57 | 0.59 | 0.67 | mV/V | line, extracted, CI |
| ripple, peak to peak | one whole regular cycle, code 16 | 0.46 | 0.52 | 0.67 | mV | system, extracted, CI |
| droop over a hold | skaref_sh alone, from a source with the tap's impedance | 0.022 | 0.024 | 0.029 | mV | hold, extracted, CI |
| largest vref step at a window edge | same | 0.13 | 0.17 | 0.21 | mV | hold, extracted, CI |
| share of the distance to X tracked in one window | code 16, at 0 and 70 C and at 2.2 and 3.2 V | 1.6 | 3.0 | 4.7 | % | fixed, extracted, CI (typ: system, CI) |
| fixed point, in-service vref less the window average of X | same | +0.20 | +0.24 | +0.33 | mV | fixed, extracted, CI (typ: system, CI) |
| first-cycle vref less in-service vref | same | -0.26 | +0.12 | +0.25 | mV | fixed, extracted, CI (typ: system, CI) |
| start-up, en to vref within 1 % of its in-service value and staying there | code 16 | 0.135 | 0.170 | 0.242 | ms | system, extracted, CI |
| average current, vbat and vdd18 | one whole regular cycle, composed from a 100-clock run with the sequencer's gates in transistors | 84.0 | 100.2 | 127.0 | nA | system, extracted, CI |
| trim step | | | 0.4 | | % of vref | design |
| trim law error at codes 0 and 31 | slow and fast | 0.0016 | | 0.0038 | % | trim_law, extracted, CI |
| error amplifier phase margin | on-phase | 69.7 | 82.7 | 82.7 | deg | loop, schematic, CI |
| guard systematic offset, worst of vbat 2.2, 2.8 and 3.2 V | hold | 0.11 | 0.11 | 0.21 | mV | guard, schematic, CI |
| window end, PR gate off to S1 open | regular window | 1.13 | 1.64 | 3.48 | us | order, extracted, CI |
| window end, S1 open to core off | regular window | 1.16 | 1.68 | 3.55 | us | order, extracted, CI |
| core's DC output, temperature coefficient | code 16, 0 to 70 C, box method | 11.4 | 12.1 | 12.8 | ppm/C | core, schematic, CI |
| model less transistors, trimmed vref in service | vbat 2.2, 2.8 and 3.2 V at the corner's process and temperature | 0.017 | 0.069 | 0.069 | mV | model, model against extracted, CI |
| noise of vref, 0.1 to 10 Hz (estimate) | code 16 | 88.0 | 95.8 | 95.8 | uV rms | model, model from .noise and kT/C, CI |
| untrimmed sigma of the core, from the kit's matching constants | code 16 | 1.54 | 1.63 | 1.71 | % | model, model, CI |
| trim yield, 200 mismatch draws | tt, 27 C, 2.8 V | | 100 | | % | model, model, CI |

The model (doc/model.md) takes every parameter from block runs at the corner and predicts the
in-service vref as X_w(T, vbat)(1 + 0.004 (k - 16)) + c/s. Its noise figure is an estimate,
because ngspice has no periodic noise analysis. The sequencer passes the kit's stock OpenROAD flow
for sky130hd with no routing, DRC or antenna violation, a worst setup slack of 9997.06 ns and a
worst hold slack of 0.300 ns at the ss and ff views at -40 and 100 C with a 5 % derate (flow, CI),
and its routed netlist passes the logic testbench.

Typ is the mean of the samples in the rows over mismatch. The fixed bench runs only at the ends
of temperature and supply, so the typ of its rows comes from the system bench's two in-service
runs at tt, 27 C and 2.8 V in the CI run (the share and the first-cycle offset read offline from
those runs' waveforms by python/skaref/inservice.py).

## Typical characteristics

scripts/plots.py drew these plots (`make plots`) from the runs named in each caption.

![vref against temperature](plots/vref_temperature.png)

*vref in service after trim, at 0 to 70 C in steps of 10 C (tc bench, extracted, R1 at tt,
slow and fast). The trim reading was taken at 27 C and 2.8 V with the corner's process, and the
sweep ran at the corner's vbat (2.8, 2.2 and 3.2 V). Every corner took code 16. The box method
gives the coefficients in the legend.*

![vref against vbat](plots/vref_supply.png)

*vref in service at code 16 against vbat (line bench, extracted, R1 at tt, slow and fast, each at
its own temperature of 27, 0 and 70 C).*

![start-up](plots/startup.png)

*Start-up from en at code 16, tt, 27 C, 2.8 V (fixed bench, run service_up, extracted, R1). The
first on-phase starts 25 us after en, and vref follows X through the bypass. smp falls at
0.43 ms, the bypass and S1 open at 0.51 ms and on falls at 0.53 ms. The trim pins of this run
step only at 0.75 ms, after the span shown.*

![one regular cycle](plots/cycle.png)

*vref over the first regular window and its hold, less its value when on rises, tt, 27 C, 2.8 V
(fixed bench, run service_up, extracted, R1). Upper panel: from 2 ms after the first cycle to the
end of the run. Lower panel: the on-phase and the window. In this run the trim pins step from 16
to 18 in the first hold, so X stands 5.9 mV above vref and the window moves vref up by 3.0 % of
that distance (175 uV). In service the distance is near -c/s and the net move of a window is
near zero. The excursions at the on, conn and smp edges make up the ripple (475 uV peak to peak
here). The hold before the window moves vref by less than 1 uV over the 7.7 ms shown.*

![trimmed vref across mismatch](plots/trim_spread.png)

*Trimmed vref in service of 30 mismatch samples at tt, 27 C, 2.8 V (trim bench, extracted, CI),
beside the model's 200 draws at the same conditions (model bench, CI), with the window of
1.170 V +- 4 mV. Every sample and every draw found a code.*

## Timing

One cycle is 500 clocks (10 ms at 50 kHz). en is synchronised, so the first on-phase starts at
the second rising clock edge after en rises, within 40 us. The first cycle after en is stretched,
and its bypass around PR charges the hold capacitor from the core directly. Every cycle after it
is a regular one.

| phase | regular cycle | first cycle |
|---|---|---|
| on (core, error amplifier) | clocks 0 to 4 (100 us) | clocks 0 to 24 (500 us) |
| conn (S1 closed, guard released from X) | clocks 3 and 4 (40 us) | clocks 0 to 23 (480 us) |
| smp (PR conducting) | clock 4 (20 us) | clocks 0 to 19 (400 us) |
| byp (bypass around PR) | low | clocks 0 to 23 (480 us) |
| ready | high | low |

At the end of a regular window on, conn and smp fall on one clock edge. skaref_sh orders them on
vbat with two delay stages: PR's gate returns to its hold level first, S1 opens about 1 us later,
and the core turns off about 1 us after that (order bench, extracted, CI: 1.13 to 3.48 us and
1.16 to 3.55 us over the corners). vref therefore never follows a collapsing core. In the first
cycle smp falls four clocks before byp and conn, so that the charge of the bypass's NMOS halves
lands while the core still drives vref.

After the first cycle vref sits at the window average of X, between 0.26 mV below and 0.25 mV
above its in-service value. The rest of the way (the fixed point, +0.20 to +0.33 mV) is covered at the filter's
share of 1.6 to 4.7 % a cycle, in about 20 to 60 cycles (0.2 to 0.6 s).

## Trim

The trim is one reading of vref at code 16, 27 C and vbat 2.8 V, taken 1 ms after en rises,
during the first hold. The code is

    code = round(16 + (1.170 / v - 1) / 0.004)

with a half step rounding up, and python/skaref/trim.py computes it. A missing or non-positive
reading, or a code outside 0 to 31, is an error and the part is rejected. One code moves vref by
0.4 % of its value at code 16 (4.7 mV), so the codes accept readings from 1.1017 to 1.2527 V,
-5.8 % to +7.1 % of 1.170 V. The code is applied to trim4 to trim0 as static levels.

A trimmed part lands within half a step of 1.170 V (2.34 mV, or 2.5 mV for a reading at the top
of the range), plus the difference between its first-cycle reading and its own in-service value.

| figure | value | source |
|---|---|---|
| readings at code 16 over 30 mismatch samples | 1.1303 to 1.2061 V, sigma 1.69 % | trim, extracted, CI |
| codes found | 9 to 25 | trim, extracted, CI |
| trimmed vref in service | 1.1669 to 1.1730 V, sigma 1.71 mV | trim, extracted, CI |
| quantisation of those samples | -2.21 to +2.35 mV | trim, extracted, CI |
| in-service vref less the trim law applied to the reading | -1.04 to +1.10 mV | trim, extracted, CI |
| part read 4.7 % low (EA offset source of -4.62 mV) | 1.1154 V, code 28, trimmed to 1.1688 V | trim_reach, extracted, CI |
| part read 4.7 % high (EA offset source of +4.73 mV) | 1.2254 V, code 5, trimmed to 1.1714 V | trim_reach, extracted, CI |

The quantisation and the remainder were computed from the readings, codes and in-service values
that the trim bench prints. The quantisation is the reading times (1 + 0.004 (k - 16)) less
1.170 V, and the remainder is each sample's first-cycle offset and fixed point, which the trim
does not see.

## Application notes

### Load on vref

vref is the top plate of the 10 pF hold capacitor, driven only through PR (about 40 MOhm) for
20 us in every 10 ms. It is meant for one MOS gate, such as the input of the regulator's or the
ADC's own buffer, and every bench loads it with a 1 pF gate (an nfet_g5v0d10v5 of 20/16).

- A DC load current I discharges the hold capacitor by I x 10 ms / 11 pF in every hold, and each
  window restores only the share s of the error. The in-service value moves by
  I x 10 ms / (11 pF x s), which is 20 to 50 uV for each femtoampere at s = 4.7 to 1.8 %. This is
  the filter's equation and was not simulated. Gate leakage, a junction of the load device or a
  resistive divider on vref must stay far below that. A resistor cannot be connected to vref.
- A switched load takes charge from the hold capacitor at every switching event. A capacitance C
  that vref charges from 0 V moves it by C x 1.17 V / 11 pF (1.06 mV for 10 fF), and only the
  share s of that returns each cycle. A sampling ADC or a switched-capacitor stage must sit
  behind a buffer.
- Charge that the load couples back through its gate (a comparator's kickback) moves vref by
  Q / 11 pF, 91 uV for each femtocoulomb.
- The load's gate capacitance adds to the hold capacitor. A gate much larger than 1 pF lowers the
  filter's share a cycle and lengthens the settling in service. It was not simulated.

### Clock stopped

The sequencer's outputs are registers, so a clock that stops freezes the phase it is in. There is
no watchdog.

- Stopped in hold (the usual case, 99 % of the cycle): the core stays off and vref stays held
  with the guard running. Nothing refreshes vref, so it drifts for as long as the clock is
  stopped. Only one 10 ms hold has been simulated (0.022 to 0.029 mV of droop in the hold
  bench). The macro then draws its standing current, about 32 nA at tt.
- Stopped in an on-phase: the core and the error amplifier stay on and the macro draws about
  5 uA at tt. If smp is high, PR keeps vref joined to X, so vref follows the core's output and
  loses the fixed point's offset of about +0.3 mV. When the clock returns, the sequence continues
  from the clock where it stopped.

The modes bench stops the clock in the first hold and at 440 us, inside the first cycle's
sample. The two currents above come from its runs at tt in the CI run (32.4 nA and 4.94 uA).
Neither is a row.

### en low

en low resets the sequencer at once (asynchronously), takes ready low and turns off the core,
the bias and the guard. vref is then not held and will drift. When en rises again, a new first
cycle restores vref through the bypass within 0.6 ms, and ready rises with the next regular
cycle. With en dropped inside a sample window and raised again, vref after the new first cycle
was within 0.48, 0.65 and 0.53 mV of its value before the drop (tt, slow and fast; modes bench,
extracted, CI).

### vdd18 lost

If vdd18 collapses while en is high, the en level shifter falls low and turns the core and every
phase off, while a latch on vbat keeps the bias, the guard and PR's replica running, so that vref
stays held as in a hold. The macro then draws about 29 nA from vbat, the standing current of
the bias and the guard (modes bench at tt, CI). The rail must return with
en low, which resets the latch and the sequencer, and en then starts a new first cycle.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| vdd18 lost in an on-phase, core under 100 nA after, us | 25.6 | 32.1 | 27.0 | modes, extracted, CI |
| vref moved until vdd18 returns 500 us later, mV | 0.74 | 0.015 | 0.43 | modes, extracted, CI |
| vref after the new first cycle against before the loss, mV | 0.47 | 0.64 | 0.53 | modes, extracted, CI |

A loss that lasts longer than 500 us was not simulated. vref then drifts at the hold's rate.

## Limits of the design

These items are open at this commit.

- Untrimmed spread. The trim reading spreads with 1.69 % sigma over 30 mismatch samples (trim
  bench, CI), against a budget of 0.9 %. The trim accepts readings from 1.1017 to 1.2527 V, which
  lies 3.6 sigma below and 4.0 sigma above the mean of those samples, so a normal fit puts about
  0.02 % of parts outside it. Those parts fail the trim and are rejected.
- Core settling under mismatch. In one of 30 mismatch samples of the settle bench at tt the core
  relaxes near 100 kHz through the whole on-phase instead of settling.
- Core settling at ss, 70 C, 2.2 V. At that crossing, outside the three corners, the core is
  0.57 mV from its DC value at the window start (0.97 mV with a 3-sigma error amplifier offset),
  against 0.5 mV. Over 30 mismatch samples at that crossing 14 cores are more than 0.5 mV off and
  3 are 0.2 to 1.0 V off (settle bench, run of 2026-12-24).
- Noise. The flicker noise of the PNPs passes the filter below its corner of about 0.4 Hz, so
  vref's noise from 0.1 to 10 Hz is estimated at 88 to 96 uV rms (model, CI), far above the
  stretch target of 10 uV rms. kT/C of vref alone gives 16 to 19 uV.
- Layout. Only skaref_sh is drawn. Antenna and density rules were not run on it.
