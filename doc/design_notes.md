# Design notes

Each entry is a design failure that we met on the way, with its cause and the fix.

## EA loop with a 2 pF Miller capacitor

- Seen in the loop bench at tt: 37 degrees of phase margin at a 270 kHz crossover.
- Cause: the mirror gate line carries the five 16/16 mirror PMOS gates (about 2 pF), which puts
  the second pole close to 300 kHz.
- Fix: Cc raised to about 6 pF (55 x 55 um MIM). The crossover moved to 110 kHz and the margin to
  65 to 67 degrees at all three corners.

## Loop broken at the EA input

- Seen: a first loop bench opened the loop at the EA's inverting input and gave a phase margin
  that did not match the transient's ringing.
- Cause: va (the Q1 branch) feeds the EA's other input from the same mirror, so the loop opened
  at one input still closed an inner loop through the other.
- Fix: the loop is broken at the EA output, the one point that every feedback path passes, with
  voltage and current injection combined (Middlebrook's general formula).

## Core dead after a start kick on the mirror gates

- Seen in a start-up run of bias, core and EA from a cold on edge: vcore ended at 0.85 to 0.9 V
  at tt and fast, and a kick of any size on pg (also an ideal pulse of 0.7 to 5 uA) left the core
  dead or in a slow relaxation oscillation.
- Cause: the EA's tail came only from the core mirror, and its compensation was a capacitor from
  n1 to ground. A kick that drove the mirror above its working current made the EA cut its second
  stage off. pg then rose within a microsecond, the mirror and with it the EA's tail collapsed,
  and n1 could not be recharged. A strong kick after the change below still pulled n1 below
  ground through the Miller capacitor.
- Fix: Miller compensation (3 pF with about 420 kOhm) across the second stage, a tail floor of
  about 0.1 uA from the bias, a weak kick on pg (a few tenths of a uA) and a start current from
  the bias into n1 while the kick is active. The core then rises monotonically and is within
  0.1 mV of its DC value 50 to 80 us after on at every corner (settle bench).

## Kick sensor behind the tap mux

- Seen: with the kick sensing vcore, the kick released and re-engaged while the core was low.
- Cause: the PMOS-only tap mux stops conducting when the tap is below about 1 V, so vcore floats
  on its 3 pF and does not show the core current.
- Fix: the sensor reads the top of the output string (port top of skaref_core), which is the
  output-branch current times the string resistance, with no switch in between.

## The kit's p-well to deep n-well diode

- Seen: the guard bench settled at vg = 0.64 V and X = 0.35 V, and the hold bench's operating
  point failed. A lone pw2dn diode with a resistor gave a singular matrix.
- Cause: the diode's series resistance is written as 900e-12 Ohm per unit area, and with the
  area in square microns it comes out near 4e-11 Ohm, so its internal node is singular.
- Fix: the p-well junctions of the NMOS halves in skaref_switch and skaref_hold are not modelled.
  Their capacitance (about 10 fF) is small against the estimated wire loads on X and vcore.

## Loops with a restart in one ngspice session

- Seen: the trim bench found on never rising when the sequencer ran through d_cosim.
- Cause: Icarus cannot start a second time in the same process, and every reset makes a new
  d_cosim instance ("This VVP simulation has already run and can not be reused").
- Fix: the whole-macro benches run the sequencer as gates in transistors. The d_cosim view is
  kept for single runs, and the short benches check that on rose.

## Clock edges stepped over

- Seen: flops of the gate netlist missed clock edges in a PULSE-driven run.
- Cause: ngspice now and then steps across a PULSE edge in one time step.
- Fix: the benches write the clock as a PWL with every corner given.

## Hold figures read before the edges settled

- Seen: the hold bench gave a droop of 155 uV over 10 ms at tt, far more than its DC leakage
  (0.08 fA into vref, from an operating point with vref held by a source).
- Cause: the move was read 5 us after the window. vref still settled by about 0.1 mV over the
  next 50 us as X and the PR gate recovered from the edges.
- Fix: the window's move is read 100 us after the window ends.

## Sequencer gates miss a counter bit at slow

- Seen: with the gate netlist in transistors at ss and 1.62 V, count_3 never set, so the first
  on-phase never ended. A clkbuf_8 in place of the clkbuf_1 changed nothing.
- Cause: ngspice took one 8 ns step across the 20 ns clock edge. Within that step the buffer
  output, the counter's Q outputs and count_3's D input all moved, and the flop took the new D.
  This is a numerical race, not a hold violation of the circuit.
- Fix (partial): a clock PWL with a point every 1 ns on each edge gave the right sequence in one
  run at slow, at four times the cost. The whole-macro benches take the sequencer through d_cosim
  for now, and the item is listed as open.

## Untrimmed spread across mismatch

- Seen: in the trim bench over 30 fixed seeds at tt, the untrimmed vref spread from 1.108 to
  1.232 V, and 6 samples needed a code outside 0 to 31.
- Cause: the EA's input-referred offset (gain to vref about 12) and the core's own mismatch give
  about 2.6 % sigma against the 1 % budget.
- Attempt: the EA pair was raised from 20/4 to 40/8 and its NMOS loads and second stage from 2/20
  to 6/20. The spread fell to about 1.7 % sigma (2 of 30 out of reach) and the loop kept 70 to 83
  degrees. One remaining sample (1.033 V) has a core that has not settled by the end of the first
  on-phase. The row stays open.

## Icarus image not found on another checkout

- Seen: on a clean clone under a path with capital letters, every whole-macro run reported that
  on never rose, and ngspice could not open the Icarus image.
- Cause: ngspice lowercases the path given in the d_cosim model's sim_args.
- Fix: python/skaref/cosim.py names the image relative to the folder that ngspice runs in, and
  the benches place a link to build/cosim/skaref_seq_cosim.vvp in each session's folder.

## Charge stored in the pseudo-resistor's inner nodes

- Seen: in the whole macro at tt, vref rose by about 40 uV through every hold, decelerating over
  9 ms, while X sat 4.8 mV above it. The DC conductance between X and vref (operating points of
  each device with X and vref forced) carried only 0.03 fA there.
- Cause: the four 2/2 units in series had three inner nodes. The 0.7 V gate step at the window end
  left them hundreds of mV off, and they bled into vref through the off channels for the whole
  hold. With a tracking share of 0.5 % this one term moved the fixed point by several mV.
- Fix: one 4/2 device, a third of the replica's W/L. It has no inner nodes, and its lower
  resistance (about 60 MOhm) raises the share of one window to 2.0 to 2.7 %, which divides
  every per-cycle term by about five.

## Window-end order

- Seen: the conn delay of two 1/4 inverters gave S1 only 12 to 25 ns after PR's gate, and the core
  turned off 0.3 to 1.0 us after S1 (edge runs of skaref_sh at the three corners and the two
  supply crossings).
- Cause: the inverters were sized for a delay that their strong pull-downs never gave, and the
  core's on had no delay at all.
- Fix: weak pull-up stacks (0.42/20 devices) charging 0.6 pF, two devices for conn and four for
  on, so that both delays scale alike. S1 opens 1.0 to 3.2 us after smp and the core turns off
  a further 1.1 to 3.4 us later, with the rising edges passing at once (order bench).

## PR gate levels taken from X

- Seen: with the gate switches' high level on X, the fixed point at tt moved from +0.24 to
  -0.91 mV, and the window average of X fell by 0.7 mV.
- Cause: the gate charge of PR and its dummies was drawn from X, and so from vcore, in the
  window, which dipped X by 3.3 mV at the window start.
- Fix: the high level comes from the guard output again, with a 2 pF reservoir on vg so that the
  gate charge sags it by about 10 mV instead of 50 mV, and the dummies switch in step with PR.
  The vref spikes at the window edges fell from 0.55 mV to 0.14 mV at tt.

## Gate charge shared into vpr

- Seen: vpr rose 20 mV at each window edge and took tens of us to return, so PR's conductance
  changed by half within one window.
- Cause: 0.5 pF on vpr against about 30 fF of gate switched onto it.
- Fix: 3 pF on vpr.

## Operating point of the whole macro

- Seen: every whole-macro run and the hold bench fell back from gmin and source stepping to
  ngspice's transient operating point.
- Cause: vref, X and the guard's nodes float with en low, and the bias has a zero-current state.
- Fix: the runs start from every node at zero (uic) with both rails ramping up in 5 us while en
  is low, which is the state at power-up and needs no operating point.

## Bypass NMOS at minimum width

- Seen: with the bypass NMOS half cut to 0.42 um to shrink its junction on vref, the hold bench's
  first cycle left vref 80 mV short of the source at ss, 0 C, 2.2 V.
- Cause: at that corner the PMOS half barely conducts near 1.1 V, and the NMOS half alone charges
  C_hold.
- Fix: back to 2 um. The hold term is kept small through the guard's offset instead.

## In-service reading taken too early

- Seen: the two-run method first read one cycle from 0.6 to 10.6 ms and gave a pedestal 12 uV
  more positive than the regular cycle's own terms.
- Cause: 0.6 ms is 70 us after the first window, when vref was still recovering from that
  window's edges, while 10.6 ms is 450 us after the regular one.
- Fix: both ends are read 440 us after the end of a window, and the drift of the late hold over
  the 400 us by which that stretch falls short of a cycle is added.

## Repeated time points at tight tolerances

- Seen: a run at reltol 1e-6 wrote rows whose times repeat at the printed precision, and the
  measurements refused the trace.
- Cause: steps below 1e-14 s next to breakpoints.
- Fix: python/skaref/spice.py keeps the first row of each repeated time and fails if time ever
  runs backwards.

## Guard offset growing with vbat

- Seen: the guard's systematic offset was 1.0, 4.8 and 7.9 mV at vbat 2.2, 2.8 and 3.2 V at
  ff, 70 C, and the five-transistor guard changed its offset by about 6 mV over 2.2 to 3.2 V at
  every corner (guard bench).
- Cause: the load's diode node sits at vbat less a VSG while the output sits at vref, so the pair
  and the load worked at drain voltages that differ by an amount that grows with vbat.
- Fix: a self-cascode on each input device, and PMOS cascodes on the load and on the replica
  feed, biased from each other's diode nodes, so no bias branch is added. The offset is now at
  most 0.21 mV and changes by at most 0.16 mV over 2.2 to 3.2 V at the corners and crossings.
- On the way: self-cascodes alone still left 0.5 to 0.7 mV of change, because the load devices
  sat at 0.1 V where their output conductance is high. Cascodes with their wells on their own
  sources made a 90 kHz ring in a power-up run through the gate-to-well capacitance between the
  two cross-biased gates, so the wells went to vbat. A feed cascode gated from the output kept a
  cold output off, and at ss, 0 C the output stalled near 0.57 V for 1 ms, so its gate went to
  the input.

## S1's NMOS half leaking into the collapsed core

- Seen: with the new guard, the offset at ff, 70 C, 2.2 V was still -1.04 mV in the guard bench.
- Cause: in hold S1's NMOS half sits at VGS = 0 with 1.17 V from X to vcore, which has collapsed
  to 0 V. At l = 0.5 it leaked about 56 pA at ff, 70 C, and the guard supplied it through rel.
- Fix: l = 1, which brought that offset to -0.18 mV.

## 2 pF on the guard output and the first cycle

- Seen: with the 2 pF reservoir on vg, the guard was still 90 to 125 mV below vref at the end
  of the first cycle, and X was pulled down by that much when rel closed.
- Cause: the guard slews the 2 pF with its tail current only.
- Fix: a preset switch (PMOS in the X well with an NMOS half) joins vg to X while byp is high,
  so the core charges the reservoir in the first cycle.

## Bias current under mismatch

- Seen: the bias branch current spread 26 % (sigma over 30 samples), and the core's start
  current from 0.19 to 1.24 uA; the strongest samples overshot, collapsed and kicked again in a
  100 kHz relaxation, which is how one sample's core had not settled by the end of the first
  on-phase.
- Cause: the beta multiplier leaves about 30 mV across its triode stack, so the threshold
  mismatch of its 1/8 mirror units moves the current strongly, and the kick's 0.42/1 mirror
  devices spread the start current further.
- Attempted fix: 2.9/8 units in the bias mirror (16 %), long kick mirror devices, and a cut-off
  that opens the start's source as soon as the sensor lets go. With them every one of 30 samples
  settled within 0.15 mV at the window start (settle bench over 30 seeds at tt). They came with
  the larger core and EA of doc/spread.md, which broke the whole macro at ss, 0 C with vbat 2.8
  and 3.2 V, and were set aside with it, so the row stays open.

## vref moved while vdd18 is lost

- Seen: with vdd18 lost inside an on-phase, vref moved by 3.8 mV (5.4 mV before the guard preset
  and the new guard) in the 500 us until vdd18 returned, at tt (modes bench).
- Cause: with en_h low the bias stopped, and with it the guard. A scratch copy of the en-drop
  case with 0 V sources in series with every device on vref (schematic, tt) showed 48 fC flowing
  into vref from the guard's inputs, against 37.8 fC that C_hold kept: 40 fC from the 8/16 pair
  and 7 fC from its self-cascode, whose gate charge fell as the tail rose from 0.37 to 0.58 V
  once the sinks stopped. The tail keeps creeping as the pair's current decays, so vref had no end value.
- Fix: a latch in skaref_sh (bias_h) now enables the bias. It is set by en_h and reset only by
  en low with vdd18 present, so a vdd18 loss leaves the bias, the guard and the replica running as
  in a hold (28 nA at tt) while en_h turns the core and the phases off. The trim shifters are no
  longer forced by en_h, because the forced code moved vcore by 9 mV at the loss while S1 was
  still closed. The modes bench now lets en fall with vdd18, as the vdd18 domain would drive it.
  vref then moved by 0.13 mV at tt (modes bench). A deliberate en low still stops everything.

## Fixed point at 70 C and 2.2 V

- Seen: with the larger core of doc/spread.md the fixed bench at 70 C, 2.2 V read +0.52 mV at tt
  and +0.55 mV at slow on the schematic (share 1.4 to 1.6 %), and the first extraction of
  skaref_sh gave +0.67 mV at tt, against the row's 0.5 mV.
- Cause: the share is lowest at 70 C and 2.2 V, and every per-cycle step is divided by it.
  Widening PR alone to 8/2 raised the share to 2.29 % but also the step from +8.0 to +12.1 uV
  (0.53 mV), because the dummies no longer matched PR's edge charge.
- Fix: PR at 6/2 with both dummies at 3/2, so that the dummies stay half of PR. With the first
  landing's core the schematic then read +0.26 to +0.38 mV at all twelve corner, temperature and
  supply ends (share 1.9 to 5.5 %), and the hold bench's largest edge step stayed at 0.18 to
  0.28 mV.

## Layout of skaref_sh

- nbias first ran beside the shifters' outputs and took 85 fF from them, so every phase edge
  kicked the guard's tail and the replica, and the largest edge step of the hold bench rose to
  2.0 mV at tt. nbias now runs between vss shield tracks (0.20 mV).
- prg and prd switch in anti-phase and first ran on neighbouring tracks (30 fF between them,
  32 fF from prg to vpr), so vg sagged 27 mV at each smp edge instead of 5 mV. The PR gate
  switches now sit beside PR, which keeps both nets short (18 and 26 fF).
- The build stopped with "163 placed of 161" once the estimated wire loads left the schematic,
  because the row plan still named them; the script's check that every device is placed once
  caught it, and the row plan was corrected.
- Magic merges the two sides of a MOS whose source and drain are on one net, and ext2spice then
  gives the empty side the whole net's junction area. The vref-side dummy extracts with 4.06 um2
  of p+ on vref against its drawn 0.87 um2. No drawing avoids it. It is left in the extraction,
  which makes the figures slightly pessimistic: with the junctions corrected in a copy of the
  extraction, the fixed point at tt, 70 C, 2.2 V moved from +0.466 to +0.459 mV.

## First-cycle reading below the in-service vref

- Seen: on the extracted skaref_sh the first-cycle reading (1 ms after enable) sat 1.8 to 2.5 mV
  below the in-service vref at every corner and end of the fixed bench (0.9 mV on the
  schematic). The trim routine reads the first cycle, so its code came out one step high, and
  the modes bench's restart rows missed by 1.2 to 2.0 mV.
- Cause: at tt, 70 C, 2.2 V the charge into vref at the first cycle's end was split with 0 V
  sources in a copy of the extraction. The bypass PMOS half opened about 100 ns after its NMOS
  half, because byp_l rises through the shifter's 0.42/4 keeper after byp_h's edge has pulled it
  below ground. In that time byp_h's edge pulled X down 3.5 mV, and vref followed through the
  PMOS half by 1.33 mV. The NMOS half and byp_h's wiring added 0.44 mV.
- Fix: the NMOS halves of the bypass, the guard preset and S1 take byp AND smp, and in the first
  cycle smp falls after clock 19, four clocks before byp and conn, so their charge lands while
  the PMOS halves still join vref to the core, which restores it. The PMOS halves take a strong
  inverter of byp_h in place of byp_l. The reading now sits -0.31 to +0.15 mV from the
  in-service value at the 12 ends, and the restart rows read 0.47 to 0.61 mV (fixed and modes
  benches, extracted skaref_sh, clean-clone CI run of 2026-12-23 on commit 2e3559a).
- The sequence plan has smp high for clocks 0 to 23 of the first cycle; it is now clocks 0 to
  19. The regular cycle is unchanged.

## Read point of the two-run method

- Seen: with the first-cycle fix above the fixed bench's pedestal rose by about 2.5 uV at every
  end, and fixed_point_mv read +0.60 to +0.71 mV at 70 C, 2.2 V, while two 20.6 ms runs over a
  second regular cycle gave c/s of +0.344 mV at tt and +0.336 mV at slow, unchanged by the fix
  (+0.339 and +0.338 mV before it).
- Cause: the method read each hold 440 us after its window. The guard settles X for about
  1.5 ms after every window end, its input pair's source couples into vref meanwhile, and the
  first hold creeps unlike a regular one in that time. Even before the fix the bench overstated
  c/s by 0.13 mV at tt and 0.21 mV at slow (70 C, 2.2 V).
- Fix: both readings are taken 2 ms after their window, and the runs stop at 12.2 ms. Re-read
  offline, the same runs then agreed with the second regular cycle within 0.01 mV.

## Core left on after a vdd18 loss

- Seen: on the extracted skaref_sh the core took 68 to 79 us to turn off after a vdd18 loss
  (row 50 us), and vref moved 3.1 mV at fast.
- Cause: the en latch drove en_h (98 fF of wiring) itself, and en_l ran on the next track with
  8.4 fF to en_h, so en_h's own fall pulled en_l back and en_h fell over about 30 us. The forced
  shifters then flipped one at a time, conn and on first, and at fast the core collapsed 0.14 us
  after byp_h began to fall, with S1's NMOS half and the bypass still conducting.
- Fix: a two-inverter buffer drives en_h, en_l stays local between vss shields, the latch's
  pull-down is 1/0.5, and the leaker feeds about 2.6 nA at tt instead of 0.6 nA. With the
  first-cycle fix above as well, the core turns off in 25.8, 32.1 and 26.8 us and vref holds to
  0.19, 0.004 and 0.43 mV (tt, slow, fast; modes bench, extracted skaref_sh, clean-clone CI run
  of 2026-12-23 on commit 2e3559a), for about 2.4 nA more standing current while en is high.

## Stale sequencer builds in local runs

- Seen: after the first cycle's smp was moved in the RTL, local runs of the fixed and modes
  benches gave the first-cycle reading 0.7 to 1.3 mV below the in-service value and a restart
  of 0.02 mV at slow, while the CI run of the same commit gave -0.31 to +0.15 mV and 0.60 mV.
- Cause: `signoff sim` takes build/cosim and build/seq as they are, and those had been built
  from the RTL before the change, so the local runs combined the new skaref_sh with the old
  phase order.
- Fix: `make netlist` before any local run after an RTL change (`make bench` does it); only the
  CI figures are quoted for that design.

## CI time

- Seen: the clean-clone CI run of the commit that listed the extracted modes rows stopped after
  4,386 s, because the system bench's run at tt, with the sequencer's gates, was still running at
  the one-hour hang guard of python/skaref/spice.py.
- Cause: signoff starts a bench command on each of the 8 cores, and each command started its own
  ngspice runs at once (three for system, four for modes, up to eight for trim), so about twice as
  many runs as cores shared the machine. The gate run alone takes 35 CPU minutes at reltol 1e-5,
  and at half a core it passed the hour.
- Fix: `make signoff` sets SKAREF_JOBS=1, so each command runs its jobs one at a time and the
  machine holds one run a core, and the gate run uses reltol 1e-4, which gives the same figures
  within 1.2 % in 22 minutes at tt (doc/bench_times.md). At fast the next CI run's gate run then
  let on fall in clock 12 of the first cycle, a time-step failure of the gates and not of the
  RTL, so the gate run also sets trtol 1, which passed the first 1.2 ms at fast in a rerun.

## Logic levels of the core deck in a supply sweep

- Seen: the model bench's first runs at slow read the core's DC output 2.8 mV low at vbat 3.2 V,
  and the model missed the macro's in-service vref there by 2.84 mV (model_vref), while tt and fast
  agreed within 0.21 mV.
- Cause: the core deck drove on_h and the tap selects from sources at the corner's supply (2.2 V
  at slow), so at vbat 3.2 V the bias's enable inverter and the mux gates sat 1 V below vbat. A
  bench fault, not the circuit's.
- Fix: the deck takes its high levels from vbat through 1 kOhm, so they follow any supply.

## Noise analysis skipped after an alter loop

- Seen: in the model bench's core run, `noise` after some sixty `alter` and `op` pairs wrote no
  plot and no error, and the run then failed on a missing onoise_spectrum.
- Fix: the noise analysis runs right after the first operating point. The parameter steps use
  `alter` with a vector on the right (full precision), since `$&name` substitutes six digits and
  left the resistors 5 ppm off after their restore.

## Sequencer timing of en

- Seen: the first flow runs gave 0.25 ns of recovery slack on the 20 us clock, with a half-period
  input delay on en.
- Cause: en is asynchronous and its release sat on the falling edge that clocks run.
- Fix: en has an input delay of 0 and its paths are false paths. Every register that en clears
  holds its value until run rises, and run gives the synchroniser's first stage 10 us to resolve.

## CI over its CPU budget

- Seen: the clean-clone CI run of commit 84fc4ee took 71 minutes on 8 cores and 472 CPU minutes,
  against 40 minutes and 180 CPU minutes, so a 2-core machine could not have passed it in its
  120 minutes.
- Cause: about 190 in-service runs a CI run each simulated 12.2 ms, most of it the first hold at
  23 time points a half clock; the system bench's gate run took 35 to 40 CPU minutes a corner at
  about 250 time points a clock; the settle deck ran its four EA offset transients in each of its
  30 mismatch samples, which no row reads; and under SKAREF_JOBS=1 tc's seventeen runs a corner
  followed one another while other cores were idle.
- Fix: the in-service runs take a 200-clock cycle of the same RTL, the average current is composed
  from a 100-clock gate run, the largest step is 5 us, the whole-macro runs use KLU, the settle
  deck's samples stop after their first transient, and every run waits for a free core instead of
  each bench running one at a time (doc/bench_times.md, with the comparisons that allowed each).
  The clean-clone CI run of commit 459394b then took 25.7 minutes and 161.9 CPU minutes.
- Still open: 161.9 CPU minutes is above the 150 that CI is held to, and the clean-clone run of
  commit e39fb5c took 83.8 minutes and 525 CPU minutes on a machine about three times slower
  (doc/bench_times.md). No saving has been made since; the item is in signoff/pending.

## KLU across a vdd18 loss

- Seen: with KLU the modes bench's vdd18 loss moved vref by 0.71 to 0.74 mV until vdd18 returned,
  against 0.19 mV with the default solver, while every other figure of the bench, and of the
  in-service, settle and gate runs, agreed between the two solvers.
- Cause: not found. The two solvers part 10 to 20 us after vdd18 starts to fall, as the window
  closes with the sequencer's gates losing their rail and many nodes held by gmin alone.
- Fix: the modes bench keeps the default solver. Both figures are under the 1 mV of its row.
- Since the output string took the 0.4 % trim step, the default solver reads 0.74 mV at tt as
  well (0.015 mV at slow, 0.43 mV at fast; CI run of commit e39fb5c), where the string's change
  moves vref's other figures by well under 0.1 mV. The figure thus moves with more than the
  solver, and its cause is still not found.

## Routed netlist without the cycle parameter

- Seen: the first CI run after the sequencer took its cycle as a parameter failed the flow bench,
  whose testbench would not compile against the routed netlist.
- Cause: the testbench set CYCLE on its instance, and the routed netlist's module has no
  parameters.
- Fix: at the product's cycle the testbench instantiates the module without a parameter.


## Trim reach narrower than the untrimmed spread

- Seen: over 30 mismatch samples that are not the trim bench's, two parts read 1.1215 V and
  1.1147 V at code 16 (-4.1 % and -4.7 %). The trim routine asked for codes 33 and 36 and rejected
  both, and at code 31 they stayed 2.4 and 9.4 mV under 1.166 V. The trim bench's own 30 samples
  read from 1.1303 to 1.2062 V, all inside the reach, so vref_trimmed passed only by the draw.
- Cause: 32 codes of 0.25 % reach -4.0 % to +3.75 %, about 2.1 sigma of an untrimmed spread of
  1.70 to 1.87 %. Three to four parts in a hundred cannot be trimmed, and the specification's
  trimmed row has no exception for rejected parts.
- Fix: the step is 0.4 %, so the codes accept readings from -5.8 % to +7.1 % of 1.170 V. The
  trim reach bench keeps two parts read 4.7 % low and high (an EA offset source) as rows. The
  quantisation grows to 2.34 mV, and the other terms of the trimmed error over the 30 samples
  (the first-cycle offset and the fixed point of each sample) span -1.0 to +1.1 mV, so the
  trimmed parts still land inside 1.170 V +- 4 mV. The two-run method steps one code each way,
  because two codes of 0.4 % would read PR's k d^2 into the fixed point at about 0.6 mV.
