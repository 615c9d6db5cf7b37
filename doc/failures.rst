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

4. Limiter
==========

4.1 Bench input level set unloaded
   The first limiter bench set 215 mVppd at the loaded input instead of 320 mVppd. The drive was scaled to the loaded level.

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
