* ----------------------------------------------------------------------------
* clkbuf.sp  linear CML clock input buffer
* ----------------------------------------------------------------------------

.subckt clkbuf inp inn outp outn band bandb vbn vcc vss

* ---------------------------------------------------------------- input ---
* Pin terminations
xrtp    vcc    inp    vss  rsil  w=2e-6    l=13e-6                  ; 50 ohm
xrtn    vcc    inn    vss  rsil  w=2e-6    l=13e-6

* Base stopper ladder
xrs1p   inp    midp   vss  rsil  w=1e-6    l=6e-6                   ; 50 ohm
xrs1n   inn    midn   vss  rsil  w=1e-6    l=6e-6
xrs2p   midp   basep  vss  rsil  w=1e-6    l=6e-6
xrs2n   midn   basen  vss  rsil  w=1e-6    l=6e-6

* Band-0 low-pass, one cap on each ladder node
xcpp    inp    swpp   cap_cmim   w=12e-6   l=12e-6                  ; 25 ohm node
xcpn    inn    swpn   cap_cmim   w=12e-6   l=12e-6
xcmp    midp   swmp   cap_cmim   w=9e-6    l=9e-6                   ; 75 ohm node
xcmn    midn   swmn   cap_cmim   w=9e-6    l=9e-6
xcbp    basep  swbp   cap_cmim   w=9e-6    l=9e-6                   ; 125 ohm node
xcbn    basen  swbn   cap_cmim   w=9e-6    l=9e-6
xmpp    swpp   bandb  vss  vss  sg13_hv_nmos  w=160u  l=0.45u  as=54.4p  ad=54.4p  ps=320.7u  pd=320.7u
xmpn    swpn   bandb  vss  vss  sg13_hv_nmos  w=160u  l=0.45u  as=54.4p  ad=54.4p  ps=320.7u  pd=320.7u
xmmp    swmp   bandb  vss  vss  sg13_hv_nmos  w=80u   l=0.45u  as=27.2p  ad=27.2p  ps=160.7u  pd=160.7u
xmmn    swmn   bandb  vss  vss  sg13_hv_nmos  w=80u   l=0.45u  as=27.2p  ad=27.2p  ps=160.7u  pd=160.7u
xmbp    swbp   bandb  vss  vss  sg13_hv_nmos  w=100u  l=0.45u  as=34p    ad=34p    ps=200.7u  pd=200.7u
xmbn    swbn   bandb  vss  vss  sg13_hv_nmos  w=100u  l=0.45u  as=34p    ad=34p    ps=200.7u  pd=200.7u

* Off switches biased from band
* Holding the off drains at vcc reverse-biases their junctions, which cuts
* the capacitance left on the ladder in band 1. No DC flows, because every
* drain sits behind its cap.
xropp   band   swpp   vss  rppd  w=0.5e-6  l=19.2e-6                ; 10 kohm
xropn   band   swpn   vss  rppd  w=0.5e-6  l=19.2e-6
xromp   band   swmp   vss  rppd  w=0.5e-6  l=19.2e-6
xromn   band   swmn   vss  rppd  w=0.5e-6  l=19.2e-6
xrobp   band   swbp   vss  rppd  w=0.5e-6  l=19.2e-6
xrobn   band   swbn   vss  rppd  w=0.5e-6  l=19.2e-6

* ------------------------------------------------------ emitter followers ---
xqfp    vcc    basep  folp  vss  npn13G2  Nx=2
xqfn    vcc    basen  foln  vss  npn13G2  Nx=2
xrdp    folp   dropp  vss  rppd  w=1e-6    l=2.8e-6                 ; 0.4 V off the tail Vce
xrdn    foln   dropn  vss  rppd  w=1e-6    l=2.8e-6
xqtp    dropp  vbn    etp   vss  npn13G2  Nx=5                      ; 0.5 mA, 3x the peak load
xqtn    dropn  vbn    etn   vss  npn13G2  Nx=5
xrtep   etp    vss    vss  rsil  w=1e-6    l=56.4e-6                ; 2 kohm / 5
xrten   etn    vss    vss  rsil  w=1e-6    l=56.4e-6

* ------------------------------------------------------------------ pair ---
* Collectors cross over so that outp follows inp
xqap    coln   folp   emp   vss  npn13G2  Nx=2                      ; 2.5 mA a side, 0.67 of it at full swing
xqan    colp   foln   emn   vss  npn13G2  Nx=2
xrcp    vcc    colp   vss  rsil  w=1e-6    l=56.4e-6                ; 400 ohm
xrcn    vcc    coln   vss  rsil  w=1e-6    l=56.4e-6

* Load bleed
* The PMOS carry the tail current less k Vbe/R, so the loads drop a fixed
* fraction of a Vbe whatever the rsil corner. A fixed drop left Vbc forward
* on wcs rsil at 100 C and Vce over 1.5 V on bcs rsil at -20 C.
xmbp    colp   pbl    vcc  vcc  sg13_hv_pmos  w=40u  l=0.45u  as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u  ; 1 mA, 21 fF of drain
xmbn    coln   pbl    vcc  vcc  sg13_hv_pmos  w=40u  l=0.45u  as=13.6p  ad=13.6p  ps=80.7u  pd=80.7u
xrdeg   emp    emn    vss  rsil  w=1e-6    l=3.7e-6                 ; 26 ohm, with 2 x 14 ohm of ohmic re sets the gain

* Band-0 gain boost
* The switch shorts most of the degeneration in band 0 to win back the
* fundamental lost in the ladder. Off, its capacitance peaks the band-1 edge.
xrbp    emp    boostp vss  rsil  w=6e-6    l=0.5e-6                 ; 2 ohm
xrbn    emn    boostn vss  rsil  w=6e-6    l=0.5e-6
xmbst   boostp bandb  boostn  vss  sg13_hv_nmos  w=400u  l=0.45u  as=136p  ad=136p  ps=800.7u  pd=800.7u

* Split tails
* Bare emitters, because the pair emitters sit near 0.55 V at slow_cold.
xqs1p   emp    vtail  vss   vss  npn13G2  Nx=10                     ; 1.25 mA each
xqs2p   emp    vtail  vss   vss  npn13G2  Nx=10
xqs1n   emn    vtail  vss   vss  npn13G2  Nx=10
xqs2n   emn    vtail  vss   vss  npn13G2  Nx=10

* ---------------------------------------------------------- output caps ---
xcop    outp   colp   cap_cmim   w=11.5e-6  l=11.5e-6               ; 0.2 pF, settles in 0.3 ns
xcon    outn   coln   cap_cmim   w=11.5e-6  l=11.5e-6

* ------------------------------------------------------------ tail bias ---
* 100 uA from vbn, mirrored to 125 uA into a bare-emitter diode
xqr     pgate  vbn    eref  vss  npn13G2  Nx=1
xrr     eref   vss    vss  rsil  w=1e-6    l=287.3e-6               ; 2 kohm
xmr     pgate  pgate  vcc  vcc  sg13_hv_pmos  w=10u  l=1u  as=3.4p  ad=3.4p  ps=20.7u  pd=20.7u
xmm     vtail  pgate  vcc  vcc  sg13_hv_pmos  w=12.5u  l=1u  as=4.25p  ad=4.25p  ps=25.7u  pd=25.7u  ; 125 uA
xqd     vtail  vtail  vss   vss  npn13G2  Nx=1

* Bleed replica, tail / 6.25 less Vbe/Rv
xmg0    gbl    pgate  vcc  vcc  sg13_hv_pmos  w=10u  l=1u  as=3.4p  ad=3.4p  ps=20.7u  pd=20.7u  ; 4 x 100 uA
xmg1    gbl    pgate  vcc  vcc  sg13_hv_pmos  w=10u  l=1u  as=3.4p  ad=3.4p  ps=20.7u  pd=20.7u
xmg2    gbl    pgate  vcc  vcc  sg13_hv_pmos  w=10u  l=1u  as=3.4p  ad=3.4p  ps=20.7u  pd=20.7u
xmg3    gbl    pgate  vcc  vcc  sg13_hv_pmos  w=10u  l=1u  as=3.4p  ad=3.4p  ps=20.7u  pd=20.7u
xrv     gbl    vss    vss  rsil  w=1e-6    l=510e-6                 ; 3.55 kohm, load drop 0.55 V at tt
xqg     gbl    gbl    vss   vss  npn13G2  Nx=1
xqh     hbl    gbl    vss   vss  npn13G2  Nx=1
xrh     pbl    hbl    vss  rppd  w=1e-6    l=7.6e-6                 ; 2 kohm, Vce under 1.5 V
xmbd    pbl    pbl    vcc  vcc  sg13_hv_pmos  w=6.4u l=0.45u  as=2.18p  ad=2.18p  ps=13.5u  pd=13.5u  ; bleed / 6.25
xcpb    pbl    vcc    cap_cmim   w=14e-6   l=14e-6                  ; holds the bleed gate against collector kick
xcvt    vtail  vss    cap_cmim   w=14e-6   l=14e-6
xcvb    vbn    vss    cap_cmim   w=14e-6   l=14e-6

* ---------------------------------------------------- wire load estimates ---
xcwip    inp     vss  cparasitic c=10f
xcwin    inn     vss  cparasitic c=10f
xcwmp    midp    vss  cparasitic c=3f
xcwmn    midn    vss  cparasitic c=3f
xcwbp    basep   vss  cparasitic c=3f
xcwbn    basen   vss  cparasitic c=3f
xcwspp   swpp    vss  cparasitic c=2f
xcwspn   swpn    vss  cparasitic c=2f
xcwsmp   swmp    vss  cparasitic c=2f
xcwsmn   swmn    vss  cparasitic c=2f
xcwsbp   swbp    vss  cparasitic c=2f
xcwsbn   swbn    vss  cparasitic c=2f
xcwfp    folp    vss  cparasitic c=5f
xcwfn    foln    vss  cparasitic c=5f
xcwdp    dropp   vss  cparasitic c=2f
xcwdn    dropn   vss  cparasitic c=2f
xcwtp    etp     vss  cparasitic c=2f
xcwtn    etn     vss  cparasitic c=2f
xcwep    emp     vss  cparasitic c=5f
xcwen    emn     vss  cparasitic c=5f
xcwbop   boostp  vss  cparasitic c=2f
xcwbon   boostn  vss  cparasitic c=2f
xcwcp    colp    vss  cparasitic c=5f
xcwcn    coln    vss  cparasitic c=5f
xcwop    outp    vss  cparasitic c=10f
xcwon    outn    vss  cparasitic c=10f
xcwvt    vtail   vss  cparasitic c=5f
xcwvb    vbn     vss  cparasitic c=5f
xcwpg    pgate   vss  cparasitic c=2f
xcwer    eref    vss  cparasitic c=1f
xcwgb    gbl     vss  cparasitic c=3f
xcwhb    hbl     vss  cparasitic c=1f
xcwpb    pbl     vss  cparasitic c=5f
xcwbs    bandb   vss  cparasitic c=10f
xcwb     band    vss  cparasitic c=5f

.ends clkbuf
