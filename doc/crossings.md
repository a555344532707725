# Crossings

Before the corners count as closed, the shortest bench of each block was run once at the
crossings of the specification's ranges that no locked corner holds. Each run was
`signoff sim signoff/skaref.toml BENCH --corner C --at X` on the schematic, on 2026-12-22, with
vdd18 at the corner's own value (1.62 V for ss, 1.98 V for ff). Every case below is also kept
as a row of our own at the three corners.

| bench, figure | ss, 0 C, 3.2 V | ff, 70 C, 2.2 V | ss, 70 C, 2.2 V | ff, 0 C, 3.2 V |
|---|---|---|---|---|
| order, PR gate off to S1 open (us) | 1.38 | 2.02 | 3.52 | 0.84 |
| order, S1 open to core off (us) | 1.46 | 2.18 | 3.77 | 0.89 |
| hold, largest vref excursion at a window edge (mV) | 0.191 | 0.171 | 0.132 | 0.263 |
| guard, largest systematic offset (mV) | 0.213 | 0.178 | 0.060 | 0.117 |
| guard, offset change over 2.2 to 3.2 V (mV) | 0.159 | 0.106 | 0.106 | 0.115 |
| guard, phase margin (deg) | 108.3 | 107.9 | 109.1 | 106.8 |
| bias, start-up (us) | 22.3 | 14.5 | 11.2 | 32.3 |

Every case met its row. The level shifter flips at ss, 0 C with vbat 3.2 V and vdd18 1.62 V,
since every whole-macro run at that crossing depends on it (fixed at slow, 3.2 V).

The order, hold and guard cases above ran on the schematic of skaref_sh before it was drawn.

## Core, loop and bias on the committed core

The loop, settle and bias benches ran at the same crossings on 2026-12-23, with the first
landing's core, EA and bias and with skaref_sh as its extraction in the settle bench
(`--samples 0`, so without mismatch).

| bench, figure | ss, 0 C, 3.2 V | ff, 70 C, 2.2 V | ss, 70 C, 2.2 V | ff, 0 C, 3.2 V |
|---|---|---|---|---|
| loop, EA phase margin (deg) | 67.2 | 80.0 | 89.9 | 76.4 |
| settle, distance from DC at the window start (mV) | 0.043 | 0.008 | **0.513** | 0.001 |
| settle, worst with a 3-sigma EA offset (mV) | 0.286 | 0.203 | **0.894** | 0.127 |
| settle, lowest DC vcore with the offset (V) | 1.1311 | 1.1292 | 1.1307 | 1.1297 |
| bias, start-up (us) | 22.3 | 14.5 | 11.2 | 32.3 |

At ss, 70 C and 2.2 V the core is still 0.51 mV from its DC value 80 us after on, and 0.89 mV
with the EA offset, against the 0.5 mV of the settle rows. The bias there gives 6.6 nA, two
thirds of its typical current, and the core settles more slowly. The case is listed in
signoff/pending; the core is not changed for it yet. With the output string of the 0.4 % trim
step the same case read 0.569 mV, and 0.972 mV with the EA offset (settle at slow with
`--at temp=70`, run of 2026-12-24 on commit e39fb5c); the other crossings were not run again.
That run also took the 30 mismatch samples, which no row runs at a crossing: 14 cores were more
than 0.5 mV from DC at the window start and 3 were 0.2 to 1.0 V away. The same run on the former
string gave 13 and 3, so the start-up under mismatch fails there on both.

## Passives against the transistors

The locked corners pair ff with resistors and capacitors low and ss with them high. The other
pairing was run once from the corners' own decks, with the header's rescap files swapped
(res_high__cap_high at ff, res_low__cap_low at ss), on 2026-12-23, schematic except for the
extracted skaref_sh in the order and hold benches.

| bench, figure | ff, res and cap high | ss, res and cap low |
|---|---|---|
| loop, EA phase margin (deg) | 79.4 | 69.5 |
| settle, distance from DC at the window start (mV) | 0.011 | 0.025 |
| settle, worst with a 3-sigma EA offset (mV) | 0.199 | 0.371 |
| bias, start-up (us) | 17.7 | 74.2 |
| order, PR gate off to S1 open, S1 open to core off (us) | 1.12, 1.16 | 3.46, 3.53 |
| hold, largest vref step at a window edge (mV) | 0.198 | 0.128 |
| hold, droop (mV) | 0.030 | 0.022 |
| guard, offset and its change over 2.2 to 3.2 V (mV) | 0.180, 0.109 | 0.204, 0.150 |
| guard, phase margin (deg) | 107.9 | 108.5 |

Every case met its row.
