# Bench times and tolerances

## Tolerances of the whole-macro runs

Every whole-macro run (system, fixed, trim, tc, line, modes, model) uses reltol 1e-5 and gmin
1e-19 S (python/skaref/spice.py, OPTIONS), default abstol and vntol, a time step of at most 5 us
(TMAX_S), and starts from every node at zero with both rails ramping up in 5 us while en is low.
The hold and order benches use their own options, stated in the decks (hold: reltol 1e-6, gmin
1e-19).

Convergence of the fixed point, the figure that 1/s multiplies most, was checked once at tt,
code 16, with the hold stage as committed and the guard of the first landing (runs of
2026-12-22 by a scratch copy of the fixed bench):

| reltol, gmin | track share | pedestal c | fixed point |
|---|---|---|---|
| 1e-5, 1e-19 (the benches) | 2.700 % | +6.50 uV | +0.241 mV |
| 1e-5, 1e-22 | 2.700 % | +6.50 uV | +0.241 mV |
| 1e-6, 1e-22 | 2.700 % | +6.48 uV | +0.240 mV |

The largest step was 1 us until the benches moved to the shorter cycle. In hold the step grows
from a few ns after every clock edge by doubling, so with 1 us it reached the limit after about 13
steps and took 23 time points a half period, and with 5 us it takes 17. One two-run pair of the
shorter cycle (tt, 70 C, 3.2 V, code 16, scratch copies of the fixed bench's decks of 2026-12-23)
was run at both limits, at once on the same machine:

| largest step | s | c | fixed point | time points of one run | CPU time of one run |
|---|---|---|---|---|---|
| 1 us | 2.3081 % | +8.709 uV | +0.3773 mV | 20,348 | 55 s |
| 5 us | 2.3077 % | +8.737 uV | +0.3786 mV | 16,903 | 46 s |

The same pair at reltol 1e-4 read c as +11.31 uV (+30 %), so the in-service runs stay at 1e-5.

Every whole-macro run uses the KLU solver (`klu` in OPTIONS and GATE_OPTIONS) except the modes
bench's. Each pair below ran the same deck with the default solver (Sparse 1.3) and with KLU, at
once on the same machine (scratch copies of 2026-12-23 at tt, 27 C unless stated, extracted
skaref_sh):

| run | default solver | KLU | CPU time, default / KLU |
|---|---|---|---|
| in-service pair of the 200-clock cycle, 70 C, 3.2 V, code 16: s, c, fixed point | 2.3077 %, +8.660 uV, +0.3753 mV | 2.3077 %, +8.654 uV, +0.3750 mV | 39 s / 31.5 s a run |
| gate run of the 100-clock cycle: i_vbat_na, i_vdd18_na | 84.7455, 15.5334 | 84.7454, 15.5332 | about 400 s / 354 s |
| settle deck (five runs): settle_mv, vcore_dc_v, settle_offset_mv | 0.036, 1.16966, 0.228 | 0.036, 1.16966, 0.228 | 63 s / 53 s |
| modes bench's vdd18 loss: vref moved until vdd18 returns (lost_held_mv) | 0.192 mV | 0.740 mV | 372 s / 282 s |

The vdd18 loss disagrees. The two part 10 to 20 us after vdd18 starts to fall, while the sample
window closes with the shifted phases falling and the sequencer's gates losing their rail, and with
vdd18 gone many nodes are held by gmin (1e-19 S) alone. The default solver gives 0.192 mV with a
largest step of 1 us and 0.193 mV with 5 us, and KLU gives 0.740 mV with 1 us and 0.707 mV with 5
us; KLU at reltol 1e-4 with trtol 1 gave 0.192 mV again. We have not found which is right. Both are
under the row's 1 mV, and the modes bench keeps the default solver (SPARSE_OPTIONS), which gave the
figures of every earlier run. The settle deck sets `.option klu` itself; its mismatch sample 9,
whose core relaxes instead of settling, read 287 mV with the default solver and 54 mV with KLU, a
different phase of the same relaxation.

The system bench's run with the sequencer's gates uses reltol 1e-4 and trtol 1 with the same gmin
(python/skaref/spice.py, GATE_OPTIONS). Its figures were checked once at tt on the extracted
skaref_sh against reltol 1e-5 (two `signoff sim signoff/skaref.toml system --corner tt` runs of
2026-12-23, scratch copies differing only in the cycle run's options; the in-service runs stay at
1e-5 in both):

| reltol of the gate run | i_avg_na | i_vdd18_na | t_start_ms | ripple_mv | droop_mv | wall time |
|---|---|---|---|---|---|---|
| 1e-5 | 97.305 | 15.595 | 0.16522 | 0.49413 | 0.020076 | 38.7 min |
| 1e-4 | 98.491 | 16.732 | 0.16523 | 0.49110 | 0.020005 | 22.0 min |

The looser run reads the sequencer's current 1.1 nA high, 1.2 % of the total, and the other
figures agree within 0.6 %.

In the clean-clone CI run of 2026-12-23 the gate run at fast, at reltol 1e-4 and the default
trtol of 7, passed tt and slow but failed its phase check at fast: on fell in clock 12 of the
first cycle and 18 clocks differed from the RTL. The first 1.2 ms of that deck were then rerun
once each (scratch runs of 2026-12-23, fast corner):

| options of the gate run | phase check over 57 clocks | run time of 1.2 ms |
|---|---|---|
| reltol 1e-4 (as in CI) | on low in clock 12 | 186 s |
| reltol 1e-4, clock ramp points every 0.5 ns | passed | 269 s |
| reltol 1e-5 | passed | 242 s |
| reltol 1e-4, trtol 1 (the bench) | passed | 220 s |
| reltol 1e-4, method gear | passed | 206 s |

The bench uses reltol 1e-4 with trtol 1, which keeps the trapezoidal rule of the other runs. Its
figures at tt were not compared again against reltol 1e-5 with the default trtol.

The d_cosim shim for Icarus prints "time reversal" when ngspice rejects a step that the Verilog
side has already passed; the Verilog side then waits, so its outputs lag by the reversal. It was
seen once, a 0.8 ns reversal at the end of the first cycle (fixed bench, tt, 0 C, 3.2 V, with the
larger core of doc/spread.md). python/skaref/spice.py lets a reversal of up to 10 ns stand, which
is far inside the microsecond order of the window end, and fails the run on a longer one.

The model bench's operating points of the core (sensitivities of a few microvolts) run at reltol
1e-6. At tt they were compared once against the default reltol 1e-3 (scratch runs of 2026-12-23):
every sensitivity, the EA offset gain (11.744) and the untrimmed sigma (1.6290 %) agreed in all
printed digits.

## Shorter cycles

The product's sequencer counts 500 clocks a cycle. rtl/skaref_seq.sv takes the cycle as a
parameter, and `make netlist` builds two more views of the same RTL for the benches: a 200-clock
cycle (4 ms) through d_cosim for every in-service run, and a 100-clock cycle (2 ms) in gates for
the system bench's current. The logic bench checks the RTL at 500, 200 and 100 clocks against its
reference model, and every in-service run and gate run is checked clock by clock against the RTL
at its own cycle (python/skaref/clock.py). The system bench still runs one whole product cycle
(12.2 ms through d_cosim) for ripple, droop and start-up, and the modes bench keeps the product's
cycle.

### In-service runs

The two-run method reads one cycle from 2 ms after the first window to 2 ms after the first
regular window. With 200 clocks that stretch is 3.7 ms long instead of 9.7 ms, and the drift of
the first hold, read from 3.5 to 4.0 ms (just before on rises), is carried over the 6.3 ms that
are missing (python/skaref/inservice.py, BENCH). A run stops at 6.2 ms instead of 12.2 ms.

vref still creeps after the first window when that rate is read: at tt, 27 C it falls from
0.68 uV/ms 0.5 to 1.5 ms after the window to 0.11, 0.03 and 0.004 uV/ms 1.5, 2.5 and 4.5 to 9 ms
after it (the system bench's full-cycle in-service runs of 2026-12-23). A 150-clock cycle (3 ms)
would read 0.107 uV/ms and add 0.70 uV to c against 0.08 uV of true drift, 8 % of c at tt, 27 C,
which is why the benches take 200 clocks.

The fixed bench was run at every corner and all four of its temperature and supply ends with both
cycles (`signoff sim signoff/skaref.toml fixed --corner C` of 2026-12-23, the product's cycle on
commit 84fc4ee, the 200-clock cycle on the same circuits with a largest step of 1 us). The
200-clock figures below apply the committed read of the drift rate (3.5 to 4.0 ms) to those
waveforms. Each pair reads s, c and the fixed point c/s as product cycle / 200-clock cycle:

| corner | temperature, vbat | s, % | c, uV | change of c | fixed point, mV | change |
|---|---|---|---|---|---|---|
| tt | 0 C, 2.2 V | 3.046 / 3.051 | 9.712 / 9.905 | +2.0 % | 0.3189 / 0.3247 | +0.0058 |
| tt | 0 C, 3.2 V | 4.017 / 4.021 | 11.676 / 11.799 | +1.1 % | 0.2907 / 0.2934 | +0.0027 |
| tt | 70 C, 2.2 V | 1.797 / 1.803 | 6.245 / 6.676 | +6.9 % | 0.3474 / 0.3703 | +0.0229 |
| tt | 70 C, 3.2 V | 2.302 / 2.308 | 8.281 / 8.631 | +4.2 % | 0.3596 / 0.3740 | +0.0143 |
| slow | 0 C, 2.2 V | 2.576 / 2.581 | 7.917 / 8.118 | +2.5 % | 0.3073 / 0.3145 | +0.0072 |
| slow | 0 C, 3.2 V | 3.405 / 3.410 | 9.948 / 10.141 | +1.9 % | 0.2922 / 0.2974 | +0.0052 |
| slow | 70 C, 2.2 V | 1.614 / 1.619 | 5.612 / 5.989 | +6.7 % | 0.3477 / 0.3699 | +0.0222 |
| slow | 70 C, 3.2 V | 2.062 / 2.067 | 7.159 / 7.464 | +4.3 % | 0.3472 / 0.3611 | +0.0139 |
| fast | 0 C, 2.2 V | 3.564 / 3.571 | 12.010 / 12.235 | +1.9 % | 0.3370 / 0.3426 | +0.0057 |
| fast | 0 C, 3.2 V | 4.688 / 4.694 | 13.815 / 14.006 | +1.4 % | 0.2947 / 0.2984 | +0.0037 |
| fast | 70 C, 2.2 V | 1.930 / 1.936 | 7.216 / 7.684 | +6.5 % | 0.3738 / 0.3969 | +0.0230 |
| fast | 70 C, 3.2 V | 2.495 / 2.498 | 9.585 / 9.977 | +4.1 % | 0.3841 / 0.3994 | +0.0152 |

c agrees within 7 % at every end, against the 10 % allowed, and always reads high, so every
in-service vref, and the fixed point, reads 0.003 to 0.023 mV higher than with the product's
cycle. Reading the rate from 3.0 to 4.0 ms instead gave +1.3 to +8.5 %. The fixed point's change
with vbat at one temperature, which the in-service line regulation sees, moved by at most
0.009 mV over the 1 V.

### Composed average current

The gate run of 100 clocks covers the first cycle and one regular on-phase. The charge of the
regular on-phase with its window end and the core's turn-off is taken over 12 clocks from a
quarter clock before on rises, and the hold current over the 64 clocks before that (0.765 to
2.045 ms) stands for the rest of the 10 ms cycle, each rail on its own (benches/system.py).
Both stretches start and end in the middle of a low half of the clock. The full 12.2 ms gate run
of the product's cycle, the composition applied to that same run, and the bench as committed,
all at tt with the extracted skaref_sh (runs of 2026-12-23):

| run | i_vbat_na | i_vdd18_na | i_avg_na | CPU time of the gate run |
|---|---|---|---|---|
| product's cycle, average over 2.2 to 12.2 ms (commit 84fc4ee) | 84.541 | 15.666 | 100.207 | 39 min |
| the same run, composed with its hold of 8.745 to 10.045 ms | 84.535 | 15.679 | 100.215 | |
| the same run, composed with its hold of 0.765 to 2.045 ms | 84.563 | 15.771 | 100.334 | |
| 200-clock gates, composed (scratch) | 84.640 | 15.439 | 100.079 | 14 min |
| 100-clock gates, composed (`make`, the bench) | 84.745 | 15.533 | 100.279 | 7 min |

The bench reads 0.07 % above the full run, against the 1 % allowed. The 100-clock gates hold 5 fewer
cells than the product's, and the hold current of the counter's first 100 counts reads 0.1 nA of
vdd18 above its late counts; both are inside that difference. `make`, which runs the system bench at
tt, took 417 s on 8 cores, and 281 s once the whole-macro runs moved to KLU (2026-12-24). Its other
figures against the full run's: t_start_ms 0.16544 / 0.16546, ripple_mv 0.52417 / 0.52379, droop_mv
0.024004 / 0.024421, vref_v 1.170066 / 1.1701, fixed_point_mv 0.3308 / 0.3222 (the in-service runs
of the 200-clock cycle).

## Mismatch samples of the settle deck

The settle deck runs five 1.2 ms transients at a corner: the cold start that core_settle reads,
and four with a 3-sigma EA offset of either sign, at the corner's temperature and at 0 C, for
core_settle_offset and core_start_offset. Those two rows are judged at the corners only, so in a
mismatch sample (MC_MM_SWITCH = 1 in the header) the deck stops after the first transient. The
30 samples of core_settle_mismatch then cost one run each instead of five.

## Runs on every core

signoff starts a bench command on each core. Each ngspice run that a bench command starts waits
until fewer ngspice processes than cores run on the machine, counted from /proc under a lock
file (python/skaref/spice.py, start_in_slot), and each command may run as many at once as there
are cores. A bench with many runs (tc has seventeen a corner) so fills the cores that the other
benches leave idle, and the machine never holds more runs than cores from the benches' side.
Deck benches are started by signoff itself and are not held back, and their runs are counted.
`make signoff` no longer sets SKAREF_JOBS=1.

## Steps of the two-run method

The two runs step the trim pins one code each way in the first hold (python/skaref/inservice.py,
STEP_CODES). With the 0.4 % trim step that puts X about 4.7 mV from vref, against 5.9 mV with the
two codes of 0.25 % used before. PR's even-order term reads k d^2 into c/s, so at k = 7.3 /V the
printed fixed point falls by about 7.3 (5.9^2 - 4.7^2) uV = 0.09 mV, and every in-service vref
with it. The CI runs of commits 459394b (two codes of 0.25 %) and e39fb5c (one code of 0.4 %),
whose circuits differ only in the output string, read at tt, 27 C, 2.8 V (system bench):

| run | fixed point | in-service vref at code 16 |
|---|---|---|
| 459394b | +0.3308 mV | 1.170066 V |
| e39fb5c | +0.2426 mV | 1.169986 V |

The fixed bench's twelve ends moved from +0.29 to +0.40 mV to +0.20 to +0.33 mV. Two codes of
0.4 % (9.4 mV) would have read the fixed point about 0.5 mV higher than one.

The trim reach bench runs the production flow on two parts, each with an EA offset source: a
reading, and the in-service pair at the code found, six runs in all at tt. In the clean-clone CI
run of e39fb5c it took 8.1 CPU minutes, 1.6 % of the run's ngspice time.

## Time by bench

The clean-clone CI run of commit e39fb5c (2026-12-24, 8 cores, empty HOME) ran `make test` under
scripts/ngspice_times.py, which reads every ngspice process from /proc once a second. The table
below was written from that run's build/ngspice_times.csv by
`python3 scripts/ngspice_times.py --csv build/ngspice_times.csv --table`. A corner adds up its
temperature and supply ends and its mismatch samples; its wall time is the longest of theirs,
which for hold also spans the run of signoff/skaref_sh.toml. The planted faults' reruns are
listed on their own. Runs shorter than a second (loop, guard, core) read as zero or are missed.

| bench | corner | runs | CPU min | wall min |
|---|---|---|---|---|
| bias | tt | 1 | 0.5 | 0.5 |
| bias | slow | 1 | 0.6 | 0.6 |
| bias | fast | 1 | 0.6 | 0.6 |
| core | tt | 1 | 0.0 | 0.0 |
| core | slow | 1 | 0.0 | 0.0 |
| core | fast | 1 | 0.0 | 0.0 |
| faults/core | tt | 1 | 0.0 | 0.0 |
| faults/core | slow | 1 | 0.0 | 0.0 |
| faults/core | fast | 1 | 0.0 | 0.0 |
| faults/order | tt | 1 | 1.2 | 1.2 |
| faults/order | slow | 1 | 1.0 | 1.0 |
| faults/order | fast | 1 | 0.7 | 0.7 |
| fixed | tt | 8 | 14.6 | 2.5 |
| fixed | slow | 8 | 14.0 | 3.9 |
| fixed | fast | 8 | 13.6 | 3.2 |
| guard | tt | 1 | 0.0 | 0.0 |
| guard | slow | 1 | 0.0 | 0.0 |
| guard | fast | 1 | 0.0 | 0.0 |
| hold | tt | 2 | 4.1 | 30.2 |
| hold | slow | 2 | 3.7 | 30.0 |
| hold | fast | 2 | 4.1 | 29.5 |
| line | tt | 8 | 13.1 | 11.7 |
| line | slow | 8 | 15.0 | 15.2 |
| line | fast | 8 | 13.0 | 11.4 |
| loop | tt | 1 | 0.0 | 0.0 |
| loop | slow | 1 | 0.0 | 0.0 |
| loop | fast | 1 | 0.0 | 0.0 |
| model | tt | 8 | 12.2 | 12.3 |
| model | slow | 8 | 12.7 | 8.4 |
| model | fast | 8 | 11.7 | 5.7 |
| modes | tt | 4 | 25.0 | 22.6 |
| modes | slow | 4 | 23.2 | 24.6 |
| modes | fast | 4 | 21.8 | 21.1 |
| order | tt | 1 | 1.0 | 1.1 |
| order | slow | 1 | 0.9 | 0.9 |
| order | fast | 1 | 0.9 | 1.0 |
| settle | tt | 31 | 19.8 | 2.8 |
| settle | slow | 1 | 2.8 | 2.9 |
| settle | fast | 1 | 2.9 | 3.0 |
| system | tt | 4 | 20.9 | 15.5 |
| system | slow | 4 | 22.1 | 19.9 |
| system | fast | 4 | 22.2 | 18.5 |
| tc | tt | 17 | 27.7 | 17.5 |
| tc | slow | 17 | 26.7 | 10.8 |
| tc | fast | 17 | 26.6 | 23.7 |
| trim | tt | 90 | 110.0 | 14.1 |
| trim_law | slow | 3 | 2.3 | 3.7 |
| trim_law | fast | 3 | 2.3 | 3.3 |
| trim_reach | tt | 6 | 8.1 | 9.0 |

Of the 503.8 CPU minutes of ngspice, trim took 22 %, tc 16 %, modes 14 %, system 13 %, fixed and
line 8 % each, model 7 %, settle 5 % and trim_reach 1.6 %. The machine of this run was about three
times slower than that of the earlier records: trim took 110.0 CPU minutes against 36.4 in the CI
run of 459394b, with the same 90 runs, and one 200-clock in-service run of the trim bench (tt,
sample 1) took 81 CPU s alone on the idle machine, against about 30 s a run in that record.
The system bench's gate run (113 clocks) and the modes bench's (107 clocks, at reltol 1e-5 with
the default solver) take most of those two benches' time.

## CI

| clean-clone run | result | wall time | CPU time |
|---|---|---|---|
| commit 84fc4ee (before the shorter cycles), measured before this work | passed | 4,272 s (71 min) | 472 min |
| commit 522e739 (shorter cycles, composed current, slots, 5 us step) | failed on the flow bench's testbench (design notes) | 1,836 s for `make test` up to the failure | 235 min for `make test` |
| commit 3537551 (KLU, settle samples, model pair) | passed | 1,537 s (25.6 min) | 163.0 min |
| commit 459394b (modes back on its earlier options) | passed | 1,543 s (25.7 min) | 161.9 min |
| commit e39fb5c (trim step 0.4 %, trim reach bench), on a machine about three times slower | passed | 5,027 s (83.8 min) | 525.1 min |

Wall and CPU time are those of `/usr/bin/time` around `bash .ci/run`, user plus system time of
all its children, pip's installs included. In the last run `make test` took 4,989 s and
524.5 CPU minutes, ngspice 503.8 of them, and both configurations ended as before:
signoff/skaref.toml SIGNOFF OPEN with only core_settle_mismatch failing (listed), and
signoff/skaref_sh.toml SIGNOFF PASS, with the four planted faults caught.

The 525 CPU minutes of that run are far above the 150 CPU minutes that CI is held to as this
project records it. They come from the machine, whose runs took about three times the CPU time of
the earlier records (Time by bench), while the trim reach bench added 8.1 CPU minutes. A 2-core
machine of that speed would need about 263 minutes of wall time, beyond the 120 minutes that CI
has. On a machine as fast as that of the run of 459394b we estimate about 165 CPU minutes
(161.9, plus the trim reach bench's 8.1 divided by three), also above the 150. Neither case was
run here.

The history before these changes: the clean-clone run of commit f2a59dc took 3,922 s up to the
end of `signoff run signoff/skaref.toml`; that of commit 0675227 stopped after 4,386 s when the
gate run at tt reached the one-hour hang guard, with about twice as many runs as cores; with
SKAREF_JOBS=1 and the gate run at reltol 1e-4 the run of commit 2e3559a took 3,326 s and failed
only on the gate run's phase check at fast; with trtol 1 the run of commit 8f86971 passed in
3,515 s, its gate runs taking 35, 36 and 36 min.
