Design review
=============

The plan of the equalizer was reviewed before any design work by reviewers who read only the
requirements, the plan and the locked specification. Every fault below was shown with a failing
case, and the plan was changed for each of them. No limit of the specification was eased. A
second reading of the plan and the specification added one more case (S1), which held for the
plan as written.

Severity is high where a binding row or the sign-off could not have been met as planned. The last
column names the test or run that covers the fix. Where that part is not built yet, the row says
so, and the part stands on the pending list (``signoff/pending``) under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fit of order 2 over 3 with a 1% error limit rejects every real response. Two input
       poles near 100 GHz give a peak error of 4.7% at the reference setting, so no point
       fits and no figure prints. A looser limit biases the fit (wn 7.76 GHz and xi 0.471
       against a true 8 GHz and 0.45), and the setting chosen from it loses 2.4 GHz of
       cascade bandwidth.
     - high
     - Fit with spare poles and zeros (order 4 over 5), report the complex pair below 20 GHz,
       and set the acceptance limit from a test response with poles near 100 GHz and 0.5 ps
       of delay.
     - ``tests/fit.test``: ``fit-review-response`` (the response of this row fits to 8 GHz
       and 0.45 within 0.01%), ``fit-limit-margin`` (its error lies more than 100 times under
       the limit of 1%) and ``fit-limit-just-past``. The tuning bench fits every response of
       the schematic at the five corners (``signoff run signoff/equalizer.toml`` at commit 86af24c); it fits with order 5 over 6, because the
       block of commit 1ea83c5 left 1.1% error at order 4 over 5 (``doc/sizing.md``), and
       ``figures-fit-order-block`` in ``tests/figures.test`` holds that order with a stored
       response of the block. Not built yet:
       the tuning bench on the extracted block (``block:equalizer``).
   * - R2
     - Choosing the P trim by least fit error cannot see the low-pass pole. Moving it from 27
       to 45 GHz changes the error by under 0.0004% without parasitics, and with them the
       trim rails to the smallest capacitance at every corner and sample.
     - high
     - Probe the low-pass stage-1 output and the high-pass base node, fit one real pole to
       each ratio, and choose the code whose pole lies nearest p1.
     - ``tests/bench_trim.test``: ``trim-brings-pole-back`` shortens the stage-1 loads by a
       fifth, and the trim at tt moves from code 8 to 11 and lands at 45.24 GHz against a p1
       of 45.63 GHz; ``pole-rc-simulated`` holds the pole fit to two simulated RC networks.
       ``tests/bench_search.test`` holds the choice of code. The tuning and cascade benches
       trim at every corner and sample (``signoff run signoff/equalizer.toml`` at commit 86af24c).
   * - R3
     - The fault that flips the low-pass sign is caught only by a crash. With real zeros
       nothing fits, no setting is chosen and no cascade figure prints, which is a void run.
     - high
     - Calibrate the cascade setting on the cascade itself, without the fit, and always
       print the bandwidth and peaking. The fault names the row that it fails by value.
     - ``tests/figures.test``: ``figures-choose-*`` hold the calibration rule, which uses no
       fit, and ``figures-cascade-post-*`` show that the cascade script prints bw_ghz and
       peaking_db from the responses alone. ``tests/fit.test``: ``fit-sign-flipped`` gives no
       pair and no error. The fault entries ``lowpass_sign_flip_peaking`` and
       ``lowpass_sign_flip_bandwidth`` in ``signoff/equalizer.toml``: on the schematic with
       the flip, the cascade bench chooses Z code 6 at ITUNE 100 µA at every corner and
       prints 2.89 dB and 12.38 GHz at tt (``signoff run signoff/equalizer.toml`` at commit
       b1942d1, faults check). Not built yet: the fault on the extracted block, which needs the
       crossover of L3.
   * - R4
     - Halving Rs fails only the lowest xi (xi runs 0.525 to 1.23 along 8 GHz), and no
       xi = 0.45 contour remains, so a post script that stops on a missing contour voids the
       run.
     - medium
     - The fault names ``xi_low``. A post script prints every figure that has a value,
       leaves out one without, with a line saying why, and never exits with an error
       because of the circuit.
     - ``tests/figures.test``: ``figures-tuning-no-contour``, ``figures-search-no-contour``
       and ``figures-tuning-post-no-contour`` (no xi = 0.45 contour, the fn figures are left
       out with their reason, the xi figures print and the script exits with 0), and the
       broken-input cases of both scripts, which exit with 1. The fault entries
       ``halved_degeneration_fn_low`` and ``halved_degeneration_xi_low`` in
       ``signoff/equalizer.toml``. On the sized block the fault fails ``fn_low`` at the fast
       and fast_hot corners (6.71 and 6.87 GHz) and ``xi_low`` at fast_hot only (0.408), and
       every xi = 0.45 contour remains, because the range of A reaches further than the
       plan's (``signoff run signoff/equalizer.toml`` at commit b1942d1, faults check).
       ``tests/fault_patches.test`` holds the patch to half of Rs at all 32 codes.
   * - R5
     - The range of A was sized at tt only. At the slow corner p1 falls to 24.6 GHz and gm to
       0.84 of its tt value, so wn = 10 GHz at xi = 0.45 needs A = 0.77 against a top of
       0.70.
     - high
     - Size z2 and A over every corner and the whole (wn, xi) box (Z[4:0] 2.7 to 12.5 GHz,
       A 0.08 to 0.80), and bias the tails PTAT.
     - The tuning bench at all five corners on the schematic (``signoff run signoff/equalizer.toml`` at commit 86af24c): fn_high at least
       13.56 GHz and xi_high at least 0.775. The tails are not PTAT: they follow IBIAS, which
       the benches hold at 100 µA (row Z6 below). Not built yet: the same on the extracted
       block (``block:equalizer``).
   * - R6
     - The 25% parasitic allowance on the cascade bandwidth held at tt only. The slow-corner
       model gives 15.5 GHz, and 11.5 GHz after the allowance, below both the 14 GHz row and
       the 12 GHz Monte Carlo floor.
     - high
     - Budget the poles at the slow corner, where the model cascade must reach 17.5 GHz.
     - ``make study`` at commit 0c63ea6 (``doc/equations.md``): the model cascade reaches
       18.39 GHz at the slow corner against the 17.5 GHz of the budget. The cascade bench on
       the schematic reaches 24.31 GHz at the slow corner and 23.45 GHz on the worst of 40
       samples at 1.35 V (``signoff run signoff/equalizer.toml`` at commit 86af24c). Not built yet: the same after extraction
       (``block:equalizer``).
   * - R7
     - p2 was budgeted with ideal tails and gm = IC/VT. With one emitter RE is 28.5 ohm, so
       gm at 1.5 mA is 22 mS and not 58 mS, and a wide tail adds drain capacitance. p2 falls
       to 13 to 27 GHz and the slow-corner cascade to 13.3 GHz.
     - high
     - Take gm_eff = 1/(VT/IC + RE) from simulation, use four emitters in the high-pass pair,
       and size the tails for low drain capacitance.
     - The HBT pair bench prints gm at 1.5 mA for a device of four emitters, and
       ``tests/hbt_gm.test`` holds it to the hand value. The resistor array's bench (rows
       ``res_value`` and ``res_switch_on``) gives the rppd value over corners and the
       on-resistance of a degeneration switch, and the mirror's output tracks are spaced for
       low drain capacitance. The extracted pair carries no wiring resistance
       (``primitive:hbt_pair_resistance``); ``make check-wiring`` at commit 112cc6a gives its
       emitter wiring 3.1 to 3.8 ohm, which by the same hand formula lowers gm_eff by about 10
       to 12%, so the sizing study has to take it in. ``make sizing`` at commit 86af24c
       (``doc/sizing.md``): gm_eff 36.6 mS simulated against 41.0 mS by hand at tt and 30.5
       against 34.5 mS at the slow corner, Cpi + Cmu 27.0 against 24.5 fF, and the 45 µm
       tail's drain capacitance 34.0 against 32.6 fF; p2 lies at 30.7 to 53.3 GHz at tt over
       the Z codes.
   * - R8
     - The headroom table used VBE at 1 mA on typical models. At 1.5 mA with hbt_wcs the
       high-pass emitter sits at 0.22 V at the Monte Carlo condition, where a tail set at
       0.6 V gives 17 to 20% less current.
     - medium
     - Redo the table at the planned currents with wcs models, bias the tails from a replica
       at the same drain voltage, and print every tail's drain voltage in the supply bench.
     - The mirror's bench (rows ``mirror_error`` and ``mirror_mismatch`` of
       ``signoff/equalizer.toml``) holds the output of a 1:4 mirror with its reference at the
       replica's drain voltage at 0.2 and 0.25 V, slow corner, 1.35 V, on the extracted cell,
       and ``tests/mirror_ratio.test`` holds it to the drawn ratio. The supply bench at the slow
       corner and 1.35 V prints every tail's drain voltage (row ``tail_headroom``, 0.305 V
       against 0.25 V, ``signoff run signoff/equalizer.toml`` at commit 86af24c), and ``make sizing`` gives the high-pass tails 35 mV above
       their saturation voltage there. The reference's drain is shifted by a resistor and not
       held by an amplifier (``doc/sizing.md``). Row ``tail_headroom`` was later replaced by
       ``tail_margin`` (U1 below).
   * - R9
     - The response bench could not finish in 60 minutes: a 16-code trim and a 16 by 9 grid at
       0.4 s a run, over five corners, 40 samples and the fault copies, take 61 to 81 minutes
       on 2 cores.
     - high
     - Split the benches. The tuning bench (coarse grid and bisection, at most 100 runs a
       corner) runs at the corners, and the cascade bench (at most 30 runs) serves the
       cascade rows, the Monte Carlo and the sign-flip fault. The full map runs for the
       datasheet only.
     - ``signoff run signoff/equalizer.toml`` at commit 86af24c, held to two cores with ``taskset -c 0,1``, took 5 min 29 s; the tuning bench
       used 65 AC runs at each corner and the cascade bench 25 at each corner and sample, and
       both stop with an error past 100 and 30. The limits are now 250 and 50, since the
       tuning grid holds every Z code and the cascade calibration scans them (row U2).
   * - R10
     - Picking the nearest grid point uses up the bandwidth margin. At the slow corner the
       cascade loses 0.58 GHz for each 1% that wn lies off 8 GHz, and half a step of a
       9-point ITUNE grid is 2.9%.
     - medium
     - Refine ITUNE by bisection, a fixed count of steps, at the ends of the tuning contours
       and in the cascade calibration.
     - ``tests/figures.test``: ``figures-search-refined`` (the bisected ends lie within 1e-4
       of the closed form), ``figures-search-grid-alone`` (the grid alone misses by more),
       ``figures-search-two-itune-values`` (every Z code at two ITUNE values, then bisection)
       and ``figures-search-count`` (the grid plus a fixed count of midpoints). Two cases stand
       in ``tests/misses``: an end on a Z code that is not on the grid, and coarse brackets that
       all read beyond their refined values. The tuning bench bisects 4 steps at each end, and
       the cascade bench 4 steps in ITUNE on each of its three Z codes (``signoff run signoff/equalizer.toml`` at commit 86af24c).
   * - R11
     - IBIAS was specified as sunk from the block. An nmos reference can only take current
       into its drain, so a bench written to the port table pulls the pin below VSS and
       every tail turns off.
     - medium
     - IBIAS and ITUNE are sourced into the block.
     - The supply bench sources IBIAS and ITUNE into the block and prints idd_ma (5.45 mA at
       tt, 5.82 mA at most, ``signoff run signoff/equalizer.toml`` at commit 86af24c) and every tail's drain voltage.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The Verilog-A model takes only wn and xi from the characterised map, while He(s) fixes
       the high-pass DC gain at z1/p1. In the circuit, switching Rs changes the high-pass DC
       gain and leaves its high-frequency gain alone. At wn = 8 GHz and p1 = 36 GHz, moving
       xi from 0.45 to 0.7 raises z2 from 5.0 to 9.1 GHz. The model's DC gain falls from
       0.36 to 0.19, the circuit's by about 8%, so a model matched at the reference setting
       is about 4.5 dB low there. A comparison at the reference setting alone passes it.
     - medium
     - Take the low-frequency gain and p2 from the characterised map for each Z code and
       ITUNE as well, and compare the model's absolute gain with the extracted block at a
       second Z code far from the reference setting.
     - Not built yet: the rule stands in the pending row ``model:verilog_a``, which the
       model's bench must meet.

Review of the sizing
--------------------

The sizing departs from the plan in the places that ``doc/sizing.md`` lists, so it was reviewed
once by one reviewer who had no part in it and read the requirements, the plan, the sizing study
and the sized netlist with its testbenches. The reviewer worked cases with ngspice on the kit's
models and with ``signoff sim`` on copies of the design, and reported the rows Z1 to Z5. Z6 to Z8
are the departures themselves, for which the reviewer found no failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The trim units were 0.8 µm squares, under the kit's least MIM width of 1.14 µm (MIM.a)
       and area of 1.30 µm² (MIM.f), and under the 2.0 µm that ``dz::mim_bank`` accepts. At
       1.14 µm with the first stage-1 load the trim landed on code 1 or 2 in steps of 3 to
       4 GHz, and at 2.0 µm it stuck at code 0 and could not reach p1 at the fast corner.
     - high
     - Units of 1.14 µm, the stage-1 load shortened so that the trim lands near the middle
       code (8 at tt, 9 at the slow corner). Later, the kit's DRC deck refused a 1.14 µm square
       (1.2996 µm², MIM.f), so the units became 1.15 µm squares, and ``dz::mim_bank`` takes
       units from 1.14 µm and 1.30 µm².
     - ``make sizing`` at commit 86af24c; the trim at every corner and sample (``signoff run signoff/equalizer.toml`` at commit 86af24c).
       The cell ``trim_bank`` holds the block's bank (four bits of 1.15 µm units, 1 µm
       switches) and passes drc, lvs and pex (``signoff run signoff/equalizer.toml`` at
       commit c6bd696); ``tests/mim_bank_params.test`` holds the floor. Since the resizing
       for use (commit 129f9ec) ``make sizing`` puts the trim on code 1 at tt and 0 at slow
       and slow_cold, not on the middle code; this stands open as ``block:trim_range``.
   * - Z2
     - The high-pass tails sat 8 mV inside saturation at the slow corner and 1.35 V (drain
       0.302 V, vdss 0.310 V) and lost 10% of their current; with a PTAT IBIAS of 119 µA
       at 85 °C the drain fell to 0.233 V.
     - medium
     - Unit nmos widened from 2 to 3 µm and VB raised by about 30 mV: 35 mV above vdss at that
       condition.
     - ``make sizing`` at commit 86af24c (tail margins); row ``tail_headroom``, since replaced
       by ``tail_margin`` with PTAT bias (U1).
   * - Z3
     - The operating point failed ("Transient op failed, timestep too small") at the slow
       corner and 1.35 V with IBIAS at 119 µA, Z code 6 and ITUNE 22.5 µA, and most points
       needed gmin stepping; one such failure voids a sample.
     - medium
     - The testbenches set a nodeset on IBIAS and ITUNE, after which the failing case
       converges directly.
     - The benches on 5 corners and 40 samples without a failed run (``signoff run signoff/equalizer.toml`` at commit 86af24c).
   * - Z4
     - ``idd_ma`` subtracted IBIAS and ITUNE instead of counting them: 4.76 mA printed where
       the supply with both is 4.96 mA.
     - low
     - ``idd_ma`` is the whole current of VDD; the pin alone is printed as ``vdd_pin_ma``.
     - The supply bench; the hand sum of the mirrors in ``doc/sizing.md``.
   * - Z5
     - The high-pass tails are 15 units against a reference of one, beyond the ratio of 1 to 8
       that ``dz::mirror`` accepts, so they cannot be drawn as one mirror.
     - low
     - Extend the primitive or split the tail when the high-pass path is drawn.
     - ``dz::mirror`` draws arrays of outputs without their reference (ratio up to 16 with
       a reference). The cells ``hp_tails`` (two tails of 15 units), ``lp_tails`` (two of 5
       and two of one) and ``tune_tails`` (13 units of the ITUNE device) hold the block's
       tails and pass drc, lvs and pex (``signoff run signoff/equalizer.toml`` at commit
       c6bd696); ``tests/mirror_params.test`` and ``tests/mirror_arrays.test`` hold the
       patterns and the schematics.
   * - Z6
     - The plan biases the tails PTAT; the block mirrors IBIAS, which the benches hold
       constant, so gm falls at 85 °C.
     - low
     - None: every binding row holds at 85 °C with a constant IBIAS, the harder case.
     - ``signoff run signoff/equalizer.toml`` at commit 86af24c (slow and fast_hot corners).
   * - Z7
     - The plan keeps the stage-2 current constant; ITUNE adds up to 0.5 mA, and the output
       common mode falls by about 22 mV, since an nmos mirror cannot take the same current out
       of the anti-phase tail without a second sourced current.
     - low
     - None in this block; a complementary output of the tuning DAC would give it.
     - ``make sizing`` (operating points).
   * - Z8
     - The plan holds the reference at the tails' drain voltage with an amplifier; a resistor
       shifts it instead, so it follows VGS over the corners (0.30 to 0.34 V).
     - low
     - None: the margins of Z2 hold at the Monte Carlo condition.
     - ``make sizing`` at commit 86af24c.

Review of the layout plan
-------------------------

The layout part of the plan was reviewed once, before any layout of the block was drawn, by one
reviewer who had no part in it and read the requirements, the plan, the first review and the
draft work items. The reviewer worked cases at the largest current, at the slow corner and
1.35 V, on the fault copies and on the extracted netlist, with the project's own procedures,
the kit's tech LEF and ngspice on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The primitives cannot carry the block's currents. ``dz::hbt_pair`` draws each bus
       0.6 µm wide from a fixed variable, and a high-pass device at 85 °C puts 1.79 mA
       through it before the first tap, 2.98 mA/µm against the 2 mA/µm of the kit's tech
       LEF. ``dz::mirror`` gives each drain strip one via2 cut, so a 1.5 mA tail of four
       strips puts 0.45 mA through a cut against 0.4 mA. The summing load carries 2.68 mA at
       85 °C. Neither the kit's DRC deck nor ``signoff`` judges current density.
     - high
     - Track widths and via cuts become parameters of every primitive that carries a DC
       branch, sized from the currents at 85 °C, and ``make check-current`` checks every bus
       segment and via of the drawn plans against the tech LEF with the supply bench's
       branch currents.
     - ``make check-current`` (``checks/current.tcl``) on ``hbt_pair``, ``hp_tails``,
       ``lp_tails``, ``tune_tails`` and ``trim_bank``, with the currents of
       ``make branch-currents`` (``checks/branch_currents.txt``); its cases in
       ``tests/check_current.test`` (a segment and a via just past and just within the
       limit, two branches in both orders, a layer the LEF lacks, a missing current, a net
       the table lacks, garbled LEF and plan lines, one segment worked by hand) and
       ``tests/branch_currents.test``. The widths and cuts are parameters of
       ``dz::hbt_pair``, ``dz::mirror`` and ``dz::resistor_array`` (``doc/layout.md``).
       The block's own cells wait for ``block:equalizer``.
   * - L2
     - The stand-in for the wiring resistance of the HBT nets adds only 1/N of it when the
       effective resistance of a whole device from ``make check-wiring`` (3.13 Ω for E of A)
       is put behind each of its N units. On the reference pair (two units of Nx = 2 at
       1.5 mA) at 85 °C with hbt_wcs, gm reads 29.16 mS with 3.13 Ω behind each unit,
       27.88 mS with it behind each device and 30.55 mS without any, so half of the loss is
       missed. The stand-in was also only reported, so the binding rows were held on a
       netlist without any of it.
     - medium
     - Join each unit through N times the device's effective resistance, hold the reference
       pair's copy to a netlist with the resistance per device written by hand (gm at the
       slow corner within 2%), and make the cascade and Monte Carlo rows on that copy binding
       rows of the project's own.
     - Not built yet: the stand-in and its test, and the block's rows on it
       (``block:equalizer``).
   * - L3
     - The sign-flip fault shorts the outputs in the layout instead of flipping the sign. The
       low-pass outputs leave their cell side by side on one layer (the pair's C tracks lie
       0.4 µm apart on Metal2), so exchanging their destinations in the layout script crosses
       the two routes on that layer. The faulted copy then fails LVS or is extracted with
       OUTP shorted to OUTN, and neither is a catch.
     - medium
     - The patch draws the exchange as a crossover, one jog on the layer above the tracks and
       one on the layer below, and exchanges the same wires in the schematic. The faulted
       copy must pass LVS against the faulted schematic, and the product holds no switch for
       the fault.
     - The schematic half: ``tests/faults/lowpass_sign_flip.patch`` exchanges the two labels
       at the low-pass outputs in the top sheet. Not built yet: the crossover in the top's
       layout script and the LVS of the faulted copy (``block:equalizer``).

Review of the benches for use
-----------------------------

The sized schematic was then run as a part is used rather than as its benches set it up: one
calibration held while the die warms, a CML input of a few hundred millivolts at 40 Gb/s, and
VCSELs other than the reference. Three faults came out of those runs (C1 to C3), and one
reviewer who had no part in the changed plan read the requirements and the plan and found four
more (U1 to U4). The rows below are those that the benches' rework covers. C2, C3 and U1 are
covered by the resizing of the block, in the next section.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The cascade calibration fitted the reference VCSEL alone. It tried Z codes 3, 0 and 6
       and bisected ITUNE for peaking only, so with a well-damped VCSEL of higher wn every
       setting it measured dipped below −3 dB in mid band and the bandwidth read less than half
       of the 14 GHz row, while Z codes 12, 18 and 24 gave 31.8 GHz at 1.20 dB.
     - high
     - The VCSEL's wn and xi are parameters of the cascade bench. The calibration measures
       every fourth Z code and code 31 at three ITUNE values and bisects ITUNE on three codes
       chosen from the dips it finds, aiming at a response within 1 dB of its 0.1 GHz value.
       Rows of the project's own hold the cascade rows with the four VCSELs at the corners of
       the (wn, xi) box at tt and at the slow corner.
     - Rows ``cascade_bandwidth_box`` and ``cascade_peaking_box`` (``signoff run
       signoff/equalizer.toml`` at commit 140696b): every VCSEL of the box at 21.31 GHz or
       more and 0.97 dB or less. ``tests/calibration.test`` holds the search on a model,
       ``tests/bench_session.test`` the parameters. The rows on the extracted block wait for
       its layout (``block:equalizer``).
   * - U2
     - The run budgets aborted the benches. Every Z code against six ITUNE values needs up to
       247 runs against a limit of 200, and the cascade's coarse pass and bisection 46 to 50
       against 40.
     - high
     - The tuning bench is held to 250 AC runs and the cascade bench to 50, each sum written
       out beside its limit.
     - Both benches print ``ac_runs``: 216 at each corner for the tuning bench and 43 to 47
       for the cascade bench (``signoff run signoff/equalizer.toml`` at commit 140696b).
       ``calibration-budget-held`` and ``calibration-budget-short`` in
       ``tests/calibration.test``, ``session-limit`` in ``tests/bench_session.test``.
   * - U3
     - The 30-minute sum of the sign-off left out runs that the plan asks for, about 9,500 AC
       runs or 32 minutes on 2 cores at 0.4 s a run.
     - medium
     - The sum is written out item by item against a budget of 40 minutes on 2 cores, and is
       worked again from the time of an AC run on the first extracted path cell.
     - The time of the whole ``signoff run`` held to two cores, given in each closing note
       (20 min 21 s for ``taskset -c 0,1 signoff run signoff/equalizer.toml`` at commit
       140696b, and 31 min 18 s at commit ed1b555 with the eye and hold benches and 18 fault
       entries of the block, of which six run the tuning bench at five corners). Not built yet:
       the time of an AC run on an extracted path cell (``block:equalizer``).
   * - U4
     - The dip as first defined read 0 where the response's highest point lay near 100 MHz:
       at tt, Z code 1 and ITUNE 15 µA the response peaks 0.007 dB at 0.22 GHz, falls to
       −2.40 dB at 6 GHz and recovers to −0.33 dB at 12 GHz.
     - low
     - dip_db is the deepest fall below the 100 MHz value under the last local maximum before
       the −3 dB crossing.
     - ``figures-dip-review-u4`` in ``tests/figures.test`` (reads 2.40 dB), with
       ``figures-dip-hand-notch`` against a notch worked by hand.

Resizing for use
----------------

C2, C3 and U1 were fixed by sizing the block again with PTAT bias in every bench
(``doc/sizing.md``). Each fix is held by rows of the project's own, binding, which stand in
``signoff/pending`` only for the extracted block, as the other block rows do.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C2
     - A calibrated setting did not hold over temperature. At tt, calibrated at 27 °C, the
       cascade read 6.28 GHz at −40 °C and peaked 2.33 dB at 85 °C with a constant IBIAS.
     - high
     - IBIAS and ITUNE are PTAT in every bench, and the calibration aims at 1 dB of peaking
       and dip. The ITUNE mirror has its own unit (2 µm by 0.5 µm), because with PTAT bias the
       drift that was left came from that mirror: in weak inversion its output, 0.2 V higher
       than its reference's drain, gained current through DIBL as the die cooled (freezing its
       two devices at 27 °C removed the drift in a run at −40 °C).
     - Rows ``hold_bandwidth_cold``, ``hold_peaking_cold``, ``hold_bandwidth_hot`` and
       ``hold_peaking_hot`` of the hold bench (``benches/hold.tcl``) at the tt, ss and ff
       process corners: at most 0.87 dB and at least 21.49 GHz at −40 and 85 °C, the peaking
       0.03 dB or less above its 27 °C value at −40 °C (``signoff run signoff/equalizer.toml``
       at commit ed1b555). ``session-temperature-ptat`` and ``session-itune-ptat`` in
       ``tests/bench_session.test`` hold the PTAT sources and the change of temperature to a
       hand value.
   * - C3
     - The low-pass path compressed at small inputs. The 1 GHz gain was 1 dB down at 141 mV
       peak differential at tt, and the eye after the reference VCSEL closed at 800 mV.
     - high
     - The stage-1 emitter resistor is 2.6 times as long and the ITUNE mirror 13 units, so
       stage 1 swings less into stage 2 for the same A. An eye bench at 100 and 500 mV peak to
       peak differential holds the input range of the port table.
     - Rows ``eye_height`` and ``eye_width`` of the eye bench (``benches/eye.tcl``) at tt,
       slow and fast: at least 0.709 and 0.797 UI (``signoff run signoff/equalizer.toml`` at
       commit ed1b555). ``tests/eye.test`` holds the eye measurement against a pure delay and
       a first-order channel worked by hand. ``make compression`` at commit 129f9ec puts the
       1 dB point of the 1 GHz gain at 195 mV at tt and 247 mV at the slow corner.
   * - U1
     - A drain voltage of 0.25 V was no headroom target. With PTAT bias and the input common
       mode 0.1 V low, the high-pass tail sat 65 mV and the low-pass stage-1 tail 53 mV inside
       triode at the Monte Carlo condition.
     - high
     - Wider mirror units (4.5 µm), VB 4.0 µm of rppd below VDD in place of 7.0 µm, and
       stage-1 devices of Nx = 4. The supply bench prints each tail's drain voltage less the
       saturation voltage of a reference unit of the bench at the same gate voltage, a form
       that survives extraction. The high-pass pair's collector-base voltage is held with the
       input common mode 0.1 V high and the 500 mV input.
     - Row ``tail_margin`` (at least 30 mV at the slow corner, 1.35 V, input common mode
       VDD − 0.3 V), replacing the stretch row ``tail_headroom``: 43.0 mV, on the low-pass
       stage 1. Rows ``cascade_bandwidth_cm`` and ``cascade_peaking_cm`` at both ends of the
       common-mode range: at least 21.28 GHz and at most 0.85 dB. Row ``hp_vcb`` of the eye
       bench: −0.138 V at the least. All from ``signoff run signoff/equalizer.toml`` at commit
       ed1b555.

Review of the calibration search
--------------------------------

The calibration departs from the plan in how it picks the codes that it bisects
(``doc/equations.md``), so it was reviewed once by one reviewer who had no part in it and read the
requirements, the plan and that description. The reviewer ran 68 calibrations: the reference
VCSEL at every corner and at the slow corner and 1.35 V, VCSELs over the whole box at tt, at the
slow corner and at 1.35 V, the corners of the box at the fast and cold corners, and 40 mismatch
samples each with the reference VCSEL and with wn/2π 10 GHz and xi 0.4 at 1.35 V. No binding row
failed and no chosen setting peaked more than 0.999 dB.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The third code overshoots. Above two codes that dip too far, the line through the
       logarithms of their dips runs far past the first flat code where the dip shrinks
       slowly at first. At commit f75d3ea, at the slow corner with wn/2π 10 GHz and xi 0.7, the walk went from
       codes 12 and 16 (2.68 and 1.94 dB) to code 31 and took 26.81 GHz, while code 24 is
       flat at 29.18 GHz. At 1.35 V with xi 0.6 it took code 28 at 23.43 GHz against 26.19
       GHz on code 20.
     - low
     - Between a flat code and one that dips too far, the third code is where the line
       reaches 1 dB, on the flat side, and below two flat codes it goes at most two coarse
       steps down. Above two dipping codes the step stays unbounded, because a bound of two
       coarse steps stopped on code 20 at 1.35 V with xi 0.7 (1.01 dB) and the calibration
       took 9.33 GHz there.
     - ``calibration-third-between``, ``-beside-flat``, ``-above``, ``-below`` and
       ``-rising`` in ``tests/calibration.test``. The overshoot stays, listed in
       ``tests/misses`` as ``calibration-third-overshoot``.
   * - K2
     - Four geometric steps between coarse values 5 times apart leave a step of about 10% in
       ITUNE, over which the peaking moves up to 0.7 dB, so the chosen peaking lands anywhere
       from 0.01 to 0.999 dB. At tt with the reference VCSEL the calibration of commit f75d3ea took 24.91 GHz at
       0.42 dB on code 8, where 12.7 µA gives 26.30 GHz at 0.97 dB.
     - low
     - Not changed. The four steps are the plan's, and the run budget of 50 has three runs to
       spare.
     - Open, named here. The bandwidth rows keep more than 6 GHz of margin.
