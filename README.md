# Clock phase rotator for IHP SG13G2

A hard IP block for the clock and data recovery of one lane of a four-lane optical receiver. It takes a 10 to 20 GHz differential clock and returns it delayed by one of 64 codes over 360 degrees, 5.625 degrees a code. A linear CML input buffer drives a second-order polyphase all-pass filter that splits the clock into I and Q. Two Gilbert-cell vector modulators weight I and Q with currents from a segmented sg13_hv current DAC and sum them, and a CML limiter drives the next stage. A registered SystemVerilog decoder turns the code into quadrant signs and sine-law weights, with true and complement outputs. Thin-oxide drivers on vdig carry them to the DAC's thin-oxide switch pairs and to the sign drivers, and the trim bank's switches are thin-oxide too, so neither the code nor the trim has a level shifter.

```
 clk_in ─► clkbuf ──AC──► paf ─┬─ I ─► vmcore: Gilbert I ─┐
 50 Ω, band caps     trim bank └─ Q ─► vmcore: Gilbert Q ─┴─ sum ──AC──► limiter ─► clk_out
                                          ▲ switch array, dummy halves     band cap
                                          ▲ current-source array
 code ─► decoder ─► steer (vdig levels) ──┘           iref ─► bias ─► tails, vpaf, vlim, DAC
 trim ──► trimbit (vdig) ──► paf trim bank      band ─► lshift (static) ─► band caps
```

Three choices set the design apart. The filter is sized with its real load, and that load does not move with the code, because every DAC unit is steered either into its Gilbert cell or into a dummy half on the same filter nodes and keep-alive currents hold every base-side device on. The chain up to the summing node is linear, with switched band-0 capacitors for 10 to 13 GHz, and the weight table is pre-distorted for the quads' transconductance law. The production trim is repeated on every process corner and then held over supply and temperature.

## 1. Results

Every figure below comes from one clean-clone CI run (`CI=true bash .ci/run`, 2026-12-22, at commit 72e1159) of `signoff run signoff/rotator.toml` and `signoff run signoff/vmcore.toml`, at the corner named. The vector modulator core (vmcore) is simulated from its extracted layout (capacitance only), and the other blocks (steer included) from their schematics with estimated wire loads. Each row of the rotator bench holds after the production trim, which chose trim code 6 at tt, 7 at slow_cold and 5 at fast_hot (q_target 0.2 degree), and the untrimmed figure is at trim code 8. The rotator bench integrates with the trapezoidal rule, its trim runs at a largest step of 0.5 ps, where q moves by at most 0.010 degree at 0.25 ps, and its octant runs at 1 ps, where each of its figures at the three corners lies within 0.023 degree of its value at 0.5 ps (`doc/failures.rst` 5.25). The function and output benches integrate with gear at 2 ps, and their figures were not checked at a finer step. Every quadrature row is met at the three sign-off corners. The output and function benches run at trim 8. The model rows have no model yet. A figure that misses its limit is also listed, with its reason, in `signoff/pending`. The run ended with SIGNOFF OPEN for the rotator (every failure on the pending list, both planted faults caught) and SIGNOFF PASS for vmcore.

The trim is taken at 27 C and 2.5 V with the clock of the ports table (section 3) at 14 GHz in band 1. The output's phase at codes 0, 16, 32 and 48, each held until it settles, gives q = ((p16 - p0) + (p48 - p32)) / 2 - 90 degrees, and the trim code whose q is nearest q_target (0.2 degree) is set and kept in both bands. q depends on the clock's edges, so the trim must be taken with this clock. The rotator bench (section 5) takes it this way.

The table gives each row of the specification and each own row at each corner, with the bench that made it.

| Row | Limit | tt | slow_cold | fast_hot | Met | Bench |
|---|---|---|---|---|---|---|
| Function: worst octant-code error at 14 GHz, trim 8 (deg) | <= 11.25 | 1.36 | 1.87 | 2.06 | yes | function |
| Quadrature error, 10 GHz (deg) | <= 4 | 2.56 | 3.40 | 2.83 | yes | rotator |
| Quadrature error, 14 GHz (deg) | <= 2 | 1.10 | 0.89 | 0.75 | yes | rotator |
| Quadrature error, 20 GHz (deg) | <= 4 | 2.18 | 1.17 | 3.16 | yes | rotator |
| Quadrature error, 14 GHz, untrimmed (deg) | | 1.20 | 0.42 | 2.41 | | rotator |
| Quadrature error, 14 GHz, trim held at -20 C and 100 C (deg, own row) | <= 2 | 1.13 | 0.98 | 0.90 | yes | rotator |
| Trim range, smaller excursion from code 8 (deg) | >= 6 | 6.48 | 6.51 | 6.21 | yes | rotator |
| RMS phase error, 8 octant codes, 14 GHz (deg) | <= 2.5 | 0.49 | 1.27 | 0.82 | yes | rotator |
| Quadrature error at 14 GHz, 5 mismatch samples at tt (deg) | <= 2 | 0.23 to 0.72 | | | yes | rotator |
| RMS phase error, 8 codes, 5 mismatch samples at tt (deg) | <= 2.5 | 0.31 to 0.89 | | | yes | rotator |
| Output swing at 20 GHz (mVppd) | >= 250 | 555 | 467 | 565 | yes | output |
| Output swing at 20 GHz, slow process at 100 C and 2.375 V (mVppd, own row) | >= 250 | | 289 | | yes | output |
| Duty cycle at 20 GHz (%) | 45 to 55 | 49.8 to 49.9 | 49.7 to 50.0 | 49.8 to 49.9 | yes | output |
| Duty cycle, lowest and highest, 10 mismatch samples at tt (%) | 45 to 55 | 48.2 to 50.2, 49.6 to 51.6 | | | yes | output |
| Limiting stage input at 20 GHz (mV peak, own row) | >= 110 | 160.2 | 135.1 | 150.8 | yes | output |
| Power, analog block without the decoder (mW) | <= 120 | 49.1 | | | yes | output |
| Largest npn13G2 Vce at 2.625 V (V) | <= 1.5 | 1.35 | 1.44 | 1.34 | yes | output |
| Bias and offset loops: smallest phase margin, with iref's 100 uA source beside 100 kohm to vcc and 0.5 pF to vss (deg, own row) | >= 45 | 52.6 | 51.2 | 54.3 | yes | loopgain |
| Stability: least resistance at a reactance zero (ohm) | >= 0 | 10.0 | 9.3 | 11.1 | yes | stability |
| Filter-load span over code (fF, own row) | <= 1 | 1.09 | 1.06 | 1.00 | no | filterload |
| Sign change: current left in the old-sign device 0.3 ns after the step (%, own row) | <= 0.5 | 0.095 | 0.124 | 0.089 | yes | steering |
| Thin-oxide terminals: largest voltage across any pair (V, own row) | <= 1.32 | 1.316 | 1.228 | 1.407 | no | steering |
| Unit drains: spread over cells and codes (mV, own row) | <= 5 | 56.2 | 35.9 | 109.3 | no | steering |
| Steering lines: settling within 10 % of vdig (ps, own row, judged at slow_cold) | <= 60 | | 58.3 | | yes | steering |
| Additive jitter, estimate from .noise (fs, stretch) | <= 100 | 445 | 407 | 483 | no | jitter |
| RMS error over 64 codes, amplitude variation, model agreement, phase step | | | | | not built | model |
| Decoder bench: failures over 128 checks of 64 codes | 0, >= 64 checks | 0 of 128 | | | yes | decoder |
| Decoder reset test: unknown outputs | 0 | 0 | | | yes | reset |
| Decoder through the stock OpenROAD flow | | | | | not built | flow |
| vmcore alone: RMS phase error, 8 octant codes, quadrature drive (deg, own row, `signoff/vmcore.toml`) | <= 2.5 | 0.101 | 0.095 | 0.097 | yes | vmphase |
| vmcore: I/Q bus wiring imbalance, worse of bus and dummy bus (%, own row) | <= 2 | 0.99 | 0.99 | 0.99 | yes | vmphase |
| vmcore: true/complement line wiring imbalance, worst pair (%, own row) | <= 5 | 0.99 | 0.99 | 0.99 | yes | vmphase |

The code path has no level shifter. The decoder's word and its complement drive 80 thin-oxide MOS in steer, which switch the DAC's thin-oxide switch pairs and the sign drivers at vdig levels, and the whole rotator has 276 MOS on its schematic and 314 with the extracted core, against 830 with the first drawn core. The stepped benches and the cheaper circuit brought CI from 603 to about 120 CPU-minutes, and the trim search's separate runs from each cardinal code's own operating point took it back to 191 to 213; the run of section 1, on a machine about twice as fast and with the rotator bench's finer integration, took 135 (section 6).

The trim bank's switches are thin-oxide (60 ohm at tt), so the filter angle at a held trim code stays within 0.12 degree from -20 C to 100 C on every process, and the filter's shape was fitted for the widest trim window common to the three processes (`model/paf_window.py`, `doc/failures.rst` 2.11). On each process, the 14 GHz angles at 27 C and 2.5 V for which every quadrature row holds at -20 C and 100 C and both supplies span 2.31, 1.68 and 1.59 degrees at tt, slow and fast (front-end .ac), against trim steps of about 1.1 degrees. The trim reads each cardinal code from its own operating point (5.23), and q_target 0.2 degree sits 0.58 and 0.60 degree from the points where the slow process would pick trim 6 or 8 and 0.20 degree from the point where the fast process would pick trim 6, each outside its process's span; at tt it sits 0.05 degree from trim 7, which also holds there (5.25). At the crossed corner slow_hot (slow process, 100 C, 2.375 V) the picked trim 7 gives -3.41, 0.97 and -1.26 degrees at 10, 14 and 20 GHz, and the output swings 289 mVppd at 20 GHz; at fast_cold (fast process, -20 C, 2.625 V) the picked trim 5 gives -2.76, 0.90 and -2.88 degrees (rotator and output benches on the extracted core through `signoff sim benches/blocks.toml`, outside CI, with the limiter of 4.19 and the rotator bench as it now stands). At slow_hot the buffer's bleed-replica HBT saturates at its operating point (with gear at 2 ps the rotator bench's trimmed 14 GHz run stopped with 'Timestep too small' in it), the filterload bench found no operating point at four points, the limiting stage's input is 74.8 mV (under the 110 mV of the own row `limiter_level`), a sign change leaves 2.29 % of the current in the old-sign device (against 0.5 %) and the slowest steering line settles in 61.3 ps (against 60); at fast_cold a DAC switch sees 1.419 V. These are listed in `signoff/pending` (`doc/failures.rst` section 6). The limiter's offset loops brought every duty cycle over the ten mismatch samples within 48.2 to 51.6 % (4.12 to 4.18). The limiter's gain stages run at 2.5 and 3 mA, so that the limiting stage still limits at 20 GHz on the slow process at 100 C (4.19). The sign drivers' pull-downs are HV PMOS on the other sign line, which met the sign-change row at every corner (3.11).

Three own rows stay open. The thin-oxide switches run in triode with vdig on their gates, so each cell's unit drain follows its bus, and the drains spread by 36 to 109 mV against 5 mV. Steer's lines overshoot vdig by 87 mV at fast_hot through the channel charge of the device that holds each line at its rail. Three recorded attempts at each are in `doc/failures.rst` 3.10 and 3.12. The filter-load span is 1.09 fF at tt against 1.0 and was not worked on. Each later code of the octant runs settles for 0.9 ns rather than the plan's 0.3 ns, because the limiter's couplers recover from the summing node's mean step after a quadrant crossing (5.18).

The quadrature error is Q's lag behind I at the filter's output nodes, less 90 degrees, taken from the fundamentals and worst over the eight octant codes. The rotator bench prints every figure of the trim search (q for each code tried) and the run count. The function bench prints the level at the quad bases: 56.0 and 57.9 mVppd on I and Q at tt, 52.9 and 57.4 at slow_cold, 55.9 and 55.1 at fast_hot. The filterload bench gives each filter node's whole load at 14 GHz and trim 8 with the extracted core's wiring: 69.1 fF on ip, 124.6 fF on in, 74.3 fF on qp and 68.1 fF on qn at tt, the in node carrying the trim bank's residue. The power row counts vcc and vdig of the analog block. The decoder runs in d_cosim, so its own power is left out until the flow reports it.

## 2. Error budget

The budget splits the RMS phase error among its mechanisms, each computed on the vector sum of the two paths by `model/budget.py` (`make budget`) from design allocations: 2 and 4 degrees of quadrature error after trim, 0.3 dB of I/Q imbalance, k of 0.30, 0.43 and 0.20 at tt, slow_cold and fast_hot (first-cut modulator), 1.2 % and 3.5 % of third harmonic at 14 and 10 GHz, 3 % unit and 0.8 % path mismatch, and 3.5 % of sign asymmetry. The terms add in RSS.

| Contributor | 8 codes, 14 GHz (deg) | 64 codes, worst of 10 to 20 GHz (deg) |
|---|---|---|
| quadrature error after trim | 0.71 | 1.42 |
| I/Q amplitude imbalance | 0.70 | 0.70 |
| weight quantisation, chosen table | 0.00 | 0.31 |
| transconductance law over corners | 0.00 | 0.73 |
| harmonics | 0.69 | 1.42 |
| DAC and Gilbert mismatch | 0.24 | 0.26 |
| sign asymmetry | 0.50 | 0.50 |
| RSS | 1.33 | 2.34 |
| limit | 2.50 | 3.50 |

The transistor figures show where the design departs from it: the I/Q amplitude ratio at the quad bases spans -0.60 to +0.33 dB over the corners at 14 GHz (front-end bench with the window-fitted filter), up to twice its allocation.

## 3. Ports

The block has the following pins.

| Pin | Dir | Domain | Function |
|---|---|---|---|
| clk_in_p, clk_in_n | in | 2.5 V | clock, AC-coupled off chip, 50 ohm rsil to vcc inside; 400 mVppd differential at the pins, with 20 ps 10 to 90 % edges, from 50 ohm a side. Every figure is given for this clock. |
| clk_out_p, clk_out_n | out | 2.5 V | rotated clock, CML, into the next stage, an npn13G2 pair (Nx = 2) at 2 mA with 20 fF of wire a side, for which swing and duty are given |
| code[5:0] | in | 1.2 V | phase code into the decoder, sampled on clk_dig |
| clk_dig, rst_n | in | 1.2 V | decoder clock (at most 1.0 GHz) and reset, active low |
| trim[3:0] | in | 1.2 V | quadrature trim, static, 8 is the middle |
| band | in | 1.2 V | 0 for 10 to 13 GHz, 1 for 13 to 20 GHz |
| iref | in | 2.5 V | 100 uA sunk from the chip's bias block, with 0.5 pF on the pin, for which the bias loops' margins are given |
| vcc, vdig, vss | supply | | 2.5 V +-5 %, 1.2 V +-10 %, ground |

The analog top level, `cells/rotator.sp`, takes the decoder's registered outputs and their complements (si, sq, ci0 to ci8, cq0 to cq8, then sib, sqb, ci0b to ci8b, cq0b to cq8b) in place of code, clk_dig and rst_n. The function bench runs the decoder in ngspice's d_cosim (Icarus) between real-edged bridges, clocked at 1.0 GHz. The other whole-circuit benches hold the decoder's word from sources with 30 ps edges at vdig levels.

## 4. Blocks

One block is one file in `cells/`. The coil model is `models/coil.sp`, because the kit has no inductor model.

| Block | File | Content |
|---|---|---|
| clkbuf | cells/clkbuf.sp | rsil terminations, three-node band-0 ladder, emitter followers, degenerated npn13G2 pair at 2.5 mA a side with split tails, PMOS bleed into the rsil loads from a Vbe/rsil replica, cap_cmim couplers |
| paf | cells/paf.sp | two constant-resistance bridges with 50.9 ohm rppd arms, cap_cmim and coils, a 4-bit trim bank across C1 with thin-oxide 10/0.13 um switches, and an rhigh shunt across Q that matches the bank's loss on I; L1, L3, C3 and the shunt were fitted for the widest trim window common to the three processes by `model/paf_window.py` (`make pafwindow`) |
| vmcore | cells/vmcore.sp | two Gilbert cells (Nx = 3 quads over Nx = 4 sign pairs) with sign drivers of HV PMOS on vsgn taking vdig-level inputs (each base pulled up on its own line and down on the other), dummy halves with an rsil replica load, keep-alive sinks, rsil summing loads, 62 HV NMOS unit sources (source devices only), one thin-oxide switch pair a steering cell (3 um a unit), a 1.25 uA bleed on every bus |
| limiter | cells/limiter.sp | cap_cmim couplers, band-0 caps with biased switch drains, two DC-coupled gain stages at 2.5 and 3 mA whose low-passed output returns to the first stage's input bias, then cap_cmim couplers directly ahead of the limiting output stage, and an offset loop that low-passes the output at about 350 kHz and pulls the tops of the limiting stage's bias resistors apart |
| bias | cells/bias.sp | all bias from iref: vbn, vpaf, vlim, vgdac, vsgn, vka |
| steer | cells/steer.sp | thin-oxide CMOS inverters on vdig: one a steering line (18 pairs), each from the opposite pin, and the four sign lines, whose stronger NMOS lets the falling line lead |
| lshift | cells/lshift.sp | static 1.2 V to 2.5 V level shifter with true and complement outputs, 6 MOS, one copy for band |
| trimbit | cells/trimbit.sp | thin-oxide inverter on vdig that gives each trim bit its complement line, 4 copies |
| decoder | rtl/decoder.sv | registered code to signs and steering cells, true and complement, with its table in rtl/decoder_table.svh written by model/weights.py |

Simulation cost follows the number of PSP MOS devices, so the count is kept in view. The table gives it per block.

| Block | MOS | HBT |
|---|---|---|
| clkbuf | 16 | 14 |
| paf | 15 | 0 |
| vmcore, schematic | 126 | 24 |
| vmcore, extracted (38 dummy sources tied to vss added) | 164 | 24 |
| limiter | 2 | 30 |
| bias | 23 | 5 |
| steer | 80 | 0 |
| lshift, 1 copy | 6 | 0 |
| trimbit, 4 copies | 8 | 0 |
| whole rotator, schematic / with the extracted core | 276 / 314 | 73 |

## 5. Sign-off

The project needs the machine's `signoff` command, which runs the benches of `signoff/rotator.toml` at the corners of the locked limits and judges every figure, and checks the drawn core through `signoff/vmcore.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints. The corners are tt (2.5 V, 27 C), slow_cold (ss, wcs passives and HBT, 2.375 V, -20 C) and fast_hot (ff, bcs, 2.625 V, 100 C).

The benches are listed below. Those of `benches/blocks.toml` are block benches and crossed corners that CI does not run (`signoff sim benches/blocks.toml BENCH --corner CORNER`).

| Bench | Kind | What it runs |
|---|---|---|
| function | plain deck, `benches/function.sp` | whole circuit with the decoder in d_cosim on a 1.0 GHz clk_dig, the eight octant codes stepped at 14 GHz in one 8.3 ns transient, 1 ns a code, trim 8 (untrimmed) |
| rotator | command, `benches/rotator.py` | production trim search at 27 C and 2.5 V (from trim 8, stepped by the measured slope, then bisected; it fails if q is not monotonic), each cardinal code in its own run from its own operating point, read after 1 ns with its halves within 0.02 degree (a run that has not settled is repeated with its window 1 ns later, at most twice); then octant codes at 10, 14 and 20 GHz with the chosen trim, at 14 GHz also at trim 8 and with the held trim at -20 C and 100 C, and the trim's signed excursions at trims 0 and 15; the codes of each of these runs are stepped in one transient from one operating point, the first settling 1 ns (0.5 ns at the filter nodes) and each later one 0.9 ns (0.8 ns); every run integrates with the trapezoidal rule, the trim runs at a largest step of 0.5 ps and the octant runs at 1 ps |
| output | plain deck, `benches/output.sp` | whole circuit at 20 GHz, codes 0, 6 and 8 stepped in one 3.4 ns transient at trim 8: swing, duty cycle, the limiting stage's input level, power and the Vce of every npn13G2 |
| loopgain | command, `benches/loopgain.py` | loop gain and phase margin of the vbn beta helper, the vpaf follower and the vsgn shunt, each broken at one device terminal, and of the limiter's two offset loops, each broken on both sides and injected in antiphase, with iref's 100 uA source beside 100 kohm to vcc and 0.5 pF to vss; each loop's DC gain is held above a minimum stated in the bench (20, 40, 20, 12 and 14 dB), and a loop with no unity crossing fails |
| steering | command, `benches/steering.py` | steer, vmcore and bias: every code at its operating point (unit drains, thin-oxide terminals, the bus at zero weight), an I sign flip through steer's sign cell (current left in the old-sign device 0.3 ns after the step, the bus's minimum), and every steering line toggled (settling within 10 % of vdig) |
| stability | command, `benches/stability.py` | odd- and even-mode impedance of eleven node pairs (follower bases and outputs, filter input, I and Q quad bases, summing node, four limiter nodes, clk_out) and of the six bias nodes, 1 MHz to 100 GHz, in two states that hold each band, code (0, 8) and trim (0, 15) once |
| jitter | plain deck, `benches/jitter.sp` | output noise from .noise at the balanced operating point over a transient's crossing slope (an estimate), with an rsil noise check |
| filterload | command, `benches/filterload.py` | capacitance of each filter node at 14 GHz as the I weight sweeps 0 to 31 and its sign flips, Q weight 15, and each node's total load (bases, wire, coil end, trim residue) at trims 0, 8 and 15 |
| decoder, reset | command, `benches/decoder.py` | Icarus testbenches: every code against the model's table (`benches/decoder_tb.sv`), and outputs under reset with no clock edge (`benches/reset_tb.sv`) |
| frontend, frontquick | command, `benches/frontend.py`, blocks | buffer, filter and modulator load: .ac trim choice, octant codes, held trim, and 10, 14 and 20 GHz transients with levels, h3 and the buffer pair's Vbc and Vce |
| limiter | plain deck, `benches/limiter.sp`, blocks | limiter driven from the real summing node at 20 GHz, codes 0 and 8 |
| vmphase | command, `benches/vmphase.py`, `signoff/vmcore.toml` | vmcore alone on its extracted layout at 14 GHz, eight octant codes, I and Q in quadrature behind 50 ohm at 60 mVppd, replica bias mirrors, lines at vdig; it also totals the extracted wiring of every bus and line and prints their I/Q and true/complement balance |

The modulator core is also drawn. `layout/vmcore.py` places the kit's npn13G2 cells and KLayout PCells on fixed tiles and pitches and wires them from explicit tables of tracks and trunks, with no router. The current-source array is a 10 by 10 grid of sites: the 8 by 8 core, where each four-unit cell sits on four sites mirrored about both axes and I and Q cells alternate, inside a ring of dummy sources with every terminal on vss. Each array row has its own vgdac line with a vss guard beside it. The switch pairs stand in columns beside the array, I on the left and Q on the right, each with its two steering lines side by side out to their pins, and each cell's source trunk runs between the array and its switch. The bus trunks run up the outside of each side to the Gilbert cluster above, where the real halves form the lower row pair and the dummy halves the upper one, I left of the centre line and Q mirrored on the right, with the loads beside the drivers. The script refuses to write the GDS unless every four-unit cell sits on one mirrored set of sites, each path has 31 units and every site is on the fixed pitch.

vss under the sources is a 7.2 um Metal2 strap under each row, fed from both ends by wide edge trunks. The extraction is capacitance only, so `make layout` prints the IR check: the worst source-to-source vss drop from the script's own strap geometry and the kit's sheet resistances (58.7 uV against 200 uV), and the largest current density against the kit's limit (25 % in the vss mesh, 87 % on the vcc trunk). It stops over either limit.

The extracted wiring loads each net as in the table below (every capacitor on the net, to vss and to other nets), from the vmphase bench of `signoff/vmcore.toml`.

| nets | load | target |
| --- | --- | --- |
| I bus, Q bus | 82.58 and 81.77 fF, 0.99 % apart, no I to Q coupling | within 2 % (row vm_bus_balance) |
| I dummy bus, Q dummy bus | 88.02 and 87.35 fF, 0.77 % apart | within 2 % (row vm_bus_balance) |
| steering lines, true and complement | 2.2 to 2.5 fF, pairs at most 0.99 % apart | within 5 % (row vm_line_balance) |
| si, sib, sq, sqb | 6.92, 6.89, 8.05, 8.12 fF | within 5 % (row vm_line_balance) |
| outp, outn, dump, dumn | 22.7, 22.5, 24.0, 23.6 fF | |
| ip, in, qp, qn | 12.9, 13.1, 12.9, 13.1 fF | |
| a steering line to vgdac, vka or vsgn | none extracted | |

`signoff/vmcore.toml` (kind analog) checks DRC and LVS, extracts the core with capacitance only, and holds the rows vm_rms_8 (at most 2.5 deg, met with 0.095 to 0.101 deg over the three corners), vm_bus_balance and vm_line_balance. The core measures 182.8 by 469.1 um (85,748 um2, from the GDS). Its planted fault (`tests/faults/array_unit_swap.patch`) wires the corner unit of I cell 0 to Q cell 0's source node, and LVS catches it. `signoff/rotator.toml` reads the layout too, so every bench of the rotator simulates the extracted core.

![vmcore layout](doc/vmcore_layout.png)

## 6. Use

Two commands do all the set-up on a fresh machine that has the kit, ngspice, Icarus and signoff:

- `make demo` installs the Python packages, builds the decoder, runs the function bench at tt on the schematic core (the extracted core needs `make layout` first), prints the phase of each octant code and writes `doc/phase_vs_code.png`, shown below. On a fresh clone of commit 3f45180 it took 239 s of wall time and 236 s of CPU (2026-12-21, 8 cores, nothing else running, one ngspice thread), and the plot in this README is from that run (schematic core, trim 8).
- `make ci` installs the Python packages of `requirements.txt`, builds everything from source, runs the tests, runs `signoff run` on `signoff/rotator.toml` and `signoff/vmcore.toml` and prints `signoff/pending`. `.ci/run` checks the tools, installs missing Debian packages and calls it.

`make layout` draws `build/gds/vmcore.gds`, and `make picture` redraws `doc/vmcore_layout.png` from it with `layout/picture.py`. `make budget` prints the error budget, and `make table` rewrites the decoder's weight table from `model/weights.py`. `make check-table` (part of the build) fails if the committed table is not the generator's. `make pafwindow` sweeps the front end's .ac at tt, slow_cold and fast_hot, each at 27 C and at the four crossings of -20 and 100 C with 2.375 and 2.625 V, and fits the filter's shape for the widest trim window on the nodal model corrected by that sweep (outside CI, about 15 minutes). `make paffit` reruns the earlier fit on the front end's transistors at the three corners (60 evaluations of scipy's Nelder-Mead, outside CI). `make crossed` runs each block's shortest bench at the four crossed corners, and `python3 -m model.figures vce-saves benches/output.sp` rewrites the output bench's save lines after a cell changes (the Vce walk fails on a node that is not saved).

![Output phase against code](doc/phase_vs_code.png)

The CI run at 72e1159 that section 1 names (`CI=true /usr/bin/time -v bash .ci/run` in a clean clone beside the repository, 8 cores, nothing else running) took 1214 s of wall time and 8052 s of user CPU with 35 s of system time (135 CPU-minutes, the rotator bench 92.4 of them). The run at 64fca18 (README only after it, run the same way) gave every figure and verdict the same and took 1203 s of wall time and 7776 s of user CPU with 34 s of system time (130 CPU-minutes, the rotator bench 87.5 of them). On a 2-core machine of this speed 130 to 135 CPU-minutes come to 65 to 68 minutes. This machine is about twice as fast as the one of the earlier runs: `signoff sim` of the function bench at tt on the schematic core, the run inside `make demo`, took 118 s of CPU here on the same circuit, where the whole of `make demo` took 236 s there. The earlier runs, at 5b896b3 to d930760 with the rotator bench's gear integration at 2 ps, took 1921 to 2142 s of wall time and 196 to 213 CPU-minutes there (the rotator bench 112 to 121 of them). The finer integration (`doc/failures.rst` 5.25) raised the rotator bench's CPU time by about half: over 3 corners and 5 samples in `signoff sim` on this machine it took 76.8 CPU-minutes against 52.1 with gear at 2 ps. On the earlier machine this CI would come to about 270 CPU-minutes, twice this run's; it was not run there. The table below gives the CPU time of each bench in the run at 72e1159, as each bench printed it (`cpu_s`: a command bench's children, a plain deck's ngspice process).

| Bench | Runs in CI | CPU time (min) |
|---|---|---|
| rotator | 3 corners and 5 samples; a corner runs 20 transients (four cardinal codes for each of three trim codes tried, octant codes at three frequencies, the untrimmed and held runs, the trim ends), a sample 13 (the trim search and one octant run at 14 GHz); fast_hot ran 24 (four trim runs repeated) | 92.4 |
| steering | 3 corners, three decks each | 3.8 |
| output | 3 corners, the Vce run at 2.625 V at each, the run at 100 C on the slow process, and 10 samples, 3.4 ns each | 11.6 |
| function | 3 corners, 8.3 ns each (the fault's rerun at tt is in the faults' time) | 7.3 |
| filterload | 3 corners | 6.1 |
| stability | 3 corners, 2 states | 5.6 |
| jitter, loopgain | 3 corners each | 2.7 |
| faults of the rotator, vmcore's configuration, decoder, reset, pytest, build, layout, plot | once | about 5 (the rest of the total) |

The plan's table (180 CPU-minutes with the model) assumed 65 ms a MOS for a 0.886 ns window at tt and 2.5 times that at slow_cold. Measured on the schematic core on the earlier machine, one 0.886 ns window of the whole rotator from its operating point at 14 GHz cost 8.2 s of one core at tt and 8.1 s at slow_cold, about 28 ms a MOS, and the extracted core's dummy sources and wiring add to it. The model and the flow are still to come.

## 7. Files

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level rotator.sp |
| models/coil.sp | lumped coil model |
| rtl/ | decoder, its generated table and the d_cosim wrapper |
| model/ | error budget, weight table, ideal filter solver, filter fit on the transistors, measurements, bench figures, plots |
| benches/ | sign-off benches |
| layout/ | layout script of vmcore and the picture script |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| tests/ | tests of the Python code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, failure notes, plots |
