Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Each finding below is a case that broke the plan as first written. The table keeps
the case, how much it mattered, what we changed and the run that shows the change. A second
reading of the plan added cases 13 to 15. Cases 16 to 23 were measured on the first whole
macro, and cases 24 to 28 came from a reading of the revised plan with a few single-device
operating points; the plan was revised for all of them. Case 33 came from a reading of the plan
past the specification against the CI time.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With their wells on the rails, the tap mux, S1 and the bypass see a body effect that lifts
       the PMOS threshold to 1.3 to 1.4 V at ss, 0 C and 2.2 V, against about 1.1 V of gate
       drive. The first cycle then ends with vref far below 1.17 V.
     - breaks vref_corners, startup and line_reg at slow
     - Every switch on the 1.17 V signal has its n-well on the node it passes (mux wells on
       vcore, S1, PR and bypass wells on X). The NMOS halves sit in deep n-well.
     - system at slow: vref_v 1.1685 V, t_start_ms 0.154; line at 2.2 to 3.2 V, slow: 0.15 mV/V
   * - 2
     - The tap can source only tens of nA into 11 pF through PMOS switches whose drive
       collapses near 1.1 V, so the first cycle does not charge C_hold.
     - breaks startup
     - NMOS halves on S1 and the bypass, gated by byp in the first cycle only.
     - system at every corner: vref_v 1.1682 to 1.1690 V, t_start_ms 0.088 to 0.154
   * - 3
     - S1 closing at the start of the sample kicks vcore by 5 to 20 mV through its gate and the
       guard's offset on X, and the kick is still decaying in the window.
     - breaks core_settle
     - conn closes S1 one clock before PR conducts, and vcore carries about 3 pF.
     - settle, conn and smp through the real level shifters: settle_mv 0.004 to 0.021
   * - 4
     - PR's gate step at the window start kicks X by tens of mV while PR conducts, so the held
       value is the window average of a disturbed X.
     - degrades vref_trimmed
     - A PR-sized dummy on X is driven in anti-phase.
     - hold: kick_mv 63 to 100 mV on X for under a microsecond; the held shift is in fixed_point_mv
   * - 5
     - A PR gate voltage referred to a rail gives a gate drive that moves by about 1 V over the
       cell's range, so PR is either off or a short.
     - breaks function
     - The replica sits in skaref_hold with its source and well on the guard output.
     - hold: track_pct 0.36 to 0.49 % a window at the three corners
   * - 6
     - If vdd18 collapses with on high, zero-current shifters keep the core on at 6 uA.
     - breaks function
     - The en shifter falls low without vdd18 through a bias-limited leaker and gates every
       other shifted phase except the static trim bits. The bias and the guard stay on through
       the loss (latch bias_h), so vref stays guarded.
     - modes: lost_off_us and lost_held_mv at the three corners (rows modes_core_off and modes_vref_held)
   * - 7
     - vbat 3.2 V with vdd18 1.62 V at ss and 0 C needs a pull-down about ten times the PMOS,
       more than the locked corners need.
     - breaks function at a legal supply pair
     - The shifter is sized at that pair.
     - a one-off run of the shifter at ss, 0 C, 3.2 V with 1.62 V (it flips, 21 ns rise); not yet a bench, listed as pending
   * - 8
     - The trim reading is a first-cycle value, while vref in service settles over seconds to a
       fixed point that also carries leakage, kick and pedestal terms.
     - degrades vref_trimmed in service
     - The terms are budgeted, the fixed bench measures the fixed point on the whole macro, and
       the first cycle's end is ordered so that the bypass's charge does not stay on vref.
     - fixed: fixed_point_mv +0.29 to +0.38 at 12 ends, first-cycle reading -0.31 to +0.15 mV
       from the in-service value; trim prints both for every sample; the model (not built yet)
   * - 9
     - on, smp and byp falling on one edge at the end of the first cycle let the collapsing tap
       discharge C_hold through the skew.
     - degrades vref_trimmed, tc and line
     - In the first cycle the switches open one clock before on falls.
     - logic: failures 0 (the bench checks the phase order at the end of the first cycle); system at three corners
   * - 10
     - The EA's input and mirror capacitances leave 30 to 40 degrees at a 1 MHz crossover.
     - breaks ea_pm
     - The crossover is placed near 100 to 300 kHz with a larger Miller capacitor.
     - loop: pm_deg 69.7 to 82.7 at 221 to 419 kHz
   * - 11
     - kT/C noise between 0.1 and 10 Hz is at or above the 10 uV stretch for any R_sample that
       keeps the leakage term small.
     - stretch row unmet
     - None. R_sample stays near 300 MOhm for accuracy, and the noise row stays an estimate.
     - the model (not built yet)
   * - 12
     - Transistor-level logic over about 19,500 clock edges may not fit CI's time.
     - risks CI time
     - Bench times are recorded. The system bench keeps the gates in transistors.
     - doc/bench_times.md (system 1 min 22 s for three corners with the sequencer through d_cosim; the gates alone need 23 s for 1.2 ms)
   * - 13
     - Every vref row reads the first-cycle value, while leakage into vref moves the regular
       fixed point by I_leak x 499 x R_sample, far more than the droop row shows.
     - degrades vref_trimmed, tc_trimmed in service
     - The hold bench measures the fixed point, with gmin at 1e-15 S, at every corner. Not
       yet fixed.
     - hold: fixed_point_mv 3.65 (tt), 2.09 (slow), 0.98 (fast) against 0.5; open and listed. The leakage into vref is 0.08 fA at tt and 17 fA at fast (operating point with vref held); the window-end pedestal dominates
   * - 14
     - A kick that stops on mirror or resistor current can leave the core in its resistor-only
       state at 0 C, where the EA's restoring input is below a 3-sigma offset.
     - breaks function at 0 C
     - The kick holds until the top of the output string shows that the PNPs conduct, and the
       EA has a tail floor, so no state without PNP current is an equilibrium.
     - settle with EA offsets of +3.3 and -3.3 mV at every corner and at 0 C: the core always
       starts (vcore_offset_min_v 1.1296 V), settle_offset_mv 0.125 to 0.152
   * - 15
     - With S1's NMOS p-well on X, the p-well to vcore junction is forward biased in every hold
       and drains the guard, so X sags and PR's junctions leak into vref.
     - degrades droop and the fixed point
     - S1's NMOS p-well is tied to vcore with its deep n-well on vbat, so both junctions to X are
       reverse biased in hold. The bypass NMOS keeps its p-well on X.
     - in the circuit (skaref_switch); hold at three corners runs with it
   * - 16
     - One regular window moves vref by a share s of its distance to X and adds a step c each
       cycle, so in service vref settles at X_w + c/s over seconds. On the first whole macro
       that was -4.4 mV at tt and -21.7 mV at ff, 70 C, 2.2 V, while every vref row read the
       first-cycle value.
     - breaks vref_trimmed, tc, line and vref_typical in service
     - A single 6/2 pseudo-resistor with 3/2 dummies (s of 1.6 to 4.9 %, no inner nodes), the
       window-end order, gate levels from the guard output with a 2 pF reservoir, 3 pF on vpr and
       a guard with a flat offset. Every vref figure is now the in-service value by the two-run
       method.
     - fixed at three corners, 0 and 70 C, 2.2 and 3.2 V on the extracted skaref_sh:
       fixed_point_mv +0.29 to +0.38 (12 runs, each hold read 2 ms after its window); trim,
       tc, line and system read vref in service
   * - 17
     - on, conn and smp fall on one edge, and only conn was delayed (by 12 to 25 ns, as run), so
       the core collapsed with S1 closed and X dipped.
     - adds to ripple and to c
     - Weak pull-up delay stacks: S1 opens 1 to 3.5 us after PR's gate is back, and the core
       turns off 0.9 to 3.8 us after S1.
     - order at three corners and four crossings (order_gate_switch, order_switch_core)
   * - 18
     - PR's dummy sat on X, so the gate step at the window start put about -0.45 mV on vref.
     - adds to ripple and to c
     - Half-size dummies on both sides, and the gate levels from a stiffened guard output so that
       the dummies switch in step with PR. Wired in phase, the vref-side dummy moved the edge
       by only 15 uV, so most of the remaining spike has another path.
     - hold: edge_mv 0.13 to 0.20 at three corners on the extracted skaref_sh, 0.13 to 0.26 at
       the crossings on the schematic (edge_step)
   * - 19
     - The hold bench's source stayed up after on fell, so it missed the core's collapse.
     - hides case 16
     - The fixed point is measured on the whole macro; the hold bench keeps the droop and edge rows.
     - fixed
   * - 20
     - The untrimmed vref spread with sigma 2.0 % over 29 seeds, and one seed's core had not
       settled by the end of the first on-phase.
     - breaks vref_trimmed and trim_yield
     - The contributor table is in doc/spread.md. Four recorded redesigns reached 0.64 to 0.76 %
       and settled every seed, but each broke the first cycle at ss, 0 C, so the first landing's
       core stays and the rows are open.
     - trim and settle over 30 seeds (listed as open)
   * - 21
     - With the sequencer through d_cosim, i_avg_na lacked its vdd18 current, and its gates missed
       a counter bit at slow.
     - avg_current measured short
     - The system bench runs the gates in transistors with extra time points inside the clock
       edges.
     - system at three corners
   * - 22
     - en rose on a clock edge, so the synchroniser's outcome depended on the time step.
     - benches not reproducible
     - en rises in the middle of a low half of the clock in every whole-macro run.
     - test_spice (the deck's en edge against the clock)
   * - 23
     - The hold bench's operating point failed and ngspice fell back to a transient one.
     - figures from an unsettled state
     - Every whole-macro run and the hold and order benches start from all nodes at zero with
       the rails ramping up while en is low.
     - hold, fixed (no fallback in their logs)
   * - 24
     - The default gmin moved the fixed point from -4.4 to -20 mV.
     - makes fixed_point wrong by mV
     - gmin 1e-19 in every run across a hold; 1e-22 gave the same fixed point to 1 uV at tt.
     - the convergence record in doc/bench_times.md
   * - 25
     - 1/s multiplies every error of c, and 30 trim samples at full cycles cost hours of CPU.
     - fixed_point and vref_trimmed untrustworthy; CI time
     - reltol 1e-5 against 1e-6 moved the fixed point by 1 uV at tt; s of 1.5 to 4.8 % cuts the
       gain on errors to 20 to 65. Bench times are recorded.
     - doc/bench_times.md
   * - 26
     - A +4 code step cannot be made from codes 28 to 31.
     - vref_trimmed unmeasurable there
     - Steps of k + 1 and k - 1, clamped, with X_w interpolated at k.
     - test_inservice
   * - 27
     - PR's conductance grows with the distance d, so a one-sided step overstates s.
     - fixed_point passes when it should fail
     - Symmetric steps.
     - fixed, test_inservice
   * - 28
     - The guard's systematic offset grew from 1.0 to 7.9 mV over 2.2 to 3.2 V at ff, 70 C, which
       alone made the line regulation in service about 2 mV/V.
     - breaks line_reg in service
     - A cascoded guard, and S1's NMOS half at l = 1 so that its leak into the collapsed vcore no
       longer loads the guard.
     - guard at three corners and four crossings: offset at most 0.21 mV, change at most 0.16 mV
   * - 33
     - tc ran sixteen 12.2 ms in-service runs a corner one after another, about 34 minutes a corner
       alone, and fixed, line and model about eight each, so CI took 71 minutes and 472 CPU
       minutes, and composing the current alone could not bring it under 40 minutes.
     - risks CI time
     - Each bench's time was summed first. The in-service runs take a 200-clock cycle of the same
       RTL (c within 7 % of the product's cycle at 12 ends), the current is composed from a
       100-clock gate run (0.07 % from the full run), and runs fill every free core.
     - doc/bench_times.md, with the CI run's time by bench and corner (25.7 min, 161.9 CPU min)
   * - 47
     - 32 codes of 0.25 % reach only -4.0 % to +3.75 % (2.1 sigma), so parts read 4.7 % low are
       rejected.
     - breaks vref_trimmed
     - A 0.4 % step reaches -5.8 % to +7.1 %.
     - trim_reach; trim over 30 samples
