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
     - ``rotator`` bench prints q for each code tried, the code chosen, and trimmed and untrimmed quadrature errors at 10, 14 and 20 GHz (rows ``quad_10g``, ``quad_14g``, ``quad_20g``).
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
     - Pending: the model's filter-load bench. The quadrature rows on transistors show its effect now.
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
     - ``rotator`` bench prints ``trim_evaluations`` and ``runs``, and the CI wall time is recorded in the README.
   * - 10
     - The jitter estimate of 0.5 mV ignored the quads' input noise and the filter's resistance.
     - medium
     - The estimate is built from the kit's devices in ``.noise``, and the stretch row may stay unmet.
     - ``jitter`` bench (stretch row), with ``resistor_noise_ratio`` beside it to show that rsil makes thermal noise in ``.noise``.

2. Second review
================

A second reading of the plan raised the case below. It is covered by a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The sign-off corners pair slow with cold and fast with hot, which cancels most of the filter resistors' drift. A slow die at 100 C or a fast die at -20 C moves the I/Q angle by about 4 degrees on one held trim code.
     - high
     - The held trim is run at -20 C and at 100 C on each process corner, and the filter resistance is compensated for temperature.
     - ``rotator`` bench prints ``quad_err_14g_held_deg``, the worst over the corner's temperature, -20 C and 100 C (own row ``quad_14g_held``).
