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
       the limit of 1%) and ``fit-limit-just-past``. Not built yet: the tuning bench at tt on
       the extracted block (``block:equalizer``).
   * - R2
     - Choosing the P trim by least fit error cannot see the low-pass pole. Moving it from 27
       to 45 GHz changes the error by under 0.0004% without parasitics, and with them the
       trim rails to the smallest capacitance at every corner and sample.
     - high
     - Probe the low-pass stage-1 output and the high-pass base node, fit one real pole to
       each ratio, and choose the code whose pole lies nearest p1.
     - The MiM bank's bench (rows ``mim_c_min`` to ``mim_q``) gives the trim bank's smallest
       capacitance, its steps and its Q at 30 GHz on the extracted cell. Not built yet: a bench
       case with the low-pass pole drawn off p1 on purpose (``block:equalizer``).
   * - R3
     - The fault that flips the low-pass sign is caught only by a crash. With real zeros
       nothing fits, no setting is chosen and no cascade figure prints, which is a void run.
     - high
     - Calibrate the cascade setting on the cascade itself, without the fit, and always
       print the bandwidth and peaking. The fault names the row that it fails by value.
     - ``tests/figures.test``: ``figures-choose-*`` hold the calibration rule, which uses no
       fit, and ``figures-cascade-post-*`` show that the cascade script prints bw_ghz and
       peaking_db from the responses alone. ``tests/fit.test``: ``fit-sign-flipped`` gives no
       pair and no error. Not built yet: the sign-flip fault in the sign-off run
       (``fault:lowpass_sign_flip``).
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
       broken-input cases of both scripts, which exit with 1. Not built yet: the halved-Rs
       fault (``fault:halved_degeneration``).
   * - R5
     - The range of A was sized at tt only. At the slow corner p1 falls to 24.6 GHz and gm to
       0.84 of its tt value, so wn = 10 GHz at xi = 0.45 needs A = 0.77 against a top of
       0.70.
     - high
     - Size z2 and A over every corner and the whole (wn, xi) box (Z[4:0] 2.7 to 12.5 GHz,
       A 0.08 to 0.80), and bias the tails PTAT.
     - Not built yet: the tuning bench at all five corners (``block:equalizer``).
   * - R6
     - The 25% parasitic allowance on the cascade bandwidth held at tt only. The slow-corner
       model gives 15.5 GHz, and 11.5 GHz after the allowance, below both the 14 GHz row and
       the 12 GHz Monte Carlo floor.
     - high
     - Budget the poles at the slow corner, where the model cascade must reach 17.5 GHz.
     - ``make study`` at commit 0c63ea6 (``doc/equations.md``): the model cascade reaches
       18.39 GHz at the slow corner against the 17.5 GHz of the budget. Not built yet: the
       cascade bench at every corner (``block:equalizer``).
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
       to 12%, so the sizing study has to take it in. The sizing study is not built yet
       (``block:equalizer``).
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
       and ``tests/mirror_ratio.test`` holds it to the drawn ratio. Not built yet: the supply
       bench (``block:equalizer``).
   * - R9
     - The response bench could not finish in 60 minutes: a 16-code trim and a 16 by 9 grid at
       0.4 s a run, over five corners, 40 samples and the fault copies, take 61 to 81 minutes
       on 2 cores.
     - high
     - Split the benches. The tuning bench (coarse grid and bisection, at most 100 runs a
       corner) runs at the corners, and the cascade bench (at most 30 runs) serves the
       cascade rows, the Monte Carlo and the sign-flip fault. The full map runs for the
       datasheet only.
     - Not built yet: the time of the whole sign-off run with the block
       (``block:equalizer``). The run time without the block is in the README.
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
       all read beyond their refined values. Not built yet: the
       cascade bench and its calibration search (``block:equalizer``).
   * - R11
     - IBIAS was specified as sunk from the block. An nmos reference can only take current
       into its drain, so a bench written to the port table pulls the pin below VSS and
       every tail turns off.
     - medium
     - IBIAS and ITUNE are sourced into the block.
     - Not built yet: the supply bench, with idd_ma and the tails' operating points
       (``block:equalizer``).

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
