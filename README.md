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
| en | input | vdd18 | high runs the macro; low turns off everything on vbat and resets the sequencer; must be low while vdd18 ramps |
| trim4 to trim0 | input | vdd18 | static trim code, 16 is nominal |
| vref | output | vbat | 1.170 V into a 1 pF MOS gate, no DC load |
| ready | output | vdd18 | high from the end of the first cycle |

## Key parameters

Every figure is from the schematic (no layout is drawn yet), with junction areas and estimated
wire loads, from `signoff sim signoff/skaref.toml BENCH` runs of 2026-12-22 unless the row says
otherwise. Every vref figure is the in-service value, the fixed point X_w + c/s that vref reaches
over about a second, measured by the two-run method on the whole macro. Corners: tt is 2.8 V,
27 C; slow is ss, 2.2 V, 0 C; fast is ff, 3.2 V, 70 C.

| parameter | specification | tt | slow | fast | bench |
|---|---|---|---|---|---|
| average current of vbat and vdd18, nA | at most 260 at tt (stretch 130) | see CI | 81.0 | see CI | system |
| untrimmed vref in service, V | 1.1583 to 1.1817 at tt | 1.1699 | 1.1694 | 1.1692 | fixed |
| trimmed vref in service at the corner, V | 1.170 +- 0.004 | 1.1700 | | | trim, no mismatch |
| untrimmed spread over 30 samples | sigma at most 0.9 % (budget) | 2.0 % sigma, 2 of 30 out of the trim's reach (unmet) | | | first landing's trim run |
| fixed point from the window average, mV | own row -0.5 to +0.5 | +0.24 | +0.28 | +0.26 | fixed |
| fixed point at 0 and 70 C, 2.2 and 3.2 V, mV | own row -0.5 to +0.5 | +0.26 to +0.33 | +0.26 to +0.38 | +0.25 to +0.31 | fixed |
| share of the distance tracked in one window, % | | 2.70 | 2.62 | 2.42 | fixed |
| line regulation in service, mV/V | at most 2 | 0.34 | 0.53 | 0.57 | line |
| enable to vref within 1 %, ms | at most 1 | see CI | 0.224 | see CI | system |
| ripple over one cycle, mV | at most 1 | see CI | 0.42 | see CI | system |
| largest vref step at a window edge, mV | own row 0.3 | 0.20 | 0.14 | 0.24 | hold |
| PR gate off to S1 open, S1 open to core off, us | own rows 0.5 each | 1.5, 1.6 | 3.2, 3.4 | 1.0, 1.1 | order |
| guard systematic offset, worst of 2.2 to 3.2 V, mV | own row 0.5 | 0.11 | 0.21 | 0.11 | guard |
| temperature coefficient after trim, in service, ppm/C | at most 60 | 11.5 | | | tc |
| EA phase margin, deg | at least 50 | 82.7 | 69.7 | 79.4 | loop (first landing, same core) |
| core settling at the window start, mV | at most 0.5 | 0.021 | 0.016 | 0.004 | settle (first landing, same core) |

The ripple, start-up and current at slow come from a system run with the sequencer's gates for
all three of its runs; "see CI" marks figures that only the CI run gives
(build/signoff/skaref/spec/table.md). A larger core, EA and bias that brought the untrimmed spread
to 0.76 % was tried and set aside, because it broke the whole macro at ss, 0 C with vbat 2.8 and
3.2 V (doc/spread.md, with the table of contributors to the spread). A clock that stops in an
on-phase keeps the core on, and the macro then draws 4.9 uA at tt; a clock stopped in hold
leaves 30 nA (modes). With vdd18 lost the core is off within 14 us at tt (35 us at slow) and the
macro draws 0.2 nA.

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
make test     # what CI runs: Python tests, the logic bench, and signoff run, whole
```

`make BENCH=hold bench` runs one bench at tt (`CORNER=slow` for another corner). The project
needs `signoff`, the installed sign-off command, as well as ngspice, Yosys, Icarus Verilog and the
SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/skaref.toml` judges every row of the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints.

## Design

| cell | contents |
|---|---|
| skaref_core | Banba core: PMOS mirror of 16/16 units, Q1 and 8 x Q2 (pnp_05v5), R0, R1a, R1b, a 32-tap output string with a 5-level PMOS tap mux whose wells sit on vcore, and 3 pF on vcore |
| skaref_ea | two-stage Miller EA, PMOS input pair at VBE, tail from the core mirror with a floor from the bias |
| skaref_bias | resistor-less self-biased reference of about 10 nA with its start-up, and the core's kick, which holds until the string top shows PNP current |
| skaref_ls | zero-static-current level shifters; skaref_ls_en falls low without vdd18 and gates the others |
| skaref_switch | S1 (PMOS in the X well, NMOS half with its p-well on vcore), the half-size dummy, and rel |
| skaref_hold | pseudo-resistor (one 4/2 PMOS, about 60 MOhm), its replica on the guard output, half-size anti-phase dummies on X and on vref, the bypass, the guard-output preset, 2 pF on vg, 3 pF on vpr and C_hold (10 pF MIM) |
| skaref_guard | cascoded OTA with an NMOS pair, about 17 nA with the replica's feed |
| skaref_sh | parent of the shifters, the window-end delays (S1 about 1 us after PR's gate, the core about 1 us after S1), switch, hold stage and guard |
| skaref | top level with rtl/skaref_seq.sv synthesised to sky130_fd_sc_hd |

The pseudo-resistor was lowered from about 300 to about 60 MOhm, so that one window moves vref by
1.5 to 4.8 % of its distance to X instead of 0.4 to 0.5 %. That divides every per-cycle charge
error by about five, and vref settles in service within a second. The cost is noise: the filter's
corner moves from about 0.08 Hz to about 0.4 Hz, so more kT/C and core noise falls into 0.1 to
10 Hz; that figure is a stretch row, to be estimated by the model from .noise.

The block plan, the review of it and the design failures met on the way are in
doc/design_review.rst and doc/design_notes.md. The crossing runs are in doc/crossings.md, and the
bench times and tolerances in doc/bench_times.md.

## Open items

Everything not met or not built is in `signoff/pending`. In short:

- The untrimmed spread is 2.0 % sigma against the 0.9 % budget, and one mismatch sample's core
  relaxes instead of settling, so the trimmed-vref rows and the settling row over 30 samples fail.
- With vdd18 lost inside an on-phase, vref moves by 3.3 to 5.5 mV before vdd18 returns, against
  1 mV, and the modes bench's restart check reads its reference before vref has settled at slow.
- skaref_sh is not drawn yet, so ripple and droop are judged on the schematic.
- The crossings of the loop and settle benches on the present core, and the passives against the
  transistors, are not run.
- The model, the sequencer's OpenROAD flow, and the layout, model and logic faults are not built.

The whole-macro benches other than the system bench's cycle and the vdd18 loss of the modes
bench take the sequencer's RTL through d_cosim, one ngspice process a run, because a 10.6 ms run
with its gates in transistors costs about 35 CPU minutes.
