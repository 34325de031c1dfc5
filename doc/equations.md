# Equations of the equalizer

The equalizer sums a low-pass path of gain A and pole p1 with a high-pass path of DC gain z1/p1, zeros z1 and z2 and poles p1 and p2. The sum has a pair of complex zeros whose natural frequency and damping follow equations 3 and 4 of "A 40-Gbps 0.5-pJ/bit VCSEL Driver in 28nm CMOS with Complex Zero Equalizer" (Section II). When they equal those of the VCSEL (equation 1), the VCSEL's poles cancel and the cascade keeps only the real poles of the equalizer.

The SiGe version adds two things to the paper's model. The summing node has no inductor, so a third real pole p3 is common to both paths and divides the whole of He(s) by (1 + s/p3). The degeneration pole of the high-pass pair moves with z2, as p2 = z2 + gm_eff/(2 Cs + Cpi + C_tail), because z2 is tuned by switching Rs while Cs stays fixed. The model carries this as p2 = z2 + offset, where the offset is fixed by the value of p2 at the reference setting.

## Using the model

The model is the Tcl package `deltazeros::model` in `model/`. Every frequency that it takes or returns is f = ω/2π in GHz.

    lappend auto_path /path/to/delta-zeros/model
    package require deltazeros::model
    dz::eq::natural 25 30 1 3 2          ;# wn 12.369... xi 0.3638...

| Procedure | Returns |
|---|---|
| `dz::eq::natural p1 p2 z1 z2 A` | wn and xi of the zeros (equations 3 and 4) |
| `dz::eq::inverse wn xi p1 p2 z1` | z2 and A that place the zeros at wn and xi, with p2 fixed |
| `dz::eq::inverse_tracking wn xi p1 offset z1` | z2, A and p2, with p2 = z2 + offset |
| `dz::eq::equalizer params f` | He(j f) as the two paths summed, with p3 where `params` holds it |
| `dz::eq::equalizer_factored params f` | He(j f) as written in equation 2 |
| `dz::eq::vcsel vcsel f` | the VCSEL of equation 1, `vcsel` a dict of wv, xi and gain |
| `dz::eq::cascade params vcsel f` | the equalizer followed by the VCSEL |
| `dz::eq::bandwidth response ?fmax?` | bw_ghz and peaking_db of a response command, relative to its value at 0.1 GHz |
| `dz::fit::response samples ?options?` | the rational fit of samples {f re im}, described below |
| `dz::fit::response_file path ?options?` | the same for an ngspice `wrdata` file (Hz, real, imaginary) |

`params` is a dict with the keys p1, p2, z1, z2, A and, optionally, p3. A complex value is a list {re im}. A value that is no number, a pole at zero and a target that no positive z2 reaches stop with a message that names the value.

## The example of Fig. 4

`make study` recomputes the example of Fig. 4 (p1 = 25, p2 = 30, z1 = 1, z2 = 3 GHz, A = 2) from equations 3 and 4. The figure's caption quotes wn = 2π·12 GHz and xi = 0.45 for the same values. The caption's values are context only and no code is fitted to them. The table comes from `make study` at commit 0c63ea6.

| Figure | Recomputed | Caption | Difference |
|---|---|---|---|
| wn/2π | 12.3693 GHz | 12 GHz | +0.369 GHz (+3.1%) |
| xi | 0.3638 | 0.45 | −0.0862 (−19.2%) |

The recomputed values follow by hand as wn/2π = sqrt(1·3 + 2·25·3) = sqrt(153) GHz and xi = (1 + 3 + 2·3·25/30)/(2 sqrt(153)) = 9/(2·12.369). `tests/equations.test` holds the code to them.

## Corner study

`make study` also takes the plan's pole budget at tt and at the slow corner, sets the zeros on the reference VCSEL (wn = 2π·8 GHz, xi = 0.45) and computes the cascade of equalizer and VCSEL. The figures below come from `make study` at commit 0c63ea6.

| Corner | z1 | p1 | p2 | p3 | z2 | A | p2 − z2 | Bandwidth | Plan | Peaking |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.00 GHz | 36 GHz | 48 GHz | 54 GHz | 4.970 GHz | 0.330 | 43.03 GHz | 22.59 GHz | 22.6 GHz | 0.000 dB |
| slow | 0.83 GHz | 30 GHz | 36.5 GHz | 46 GHz | 4.724 GHz | 0.424 | 31.78 GHz | 18.39 GHz | 18.3 GHz | 0.000 dB |

The slow-corner cascade clears the 17.5 GHz that the plan asks of the model by 0.89 GHz. With the zeros on the VCSEL poles the cascade has no peaking, since only the three real poles remain.

The z2 and A that every target needs are listed below for both forms of p2. The binding rows are the line wn/2π = 6 to 10 GHz at xi = 0.45 and the line xi = 0.4 to 0.7 at wn/2π = 8 GHz. The whole box is wn/2π from 6 to 10 GHz by xi from 0.4 to 0.7.

| Targets | p2 | tt z2 | tt A | slow z2 | slow A | Both corners z2 | Both corners A |
|---|---|---|---|---|---|---|---|
| binding rows | fixed | 3.73 to 9.06 GHz | 0.169 to 0.432 | 3.67 to 8.82 GHz | 0.214 to 0.572 | 3.67 to 9.06 GHz | 0.169 to 0.572 |
| binding rows | z2 + offset | 3.71 to 9.15 GHz | 0.167 to 0.428 | 3.64 to 8.98 GHz | 0.210 to 0.565 | 3.64 to 9.15 GHz | 0.167 to 0.565 |
| whole box | fixed | 3.11 to 11.15 GHz | 0.119 to 0.525 | 3.05 to 10.67 GHz | 0.150 to 0.708 | 3.05 to 11.15 GHz | 0.119 to 0.708 |
| whole box | z2 + offset | 3.09 to 11.37 GHz | 0.119 to 0.525 | 3.01 to 11.05 GHz | 0.149 to 0.710 | 3.01 to 11.37 GHz | 0.119 to 0.710 |

The plan gives z2 from 3.6 to 9.1 GHz and A from 0.14 to 0.58 for the binding rows, and z2 from 3.0 to 11.2 GHz and A from 0.10 to 0.71 for the whole box. The study agrees on z2 and on the top of A. Its least A is higher (0.167 against 0.14, and 0.119 against 0.10), because the study covers tt and slow only, while the plan's figures also hold other corners. Every range lies inside the span of Z[4:0] (2.7 to 12.5 GHz) and of ITUNE (A from 0.08 to 0.80). With p2 moving with z2 the top of z2 rises by 0.2 GHz, which still leaves 1.1 GHz of the Z span above it.

## The fit

A bench's response is reduced to wn and xi by a rational fit. `dz::fit::response` takes the samples from 0.1 to 40 GHz and fits a numerator of order 4 over a denominator of order 5, in x = j f/10 GHz with the denominator's constant term set to 1. The first pass is linear least squares weighted by 1/|H|, so that the error is relative at every frequency. Eight Sanathanan–Koerner passes follow, each weighted by the inverse of the last denominator. The solver is a QR factorisation with column pivoting, and columns that depend on the others within 1e-11 are set to zero, because a response of lower order than the fit (the bare example of Fig. 4, for instance) has a whole family of exact solutions. Zero and pole pairs that cancel within 0.1% are then dropped.

The result is a dict with `status`, `reason`, `error`, `zeros` and `poles`, and with `wn` and `xi` only when the status is `ok`:

| Status | Meaning |
|---|---|
| `ok` | exactly one complex zero pair lies below 20 GHz and the fit error is within the limit |
| `no_pair` | no complex pair lies below 20 GHz (real zeros, as with the low-pass sign flipped), or more than one does |
| `above_limit` | the fit error is above the acceptance limit |

The fit error is the largest of |fit − H|/|H| over the samples in the band, and the acceptance limit is 1%. It was set from the response of design review R1: the plan's model at tt, set for the reference VCSEL, with two more real poles at 95 and 110 GHz and 0.5 ps of delay. That response fits with an error of 2.5e-5% and gives wn/2π = 8.0000 GHz and xi = 0.4500 (`tclsh tests/run.tcl fit.test` at commit 0c63ea6, which prints the error), so the limit leaves more than a factor of 100 for the poles of an extracted circuit. A 3% ripple, which no rational function of this order follows, is refused. `dz::fit::read_response` refuses a missing or empty file, a line without exactly three numbers, and a frequency that does not rise, each with the file and line.

`tests/fit.test` holds the fit to hand values and to a second simulation:

| Case | Expected |
|---|---|
| example of Fig. 4, sampled from the equations | wn/2π = 12.369 GHz and xi = 0.3638, within 0.1% |
| review response of R1 | wn/2π = 8 GHz and xi = 0.45, within 0.01%, error at least 100 times under the limit |
| the limit set just under and just over the review response's error | refused, then accepted |
| low-pass sign flipped | `no_pair`, no wn or xi, no error |
| one pair at 19.8 GHz, one at 20.2 GHz | taken, not taken |
| two pairs below 20 GHz, in both orders | `no_pair` |
| RLC notch simulated by ngspice (`tests/cases/fit_rlc.spice`) | wn/2π = 1/(2π sqrt(LC)) = 7.9978 GHz and xi = (R/2) sqrt(C/L) = 0.4498, within 0.2% (the fit gave 7.9978 GHz and 0.4498 in the same run) |
| missing, empty and garbled files | an error that names the file and line |

## Figures of the benches

The Tcl package `deltazeros::figures` in `benches/` turns the responses that a bench writes into the figures of the specification's rows. It never runs ngspice. A run folder holds `points.txt`, one line for each AC run, giving the Z code, ITUNE in µA and the response file (ngspice `wrdata`, Hz, real, imaginary):

    # z_code itune_ua file
    12 40 tuning_z12_i40.dat

Two scripts read such a folder and print each figure as `name = number`:

| Script | Prints |
|---|---|
| `tclsh benches/tuning_post.tcl DIR` | fn_low_ghz, fn_high_ghz, xi_low, xi_high |
| `tclsh benches/cascade_post.tcl DIR` | bw_ghz, peaking_db, dip_db, the chosen z_code and itune_ua, and bw_pass where `SIGNOFF_BW_FLOOR_GHZ` is set |

A figure without a value (no contour, no fit, a cascade that never falls 3 dB within the sweep) is left out, and a line such as `no fn_low_ghz: no xi 0.45 contour on any Z code` says why. The script still exits with 0, so the row fails by its missing value (design review R4). A missing folder or file, a `points.txt` without points, a line that does not parse, a response file that cannot be read and a response that the fit cannot take (fewer than ten samples between 0.1 and 40 GHz) are broken input: the script prints the file and line on stderr and exits with 1.

**Tuning.** Every response is fitted as above, but with one more spare pole and zero (order 5 over 6, `dz::figures::fit_options`), because the first sized block's response left 1.1% error at order 4 over 5 ([sizing.md](sizing.md) says how much the present block leaves). For each Z code the points are taken in order of ITUNE, and where xi − 0.45 changes sign between two neighbours, ITUNE and wn are interpolated linearly to the crossing. fn_low_ghz and fn_high_ghz are the least and the greatest wn over these crossings on every code. xi_low and xi_high come the same way from the crossings of wn/2π = 8 GHz. `dz::figures::tuning_search` runs a grid of Z codes and ITUNE values through a measurement command and then refines each of the four ends by bisection in ITUNE, a fixed count of midpoints per end (design review R10). A coarse bracket on another Z code can read beyond the refined value, so after each bisection the end is looked up again and, where it has moved to an unrefined code, bisected there too, on at most three codes. The search therefore takes the grid plus 4 to 12 times the count of midpoints, and it says so when an end is left on a coarse bracket. A live bench calls it with a command that runs one AC analysis and fits the result, and writes every point to `points.txt`, so the post script reads the refined points back.

The search bisects in ITUNE only, so every Z code must be on the grid. On the test model of `tests/figures.test` (p1 = 36, p2 = 48, z1 = 1 GHz, Z codes spread geometrically over 2.7 to 12.5 GHz, A from 0.08 to 0.80), every code at ITUNE 0 and 100 µA with 8 midpoints lands within 1e-4 of the closed form in 112 runs. With only the codes 0, 8, 16, 24 and 31 it misses fn_high_ghz, which lies on code 22 (15.12 GHz), and reads 9.82 GHz. That case and a second one, where every coarse bracket reads beyond its refined value, stand in `tests/misses`.

**Cascade.** bw_ghz is the first frequency at which the response falls 3 dB below its value at 0.1 GHz, interpolated between samples in log f and dB, and peaking_db is the largest rise above that value among the samples. Since the peak is not interpolated, it reads low between samples: at 20 points a decade a second order reads 0.018 dB low at xi = 0.3 and 0.005 dB low at xi = 0.45 (`tclsh tests/run.tcl figures.test` at commit a95eaeb, test `figures-peaking-sampled`), so a cascade bench must sample its peak densely. dip_db is the deepest fall below the 0.1 GHz value at any sample under the last local maximum before the first sample below −3 dB, and 0 where the response has no local maximum there (design review U4). A local maximum is a sample above the one before it and not below the one after it. A response that peaks near 100 MHz, falls 2.4 dB at 6 GHz and recovers to −0.3 dB reads a dip of 2.4 dB, not 0. Where the response never falls below −3 dB, its last sample counts as a local maximum if it lies above the one before it, because the response then recovers beyond the sweep. A response that falls 2.5 dB and climbs back until 60 GHz therefore reads a dip of 2.5 dB and loses to a flat setting, where it would otherwise read 0 and rank above every bandwidth. The bench also takes the same dip over the whole sweep (sweep_dip_db), which sees a dip that falls through −3 dB and recovers. After a crossing only a local maximum inside the sweep closes that dip, because a rise at the last sample may be feedthrough. That figure steers the search below and is not printed.

`dz::figures::choose` applies the calibration rule of the plan. It takes the setting with the largest bandwidth whose response stays within 1 dB of its 0.1 GHz value in band (peaking_db and dip_db both at most 1 dB), else the widest within 1.5 dB, else the one with the least peaking. The cascade rows allow 1.5 dB of peaking, so a flat setting leaves 0.5 dB for drift after the calibration. The 1 dB and the 1.5 dB each stand once, as `dz::figures::flat_limit_db` and `dz::figures::peaking_limit_db`, which the cascade bench, its post script and `make fault-model` all read. The rule needs no fit, so a cascade with real zeros (the low-pass sign flipped) still gets every figure (design review R3). bw_pass is 1 where bw_ghz is at or above the floor and 0 below it.

Note that a setting whose response falls through −3 dB inside its dip has no local maximum before its crossing, so its dip_db reads 0 and it counts as flat with a bandwidth of a few GHz. Such settings exist at the highest ITUNE on every code, so the relaxation to 1.5 dB is taken only where no setting at all stays within 1 dB. The search below must therefore find a wide flat setting itself.

`dz::figures::calibrate` finds the setting without knowledge of the VCSEL. It measures every fourth Z code and code 31 at ITUNE 2.5, 10 and 50 µA (`dz::figures::calibration_codes` and `calibration_itunes`). On each code the peaking falls as ITUNE rises, and the widest flat setting lies where it falls to 1 dB, unless the response dips too far there. The best coarse code is the one whose coarse point just below that fall is widest among those that dip no more than 1 dB, or, where no code has such a pair, the code of the setting that `choose` takes. ITUNE is bisected on it in four geometric steps between the two coarse values, for the least ITUNE within 1 dB of peaking. The dip at that ITUNE (over the whole sweep) decides the next code. A higher Z code gives a shallower dip, so the second code lies one coarse step above a code that dips more than 1 dB and one step below a flat one. The third code is read off a straight line through the logarithms of the first two dips, and is bisected in the bracket of the nearest coarse code. Between a flat code and one that dips too far, it is where the line reaches 1 dB, taken on the flat side. Below two flat codes it is where the line reaches 1 dB, at most two coarse steps down. Above two codes that dip too far it is where the line reaches 0.5 dB, with no bound. Where the dip shrinks slowly at first, that line runs past the first flat code and costs about 0.3 GHz a code (2.4 GHz at the slow corner with a VCSEL of 10 GHz and xi 0.7, `calibration-third-overshoot` in `tests/misses`). A bound of two coarse steps stopped on code 20 at the slow corner and 1.35 V with xi 0.7, which dips 1.01 dB, so no wide setting was flat and the calibration took one of 9.33 GHz. Where every coarse point of a code peaks more than 1 dB, its bracket is the pair that falls onto the least peaking point, because the low-pass path can raise a hump above 1 dB again at 50 µA and hide a flat valley between two coarse values. This happens under the halved degeneration at the slow corner with a VCSEL of 6 GHz and xi 0.4, where Z code 0 peaks 2.34 dB at 10 µA and 1.04 dB at 50 µA, and the bisection finds 0.58 dB and 21.3 GHz at 12.2 µA (`signoff sim signoff/equalizer.toml cascade --corner slow --samples 0 --at vcsel_wn_ghz=6 --at vcsel_xi=0.4` on a copy with `tests/faults/halved_degeneration.patch` applied whose benches and cells equal those of commit f75d3ea). Without that bracket the calibration took 7.07 GHz there. With the P trim and its check this takes at most 47 AC runs. The plan bisects the best coarse code and its neighbours; the codes here are chosen from the dips found, because the coarse point below the fall of peaking often lies far below it and dips less than the setting found by bisection, so the best coarse code tends to lie below the best code.

**Eye.** The package `deltazeros::eye` (`benches/eye_diagram.tcl`) gives PRBS7 (x^7 + x^6 + 1, 64 ones and 63 zeros, runs of 7 ones and 6 zeros), the piecewise-linear source of a bit list, and the eye of a record against the bits that were sent. The record is interpolated at every instant k T + d for each judged bit k, for latencies d from 0 to 4 T in steps of T/64. The best latency has the largest difference between the lowest one and the highest zero. The height is that difference over the settled swing, the difference of the record's mean over the last quarter of the longest run of ones and of zeros. The width is the span of latencies around the best one at which every one lies above and every zero below the middle of the settled levels. A pure delay reads a height of 1. A first-order channel of time constant τ driven by bits of period T reads 1 − 2 e^(−T/τ), because the worst one follows the longest run of zeros and the worst zero the longest run of ones, each sampled at the end of its bit (0.7293 at τ = T/2). An output inverted against the bits reads a negative height and no width. An output whose settled swing is under 0.1 mV (`dz::eye::swing_floor`) does not respond and is refused, so that a dead output with a little noise is never divided by its noise. The least settled swing of a working output is 3.6 mV, at the fast corner with 100 mV in (`signoff run signoff/equalizer.toml` at commit e2256e7), and ngspice resolves voltages to 1 µV.

**Input range.** `make compression` (`benches/compression.tcl`) drives the calibrated cascade bench with a sine at 1 and 10 GHz and takes the fundamental of the differential output by a DFT over whole periods (`deltazeros::compression`, `benches/compression_figures.tcl`). The 1 dB point is the first amplitude, interpolated in dB, at which the gain has moved 1 dB either way from its value at 10 mV.

## Reference VCSEL

`benches/vcsel.spice` holds the reference VCSEL as the subcircuit `vcsel inp inn out`, with the parameters `wv_ghz` (8), `xi` (0.45) and `gain` (1). A VCVS drives a series R-L-C whose capacitor voltage is buffered to the output, so wn = 1/sqrt(LC) and xi = (R/2) sqrt(C/L). It is an ideal element and belongs to the benches only. The cascade bench sets it from the deck parameters `vcsel_wn_ghz` and `vcsel_xi`, which a row sets with `at`; signoff passes them as `SIGNOFF_VCSEL_WN_GHZ` and `SIGNOFF_VCSEL_XI`. signoff also defines them in its header, and ngspice takes the last definition, so the bench writes the same values on its own `.param` lines. A value that is not a positive number stops the bench. Instantiate the subcircuit with other values to model another VCSEL:

    .include benches/vcsel.spice
    Xvcsel outp outn light vcsel wv_ghz=10 xi=0.3

## Tests

| File | Holds |
|---|---|
| `tests/equations.test` | the example of Fig. 4 against the hand values, the inverse against its closed form, both forms of He(s) against each other, the VCSEL at wv, bandwidth and peaking against closed forms, refused input |
| `tests/fit.test` | the cases of the fit table above |
| `tests/figures.test` | bandwidth and peaking against the closed forms of two real poles and of an underdamped second order, the dip against a notch worked by hand and the response of design review U4, the calibration rule at 1 dB and 1.5 dB and just above each and with unequal settings in both orders, bw_pass at the floor and just below, least and greatest contour points in both orders, the bisection against closed-form ends, a tuning map without an xi = 0.45 contour, both scripts on model folders and on eleven kinds of broken input |
| `tests/calibration.test` | the cascade calibration on a model: the settings it measures, a best code at either end of the Z range, the bench's run budget and one run short of it, the choice of bracket, code and edge with unequal values in both orders, and broken input |
| `tests/eye.test` | PRBS7 and its source, the eye of a pure delay (height 1) and of a first-order channel against 1 − 2 e^(−T/τ) at three time constants, the height and width just past 0.5 and 0.7 UI, ones and zeros swapped in the record and in the bits, the least one, the greatest zero and the best latency in both orders, a record too short for one period, garbled samples |
| `tests/compression.test` | the fundamental of a sine on an uneven time grid, with a third harmonic beside it, the 1 dB point of a compressing and of an expanding table worked by hand, the first crossing in both orders, and broken input |
| `tests/vcsel.test` | the subcircuit simulated by ngspice against equation 1 within 0.1% in magnitude and 1 mrad in phase, at the default values and at wv = 10 GHz, xi = 0.3, gain = 2 |
