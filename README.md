# skaref

skaref is a duty-cycled 1.170 V bandgap reference hard macro on SKY130 for the regulator and ADC
of an implanted pacemaker. A Banba core runs for 100 us in every 10 ms. In the last 20 us of each
on-phase it is sampled onto a 10 pF hold capacitor through a switch with a half-size dummy and a
gate-switched MOS pseudo-resistor, the sample-and-hold switched-RC filter. In hold a guard buffer
drives the switch's held side and well to vref, so that the pseudo-resistor sees only the
buffer's offset. A 5-bit trim taps the core's output string. The macro runs from a
lithium-iodine cell (vbat, 2.2 to 3.2 V) over 0 to 70 C, and its sequencer runs from 1.8 V.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vbat | supply | | cell, 2.2 to 3.2 V |
| vdd18 | supply | | 1.62 to 1.98 V, sequencer and level-shifter inputs |
| vss | ground | | |
| clk | input | vdd18 | 50 kHz |
| en | input | vdd18 | high runs the macro; low with vdd18 present turns off everything on vbat and resets the sequencer; must be low while vdd18 ramps |
| trim4 to trim0 | input | vdd18 | static trim code, 16 is nominal |
| vref | output | vbat | 1.170 V into a 1 pF MOS gate, no DC load |
| ready | output | vdd18 | high from the end of the first cycle |

## Key parameters

skaref_sh (level shifters, switch, hold stage, guard) is drawn, and the whole-macro benches
simulate its extraction (capacitance only); the core, EA, bias and the sequencer's gates are
schematics with junction areas. Every vref figure is the in-service value, the fixed point
X_w + c/s that vref reaches over about a second, measured by the two-run method on the whole
macro. The figures below come from the clean-clone CI run of 2026-12-24 on commit e39fb5c ("CI
run": build/signoff/skaref/spec/table.md and the benches' printed figures), unless a row names
another run. Corners: tt is 2.8 V, 27 C; slow is ss, 2.2 V, 0 C; fast is ff, 3.2 V, 70 C.

| parameter | specification | tt | slow | fast | bench, view |
|---|---|---|---|---|---|
| average current of vbat and vdd18, nA | at most 260 at tt (stretch 130) | 100.2 | 84.0 | 127.0 | system, extracted, composed from a 100-clock gate run (CI run) |
| enable to vref within 1 %, ms | at most 1 | 0.170 | 0.242 | 0.135 | system, extracted (CI run) |
| ripple over one cycle, mV | at most 1 | 0.52 | 0.46 | 0.67 | system, extracted (CI run) |
| vref in service at code 16, V | 1.1583 to 1.1817 at tt | 1.1700 | 1.1693 | 1.1694 | system, extracted (CI run) |
| line regulation in service, mV/V | at most 2 | 0.59 | 0.57 | 0.67 | line, extracted (CI run) |
| temperature coefficient after trim, in service, ppm/C | at most 60 | 12.6 | 11.7 | 13.4 | tc, extracted (CI run) |
| trimmed vref in service over 30 samples, V | 1.166 to 1.174 at tt | 1.1669 to 1.1730 | | | trim, extracted (CI run) |
| trimmed vref in service of parts read 4.7 % low and high, V | own rows 1.166 to 1.174 at tt | 1.1688, 1.1714 | | | trim_reach, extracted (CI run) |
| trim step, and the readings at code 16 that the codes accept, V | | 0.4 %, 1.1017 to 1.2527 | | | design |
| first-cycle reading less the in-service vref at 0 and 70 C, 2.2 and 3.2 V, mV | | -0.12 to +0.22 | -0.26 to +0.13 | -0.02 to +0.25 | fixed, extracted (CI run) |
| untrimmed spread over 30 samples | sigma at most 0.9 % (budget) | 1.69 % sigma, codes 9 to 25 (unmet) | | | trim, extracted (CI run) |
| fixed point at 0 and 70 C, 2.2 and 3.2 V, mV | own row -0.5 to +0.5 | +0.20 to +0.30 | +0.20 to +0.29 | +0.20 to +0.33 | fixed, extracted (CI run) |
| share of the distance tracked in one window, % | | 1.8 to 4.0 | 1.6 to 3.4 | 1.9 to 4.7 | fixed, extracted (CI run) |
| trim law at codes 0 and 31, % | own row 0.1 | | 0.0016 | 0.0038 | trim_law, extracted (CI run) |
| largest vref step at a window edge, mV | own row 0.3 | 0.17 | 0.13 | 0.21 | hold, extracted (CI run) |
| droop over a hold, mV | at most 1 | 0.024 | 0.022 | 0.029 | hold, extracted (CI run of signoff/skaref_sh.toml) |
| PR gate off to S1 open, S1 open to core off, us | own rows 0.5 each | 1.64, 1.68 | 3.48, 3.55 | 1.13, 1.16 | order, extracted (CI run) |
| guard systematic offset, worst of 2.2 to 3.2 V, mV | own row 0.5 | 0.11 | 0.21 | 0.18 | guard, schematic (CI run) |
| vdd18 lost in an on-phase: core off, us, and vref moved, mV | own rows 50 and 1 | 25.6, 0.74 | 32.1, 0.015 | 27.0, 0.43 | modes, extracted (CI run) |
| restart after a vdd18 loss and after en dropped in a window, mV | own rows 1 each | 0.47, 0.48 | 0.64, 0.65 | 0.53, 0.53 | modes, extracted (CI run) |
| EA phase margin, deg | at least 50 | 82.7 | 69.7 | 79.4 | loop, schematic (CI run) |
| core DC output's temperature coefficient at code 16, ppm/C | own row 20 | 12.1 | 11.4 | 12.8 | core, schematic (CI run) |
| model less transistors, trimmed vref in service at 2.2, 2.8 and 3.2 V, mV | at most 1 | 0.069 | 0.058 | 0.017 | model, model against extracted skaref_sh (CI run) |
| fixed point c/s at code 16 taken by the model, mV | | 0.24 | 0.22 | 0.33 | model, extracted (CI run) |
| noise of held vref from 0.1 to 10 Hz, uV rms (estimate) | stretch 10 | 95.8 | 88.0 | 90.2 | model, from .noise and kT/C (CI run) |
| trim yield of 200 mismatch draws, % | stretch 99 | 100 | | | model, kit matching constants (CI run) |
| sequencer: routing and DRC violations, setup and hold slack, ns | 0, at least 0, at least 0 | 0, 9997.06, 0.300 | | | flow, stock OpenROAD flow at ss and ff, -40 and 100 C, 5 % derate (CI run) |

A clock that stops in an on-phase keeps the core on, and the macro then draws 4.9 uA at tt;
a clock stopped in hold leaves 32 nA (modes, CI run). With vdd18 lost the core turns off within 26 to 32 us (modes, extracted),
while the bias and the guard keep vref held and draw about 29 nA until en is seen low with vdd18
present.

## Block diagram

```
          vdd18                                  vbat
clk ──►┌────────────┐ on conn smp byp ┌──────────────────────────────────────────────┐
en  ──►│ skaref_seq ├────────────────►│ skaref_sh                                    │
       └─────┬──────┘  trim[4:0] ───► │  level shifters ─► S1 + dummy ─► X           │
   ready ◄───┘                        │  X ─ PR ─┬─ vref ──────────────────────────► │─► vref
                                      │  X ─ bypass ─┘      C_hold 10 pF            │
┌─────────────┐ kick, start           │  guard (vref in) ─ rel ─ X, PR replica       │
│ skaref_bias ├──────────┐  nbias ───►│                                              │
└─────────────┘          ▼            └───────────▲──────────────────────────────────┘
                ┌───────────────┐ vcore           │
                │ skaref_core + ├─────────────────┘
                │ skaref_ea     │  (3 pF, 32-tap string, tap mux)
                └───────────────┘
```

## Use

```
make          # the system bench at tt: vref, current, start-up, ripple and droop
make test     # what CI runs: Python tests, the logic bench, and signoff run on both configurations
```

`make flow` takes the sequencer through the stock OpenROAD flow for sky130hd into build/flow.
`make BENCH=hold bench` runs one bench at tt (`CORNER=slow` for another corner), and `make layout`
draws skaref_sh under build/layout (`make layout_png` renders doc/skaref_sh_layout.png). The
project needs `signoff`, the installed sign-off command, as well as ngspice, Yosys, Icarus
Verilog, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/skaref.toml` judges every row of the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints.

The clean-clone CI run of commit e39fb5c (`.ci/run` with an empty HOME, 8 cores) took 5,027 s
(83.8 minutes) and 525 CPU minutes, on a machine about three times slower than that of the run of
commit 459394b (1,543 s and 161.9 CPU minutes). Both are above the 150 CPU minutes that CI is held
to, and a 2-core machine of the slower kind would not finish within 120 minutes
(doc/bench_times.md). `.ci/run` prints every bench's CPU and wall time at each corner, and
doc/bench_times.md keeps them with each bench's share (trim 22 %, tc 16 %, modes 14 %, system
13 %).

## Design

| cell | contents |
|---|---|
| skaref_core | Banba core: PMOS mirror of 16/16 units, Q1 and 8 x Q2 (pnp_05v5), R0, R1a, R1b, a 32-tap output string with a 5-level PMOS tap mux whose wells sit on vcore, and 3 pF on vcore |
| skaref_ea | two-stage Miller EA, PMOS input pair at VBE, tail from the core mirror with a floor from the bias |
| skaref_bias | resistor-less self-biased reference of about 10 nA with its start-up, and the core's kick, which holds until the string top shows PNP current |
| skaref_ls | zero-static-current level shifters; skaref_ls_en falls low without vdd18 and gates the phase shifters, while the trim shifters are never forced |
| skaref_switch | S1 (PMOS in the X well, NMOS half with its p-well on vcore), the half-size dummy, and rel |
| skaref_hold | pseudo-resistor (one 6/2 PMOS, about 40 MOhm), its replica on the guard output, half-size anti-phase dummies on X and on vref, the bypass, the guard-output preset, 2 pF on vg, 3 pF on vpr and C_hold (10 pF MIM) |
| skaref_guard | cascoded OTA with an NMOS pair, about 17 nA with the replica's feed |
| skaref_sh | drawn block (doc/layout.md): the shifters, the window-end delays (S1 about 1 us after PR's gate, the core about 1 us after S1), the bias enable latch, switch, hold stage and guard |
| skaref | top level with rtl/skaref_seq.sv synthesised to sky130_fd_sc_hd |

The pseudo-resistor was lowered from about 300 to about 40 MOhm, so that one window moves vref by
1.6 to 4.9 % of its distance to X instead of 0.4 to 0.5 %. That divides every per-cycle charge
error by five to ten, and vref settles in service within a second. The cost is noise: the
filter's corner moves from about 0.08 Hz to 0.25 to 0.8 Hz, so more kT/C and core noise falls into
0.1 to 10 Hz; that figure is a stretch row, to be estimated by the model from .noise.

The datasheet is doc/datasheet.md, and the behavioural model and its block runs are described in
doc/model.md. The block plan, the review of it and the design failures met on the way are in
doc/design_review.rst and doc/design_notes.md. The crossing runs are in doc/crossings.md, and the
bench times and tolerances in doc/bench_times.md.

## Open items

Everything not met or not built is in `signoff/pending`. In short:

- The untrimmed spread is 1.69 % sigma against the 0.9 % budget, and one mismatch sample's core
  relaxes instead of settling, so the settling row over 30 samples fails. Four recorded
  redesigns of the core, EA and bias reached 0.64 to 0.76 % but broke the first cycle at ss, 0 C
  (doc/spread.md). The trim's 0.4 % step covers the spread: its codes accept readings 3.6 sigma
  below and 4.0 sigma above the mean of the trim bench's 30 samples, so a normal fit puts about
  0.02 % of parts beyond it, and those are rejected.
- At ss, 70 C, 2.2 V, a crossing outside the corners, the core settles to 0.57 mV at the window
  start (0.97 mV with a 3-sigma EA offset), against 0.5 mV. With 30 mismatch samples there, which
  no row runs, 14 cores are more than 0.5 mV off and 3 are 0.2 to 1.0 V off (doc/crossings.md).
- The noise estimate from 0.1 to 10 Hz is 88 to 96 uV rms against the 10 uV stretch row. The
  flicker noise of the core's PNPs below the filter's corner dominates, and kT/C of vref alone is
  16 to 19 uV (doc/model.md).

The whole-macro benches take the sequencer's RTL through d_cosim, one ngspice process a run,
except for the system bench's current and the vdd18 loss of the modes bench, which need its gates
in transistors at about 4 CPU seconds a clock. The in-service runs use a 200-clock cycle of the
same RTL, with the hold's drift carried over to the product's 10 ms, and the system bench composes
the average current from a 100-clock gate run. Both were compared against the product's cycle
before they were adopted (doc/bench_times.md).
