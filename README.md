# delta-zeros

delta-zeros is a Tcl library of Magic layout primitives for the IHP SG13G2 process, and one block drawn with it: the continuous-time complex-zero equalizer of "A 40-Gbps 0.5-pJ/bit VCSEL Driver in 28nm CMOS with Complex Zero Equalizer" (Section II), moved to SiGe. The equalizer sums a high-pass path with poles p1 and p2 and zeros z1 and z2, and a low-pass path with gain A and a pole at p1, so that its complex zeros cancel the poles of a VCSEL.

This release holds the five primitives of the library (the guard ring, the common-centroid HBT pair, the resistor array, the MiM bank and the current mirror), each with a reference cell that is signed off for DRC, LVS and extraction and measured by its own bench. It also holds equations 2 to 4 of the paper as Tcl, the rational fit and the figure extraction of the block's benches, the reference VCSEL model, and the equalizer sized at 1.5 V as an xschem schematic with its five testbenches, which meets every binding row on the schematic at the five corners and over mismatch, with PTAT bias, over its whole input range, and with one calibration of each part at 27 °C, held over temperature. The block's layout and its views are open items (see [Open items](#open-items)).

## Getting started

You need a machine with the tools listed under [Tools](#tools). From a fresh clone, two commands do everything, including the installation of missing packages:

    make          # builds every view: devices, layouts (GDS) and netlists, into build/
    make test     # builds, runs the unit tests, the HBT pair's wiring check and the current-density check, then the whole sign-off

`make test` ends with the verdict of `signoff run signoff/equalizer.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and the present release ends there.

Other targets:

| Target | Does |
|---|---|
| `make devices` | writes the npn13G2 device cells from the kit's KLayout PCell |
| `make layouts` | builds every reference cell's GDS from its layout script |
| `make netlists` | netlists every schematic with xschem, the equalizer's with the sizes of `cells/equalizer/params.tcl` |
| `make benches` | netlists the equalizer's testbenches (`benches/*.sch`) into `build/benches/` |
| `make sizing` | prints the equalizer's device figures, poles and operating points at tt, slow and slow_cold ([doc/sizing.md](doc/sizing.md)) |
| `make fault-model` | works out the rows that the equalizer's two faults should fail from the equations, with the block measured at tt (see [Faults](#faults)) |
| `make unit` | runs the unit tests (`tests/run.tcl`) |
| `make study` | recomputes the example of Fig. 4 and the corner study of the pole budget ([doc/equations.md](doc/equations.md)) |
| `make check-rings` | runs the guard-ring check on every built cell |
| `make check-wiring` | runs the HBT pair's wiring resistance check (see [Wiring of the HBT pair](#wiring-of-the-hbt-pair)); `make test` runs it too |
| `make check-current` | holds every DC conductor of the cells drawn at the block's values to the kit's tech LEF ([doc/layout.md](doc/layout.md)); `make test` runs it too |
| `make branch-currents` | writes `checks/branch_currents.txt`, the largest current of each branch over the five corners, from the supply bench; run it after any change of the block's sizes and commit the table |
| `make sweep SEED=n COUNT=k` | draws k random parameter sets of each primitive and runs DRC and LVS on them (see [Parameter sweep](#parameter-sweep)) |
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
| tcl, tcllib | tests, the test runner, the HBT pair's wiring scripts | Debian packages, installed by `scripts/install.sh` |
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
| `dz::hbt_pair` | two npn13G2 devices A and B in a common-centroid row, dummies at both ends, on C, B and E buses that cross over between the middle two units, in a guard ring | `nx` emitters per unit 1 to 10 (1), `pattern` of A and B with equal counts and one centroid, 4 to 16 units (ABBA), `dummies` at each end 0 to 2 (1), `c_track` `b_track` `e_track` widths of the C, B and E buses 0.4 to 4 um (0.6) and `e_strap` width of each unit's emitter strap 0.4 um up to the emitter plate, 1.85 um an emitter (1.85), all on the 0.01 um grid, `width` of the ring 0.36 to 5 um (0.6), `x` `y` of the outer corner (0 0), net names `c1` `b1` `e1` `c2` `b2` `e2` `vss` (C1 B1 E1 C2 B2 E2 VSS), `devices` folder of the device GDS (build/devices) |
| `dz::resistor_array` | rppd units in one row, interleaved by a pattern and joined in parallel for each letter, dummies at both ends tied to the ring net, optional sg13_lv_nmos switches in series with every unit of chosen resistors, in a guard ring | `w` 0.5 to 10 um (1.0) and `l` 0.5 to 50 um (4.0) of a unit, on the 0.01 um grid, `units` per resistor 1 to 16, a whole number of pattern repeats (2), `pattern` of the letters A to F, consecutive from A, each used equally often, 1 to 16 units (ABBA), `dummies` at each end 0 to 2 (1), at most 32 units in the row, `switched` letters (none), `switch_w` 0.5 to 10 um (5.0), `switch_l` 0.13 to 1 um (0.13), `track` width of the terminal buses 0.4 to 4 um (0.6) and `strap` of each unit's straps 0.4 to 5 um (0.6), both on the 0.01 um grid, with the top of every switch's active at most 20 um above the ring (LU.b), `width` of the ring 0.36 to 5 um (0.6), `x` `y` of the outer corner (0 0), `vss` (VSS), `nets` to rename ports (none) |
| `dz::mim_bank` | binary-weighted cap_cmim units on one grid (bit k has 2^k units) inside rings of dummy units, an sg13_lv_nmos switch from each bit's bottom plates to the ring net, in a guard ring | `w` `l` of a unit 1.14 to 20 um on the 0.01 um grid, with w·l at least 1.30 um² (MIM.a, MIM.f) (2, 2), `bits` 1 to 6 (4), `switch_w` finger width 0.5 to 5 um on the 0.01 um grid (2), `switch_nf` fingers of the bit-0 switch, doubled for each bit, 1 to 4 (2), `dummies` rings of dummy units 0 to 2 (1), `width` of the ring 0.36 to 5 um (0.6), `x` `y` of the outer corner (0 0), nets `top` `gate` (prefix of the gate ports) `vss` (TOP P VSS) |
| `dz::mirror` | sg13_lv_nmos units in one common-centroid row, dummies at both ends, an optional replica, drains and gate on Metal3 tracks above the row, sources on a Metal2 bus below it, in a guard ring | `width` of a finger 0.5 to 10 um (2.0) and `length` 0.13 to 5 um (0.5), both on the 0.01 um grid, `fingers` per unit 1 to 8 (2), `ratio` of output to reference units 1 to 16 (4), `pattern` of R (reference), A to D (outputs), P (replica) and X (dummy), 3 to 48 units, every device centred on the row (APAPRPAPA), `replica` 0 or 1 (1), `dummies` units at each end 0 to 2 (1), widths `output_track` `reference_track` `replica_track` of the drain tracks and `source_track` of the source bus, 0.5 to 10 um on the 0.01 um grid (0.5, 0.5, 0.5, 1.0), `drain_cuts` and `source_cuts` of each strip 1 to 8 (1, 1), `ring` width 0.36 to 5 um (0.6), `x` `y` of the outer corner (0 0), nets `g` `ref` `out` (one for each output letter) `rep` `vss` (G REF OUT REP VSS) |

The HBT pair runs an inner and an outer track for each of C, B and E, and the buses cross over between the middle two units, so that A takes the inner track on the left half and the outer one on the right, and B the reverse. Each jog of a crossover is one plate over both tracks of its terminal, one on the layer above the tracks and one on the layer below, with via arrays of one size (1.8 um along the track, four cuts a row, as many rows as the track holds), so both nets pass the same lengths and cuts, and the plate carries the bus's whole current on Metal1 too. Each unit's emitters are taken up from the PCell's Metal2 plate through one via2 array and a Metal3 strap `e_strap` wide, centred on the plate. Every shape of a DC branch is recorded for `make check-current` ([doc/layout.md](doc/layout.md)). A port's box in the result is the left piece of its bus, and the level above may join a net on either piece. `dz::hbt_pair_plan` returns the same drawing as shapes and wiring without Magic, and `checks/hbt_wiring.tcl` reads it.

In a mirror, each output and the replica must have exactly `ratio` times as many units as the reference, and every device must be centred on the row. Ratio 3, for example, needs two reference units (AAARRAAA), because a single R cannot share one centroid with three A units. An odd count can only be centred in a row of odd length, so a dummy X may stand inside the pattern. Its strips and gate line are tied to the ring, and the gate bus is split around it, each part taken up to the gate track on its own strap.

A pattern without R is an array of outputs whose reference sits in another cell, as the block's tails are. The ratio does not apply to it, so its outputs may have different counts, and it takes no replica and has no REF track or port. Every output of two or more units must be centred, and a single-unit output must sit in the middle or at the mirror image of another single-unit output, since two single units cannot both be centred. `dz::mirror_array` builds such a pattern for a list of unit counts, and the sweep draws arrays with it.

Each drain strip takes `drain_cuts` via2 cuts into its track, and the check stops unless the finger's contacts hold at least as many via1 cuts. Each source strip runs down on Metal1 to the source bus and takes `source_cuts` via1 cuts there. A track or bus holds n cuts of a strip from 0.41 n - 0.04 um wide. The source bus carries the return current of every device and is joined to the ring through one via1 at its left end, so the ring carries no DC current as long as the level above joins VSS on the bus, which is the VSS box of the result. Every shape of a DC branch is painted with `dz::conduct`, so `build/plan/CELL.plan` lists it with the net whose current it carries. A strip's divisor is the device's fingers over the fingers on either side of the strip (15 units of two fingers give a drain strip 15 and a source strip 30), and a track or the bus carries its whole net. `dz::mirror_plan` returns the same drawing without Magic.

`lib/build_cell.tcl` is the batch wrapper that the Makefile uses: it creates the cell named in `DZ_CELL`, sources `cells/NAME/layout.tcl` (or the script named in `DZ_LAYOUT`) and writes the GDS to `DZ_GDS`, and exits non-zero on any error.

### Device routes

| Device | Route |
|---|---|
| sg13_lv_nmos | Magic's own generator (`sg13g2::sg13_lv_nmos`), placed as a subcell by `dz::place_device` |
| rppd | Magic's own generator (`sg13g2::rppd`) with `bar 0` (the kit's rule CntB.h1 refuses contact bars) and `guard 0`, placed by `dz::place_device`, with EXTBlock added by the GDS step (see below) |
| cap_cmim | Magic's own generator (`sg13g2::cap_cmim`), without its guard option, which would turn it into a cap_rfcmim |
| npn13G2 | the kit's KLayout PCell (library SG13_dev), written to GDS by `devices/npn13g2.py` and read into Magic with `gds readonly true`, because Magic's own npn generator gives GDS that the kit's DRC deck refuses |
| guard ring | drawn by the library (psubdiff, psubdiffcont, metal1) |

Labels that the generators and the PCell place inside their cells are not port labels for `signoff`, so every port is labelled on metal in the top cell.

### Resistors and the EXTBlock layer

Magic writes an rppd without the EXTBlock layer (111/0), and without it neither the kit's extraction nor `signoff` finds the resistor. The GDS step of the Makefile therefore runs `scripts/add_extblock.py` after Magic: it reads `build/gds/NAME.magic.gds`, covers every rppd body (PolyRes under SalBlock and pSD) with EXTBlock grown by 0.18 um, as Magic's own output rule for the layer would, and writes `build/gds/NAME.gds`. A cell without resistors passes through unchanged. If you build a cell with the library outside the Makefile, run the same step on its GDS.

## Equations, fit and bench figures

Equations 2 to 4 of the paper, the SiGe extension of the model (the common pole p3 and p2 moving with z2), the reference VCSEL of equation 1 and the cascade's bandwidth and peaking are the Tcl package `deltazeros::model` in `model/`, together with the rational fit that reduces a response to wn and xi. The package `deltazeros::figures` in `benches/` turns the responses that a bench writes into the figures of the specification's rows, `deltazeros::block` measures the block's poles and gains for `make sizing` and `make fault-model`, and `benches/vcsel.spice` is the reference VCSEL for the benches. [doc/equations.md](doc/equations.md) describes them, with the example of Fig. 4 and the corner study that `make study` prints.

## Reference cells

| Cell | Contents | Ports |
|---|---|---|
| `guard_ring` | one sg13_lv_nmos (w 1 um, l 0.13 um) inside a guard ring | D G S VSS |
| `hbt_pair` | npn13G2 pair, ABBA, two emitters per unit, so four for each device as the high-pass pair will use, one dummy at each end, C and E buses 1.4 um wide for the block's 2.19 mA a device | C1 B1 E1 C2 B2 E2 VSS |
| `resistor_array` | rppd units of w 1 um and l 4 um in ABCCBA, two units for each resistor in parallel, one dummy at each end on VSS, an sg13_lv_nmos switch (w 5 um, l 0.13 um) in series with each unit of C | A1 A2 B1 B2 C1 C2 GC VSS |
| `mim_bank` | four-bit trim bank of 2 um by 2 um cap_cmim units (15 active, 21 dummies on VSS), 4 um of switch for each unit (bit k has 2^(k+1) fingers of 2 um) | TOP P0 P1 P2 P3 VSS |
| `mirror` | 1:4 sg13_lv_nmos mirror with a replica, units of two 2 um fingers at l 0.5 um, APAPRPAPA, one dummy unit at each end | G REF OUT REP VSS |
| `hp_tails` | both tails of the high-pass pair, EP and EN of 15 units of the block's mirror unit each (4.5 um over two fingers, l 0.25 um) in ABBABAABBAABABBXAABABBAABBABAAB, where EN is the mirror image of EP about the middle dummy, one dummy at each end | G EP EN VSS |
| `lp_tails` | the IBIAS tails of the low-pass path, E1P and E1N of 5 units and EA and EB of one unit each, in ABABBCXDAABAB, one dummy at each end | G E1P E1N EA EB VSS |
| `tune_tails` | the ITUNE tail of the low-pass path, EA of 13 units of 2 um over two fingers at l 0.5 um, one dummy at each end | GT EA VSS |
| `trim_bank` | the low-pass trim bank at the block's sizes: four bits of 1.15 um by 1.15 um cap_cmim units (15 active, 21 dummies on VSS), one 1 um finger of switch for each unit (bit k has 2^k fingers) | TOP P0 P1 P2 P3 VSS |

Each folder under `cells/` holds the xschem schematic and symbol and the layout script. The schematic is the LVS reference.

The three arrays and `trim_bank` take their sizes and counts from `cells/equalizer/params.tcl`. `tests/mirror_arrays.test` holds each array's schematic to `dz::mirror_netlist` of its layout, and `tests/trim_bank.test` holds the bank's to `dz::mim_bank_netlist` and to the block's trim lines. Their tracks and cuts are sized for the largest currents of the supply bench, and `make check-current` holds them and the HBT pair to the kit's tech LEF. [doc/layout.md](doc/layout.md) gives the currents and each cell's least margin. The `mirror` cell carries at most 0.48 mA on OUT and REP, on 0.5 um tracks with one cut a strip (margin 2.08), and 1.08 mA on a 1.0 um source bus (margin 1.85).

## The equalizer

The block is drawn in `cells/equalizer/` as the top sheet and one sheet each for the high-pass path, the low-pass path and the bias. Every size is a variable of `cells/equalizer/params.tcl`, which xschem sources before it netlists, so a change there moves the netlist (and, later, the layout). [doc/sizing.md](doc/sizing.md) gives the circuit, its ports, the sizing figures against the hand values and the plan's budget, and where the sizing departs from the plan.

Five testbenches in `benches/` hold it to the specification and to its use. Each drives the input from 50 Ω on each side at a common mode of VDD − 0.2 V (a row may move it to VDD − 0.1 V or VDD − 0.3 V with `cm_drop`), loads each output with 20 fF, and sources IBIAS (100 µA at 27 °C) and ITUNE into the block as PTAT currents, their value at 27 °C times T/300.15 K, as the tuning DAC must deliver them. A bench sets ITUNE by its value at 27 °C.

| Bench | Run by | Does | Prints |
|---|---|---|---|
| `tuning` | `tclsh benches/tuning.tcl` | P trim, a grid of all 32 Z codes by 6 ITUNE values, then 4 bisection steps in ITUNE at each end of the contours, each an AC run at 20 points a decade; at most 250 AC runs | fn_low_ghz, fn_high_ghz, xi_low, xi_high, the box edges at 6 and 10 GHz, ac_runs, p_code |
| `cascade` | `tclsh benches/cascade.tcl` | P trim, a coarse pass of every fourth Z code and code 31 at ITUNE 2.5, 10 and 50 µA, then 4 bisection steps in ITUNE on three codes (below); at most 50 AC runs, 47 used | bw_ghz, peaking_db, dip_db, the chosen z_code and itune_ua, bw_pass where the row gives a floor, ac_runs, p_code |
| `supply` | the deck `build/benches/supply.spice` | operating point at ITUNE 100 µA with every code bit set | idd_ma (VDD with IBIAS and ITUNE), vce_max_v, the drain voltage of every tail and its margin over the saturation voltage of a reference unit of the bench at the same gate voltage, tail_margin_min_v |
| `eye` | `tclsh benches/eye.tcl` | the cascade bench's calibration, then a transient of three periods of 40 Gb/s PRBS7 (edges of 5 ps) at `eye_vpp` peak to peak differential at the source, through the reference VCSEL and, beside it, the VCSEL driven from the source | eye_height and eye_width_ui over the last two periods, direct_height and direct_width_ui, vcb_hp_min_v, the setting |
| `hold` | `tclsh benches/hold.tcl` | the cascade bench's calibration at 27 °C, whatever the corner's temperature, then the same setting at −40 and 85 °C; at most 50 AC runs, 49 used | bw_cold_ghz, peaking_cold_db, bw_hot_ghz, peaking_hot_db, their dips, the calibrated figures |

`tuning` and `cascade` are commands of `signoff`: each builds its deck from the bench's netlist (without its copies of the cells), signoff's header and `$SIGNOFF_NETLIST`, drives one ngspice session through a pipe (`benches/session.tcl`), writes every response and `points.txt` to its run folder, and prints the figures with `benches/tuning_post.tcl` or `benches/cascade_post.tcl`. The P trim fits one real pole to the probed ratio of the high-pass base node and to that of the low-pass stage-1 output, and bisects over the P codes for the stage-1 pole nearest the network's (design review R2). It then probes stage 1 once more at the code it has set and stops unless the pole lies within 0.1% of the one it reports, so a bench never runs on another code than the one it prints.

The cascade bench's VCSEL is the reference (wn/2π 8 GHz, xi 0.45) unless a row sets `vcsel_wn_ghz` and `vcsel_xi` with `at`. Its calibration knows nothing of the VCSEL. It measures every fourth Z code and code 31 at ITUNE 2.5, 10 and 50 µA, bisects ITUNE in four steps on the best of these codes and on two more codes chosen from the dips it finds, and keeps the widest setting whose response stays within 1 dB of its 0.1 GHz value, so 0.5 dB of the rows' 1.5 dB is left for drift ([doc/equations.md](doc/equations.md) gives the rule and the search). It prints dip_db, the deepest mid-band fall below the 0.1 GHz value, beside bw_ghz and peaking_db.

The eye height is taken at the sampling instant that opens the eye most: the lowest sample of a sent one less the highest sample of a sent zero, over the settled swing, which is the difference of the mean levels over the last quarter of the longest run of ones and of zeros. The eye width is the span of sampling instants, in UI, over which every one lies above and every zero below the middle of the settled levels. Both are measured by `benches/eye_diagram.tcl` in steps of 1/64 UI. An output that is inverted against the bits reads a negative height and no width, and one whose settled swing is under 0.1 mV does not respond and has no eye figures.

An analysis that ngspice refuses stops the bench with an error, so the run fails and is never read as a figure. ngspice runs a garbled AC line (a start above the stop, no stop, no points, an unknown suffix) with default values and only a warning, so the session reads each AC line itself and refuses any that is not `ac dec|oct|lin POINTS START STOP` with a rising band, stops on the warning "ngspice assumes default parameter(s)", and after each sweep checks that it ran from its start to within one step of its stop. It also stops when a bench reaches its budget of AC runs.

Note that ngspice ignores `OMP_NUM_THREADS` and runs two threads by default. Two such runs sharing two cores ran 30 times slower than one alone, so every run folder that the project writes gets a `.spiceinit` with `set num_threads=1`.

### Results on the schematic

`signoff run signoff/equalizer.toml` at commit ed1b555 meets every binding row on the schematic (the items ROW/schematic) at the five corners, the Monte Carlo row on 40 of 40 samples at the slow corner and 1.35 V (least 19.52 GHz, each sample calibrated at 1.35 V by the cascade bench), and every binding row of the project's own: the cascade rows with the four VCSELs of the box corners and with the input common mode at either end of its range, the eye at 100 and 500 mV, the high-pass pair's collector-base voltage, the hold of a setting calibrated at 27 °C, and the tails' margin at the Monte Carlo condition. IBIAS and ITUNE are PTAT in every bench. A setting calibrated at 1.5 V and held at 1.35 V peaks above the 1.5 dB of the peaking row at the slow corner. The rows on the extracted block stay in `signoff/pending` until the block is laid out. The whole run took 31 min 18 s with its processes held to two cores (`taskset -c 0,1 signoff run signoff/equalizer.toml`), against the plan's 40 minutes.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| fn_low | at most 6 GHz | 4.95 GHz | fast |
| fn_high | at least 10 GHz | 15.00 GHz | slow_cold |
| xi_low | at most 0.4 | 0.283 | fast_hot |
| xi_high | at least 0.7 | 0.744 | fast_hot |
| cascade bandwidth | at least 14 GHz | 21.49 GHz | slow_cold |
| cascade peaking | at most 1.5 dB | 0.87 dB | slow |
| supply current | at most 10 mA | 8.27 mA | fast_hot |
| bandwidth yield | at least 38 of 40 at 12 GHz | 40 of 40 | slow, 1.35 V |
| cascade bandwidth, box VCSELs (own) | at least 14 GHz | 20.87 GHz | slow, wn/2π 6 GHz, xi 0.4 |
| cascade peaking, box VCSELs (own) | at most 1.5 dB | 0.93 dB | slow, wn/2π 6 GHz, xi 0.4 |
| cascade bandwidth, common mode ± 0.1 V (own) | at least 14 GHz | 21.28 GHz | slow, VDD − 0.3 V |
| cascade peaking, common mode ± 0.1 V (own) | at most 1.5 dB | 0.85 dB | slow, VDD − 0.1 V |
| eye height (own) | at least 0.5 | 0.709 | fast, 500 mV |
| eye width (own) | at least 0.7 UI | 0.797 UI | slow and fast, 500 mV |
| high-pass VCB (own) | at least −0.3 V | −0.138 V | slow, VDD − 0.1 V, 500 mV |
| hold bandwidth at −40 and 85 °C (own) | at least 14 GHz | 21.49 GHz | ss, −40 °C |
| hold peaking at −40 and 85 °C (own) | at most 1.5 dB | 0.87 dB | ss, 85 °C |
| tail margin (own) | at least 30 mV | 43.0 mV | slow, 1.35 V, VDD − 0.3 V |

[doc/sizing.md](doc/sizing.md) gives every corner, the headroom, the compression of the gain, the eye beside the VCSEL driven directly, and the hold. The project's stretch rows of the block (the four edges of the (wn, xi) box, 18 GHz of cascade bandwidth at the slow corner, VCE at most 1.5 V) are met except the upper box edge at 10 GHz at the slow corner (0.684 against 0.7), which stands in `signoff/pending`.

## Results

The figures below come from `make test` at commit 112cc6a, run by `.ci/run` on a clean clone, which ends with `signoff run signoff/equalizer.toml` on the netlists extracted from the layouts. The figures of the resistor array, the MiM bank and the mirror, and the HBT pair's bench figures, are the same as at commit ac1f9a8, before the pair was redrawn. Every row of the primitives is a stretch row and gates nothing, except the pair's wiring balance. The specification names these figures but sets no limit on them, so the bounds in the tables are the project's own, and the reason for each is given with its table. A bound is set where a broken cell (a lost unit, a lost switch, a switch stuck on) reads outside it and the kit's model reads inside it with margin.

The areas, wiring capacitances and wire resistors below come from `make test` at commit c6bd696, run by `.ci/run` on a clean clone, after the tracks became parameters and the cells at the block's sizes were added.

| Cell | Area | Wiring capacitance | Wire resistors extracted |
|---|---|---|---|
| `guard_ring` | 12.6 µm² | 0.51 fF | 4 |
| `hbt_pair` | 1076.3 µm² | 49.39 fF | none ("c": Magic loses the emitter nodes, see [Wiring of the HBT pair](#wiring-of-the-hbt-pair)) |
| `resistor_array` | 355.9 µm² | 26.91 fF | 66 |
| `mim_bank` | 1086.6 µm² | 48.81 fF | 491 |
| `mirror` | 288.1 µm² | 22.63 fF | 233 |
| `hp_tails` | 926.6 µm² | 57.18 fF | 693 |
| `lp_tails` | 472.3 µm² | 27.11 fF | 331 |
| `tune_tails` | 343.1 µm² | 17.88 fF | 304 |
| `trim_bank` | 749.9 µm² | 32.45 fF | 371 |

### HBT pair

The 6 mV bound is 1.6 times the sigma of about 3.7 mV that the kit's mismatch model predicts for this size, and a pair with one unit per device reads 6.25 mV. The 27 mS bound lies 12% under the slow-corner value, and a device that has lost one of its two units reads 22.9 mS there. The ±0.5 mV bound on the systematic difference is met at about 1e-13 mV, while a lost or miswired unit gives 28.6 mV.

| Figure | Project bound | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| Sigma of VBE(A) − VBE(B) at 1.5 mA each, 30 mismatch samples | at most 6 mV | 3.16 mV | | | | |
| VBE(A) − VBE(B) without mismatch | within ±0.5 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV |
| gm of device A at 1.5 mA (four emitters), at 1 GHz | at least 27 mS | 36.64 mS | 30.55 mS | 46.94 mS | 39.09 mS | 34.39 mS |

The hand value of gm, 1/(VT/IC + RE) with RE = 7.13 Ω for four emitters, is 41.03 mS at 27 °C. The simulated value at tt lies 10.7% below it, because the hand formula leaves out the high-injection knee of the model (about 12% at 1.5 mA on two emitters per unit), its ideality factor of 1.018 and self-heating. `tests/hbt_gm.test` holds the two within 15%, which catches a factor of 2 or a lost unit (27.5 mS).

The bench measures gm at 1 GHz and not at a low frequency. With the kit's self-heating on, ngspice's AC result below the thermal pole (about 30 MHz) disagrees with the slope of the DC characteristic: at tt the AC analysis gives 33.4 mS from 1 kHz to 1 MHz, while the DC slope is 40.8 mS, and both agree at 37.0 mS with self-heating off. Above the thermal pole the AC result (36.6 mS) is the isothermal value that the equalizer works with. Any bench that reads an HBT's gain below about 100 MHz must allow for this.

### Wiring of the HBT pair

The buses cross over between the middle two units (see [Using the library](#using-the-library)), so that A and B pass the same lengths, layers, vias and neighbours. `benches/hbt_balance.tcl` reads the extracted netlist that `signoff` hands it (`$SIGNOFF_NETLIST`) and adds, for each net of A and of B, every wiring capacitor with one end on it (to VSS and to other nets). The row `hbt_wiring_balance` holds the largest difference between an A net and its B net to 10% of the smaller. It is a row of the project's own, not a stretch row, so a change that loads one side of the pair more than the other fails CI. The bound is the project's: the pair drawn with B on the outer tracks read 21%, the crossed buses read about 2%, and 10% sits between them, about three times the present figure. The capacitance on the collectors sets the poles of the high-pass path, and a difference there turns a differential signal partly into a common-mode one.

| Net | A before | B before | Difference | A now | B now | Difference |
|---|---|---|---|---|---|---|
| C (C1, C2) | 9.11 fF | 10.15 fF | 11.41% | 14.78 fF | 14.47 fF | 2.11% |
| B (B1, B2) | 7.43 fF | 9.00 fF | 21.14% | 8.84 fF | 9.07 fF | 2.65% |
| E (E1, E2) | 9.60 fF | 9.60 fF | 0.02% | 15.15 fF | 15.61 fF | 3.00% |

"Before" is the netlist that `signoff run ... --only pex` extracted from the pair at commit 7254755, read with the same script; "now" is `signoff sim signoff/equalizer.toml balance` on the pair of commit 45afb53, whose 3.00% `make test` at commit c6bd696 reads too. The crossed buses alone (commit 112cc6a) read 1.84 to 2.07%. Since then the C and E buses grew from 0.6 to 1.4 µm to carry 2.19 mA ([doc/layout.md](doc/layout.md)), each crossover jog became one plate over both tracks, and the space between the C and E tracks and the gap to the ring grew from 0.4 to 1.0 µm, which keeps the plates' coupling to each other and to the ring from unbalancing the pair. The split between VSS and the other nets still differs. E1 has 2.86 fF to VSS against 2.49 fF on E2; with the roles of A and B in the crossovers exchanged (a build for this test only) the difference stays with E1, so it most likely comes from the units' places: the A units stand next to the dummies, which are tied to VSS, and the B units next to the A units. C1 to E2 couples by 1.29 fF against 0.76 fF for C2 to E1, and this one follows the crossovers: with the roles exchanged, C2 to E1 is the larger. The A and B buses couple to each other by 4.5 to 5.2 fF on each terminal.

Magic's resistance extraction cannot give the pair's nets their resistance: it loses each emitter node ("Error in extracting node") because in the kit's Magic tech the emitter contact of the npn13G2 is joined to no metal, and `signoff` keeps the pair at "c". This stands on the pending list as `primitive:hbt_pair_resistance`, and `checks/hbt_wiring.tcl` (`make check-wiring`, which `make test` runs) stands in for it. The check walks the same plan that `dz::hbt_pair` paints (`dz::hbt_pair_plan`), counts each via's cuts by Magic's output rules, takes the typical sheet and via resistances from the kit's Magic extraction rules, and prints for C, B and E of A and of B the effective resistance of the wiring: the mean voltage of the units divided by the current, with the same current in every unit and each net joined at the left end of its labelled piece. It judges nothing. `tests/hbt_wiring.test` works one emitter path out by hand (1.044 Ω), works out the effective resistance of a small case by hand, and compares every via box and metal box of the plan with the drawn GDS.

| Net (joined at the left end) | A | B | Difference |
|---|---|---|---|
| C | 1.12 Ω | 1.40 Ω | 24.50% |
| B | 2.85 Ω | 3.48 Ω | 22.33% |
| E | 1.36 Ω | 1.63 Ω | 19.75% |

These figures come from `make check-wiring` at commit c6bd696 (at commit 112cc6a, with buses of 0.6 µm, they read C 2.91 and 3.56 Ω, B 2.91 and 3.56 Ω, E 3.13 and 3.75 Ω). The crossed buses give A and B the same wiring, but in ABBA the B units stand one pitch further along the bus from its end than the A units. Joined anywhere between the first B unit and the last, A reads more instead, since its units then stand at the two ends of the line; by the same model the two agree only where a net is joined about 6 µm from the left end of its piece, which the label does not mark. At 1.5 mA a device, 0.27 Ω more on E2 is about 0.4 mV of systematic VBE difference, which the extracted netlist cannot show and which sits just inside the ±0.5 mV of the stretch row `hbt_vbe_systematic`. The case `reference-resistance-balanced` holds this as a listed miss. The pattern ABBABAAB, whose A and B units stand equally far along the bus, reads within 0.57% (with nx 1, four emitters a device, as ABBA with nx 2), at the cost of buses about 1.6 times as long. Which pattern the high-pass pair uses is left to the block's sizing.

Each unit's emitters are taken up from the PCell's Metal2 plate through one via2 array (24 cuts with nx 2) and a Metal3 strap (3.7 µm in the reference cell); the pair drawn before took each emitter up on single cuts, about 19 Ω a strap by the same sheet and via resistances. The extracted netlist carries no wiring resistance, so the gm above leaves out the 1.4 to 1.6 Ω that the check gives the emitter wiring; by 1/(1/gm + R) that is about 5% less gm at 1.5 mA.

### Known limitations of the pair

- The kit models mismatch as a random area for each device instance, with no gradient, so the common-centroid placement makes no difference in simulation. The sigma above changes by a few percent when the devices are numbered differently.
- Magic's extraction gives the npn wiring no resistance (above), so the systematic VBE difference cannot show a layout asymmetry, and the resistance check stands in with a first-order model: it takes the current of every unit as equal and the net as joined at one end.
- The crossover sits between the middle two units. A pattern whose left half holds more A than B units (BBAAAABBBAAB, for example) gives A and B the same counts on each track but sends different numbers of units through the crossover; the sweep draws only mirrored patterns, which never do.

### Resistor array

The bench drives 50 µA into the upper end of each resistor of the reference cell, with the lower ends at 0.45 V, where the equalizer's emitters sit, and the gate of the C switches 1.05 V above that. The cell is extracted with wire resistance. The switch's on-resistance is read as twice the difference between C and A, which share their unit size and bias, so it has no mismatch row.

| Figure | Project bound | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| R(A)/R(B) without mismatch | 0.995 to 1.005 | 1.0005 | 1.0005 | 1.0006 | 1.0005 | 1.0005 |
| Sigma of R(A)/R(B) − 1, 30 mismatch samples | at most 1.2% | 0.88% | | | | |
| R(A), two units in parallel | 470 to 650 Ω | 560.0 Ω | 616.0 Ω | 506.1 Ω | 607.9 Ω | 512.1 Ω |
| On-resistance of one C switch at VGS 1.05 V | 120 to 250 Ω | 175.3 Ω | 206.6 Ω | 154.5 Ω | 182.0 Ω | 180.5 Ω |

The kit's model gives a ratio of exactly 1, and the routing adds 0.05%, while a resistor that has lost one of its two units reads 0.5 or 2. The rppd mismatch card (`smm_rsh` 1.5%) predicts a sigma of 0.87%, so the 1.2% bound lies about three standard errors of a 30-sample sigma above it. One unit per resistor would predict 1.23%, so that error is caught only narrowly. The kit's corners (234 to 286 Ω/sq) give 503 to 617 Ω, and the value bound adds about 5% on each side, while a lost unit reads about 1100 Ω and an extra one about 370 Ω. The switch bound lies 21% above the slow corner, and a bypassed switch would read near 0.

The hand value of R(A), (260 Ω/sq · l/w + 2 · 35 Ω·µm/w) / 2 = 555.0 Ω, lies 1.1% above the bench on the schematic (548.8 Ω at tt), because the kit's model widens the body by 12 nm. `tests/resistor_array_value.test` holds the two within 5%. Extraction adds about 11 Ω for each resistor, part of which is Magic's poly-contact resistance, which the kit's rppd model already holds, so the extracted R(A) reads about 1% high.

### MiM bank

The bench drives the top plate of the reference bank with a unit AC voltage at 30 GHz for each of the 16 codes and reads its admittance. A switch that is on has its gate at 1.2 V, the rating of the lv nmos, and not at the 1.5 V supply. `benches/mim_bank_post.tcl` prints the capacitance of every code, the smallest, the mean step (the LSB), the least and largest step, and the Q of code 15. It stops on a capacitance or a Q that does not parse as a number (inf included), and on a negative Q, which would mean that the admittance has a negative real part, so power flows out of a passive bank and the deck or the model is wrong. Only a Q of nan is printed without a value, with its reason. The cell is extracted with wire resistance.

| Figure | Project bound | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| Capacitance with every switch off (code 0) | at most 55 fF | 46.15 fF | 48.14 fF | 44.16 fF | 47.78 fF | 44.39 fF |
| Mean step from code 0 to code 15 | 2.8 to 4.6 fF | 3.31 fF | 3.47 fF | 3.04 fF | 3.72 fF | 2.87 fF |
| Least step between adjacent codes | at least 1.8 fF | 2.30 fF | 2.44 fF | 2.07 fF | 2.62 fF | 1.96 fF |
| Largest step between adjacent codes | at most 7.5 fF | 5.22 fF | 5.39 fF | 4.86 fF | 5.75 fF | 4.62 fF |
| Q of code 15 | at least 5 | **4.64** | **3.81** | 5.55 | **4.41** | **4.73** |

The Q row is missed at four corners and stands on the pending list as `primitive:mim_bank_q`. The switches set it: switches of 6 µm for each unit in place of 4 µm give a Q of 5.42 at slow, but they raise the off capacitance to 56.95 fF and bring the mean step down to 2.60 fF at fast_hot, outside those rows. Which of the three gives way depends on the trim node of the block, so the unit and switch sizes are left to the block's sizing. A first layout had single via cuts on the bottom-plate drops and risers (22 Ω on bit 3, against 2.4 Ω now), which held Q at 2.5 to 3.4.

The bounds are set as follows. The bound on the smallest capacitance lies 14% above the slow-corner value, while the largest bit's switch stuck on reads 77.9 fF. The kit's card gives 6.32 fF for a unit, with ±10% at the corners, and units of half the area read 1.50 fF. A least step of 1.8 fF, about half the typical LSB, keeps the bank monotonic with a DNL no worse than −0.5 LSB, while a lost LSB unit reads 0.01 fF and half-area units 0.94 fF. The largest step of 7.5 fF, about 2.3 LSB at tt, catches a lost LSB unit (8.6 fF). The hand value of code 15, 15 units of 6.32 fF (1.5 fF/µm² and 0.04 fF/µm of perimeter), is 94.8 fF, and `tests/mim_bank_cap.test` holds the bench on the schematic within 10% of it.

### Mirror

The bench sources 100 µA into REF, holds OUT and REP at the tail's drain voltage `vd`, and drives G from an ideal amplifier that holds REF at the replica's drain voltage, as design review R8 asks for the block's tails. It runs at the slow corner with the supply at 1.35 V. The cell is extracted with wire resistance. A second copy with a plain diode reference is printed for comparison and judged by no row.

| Figure | Project bound | vd = 0.2 V | vd = 0.25 V |
|---|---|---|---|
| Output against four times the reference | within ±1% | 0.023% | 0.044% |
| Its sigma, 30 mismatch samples | at most 2.5% | 1.54% | 1.79% |
| The same with a diode reference (printed only) | | −21.0% | −14.7% |

The output and sigma come from `signoff sim` of the mirror bench at commit 506a432, after the sources moved from the ring to their own Metal2 bus, and `make test` at commit c6bd696 reads the same worst figures (0.044% and 1.79%). With the sources on the ring (commit 112cc6a) the output read −0.20% and −0.17%, and the sigma 1.22% and 1.40%. The extracted device order changed with the bus, so the two sets of samples are different draws. The kit's model gives −0.016% on the schematic, while a lost output finger reads −12.5%. A 300-sample run on the new cell gave a sigma of 1.40%, so the 2.5% bound lies 1.8 times above it, and a reference unit at a quarter of its area would read about 2.7%. `tests/mirror_ratio.test` holds the output on the schematic within 2% of the drawn ratio (16 µm against 4 µm), where a cell with half its output reads 2.

### Known limitations of the primitives

- The kit models mismatch for each device instance with no gradient, so the interleaving of the resistor array and the mirror and the common centroid of the pair make no difference in simulation.
- The resistor array joins the units of a letter in parallel only, every letter has the same count, and switches are chosen for a whole letter.
- The MiM bank's bits take whole columns in order and share no common centroid.
- The drawings take some offsets from what the kit's generators draw (pads, strips and gate lines). The mirror and the MiM bank stop if a generated cell differs, and the parameter sweep shows whether the other offsets still hold.
- The mirror bench holds REP with a source and drives G from an ideal amplifier. An amplifier offset of 10 mV between REF and REP costs about 1.3% of output current at 0.2 V.
- The mirror's drain straps (Metal2) and source strips (Metal1) are 0.26 um wide, one cut across, whatever the tracks and cuts, so a drain strip carries at most 0.52 mA and a source strip 0.26 mA by the tech LEF. The block's units carry 0.12 mA a drain strip.

## Verification

### Sign-off

`signoff/equalizer.toml` is the sign-off configuration. It includes `signoff/equalizer.limits.toml`, a copy of the locked specification (corners and rows), which is never edited here. To renew the copy, run `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.

### Unit tests

`tests/run.tcl` runs every `tests/*.test` file (tcltest) in its own interpreter, prints each result as it goes and ends with the line `N passed, N failed`. A test that fails by a wrong result and is listed in `tests/misses` with its reason is reported as a miss and does not fail the run. Every other outcome fails the run: an unlisted failure, a skipped test, a listed test that passes, a listed test that raises an error (a crash, an unknown command, a missing file, a failed set-up or clean-up), a file that stops before tcltest's summary, and a line of `tests/misses` without a reason, because a miss must be a wrong answer and not a check that could not run. For each file the runner also compares the results it read with tcltest's own count, and a case that tcltest counted but the runner did not read is a failure. A file that runs no case fails, and so does a file whose pass lines outnumber tcltest's count of passes (a line printed by the file itself), whose extra passes are not counted. A listed name that no test ran fails the run, whether no file defines it or the file that defines it ran without reaching it (a case in dead code). When you name test files (`tclsh tests/run.tcl figures.test`), a listed name that only a file left out defines is let stand, so the misses of other files stay valid. `tests/runner.test` runs the runner (`tclsh tests/run.tcl -misses FILE TEST...`) on the probe files `tests/cases/runner_*.test`, each with its own misses file: every fault probe must fail with its own line and a non-zero exit, and the clean probe must pass. One gap is left and listed: a listed case that expects a refusal (`-returnCodes error`) and crashes instead still counts as a miss, because tcltest reports the crash's message as the wrong result. Test inputs written for the project are in `tests/cases/`, and files taken from elsewhere in `tests/fixtures/`.

`make unit` builds what its tests read (netlists and the HBT pair's layout), so it runs alone on a fresh clone.

### Bench formulas

Each figure that a bench works out with its own formula is held by a unit test to a value that does not share the formula, tightly enough that a factor of 2 or a swapped sign fails. The test runs the bench's own deck, unchanged, on the schematic or on a stand-in cell of known value. The values below were printed by `tclsh tests/run.tcl bench_formulas.test mim_bank_cap.test` at commit 85ae073, at tt and 27 °C.

| Figure | Bench | Independent value | Tolerance | Test |
|---|---|---|---|---|
| Q of the MiM bank at code 15 | 5.278 | 5.082, from 1/(ωRC) with one 4 µm switch alone (165.2 Ω) and one unit by the kit's card (6.32 fF) | 10% | `q-max-hand-value` |
| `vbe_diff_mv` of the HBT pair bench | 4.980 mV | 5 mV, a source in series with the base of A in a stand-in pair | 2% | `vbe-diff-known-offset` |
| `mismatch_pct` of the resistor array bench | 1.000% | 1.0%, ideal resistors of 1010 Ω and 1000 Ω in a stand-in array | 0.1% | `mismatch-known-ratio` |
| `ratio_error_pct` of the mirror bench | 2.496% | 2.5%, a stand-in mirror of 41 units against 10 | 2% | `mirror-error-known-ratio` |
| `ron_ohm` of the resistor array bench | 173.5 Ω | 173.5 Ω, one 5 µm switch alone at 25 µA with its source at 0.45 V | 2% | `ron-single-switch` |
| pole of the P trim (`dz::figures::real_pole`) | 40.0 and 41.0 GHz | 1/(2πRC) of two RC networks simulated by ngspice, one behind a 1 GHz zero | 1% | `pole-rc-simulated` in `bench_trim.test` |

The poles and gains that `make sizing` and `make fault-model` print are measured by the procedures of `benches/block.tcl`. `tests/block_figures.test` runs them, in the order the two scripts use, on the tuning bench with a stand-in cell of known values in place of the block (`tests/cases/standin_equalizer.spice`, resistors, capacitors and controlled sources with the block's ports and probe nodes), and holds each figure within 1% of its hand value. The values below were printed by `tclsh tests/block_figures.test -verbose p` on the working tree of this change, whose cells equal those of commit 010568d.

| Figure | Procedure | Stand-in | Hand value |
|---|---|---|---|
| RL | `summing_node` | 100.0 Ω | 100 Ω, the load resistor |
| p3 | `summing_node` | 31.83 GHz | 1/(2π · 100 Ω · (30 + 20) fF), the bench's own 20 fF included |
| z1, p1 | `network` | 1.999, 21.99 GHz | 1/(2π R1 C1) and (R1 + R2)/(2π R1 R2 C1) |
| z2, p2 at Z code 0, 16, 31 | `transconductor` | 3.999, 6.063, 7.998 GHz and 43.99, 46.05, 47.99 GHz | 1/(2π Rs C) and (Rs + RE)/(2π Rs RE C), Rs falling with the code |
| DC transconductance at Z code 0, 16, 31 | `transconductor` | 0.9091, 1.317, 1.667 mS | G · RE/(Rs + RE), with its sign |
| A at ITUNE 50 and 100 µA | `lowpass_volts`, `lowpass_gain` | 1.101, 2.201 | the low-pass transconductance over the high-pass one at code 0 |

The impedance measurement leaves its current source off again, and a source left on (`alter iout ac=1`) turns the z2, p2, transconductance and A cases red, because every later measurement then sees the current as well as the input.

`tests/bench_scripts.test` runs the bench scripts themselves, as the sign-off runs them, on a second stand-in (`tests/cases/standin_bench.spice`) whose whole gain is proportional to absolute temperature and whose output still settles from an offset during the first judged PRBS7 period. The eye bench's printed height and width must equal `dz::eye::measure` of its own record from bit 127, which the settling offset tells from bit 128, and its `vcb_hp_min_v` must be the least value of both records. The hold bench runs on a header at 60 °C, and the 0.1 GHz value of each run of the chosen setting must read 27, −40 and 85 °C against the same setting run at 27 °C. The calibration is run with the trim and every AC run stubbed, and must measure the nine calibration codes at 2.5, 10 and 50 µA on `v(light)`. `tests/bench_session.test` holds `dz::session::cascade_runs` to 50 AC runs, the 51st refused, and to 60 points a decade from 0.1 to 60 GHz.

`tests/bench_trim.test` also holds the P trim itself to design review R2: with the stage-1 loads of the low-pass path shortened by a fifth, which puts its pole about 25% above p1, the trim at tt moves from code 8 to code 11 and lands at 45.24 GHz against a p1 of 45.63 GHz, as the design lands at 45.28 GHz (`trim-brings-pole-back`, `tclsh tests/run.tcl bench_trim.test` at commit 86af24c; the test allows 5%, about one code step).

The bank's Q on the schematic lies 3.9% above the hand value, because the switch's own junction and overlap capacitance shunts its channel. Note that the schematic meets the Q row at tt (5.28) and the extracted cell does not (4.64), so the extracted wiring costs about 12% of Q.

### Guard-ring check

The kit's DRC deck does not ask for a guard ring, so `checks/guard_ring.py` (KLayout Python, run with `$PYTHON_EXE`) does. It fails unless a closed ring of p+ active with contacts and Metal1 encloses every device of the cell and its Metal1 carries a port label.

A ring is one connected shape of substrate p+ active (Activ 1/0 in pSD 14/0, outside nSD and NWell), and a device counts as enclosed when it lies wholly inside one of its holes. The devices that the check knows are MOS gates, npn13G2 HBTs, rppd resistors and MIM capacitors. The ring needs at least one contact, Metal1 over a contact, and a Metal1 text (8/25) in the top cell on that metal, since the kit's LVS reads labels from that layer. The check exits with 0 on a pass, 1 on a failed check and 2 on a file that cannot be read.

Note that the npn13G2 PCell draws its own p+ ring around each device, without contacts. In a cell with several devices no such ring encloses them all, so it is never taken for the cell's ring, but a cell with a single npn13G2 whose own ring is contacted and labelled would pass without an outer ring.

### Faults

Each primitive has a fault in `tests/faults/`, a patch that removes its guard ring in a copy of the project. `signoff` plants each one, rebuilds the layout and expects `make check-rings` to fail with the check's message.

The equalizer has the two faults of the requirements, each a patch that `signoff` applies to a copy before it netlists the schematic again and runs the benches of one row. A fault counts as caught only when that row fails by value, and each row that a fault fails has its own entry in `signoff/equalizer.toml`.

- `tests/faults/halved_degeneration.patch` halves Rs of the high-pass pair at every Z code. It shortens the fixed rppd and the rppd of every switched segment (the segments by enough more that each halves with its unchanged switch), so Rs between the emitters falls from 1663 to 831 Ω at code 0 and from 182.5 to 91.2 Ω at code 31 at tt. `tests/fault_patches.test` simulates Rs at all 32 codes with and without the patch and holds it to half within 1%.
- `tests/faults/lowpass_sign_flip.patch` exchanges the two labels at the low-pass outputs where they join the summing node in the top sheet, so the low-pass path adds with the opposite sign.

The figures below come from `signoff run signoff/equalizer.toml` at commit ed1b555 (faults check, and the spec check for the figures without a fault).

| Fault | Row | Limit | Corners run | Without the fault | With the fault |
|---|---|---|---|---|---|
| halved degeneration | fn_low | at most 6 GHz | five | 3.51 to 4.95 | 4.40 to 6.17, fails at fast_hot |
| halved degeneration | xi_low | at most 0.4 | five | 0.227 to 0.283 | 0.280 to 0.365 (below), no longer fails (pending) |
| low-pass sign flip | cascade_peaking | at most 1.5 dB | five | 0.38 to 0.87 | 2.49 to 2.93, fails at all |
| low-pass sign flip | cascade_bandwidth | at least 14 GHz | five | 21.49 to 27.08 | 11.59 to 12.28, fails at all |
| low-pass sign flip | cascade_peaking_box | at most 1.5 dB | 8 VCSEL and corner pairs | 0.03 to 0.93 | 0.88 to 4.33, fails at 4 |
| low-pass sign flip | cascade_bandwidth_box | at least 14 GHz | 8 VCSEL and corner pairs | 20.87 to 27.88 | 8.82 to 16.61, fails at 4 |
| low-pass sign flip | cascade_peaking_cm, cascade_bandwidth_cm | as above | tt, slow, common mode ± 0.1 V | 0.65 to 0.85 dB, 21.28 to 24.64 GHz | 2.68 to 2.95 dB, 11.91 to 12.31 GHz, fail at all |
| low-pass sign flip | eye_height, eye_width | at least 0.5, 0.7 UI | tt, slow, fast, 100 and 500 mV | 0.709 to 0.881, 0.797 to 0.922 UI | −1.26 to −1.20, 0 UI, fail at all |
| low-pass sign flip | hold rows, −40 and 85 °C | 14 GHz, 1.5 dB | tt, ss, ff | 21.49 to 27.08 GHz, 0.38 to 0.87 dB | 11.59 to 12.28 GHz, 2.49 to 2.93 dB, fail at all |
| low-pass sign flip | fn_low, fn_high, xi_low, xi_high | as above | five | see Results | no figure at any corner, fail at all |

The halved degeneration is caught by fn_low at fast_hot alone, 3% past the row. After the resizing it no longer fails xi_low (0.280 to 0.365 against at most 0.4, where it read 0.408 at fast_hot before), so its entry `halved_degeneration_xi_low` stays with a row in `signoff/pending` that gives what the faulted copy reads. It fails none of the cascade, eye or hold rows, because the calibration finds a flat setting on a lower Z code. These figures with the halved degeneration, and its xi_low above, come from the benches run outside signoff, with the corners' headers, on a copy with the patch applied of the working tree whose cells became commit 129f9ec, its eye bench then at 0.5 ps steps (the cascade at every corner, with the box VCSELs and the shifted common mode, the eye and the hold: at least 20.93 GHz, at most 1.03 dB, eye height at least 0.730 and width at least 0.797 UI). With the sign flipped, the low-pass path subtracts, the calibration finds no setting within 1.5 dB and takes the least peaking one (Z code 31, ITUNE 50 µA), and every cascade row fails at every corner, VCSEL and common mode that it is held at. The eye bench then reads an output inverted against the bits (a negative height and no width), the hold rows fail at both temperatures, and the tuning bench finds no complex zero pair in any response at two corners and no xi = 0.45 or 8 GHz contour at the other three, so the four tuning rows fail by their missing figures.

`make fault-model` (`benches/fault_model.tcl`) works out the same rows from equations 3 and 4 of `model/equations.tcl`. It measures z1, p1, p3, z2 and p2 at every Z code and the low-pass gain A against ITUNE on the block without a fault at tt, applies each fault to these values (`dz::eq::halve_degeneration` doubles z2, keeps p2's offset above it and lowers A by the rise of the high-pass gain at DC, and `dz::eq::flip_lowpass` negates A), and runs the tuning bench's search and the cascade bench's calibration on the model. A setting can be given to see the model's cascade there. The table sets the model at tt (`make fault-model` at commit b1942d1, on seven Z codes) beside the benches at tt (the signoff run at commit b1942d1). On every Z code (`make fault-model` at commit 140696b), the model reads fn_high 15.16 GHz without a fault and 14.15 GHz with the halved degeneration, where the bench reads 18.87 GHz without it. The model's cascade, calibrated as the bench calibrates, takes Z code 8 at 14.95 µA (24.37 GHz, 0.47 dB, dip 0.33 dB) without a fault, Z code 0 at 14.95 µA (24.84 GHz, 0.79 dB) with the halved degeneration, and Z code 28 at 50 µA (14.36 GHz, 3.78 dB) with the sign flipped.

| Fault | Figure | Model, no fault | Bench, no fault | Model, fault | Bench, fault |
|---|---|---|---|---|---|
| halved degeneration | fn_low | 3.81 GHz | 3.80 GHz | 7.49 GHz | 5.85 GHz |
| | xi_low | 0.315 | 0.303 | 0.436 | 0.366 |
| | fn_high | 13.8 GHz | 17.29 GHz | 7.49 GHz | 15.66 GHz |
| | xi_high | 0.920 | 0.775 | 1.70 | 0.712 |
| low-pass sign flip, at Z code 6 and ITUNE 100 µA | cascade peaking | | | 2.93 dB | 2.89 dB |
| | cascade bandwidth | | | 12.49 GHz | 12.38 GHz |

The flip agrees within 1.4% in peaking and 0.9% in bandwidth. For the halved degeneration, the model moves fn_low and xi_low the same way as the bench but about 1.8 to 1.9 times as far, and it would fail xi_low at tt, where the bench does not. The difference lies in z2: the fault doubles z2 in the model, while the first-order fit of the faulted block's transconductance gives 1.71 times z2 at code 0 and 1.88 times at code 31. Measured on the faulted copy's own netlist (`tclsh benches/fault_model.tcl -netlist FILE` at commit b1942d1, with FILE the netlist of a copy with the patch applied), the model gives fn_low 6.03 GHz and xi_low 0.386, 3.1% and 5.5% above the bench. The model's upper ends (fn_high and xi_high) lie far from the bench even without a fault (fn_high 13.8 against 17.29 GHz), so they are not used to judge a fault. Their cause has not been looked into.

### Parameter sweep

`make sweep SEED=n COUNT=k` draws k random parameter sets of each primitive within its allowed ranges, builds each as a cell with the library and the EXTBlock step, and runs the kit's DRC and LVS on them with `signoff run build/sweep/sweep.toml --only drc,lvs`, a configuration that the sweep writes. The sets take the seeds n, n + 1 and so on, and `PRIMITIVES="mirror"` narrows the sweep to one primitive. It prints each failing set with its seed and the command that repeats it, and ends with the count of sets that passed. The sweep is a score for reviews and not a gate, so CI does not run it, but `tests/sweep.test` runs it with COUNT=1 and fails unless all five sets pass. The guard ring alone holds no device, which LVS refuses, so its sets draw the ring's reference cell at random sizes. At commit 3352530, where the sets span each primitive's whole allowed range, `make sweep SEED=1 COUNT=5` passed 25 of 25 sets and `make sweep SEED=100 COUNT=20` passed 100 of 100. An earlier run had found that the ring's reference cell broke the Metal1 area rule with an nmos of w 0.35 um, which is mended. With the HBT pair's buses crossed, `make sweep SEED=100 COUNT=40 PRIMITIVES=hbt_pair` at commit 0f5dbf8 passed 40 of 40 sets, with nx up to 9 and patterns up to 16 units. With the track widths and cuts as parameters, the MiM floor at 1.14 µm and the mirror's arrays without a reference, `make sweep SEED=700 COUNT=6` at commit 77ab575 passed 30 of 30 sets. The mirror's sets also draw its track widths and cuts over their whole ranges, and half of them are arrays without a reference from `dz::mirror_array`. At commit a07fff0, `make sweep SEED=1 COUNT=12 PRIMITIVES=mirror` passed 12 of 12 sets and `make sweep SEED=100 COUNT=30 PRIMITIVES=mirror` passed 30 of 30, of which 14 were arrays and 6 had a dummy inside the pattern. With the top of every switch's active within 20 µm of the ring and each source strap 0.22 µm or more from its gate strap, `make sweep SEED=1 COUNT=60 PRIMITIVES=resistor_array` at commit f5addb2 passed 60 of 60 sets, 40 of them with switches.

## Open items

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built yet, each with its reason. CI prints it. A row is removed when it is met.
