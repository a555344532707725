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

Not run yet, and listed in signoff/pending: the crossings of the loop and settle benches, which
wait for the core's mismatch work, and the passives against the transistors (res and cap high
with ff, low with ss), which the sign-off command's corners cannot express and need headers of
our own.
