* ----------------------------------------------------------------------------
* paf.sp  second-order polyphase all-pass quadrature filter
* ----------------------------------------------------------------------------
* I leads Q by 90 degrees: v(ip) - v(in) leads v(qp) - v(qn).
* Ideal values (pole-placement equations, R = 50 ohm): C1 91.3 fF, C3 555 fF,
* L1 0.228 nH, L3 1.387 nH. The loads on the four outputs act through the arms'
* resistance, so the error curve's tilt over the band moves with the resistor
* corner. L1, L3, C3 and the Q shunt were chosen by model/paf_window.py for
* the widest trim window common to the tt, slow and fast processes over -20 to
* 100 C and both supplies, on the nodal model corrected by the front end's
* transistor figures.
* The trim bank's residue and loss sit on in alone and leave I below Q, so a
* resistor across qp and qn takes a matching loss off Q.
.subckt paf inp inn ip in qp qn vpaf t0 t0b t1 t1b t2 t2b t3 t3b vcc vss

* ----------------------------------------------------------------------------
* I bridge
* ----------------------------------------------------------------------------
xli     inp  ip   vss  inductor  l=0.249n                $ L1 (0.228n ideal)
xci     in   inp       cap_cmim  w=3.26u  l=3.26u        $ C1 fixed part 16.5 fF; the bank near code 8 makes up C1
xrip    ip   inn  vss  rppd      w=10u    l=1.69u        $ R arm 50.9 ohm; 10 um puts 14 % in the ends, whose TC cancels the body's
xrin    in   inn  vss  rppd      w=10u    l=1.69u        $ same arm

* ----------------------------------------------------------------------------
* Q bridge
* ----------------------------------------------------------------------------
xlq     inp  qp   vss  inductor  l=1.264n                $ L3 (1.387n ideal)
xcq     qn   inp       cap_cmim  w=20.99u l=20.99u       $ C3 664 fF, bottom plate on the driven input
xrqp    qp   inn  vss  rppd      w=10u    l=1.69u        $ same arm
xrqn    qn   inn  vss  rppd      w=10u    l=1.69u
xrsq    qp   qn   vss  rhigh     w=2u     l=1.47u        $ 1.12 kohm across Q; matches the bank's loss on in at tt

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
* A unit is cap, thin-oxide NMOS, cap in series between inp and in. The caps
* isolate the switch from the filter's bias, and its nodes are pulled to tNb:
* 0 V when on, vdig when off. The gate is fed from tN through rhigh so that
* the channel capacitance floats instead of loading the switch nodes. Bit N is
* 2^N separate units. The switch's on-resistance sets how much of a unit the
* filter sees, so it must stay low and flat over temperature: the 10/0.45 um
* HV switch (167 ohm) drifted the angle by +0.6 degree from 27 C to 100 C on
* the slow process.
* bit 0
xca0_0   a0   inp       cap_cmim  w=3.65u l=3.65u  $ 20 fF a side, sets the step
xcb0_0   b0   in        cap_cmim  w=3.65u l=3.65u
xms0_0   a0   g0   b0   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u  $ about 60 ohm on with vdig on its gate
xrg0     g0   t0   vss  rhigh     w=0.5u  l=10u  $ 33 kohm, far above the bank impedance at 14 GHz
xrba0    a0   t0b  vss  rhigh     w=0.5u  l=10u
xrbb0    b0   t0b  vss  rhigh     w=0.5u  l=10u
* bit 1
xca1_0   a1   inp       cap_cmim  w=3.65u l=3.65u
xcb1_0   b1   in        cap_cmim  w=3.65u l=3.65u
xms1_0   a1   g1   b1   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca1_1   a1   inp       cap_cmim  w=3.65u l=3.65u
xcb1_1   b1   in        cap_cmim  w=3.65u l=3.65u
xms1_1   a1   g1   b1   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xrg1     g1   t1   vss  rhigh     w=0.5u  l=10u
xrba1    a1   t1b  vss  rhigh     w=0.5u  l=10u
xrbb1    b1   t1b  vss  rhigh     w=0.5u  l=10u
* bit 2
xca2_0   a2   inp       cap_cmim  w=3.65u l=3.65u
xcb2_0   b2   in        cap_cmim  w=3.65u l=3.65u
xms2_0   a2   g2   b2   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca2_1   a2   inp       cap_cmim  w=3.65u l=3.65u
xcb2_1   b2   in        cap_cmim  w=3.65u l=3.65u
xms2_1   a2   g2   b2   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca2_2   a2   inp       cap_cmim  w=3.65u l=3.65u
xcb2_2   b2   in        cap_cmim  w=3.65u l=3.65u
xms2_2   a2   g2   b2   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca2_3   a2   inp       cap_cmim  w=3.65u l=3.65u
xcb2_3   b2   in        cap_cmim  w=3.65u l=3.65u
xms2_3   a2   g2   b2   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xrg2     g2   t2   vss  rhigh     w=0.5u  l=10u
xrba2    a2   t2b  vss  rhigh     w=0.5u  l=10u
xrbb2    b2   t2b  vss  rhigh     w=0.5u  l=10u
* bit 3
xca3_0   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_0   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_0   a3   g3   b3   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_1   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_1   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_1   a3   g3   b3   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_2   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_2   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_2   a3   g3   b3   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_3   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_3   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_3   a3   g3   b3   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_4   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_4   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_4   a3   g3   b3   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_5   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_5   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_5   a3   g3   b3   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_6   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_6   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_6   a3   g3   b3   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
xca3_7   a3   inp       cap_cmim  w=3.65u l=3.65u
xcb3_7   b3   in        cap_cmim  w=3.65u l=3.65u
xms3_7   a3   g3   b3   vss  sg13_lv_nmos w=10u l=0.13u as=3.40p ad=3.40p ps=20.68u pd=20.68u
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
