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
     - ``duty_low_mismatch`` and ``duty_high_mismatch``. ``output`` prints the limiting stage's input level, held by the own row ``limiter_level``. The limiter's offset loops (finding 33) hold every one of the ten samples at tt within 48.0 to 51.3 % (``doc/failures.rst`` 4.12 to 4.18).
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
     - The filter is fitted on the front end's own transistors at tt, slow_cold and fast_hot together (``model/paf_fit.py``), so each node carries its real load. The ``filterload`` bench prints each node's total at each corner.
     - ``quad_10g``, ``quad_14g``, ``quad_20g`` and ``quad_14g_held``, all met after the production trim (``doc/failures.rst`` 2.10).
   * - 17
     - The stability deck held one state (band 1, code 8, trim 8), probed no follower base or limiter node, and passed with an impedance file missing.
     - medium
     - Both bands, codes 0 and 8 and trims 0 and 15, those nodes and the bias nodes added, and a missing sweep fails.
     - ``stability`` bench in two states that hold every band, code and trim once. The four states that cover every pair ran once in CI and were cut back for CI time (pending ``stability_states``).
   * - 18
     - Code windows opened before the slow level shifters had switched, and a transient that stopped short was measured early without an error.
     - medium
     - Each window checked for settling (first half against second half), and a run that stops short fails. The code path has no level shifter now, and the codes of each run are stepped in one transient. Each later code of the rotator bench settles for 0.9 ns against the plan's 0.3 ns, which is pending (``code_window_settle``).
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

3. Review of the drawn core and of the code path
=================================================

The project was read again once its core was drawn: the netlists, benches, measurement code, layout script and records, with a few targeted runs on copies. A further reading of the revised plan added findings 41 and 42. The table keeps those findings in short form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Every trunk of the drawn core was 0.4 um wide, vss included, so one Metal4 trunk of about 107 ohm returned the DAC's 2.48 mA and put 0.9 to 3.0 mV under the sources of one row, moving the thermometer cells by -1.8 to -2.5 %. The capacitance-only extraction and an ideal vss hid it.
     - high
     - vss under the unit sources is a Metal2 strap mesh fed from both ends through wide edge trunks. The layout script solves the mesh as a resistor network from its own geometry and the kit's sheet resistances and stops over 0.2 mV or over the kit's current density.
     - ``make layout`` prints the worst source-to-source drop (58.7 uV) and the largest current density (25 % of the kit's limit in the mesh, 87 % on the vcc trunk); CI runs it. ``tests/test_layout.py`` checks the limits and that a narrow edge trunk fails. The model's DAC term is pending with the model.
   * - 29
     - Every real-half trunk was routed to the left in name order, so the I and Q buses ran side by side: 95.96 fF between them and 301.0 against 255.1 fF in all.
     - medium
     - I buses on one side of the array and Q buses on the other, vss between them, equal lengths.
     - Own row ``vm_bus_balance`` of ``signoff/vmcore.toml``: the vmphase bench totals the extracted wiring of each bus (82.35 and 82.23 fF, dummy buses 87.85 and 87.43 fF, worse imbalance 0.48 % against 2 %), with known-answer tests in ``tests/test_balance.py``.
   * - 30
     - Every true steering line ran on the left and every complement on the right, up to 100 um from the array (wi2 70.4 against wi2b 106.4 fF), so each pair switched with a skew.
     - medium
     - The switch array sits beside the source array, and each pair's two lines run side by side from its switch to its pin.
     - Own row ``vm_line_balance`` of ``signoff/vmcore.toml``: the worst of the 18 steering pairs and the two sign pairs, 0.99 % against 5 %, with known-answer tests in ``tests/test_balance.py``.
   * - 31
     - LVS cannot tell one unit of a path from another, so a unit moved to another site passed, and the row pitch followed the router's track counts.
     - medium
     - The layout script asserts that every four-unit cell sits on one set of sites mirrored about both axes, that each path has 31 units and that every site is on the fixed pitch.
     - ``tests/test_layout.py``: a moved unit, a unit swapped between I and Q and a shifted row each fail the script.
   * - 32
     - The layout script had grown to 533 lines with a first-fit track packer, trunk sides chosen by sorted net names and row offsets from track counts, so renaming a net moved its trunk.
     - medium
     - The script was rewritten on fixed tiles and pitches with explicit tables of tracks, trunks and device positions, and no packer.
     - ``layout/vmcore.py`` as read: no net's name decides where it runs.
   * - 33
     - The limiting stage's own offset reaches the DC-coupled output: one sigma of its area mismatch gave 13.4 mV of offset and about 2 % of duty at tt, and the 44.24 % sample carries 42 mV of output mean.
     - high
     - An offset-cancellation loop around the limiting stage: the output's mean, low-passed at about 350 kHz, pulls the tops of the limiting stage's bias resistors through a pair of four HBTs a side. A second, passive loop returns the second gain stage's low-passed output to the first stage's input bias, which removes the gain stages' own offset ahead of the coupler.
     - ``output`` (rows ``duty_low_mismatch`` and ``duty_high_mismatch``): 49.02 to 51.81 % over the ten samples at tt, against 47.23 to 55.86 % before, with a static output offset of -4.4 to +3.7 mV. ``loopgain`` breaks both loops on both sides and prints each loop's DC gain and margin against its own minimum (14 and 12 dB). ``doc/failures.rst`` 4.12 to 4.18.
   * - 34
     - At a cardinal code one path's bus has no current and sat near 1 V, set by gmin and leakage, against 0.46 to 0.56 V with current, so the next code had to pull it down first.
     - medium
     - A bleed of about 1.25 uA (HV NMOS 1/4 um on vka) on every bus and dummy bus.
     - ``steering`` prints the bus at zero weight (0.69 to 0.73 V at its operating point over the corners). The output bench's settling check after code 0, and the rotator bench's after each cardinal code.
   * - 35
     - The trim excursions were taken as magnitudes and the search never checked that q is monotonic, so a trim MSB with swapped outputs read a range of 7.7 degrees and passed.
     - high
     - Signed excursions that must oppose each other in the trim's known direction, and a search that fails when q is out of order.
     - ``trim_range`` and ``tests/test_benches.py`` (a same-sign case and an out-of-order search must fail).
   * - 36
     - Nine of twelve one-line slips in the figure code passed all tests.
     - high
     - Every printed figure is a function of the parsed results, with known-answer tests of both signs, unequal values in both orders, harmonics on the filter nodes and missing or garbled files.
     - The tests. The twelve slips were run again on scratch copies: the octant error's worst as a plain max, the limiter level from the last code, the jitter slope from the first periods, the filter-load span as the smallest, the quadrature worst as the smallest, the filter nodes read by crossings, the output phase's sign, the smallest phase margin as the largest, vm_rms_8 halved, the duty minimum as the maximum, the trim range as the larger excursion and the stability figure as the largest. The first pass caught eleven and missed the crossing read of the filter nodes, because the test gave I and Q the same harmonic shape; with that test corrected every slip is caught.
   * - 37
     - The output, function and jitter benches fixed trim 8, so swing, duty, the limiting stage's level, power and Vce were judged where the corners' trims are 10, 12 and 6.
     - medium
     - The output bench runs its codes at both ends of the trim range.
     - Open. The output bench runs codes 0, 6 and 8 at trim 8, and the function bench says that it is untrimmed.
   * - 38
     - Records contradicted the code: q_target, the stability bench's states, the Vce-worst code, quad_14g's figure, the decoder's power and the stretch rows.
     - medium
     - The records corrected, code 6 and the four stability states back in CI, the decoder's power from the flow.
     - Partly. Code 6 is back in the output bench. q_target is one constant of the rotator bench (``Q_TARGET_DEG``, 0.2 degree), and the README gives it with the trim procedure (``doc/failures.rst`` 2.11). The four stability states, the decoder's power and the step rows are open and listed in ``signoff/pending``.
   * - 39
     - The phase-margin function returned 180 degrees whenever the loop gain never reached 1, and nothing judged the printed DC loop gain.
     - medium
     - Each loop's DC gain is held above a minimum stated in the bench (beta helper 20 dB, vpaf follower 40 dB, vsgn shunt 20 dB), and a loop with no unity crossing fails.
     - ``loopgain`` and ``tests/test_loopgain.py``.
   * - 40
     - One 0.886 ns whole-rotator window cost 57 s at tt with 830 MOS, 360 of them in level shifters that three attempts could not make fast, and CI took about 600 CPU-minutes.
     - high
     - No level shifter on the code path: thin-oxide switch pairs in a switch array, driven at vdig from steer, the unit sources alone in the matched array, and small static shifters for trim and band only. The whole rotator has 276 MOS on its schematic (314 with the extracted core's dummy sources).
     - The README's table of each bench's CPU time and CI's wall and CPU time from a clean clone.
   * - 41
     - The sign drivers' weak 0.5/2 um pull-down with vdig on its gate took 1.2 to 2.9 ns to change a sign, and widening it alone let the bus fall to 25 mV.
     - high
     - Each base is pulled down by a 12/0.45 um HV PMOS to vss on the other sign line, in the well on vsgn, so that it has the whole base level as drive and stops about a threshold above vss. Steer's sign pair lets the falling line lead, so both bases move before the rising line lets go.
     - ``steering`` (row ``sign_change``) on the extracted core: 0.095, 0.124 and 0.089 % at tt, slow_cold and fast_hot against 0.5 %, after two attempts with HV NMOS pull-downs (``doc/failures.rst`` 3.11). The settling check of every window after a quadrant crossing.
   * - 42
     - By the plan's own cost per MOS, 350 MOS came to 240 to 272 CPU-minutes, against 200.
     - high
     - Rows at the filter nodes on shorter windows, the trim search bracketing by slope, and only the function bench clocking the decoder. The table was rebuilt from measured windows: 8.2 s of one core for a 0.886 ns window at tt and 8.1 s at slow_cold (schematic core, one ngspice thread).
     - The README's table of each bench's CPU time and CI's wall and CPU time from a clean clone.
   * - 43
     - ``make demo`` took 33 minutes on a fresh clone and then failed in its plot step, which nothing tested.
     - medium
     - The demo runs the function bench at tt on the schematic and draws its plot, which has a test on a small case in ``tests/cases/``. CI draws the plot from its own sign-off run's function output.
     - ``tests/test_plots.py`` and the ``plot`` step of ``make ci``. ``make demo`` took 239 s on a fresh clone of 3f45180.

4. Other cases
==============

Four more cases came from reading the plan and later runs. The first three are each covered by a row of the project's own configuration, and the fourth by the rotator bench and a test of its decks.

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
   * - A2
     - Read settled, the slow process picked trim 9: 2.69 degrees at 14 GHz, 100 C and 2.375 V.
     - high
     - Thin-oxide trim switches, window-fitted filter shape, q_target 0.2 (``doc/failures.rst`` 2.11).
     - ``rotator`` bench (``quad_14g_held``); crossed corners.
   * - A3
     - Slow process, 100 C, 2.375 V: 240 mVppd at 20 GHz, the limiting stage's input at 62 mV.
     - medium
     - Gain stages at 2.5 and 3 mA: 289 mVppd (``doc/failures.rst`` 4.19).
     - ``output`` bench, own row ``swing_slow_hot``.
   * - A4
     - Gear at 2 ps read q up to 0.62 degree off by process; tt picked trim 7, not 6.
     - medium
     - Trapezoidal rule; trim runs at 0.5 ps, octant runs at 1 ps (``doc/failures.rst`` 5.25).
     - ``rotator`` bench; ``tests/test_benches.py``.
