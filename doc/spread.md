# Untrimmed spread and start-up of the core

The core's output at code 16 is trimmed once at 27 C and 2.8 V. This work was done with a trim
step of 0.25 %, code = round(16 + (1.170/v - 1)/0.0025), whose code 31 corrected only down to
-3.6 %, so the untrimmed sigma had to stay at or below 0.9 % for that side to cover 4 sigma, and we
wanted every sample between codes 1 and 30 so that one code is left at each end. The step is now
0.4 % (doc/datasheet.md, Trim), which reaches -5.8 % to +7.1 %. The first landing spread with 2.0 % sigma over 30 fixed mismatch samples at tt, and one
sample's core never settled. This note gives the contributors to the spread, the changes that
brought it to 0.64 %, and the start-up failure and its fix.

These changes are a recorded attempt, not the committed design. The cells as committed are those
of the first landing's core, EA and bias ("first landing" below). With the changes in place, the
whole-macro line bench at ss, 0 C gave a wrong cycle at vbat 2.8 and 3.2 V (the first-cycle vref
read 1.2075 V at 3.2 V), the guard bench's operating point at those supplies landed 0.58 V off,
and the fixed point at 70 C and 2.2 V rose from 0.31 to 0.38 mV to 0.50 to 0.55 mV. The first two
have since been traced (schematic, ss, 0 C, single runs):

- The wrong cycle comes from the third start unit. In the macro's first cycle the core overshot,
  fell back into the resistor-only state and stayed there with the kick half on, so the start
  current that was still flowing balanced the EA at vb 25 mV above va. The new core and EA with
  the old bias came up, and so did the old core and EA with the new bias. With two start units
  (about 1 uA at tt) the first-cycle run at 2.8 and 3.2 V put vcore at 1.171 V by 0.3 ms. That
  version was not run through the line, settle or trim benches; in the scratch runs of bias, core
  and EA over 30 seeds it settled within 0.11 mV at tt and fast, and three seeds at slow settled
  to 0.6 to 1.0 mV only.
- The guard bench starts its operating point from node sets written for the old bias. The new
  bias's kick nodes (k, kb, kd, ksq, kr) have none, and the operating point lands on the guard's
  other solution near 0.58 V. With those node sets added, the offsets at 2.2, 2.8 and 3.2 V are
  0.054, 0.154 and 0.212 mV, as with the old bias, and a power-up transient of the same circuit
  settles vg at 1.170 V at all three supplies.
- The rise of the fixed point at 70 C and 2.2 V was not looked into.

All figures below are from the schematic at tt (2.8 V, 27 C) unless a corner is named, with the
kit's mismatch models. No layout exists yet.

## Two start units

A fourth version kept the changes below with two start units in place of three (about 1 uA of
start current at tt) and was run through the benches on the schematic, with the hold stage and
guard as they then stood (PR at 4/2):

- loop, settle, bias and guard met their rows at tt, slow and fast (phase margin 68.8 to 72.3 deg,
  settle_mv at most 0.083 mV, guard offset at most 0.21 mV);
- the line bench gave a correct first cycle at ss, 0 C with every vbat from 2.2 to 3.2 V, and
  0.50 to 0.58 mV/V in service;
- over the 30 fixed samples of the settle bench at tt the untrimmed vcore spread with sigma
  0.75 % (1.1580 to 1.1888 V, codes 10 to 20), every settle_mv within 0.115 mV; at slow, sigma
  0.78 % and settle_mv within 0.31 mV;
- the fixed point at 70 C and 2.2 V read 0.52 mV at tt and 0.55 mV at slow, against 0.33 and
  0.38 mV for the first landing's core at the same points. The EA's tail floor switch sits in
  the source of its 58/1 sink, so each on edge lifts pbias by about 18 mV, and with the 2.9/8
  bias units nbias recovered only after the window; this cause was read from the waveforms and not
  traced device by device. Moving the switch to the drain cured the fixed point (0.18 mV at
  slow) but broke the first cycle at ss, 0 C, 2.5 V, and 1 to 2 pF from pbias to vbat made the
  step a cycle larger (1.1 and 2.6 mV).
- With the pseudo-resistor widened to 6/2 for the fixed point, the fixed bench's first cycle at
  ss, 0 C, 3.2 V failed again: vref read 1.085 V at 300 us, 1.149 V at 500 us and 1.087 V at the
  end of the first on-phase, the kick-half-on state of the third start unit.

The start-up of this core therefore depends on the load that the first cycle hangs on vcore, and
it was set aside with the others. The committed core, EA and bias stay the first landing's, and
the rows vref_trimmed, trim_yield and core_settle_mismatch stay open after four recorded
attempts. The next step is the one the fourth attempt points at: a sink whose gate charge does
not land on pbias, and a start-up that is shown at ss, 0 C over every vbat with the first
cycle's load.

## Method

We took the contributors from sensitivities. A DC operating point of bias, core and EA at code 16
was solved with a voltage source in series with the gate of each MOS, stepped by +1 and -1 mV, a
source in series with each PNP emitter for the saturation current, and a change of +1 and -1 % in
the length of each resistor. Each sensitivity was multiplied by that device's sigma from the kit:

| device | sigma from the kit |
|---|---|
| pfet_g5v0d10v5 threshold | 12 mV / sqrt(W L), W and L in um |
| nfet_g5v0d10v5 threshold | 8.2 mV / sqrt(W L) |
| res_high_po sheet resistance | 2.06 % / sqrt(W L) |
| pnp_05v5 W3p40 saturation current | 0.22 %, so 56 uV of VBE |

The products were summed in quadrature. The PNP's beta mismatch has no simple source, so we also
ran each device type alone: 200 DC samples with the kit's matching constants of every other type
set to zero. Both sums were checked against 200 DC samples with every type on, and against the 30
fixed samples of the settle bench (`signoff sim signoff/skaref.toml settle --corner tt --samples 30`,
sample n runs with `.option seed=n`), whose vcore_dc_v is the value at the end of a 1.2 ms on-phase.

## Contributors

Sigma of vcore in % of vcore, from the sensitivity runs unless the row says otherwise
(schematic, tt):

| contributor | first landing | devices | now | devices |
|---|---|---|---|---|
| mirror M1 (Q1 branch) | 0.32 | 16/16 | 0.11 | 2 x 2 of 16/16 |
| mirror M2 (Q2 branch) | 0.89 | 16/16 | 0.40 | 2 x 2 of 16/16 |
| mirror M3 (output branch) | 0.58 | 16/16 | 0.30 | 2 x 2 of 16/16 |
| mirror, all three | 1.11 | | 0.51 | |
| EA input pair | 0.95 | 40/8 | 0.33 | 80/16 |
| EA loads | 0.60 | 6/20 | 0.21 | two 6/20 in series |
| EA second stage, tail floor, M4, M5 | 0.004 | | 0.004 | |
| PNPs, saturation current | 0.057 | Q1, 8 x Q2 | 0.037 | Q1, 24 x Q2 |
| resistors (R0, R1a, R1b, string base and steps) | 0.070 | | 0.062 | |
| tap mux | 0.000 | | 0.000 | |
| quadrature sum | 1.59 | | 0.65 | |
| single-type runs: pfet, nfet, pnp, res (200 samples each) | 1.61, 0.57, 0.070, 0.065 | | 0.64, 0.20, 0.046, 0.066 | |
| all types, 200 DC samples | 1.77 | | 0.67 | |
| all types, 30 samples of the settle bench | 1.97 | 29 samples | 0.64 | 30 samples |

The first landing's 30-sample figure leaves out sample 9, whose core oscillated (see below); with
it the sigma was 4.0 %. The 30 fixed samples happened to sit 10 % above the 200-sample figure
before the change, and now agree with it.

The tap mux carries no DC current, so it adds nothing. The PNPs and the resistors are an order of
magnitude below the rest. M2 weighs most in the mirror because its current less that of M1 flows
straight into the PTAT branch through R0, so its error is taken up as a change of the PTAT current
rather than as an offset at the EA input, and a larger emitter ratio shrinks it only by the term
1/ln N. M3 is a plain gain error of the output. Every other MOS term reaches vcore as an EA input
offset, with a gain of 11.8 (first landing) or 8.1 (now) from EA input to vcore.

## Changes

| block | first landing | now | effect |
|---|---|---|---|
| mirror M1 to M3 | 16/16 | two parallel pairs of 16/16 in series (W/L 1, 1024 um2) | branch mismatch halved at the same Vov; L ends at 20 in the model bins |
| M5 | 8/16 | 16/16 | second stage at 1 uA, which keeps the pg pole above the crossover with 2.5 times the gate area on pg |
| emitter ratio | 8 | 24 (5 x 5 array around Q1) | gain from EA offset to vcore 11.8 to 8.1 |
| R0 | l = 333 | l = 512 | PTAT current held at ln 24 / ln 8, trimmed so that vcore at 0 C and 70 C are level |
| string base | l = 3259 | l = 3252 | vcore at code 16 back to 1.170 V |
| EA pair | 40/8 | 80/16 | pair offset halved |
| EA loads | 6/20 | two 6/20 in series | load offset at the input halved |
| EA second stage | one 6/20 | two series pairs of 6/20 in parallel | 1 uA at the loads' current density |
| Miller capacitor, zero resistor | 38.7 x 38.7 um, l = 1300 | 60 x 60 um (7.2 pF), l = 850 | 68 to 72 degrees at the three corners |
| EA tail floor | 20/1 | 58/1 | same 0.1 uA from the wider bias diode |
| bias mirror and beta multiplier | 1/8 units | 2.9/8 units, same bin | bias current sigma 26 % to 16 % |
| kick mirror | 0.42/1, 1/1, 4/1 | 2.1/5, 2.1/2.5, 3/8, 3 x 6/8 | start current spread narrowed, about 1.5 uA at tt |
| start cut-off | none | kb from k, switch in the start's source | start ends as soon as the sensor lets go |

## Start-up under mismatch

The first landing's sample 9 reproduces in the settle bench: its vcore oscillated near 100 kHz
between 0.9 and 1.4 V for the whole 1 ms, so the bench read 0.948 V and 21 mV of settling. Samples
7, 8 and 17 settled at their own operating point but failed the runs with the EA offset source
(6 to 73 mV).

The start current that the bias feeds into n1 while the kick is active came from a chain of 0.42/1
and 1/1 mirrors on a 10 nA reference, and it spread from 0.19 to 1.24 uA over the 30 samples.
The four failing samples had the four strongest start currents (0.75 to 1.24 uA), more than the
EA's first stage can sink against. The kick sensor reads the top of the output string, which
lags the core current by the string's resistance times the 3 pF on vcore, so the kick let go
only after the core current had risen to two or three times its working value. The EA then cut
the second stage off, the mirror collapsed and took the EA's tail with it, the sensor saw the
string top fall, and the kick started again. The bias current itself spread 26 % (sigma) because
the beta multiplier leaves only about 30 mV across its triode stack.

The fix has four parts: 2.9/8 units in the bias's beta multiplier and mirror (16 % sigma, the
nominal current within 3 %), long kick mirror devices in one model bin each, a larger Miller
capacitor that the larger mirror needed anyway, and a cut-off switch in the start's source that
opens as soon as the sensor lets go. Without the cut-off, the start mirror's diode discharged its
gate with a 1/t tail after the kick, and vcore crept by 0.2 to 0.3 mV between 80 us and 200 us
after on. The start current is now 1.1 to 2.4 uA at tt, 1.1 to 2.6 uA at slow and 0.8 to 1.5 uA
at fast over 30 samples.

Settle bench over the 30 fixed samples at tt (settle_mv is the distance from the DC value at the
window start, 80 us after on; settle_offset_mv the worst of the EA offset runs):

| seed | vcore_dc_v before | settle_mv before | vcore_dc_v now | code now | settle_mv now | settle_offset_mv now |
|---|---|---|---|---|---|---|
| 1 | 1.1545 | 0.030 | 1.1644 | 18 | 0.041 | 0.187 |
| 2 | 1.1888 | 0.074 | 1.1800 | 13 | 0.066 | 0.175 |
| 3 | 1.1721 | 0.026 | 1.1746 | 14 | 0.011 | 0.154 |
| 4 | 1.1648 | 0.005 | 1.1757 | 14 | 0.001 | 0.157 |
| 5 | 1.1496 | 0.039 | 1.1613 | 19 | 0.040 | 0.187 |
| 6 | 1.1583 | 0.009 | 1.1693 | 16 | 0.011 | 0.145 |
| 7 | 1.1972 | 0.123 | 1.1806 | 12 | 0.057 | 0.139 |
| 8 | 1.1969 | 0.094 | 1.1723 | 15 | 0.008 | 0.161 |
| 9 | 0.9485 | 21.251 | 1.1648 | 18 | 0.018 | 0.156 |
| 10 | 1.2124 | 0.152 | 1.1636 | 18 | 0.042 | 0.185 |
| 11 | 1.1746 | 0.031 | 1.1672 | 17 | 0.047 | 0.205 |
| 12 | 1.1865 | 0.087 | 1.1780 | 13 | 0.005 | 0.078 |
| 13 | 1.1455 | 0.050 | 1.1686 | 16 | 0.065 | 0.215 |
| 14 | 1.1359 | 0.054 | 1.1840 | 11 | 0.066 | 0.170 |
| 15 | 1.1701 | 0.021 | 1.1646 | 18 | 0.052 | 0.205 |
| 16 | 1.1654 | 0.004 | 1.1679 | 17 | 0.032 | 0.167 |
| 17 | 1.1163 | 0.123 | 1.1726 | 15 | 0.018 | 0.140 |
| 18 | 1.2000 | 0.074 | 1.1739 | 15 | 0.020 | 0.181 |
| 19 | 1.1595 | 0.002 | 1.1638 | 18 | 0.048 | 0.193 |
| 20 | 1.1855 | 0.066 | 1.1610 | 19 | 0.072 | 0.225 |
| 21 | 1.1360 | 0.029 | 1.1734 | 15 | 0.036 | 0.181 |
| 22 | 1.1505 | 0.047 | 1.1703 | 16 | 0.005 | 0.110 |
| 23 | 1.1905 | 0.044 | 1.1671 | 17 | 0.041 | 0.208 |
| 24 | 1.1975 | 0.066 | 1.1590 | 20 | 0.141 | 0.289 |
| 25 | 1.1791 | 0.044 | 1.1729 | 15 | 0.000 | 0.151 |
| 26 | 1.1699 | 0.023 | 1.1614 | 19 | 0.083 | 0.227 |
| 27 | 1.1629 | 0.004 | 1.1706 | 16 | 0.034 | 0.194 |
| 28 | 1.1482 | 0.024 | 1.1693 | 16 | 0.030 | 0.185 |
| 29 | 1.1987 | 0.121 | 1.1790 | 13 | 0.051 | 0.139 |
| 30 | 1.1626 | 0.002 | 1.1913 | 9 | 0.110 | 0.213 |

The codes run from 9 to 20, and vcore from 1.1590 to 1.1913 V with a mean of 1.1708 V.

The whole macro's trim bench over its own 30 samples at tt (`signoff sim signoff/skaref.toml trim
--corner tt --samples 30`, sequencer through d_cosim) read the untrimmed first-cycle vref with a
sigma of 0.75 %, from 1.1444 to 1.1836 V. Its codes run from 11 to 25, and every trimmed vref lies
between 1.1690 and 1.1727 V, so all 30 samples are within 1.170 V +- 4 mV. Its samples are other
draws again: the macro's netlist places the devices in another order. Sample 14 of that run was
stopped from outside the bench and was run again separately with the same header, seed and netlist. The
samples of the two tables are different draws, because the new cells have other devices in
another order. The lowest DC value of the offset runs is 1.1319 V (sample 24).

Outside the locked rows we also ran bias, core and EA alone from a cold on edge with 0.5 pF on
vcore over the same 30 seeds at slow and fast (scratch decks, schematic). The largest move of
vcore between 80 us and 200 us after on was 0.09 mV at tt, 0.33 mV at slow and 0.12 mV at fast.
The margin is smallest at slow. An intermediate version with the bias's 1/8 units and two start
units left the samples below about 0.9 uA of start current late and made those above about
2.1 uA oscillate there.

## Other figures

| figure | first landing | now | run |
|---|---|---|---|
| vcore at code 16, V (tt, slow, fast) | 1.1697, 1.1691, 1.1690 | 1.1705, 1.1702, 1.1690 | loop bench |
| settle_mv (tt, slow, fast) | 0.021 at tt | 0.021, 0.009, 0.066 | settle bench |
| settle_offset_mv (tt, slow, fast) | 0.152 at tt | 0.169, 0.217, 0.184 | settle bench |
| EA phase margin, deg (tt, slow, fast) | 82.7, 69.7, 79.4 | 72.3, 70.6, 68.8 | loop bench |
| EA crossover, kHz (tt, slow, fast) | 296, 419, 221 | 145, 173, 117 | loop bench |
| phase margin over 30 samples at tt, deg | | 68.7 to 74.5 | loop deck with the header's mismatch |
| core, EA and bias current in the on-phase, uA (tt, slow, fast) | 4.92, 4.39, 5.57 | 5.83, 5.17, 6.58 | loop bench |
| vcore at 0, 27 and 70 C, V (tt, code 16) | 1.16882, 1.16969, 1.16919 | 1.16975, 1.17049, 1.16960 | DC operating points of bias, core and EA |
| M4 source-drain voltage against its saturation voltage at slow, V | 0.337, 0.198 | 0.324, 0.206 | DC operating point at slow |
| bias current, nA (tt, slow, fast) | 10.44, 10.49, 7.58 | 10.17, 10.11, 7.45 | bias bench |
| bias start-up, us (tt, slow, fast) | 42, 74, 18 | 32, 12, 73 | bias bench |

The span of vcore from 0 to 70 C is 0.89 mV, against 0.87 mV before, so the first-order TC is
kept. The whole-macro tc bench was not run for this note. The bias now starts 55 us later at
fast: it overshoots after the start-up injection, and the larger devices slow the return of the
triode stack's gate node. It stays under the 100 us limit.
