# Layout of the block

The equalizer's cells are drawn from the library's primitives, so every primitive that carries a DC branch takes the width of its tracks and the cuts of its vias as parameters, and every cell drawn at the block's values is held to the kit's current-density limits by `make check-current`. This page gives those parameters, the arrays that draw the block's tails, the limits and the branch currents that the check uses.

## Track widths and cuts

| Procedure | Parameter | Range | Default | What it sets |
|---|---|---|---|---|
| `dz::hbt_pair` | `c_track`, `b_track`, `e_track` | 0.4 to 4 µm | 0.6 µm | width of the C, B and E buses (Metal2, Metal2 and Metal4); the via arrays of each unit's tap take as many rows as the track holds, and the crossover's via arrays four cuts a row |
| `dz::hbt_pair` | `e_strap` | 0.4 µm to the emitter plate (1.85 µm times nx) | 1.85 µm | width of each unit's Metal3 strap from its emitter plate to the E bus, and with it the columns of its via2 and via3 arrays |
| `dz::mirror` | `output_track`, `reference_track`, `replica_track` | 0.5 to 10 µm | 0.5 µm | width of the Metal3 drain tracks |
| `dz::mirror` | `source_track` | 0.5 to 10 µm | 1.0 µm | width of the Metal2 source bus below the row, which carries the whole return current and meets the ring at one via1 at its left end |
| `dz::mirror` | `drain_cuts`, `source_cuts` | 1 to 8 | 1 | via2 cuts of each drain strip into its track, via1 cuts of each source strip into the source bus |
| `dz::resistor_array` | `track` | 0.4 to 4 µm | 0.6 µm | width of the Metal2 terminal buses |
| `dz::resistor_array` | `strap` | 0.4 to 5 µm | 0.6 µm | width of each unit's Metal1 straps, and with it the via1 array into the bus |
| `dz::mim_bank` | `w`, `l` | 1.14 to 20 µm, w·l at least 1.30 µm² | 2.0 µm | size of a unit |

In a mirror, a track or bus holds n cuts of a strip from 0.41 n − 0.04 µm, and a finger holds the drain cuts from 0.41 n + 0.05 µm, so the check stops on a track too narrow for its cuts. The strips themselves are 0.26 µm wide whatever the tracks, so a drain strip carries at most 0.52 mA and a source strip 0.26 mA. In a resistor array with switches, wide tracks and wide switches carry the switches' active away from the ring's tie, so the check stops where the top of a switch's active would lie more than 20 µm above the ring (the kit's LU.b asks that every part of an N+ active lie within 20 µm of a tie). Each switch's source strap stands 0.22 µm from its gate strap, or further where the switch is longer than 0.16 µm, because both are wider than 0.3 µm and run side by side for more than 1 µm (the kit's M1.e). `signoff`'s DRC reports neither rule on such shapes, so the resistor array's parameter tests hold both: `array-gate-source-space` measures the space between the straps, the `array-switch-reach-*` cases stop a switch just past the reach, and `array-switch-active-drawn` reads the switches' active from the built reference cell.

The least MIM unit is 1.14 µm wide (MIM.a), but the kit's DRC deck also refuses any MIM under 1.30 µm² (MIM.f), and a square unit of 1.14 µm has 1.2996 µm². The block's trim banks therefore use square units of 1.15 µm (`eq_trim_w`), the least square on the 0.01 µm grid that the deck accepts.

Every parameter is drawn at random by `make sweep` over its whole range, and each range has a case just past each end in the primitive's parameter tests.

## Arrays without a reference

Every mirror of the block has its reference in the bias cell and its outputs in a path cell, so a path cell draws the units of one gate line as an array of outputs. A `dz::mirror` pattern without R is such an array: the ratio does not apply, the outputs may have different unit counts, and it takes no replica and has no REF port. X stands for a dummy unit inside the row.

Every output of two or more units must have its centroid at the middle of the row. An odd count can share the middle only in a row of odd length, so two outputs of an odd count need a dummy (or another device) in the middle. A single unit has no centroid but its place, so a single-unit output must stand in the middle or opposite another single-unit output, as mirror images about the middle.

| Cell | Gate line | Outputs | Pattern |
|---|---|---|---|
| `hp_tails` | G (IBIAS) | EP = A and EN = B, 15 units each | `ABBABAABBAABABBXAABABBAABBABAAB` |
| `lp_tails` | G (IBIAS) | E1P = A and E1N = B, 5 units each; EA = C and EB = D, one unit each | `ABABBCXDAABAB` |
| `tune_tails` | GT (ITUNE) | EA = A, 13 units of the ITUNE device | 13 times A |

Each row has one more dummy at each end. In `hp_tails` the EN units are the mirror image of the EP units, and the two have the same first, second and third moments about the middle, so a linear, square or cubic gradient along the row moves both tails alike. In `lp_tails` the stage-1 tails are mirror images of each other and the two stage-2 units stand on either side of the middle dummy.

## Current density

The kit's tech LEF (`libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`) gives the average DC current density of each layer (`DCCURRENTDENSITY AVERAGE`):

| Layer | Limit |
|---|---|
| Metal1 | 1 mA/µm |
| Metal2 to Metal5 | 2 mA/µm |
| TopMetal1 | 15 mA/µm |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1 | 1.4 mA a cut |

Neither the kit's DRC deck nor `signoff` looks at currents, so `make check-current` (`checks/current.tcl`) does. Each primitive paints the shapes of its DC branches with `dz::conduct`, which records each one with the net whose current it carries, the share of that current (a bus segment carries all of it, a unit's tap 1/N of it) and the direction of the current. The build writes the records beside the GDS as `build/plan/CELL.plan`. The check gives each wire the density of its layer times its width across the current, and each via the figure for one cut times the cuts that Magic writes for its box, and fails where a shape carries more than that. It prints each cell's least margin (1 − current/limit) and where it lies. It runs on every cell drawn at the block's values (`CURRENT_CELLS` in the Makefile), and `make test` runs it.

A cell whose plan names a net that the table lacks, a net without a current, a layer that the LEF does not list and any line that it cannot read fail the check. Its cases are in `tests/check_current.test`, with the plans, tables and LEF excerpts of `tests/cases/current/`.

## Branch currents

`make branch-currents` (`benches/branch_currents.tcl`) runs the supply bench's circuit at its highest-current setting (ITUNE 100 µA at 27 °C, PTAT, every code bit set) at the five corners at 1.5 V, takes for each net of each cell the largest current at any corner, and writes `checks/branch_currents.txt`. The table is committed, and it must be written again after any change of the block's sizes. The PTAT bias makes every branch but the bases largest at 85 °C, at fast_hot.

The table below comes from `make branch-currents` at commit 45afb53 (the run line of `checks/branch_currents.txt`). The rails of VSS in the cells carry the sum of their outputs; the gate lines, the dummies of the pair and every net of the trim bank carry no DC current and stand in the table at 0 with their reason.

| Cell | Net | Branch | Current | Corner |
|---|---|---|---|---|
| `hbt_pair` | C1, C2 | collector of one high-pass device (two units of Nx = 2) | 2.187 mA | fast_hot |
| `hbt_pair` | E1, E2 | its emitter | 2.190 mA | fast_hot |
| `hbt_pair` | B1, B2 | its base | 0.007 mA | slow |
| `hp_tails` | EP, EN | one high-pass tail, 15 units | 2.190 mA | fast_hot |
| `hp_tails` | VSS | both tails | 4.379 mA | fast_hot |
| `lp_tails` | E1P, E1N | one stage-1 tail, 5 units | 0.739 mA | fast_hot |
| `lp_tails` | EA, EB | the IBIAS unit under each stage-2 pair | 0.154 mA, 0.158 mA | fast_hot |
| `lp_tails` | VSS | all four | 1.792 mA | fast_hot |
| `tune_tails` | EA, VSS | the ITUNE output, 13 units | 1.678 mA | fast_hot |

The high-pass tails carry 22% more than 15 times the reference's PTAT 100 µA, because the reference's drain sits one resistor drop below its gate (0.22 to 0.28 V) while the tails' drains sit at 0.48 to 0.52 V. The case `hp-tail-hand` of `tests/branch_currents.test`, which expects the exact ratio, stands in `tests/misses` for it.

## Margins of the cells

`make check-current` at commit 45afb53 gives each cell's least margin:

| Cell | Conductors | Least margin | Where |
|---|---|---|---|
| `hbt_pair` | 58 | 21.8% | E1's Metal4 bus, 1.4 µm: 2.19 mA against 2.80 mA |
| `hp_tails` | 213 | 27.0% | the Metal2 source bus, 3.0 µm: 4.38 mA against 6.00 mA |
| `lp_tails` | 89 | 40.3% | the Metal2 source bus, 1.5 µm: 1.79 mA against 3.00 mA |
| `tune_tails` | 93 | 44.1% | the Metal2 source bus, 1.5 µm: 1.68 mA against 3.00 mA |
| `trim_bank` | 198 | 100% | no DC current |

The pair's C and E buses were 0.6 µm wide before this change (2.19 mA against 1.2 mA). At 1.2 µm they kept 8.8%, so the reference cell takes 1.4 µm. The tails' drain strips carry 0.146 mA each (2.19 mA over 15 units) on two via2 cuts and 0.26 µm of Metal2, and their source strips half of that on two via1 cuts and 0.26 µm of Metal1.
