..
   ----------------------------------------------------------------------------
   design_review.rst  findings on the plan and where each is covered
   ----------------------------------------------------------------------------

=============================
Design review of the rotator
=============================

1. Findings
===========

The plan was reviewed before any design work, by reviewers with no part in it, who worked concrete cases by hand and on ideal elements. None of the cases was simulated in that review. The table below keeps each finding in short form, with the fix taken and the bench or run that now covers it. Each bench named here is in ``signoff/rotator.toml`` unless the entry says that it is pending, and a row that is not met stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The buffer gave about 145 mVppd at the quad bases, so a tanh pair made 11 to 14 % third harmonic and the harmonic term alone broke both RMS rows.
     - high
     - The buffer sets about 65 mVppd at the filter input (gain about 0.16 from the pins), and each emitter follower runs at twice its peak load current.
     - ``function`` bench prints ``quad_base_i_mvpp`` and ``quad_base_q_mvpp``. The per-corner h3 print of the model's modulator bench is pending with the model.
   * - 2
     - An emitter follower between limiter stages leaves the next pair 2 Vbe of Vce, 1.94 V at 2.625 V and -20 C.
     - high
     - Followers only at the buffer input, limiter stages DC-coupled, limiter input bias vlim at about vcc - 0.3 V.
     - ``output`` bench at 2.625 V prints ``vce_max_<block>_v`` for every block and ``vce_max_v`` (row ``vce``).
   * - 3
     - Trimming q to zero at 14 GHz pushed 20 GHz to -4.06 degrees.
     - high
     - The trim picks the code whose q is nearest ``Q_TARGET_DEG``, one design constant, and the filter is re-solved with its load.
     - ``rotator`` bench prints q for each code tried, the code chosen, the trimmed quadrature errors at 10, 14 and 20 GHz and the untrimmed one at 14 GHz (rows ``quad_10g``, ``quad_14g``, ``quad_20g``).
   * - 4
     - A 4-bit bank with 2.3 fF steps reached only 3.2 to 4.7 degrees upward once the off-switch junction was counted.
     - high
     - The bank is sized on transistors with every off switch in place, for at least 6.6 degrees each way and steps of at most 1.3 degrees.
     - ``rotator`` bench prints ``trim_down_deg``, ``trim_up_deg`` and ``trim_step_deg`` at every corner (row ``trim_range``).
   * - 5
     - With Nx = 1 quads at 1 mA, k = gm re is 1.1 and plain sine-law weights give 3.3 to 5.4 degrees RMS over 64 codes, invisible at the octant codes.
     - high
     - Quads at Nx = 2 and about 0.6 mA so that k stays at or below 0.33, and the weight table is pre-distorted for k at tt (``model/weights.py``).
     - Pending: the model's modulator bench (k per corner), ``agreement`` on every fourth code, ``rms_64`` and ``amp_var``.
   * - 6
     - At R = 100 ohm the Q output node carried 36 to 39 fF against a 30 fF budget.
     - medium
     - R = 50 ohm, so each node may carry 60 fF with every part counted.
     - Pending: the model's filter-load bench. The ``filterload`` bench prints each node's total (bases, wire, coil end, trim residue) with the modulator's wiring taken from its extracted layout, and the quadrature rows on transistors show the effect.
   * - 7
     - At a split weight two base-side devices conduct, so the filter load moved by 1.3 to 2.7 fF with the code.
     - medium
     - A keep-alive current, equal in both quad halves, holds every base-side device on.
     - ``filterload`` bench: each filter node's capacitance at 14 GHz as the I weight sweeps 0 to 31 (and its sign flips) at Q weight 15, with ``span_ff`` held below 1 fF by the own row ``filter_load_span``. The quadrature rows are taken as the worst octant code.
   * - 8
     - Dummy collectors tied to vcc sit at 1.42 V of Vce when every unit is on the dummy.
     - medium
     - Dummy collectors return through an rsil replica of the summing load.
     - ``output`` bench runs code 0, which puts every Q unit on its dummy half (row ``vce``).
   * - 9
     - Trim search and measured codes at every corner came to about 870 transients, far beyond 240 CPU-minutes.
     - medium
     - The trim search bisects a monotonic q in at most five runs, codes are stepped inside one transient, and each command bench prints its run count.
     - ``rotator`` bench prints ``trim_evaluations``, ``transients`` and ``code_windows``, and the README records each bench's CPU time and the CI wall and CPU time.
   * - 10
     - The jitter estimate of 0.5 mV ignored the quads' input noise and the filter's resistance.
     - medium
     - The estimate is built from the kit's devices in ``.noise``, and the stretch row may stay unmet.
     - ``jitter`` bench (stretch row), with ``resistor_noise_ratio`` beside it to show that rsil makes thermal noise in ``.noise``.

2. Review of the first circuit on transistors
=============================================

The first circuit on transistors was then read as a design review, from its netlists, benches, measurement code and sign-off figures, with hand calculations from the kit's model files. The table keeps those findings in short form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The bench sources swung 0.4 V a side behind 50 ohm, 800 mVppd at the pins against a planned 400, so the buffer clipped and the quads saw 90 to 109 mVppd.
     - high
     - Every bench source swings vdd +- 0.2 V a side, and the buffer stays linear there.
     - Every whole-circuit bench's clock. ``function`` prints the quad-base levels. The model's h3 print is pending with the model.
   * - 12
     - The summing node's pole near 5.5 GHz left the limiter about 70 mVppd at 20 GHz, so it stayed nearly linear and its first pair's offset set the duty cycle (35.5 to 62.7 % over 10 samples).
     - high
     - AC coupling directly ahead of the first stage that limits, which must see at least 110 mV peak at 20 GHz at the weakest code and slow_cold.
     - ``duty_low_mismatch`` and ``duty_high_mismatch``. ``output`` prints the limiting stage's input level, held by the own row ``limiter_level``. One sample still sits at 44.2 % with a balanced input to the limiting stage, so ``duty_low_mismatch`` is pending (``doc/failures.rst`` 4.9).
   * - 13
     - The buffer pair's fixed load drop forward-biases its base-collector junction on slow resistors at 100 C, a corner that sign-off does not pair.
     - high
     - A bleed current into the load, and the crossed corners run.
     - The crossed-corner runs (``doc/failures.rst``, section 6) and ``vce``.
   * - 14
     - Three bias loops (the vbn beta helper, the vpaf follower and the vsgn shunt) had no stability shown, and a hand estimate gave the beta helper about 10 degrees of margin.
     - high
     - A loop-gain bench for each loop with iref fed through 100 kohm and 0.5 pF, and the stability bench swept from 1 MHz with the bias nodes.
     - ``loopgain`` bench (own row ``bias_phase_margin``, at least 45 degrees) and ``stability``.
   * - 15
     - The trim bank's residue sat on the I bridge alone and left I about 1.2 dB below Q at the quad bases.
     - high
     - Balanced load and loss on the I and Q nodes.
     - ``function`` prints both quad-base levels. The model's filter bench is pending with the model.
   * - 16
     - The filter was solved for 30 fF of bases a node while the modulator presents 52.7 fF at tt and 58.5 fF at slow_cold.
     - high
     - The re-solve takes each node's total load from the ``filterload`` bench at each corner.
     - ``quad_10g``, ``quad_14g``, ``quad_20g`` and ``quad_14g_held``.
   * - 17
     - The stability deck held one state (band 1, code 8, trim 8), probed no follower base or limiter node, and passed with an impedance file missing.
     - medium
     - Both bands, codes 0 and 8 and trims 0 and 15, those nodes and the bias nodes added, and a missing sweep fails.
     - ``stability`` bench in two states that hold every band, code and trim once. The four states that cover every pair ran once in CI and were cut back for CI time (pending ``stability_states``).
   * - 18
     - Code windows opened before the slow level shifters had switched, and a transient that stopped short was measured early without an error.
     - medium
     - Each window checked for settling (first half against second half), and a run that stops short fails. The faster shifter is pending, so the output bench gives each code 2.5 ns and the function bench 3 ns and the rotator bench starts each code from its own operating point and lets it settle for 0.6 ns.
     - ``function``, ``output`` and ``rotator`` benches print ``window_drift_max_deg`` and fail above 0.5 degrees.
   * - 19
     - Six one-line changes to the measurement code passed every test.
     - medium
     - Known-answer tests for each figure function, worst values in both orders, and garbled or missing input that fails.
     - ``tests/`` (``test_measure.py``, ``test_figures.py``, ``test_benches.py``, ``test_stability.py``, ``test_loopgain.py``).
   * - 20
     - The code that puts the dummies' collectors highest (code 6, 20 units on the dummies) was not measured.
     - medium
     - The output bench runs code 6.
     - Pending (``vce_worst_code``): code 6 ran once in CI and was then dropped for CI time.
   * - 21
     - A code window cost 80 s of one core at tt and 200 s at slow_cold, mostly in the 25 level shifters, and CI took about 500 CPU-minutes.
     - high
     - Faster shifters with fewer devices, codes stepped inside one transient, and CI within about 200 CPU-minutes.
     - Pending (``code_window_cost``, ``lshift_speed``, ``ci_time``): the README's table of bench CPU times and the CI time show where it stands.
   * - 22
     - The limiter's band-0 switch drains floated in band 1.
     - medium
     - The off drains are pulled up from ``band`` as in the buffer.
     - ``output`` bench in band 1.
   * - 23
     - A 20 GHz summing pole and a limiting first stage cannot both hold at 1.24 mA a path.
     - high
     - The summing node keeps its level, and linear gain of about 7 comes ahead of the AC-coupled limiting stage.
     - ``duty_low_mismatch`` and ``duty_high_mismatch``, and the level that ``output`` prints.
   * - 24
     - A 150 ps current-steered shifter would need about 17 mA for 20 copies.
     - high
     - Static shifters with thin-oxide pull-downs under HV cascodes, 300 ps at slow_cold, on a block bench. The trim and band copies stay static.
     - Pending (``lshift_speed``) after three attempts: the best such shifter settled in 420 ps at slow_cold on its block bench, and with 20 copies on one cascode bias the rotator's operating point failed at slow_cold, ``doc/failures.rst`` 3.8 and 3.9.
   * - 25
     - CI exceeded 200 CPU-minutes even at 8 s a window, with each bench running its own trim search.
     - high
     - The trim search runs once a corner and sample, in the rotator bench, and the model's bench stays short.
     - ``rotator`` prints ``trim_evaluations``, ``code_windows`` and ``transients``, and the README records the CPU times.
   * - 26
     - The buffer's load drop can neither shrink nor simply track a Vbe across the resistor and temperature spread.
     - high
     - Keep the rsil load and bleed about 1.3 mA a side into it from a high-impedance PMOS set by a Vbe/rsil replica.
     - The crossed-corner runs, and ``vce``.
   * - 27
     - At half the bench level the first buffer, set by its tail current, still gave about 100 mVppd with 10 to 17 % third harmonic.
     - medium
     - About 134 ohm between the emitters at 2 mA a side.
     - ``function`` prints the quad-base levels. The model's h3 print is pending with the model.

3. Other cases
==============

One more case came from reading the plan, and is covered by a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The sign-off corners pair slow with cold and fast with hot, which cancels most of the filter resistors' drift. A slow die at 100 C or a fast die at -20 C moves the I/Q angle by about 4 degrees on one held trim code.
     - high
     - The held trim is run at -20 C and at 100 C on each process corner, and the filter resistance is compensated for temperature.
     - ``rotator`` bench prints ``quad_err_14g_held_deg``, the worst over the corner's temperature, -20 C and 100 C (own row ``quad_14g_held``).
