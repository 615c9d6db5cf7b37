..
   ----------------------------------------------------------------------------
   failures.rst  design failures met, with cause and fix
   ----------------------------------------------------------------------------

=====================
Design failure notes
=====================

Each note gives what failed, why, and what was changed. They are kept so that the same trap is not met twice.

1. Input buffer
===============

1.1 Gain of 0.11 instead of 0.16
   The first degeneration of 127 ohm between the pair's emitters set the gain too low. It was cut to about 46 ohm.

1.2 Third harmonic of 4.8 % at 10 GHz
   One band-0 pole could not remove enough of the clock's harmonics at a usable gain. The band-0 filter became a three-node ladder (pin, middle, base), and a band-0 switch shorts most of the degeneration to win back the fundamental.

1.3 Band-1 loss from the off band-0 switches
   The off switches' junctions loaded the pins by 10 to 15 %. Their drains are now pulled to vcc from ``band`` through rppd, which reverse-biases the junctions.

1.4 Follower load current near its bias
   A band-0 cap at the follower output made the follower source 0.1 to 1.0 mA against a 0.5 mA bias. The pole moved to a base-stopper node ahead of the follower.

1.5 Pair tails out of headroom at slow_cold
   vbn-mirrored tails with 0.2 V of emitter resistance did not fit the 0.58 V at the pair's emitters. The tails are bare-emitter npn13G2 biased from a local 100 uA reference.

1.6 Follower tails over 1.5 V of Vce
   Follower tails on vbn saw 1.5 to 1.6 V at 2.625 V and -20 C. A 0.4 V rppd drop in each tail's collector brings them to 1.21 V (1.40 V at fast_hot).

1.7 Output coupler offset at start-up
   A 0.3 pF coupler left a 10 % offset 0.3 ns after start-up. It was cut to 0.2 pF.

1.8 Buffer pair saturated on slow resistors when hot
   A fixed tail current through the rsil loads dropped about 1.1 V on wcs resistors at 100 C, where the follower's Vbe had fallen, so the pair's base-collector junction was forward-biased (+0.08 V at tt with the first buffer on the 400 mVppd bench). A bleed set directly to Vbe/R widens the hot-to-cold spread of the drop, so the PMOS bleed carries the tail current less a replica's k Vbe/R. The loads then drop about 0.7 Vbe whatever the rsil corner. A 3.2 kohm replica resistor still left +0.02 V at fast_hot, and 3.55 kohm gives -0.01 V there with 1.31 V of Vce at ff and -20 C.

1.9 Buffer level at the 400 mVppd bench clock
   A 2 mA tail with a 0.5 mA bleed gave only 55.5 mVppd at the filter input, because the bleed PMOS drain loads the collector. The tails are 2.5 mA a side with 26 ohm between the emitters, which gives 60 to 64 mVppd at the filter input with about 1 % third harmonic at 14 GHz. The 134 ohm of the plan was not simulated: the followers deliver only about 0.29 Vppd to the pair at 14 GHz and each emitter carries about 14 ohm of its own, so by estimate it would give 40 to 47 mVppd.

2. Quadrature filter
====================

2.1 Trim bank range too small
   The switch's channel capacitance loaded each trim unit. The gate is now fed through rhigh, so the channel floats.

2.2 Upward trim excursion under 6.6 degrees at the fast process
   The steps compress as the bank adds to C1. Units of 20 fF a side give 6.75 degrees up with a largest step of 1.27 degrees at ff and 27 C.

2.3 Band tilt from the bank's code-8 capacitance
   The bank at code 8 tilted the error curve (10 GHz at -2.3 degrees, 20 GHz at -0.4 degrees). C3 and L3 were re-solved and L1 was raised to 0.245 nH.

2.4 Hot drift at the fast process
   ff at 100 C reached 2.01 degrees at 14 GHz. The rhigh share of each 50 ohm arm cancels less of the rsil drift on fast resistors, and on switches lose effect when hot. The arm split was moved to 9.3 um of rsil and 27 um of rhigh, giving 1.39 degrees.

2.5 Filter centred off q_target
   The first netlist sat at +3.2 degrees at tt with trim code 8. The fixed part of C1 was cut to 16 fF.

2.6 I/Q amplitude ratio spread over the corners (second attempt)
   The trim bank's residue (about 66 fF with 1.1 kohm of loss) sits on ``in`` alone, which put I about 1.2 dB below Q. A 0.86 kohm rhigh across qp and qn balances the loss at tt (within 0.15 dB), but the ratio is still -1.05 dB at slow_cold and +0.88 dB at fast_hot at 14 GHz. The cause was traced on transistors: a load on ``in`` or ``qp`` moves that node's amplitude roughly with R squared, and the rsil and rhigh arms move about +23 % at slow_cold and -22 % at fast_hot. With the bank replaced by an ideal capacitor the modulator's own 60 fF a node already spreads the ratio by about 0.65 dB. The shunt stays, because it halves the worst imbalance of the first cut.

2.7 I/Q balance at the cause (third attempt)
   These were tried on the front end (buffer, filter, modulator) at code 0 with the trim chosen at 27 C and 2.5 V, and none was kept. A Q shunt of rsil and rhigh in the arms' proportion pushed 10 GHz at slow_cold to 4.27 degrees. A Q shunt of rsil alone improved the ratio (-0.94 and +0.36 dB) but moved the held trim at slow_cold to 2.21 to 2.61 degrees through its own temperature drift. More rhigh in the arms held 14 GHz flat over temperature at slow_cold but took the held figure at fast_hot to 2.32 degrees. Bank units between ``ip`` and ``in`` made the trim about three times stronger at 20 GHz than at 14 GHz. Smaller switches halve the residue but drop the on-state Q to about 3.5. A balance within 0.3 dB needs either much less load on ``in`` and ``qp`` or a correction that scales with R squared at those nodes.

2.8 Quadrature rows lost at the band edges with the second front end
   With the load bleed, the 400 mVppd bench clock, the Q shunt and the new limiter, the production trim (q_target 1.0 deg) chose codes 9, 11 and 6 at tt, slow_cold and fast_hot. slow_cold then sits at 2.10 deg at 14 GHz and -3.22 deg at 10 GHz, so one step more trim would take 10 GHz past 4 deg, and fast_hot sits at 4.19 deg at 20 GHz, where one step less trim would meet it but a q_target high enough to pick it there picks code 8 at tt (2.63 deg at 14 GHz). The error curve tilts over the band differently on each corner's resistors. The first front end met these three rows and missed quad_10g, rms_8 and the duty rows, and the second meets rms_8, quad_10g and duty_low_mismatch. The fix that remains is a filter re-solve against the transistors at all three corners together, not the model (the model of ``model/paf_solve.py`` disagrees with the transistors by 0.7 dB of I/Q ratio at slow_cold).

2.9 Re-solve against the transistors at three corners (fourth attempt, not merged)
   The filter was fitted on the front-end bench's own circuit at tt, slow_cold and fast_hot together (``model/paf_fit.py`` on the branch ``paf-resolve``, with scipy's Nelder-Mead). The arms became rppd (about 51 ohm, about half the process spread of the rsil and rhigh pair and flat over temperature), L1 0.260 nH, L3 1.489 nH, C1's fixed part 16.5 fF, C3 588 fF and a 0.9 kohm Q shunt, with q_target 0.65 degree. On the front-end bench the trim then chose codes 8, 10 and 6, and the worst errors at 10, 14 and 20 GHz came to -2.12, +1.26 and -2.83 degrees at tt, -3.28, +0.82 and -2.35 at slow_cold and -2.12, +1.18 and -3.24 at fast_hot, with the held figure at most 1.61 degrees and trim excursions of at least 6.55 degrees. The old filter gave -3.98 degrees at 10 GHz at slow_cold and -4.04 at 20 GHz at fast_hot on the same bench. The whole circuit reads about 0.3 degree worse at 20 GHz than this bench. The rotator bench was not run on the new filter in this session, so it is not in the design yet, and quad_14g, quad_20g and quad_14g_held stay open until it has run at every corner and over the samples.

2.10 Three-corner fit on the redrawn core (fifth attempt)
   The fit of 2.9 was rebuilt as ``model/paf_fit.py`` and run again from its values, because the redrawn core changed the loads. Bench ``paffit`` of ``benches/blocks.toml`` writes each corner's header and netlist through signoff, and the fit then swaps the filter's devices in those netlists and runs the front end's own .ac decks (``benches/frontend.py``) at tt, slow_cold and fast_hot for every candidate, with codes 0 and 8 standing for the eight octants. The cost is the worst row as a fraction of its limit, with 0.3 degree added at 20 GHz for the whole circuit. The trim is chosen as the rotator bench chooses it, on the output's q, which sits 0.3, 0.8 and 0.15 degree below the filter angle at code 0 at tt, slow_cold and fast_hot. The .ac does not show this offset (0.03 degree), so it is taken from transients of the four cardinal codes and moved with the I/Q ratio in between. The trim's 1 degree steps make the cost flat between jumps, and 60 Nelder-Mead runs (about 40 s each) stayed near the start. Run 42 is in the design: arms of rppd 10 by 1.69 um (50.9 ohm), L1 0.260 nH, L3 1.489 nH, C1's fixed part 16.5 fF, C3 588 fF and a 1.02 kohm rhigh Q shunt, with q_target 0.63 degree (note 5.22).

   The rotator bench (extracted core, production trim) gave these figures with the fitted filter.

   ======================  =====  =========  ========  =====
   Row                     tt     slow_cold  fast_hot  Limit
   ======================  =====  =========  ========  =====
   trim code               8      10         6
   quad_10g (deg)          2.05   3.29       1.98      4
   quad_14g (deg)          1.29   0.77       1.30      2
   quad_20g (deg)          3.06   2.62       3.38      4
   quad_14g_held (deg)     1.66   1.70       1.37      2
   trim_range (deg)        6.74   6.77       6.47      6.0 min
   rms_8 (deg)             0.59   1.45       0.97      2.5
   ======================  =====  =========  ========  =====

   The front-end bench (``benches/frontend.py``, all eight octants, trim chosen by its own score at 27 C and 2.5 V) chose the same codes and gave these figures.

   ==========================  =====  =========  ========
   Figure                      tt     slow_cold  fast_hot
   ==========================  =====  =========  ========
   quad_err_10g (deg)          -2.13  -3.36      -2.07
   quad_err_14g (deg)          +1.28  +0.73      +1.29
   quad_err_20g (deg)          -2.75  -2.31      -3.06
   quad_err_14g_held (deg)     1.53   1.58       1.32
   trim down (deg)             10.23  10.57      9.54
   trim up (deg)               6.73   6.65       6.60
   I/Q ratio 10 GHz (dB)       +0.11  -0.43      +0.66
   I/Q ratio 14 GHz (dB)       -0.15  -0.74      +0.44
   I/Q ratio 20 GHz (dB)       +0.11  -0.25      +0.42
   ==========================  =====  =========  ========

   The I/Q ratio at 14 GHz was -0.17, -1.14 and +0.66 dB with the rsil and rhigh arms, so its spread shrinks from 1.8 to 1.2 dB but stays outside the plan's 0.3 dB. The whole circuit reads 0.31 degree worse at 20 GHz than the front end at all three corners.

2.11 Trim window on the slow process at 100 C
   With the settled trim search (5.23) the slow process picked trim 9, and its angle at 14 GHz reached 2.69 degrees at 100 C and 2.375 V. Three causes were traced. The trim bank's 10/0.45 um HV switches (167 ohm at tt) took a smaller share of each unit as they warmed, which raised the angle by +0.57 degree from 27 C to 100 C on the slow process and +0.31 at tt (front-end .ac). The loads on the filter outputs act through the arms' resistance, so the error curve's tilt over the band follows the resistor corner: with every other device typical, wcs resistors moved the errors at 10, 14 and 20 GHz by +0.10, +1.06 and +2.39 degrees at a fixed trim, and bcs resistors by about as much the other way, which left each process only one trim code that held over temperature and supply. The output's q sits below the filter angle by an amount that follows the I/Q ratio at the quad bases: the limiter turns an amplitude difference between the I and Q codes into 0.9 degree of phase a dB, and the modulator takes back about 0.3 degree a dB (front-end transients at codes 0, 16, 32 and 48), so the same q_target lands on different angles on each process.

   First attempt, the drift: thin-oxide 10/0.13 um switches driven at vdig (60 ohm at tt, 85 ohm at the slow process and 100 C) brought the drift from 27 C to 100 C to +0.09 degree on the slow process and below 0.1 at tt and fast, and the trim lines lost their level shifters. The tilt moved towards 20 GHz, so the windows of angle at 27 C over which every quadrature row holds at -20 and 100 C and both supplies came to 1.09, 2.09 and 0.68 degrees wide at tt, slow and fast (front-end .ac sweep), against trim steps of about 1.1 degrees.

   Second and third attempts, the shape: L1, L3, C3 and the Q shunt were fitted for the widest q_target interval common to the three processes (``model/paf_window.py``), on the nodal model of ``model/paf_solve.py`` corrected by a front-end .ac sweep at 27 C and at the four crossings of -20 and 100 C with 2.375 and 2.625 V, each value held within 25 % of its start. The first round (L1 0.241 nH, L3 1.332 nH, C3 634 fF, shunt 1.13 kohm) gave windows of 2.23, 1.38 and 1.78 degrees on the sweep. The second round, from a sweep of the first, gave L1 0.249 nH, L3 1.264 nH, C3 664 fF and a 1.12 kohm shunt, with windows of 2.31, 1.68 and 1.59 degrees. C1's fixed part of 10 fF moved the windows the wrong way along the trim codes and was set back to 16.5 fF. A third round from these values widened the model's guaranteed interval from 0.29 to 0.53 degree with the shunt at its bound and the slow process's I/Q ratio at -0.73 dB, and was not taken.

   The settled rotator bench then read q of 0.86 and -0.22 degree at trims 6 and 7 at tt, 1.41 and 0.24 at trims 6 and 7 on the slow process, and 1.19 and 0.06 at trims 4 and 5 on the fast one. Trims 6 at slow and 4 at fast sit at the top of their windows (2.05 and 1.81 degrees at 14 GHz at the corner, 2.21 and 2.03 held), so q_target is 0.2 degree, which picks trims 7, 7 and 5. The slow and fast processes would move to trims 6 and 4 only 0.63 and 0.43 degree higher, and to trims 8 and 6 only 0.58 and 0.67 degree lower; at tt both trims 6 and 7 hold. The I/Q ratio at the quad bases was left as it is.

3. Vector modulator, bias and level shifter
===========================================

3.1 Sign bases followed the bus down
   The sign-driver PMOS had its well on vcc, and the body effect left it nearly off, so the bases and then the DAC bus collapsed. The PMOS sits in its own well on vsgn and is 12 um wide.

3.2 Sign switch broke before it made
   The sign pair released one side before the other conducted, which collapsed the bus and kicked vgdac. The pull-down of each sign driver is a weak 0.5/2 um NMOS against a strong PMOS pull-up.

3.3 vsgn sagged after a sign change
   A Vbe-plus-IR ladder of about 7 kohm sagged 0.19 V and recovered slowly. It became a Vbe-multiplier shunt with 2.4 pF of decoupling.

3.4 k of 0.43 at tt
   Nx = 2 quads at 0.6 mA have gm re of 0.43 because the kit's re is 14.3 ohm at Nx = 2. The quads are Nx = 3 (k = 0.30 at tt, 0.43 at slow_cold), at the cost of about 44 fF of bases a filter node.

3.5 vpaf loop oscillated
   The vpaf follower loop rang at about 285 MHz and grew. 1.9 pF of cap_cmim from its inner node to vcc damps it.

3.6 Bias devices over 1.5 V of Vce
   Two bias npn13G2 would have exceeded 1.5 V. Series rppd in their collectors (5 kohm and 3.5 kohm) holds them below.

3.7 Level shifter too slow for a 1 ns code window
   The static shifter (HV NMOS pull-downs driven from vdig, cross-coupled HV PMOS, three-stage output buffers for make-before-break) takes 0.45 to 0.87 ns at tt and up to 1.5 ns at slow_cold, because an HV NMOS with only vdig on its gate carries 33 uA/um at slow_cold. Faster sizings and two other static topologies were tried and none came near 150 ps without losing the output edges. The whole-circuit benches now give each code two clk_dig periods (2 ns), and the rotator bench starts each code from its own operating point. The shifter's speed stays open.

3.8 Cascoded level shifter (second attempt at the speed)
   A steering shifter of 12 MOS was built on its own bench: a thin-oxide inverter on vdig, 10 um thin-oxide pull-downs under 12 um HV cascodes into a small latch with 2 um HV PMOS, and outputs pulled down by 6 um cascodes sharing the opposite pull-down and pulled up by 8 um PMOS from the latch, so that the rising output always leads. The cascode gate vcas came from two 20 uA mirror units into an HV NMOS diode on 14 kohm of rppd, with 3 pF. It settled in 393 to 505 ps over seven corners against 300 ps, with make-before-break kept (lowest max(y, yb) 1.34 V) and at most 1.28 V on any thin-oxide device. It is not in the rotator, because the whole rotator's operating point then failed at slow_cold and fast_hot (gmin and source stepping both failed, and ngspice fell back to a transient operating point). The same shifters with vcas from a fixed source converge in 8 s, and so does the new bias cell with the static shifters. A vcas from vcc through rppd, a node set on vcas and more gmin steps all failed too. The static shifter stays, so the benches keep 2 ns code windows in the decoder benches and per-code operating points in the rotator bench.

3.9 Cascoded level shifter (third attempt at the speed)
   A new shifter (``lsfast``, the topology of section 3.8 resized, described below) was put in the whole rotator and its operating point traced with the static codes of code 0 (trim 8, band 1). It converges at tt in 6 s with vcas from an ideal source, and with the loop-free vcas generator when only si and sq use the new shifter. With all 20 steering copies on one vcas fed through 39 kohm (22 uA), dynamic gmin, true gmin and source stepping all fail at tt and ngspice falls back to a transient operating point, so the impedance of the shared cascode gate is at fault and not a second solution of its generator. A diode-connected replica of one pull-down stack (60 um HV cascode over a 10 um thin NMOS) behind 3.9 kohm in ``bias`` (new port ``vcas``) draws about 0.2 mA and gives 1.38 to 1.61 V over the corners. With it the operating point converges by gmin stepping at tt (8 s) and fast_hot (true gmin stepping, 19 s), but still fails at slow_cold, where all three methods fail again. The rotator therefore keeps the static shifter for every copy, and the new cell, its block bench and the generator were not taken into the design. slow_hot and fast_cold were not run on the whole rotator.

   The new cell ``lsfast`` has 12 MOS: a thin-oxide inverter on vdig, 12 um thin-oxide pull-downs under 28 um HV cascodes into a latch with 4.5 um HV PMOS, and outputs pulled up by 11 um HV PMOS from the latch and pulled down by 8 um cascodes on the other side's pull-down. Its block bench drove four DAC units and 9 fF on each output from 40 ps edges. The delay runs from the input's 50 % crossing to the last exit from a 5 % band around each output's final level. The results are given in the table below.

   ========== ========== ============== ============== ========
   corner     delay (ps) max(y, yb) (V) thin max (V)   vcas (V)
   ========== ========== ============== ============== ========
   tt         425        1.89           1.28           1.50
   slow_cold  420        1.55           1.22           1.61
   fast_hot   493        2.21           1.37           1.38
   slow_hot   575        1.76           1.17           1.52
   fast_cold  350        2.09           1.38           1.46
   ========== ========== ============== ============== ========

   The 300 ps is not met. A sizing search on the same topology at slow_cold stopped near 410 ps, because the latch node that must rise carries the gate of the 11 um output PMOS and is charged by a 4.5 um PMOS, and the falling output fights that PMOS until it is off. A series pull-up path gated by the falling latch node and the still low output added gate load and was slower. The hot corners are slower than slow_cold because vcas falls with temperature. The thin-oxide maximum of 1.37 to 1.38 V at fast_hot and fast_cold is the input inverter's output rising about 60 mV above vdig for some 20 ps while its input rises (Miller feedthrough), and the pull-down midpoints stay below 1.13 V.

3.10 Unit drains follow their bus (first attempt)
   With the level shifters gone, each steering cell's four unit sources join at one thin-oxide switch pair driven from vdig (cells/steer.sp). The plan put each unit drain at vdig less the switch's Vgs, the same for every cell. On the steering bench the drains spread by 56.2 mV at tt, 35.9 mV at slow_cold and 109.3 mV at fast_hot against 5 mV. With vdig on its gate every switch runs in triode (vdig less the bus is 0.68 to 0.86 V, above the thin-oxide threshold), so each drain sits just below the bus it is steered to, and a path's bus and dummy bus differ by the sign pairs' Vbe difference, up to about 90 mV between 1 and 31 units. No switch width changes that. About 1 % of a unit's current moves for 50 mV of drain, so the spread is about 2 % of a unit at fast_hot. A fix needs either a switch-gate high level below vdig that tracks the bus, so that every switch saturates, or a cascode for each cell.

   A second attempt worked both out on the steering bench's own decks. A vdig gate can never saturate the switch: that needs the bus above vdig less the threshold, about 0.75 V at tt and 0.95 V at fast_hot, and the bus cannot rise, because at slow_cold the on-side sign device is already 0.37 V forward from base to collector. With the gate's high level lowered (0.75 to 1.0 V in place of vdig) each switch acts as a cascode but still passes 55 to 90 mV of its drain for each volt, which over the bus spread within one code (87 to 118 mV) leaves 5 to 10 mV: 6.8 mV at tt with 0.85 V, 10.4 mV at fast_hot with 0.75 V, and 4.3 mV only at slow_cold, where the unit drains fall to 0.20 V, far under the 0.35 V the unit source needs. It also showed that a single 12 um finger and a 3 um device at the same current density differ by 30 mV of Vgs in the thin-oxide model, while four 3 um fingers match, which matters once the switches act as cascodes. Longer switches reach only 35 to 41 mV/V at 10 to 60 times the gate area, far outside the line's 60 ps. A bleed of about 200 uA would narrow the bus spread but its current flows through the quads at zero weight, about 8 degrees of error, so it was rejected. A cascode for each cell adds 18 devices to the drawn core and has almost no headroom (the bus falls to 0.458 V at fast_hot against the sources' 0.35 V floor). Nothing was changed. The row ``unit_drain_spread`` is pending after two attempts.

   A third attempt aimed at the residue of the lowered gate level, which is the switch's output conductance acting on the bus it conducts into. Each line's high level was made to fall with that bus, V0 - k V(bus), so that a higher bus, which lifts the switch's source, also lowers its gate. It was run on the level decks of the steering bench with behavioural sources for the line levels and with every switch modelled as 3 um fingers (four for a four-unit cell). With a fixed 0.95 V level the drains spread by 8.6 mV at tt (0.336 to 0.345 V), set by the one-unit cell on the other bus at 86 mV a volt, and with single fingers at 0.85 V by 32.9 mV. With k = 0.08 the spread fell to 2.15 mV at tt (drains near 0.338 V) and 0.88 mV at slow_cold (0.387 V). At fast_hot it stayed at 8.4 mV with the drains at 0.32 V, below the sources' 0.35 V floor, and raising the level to bring them up gave 13.5 mV (k = 0.10) and 15.5 mV (k = 0.04). The bus with 31 units sits at 0.46 V there, so a switch whose source is held at 0.35 V has about 0.1 V and is not saturated, and no linear law of the bus holds its source. Levels that rise with the other bus of the path, V0 + k V(other bus), gave 7.8 mV at tt, because a path with no weight lets its bus float up to 0.71 V. A transistor version would need four new supplies for steer's line drivers, each an inverting stage with a gain near 0.08 and enough drive for nine lines' edges, and a steering bench that takes the lines' high level from them. Because fast_hot is not met even with ideal sources, it was not built. The row ``unit_drain_spread`` stays pending after three attempts, with 56.2, 35.9 and 109.3 mV on the extracted core.

3.11 Sign change at slow_cold with vdig-level drivers (first attempt)
   The sign drivers (inverters from vsgn in each Gilbert half) now take vdig-level inputs from steer, with 12/0.45 um HV NMOS pull-downs and 16/0.45 um PMOS pull-ups. On the steering bench the old-sign device still carried 0.571 % of the current 0.3 ns after the step at slow_cold against 0.5 % (0.0026 % at tt, 0.0126 % at fast_hot). As the line that turns a base off rises, its PMOS gate charge pushes the old base 0.25 to 0.3 V above vsgn, and the new base cannot take the current until the HV NMOS, with vdig on its gate (26 uA/um at slow_cold), pulls the old base down. The bus dips to 0.34 V meanwhile, so the bases break before they make although steer's sign lines make first. 22 combinations of driver and steer sizes stayed at 0.51 to 0.62 %, and larger drivers were worse. A sign pair of Nx = 2 gave 0.27 % but the bias block's operating point then failed at fast_hot. On the redrawn core the same bench gives 1.076 % at slow_cold.

   A second attempt found the residual capacitive: at the readout the old device's Vbe is already -0.12 V, and its 8.5 uA is displacement current through its base-collector capacitance (1.55 fF at -5.5 V/ns) while the old base falls from its kicked peak of 1.75 V. The break line's edge lifts the old base by about 0.3 V, the old device then follows as an emitter follower and pumps the bus from 0.56 to 0.89 V, and the new base is pulled to -0.3 V and reaches 1.0 V only after 300 ps. A pull-down to a fixed level in place of ground left all the current in the old device, because the HV NMOS has at most 0.78 V of gate drive at slow_cold. Break-before-make sizings of steer's sign cell gave 0.47 % one way and 0.63 % the other (24/6 um) or worse. Capacitors from each pin onto its sign line (3.12) gave 0.977 %. A limited base swing needs its own strong device in each Gilbert half, a change to the drawn core that was not made. In the whole rotator at slow_cold (code 16 to code 32) the old base took about 0.25 ns to fall and the new one 0.35 ns to reach vsgn, the bus rose to 1.08 V, and the summing node saw a 50 mV differential step (5.18). The row ``sign_change`` is pending after two attempts.

   A third attempt worked at the base itself, and a capacitor was tried first. A cap_cmim from each real base to the other sign line (ba to sb, bb to sa) takes from the old base about the charge that its own driver puts on it. With ideal capacitors on the schematic, 5, 10, 20, 30 and 40 fF left 0.504, 0.446, 0.357, 0.301 and 0.272 % at slow_cold. Drawn at 4 um (about 25 fF) the extracted core still gave 0.561 % at slow_cold, because the new wiring also loads the bases. At 5.5 um (about 45 fF) it gave 0.072, 0.323 and 0.013 % at tt, slow_cold and fast_hot, and signoff/vmcore.toml passed once the caps were placed so that each sign line kept its wiring load (the first placement left si and sib 9.6 % apart against 5 %). The function bench at tt then refused code 24, whose window moved by 1.15 degrees between its halves. The falling line, which steer switches first, pulled the old base down before the new one had risen, so the bus fell to 0.17 V at slow_cold instead of 0.31 V, and the pair still carried 9 % more than its final current 0.6 ns after the step while the bus recharged. Steer's sign cell at 16/8, 20/10 and 16/12 um made this worse (10 to 12 % over at 0.6 ns). Cross-coupled 4 um HV NMOS pull-downs gated by the other base failed outright, because the lifted old base turned on the new base's pull-down. Neither change was kept.

   The change that was kept replaces each base's pull-down, the vdig-gated 12/0.45 um HV NMOS, with a 12/0.45 um HV PMOS to vss in the same well on vsgn, gated by the other sign line. With that line low the PMOS has the whole base level as gate drive, and it stops about a threshold above vss, below the bus, so the base that turns off swings less. The falling line now turns the new base on and starts the old one down at once. The pair therefore keeps hold of the bus, whose lowest level at slow_cold is 0.39 V (0.31 V before), and its current never falls below 16 % of its settled value (0.2 % before). No device was added. In the layout the sign drivers' well is widened over the pull-downs, and the substrate tie, the keep-alive sinks and the bleed move to its right. The pull-down of ba stands farther from the pull-ups than that of bb, so that si and sib keep their gate positions (the other order left them 6.7 % apart). The steering bench gives the current left in the old-sign device (%) below.

   ========= ====== ========= ========
   core      tt     slow_cold fast_hot
   ========= ====== ========= ========
   schematic 0.097  0.128     0.082
   extracted 0.095  0.124     0.089
   ========= ====== ========= ========

   signoff/vmcore.toml passes, with vm_rms_8 at 0.101, 0.095 and 0.097 degree and vm_line_balance at 0.99 %. On the extracted core the other steering rows keep their figures, except that the largest thin-oxide voltage at fast_hot is 1.407 V (1.406 V before) and now comes from the sign lines. The function bench gives octant_err_max_deg 1.92 degrees at tt and 3.02 at slow_cold (1.83 and 2.92 before), with at most 0.16 degree between the halves of any window. The output bench at tt gives the figures of before (487 mVppd of swing, 46.4 mW, 1.35 V of Vce, 127.8 mV at the limiting stage). The row ``sign_change`` is met at all three corners. The sign deck alone was also run on the extracted core at the crossed corners, with the sign-off corners' headers changed to the temperatures of benches/blocks.toml. fast_cold leaves 0.081 % (0.014 % before). slow_hot leaves 2.29 %, where the old drivers had not finished the change 0.7 ns after the step. Pull-downs of 16, 20 and 28 um bring slow_hot to 1.11, 0.66 and 0.33 % and the three sign-off corners to at most 0.11 %, but they were not drawn.

3.12 Steering lines overshoot vdig at fast_hot
   The largest voltage across any pair of thin-oxide terminals was 1.404 V at fast_hot against 1.32 V (1.312 V at tt, 1.223 V at slow_cold). The 20 ps edges at steer's inputs couple through each inverter's gate-drain capacitance and push its output about 80 mV above vdig for some picoseconds. The figure counts every terminal pair of every device, edge kicks included. The sign lines overshoot the same way, to 1.398 V at fast_hot.

   A second attempt put a cap_cmim from the pin of the same polarity onto each steer line (about 26 fF on the four-unit cells' lines, 37 fF on the sign lines), a little above the gate-drain charge, so that the kick cancels. That brought fast_hot to 1.324 V, the rest coming back from the core: when the dummy bus steps, the charge couples through the off switches into the gates that steer holds high through its PMOS. The capacitors load each line once its pin has moved and cost about 6.5 ps of settling at slow_cold, which took line_settle from 60.3 to 66.9 ps against 60, and no inverter size gave both. The change was not taken. The row ``thin_oxide`` is pending after two attempts.

   A third attempt traced the kick to its source. Most of it is the channel charge of the inverter device that holds the line at its rail (the PMOS in triode for the overshoot, the NMOS for the undershoot), pushed through that device's own on-resistance while its gate moves. The product of the two does not depend on width and grows with the square of the channel length, so resizing cannot remove it. Six variants of steer_cell, which the sign cell shares, were run on the schematic with the lines deck of the steering bench. Its largest thin-oxide voltage over the steering lines at fast_hot and its line settling at slow_cold are listed below.

   ========================================= ============= ============ ==============
   change                                    added         fast_hot (V) slow_cold (ps)
   ========================================= ============= ============ ==============
   none                                      none          1.407        57.3
   cross-coupled keepers, 2 and 1 um         80 MOS        1.390        63.3
   300 ohm of rppd in series with each pin   40 resistors  1.389        91.0
   half-width dummy devices on each line     80 MOS        1.332        67.3
   capacitors, 2.0 fF an um of driver        40 capacitors 1.329        65.2
   capacitors, 1.6 fF an um, 2 um switches   40 capacitors 1.326        60.7
   capacitors, 2.0 fF an um, 2 um switches   40 capacitors 1.325        61.8
   ========================================= ============= ============ ==============

   Each dummy is a PMOS and an NMOS with source and drain on the line and the gate on the pin of the same polarity, so that it draws channel charge from the line while the driver releases its own. The capacitors run from the pin of the same polarity to the line, sized on the wider device of the inverter, and the 2 um switches are those of vmcore at two thirds of their width. The keepers are too weak to hold a line while its driver's gate moves, and any keeper strong enough would fight the driver. The dummy devices and the capacitors both cancel the lines' own edges, but each adds charge that the driver must move in the last part of the edge, about 8 to 10 ps at slow_cold. The smaller switches take back 3 to 4 ps of that. What remains at fast_hot comes from the core. When the I path steps to no weight, the tb lines of the five switching cells kick the dummy bus through their switches' channels, and the dummy bus kicks the lines that cells 5 and 6 hold high by 5 to 9 mV. No change met both rows, so none was taken. The sign lines are not timed by line_settle, so capacitors on steer_sign alone cost nothing there. On the extracted core with the pull-downs of 3.11, 40 or 50 fF from each sign pin to its line of the same polarity brought the sign deck's largest thin-oxide voltage at fast_hot from 1.407 to 1.3204 V, with 0.088 % left at fast_hot and 0.119 % at slow_cold. The last 0.4 mV is ysib pulled below vss about 60 ps after its edge by the bases through the drivers' gates. They were not taken either, because the steering lines would still overshoot. The row ``thin_oxide`` stays pending after three attempts, with 1.316, 1.228 and 1.407 V on the extracted core.

3.13 Cross-coupled steering cell too slow
   A steering cell of two NAND gates, each waiting for its partner line, made the two switches of a pair overlap, but at slow_cold a line reached 90 % of its level only 150 to 161 ps after its pin and fell to 10 % after 179 to 220 ps, against 60 ps. The waiting line also floated and was kicked to 1.26 V with vdig at 1.08 V. Each line is now one inverter from the opposite pin, so a pair crosses with a short gap in which the cell's drain dips by about 70 mV at tt and recovers. Drivers larger than 16/8 um were slower (66 ps with 20/10 um on the first 16 um switch) through their Miller kick and self-load, and the switches went from 4 to 3 um a unit, which brought slow_cold to 57.3 ps.

3.14 Steering bench operating point at fast_hot
   At codes 14 and 46 the steering bench found no operating point at fast_hot with the default gmin (with ``rshunt=1e12`` it failed from code 17 on). The bench now tries gmin of 1e-10, then 1e-11, then 1e-9 for each code and prints which it used. A code that fails at every step fails the bench.

   The project's CI run at 72c6449 failed the rotator's spec check, and the part of its output on record does not name the item. The likeliest cause is this bench's 20 minute time-out: in the clean-clone run at 6d9dfec the steering bench at fast_hot took 17.8 minutes, 17 of them in its first levels deck. Ten codes (0, 2, 14, 16, 18, 32, 34, 46, 48 and 50) found no operating point at gmin 1e-10, and for each ngspice ran its last resort after gmin and source stepping, a 10 us transient from zero, for about 90 s before that also failed. Those codes then converged at 1e-11 in 18 s. The bench's decks now switch that transient off (``optran 1 1 1 0 0 0``), so a failed code moves on to the next gmin in about 4 s. The bench at fast_hot then took 3.5 minutes (``signoff sim``), with the same figures.

4. Limiter
==========

4.1 Bench input level set unloaded
   The first limiter bench set 215 mVppd at the loaded input instead of 320 mVppd. The drive was scaled to the loaded level.

4.2 Duty cycle set by the first pair's offset
   The old limiter's first pair saw only about 32 mV peak at 20 GHz and stayed nearly linear, so its offset reached the output through a DC gain of about 10. On the block bench at tt, 14 ohm more in one first-stage load (about 3.6 mV at the input, one sigma of a pair) moved the duty from 50.0 to 39.3 %. The limiter now has two DC-coupled gain stages (gain about 6 at 20 GHz), then 0.2 pF couplers biased from vlim directly ahead of the limiting output stage, which sees 143 to 167 mV peak. Over 10 samples at tt the block bench gives 47.7 to 52.2 %.

4.3 Limiter variants that did not reach the level
   One gain stage of Nx = 2 at 2.5 mA gave only 2.7 at 20 GHz, because the pair runs in high injection. Larger first-stage devices loaded the summing node for no net gain. A small limiting stage DC-coupled into the output stage had less than unit gain at 20 GHz and passed its own offset on (45.2 to 56.3 % over 10 samples). An Nx = 3 output stage lost 10 % of the level at its input through the coupler.

4.4 Band-0 switch drains floated in band 1
   The limiter's band-0 switches had no DC path when off. Their drains are pulled up from ``band`` through 10 kohm of rppd, as in the buffer.

4.5 Level at the limiting stage short at slow_cold and fast_hot
   In the whole circuit the limiting stage saw 107.1 mV peak at slow_cold and 106.8 mV at fast_hot against 110 mV, because the summing node at 20 GHz carries about two thirds of the block bench's level (the filter's band-1 output is lower there than the bench's 60 mVppd drive). The second gain stage's loads went from 150 to 185 ohm, which raised the level on the block bench at slow_cold from 157 to 175 mV. The whole-circuit output bench (``signoff sim``, schematic with wire estimates) then gave 117.9 mV at slow_cold and 117.5 mV at fast_hot, with swing 419 and 485 mVppd and duty 47.7 to 50.0 %.

4.6 Level at the limiting stage lost on the extracted core
   With vmcore simulated from its extracted layout, the limiting stage sees 97.5 mV peak at tt in the output bench against 132.2 mV on the schematic with wire estimates, and the summing node's fundamental at 20 GHz falls from 25.6 to 20.1 mV (code 0). The filter's output level is unchanged (38.4 against 38.7 mVppd at the quad bases at 20 GHz, frontquick). On the limiter block bench, with the quad bases driven from ideal sources, the extracted core loses only 5.7 %. Copies of the tt output run were rerun with groups of the extracted capacitors taken out. Without any of them the summing node gives 27.8 mV. The DAC side's wiring (bit lines, vgdac, vka and vsgn, whose largest couplings are 31 to 39 fF between neighbouring bit lines and 38 fF from vgdac to the I dummy bus) returns 4.3 mV, and the summing and dummy nodes' own 3.1 mV. The filter nodes, the Gilbert emitters and the sign bases and buses change it by less than 0.7 mV each. Taking out only the bit lines' capacitors, or only those of vgdac, vka and vsgn, each gives back the same 4.3 mV (24.5 and 24.3 mV), so the couplings between the two groups carry the loss, not either group's capacitance to ground. The largest are about 30 fF from single bit lines to vgdac, 38 fF from vgdac to the I dummy bus and 22 fF from vka to vsgn, where the layout runs these nets side by side over the array. Two more copies narrowed it down. Taking out only the 36 capacitors between the bit lines and vgdac, vka and vsgn gives back the whole 4.4 mV, and taking out only those between vgdac and the buses gives back nothing. vsgn carries under 0.7 mV of ripple with and without them. Section 4.7 gives the cause and the fix.

4.7 DAC gate bias kicked by the bit lines
   A copy of the tt output run with vgdac saved showed the cause of 4.6. In every array row the packer had put vgdac's channel track beside four bit lines (wi0b, wi4b, wq2b and wq5b), about 30 fF each over the array, and its trunk beside the I dummy bus (38 fF). When the code changes, the bit lines that toggle pull vgdac by about 30 mV (0.836 to 0.805 V after the first code), and the two replica devices bring it back with a time constant of several nanoseconds against about 5 pF of gates and decoupling. The DAC currents therefore ran about a fifth low in every measured window, which cost the level, and the slow recovery moved the phase between the halves of a window. The layout now gives vgdac (and vka in the sign-driver rows) the track nearest the devices and a vss track beside it over its whole length, and puts the vgdac and vka trunks next to the array, with the vcc and vss trunks between them and the signal trunks. Each bit line now couples at most 0.5 fF to vgdac. The tt output run on the new extraction gives 123.9 mV at the limiting stage (97.5 before) and 477 mVppd of swing (392 before).

4.8 Level at the limiting stage short at fast_hot on the new extraction
   With the guarded vgdac of 4.7 the output bench gave 123.9 mV at tt and 110.5 mV at slow_cold at the limiting stage, but 109.4 mV at fast_hot against 110. The first gain stage's loads went from 150 to 165 ohm, which gave 4.9 % more on the limiter block bench at fast_hot, and the output bench then gave 114.7 mV at fast_hot with 476 mVppd of swing and 1.35 V of Vce.

4.9 Duty cycle of one mismatch sample set after the limiting stage's input
   With the guarded vgdac and the 165 ohm first loads, the output bench's 10 samples at tt gave 44.24 % in sample 7 against 45, and 47.3 to 50.4 % in the other nine. In sample 7 the limiting stage's input (after its coupler) crosses with 50.06 % duty at 131 mV peak, while the output crosses at 44.24 % and its mean sits 42 mV below zero. The input is well above a pair's offset, so the duty cycle is not set by the earlier stages. What in the limiting stage or in the next-stage pair of the bench moves the crossing was not traced in this session.

4.10 Level at the limiting stage short on the redrawn core
   On the redrawn core (section 7) with steer, the output bench gave 121.3 mV at tt, 108.5 mV at slow_cold and 107.3 mV at fast_hot at the limiting stage against 110 (131.1, 118.4 and 115.9 mV on the first drawn core). The summing nodes carry 22.5 fF of wiring each against 16.4 fF before, which alone takes about 6 % at 20 GHz with the 300 ohm loads. The first gain stage's loads went from 165 to 180 ohm, and the output bench then gave 113.3 mV at slow_cold and 112.0 mV at fast_hot, with 405 and 467 mVppd of swing and 1.44 and 1.34 V of Vce.

4.11 Duty cycle of one mismatch sample on the redrawn core
   With steer and the redrawn core the output bench's 10 samples at tt gave 47.2 to 52.1 % in nine samples and 55.86 % in sample 5 (code 6; 55.12 % at code 8) against 55. The device list changed, so each sample draws differently from the first drawn core's, where sample 7 gave 44.24 % low. In sample 5 the limiting stage's input is only 100 to 107 mV, against 128 mV without mismatch, so an offset in the DC-coupled gain stages and the limiting stage's own offset both act. The offset-cancellation loop of review finding 33 is the fix at the cause and is not built yet. 0.3 ns of settling after a code step also left code 6 of three samples 0.56 degree apart between its halves, when the Q path left zero weight, so the output bench gives codes 6 and 8 1.1 ns each.

4.12 Cause of the duty cycle of sample 5
   The tt output run's sample 5 (55.86 % at code 6) was read period by period, as the mean of each differential node over one period. At the operating point the limiting stage's output sits 14.2 mV off zero with its input balanced (0.55 mV), and with the clock running its output mean is 10.5 mV in the code-0 window, about 2 % of duty. The rest comes from the code steps. In this sample the summing node's mean moves with the code (33.3, 17.8 and 8.3 mV at codes 0, 6 and 8, against 0.6 to 1.0 mV without mismatch), because the code weights the Gilbert cells' own offsets. The input couplers pass each step as a pulse, and the second gain stage, whose output sits 205 mV off balance from the DC-coupled stages' offset, falls to 125 mV and takes about 1 ns to recover. The 0.4 ns coupler ahead of the limiting stage passes that slow recovery as a mean of +10 to +11 mV at the limiting stage 0.8 to 1.0 ns after the step, where the code-6 window is read, and the limiting stage's input then crosses at 53.8 %. Samples 3 and 8 carry the same +11.7 mV at code 6 with smaller static offsets.

4.13 Offset loop at the limiting stage
   The limiter's output is low-passed (100 kohm a side into 3 pF across) and drives a pair of four Nx = 1 npn13G2 a side at 100 uA. Its collectors pull the tops of the limiting stage's 2 kohm bias resistors (nullp, nulln) through 6 kohm of rsil from vcc, which puts them 0.3 V under vcc like the vlim ladder at every corner, and 1 pF across them keeps the coupler's 0.4 ns. Nothing is added at limp or limn. The kit draws each HBT's area with a 10 % sigma whatever its Nx, so a wider device has the same offset; four instances a side halve it. With 300 kohm sense resistors the pair's input resistance (about 310 kohm a side) halved the sensed mean, and the loop gain was 20.2 dB at tt; 100 kohm gives 23.0 dB. Sense resistors 1 um wide cost 12 mV of swing at tt (474.9 against 487.1 mVppd) through their capacitance on outp, so they are 0.5 um wide. On a copy of sample 5 at tt this loop alone gave 49.70, 53.10 and 52.32 % at codes 0, 6 and 8 (52.14, 55.86 and 55.12 % without it). The static part of 4.12 was gone and the code-step part stayed.

4.14 Offset return around the gain stages
   The second gain stage's output, low-passed through 20 kohm of rhigh into 2 pF across, now biases the opposite input coupler's 400 ohm resistor in place of vlim, so the DC-coupled gain stages sit balanced and a level step no longer moves their mean. Passive feedback is enough here, because the two stages give the gain, and it adds no pair of its own. On the copy of sample 5 the two loops gave 50.12, 52.11 and 51.55 % and 114.2 mV at the limiting stage (100.4 mV without either loop). The return resistors load the second stage at 20 GHz. At fast_hot the output bench gave 112.04 mV at the limiting stage with the limiting-stage loop alone, 111.00 mV with the return resistors hung on the second stage but the input still biased from vlim, and 110.78 mV with both loops. Longer resistors lost more, through their capacitance (110.73 mV with 40 kohm, 109.84 mV with 100 kohm), and 50 kohm of 1 um rhigh gave only 15.4 dB of loop gain and 124.5 mV at tt. The resistors are 0.5 um by 7 um.

4.15 Vce of the offset loop's tail at fast_hot
   The loop's 100 uA tail saw 1.499 V of Vce at fast_hot and 2.625 V, because its collector sits one Vbe under the output's common mode. A 3 kohm rppd resistor in its collector brings the limiter's worst Vce to 1.23 V there.

4.16 Loop gain of the differential loops
   The loopgain bench splits both sense resistors (offset loop) or both return resistors (gain loop) at the driven node and injects in antiphase, and the half-difference of the two sides gives the loop gain. A copy of the tt offset-loop deck injected on one side only read at most 0.876 and never crossed 1, against 23.0 dB with both sides. One side alone leaves the other side's loop closed, so it reads about T/2 / (1 + T/2), which stays under 1 for any T. The two loops hold 16.3 to 24.2 dB with 70.9 to 101.2 degrees of margin over the sign-off corners. The offset loop's DC-gain minimum was first 20 dB, read off the tt figure, and the crossed corner slow_hot gave 18.6 dB, because the loop's gain is the load's 0.3 V drop over the thermal voltage. The bench now states the minimum from the need, 14 dB, which holds the worst static output offset of the ten samples at tt (28 mV) under 5 mV. The beta helper's margin at tt moved from 54.70 to 53.54 degrees with the new limiter (the same deck with the old limiter).

4.17 Start-up from the operating point
   The benches start from the operating point, where both loops already hold their equilibrium without the clock. Over the output bench's first window at tt (code 0, 0.98 to 1.18 ns) the offset loop's correction (nullp less nulln) moved by 0.06 mV without mismatch and by 0.08 mV in sample 5 (9.76 mV at the operating point). Without mismatch the first window gave 49.85 % and 127.53 mV with the loops, against 49.82 % and 128.53 mV without them, and the 0.8 % of level is the return resistors' load, which the later windows show as well. The loop's start-up therefore fits the first window, which needs no more length. After a code step the coupler's charge moves the correction by up to 1.8 mV (sample 5, code 6), in the direction that opposes the step's mean. With the clock running the code-0 output mean is -0.8 to 5.2 mV over the ten samples, which the loop would remove over its time constant, so the bench reads the duty at the operating point's equilibrium, not the fully settled one.

4.18 Results with both loops
   The limiter now carries 9 more npn13G2 and no MOS. The output bench gave the figures below on the schematic with the extracted core, each at the corner's nominal supply except Vce at 2.625 V.

   ======================================  =========  =========  =========
   Figure                                  tt         slow_cold  fast_hot
   ======================================  =========  =========  =========
   Swing (mVppd)                           479.0      401.7      458.8
   Duty cycle (%)                          49.74 to   49.62 to   49.77 to
                                           49.90      49.98      49.85
   Level at the limiting stage (mV)        126.49     113.02     110.78
   Power (mW)                              46.64      43.77      49.53
   Vce at 2.625 V (V)                      1.347      1.439      1.342
   ======================================  =========  =========  =========

   At the operating point the output offset over the ten samples at tt is -4.4 to +3.7 mV (-21.3 to +27.9 mV before), about the loop pair's own offset. The ten mismatch samples at tt gave 49.02 to 51.81 % (47.23 to 55.86 % before), with sample 5 at 49.79, 51.61 and 50.98 %. Over the samples the limiting stage sees 117.2 to 151.3 mV (100.4 to 138.0 mV before). The highest duty cycles are still at code 6 in samples 3, 5 and 8, from the code-step part of 4.12, which comes from the summing node's mean moving with the code and is not removed by either loop. The level at fast_hot keeps 0.78 mV above its 110 mV limit (2.0 mV before). On a scratch copy of the fast_hot run, 187 ohm in place of 185 ohm in the second stage's loads gave back 0.42 mV (111.20 mV), which was not taken.

   The limiter block bench was run with ten mismatch samples at slow_hot, its weakest corner (113.78 mV at the limiting stage without mismatch, 115.18 mV before the loops on a scratch copy), and at fast_hot, the output bench's weakest sign-off corner. The table below gives the spread over codes 0 and 8.

   ==========  ==============  ==============  ===================
   Corner      Duty cycle (%)  Level (mV)      Before the loops (%)
   ==========  ==============  ==============  ===================
   slow_hot    49.37 to 50.97  106.7 to 118.9  not run
   fast_hot    49.72 to 50.60  156.1 to 177.2  48.31 to 52.80
   ==========  ==============  ==============  ===================

   The limiter draws 0.1 mA more (8.39 to 8.71 mA at fast_hot) and its worst Vce on the block bench is 1.25 V. The jitter estimate at tt is 420.5 fs (422 fs before) and the stability bench's least resistance at tt is 11.25 ohm.

4.19 Swing at 20 GHz on the slow process at 100 C
   On the slow process at 100 C and 2.375 V the output swung 240.1 mVppd at 20 GHz against 250 (output bench at trim 8, own row ``swing_slow_hot``), with the limiting stage's input at 62.3 mV peak against 115.1 mV at slow_cold. The sign-off corners run the slow process cold only, and the limiter block bench at slow_hot (6.2) drove the quad bases at 60 mVppd, twice what the front end gives there at 20 GHz. Every tail is a fixed copy of iref, so each stage's transconductance falls as 1/T. An .ac of the whole chain at 20 GHz, from -20 C to 100 C on the slow process, put the loss in the buffer (-19 %), the modulator (-24 %) and each of the limiter's two gain stages (-6 and -7 %), 47 % in all at the limiting stage's input, and the supply (2.375 or 2.625 V) moved it by 2 %. Without limiting, the output follows the summing node.

   Four variants were run on the output bench at slow_hot: the limiting stage at 5 mA (260.6 mVppd), the gain stages at 2.5 and 3 mA (289.3 mVppd, the limiting stage's input 74.8 mV), both (315.2) and the gain stages at 3 and 3.5 mA with the limiting stage at 5 mA (363.7). A larger limiting current lifts only the unlimited output and moves the next stage's input level and every corner's swing with it, so the gain stages now run at 2.5 and 3 mA (one more 0.5 mA tail device each, two npn13G2 more). At the sign-off corners the output bench (``signoff sim`` on a copy with this limiter) then gave 555, 467 and 565 mVppd at tt, slow_cold and fast_hot (was 492, 410 and 486), the limiting stage's input 160.2, 135.1 and 150.8 mV (was 131.2, 115.1 and 119.6), power 49.1 mW at tt (was 46.6), Vce unchanged at 1.44 V, and duty 48.17 to 51.59 % over the ten mismatch samples (was 47.85 to 51.22 %). The bias loops' smallest margins fell by about a degree (52.6, 51.2 and 54.3 degrees), and the stability bench's least resistance is unchanged (9.33 ohm at slow_cold). The clean-clone CI run at 5b896b3 gave the same figures. In that run the jitter estimate (a stretch row, output noise at the balanced operating point over the crossing slope) rose from 408, 387 and 438 fs to 445, 407 and 483 fs at tt, slow_cold and fast_hot; its cause was not traced.

5. Whole-circuit benches
========================

5.1 Decoder outputs one clock late in d_cosim
   d_cosim holds every output back by its ``delay`` parameter, 1 ns by default, so at a 1 GHz clk_dig each new weight word reached the level shifters one clock late. The decoder's .model card sets ``delay=10p``.

5.2 Timestep too small at the first time point
   The bench clock was a pulse source, which sits at its low level at time zero. The operating point then had the buffer's pair fully switched and one device saturated, and the first transient step failed. The bench clock is now a repeating PWL trapezoid that starts at its crossing.

5.3 The coil was not a subcircuit that the schematic reader knows
   The coil model was first written as ``.subckt coil``. Sign-off reads the schematics with the kit's device names, and a coil instance of another name was an unknown subcircuit. The model keeps its file (``models/coil.sp``) but takes the kit's device name, ``inductor``.

5.4 Operating point of the jitter bench did not converge
   Extra convergence options (more iterations, gmin and source steps) in the jitter bench's control block made the operating point fail where ngspice's default dynamic gmin stepping converges. They were removed.

5.5 Rotator bench saw only the vector modulator
   A command bench's netlist holds only the cells that it lists, so the rotator bench first listed vmcore alone and ngspice found no clkbuf. It lists every leaf cell now.

5.6 Filter quadrature read from crossings
   The rotator bench first took the filter nodes' phases from their crossings, as it does for the output. The filter nodes carry the clock's harmonics, which move the crossings by 1 to 1.6 degrees at 14 and 20 GHz (fast_hot at 20 GHz read 5.3 degrees where the fundamentals give 3.7). The quadrature error is a property of the fundamental, so the filter nodes are now read by a DFT over whole periods (``measure.fundamental_phase_deg``). The output keeps the crossings, whose harmonic error is part of the phase error that the rows judge.

5.7 Function bench timed out at slow_cold
   The whole circuit runs about 100 s a nanosecond at slow_cold against about 40 s at tt, so the 16.5 ns function bench took more than its 40 minute limit beside seven other runs. Its limit is 90 minutes, and the run time is recorded in the README.

5.8 q_target set too high
   With ``Q_TARGET_DEG`` at +1.0 the tt trim chose code 9, which left the 14 GHz error at 0.99 of its limit while 10 and 20 GHz sat at 0.3 and 0.55. Trim codes 8 to 12 at tt put the best balance near code 10, so q_target is -0.3 degrees of output q (the modulator and limiter move the output q about 1.4 degrees below the filter nodes' angle).

5.9 Netlist reader took a comment for a cell name
   The Vce walk read the cell files directly for the save list of the output bench, and took the last word of a line with a ``$`` comment (``xrh ... rppd w=1u l=96u $ 25 kohm, 40 uA helper bias``) as the instance's cell. ``measure.subcircuits`` now drops ``$`` comments as ngspice does, with a test.

5.10 Stability sweeps each paid for an operating point
   Every ``ac`` sweep recomputes the operating point, which needs gmin stepping on the whole rotator (about 5 s at tt against 1.5 s for 200 frequency points). Eight states of 24 sweeps took over half an hour a corner. ``.nodeset`` from a previous operating point made it 25 times slower. The bench now runs four states that cover every pair of band, code and trim, at 20 points a decade.

5.11 A printed value split by ngspice's error stream
   The command benches wrote ngspice's output and error streams into one log, and at fast_hot one line came out as ``c_in =Note: Starting dynamic gmin stepping``, so the filterload bench found 139 of its 140 values and failed (once at slow_hot too). ``benches/ngspice.py`` now writes the two streams to separate files and looks for error lines in both.

5.12 Windows that the settling check refuses
   The check that each code window's two halves agree within 0.5 degree refused code 16 of the function bench at slow_cold (+0.57 degree) and code 8 of the output bench at slow_cold and 2.625 V (+5.17 degrees), so neither gave a figure. The rotator bench's worst window at slow_cold came to 0.50 degree. The 2 ns windows were set for the static level shifters' 1.5 ns, and the check shows that the circuit has not settled by then at slow_cold. The fix is the faster shifter of section 3.8 or longer windows, and both wait on CI time.

5.13 Slow_cold windows refused with the extracted core
   In the first CI run with vmcore extracted from its layout, the settling check refused every slow_cold window that follows a code change: code 8 of the function bench (+1.04 degrees), code 8 of the output bench at 2.375 V (+0.87) and at 2.625 V (+6.55). Each steering bit line now carries about 80 fF of wire and 30 to 39 fF to its neighbours, against the 4 fF estimate, so the static level shifters settle later than in 5.12. The rotator bench, whose codes start from their own operating points, refused code 8 of its 10 GHz run at trim 12 by -0.53 degree in a 0.85 ns window and stopped, so none of its slow_cold figures was taken. At tt and fast_hot every window passed (at most 0.11 degree in the rotator bench). Shorter bit lines in the array and a longer settling time in the rotator bench are the two fixes, and neither has been run.

5.14 Planted sign fault lost with the drawn core
   The planted fault that swapped the Q sign pins inside cells/vmcore.sp was not caught in that run, because a drawn cell is simulated from its extracted layout and its schematic no longer reaches any bench. The fault now swaps the outputs of the Q sign level shifter in cells/rotator.sp, which the benches still include, and the function bench at tt was rerun on a patched copy to show that it fails.

5.15 Slow_cold windows after the guarded vgdac
   With vgdac guarded (4.7) the output bench settled at slow_cold and 2.375 V (0.28 degree between the halves), but at 2.625 V code 8 still moved by 5.67 degrees. A copy of that run with the bit lines saved showed the static shifter of an I cell switching its 90 fF bit line about 1.6 ns after the code's clk_dig edge, so the measured part of the 2 ns window still held the switch. On a scratch bench with the extracted bit-line load the shifter takes 1.2 ns for a rising input and 1.8 ns for a falling one at slow_cold and 2.625 V (0.8 and 1.1 ns at tt). A 1 um latch PMOS with a doubled input inverter brought the worst case to 1.36 ns (slow_cold, 2.375 V) but slowed tt to 0.95 ns, and wider output buffers, a single output inverter or 20 um pull-downs gained nothing more. The function bench refused code 16 at slow_cold in the same way (+3.10 degrees). The shifter stays, and the output bench now runs the decoder on a 400 MHz clk_dig and gives each code 2.5 ns. The function bench at slow_cold then still refused code 48 (+0.82 degree). A 7.5 ns copy of its step from code 40 to code 48 showed the I sign shifter switching about 1.7 ns after the edge and vsgn recovering from the sign change by 17 mV over the next 2 ns, with the phase within 0.1 degree of its final value 2.4 ns after the edge, so the function bench gives each code 3 ns on a 333 MHz clk_dig. The rotator bench refused code 8 of its 10 GHz run at slow_cold again by -0.53 degree, with no code change in the run. A 2.4 ns copy of that window showed the output phase rising by 4.3 degrees over the first 0.7 ns from the operating point while the limiting stage's coupled input recovers its mean (0.4 ns coupler), and then moving by under 0.2 degree, so the rotator bench now settles for 0.6 ns instead of 0.45 ns.

5.16 Loop-gain deck without an operating point at fast_hot
   In the clean-clone CI run at commit 5bb5a4c the vpaf deck of the loopgain bench found no operating point at fast_hot: an npn13G2 thermal node received NaN, and dynamic gmin, true gmin, source stepping and the transient operating point all failed, so bias_phase_margin had no value there. The same deck converged at tt and slow_cold, and the beta deck converged at fast_hot. A copy of the deck converged with ``.options rshunt=1e12`` and with ``gmin=1e-14``. The loopgain bench now writes ``rshunt=1e12`` (1 pS on every node) into its decks. It then gave 54.97 degrees at fast_hot, and exactly the CI run's figures at tt (54.75 degrees). No full CI run was made after this change.

5.17 Decoder in d_cosim hung with a 40-bit output
   Once the decoder gained complement outputs, its d_cosim wrapper had one 40-bit output port, and every deck that clocks the decoder hung at its first time step until its time-out. The Icarus shim busy-loops whenever an output port is wider than 32 bits (20 and 32 bits run, 33 and 40 hang), and ngspice refuses a second Icarus instance in one process. The wrapper now has two 20-bit ports, the true and the complement word, which map onto the same node order.

5.18 Code windows after a quadrant crossing
   With the codes stepped in one transient, 0.3 ns of settling was not enough. Without steer, code 32 of the cardinal run moved by 1.45 degrees between the halves of its window at tt, 0.5 ns left 0.63 degree and 0.7 ns 0.05 degree. With steer and the redrawn core, code 32 moved by 20.5 degrees at slow_cold. A copy of that run with the inner nodes saved showed the I sign bases taking 0.25 ns (falling) and 0.35 ns (rising) at slow_cold (3.11), the bus rising to 1.08 V between them, a 50 mV differential step at the summing node, and the limiter's 0.16 ns couplers holding the output off its phase for about 0.4 ns more. The rotator bench now settles each later code for 0.9 ns at the output, where every window then agreed within 0.10 degree at slow_cold, and for 0.8 ns at the filter nodes, where the held trim at 100 C had moved by 0.57 degree with 0.6 ns. The plan's 0.3 ns stays open (``code_window_settle``).

   With the PMOS sign pull-downs (3.11) and the limiter's offset loops (4.13, 4.14) the rotator bench's cardinal run at 14 GHz and slow_cold was repeated on scratch copies with shorter output windows. With 0.3 ns of settling code 32 moved by 1.45 degrees between its halves (20.5 before) and code 48 by 1.31. With 0.5 ns code 16 moved by 0.08, code 32 by 0.16 and code 48 by 0.52 degree against 0.5, so the bench keeps 0.9 ns. Phases read over two periods sliding by half a period after the step of code 48 still moved by about 3 degrees between 0.29 and 0.36 ns, which is the couplers' recovery of the summing node's mean step.

5.19 Code steps on the clock source's breakpoints
   The held-trim run at 100 C on the slow models stopped with 'Timestep too small' in an HBT of the buffer's bleed replica (xclkbuf.xqh) exactly at its first code step. Each step started at a whole number of clock periods, written to 1 fs, so it fell within a femtosecond of a breakpoint of the clock's repeating PWL. gmin, rshunt, method=trap, a smaller maximum step and a slower edge all failed the same way at the same instant. Each step now starts 5 ps after its window's boundary, and the same deck runs to its end.

5.20 Smaller bench failures of the stepped benches
   The output bench's post step failed under ``--schematic`` because its Vce save lines named only the extracted nodes; they now carry both names. The planted Q sign fault no longer applied once the shifters were gone; it now swaps steer's Q sign outputs at vmcore, and a test checks that every planted fault applies. ngspice printed nothing for ``rusage cputime``, and it substitutes every $ in a shell line, so each plain deck calls benches/cputime.sh, which reads the ngspice process's CPU time from /proc.

5.21 q_target on the redrawn core
   The rotator bench carried a q_target of +1.0 degree while note 5.8 still gave -0.3 degree (review finding 38). On the redrawn core with steer, the five mismatch samples at tt with +1.0 chose trims 10, 9, 9, 9 and 10, and sample 2 saw q of 1.34 degrees at trim 9 and 0.53 at trim 10, took trim 9 and read 2.01 degrees at 14 GHz against 2, because the worst octant's filter angle reads 0.15 to 0.67 degree above the output q. q_target is now 0.9 degree, which moves only sample 2's choice (to trim 10) and keeps codes 10, 12 and 6 at the three corners.

5.22 q_target with the fitted filter
   With the filter of 2.10 the rotator bench read q of 1.11 and 0.02 degree at trims 8 and 9 at tt, 1.33 and 0.21 at trims 9 and 10 at slow_cold, and 1.80 and 0.62 at trims 5 and 6 at fast_hot. Codes 8, 10 and 6 are therefore chosen for any q_target between 0.57 and 0.77 degree. q_target is 0.63 degree, which was run at the three corners, and it sits 0.06 degree above the point where tt moves to trim 9. The bench's q came out 0.14 and 0.07 degree above the fit's at tt and slow_cold and 0.48 degree below it at fast_hot, so the fit's offsets are good to about half a degree. The five mismatch samples at tt chose trims 8, 8, 9, 9 and 8 and read 1.98, 0.95, 0.36, 0.49 and 0.73 degree at 14 GHz (quad_14g_mismatch 1.98 against 2) and rms_8 of at most 0.92 degree. Sample 1 (q of 1.06 and -0.07 degree at trims 8 and 9) keeps trim 8 for any target above 0.50, and a target low enough to move it would also move tt itself to trim 9.

   With the offset loops (4.13, 4.14) and the PMOS sign pull-downs (3.11) merged beside the filter, the clean-clone CI run read q 0.25 degree higher at tt (1.36 and 0.27 degree at trims 8 and 9) while the filter angle at trim 8 stayed at 1.29 degrees. q_target 0.63 then chose trim 9 at tt, where quad_20g read 4.09 degrees against 4 (10 GHz -3.05, 14 GHz +0.23). In that run slow_cold read q 1.51 and 0.39 degree at trims 9 and 10 and fast_hot 0.85 and -0.23 at trims 6 and 7, so codes 8, 10 and 6 are chosen for any q_target between 0.82 and 0.95 degree. q_target is now 0.88 degree, the middle of that span, which leaves 0.06 degree to the next code at tt and 0.07 at slow_cold. The rotator bench at tt (``signoff sim``, five samples) then chose trim 8 and read 2.06, 1.29 and 3.05 degrees at 10, 14 and 20 GHz, 1.66 held and 0.65 rms_8, and the samples chose trims 9, 8, 8, 9 and 8 with at most 1.45 degrees at 14 GHz (sample 3, whose q sits 0.004 degree nearer trim 8's). The span is narrow because the error curve tilts by 4.3 degrees from 14 to 20 GHz at tt and 4.7 at fast_hot, so the 14 GHz error must stay within about 0.7 to 2.0 degrees, and each trim step is 1.1 degrees.

5.23 Trim search read unsettled codes
   The trim search stepped the four cardinal codes inside one transient and read each later code 0.9 ns after its step. A stepped code still drifts for 1 to 3 ns (0.1 to 0.3 degree at slow_cold, the same with the HBTs' self-heating switched off), and its halves agreed within the 0.5 degree of the settling check, so q read 0.1 to 0.2 degree high. On the slow process q was 1.51 and 0.39 degree at trims 9 and 10 and the search picked trim 10. Each cardinal code now runs from its own operating point, as a held code is read in production, and its window's halves must agree within 0.02 degree. The settled search reads 1.24 and 0.13 degree and picks trim 9, whose angle at 14 GHz reaches 2.69 degrees at 100 C and 2.375 V against 2 (quad_14g_held at slow_cold). tt (1.17 and 0.07 degree at trims 8 and 9) and fast_hot (1.86 and 0.69 at trims 5 and 6) pick the codes they picked before.

5.24 Trim windows after the clock's start at the fast process
   With the limiter's gain stages at 2.5 and 3 mA (4.19) the rotator bench at fast_hot stopped in its trim search: code 0 moved 0.030 degree between the halves of its 1 ns window, against 0.02 (0.015 before). Over a 3 ns run the output phase fell by about 0.1 degree until 1.9 ns and then rose again, and with vbn held by an ideal source it settled within 0.001 degree a period from 1 ns on, so the drift is the beta helper's loop moving every tail after the clock's start disturbs vbn. A trim run whose window has not settled is now run again with its first window 1 ns longer, at most twice. At fast_hot 8 of the 16 trim runs were run a second time, and the bench's simulated time went from 65.0 to 90.4 ns, one more trim code being read (trim 6, q -1.15 degree) as well.

5.25 Output phase read at a 2 ps time step
   Every run of the rotator bench integrated with gear at a largest step of 2 ps. The output's crossings come from the limiter's fast edges, and at that step their timing carries an error of the simulation itself: code 0 at tt and trim 8, held from its operating point, read an output phase of 231.18, 230.30, 229.95, 229.85 and 229.83 degrees at 2, 1, 0.5, 0.25 and 0.125 ps, and the 0.5 ps waves resampled on the 2 ps run's time points still read 229.98. Most of the error is common to the four cardinal codes, but what is left of it in q depends on the process (table). The window fit of 2.11 and q_target were set on the 2 ps readings, and the settling check compares the two halves of one window, so the error did not show. With a converged step the search picks trim 6 at tt instead of 7, and trims 7 and 5 on the slow and fast processes as before.

   The trapezoidal rule reads at a given step about as close as gear at half of it: the same code 0 read 230.31, 229.96 and 229.86 degrees at 2, 1 and 0.5 ps. Timed on one core, with a few other runs beside it, that trim run cost 11.6 s with gear at 2 ps, 25.3 s at 0.5 ps and 38.8 s at 0.25 ps, and 9.0, 13.0 and 21.2 s with the trapezoidal rule at 2, 1 and 0.5 ps (4.3 s of each in the operating point). Every run of the bench now integrates with the trapezoidal rule, each trim run at 0.5 ps, where q moves by at most 0.010 degree at 0.25 ps, and each octant run at 1 ps, where every figure of the bench at the three corners lies within 0.023 degree of its value at 0.5 ps (quad_err_20g, which read 2.18, 1.17 and 3.16 degrees at 1 ps and 2.16, 1.15 and 3.14 at 0.5 ps at tt, slow_cold and fast_hot). With the octant runs at 0.5 ps the three corners took 55.6 CPU-minutes against 42.0 at 1 ps, with fewer runs beside them.

   =======  ====  =========  ===========  ===========  ============
   process  trim  gear 2 ps  gear 0.5 ps  trap 0.5 ps  trap 0.25 ps
   =======  ====  =========  ===========  ===========  ============
   tt       6     +1.031     +0.714       +0.713       +0.710
   tt       7     -0.046     -0.406       -0.411       -0.413
   slow     6     +1.349     +1.369       +1.368       +1.367
   slow     7     +0.190     +0.193       +0.194       +0.187
   slow     8     -1.057     -1.000       -1.001       -1.002
   fast     4     +1.042                  +1.603       +1.613
   fast     5     -0.079     +0.520       +0.535       +0.539
   fast     6     -1.150     -0.559       -0.541       -0.532
   =======  ====  =========  ===========  ===========  ============

   q in degrees at 27 C and 2.5 V, each cardinal code held from its own operating point as the bench runs it (gear 2 ps and 0.5 ps from ``signoff sim`` of the bench before and with a first version of this change, trap 0.5 ps from the bench as it now stands, the rest from the bench's trim runs called alone). At trap 0.5 ps, q_target 0.2 degree sits 0.05 degree above the point where tt would take trim 7, which also holds there (3.57, 0.09 and 3.31 degrees at 10, 14 and 20 GHz worst of codes 0 and 8 on the front end's .ac over 27 C and the four crossings of -20 and 100 C with 2.375 and 2.625 V, ``python3 -m model.paf_window sweep OUT --trims 4-8``, against 2.59, 1.14 and 2.21 for trim 6). It sits 0.58 and 0.60 degree from the points where the slow process would take trim 6 or 8, which miss the 14 GHz row (2.06 degrees) and the 10 GHz row (4.47) on that sweep, and 0.20 degree from the point where the fast process would take trim 6, which misses the 20 GHz row (4.31). The fast process's trim 4 lies 0.87 degree away and holds on the sweep (2.03, 1.94 and 2.05 degrees).

   The rotator bench over 3 corners and 5 samples (``signoff sim`` with 8 cores for 16 ngspice runs at a time) took 52.1 CPU-minutes with gear at 2 ps, 83.6 with the trim runs at gear 0.5 ps, and 76.8 as it now stands. The window fit's offsets in ``model/paf_window.py`` are 2 ps readings and were not fitted again. The function and output benches still integrate with gear at 2 ps, and their figures were not checked at a finer step.

6. Crossed corners
==================

The sign-off corners pair slow with cold and fast with hot. Each block's shortest bench was run once, outside CI, at four crossings of the same ranges: slow_hot (ss, wcs passives and HBT, 2.375 V, 100 C), fast_cold (ff, bcs, 2.625 V, -20 C), tt_wcs and tt_bcs (tt transistors with wcs or bcs resistors and capacitors, 2.5 V, 27 C). The corners are in ``benches/blocks.toml`` and ``make crossed`` repeats the runs.

6.1 Buffer and filter (frontquick)
   The buffer works at all four. The pair's worst Vbc with signal was -0.038, -0.041, -0.045 and -0.072 V with the first 3.2 kohm bleed replica, whose +0.019 V at fast_hot (a sign-off corner) led to the 3.55 kohm now in place (-0.011 V at fast_hot, and 1.31 V of Vce at fast_cold, the worst). The untrimmed filter stays within the trim's reach. The I/Q ratio at 14 GHz is -0.62 dB at slow_hot, +0.44 dB at fast_cold, -0.68 dB at tt_wcs and +0.50 dB at tt_bcs, which is the spread of section 2.6, listed under ``iq_imbalance``. At slow_hot the band-0 filter input falls to 36.6 mVppd.
   With the thin-oxide trim bank, the window-fitted filter and the limiter of 4.19, the buffer pair's worst Vbc with signal is -0.048, -0.087, -0.078 and -0.113 V and its Vce at most 1.31 V (fast_cold); the quad bases see 46.0, 64.4, 58.5 and 53.9 mVppd at 14 GHz and 30.6, 48.0, 41.0 and 38.8 mVppd at 20 GHz, and the I/Q ratio at 14 GHz is -0.63, +0.12, -0.62 and +0.17 dB at slow_hot, fast_cold, tt_wcs and tt_bcs.

6.2 Limiter (limiter block bench)
   The limiter works at all four, with the limiting stage's input at 112, 195, 188 and 141 mV peak, swing 442 to 657 mVppd, duty 50.0 to 50.3 % and at most 1.28 V of Vce. slow_hot leaves only 2 mV above the 110 mV that the own row ``limiter_level`` asks at the sign-off corners.
   With the offset loops (4.13 and 4.14) the limiting stage's input is at 113.8, 227.0, 201.2 and 155.5 mV peak, swing 441 to 665 mVppd, duty 50.0 to 50.3 % and at most 1.31 V of Vce.
   With the gain stages at 2.5 and 3 mA (4.19) the limiting stage's input is at 137.3, 281.5, 247.6 and 191.6 mV peak, swing 522 to 697 mVppd, duty 50.0 to 50.3 % and at most 1.25 V of Vce. This bench's fixed 60 mVppd drive is twice what the front end gives at 20 GHz at slow_hot, so its level there is not the circuit's; section 6.6 gives the whole circuit's.

6.3 Bias loops (loopgain)
   The smallest phase margins are 54.8, 50.5, 53.4 and 54.3 degrees (beta helper or vpaf follower), above the 45 degrees of the own row ``bias_phase_margin``.
   With the limiter's offset loops the smallest margins are 55.0, 48.8, 54.1 and 52.9 degrees (vpaf follower at slow_hot, beta helper elsewhere). The offset loop gives 18.6 to 24.5 dB and 77.6 to 86.1 degrees, and the gain loop 17.4 to 20.6 dB and 97.5 to 100.1 degrees.
   With the gain stages at 2.5 and 3 mA the smallest margins are 55.3, 47.6, 53.2 and 51.9 degrees (vpaf follower at slow_hot, beta helper elsewhere).

6.4 Level shifter and modulator
   The static level shifter has no block bench, so it was not run at the crossed corners; it runs in the whole-circuit benches at the sign-off corners only. The cascoded shifter of section 3.8 settled in 494 ps at slow_hot and 394 ps at fast_cold on its own bench. The steering shifter ``lsfast`` of section 3.9 settled in 575 ps at slow_hot and 350 ps at fast_cold on its block bench. The filterload bench gave a span of 1.198, 1.111 and 1.077 fF at fast_cold, tt_wcs and tt_bcs (the row is listed as unmet). At slow_hot four of its .ac points found no operating point after every fallback, with 'Timestep too small' in the bias reference HBT (xbias.xqr) after a NaN from its temperature limiting, so the bench failed there; this is listed as ``filterload_slow_hot``. The steering bench gave the figures below at the four crossings; the rows ``sign_change`` and ``line_settle`` miss at slow_hot and ``thin_oxide`` is worse at fast_cold than at fast_hot, and these are listed as ``sign_change_slow_hot``, ``line_settle_slow_hot`` and ``thin_oxide_fast_cold``. At slow_hot the I sign flip leaves 2.29 % of the current in the old-sign device 0.3 ns after the step (0.39 % on the way back) and the bus dips from 0.49 to 0.32 V, against 0.12 % at slow_cold.

   =================================  ========  =========  ======  ======
   Figure                             slow_hot  fast_cold  tt_wcs  tt_bcs
   =================================  ========  =========  ======  ======
   Sign change, old-sign current (%)  2.292     0.081      0.096   0.094
   Thin-oxide terminals (V)           1.209     1.419      1.314   1.319
   Unit drain spread (mV)             52.5      67.6       55.8    56.6
   Slowest line settling (ps)         61.3      27.4       41.3    38.3
   =================================  ========  =========  ======  ======

6.5 Quadrature after the production trim (rotator bench)
   The rotator bench was run through ``signoff sim benches/blocks.toml rotator`` at slow_hot and fast_cold with the thin-oxide trim bank and the window-fitted filter (2.11). Each took the slow or fast process's own trim at 27 C and 2.5 V (trims 7 and 5). At fast_cold the errors at 10, 14 and 20 GHz were 2.68, 0.93 and 3.12 degrees. At slow_hot, the crossing on which the slow process had failed (2.69 degrees at 14 GHz with trim 9), trim 7 gave 1.06, -3.34 and -1.47 degrees at 14, 10 and 20 GHz and 1.11 held at 100 C. The untrimmed run at slow_hot (trim 8, eight codes at 14 GHz) stopped with 'Timestep too small' in the buffer's bleed replica HBT 7.83 ns into its transient, after a NaN from the HBT's temperature limiting, so the bench printed no rows there and the figures above were read from its other runs' waves with the bench's own analysis. That run is outside CI, where the untrimmed run is at -20 C. The front end's .ac over 27 C and the four crossings of -20 and 100 C with 2.375 and 2.625 V put every quadrature row of the chosen codes within its limit on all three processes (the sweep behind 2.11).
   With the limiter of 4.19 the bench was run again at both. fast_cold took trim 5 and gave 2.69, 0.89 and 3.13 degrees at 10, 14 and 20 GHz, 1.01 held, 0.66 rms_8 and a trim range of 6.31 degrees (8 trim runs repeated 1 ns later, 5.24). slow_hot took trim 7 (q 1.35, 0.19 and -1.06 degree at trims 6, 7 and 8) and gave -3.34 and -1.47 degrees at 10 and 20 GHz, 1.11 and 0.99 at 14 GHz held at 100 C and -20 C, -0.21 untrimmed and a trim range of 6.39 degrees, read with the bench's own analysis, because this time the trimmed 14 GHz run stopped with 'Timestep too small' in the buffer's bleed-replica HBT (xclkbuf.xqh) at 2.98 ns. At its operating point there that HBT is saturated: its collector sits at 0.14 V under a 0.76 V base, because the replica's PMOS diode (xmbd, 6.4/0.45 um) drops 1.73 V at 225 uA on the slow process at 100 C; at tt the collector sits at 0.68 V and at slow_cold at 0.56 V. This is listed as ``clkbuf_replica_slow_hot`` and was not mended.

   With the bench's trapezoidal integration (5.25) it was run once more at both. slow_hot took trim 7 and gave -3.41, 0.97 and -1.26 degrees at 10, 14 and 20 GHz, 0.98 held, 1.26 rms_8 and a trim range of 6.39 degrees, and every run reached its end, the trimmed 14 GHz run included; the bleed-replica HBT still sits saturated at its operating point. fast_cold took trim 5 and gave -2.76, 0.90 and -2.88 degrees, 0.90 held, 0.60 rms_8 and a trim range of 6.28 degrees.

6.6 Output (output bench)
   The output bench was run through ``signoff sim benches/blocks.toml output`` at the four crossings with the limiter of 4.19, each at its own supply and at 2.625 V for Vce. At slow_hot the swing at 20 GHz is 289.3 mVppd (240.1 before 4.19), the duty cycle 48.85 to 50.40 %, the limiting stage's input 74.8 mV peak, power 45.9 mW and Vce at most 1.26 V. At fast_cold, tt_wcs and tt_bcs the swing is 509.0, 638.0 and 450.9 mVppd, the limiting stage's input 250.7, 178.6 and 135.2 mV and Vce at most 1.41 V. The limiting stage's input at slow_hot is under the 110 mV that the own row ``limiter_level`` asks at the sign-off corners, and the duty cycle there was not run with mismatch; this is listed as ``limiter_level_slow_hot``.

7. Drawn core
=============

The core was redrawn on fixed tiles with the switch array apart from the source array (layout/vmcore.py).

7.1 Design rules of the first redraw
   The first run of the kit's DRC deck failed on Metal3 end enclosure of Via2 and Via3 at line ends (M3.c1, V3.c1), fixed by extending the lines past their via arrays. The switch pairs sat more than 20 um from a substrate tie (LU.b), so a ptap now stands at each strap end beside each pair. Stubs of one net landed 0.1 um apart (V2.a), fixed with fixed driver positions per channel and a stub check in the script. TopVia1 arrays needed a 0.45 um margin (TV1.c, TV1.d), and a ptap sat 0.4 um from the sign drivers' NWell where 0.62 um is needed (NW.f1).

7.2 Two source nodes shorted in the shared orbit
   In the orbit shared by the two-unit cells, an I unit sat right of a Q unit on the same track, which shorted the two cells' source nodes, and LVS failed. That site now takes a track of its own.

7.3 Summing-node wiring of the first cluster
   The first cluster had the loads between the pairs and 1.3 um output tracks side by side, which gave 45.3 fF on outp, 52.7 fF on outn and 23.8 fF between them. The loads moved beside the drivers, the output tracks became 0.4 um with empty tracks around them, and the quads were grouped by output, which gave 22.5 to 24 fF on each output net and 13 fF on each input net (4.10).

7.4 Unequal Q sign lines
   sq and sqb carried 7.33 and 6.94 fF (5.5 % apart). vss guards on both sides and a swapped track order gave 7.15 and 7.20 fF.

7.5 Switch taps outside a 3 um finger
   When the switches went from 4 to 3 um a unit, the one-unit cell's dummy-bus tap (3.4 um above the finger's edge) fell outside its 3 um finger and LVS found the dummy bus one switch short. The three taps of each switch now sit at 0.6, 1.5 and 2.4 um.
