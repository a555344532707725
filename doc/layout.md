# skaref_sh layout

skaref_sh is drawn in Magic by layout/skaref_sh.tcl, with no router. The script reads the cell
netlists of skaref_sh and its children, so every device of the schematic is drawn exactly once, and
it stops if a row plan leaves one out. Each MOS is one kit generator cell (g5v0d10v5, one finger)
with its own guard ring, and each MIM capacitor is an array of square cap_mim_m3_1 units of at most
20 um with one metal3 bottom plate and one metal4 top plate. Devices sit in five rows. Above every
row is a channel of metal3 tracks, one for each net, reached by metal2 stubs. A net that reaches
more than one channel continues on a metal4 spine at the right edge.

The block is 371.9 x 303.4 um (0.113 mm2). `make layout` writes build/layout/skaref_sh.mag, the
generator cells beside it and build/layout/skaref_sh.gds, and `make layout_png` renders
doc/skaref_sh_layout.png from the GDS.

![skaref_sh layout](skaref_sh_layout.png)

## Floorplan

| row (bottom first) | contents |
|---|---|
| 1 | guard devices gated by vref (XMF1C, XMFB, both cascodes, input pair XMN2 and XMN1 side by side), C_hold (4 x 4 units of 17.7 um), the bypass with its NMOS half and the preset NMOS in one deep n-well, the PR row, the PR gate switches, the preset PMOS |
| 2 | XCPR and XCVG (2 x 2 units each), S1 beside its dummy, rel, S1's NMOS half in its own deep n-well, the replica bias, the rest of the guard |
| 3 | window-end delays with their MIM capacitors, the bias enable latch (XMEDP, XMEDN, XMBEP, XMBEQ, XMBES, XMBER) |
| 4 | level shifters of en, on, conn, smp and byp |
| 5 | trim level shifters, whose en_h pins are on vbat |

The PR row reads: end dummy, three replica units, the vref-side dummy, PR, the X-side dummy, three
replica units, end dummy. PR is drawn with its vref side towards the vref-side dummy. The end
dummies are 2/2 PMOS with every terminal on vg, which LVS drops as shorted devices. Neighbouring
PMOS on one body share their nwell, so PR and its two dummies stand in one X well between two vg
wells of replica units, and S1, its dummy and rel stand in another X well.

We placed everything that touches vref in row 1, so vref lives in one channel and needs no spine.
Its track is the one above that channel's vss track, under a vss shield track, and runs from the
guard's input devices over C_hold to PR. nbias, vpr, vg and x also run between vss shields, and
their spines keep three pitches from their neighbours. prg and prd are left without shields and
kept short by placing the PR gate switches beside the PR row.

NMOS whose body is X or vcore sit in isolated p-wells. Each deep n-well has an nwell ring on vbat,
tapped along its top side. Devices are top-aligned in their row, so that stubs stay short.

## Checks

The figures below come from the layout that the script draws, by these commands:

    make layout
    signoff run signoff/skaref_sh.toml -j 2 --out OUT

| check | result |
|---|---|
| DRC, Magic full rules | no violation |
| DRC, KLayout sky130A_mr.drc (FEOL, BEOL, off-grid) | no violation |
| LVS, Magic extraction and netgen | 194 devices and 91 nets as netgen counts them, with 30 ports, match uniquely |
| extraction | capacitance only, 3950 fF of wiring |
| planted layout fault | caught by LVS |

Antenna and density rules were not run. Mismatch was not simulated.

The hold bench was run on the extracted block (the signoff run above) and on the schematic, which
no longer carries estimated wire loads (the same configuration with its layout key left empty,
`--only spec`).

| figure | tt extracted | tt schematic | slow extracted | slow schematic | fast extracted | fast schematic |
|---|---|---|---|---|---|---|
| track_pct | 3.09 | 3.59 | 2.69 | 3.14 | 2.57 | 2.97 |
| droop_mv | 0.023 | 0.009 | 0.023 | 0.008 | 0.030 | 0.016 |
| kick_mv | 30.2 | 106.6 | 33.4 | 125.6 | 26.9 | 84.7 |
| edge_mv | 0.159 | 0.194 | 0.129 | 0.132 | 0.198 | 0.235 |

The locked droop row (1 mV on the drawn block) passes at every corner, with 0.030 mV at fast as
the worst case.

The kick on X is lower on the extracted block because the drawn X carries 0.16 pF of wiring and
the schematic none. One window moves vref 14% less. The 0.54 pF of wiring on vref (most of
it the top plate of C_hold over the bottom plate between units) accounts for about 5% of that, and
the rest was not traced.

## Planted fault

The configuration carries one layout fault, which signoff plants in a copy of the project, builds
with `make layout` and expects LVS to catch. Its patch straps the gate of the vref-side dummy
(XMPDR) to prg instead of prd, a slip that would keep prd out of the vref channel but turn the
dummy in phase with PR, so that its gate charge adds to PR's at vref. netgen reports prg and prd
wired differently in the layout and the schematic.

    signoff run signoff/skaref_sh.toml --only faults -j 2 --out OUT

## Layout effects found

- nbias picked up 85 fF from the level shifters' outputs (conn_l, on_hs, en_h, byp_l, smp_h) on
  parallel tracks and its spine. Each phase edge then kicked the bias of the guard's tail and of
  the replica, and the extracted hold bench gave edge_mv of up to 2.0 mV at tt against 0.26 mV on
  the schematic. A tt run of the hold deck on the extracted netlist with every wiring capacitor
  of the hold, guard, X, vg and vref nets removed still gave 2.0 mV. With nbias between vss
  shields the extracted hold bench gave 0.27 mV, and 0.20 mV in the final floorplan.
- prg and prd, which switch in anti-phase, ran on neighbouring tracks and spines with 30 fF between
  them, and prg had 32 fF to vpr. vg sagged by 27 mV instead of 5 mV at each smp edge. Shields
  only moved that load to vss (about 55 fF each). With both nets in one channel and the gate
  switches beside PR, prg carries 18 fF and prd 26 fF of wiring.
- The vref-side dummy (XMPDR) is extracted with as=4.06 and ps=30.32 against 0.87 and 6.58 in the
  schematic, which reads as 3.2 um2 of extra p+ from vref to the X well. Nothing extra is drawn.
  The extraction finds 4.06 um2 of p+ on vref in all, which is PR's 1.74, the dummy's two sides
  of 0.87 and the bypass PMOS's 0.58. Magic merges the two sides of a MOS whose source and drain
  are on one net into one terminal with the area of one side, and leaves the second terminal
  without an area. ext2spice then gives that terminal the whole net's p+, for the first such
  device on the net only. In the same way the x-side dummy (XMPDX) gets all the p+ on x
  (13.1 um2), S1's dummy gets none, and one end dummy gets all of vg's. No drawing of XMPDR
  avoids this, because a dummy with both sides on vref is always such a device, and splitting it
  into fingers or instances would only hand the total to another part.
- The whole-macro fixed bench (`signoff sim`, tt, 70 C, 2.2 V, with skaref_sh simulated as its
  extraction) gave a fixed point of 0.466 mV. A copy of that extraction in which every such
  device has its first terminal's as and ps on its second gave 0.459 mV, and the schematic of
  skaref_sh gave 0.333 mV. No other corner was run. The undrawn junction moves the fixed point by
  7 uV at that corner. The rest of the difference was not traced. The extracted block tracks less
  (track_pct 1.84 against 2.07) and has a larger pedestal (8.58 against 6.88 uV).

## Open items

- The replica units are not interdigitated with PR, because they sit in vg wells on either side
  of the X well. The bypass and the preset PMOS have X wells of their own.
- The guard's input pair is one device each in the schematic, so it is drawn side by side and not
  as ABBA.
- Every stub of another net between the guard's input devices and PR crosses the vref track on its
  way up. Among them are the vref-side dummy's gate (prd), the bypass gates (byp_l and byp_h,
  which switch in the first cycle only), and pins on x, vg, vpr and the guard's inner nodes. The
  extracted coupling to vref is 0.95 fF from prd, 0.70 fF from prg, 1.16 fF from byp_h and
  0.59 fF from byp_l. prd cannot leave the track, because the dummy has vref on both sides of its
  gate.
- The extracted netlist still carries the undrawn junctions of the dummies above. It needs a
  correction of such devices after extraction before it is simulated.
- skaref_bias and the hold bench's own devices have no layout (54 kit devices of the hold deck).
