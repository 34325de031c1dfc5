# delta-zeros

delta-zeros is a Tcl library of Magic layout primitives for the IHP SG13G2 process, and one block drawn with it: the continuous-time complex-zero equalizer of "A 40-Gbps 0.5-pJ/bit VCSEL Driver in 28nm CMOS with Complex Zero Equalizer" (Section II), moved to SiGe. The equalizer sums a high-pass path with poles p1 and p2 and zeros z1 and z2, and a low-pass path with gain A and a pole at p1, so that its complex zeros cancel the poles of a VCSEL.

This release holds the first two primitives, the guard ring and the common-centroid HBT pair, each with a reference cell that is signed off for DRC, LVS and extraction. It also holds equations 2 to 4 of the paper as Tcl, the rational fit and the figure extraction that the block's benches will use, and the reference VCSEL model. The other primitives, the block and its views are open items (see [Open items](#open-items)).

## Getting started

You need a machine with the tools listed under [Tools](#tools). From a fresh clone, two commands do everything, including the installation of missing packages:

    make          # builds every view: devices, layouts (GDS) and netlists, into build/
    make test     # builds, runs the unit tests, then the whole sign-off

`make test` ends with the verdict of `signoff run signoff/equalizer.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and the present release ends there.

Other targets:

| Target | Does |
|---|---|
| `make devices` | writes the npn13G2 device cells from the kit's KLayout PCell |
| `make layouts` | builds every reference cell's GDS from its layout script |
| `make netlists` | netlists every schematic with xschem |
| `make unit` | runs the unit tests (`tests/run.tcl`) |
| `make study` | recomputes the example of Fig. 4 and the corner study of the pole budget ([doc/equations.md](doc/equations.md)) |
| `make check-rings` | runs the guard-ring check on every built primitive |
| `make signoff` | builds, then runs the sign-off alone |
| `make clean` | removes `build/` |

## Tools

| Tool | Used for | Comes from |
|---|---|---|
| `signoff` | the project's sign-off: the kit's DRC, Magic and netgen LVS, extraction, benches over corners and mismatch, faults | installed on the machine |
| Magic 8.3 | layouts, from the library's Tcl | installed on the machine |
| KLayout 0.30 | npn13G2 device cells from the kit's PCell | installed on the machine |
| xschem 3.4 | schematics and their netlists | installed on the machine |
| ngspice 45, netgen | benches and LVS, called by `signoff`; ngspice also runs the second simulations of the unit tests | installed on the machine |
| tcl, tcllib | tests, the test runner | Debian packages, installed by `scripts/install.sh` |
| klayout (Python module) | the guard-ring check, run with `$PYTHON_EXE` | PyPI, installed by `scripts/install.sh` if missing |

The kit is IHP SG13G2 0.3.0 under `$PDK_ROOT/ihp-sg13g2`. `scripts/install.sh` runs once per build folder. It installs what a registry serves and stops with a message when a tool that no registry serves is missing. xschem needs a `~/.xschem` folder, which the script and the Makefile create.

## Using the library

Magic loads the library after the kit's start-up file:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    % lappend auto_path /path/to/delta-zeros/lib
    % package require deltazeros

Every primitive draws into the current edit cell, in microns, labels its ports on metal and returns a dict with its bounding box (`bbox`) and its port boxes (`ports`). It checks its parameters before it draws: a bad value stops with a message that names the parameter and its allowed range, and nothing is drawn.

| Procedure | Draws | Parameters (default) |
|---|---|---|
| `dz::guard_ring x1 y1 x2 y2` | a closed p+ substrate ring (active, contacts, Metal1) whose inner edge is the given box, its Metal1 labelled as a port | `width` 0.36 to 5 um (0.6), `net` (VSS) |
| `dz::hbt_pair` | two npn13G2 devices A and B in a common-centroid row, dummies at both ends, wired in metal, in a guard ring | `nx` emitters per unit 1 to 10 (1), `pattern` of A and B with equal counts and one centroid, 4 to 16 units (ABBA), `dummies` at each end 0 to 2 (1), `width` of the ring 0.36 to 5 um (0.6), `x` `y` of the outer corner (0 0), net names `c1` `b1` `e1` `c2` `b2` `e2` `vss` (C1 B1 E1 C2 B2 E2 VSS), `devices` folder of the device GDS (build/devices) |

`lib/build_cell.tcl` is the batch wrapper that the Makefile uses: it creates the cell named in `DZ_CELL`, sources `cells/NAME/layout.tcl` and writes the GDS to `DZ_GDS`, and exits non-zero on any error.

### Device routes

| Device | Route |
|---|---|
| sg13_lv_nmos | Magic's own generator (`sg13g2::sg13_lv_nmos`), placed as a subcell by `dz::place_device` |
| npn13G2 | the kit's KLayout PCell (library SG13_dev), written to GDS by `devices/npn13g2.py` and read into Magic with `gds readonly true`, because Magic's own npn generator gives GDS that the kit's DRC deck refuses |
| guard ring | drawn by the library (psubdiff, psubdiffcont, metal1) |

Labels that the generators and the PCell place inside their cells are not port labels for `signoff`, so every port is labelled on metal in the top cell.

## Equations, fit and bench figures

Equations 2 to 4 of the paper, the SiGe extension of the model (the common pole p3 and p2 moving with z2), the reference VCSEL of equation 1 and the cascade's bandwidth and peaking are the Tcl package `deltazeros::model` in `model/`, together with the rational fit that reduces a response to wn and xi. The package `deltazeros::figures` in `benches/` turns the responses that a bench writes into the figures of the specification's rows, and `benches/vcsel.spice` is the reference VCSEL for the benches. [doc/equations.md](doc/equations.md) describes them, with the example of Fig. 4 and the corner study that `make study` prints.

## Reference cells

| Cell | Contents | Ports |
|---|---|---|
| `guard_ring` | one sg13_lv_nmos (w 1 um, l 0.13 um) inside a guard ring | D G S VSS |
| `hbt_pair` | npn13G2 pair, ABBA, two emitters per unit, so four for each device as the high-pass pair will use, one dummy at each end | C1 B1 E1 C2 B2 E2 VSS |

Each folder under `cells/` holds the xschem schematic and symbol and the layout script. The schematic is the LVS reference.

## Results

The figures below come from `make test` at commit b8ab17b, which ends with `signoff run signoff/equalizer.toml`, on the netlists extracted from the layouts. The HBT pair's rows are stretch rows and gate nothing. The specification names these figures but sets no limit on them, so the bounds in the table are the project's own. The 6 mV bound is 1.6 times the sigma of about 3.7 mV that the kit's mismatch model predicts for this size, and a pair with one unit per device reads 6.25 mV. The 27 mS bound lies 12% under the slow-corner value, and a device that has lost one of its two units reads 22.9 mS there. The ±0.5 mV bound on the systematic difference is met at about 1e-13 mV, while a lost or miswired unit gives 28.6 mV.

| Figure | Project bound | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| Sigma of VBE(A) − VBE(B) at 1.5 mA each, 30 mismatch samples | at most 6 mV | 3.16 mV | | | | |
| VBE(A) − VBE(B) without mismatch | within ±0.5 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| gm of device A at 1.5 mA (four emitters), at 1 GHz | at least 27 mS | 36.64 mS | 30.55 mS | 46.94 mS | 39.09 mS | 34.39 mS |
| Area of `hbt_pair` | | 809.5 µm² | | | | |
| Area of `guard_ring` | | 12.6 µm² | | | | |

The hand value of gm, 1/(VT/IC + RE) with RE = 7.13 Ω for four emitters, is 41.03 mS at 27 °C. The simulated value at tt lies 10.7% below it, because the hand formula leaves out the high-injection knee of the model (about 12% at 1.5 mA on two emitters per unit), its ideality factor of 1.018 and self-heating. `tests/hbt_gm.test` holds the two within 15%, which catches a factor of 2 or a lost unit (27.5 mS).

The bench measures gm at 1 GHz and not at a low frequency. With the kit's self-heating on, ngspice's AC result below the thermal pole (about 30 MHz) disagrees with the slope of the DC characteristic: at tt the AC analysis gives 33.4 mS from 1 kHz to 1 MHz, while the DC slope is 40.8 mS, and both agree at 37.0 mS with self-heating off. Above the thermal pole the AC result (36.6 mS) is the isothermal value that the equalizer works with. Any bench that reads an HBT's gain below about 100 MHz must allow for this.

### Known limitations of the pair

- The buses of device B take the outer tracks, so the B nets carry more wiring capacitance to VSS than the A nets (C2 3.59 fF against C1 2.54 fF, B2 3.95 fF against B1 2.10 fF, E2 2.32 fF against E1 2.07 fF), and neighbouring A and B buses couple by about 4.2 fF. This stands on the pending list as `primitive:hbt_pair_balance`.
- The kit models mismatch as a random area for each device instance, with no gradient, so the common-centroid placement makes no difference in simulation. The sigma above changes by a few percent when the devices are numbered differently.
- Magic's extraction gives the npn wiring no resistance, so the systematic VBE difference cannot show a layout asymmetry in the emitter wiring.

## Verification

### Sign-off

`signoff/equalizer.toml` is the sign-off configuration. It includes `signoff/equalizer.limits.toml`, a copy of the locked specification (corners and rows), which is never edited here. To renew the copy, run `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.

### Unit tests

`tests/run.tcl` runs every `tests/*.test` file (tcltest) in its own interpreter, prints each result as it goes and ends with the line `N passed, N failed`. A test that fails and is listed in `tests/misses` with its reason is reported as a miss and does not fail the run, but a listed miss that passes does. Test inputs written for the project are in `tests/cases/`, and files taken from elsewhere in `tests/fixtures/`.

### Guard-ring check

The kit's DRC deck does not ask for a guard ring, so `checks/guard_ring.py` (KLayout Python, run with `$PYTHON_EXE`) does. It fails unless a closed ring of p+ active with contacts and Metal1 encloses every device of the cell and its Metal1 carries a port label.

A ring is one connected shape of substrate p+ active (Activ 1/0 in pSD 14/0, outside nSD and NWell), and a device counts as enclosed when it lies wholly inside one of its holes. The devices that the check knows are MOS gates, npn13G2 HBTs, rppd resistors and MIM capacitors. The ring needs at least one contact, Metal1 over a contact, and a Metal1 text (8/25) in the top cell on that metal, since the kit's LVS reads labels from that layer. The check exits with 0 on a pass, 1 on a failed check and 2 on a file that cannot be read.

Note that the npn13G2 PCell draws its own p+ ring around each device, without contacts. In a cell with several devices no such ring encloses them all, so it is never taken for the cell's ring, but a cell with a single npn13G2 whose own ring is contacted and labelled would pass without an outer ring.

### Faults

Each primitive has a fault in `tests/faults/`, a patch that removes its guard ring in a copy of the project. `signoff` plants each one, rebuilds the layout and expects `make check-rings` to fail with the check's message.

## Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built yet, each with its reason. CI prints it. A row is removed when it is met.
