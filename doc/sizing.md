# Sizing of the equalizer at 1.5 V

The block is drawn in `cells/equalizer/` as four xschem sheets: the top (`equalizer.sch`) with the summing loads, the high-pass path (`eq_highpass.sch`), the low-pass path (`eq_lowpass.sch`) and the bias (`eq_bias.sch`). Every size lives in `cells/equalizer/params.tcl`, which xschem sources before it netlists, so `make build/netlist/equalizer.spice` writes the sized netlist and a layout script can source the same file.

## The circuit

Each path follows the plan. The high-pass path has the passive network (R1 in parallel with C1, R2 to VB) in front of a pair of two npn13G2 units of Nx = 2 a side, with split tails and Rs in parallel with Cs between the emitters. Rs is a fixed part in parallel with five segments of 1, 2, 4, 8 and 16 units, each switched by an nmos at its midpoint, where the differential signal has its virtual ground. The low-pass path has a degenerated stage 1 (Nx = 1, 0.5 mA a side) whose loads carry the P trim banks, and a stage 2 of two crossed pairs. The collectors of both paths meet in the rppd summing loads.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.5 V nominal |
| INP, INN | input | differential input, DC coupled, common mode VDD − 0.2 V |
| OUTP, OUTN | output | differential output at the summing loads |
| IBIAS | input | 100 µA sourced into the block |
| ITUNE | input | 0 to 100 µA sourced into the block |
| Z0 to Z4 | input | z2 code Z[4:0], Z0 the least significant bit, CMOS levels |
| P0 to P3 | input | low-pass pole trim code P[3:0], CMOS levels |

The bus ports are written Z0 to Z4 and P0 to P3 in the netlist, since brackets in node names are not safe in every tool of the flow.

Every mirror is built from one unit nmos (sg13_lv_nmos, 3 µm by 0.25 µm, two fingers) that carries 100 µA at the reference's drain voltage. The reference takes IBIAS through a 5.8 µm rppd between its gate and its drain, so its drain sits at 0.30 to 0.34 V, near the tails' drains, in place of the replica amplifier of the plan. The VB generator is one unit pulling its current through a 7.0 µm rppd from VDD, so VB follows VDD at about 0.24 V below it. ITUNE enters a second unit with the same drain shift. The trim banks use cap_cmim units of 1.14 µm by 1.14 µm, the least width and area that the kit's DRC deck allows (MIM.a and MIM.f), each with a 1 µm switch.

| Branch | Units | Current |
|---|---|---|
| high-pass tails | 2 × 15 | 2 × 1.5 mA |
| low-pass stage 1 tails | 2 × 5 | 2 × 0.5 mA |
| low-pass stage 2, pair A (in phase) | 1, plus 5 units of the ITUNE mirror | 0.1 mA + 5 × ITUNE |
| low-pass stage 2, pair B (anti-phase) | 1 | 0.1 mA |
| VB generator and reference | 1 + 1 | 0.2 mA |

A follows the difference of the two stage-2 tails, so it runs from zero at ITUNE = 0 to its top at 100 µA. The low-pass gain that the tuning needs turned out to be far below the plan's estimate, so the stage-2 tails are small.

### Departures from the plan

The plan asks for three things that this sizing does not do. The review of the sizing in `doc/design_review.rst` worked cases on each of them.

- **PTAT tails.** The tails are mirrors of IBIAS, so they are PTAT only where IBIAS is. The benches source a constant 100 µA, which is the harder case for gm at 85 °C, and every binding row holds with it.
- **Constant stage-2 current.** ITUNE is sourced into the block and adds to the in-phase tail. An nmos mirror cannot take the same current out of the anti-phase tail without a second sourced current, so the total of stage 2 rises by 0.5 mA from ITUNE = 0 to 100 µA, and the output common mode falls by about 22 mV.
- **Replica amplifier.** The reference's drain is shifted down by a resistor, as above, and not held by an amplifier. Its drain voltage follows VGS over the corners, from 0.30 to 0.34 V.

The figures of the benches are also taken with a fit of order 5 over 6 (`benches/figures.tcl`), one order above the plan's 4 over 5. On the block of commit 1ea83c5, at Z code 16 and ITUNE 60 µA at tt, the order-4 fit left 1.1% error, above its 1% limit. On the block as sized since commit 86af24c the same setting leaves 0.0106% at order 4 and 0.0003% at order 5 over 6, and over 9 Z codes by 5 ITUNE values the order-4 fit leaves at most 0.014% at tt and 0.49% at the slow corner, so order 4 over 5 would no longer be refused anywhere. The higher order is kept, and `tests/figures.test` holds it with a stored response of that setting (`figures-fit-order-block`). The case that expected the order-4 fit to be refused there stands in `tests/misses`.

## Devices against the hand values

`make sizing` runs `benches/sizing.tcl`, which simulates the high-pass device (two units of Nx = 2 at 1.5 mA, VCE near 0.95 V) and its tail (15 units at VDS = 0.4 V) at 1 GHz, and sets each figure beside a hand value from the model card. The hand gm_eff is 1/(VT/IC + RE) with RE = 7.13 Ω × 4/Nx for each unit, both units in parallel, with the corner's scale and temperature coefficient. The hand base capacitance is tf · IC/VT plus the emitter and collector junctions at zero bias. The hand tail capacitance scales the 58 fF of an 80 µm tail in design review R7 to the 45 µm of the tail. The figures below come from `make sizing` at commit 86af24c.

| Figure | tt simulated | tt hand | slow simulated | slow hand |
|---|---|---|---|---|
| gm_eff | 36.6 mS | 41.0 mS | 30.5 mS | 34.5 mS |
| Cpi + Cmu | 27.0 fF | 24.5 fF | 30.1 fF | 26.6 fF |
| tail drain capacitance | 34.0 fF | 32.6 fF | 33.7 fF | 32.6 fF |

The simulated gm lies 11% under the hand value at both corners, because the hand formula leaves out the base resistance and self-heating. The simulated figure is the one that the budget uses, as the plan asks. The reference HBT pair's bench gives the same 30.55 mS at the slow corner for the same device.

## Poles

`make sizing` (commit 86af24c) also runs the block at the trimmed P code. p1 is the pole of the probed base ratio, fitted as one real pole between 2 and 40 GHz, and the low-pass pole is that of the stage-1 ratio at the chosen code. z2 and p2 come from the high-pass transconductance, which is the output over the base voltage divided by the output impedance, with ITUNE at 0 so that the low-pass path is off. p3 is the pole of the output impedance to a differential current.

| Pole | tt | slow | Plan budget, tt | Plan budget, slow |
|---|---|---|---|---|
| p1 (network) | 45.6 GHz | 37.5 GHz | 36 GHz | 30 GHz |
| low-pass stage 1, trimmed | 45.3 GHz (P = 8) | 37.1 GHz (P = 9) | onto p1 | onto p1 |
| z2, Z code 0 to 31 | 2.13 to 12.8 GHz | 1.87 to 10.5 GHz | 2.7 to 12.5 GHz | |
| p2, Z code 0 | 30.7 GHz | 24.6 GHz | 48 GHz | 36.5 GHz |
| p2, Z code 16 | 39.9 GHz | 30.9 GHz | | |
| p2, Z code 31 | 53.3 GHz | 39.1 GHz | | |
| p3 | 37.1 GHz | 31.7 GHz | 54 GHz | 46 GHz |

p1 lies well above its budget and p2 and p3 below theirs. The cascade was therefore judged on the cascade bench itself and not on the budget. Calibrated for a flat response, it reaches 25.4 GHz at tt and 23.8 GHz at the slow corner, against the 17.5 GHz that the plan asks of the model at the slow corner (see [Rows on the schematic](#rows-on-the-schematic)).

## Headroom

`make sizing` (commit 86af24c) prints the operating point of the supply bench's setting (ITUNE 100 µA, every code bit set) with the wcs models of the slow corner. The margin of a tail is its drain voltage less the saturation voltage that the PSP model reports for it (vdss).

| Node | slow_cold, 1.5 V, −40 °C | slow, 1.5 V, 85 °C | slow, 1.35 V, 85 °C |
|---|---|---|---|
| Input common mode | 1.30 V | 1.30 V | 1.15 V |
| High-pass base (VB) | 1.256 V | 1.242 V | 1.098 V |
| High-pass emitter, tail drain | 0.358 V | 0.445 V | 0.305 V |
| Low-pass stage 1 emitter | 0.390 V | 0.487 V | 0.341 V |
| Low-pass stage 2 emitters (A, B) | 0.551, 0.598 V | 0.651, 0.719 V | 0.507, 0.574 V |
| Reference drain | 0.342 V | 0.318 V | 0.318 V |
| Output common mode | 1.320 V | 1.310 V | 1.174 V |
| High-pass tail margin above vdss | 149 mV | 176 mV | 35 mV |
| Low-pass stage 1 tail margin | 181 mV | 218 mV | 72 mV |

The high-pass tails keep 35 mV above saturation at the Monte Carlo condition. With the first sizing (2 µm units, VB 0.27 V below VDD) they sat 8 mV inside it and lost 10% of their current there, so the unit was widened to 3 µm and VB raised, at the cost of 11 fF more drain capacitance on each emitter. The high-pass pair's base then sits 76 mV below its collector at that condition.

## Supply current and VCE

The supply bench (`benches/supply.sch`) runs at the highest-current setting and counts IBIAS and ITUNE with the current of the VDD pin. The figures come from `signoff run signoff/equalizer.toml` at commit 86af24c. The hand sum of the mirrors is 100 µA × (2 × 15 + 2 × 5 + 1 + 1 + 1 + 1) plus ITUNE × (1 + 5), 5.0 mA. The bench reads 9% more at tt, because every mirror output sits at a higher drain voltage than the reference (the high-pass tails at 0.43 V against 0.30 V, the VB unit at 1.26 V).

| Figure | tt | slow | fast | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|---|
| idd_ma | 5.45 mA | 5.45 mA | 5.40 mA | 5.14 mA | 5.82 mA | at most 10 mA |
| vce_max_v | 0.994 V | 0.955 V | 1.040 V | 1.054 V | 0.937 V | at most 1.5 V (own row) |

## Rows on the schematic

`signoff run signoff/equalizer.toml` at commit 140696b (held to two cores with `taskset -c 0,1`, 20 min 21 s) holds every binding row on the schematic (the items ROW/schematic) at the five corners, and the Monte Carlo row on 40 samples at the slow corner and 1.35 V. The tuning bench reads every Z code and used 216 AC runs at each corner (limit 250). The cascade bench used 43 to 47 at each corner, VCSEL and sample (limit 50). The cells are those of commit 86af24c, and the low ends of the tuning range read as they did there on seven Z codes, because they lie on code 0. The high ends rose by reading every code: fn_high from 17.29 to 18.87 GHz at tt and from 13.56 to 16.62 GHz at fast, xi_high from 0.775 to 0.802 at tt.

| Row | Limit | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| fn_low | at most 6 GHz | 3.80 | 3.31 | 4.41 | 3.35 | 4.40 |
| fn_high | at least 10 GHz | 18.87 | 15.05 | 16.62 | 16.80 | 16.66 |
| xi_low | at most 0.4 | 0.303 | 0.293 | 0.318 | 0.284 | 0.329 |
| xi_high | at least 0.7 | 0.802 | 0.788 | 0.896 | 0.818 | 0.902 |
| cascade bandwidth | at least 14 GHz | 25.44 | 23.78 | 29.42 | 24.87 | 27.41 |
| cascade peaking | at most 1.5 dB | 0.41 | 0.99 | 0.46 | 0.88 | 0.42 |
| cascade dip (printed, no row) | | 0.93 | 0.94 | 0.91 | 0.91 | 0.86 |
| supply current | at most 10 mA | 5.45 | 5.45 | 5.40 | 5.14 | 5.82 |

At the slow corner and 1.35 V, 40 of 40 samples keep the cascade bandwidth at or above 12 GHz. The least of them reads 20.88 GHz, and the largest peaking of any sample is 0.99 dB.

With a VCSEL at each corner of the (wn, xi) box, the calibration meets the cascade rows at tt and at the slow corner (rows of the project's own). The four VCSELs were chosen as the corners of the box before any of them was run.

| VCSEL | tt: setting | tt: bw, peaking, dip | slow: setting | slow: bw, peaking, dip |
|---|---|---|---|---|
| 8 GHz, 0.45 (reference) | Z 6, 13.5 µA | 25.44 GHz, 0.41 dB, 0.93 dB | Z 8, 20.2 µA | 23.78 GHz, 0.99 dB, 0.94 dB |
| 6 GHz, 0.4 | Z 1, 7.7 µA | 23.78 GHz, 0.66 dB, 0.74 dB | Z 2, 12.2 µA | 21.31 GHz, 0.88 dB, 0.94 dB |
| 6 GHz, 0.7 | Z 15, 5.0 µA | 26.71 GHz, 0.97 dB, 0 | Z 17, 8.4 µA | 23.15 GHz, 0.58 dB, 0.08 dB |
| 10 GHz, 0.4 | Z 7, 22.4 µA | 26.59 GHz, 0.66 dB, 0.85 dB | Z 12, 37.0 µA | 22.56 GHz, 0.38 dB, 0.50 dB |
| 10 GHz, 0.7 | Z 20, 13.5 µA | 32.84 GHz, 0.97 dB, 0.56 dB | Z 31, 22.4 µA | 26.81 GHz, 0.46 dB, 0.02 dB | The tightest binding margin is xi_high at the slow corner, 13% above its limit.

Of the project's stretch rows, the edges of the (wn, xi) box at 6 GHz and the lower edge at 10 GHz are met at every corner. The upper edge at 10 GHz is missed at the slow corner (0.660 against 0.7), where the highest Z code reaches z2 = 10.5 GHz, and at slow_cold (0.672). The box edges come from the same runs on every Z code as the tuning rows. The upper edge at 10 GHz reads as it did on seven codes, because it lies on code 31 at both corners. Each box edge is interpolated between points of the ITUNE grid without bisection (on code 31 between 20 and 45 µA at both corners). The cascade bandwidth at the slow corner (23.78 GHz against 18), the largest VCE (1.054 V) and the tails' drain voltage at the Monte Carlo condition (0.305 V against 0.25) are met.

## What the layout must carry

Two sizes lie outside what the primitives draw today, and both stand in `signoff/pending`. The trim units of 1.14 µm are below the 2.0 µm that `dz::mim_bank` accepts, and the tails of 15 units against a reference of one exceed the ratio of 1 to 8 that `dz::mirror` accepts. The layout of the low-pass path and of the bias must extend the primitives for them, or split a tail into two mirrors.

