# Sizing of the equalizer at 1.5 V

The block is drawn in `cells/equalizer/` as four xschem sheets: the top (`equalizer.sch`) with the summing loads, the high-pass path (`eq_highpass.sch`), the low-pass path (`eq_lowpass.sch`) and the bias (`eq_bias.sch`). Every size lives in `cells/equalizer/params.tcl`, which xschem sources before it netlists, so `make build/netlist/equalizer.spice` writes the sized netlist and a layout script can source the same file.

The block is sized for use, not only for its small-signal rows. IBIAS and ITUNE are PTAT, the input swings up to 500 mV peak to peak differential at 40 Gb/s over a common mode of VDD − 0.2 V ± 0.1 V, and a setting calibrated once at 27 °C must hold from −40 to 85 °C. Each part must be calibrated on its own, because a setting found at one process corner fails the cascade rows on a part of another. The slow corner's setting leaves a fast part below the 14 GHz of the bandwidth row, and the settings of tt and of the fast corner make a slower part peak above the 1.5 dB of the peaking row.

## The circuit

Each path follows the plan. The high-pass path has the passive network (R1 in parallel with C1, R2 to VB) in front of a pair of two npn13G2 units of Nx = 2 a side, with split tails and Rs in parallel with Cs between the emitters. Rs is a fixed part in parallel with five segments of 1, 2, 4, 8 and 16 units, each switched by an nmos at its midpoint, where the differential signal has its virtual ground. The low-pass path has a degenerated stage 1 (Nx = 4, 0.5 mA a side) whose loads carry the P trim banks, and a stage 2 of two crossed pairs. The collectors of both paths meet in the rppd summing loads.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.5 V nominal |
| INP, INN | input | differential input, DC coupled, common mode VDD − 0.2 V ± 0.1 V, 100 to 500 mV peak to peak differential at the source |
| OUTP, OUTN | output | differential output at the summing loads |
| IBIAS | input | 100 µA at 27 °C, PTAT, sourced into the block |
| ITUNE | input | 0 to 100 µA at 27 °C, PTAT, sourced into the block |
| Z0 to Z4 | input | z2 code Z[4:0], Z0 the least significant bit, CMOS levels |
| P0 to P3 | input | low-pass pole trim code P[3:0], CMOS levels |

The bus ports are written Z0 to Z4 and P0 to P3 in the netlist, since brackets in node names are not safe in every tool of the flow.

The tuning DAC of the next release must deliver IBIAS and ITUNE as PTAT currents, their value at 27 °C times T/300.15 K. Every bench sources them so. With PTAT tails, gm = IC/VT of every pair holds over temperature, and so do p2 and A.

Every mirror but the ITUNE mirror is built from one unit nmos (sg13_lv_nmos, 4.5 µm by 0.25 µm, two fingers) that carries 100 µA at 27 °C at the reference's drain voltage. The reference takes IBIAS through a 5.0 µm rppd between its gate and its drain, so its drain sits at 0.27 to 0.37 V, near the tails' drains, in place of the replica amplifier of the plan. The VB generator is one unit pulling its current through a 4.0 µm rppd from VDD, so VB sits about 0.17 V below VDD at 27 °C. ITUNE enters its own reference, a unit of 2 µm by 0.5 µm with the same drain shift, and the in-phase stage-2 tail takes 13 such units. The trim banks use cap_cmim units of 1.15 µm by 1.15 µm, each with a 1 µm switch. The kit's least MIM width is 1.14 µm (MIM.a), but its DRC deck refuses an area under 1.30 µm² (MIM.f), which a 1.14 µm square misses at 1.2996 µm², so 1.15 µm is the least square on the 0.01 µm grid.

| Branch | Units | Current at 27 °C |
|---|---|---|
| high-pass tails | 2 × 15 | 2 × 1.5 mA |
| low-pass stage 1 tails | 2 × 5 | 2 × 0.5 mA |
| low-pass stage 2, pair A (in phase) | 1, plus 13 units of the ITUNE mirror | 0.1 mA + 13 × ITUNE |
| low-pass stage 2, pair B (anti-phase) | 1 | 0.1 mA |
| VB generator and reference | 1 + 1 | 0.2 mA |

A follows the difference of the two stage-2 tails, so it runs from zero at ITUNE = 0 to its top at 100 µA.

### What changed for use

| Size | Before | Now | Reason |
|---|---|---|---|
| mirror unit width (`eq_unit_w`) | 3 µm | 4.5 µm | tail headroom: the saturation voltage at 119 µA falls from 0.290 to 0.251 V at the slow corner |
| reference drain shift (`eq_shift_l`) | 5.8 µm | 5.0 µm | keeps the reference's drain near the tails' with the wider unit |
| VB resistor (`eq_vb_l`) | 7.0 µm | 4.0 µm | high-pass tail headroom: VB 88 mV higher at the Monte Carlo condition |
| stage-1 devices (`eq_lp_nx`) | Nx = 1 | Nx = 4 | stage-1 tail headroom, which follows the input and not VB: VBE falls by about 45 mV |
| stage-1 emitter resistor (`eq_rd_l`) | 1.15 µm | 3.0 µm | linear range of stage 1, and less swing into stage 2 |
| ITUNE mirror (`eq_lp2_tune_m`) | 5 units | 13 units | keeps the range of A with the lower stage-1 gain |
| ITUNE mirror unit (`eq_tune_w`, `eq_tune_l`) | the mirror unit | 2 µm by 0.5 µm | temperature hold, below |
| Rs segments (`eq_seg_l`) | 7.4 µm | 5.0 µm | raises z2 at the high codes, which the larger stage-1 devices had pulled xi_high down with |

The schematic changed in one place: the ITUNE reference and its output mirror take their own width and length (`eq_tune_w`, `eq_tune_l`), because no size of the shared unit could carry them.

The ITUNE mirror sets A, and the calibrated setting runs it at 5 to 20 µA. A unit of 3 µm by 0.25 µm is in weak inversion there, and its output drain sits about 0.2 V above its reference's, so DIBL adds current in a ratio that grows as the die cools. With PTAT bias that was the drift that remained. On the block before the resizing, at tt, the setting calibrated at 27 °C (Z 6, 13.5 µA) peaked 0.41 dB there and 0.73 dB at −40 °C, and 0.38 dB at −40 °C with the two devices of the ITUNE mirror alone held at 27 °C (their `trise`), while holding the resistors or the switches at 27 °C left it at 0.74 to 0.80 dB. A unit of 2 µm by 0.5 µm, with a third of the old width over length and twice its channel length, runs in moderate inversion at these currents with far less DIBL. The peaking of a setting calibrated at 27 °C now moves by at most 0.03 dB at −40 °C ([Temperature hold](#temperature-hold)).

The stage-1 devices trade headroom against the tuning range. Larger devices lower VBE, but their base-emitter capacitance feeds the emitters past the degeneration and pulls down xi_high at the slow corner (0.649 with Nx = 4 and segments of 7.4 µm, against 0.700 with Nx = 2, in runs with a 2.3 µm emitter resistor and the tuning bench). The shorter segments raise z2 at the high codes and win it back.

### Departures from the plan

- **Constant stage-2 current.** ITUNE is sourced into the block and adds to the in-phase tail. An nmos mirror cannot take the same current out of the anti-phase tail without a second sourced current, so the total of stage 2 rises by 1.3 mA from ITUNE = 0 to 100 µA at 27 °C.
- **Replica amplifier.** The reference's drain is shifted down by a resistor, as above, and not held by an amplifier.

The figures of the benches are also taken with a fit of order 5 over 6 (`benches/figures.tcl`), one order above the plan's 4 over 5. On the block of commit 1ea83c5, at Z code 16 and ITUNE 60 µA at tt, the order-4 fit left 1.1% error, above its 1% limit. Later blocks leave far less, and the case that expected the order-4 fit to be refused stands in `tests/misses`.

## Devices against the hand values

`make sizing` runs `benches/sizing.tcl`, which simulates the high-pass device (two units of Nx = 2 at 1.5 mA, VCE near 0.95 V) and its tail (15 units at VDS = 0.4 V) at 1 GHz, and sets each figure beside a hand value from the model card. The hand gm_eff is 1/(VT/IC + RE) with RE = 7.13 Ω × 4/Nx for each unit, both units in parallel, with the corner's scale and temperature coefficient. The hand base capacitance is tf · IC/VT plus the emitter and collector junctions at zero bias. The hand tail capacitance scales the 58 fF of an 80 µm tail in design review R7 to the 67.5 µm of the tail. The figures below come from `make sizing` at commit 129f9ec.

| Figure | tt simulated | tt hand | slow simulated | slow hand |
|---|---|---|---|---|
| gm_eff | 36.6 mS | 41.0 mS | 30.5 mS | 34.5 mS |
| Cpi + Cmu | 27.0 fF | 24.5 fF | 30.1 fF | 26.6 fF |
| tail drain capacitance | 50.8 fF | 48.9 fF | 50.4 fF | 48.9 fF |

The simulated gm lies 11% under the hand value at both corners, because the hand formula leaves out the base resistance and self-heating. The simulated figure is the one that the budget uses, as the plan asks.

## Poles

`make sizing` (commit 129f9ec) also runs the block at the trimmed P code. p1 is the pole of the probed base ratio, fitted as one real pole between 2 and 40 GHz, and the low-pass pole is that of the stage-1 ratio at the chosen code. z2 and p2 come from the high-pass transconductance, which is the output over the base voltage divided by the output impedance, with ITUNE at 0 so that the low-pass path is off. p3 is the pole of the output impedance to a differential current.

| Pole | tt | slow | slow_cold | Plan budget, tt | Plan budget, slow |
|---|---|---|---|---|---|
| p1 (network) | 45.3 GHz | 37.2 GHz | 38.6 GHz | 36 GHz | 30 GHz |
| low-pass stage 1, trimmed | 44.5 GHz (P = 1) | 37.3 GHz (P = 0) | 38.3 GHz (P = 0) | onto p1 | onto p1 |
| z2, Z code 0 to 31 | 2.00 to 14.4 GHz | 1.89 to 12.0 GHz | 1.69 to 12.3 GHz | 2.7 to 12.5 GHz | |
| p2, Z code 0 | 32.2 GHz | 28.2 GHz | 27.7 GHz | 48 GHz | 36.5 GHz |
| p2, Z code 16 | 40.3 GHz | 34.0 GHz | 34.2 GHz | | |
| p2, Z code 31 | 50.1 GHz | 40.6 GHz | 41.6 GHz | | |
| p3 | 27.8 GHz | 23.3 GHz | 24.4 GHz | 54 GHz | 46 GHz |

p3 fell from 37.1 to 27.8 GHz at tt with the resizing. VB now sits at the output common mode, so the high-pass pair's collector-base junctions carry less reverse bias and more capacitance, and the wider tails and larger stage-1 devices add their own. The trim now lands on P = 0 to 2 (8 and 9 before), because stage 1 with Nx = 4 carries more of its own capacitance. The cascade is judged on its bench and not on the budget, and still reaches 21.5 GHz at the slow corner with the reference VCSEL ([Rows on the schematic](#rows-on-the-schematic)).

## Headroom

The margin of a tail is its drain voltage less the saturation voltage (vdss) of a reference unit at the same gate voltage. The supply bench carries one such unit on IBIAS and one on ITUNE, both with their drains at 0.6 V, so the margin reads the same on an extracted netlist, whose devices are renumbered. The figures come from `signoff sim signoff/equalizer.toml supply --corner slow,slow_cold,tt --samples 0 --at vdd=1.35,1.5 --at cm_drop=0.1,0.2,0.3` at commit 129f9ec, at the highest-current setting (ITUNE 100 µA at 27 °C, every code bit set).

| Slow corner, 85 °C | 1.35 V, CM VDD − 0.3 V | 1.35 V, CM VDD − 0.2 V | 1.35 V, CM VDD − 0.1 V | 1.5 V, CM VDD − 0.2 V |
|---|---|---|---|---|
| VB | 1.112 V | 1.140 V | 1.168 V | 1.285 V |
| Saturation voltage of a unit, IBIAS 119 µA | 0.251 V | 0.251 V | 0.251 V | 0.251 V |
| Saturation voltage of an ITUNE unit, 119 µA | 0.426 V | 0.426 V | 0.426 V | 0.426 V |
| High-pass tail margin | 56 mV | 84 mV | 111 mV | 225 mV |
| Low-pass stage 1 tail margin | 43 mV | 140 mV | 237 mV | 287 mV |
| Low-pass stage 2 tail A margin | 90 mV | 85 mV | 82 mV | 229 mV |
| Low-pass stage 2 tail B margin | 351 mV | 347 mV | 344 mV | 491 mV |
| Largest VCE | 0.992 V | 0.891 V | 0.791 V | 0.889 V |

Every tail keeps its drain at least 43 mV above saturation at the Monte Carlo condition with the input common mode 0.1 V low, against the 30 mV of row `tail_margin`. Before the resizing the high-pass tail sat 65 mV and the stage-1 tail 53 mV inside saturation there. The stage-1 tail follows the input common mode at 1 V/V and VB follows it at about 0.28 V/V through R1. At −40 °C and 1.35 V, a combination that no corner or row names, the stage-1 tail keeps 29.9 mV with the common mode 0.1 V low, because VBE rises by more than the saturation voltage falls. At tt the same condition gives 46 mV.

VB now sits 43 mV above the output common mode at tt, so the high-pass pair runs with its collector-base junction slightly forward biased at DC. The eye bench records the least collector-base voltage over the whole 500 mV record with the input common mode 0.1 V high (row `hp_vcb`, at least −0.3 V). The npn13G2's current gain at 0.75 mA a device stays within 1% of its value at VCB = 0 down to VCB = −0.5 V at the slow corner (a DC sweep of one Nx = 2 device on the kit's models), so the bound keeps 0.2 V from the onset of saturation.

## Input range

`make compression` (`benches/compression.tcl`, commit 129f9ec) calibrates the cascade as the cascade bench does, then drives the input with a sine and takes the fundamental of the differential output at each amplitude. Amplitudes are peak differential at the source.

| Corner | Setting | Frequency | Small-signal gain | 1 dB point | At 250 mV |
|---|---|---|---|---|---|
| tt | P 1, Z 7, ITUNE 7.71 µA | 1 GHz | 0.0444 | compresses at 195 mV | −1.54 dB |
| tt | | 10 GHz | 0.0606 | expands at 391 mV | +0.54 dB |
| slow | P 0, Z 12, ITUNE 10 µA | 1 GHz | 0.0566 | compresses at 247 mV | −1.02 dB |
| slow | | 10 GHz | 0.0793 | beyond 400 mV | +0.32 dB |

Before the resizing the 1 GHz gain compressed by 1 dB at 141 mV at tt and 183 mV at the slow corner. The low-frequency gain still compresses by 1.5 dB at tt at the top of the input range, and the eye holds it: the eye rows judge what a receiver sees, and a compression of the settled levels is part of the settled swing that the height is taken over.

## Eye at 40 Gb/s

The eye bench calibrates as the cascade bench does, then sends three periods of 40 Gb/s PRBS7 (edges of 5 ps) through the block and the reference VCSEL, and judges the last two. The height is the lowest one less the highest zero at the best sampling instant, over the settled swing. The width is the span of sampling instants over which the eye is open at the middle of the settled levels. Beside it the same bits drive the reference VCSEL directly. The figures come from `signoff run signoff/equalizer.toml` at commit ed1b555.

| Corner | Setting | 100 mV: height, width | 500 mV: height, width | VCSEL driven directly |
|---|---|---|---|---|
| tt | Z 7, 7.71 µA | 0.839, 0.891 UI | 0.752, 0.813 UI | −0.106, closed |
| slow | Z 12, 10.0 µA | 0.881, 0.891 UI | 0.852, 0.797 UI | −0.106, closed |
| fast | Z 5, 5.95 µA | 0.862, 0.922 UI | 0.709, 0.797 UI | −0.106, closed |

The rows ask for a height of at least 0.5 and a width of at least 0.7 UI, so the least margins are 0.209 in height (fast, 500 mV) and 0.097 UI in width (slow and fast, 500 mV). Before the resizing, with PTAT bias and the present calibration, the fast corner read 0.487 and 0.703 UI at 500 mV (the eye bench at 0.5 ps steps on the cells of commit 870d749). With the input common mode 0.1 V high and 500 mV, the high-pass pair's collector-base voltage falls to −0.127 V at tt, −0.138 V at slow and −0.107 V at fast (row `hp_vcb`, at least −0.3 V), and the eye reads 0.747, 0.843 and 0.711.

## Temperature hold

The hold bench calibrates at 27 °C whatever the corner's temperature, then runs the same setting at −40 and 85 °C. The figures come from `signoff run signoff/equalizer.toml` at commit ed1b555.

| Process corner | Setting at 27 °C | 27 °C: bw, peaking | −40 °C: bw, peaking | 85 °C: bw, peaking |
|---|---|---|---|---|
| tt | P 1, Z 7, 7.71 µA | 24.51 GHz, 0.63 dB | 24.54 GHz, 0.65 dB | 24.69 GHz, 0.75 dB |
| ss (slow) | P 0, Z 12, 10.0 µA | 21.42 GHz, 0.78 dB | 21.49 GHz, 0.81 dB | 21.53 GHz, 0.87 dB |
| ff (fast) | P 2, Z 5, 5.95 µA | 26.79 GHz, 0.38 dB | 26.77 GHz, 0.38 dB | 27.08 GHz, 0.50 dB |

The peaking moves by at most 0.03 dB from 27 to −40 °C and by 0.09 to 0.12 dB from 27 to 85 °C, so each setting keeps at least 0.63 dB to the 1.5 dB of the rows. Before the resizing, with PTAT bias, the same runs moved the peaking by 0.33 dB from 27 to −40 °C at tt.

## Supply current and VCE

The supply bench runs at the highest-current setting and counts IBIAS and ITUNE with the current of the VDD pin. The hand sum of the mirrors is 100 µA × (2 × 15 + 2 × 5 + 1 + 1 + 1 + 1) plus ITUNE × (1 + 13), 5.8 mA at 27 °C, and PTAT with the bias. The bench reads 11% more at tt, because every mirror output sits at a higher drain voltage than its reference.

The figures come from `signoff run signoff/equalizer.toml` at commit ed1b555.

| Figure | tt | slow | fast | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|---|
| idd_ma | 6.47 mA | 7.77 mA | 4.99 mA | 4.75 mA | 8.27 mA | at most 10 mA |
| vce_max_v | 0.944 V | 0.889 V | 1.008 V | 1.017 V | 0.877 V | at most 1.5 V (stretch) |

The supply current is PTAT with the bias, so it is highest at 85 °C. The largest is 8.27 mA at fast_hot, 1.7 mA less than the row's limit.

## Rows on the schematic

`signoff run signoff/equalizer.toml` at commit ed1b555 holds every binding row on the schematic (the items ROW/schematic) at the five corners, the Monte Carlo row on 40 samples at the slow corner and 1.35 V, and every binding row of the project's own. The tuning bench reads every Z code. The margin column gives the least distance to the limit over the corners, as a share of the limit.

| Row | Limit | tt | slow | fast | slow_cold | fast_hot | Least margin |
|---|---|---|---|---|---|---|---|
| fn_low | at most 6 GHz | 4.33 | 3.51 | 4.95 | 3.66 | 4.66 | 17% (fast) |
| fn_high | at least 10 GHz | 16.96 | 15.41 | 19.54 | 15.00 | 18.88 | 50% (slow_cold) |
| xi_low | at most 0.4 | 0.251 | 0.230 | 0.277 | 0.227 | 0.283 | 29% (fast_hot) |
| xi_high | at least 0.7 | 0.960 | 0.816 | 0.758 | 0.810 | 0.744 | 6.3% (fast_hot) |
| cascade bandwidth | at least 14 GHz | 24.51 | 21.53 | 26.77 | 21.49 | 27.08 | 53% (slow_cold) |
| cascade peaking | at most 1.5 dB | 0.63 | 0.87 | 0.38 | 0.81 | 0.50 | 0.63 dB (slow) |
| cascade dip (printed, no row) | | 0.83 | 0.28 | 0.82 | 0.26 | 0.75 | |
| supply current | at most 10 mA | 6.47 | 7.77 | 4.99 | 4.75 | 8.27 | 17% (fast_hot) |

At the slow corner and 1.35 V, the cascade bench calibrates each of 40 mismatch samples at 1.35 V, and all 40 read a cascade bandwidth of 12 GHz or more. The least of them reads 19.52 GHz, and the largest peaking of any sample is 0.98 dB. A setting calibrated at 1.5 V and held at 1.35 V peaks above the 1.5 dB of the peaking row at the slow corner.

The rows of the project's own, binding:

| Row | Limit | Where | Worst | Margin |
|---|---|---|---|---|
| cascade bandwidth, box VCSELs | at least 14 GHz | tt and slow, wn/2π 6 and 10 GHz by xi 0.4 and 0.7 | 20.87 GHz (slow, 6 GHz, 0.4) | 49% |
| cascade peaking, box VCSELs | at most 1.5 dB | the same | 0.93 dB (slow, 6 GHz, 0.4) | 0.57 dB |
| cascade bandwidth, input common mode VDD − 0.1 and − 0.3 V | at least 14 GHz | tt and slow | 21.28 GHz (slow, − 0.3 V) | 52% |
| cascade peaking, the same | at most 1.5 dB | tt and slow | 0.85 dB (slow, − 0.1 V) | 0.65 dB |
| eye height | at least 0.5 | tt, slow and fast at 100 and 500 mV | 0.709 (fast, 500 mV) | 42% |
| eye width | at least 0.7 UI | the same | 0.797 UI (slow and fast, 500 mV) | 14% |
| high-pass VCB, input common mode VDD − 0.1 V, 500 mV | at least −0.3 V | tt, slow and fast | −0.138 V (slow) | 0.162 V |
| hold bandwidth at −40 and 85 °C | at least 14 GHz | tt, ss and ff, calibrated at 27 °C | 21.49 GHz (ss, −40 °C) | 53% |
| hold peaking at −40 and 85 °C | at most 1.5 dB | the same | 0.87 dB (ss, 85 °C) | 0.63 dB |
| tail margin | at least 30 mV | slow, 1.35 V, input common mode VDD − 0.3 V | 43.0 mV (low-pass stage 1) | 13 mV |

The tightest binding margins are xi_high at fast_hot (6.3% above its limit) and the tail margin of the low-pass stage 1 (13 mV above its 30 mV), both of which the resizing traded for the headroom and the input range. With a VCSEL at each corner of the (wn, xi) box, the calibrated settings were:

| VCSEL | tt: bw, peaking | slow: bw, peaking |
|---|---|---|
| 8 GHz, 0.45 (reference) | 24.51 GHz, 0.63 dB | 21.53 GHz, 0.87 dB |
| 6 GHz, 0.4 | 21.98 GHz, 0.83 dB | 20.87 GHz, 0.93 dB |
| 6 GHz, 0.7 | 25.47 GHz, 0.59 dB | 23.53 GHz, 0.82 dB |
| 10 GHz, 0.4 | 23.58 GHz, 0.03 dB | 22.32 GHz, 0.52 dB |
| 10 GHz, 0.7 | 27.88 GHz, 0.77 dB | 25.71 GHz, 0.26 dB |

Of the project's stretch rows, the edges of the (wn, xi) box at 6 GHz and the lower edge at 10 GHz are met at every corner. The upper edge at 10 GHz is met at four corners and missed at the slow corner (0.684 against 0.7), which stands in `signoff/pending`. The cascade bandwidth at the slow corner (21.53 GHz against 18) and the largest VCE (1.017 V at slow_cold, against 1.5 V) are met.

## What the layout must carry

The primitives draw every size of the block. `dz::mim_bank` takes the trim units (`trim_bank` holds the block's bank), and `dz::mirror` draws the tails as arrays of outputs whose references sit in the bias cell (`hp_tails`, `lp_tails` and `tune_tails`). Their tracks and cuts carry the largest branch currents, which `make branch-currents` takes from the supply bench and `make check-current` holds to the kit's tech LEF ([layout.md](layout.md)). The supply bench's margins read the tails' drains, so those nets must be labelled in the top cell of the layout.
