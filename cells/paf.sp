* ----------------------------------------------------------------------------
* paf.sp  second-order polyphase all-pass quadrature filter
* ----------------------------------------------------------------------------
* I leads Q by 90 degrees: v(ip) - v(in) leads v(qp) - v(qn).
* Ideal values (pole-placement equations, R = 50 ohm): C1 91.3 fF, C3 555 fF,
* L1 0.228 nH, L3 1.387 nH. Loaded values come from model/paf_solve.py with the
* node loads measured on this netlist (30 fF of bases a node assumed).
* The trim bank's residue and loss sit on in alone and leave I below Q, so a
* resistor across qp and qn takes a matching loss off Q.
.subckt paf inp inn ip in qp qn vpaf t0 t0b t1 t1b t2 t2b t3 t3b vcc vss

* ----------------------------------------------------------------------------
* I bridge
* ----------------------------------------------------------------------------
xli     inp  ip   vss  inductor  l=0.245n                $ L1: paf_solve.py gives 0.228n; raised on the bench to level 10 and 20 GHz against the bank's loss
xci     in   inp       cap_cmim  w=3.21u l=3.21u         $ C1 fixed part, 16 fF; with the bank at code 8 it replaces C1 (paf_solve.py 91.2 fF)
xrip    ip   mip  vss  rsil      w=4u    l=9.3u          $ R arm 18.4 ohm of 49.6 (R = 50 from the equations)
xrhip   mip  inn  vss  rhigh     w=27u   l=0.5u          $ 31.2 ohm, negative TC1 cancels the rsil drift
xrin    in   min  vss  rsil      w=4u    l=9.3u          $ same arm
xrhin   min  inn  vss  rhigh     w=27u   l=0.5u

* ----------------------------------------------------------------------------
* Q bridge
* ----------------------------------------------------------------------------
xlq     inp  qp   vss  inductor  l=1.486n                $ L3: paf_solve.py loaded re-solve
xcq     qn   inp       cap_cmim  w=19.86u l=19.86u       $ C3 594.5 fF: paf_solve.py loaded re-solve, bottom plate on the driven input
xrqp    qp   mqp  vss  rsil      w=4u    l=9.3u          $ same arm
xrhqp   mqp  inn  vss  rhigh     w=27u   l=0.5u
xrqn    qn   mqn  vss  rsil      w=4u    l=9.3u
xrhqn   mqn  inn  vss  rhigh     w=27u   l=0.5u
xrsq    qp   qn   vss  rhigh     w=2u    l=1.1u          $ 0.86 kohm across Q, matches the loss that the trim bank puts on in

* ----------------------------------------------------------------------------
* DC feed
* ----------------------------------------------------------------------------
* The feeds sit on the driven input, so they do not load the outputs. Every
* output reaches inp or inn through a coil or a 50 ohm arm, so all sit at vpaf
* less about 10 mV of base-current drop.
xrfp    vpaf inp  vss  rppd      w=2u    l=3.5u          $ 0.49 kohm, 2 % of the input signal lost
xrfn    vpaf inn  vss  rppd      w=2u    l=3.5u

* ----------------------------------------------------------------------------
* Trim bank across C1
* ----------------------------------------------------------------------------
* A unit is cap, HV NMOS, cap in series between inp and in. The filter nodes sit
* at vpaf, too high for a 2.5 V gate, so the switch is isolated by the caps and
* its nodes are pulled to tNb: 0 V when on, 2.5 V of reverse bias when off.
* The gate is fed through rhigh so that the channel capacitance floats instead
* of loading the switch nodes. Bit N is 2^N separate units.
* bit 0
xca0_0   a0   inp       cap_cmim  w=3.65u l=3.65u  $ 20 fF a side, sets the step
xcb0_0   b0   in        cap_cmim  w=3.65u l=3.65u
xms0_0   a0   g0   b0   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u  $ 167 ohm on, Q about 7 with its caps at 14 GHz
xrg0     g0   t0   vss  rhigh     w=0.5u  l=10u  $ 33 kohm, far above the bank impedance at 14 GHz
xrba0    a0   t0b  vss  rhigh     w=0.5u  l=10u
xrbb0    b0   t0b  vss  rhigh     w=0.5u  l=10u
* bit 1
xca1_0   a1   inp       cap_cmim  w=3.65u l=3.65u
xcb1_0   b1   in        cap_cmim  w=3.65u l=3.65u
xms1_0   a1   g1   b1   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca1_1   a1   inp       cap_cmim  w=3.65u l=3.65u
xcb1_1   b1   in        cap_cmim  w=3.65u l=3.65u
xms1_1   a1   g1   b1   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xrg1     g1   t1   vss  rhigh     w=0.5u  l=10u
xrba1    a1   t1b  vss  rhigh     w=0.5u  l=10u
xrbb1    b1   t1b  vss  rhigh     w=0.5u  l=10u
* bit 2
xca2_0   a2   inp       cap_cmim  w=3.65u l=3.65u
xcb2_0   b2   in        cap_cmim  w=3.65u l=3.65u
xms2_0   a2   g2   b2   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca2_1   a2   inp       cap_cmim  w=3.65u l=3.65u
xcb2_1   b2   in        cap_cmim  w=3.65u l=3.65u
xms2_1   a2   g2   b2   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca2_2   a2   inp       cap_cmim  w=3.65u l=3.65u
xcb2_2   b2   in        cap_cmim  w=3.65u l=3.65u
xms2_2   a2   g2   b2   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca2_3   a2   inp       cap_cmim  w=3.65u l=3.65u
xcb2_3   b2   in        cap_cmim  w=3.65u l=3.65u
xms2_3   a2   g2   b2   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xrg2     g2   t2   vss  rhigh     w=0.5u  l=10u
xrba2    a2   t2b  vss  rhigh     w=0.5u  l=10u
xrbb2    b2   t2b  vss  rhigh     w=0.5u  l=10u
* bit 3
xca3_0   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_0   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_0   a3   g3   b3   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_1   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_1   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_1   a3   g3   b3   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_2   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_2   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_2   a3   g3   b3   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_3   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_3   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_3   a3   g3   b3   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_4   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_4   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_4   a3   g3   b3   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_5   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_5   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_5   a3   g3   b3   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_6   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_6   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_6   a3   g3   b3   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_7   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_7   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_7   a3   g3   b3   vss  sg13_hv_nmos w=10u l=0.45u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xrg3     g3   t3   vss  rhigh     w=0.5u  l=10u
xrba3    a3   t3b  vss  rhigh     w=0.5u  l=10u
xrbb3    b3   t3b  vss  rhigh     w=0.5u  l=10u

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
xcwinp   inp  vss  cparasitic c=12f                                    $ wire load estimate, input bus and plate returns
xcwinn   inn  vss  cparasitic c=12f                                    $ wire load estimate
xcwip    ip   vss  cparasitic c=8f                                     $ wire load estimate, run to the modulator bases
xcwin    in   vss  cparasitic c=8f                                     $ wire load estimate
xcwqp    qp   vss  cparasitic c=8f                                     $ wire load estimate
xcwqn    qn   vss  cparasitic c=8f                                     $ wire load estimate
xcwmip   mip  vss  cparasitic c=0.5f                                   $ wire load estimate
xcwmin   min  vss  cparasitic c=0.5f                                   $ wire load estimate
xcwmqp   mqp  vss  cparasitic c=0.5f                                   $ wire load estimate
xcwmqn   mqn  vss  cparasitic c=0.5f                                   $ wire load estimate
xcwa0    a0   vss  cparasitic c=0.4f                                   $ wire load estimate, grows with the bit
xcwb0    b0   vss  cparasitic c=0.4f                                   $ wire load estimate, grows with the bit
xcwg0    g0   vss  cparasitic c=0.4f                                   $ wire load estimate, grows with the bit
xcwa1    a1   vss  cparasitic c=0.8f                                   $ wire load estimate, grows with the bit
xcwb1    b1   vss  cparasitic c=0.8f                                   $ wire load estimate, grows with the bit
xcwg1    g1   vss  cparasitic c=0.8f                                   $ wire load estimate, grows with the bit
xcwa2    a2   vss  cparasitic c=1.6f                                   $ wire load estimate, grows with the bit
xcwb2    b2   vss  cparasitic c=1.6f                                   $ wire load estimate, grows with the bit
xcwg2    g2   vss  cparasitic c=1.6f                                   $ wire load estimate, grows with the bit
xcwa3    a3   vss  cparasitic c=3.2f                                   $ wire load estimate, grows with the bit
xcwb3    b3   vss  cparasitic c=3.2f                                   $ wire load estimate, grows with the bit
xcwg3    g3   vss  cparasitic c=3.2f                                   $ wire load estimate, grows with the bit
xcwvpaf  vpaf vss  cparasitic c=5f                                     $ wire load estimate
xcwt0    t0   vss  cparasitic c=3f                                     $ wire load estimate
xcwt0b   t0b  vss  cparasitic c=3f                                     $ wire load estimate
xcwt1    t1   vss  cparasitic c=3f                                     $ wire load estimate
xcwt1b   t1b  vss  cparasitic c=3f                                     $ wire load estimate
xcwt2    t2   vss  cparasitic c=3f                                     $ wire load estimate
xcwt2b   t2b  vss  cparasitic c=3f                                     $ wire load estimate
xcwt3    t3   vss  cparasitic c=3f                                     $ wire load estimate
xcwt3b   t3b  vss  cparasitic c=3f                                     $ wire load estimate

.ends paf
