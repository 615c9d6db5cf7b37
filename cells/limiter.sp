* ----------------------------------------------------------------------------
* limiter.sp  two-stage CML clock limiter
* ----------------------------------------------------------------------------

.subckt limiter inp inn outp outn band bandb vbn vlim vcc vss

* ---------------------------------------------------------------- input ---
* Couplers, bottom plates on the driven side
xccp    ina    inp    cap_cmim   w=14e-6   l=14e-6                  ; 0.3 pF
xccn    inb    inn    cap_cmim   w=14e-6   l=14e-6
xrbp    vlim   ina    vss  rppd  w=1e-6    l=1.28e-6                ; 400 ohm, 0.16 ns with the coupler
xrbn    vlim   inb    vss  rppd  w=1e-6    l=1.28e-6
xcvl    vlim   vcc    cap_cmim   w=20e-6   l=20e-6

* Band-0 caps
xcbp    ina    swp    cap_cmim   w=8e-6    l=8e-6
xcbn    inb    swn    cap_cmim   w=8e-6    l=8e-6
xmbp    swp    bandb  vss  vss  sg13_hv_nmos  w=20u  l=0.45u  as=6.8p  ad=6.8p  ps=40.7u  pd=40.7u
xmbn    swn    bandb  vss  vss  sg13_hv_nmos  w=20u  l=0.45u  as=6.8p  ad=6.8p  ps=40.7u  pd=40.7u

* -------------------------------------------------------------- stage 1 ---
xq1p    s1n    ina    e1     vss  npn13G2  Nx=2
xq1n    s1p    inb    e1     vss  npn13G2  Nx=2
xr1p    top1   s1p    vss  rsil  w=1e-6    l=13.1e-6                ; 100 ohm
xr1n    top1   s1n    vss  rsil  w=1e-6    l=13.1e-6
xr1c    vcc    top1   vss  rsil  w=2e-6    l=10.2e-6                ; 40 ohm, stage 2 out of saturation

* Tail, 2.5 mA
* The series resistor takes 0.2 V off the tail Vce at 2.625 V.
xr1s    e1     sink1  vss  rsil  w=2e-6    l=21.7e-6                ; 80 ohm
xt1a    sink1  vbn    et1a   vss  npn13G2  Nx=5
xt1b    sink1  vbn    et1b   vss  npn13G2  Nx=5
xt1c    sink1  vbn    et1c   vss  npn13G2  Nx=5
xt1d    sink1  vbn    et1d   vss  npn13G2  Nx=5
xt1e    sink1  vbn    et1e   vss  npn13G2  Nx=5
xre1a   et1a   vss    vss  rsil  w=1e-6    l=56.4e-6                ; 2 kohm / 5
xre1b   et1b   vss    vss  rsil  w=1e-6    l=56.4e-6
xre1c   et1c   vss    vss  rsil  w=1e-6    l=56.4e-6
xre1d   et1d   vss    vss  rsil  w=1e-6    l=56.4e-6
xre1e   et1e   vss    vss  rsil  w=1e-6    l=56.4e-6

* -------------------------------------------------------------- stage 2 ---
xq2p    outp   s1n    e2     vss  npn13G2  Nx=3
xq2n    outn   s1p    e2     vss  npn13G2  Nx=3
xr2p    top2   outp   vss  rsil  w=1e-6    l=10.25e-6               ; 80 ohm
xr2n    top2   outn   vss  rsil  w=1e-6    l=10.25e-6
xr2c    vcc    top2   vss  rsil  w=4e-6    l=12.8e-6                ; 25 ohm, next stage headroom

* Tail, 4 mA
xr2s    e2     sink2  vss  rsil  w=2e-6    l=20.2e-6                ; 75 ohm
xt2a    sink2  vbn    et2a   vss  npn13G2  Nx=10
xt2b    sink2  vbn    et2b   vss  npn13G2  Nx=10
xt2c    sink2  vbn    et2c   vss  npn13G2  Nx=10
xt2d    sink2  vbn    et2d   vss  npn13G2  Nx=10
xre2a   et2a   vss    vss  rsil  w=1e-6    l=27.6e-6                ; 2 kohm / 10
xre2b   et2b   vss    vss  rsil  w=1e-6    l=27.6e-6
xre2c   et2c   vss    vss  rsil  w=1e-6    l=27.6e-6
xre2d   et2d   vss    vss  rsil  w=1e-6    l=27.6e-6

xcvb    vbn    vss    cap_cmim   w=14e-6   l=14e-6

* ---------------------------------------------------- wire load estimates ---
xcwip    inp     vss  cparasitic c=10f
xcwin    inn     vss  cparasitic c=10f
xcwa     ina     vss  cparasitic c=5f
xcwb     inb     vss  cparasitic c=5f
xcwsp    swp     vss  cparasitic c=2f
xcwsn    swn     vss  cparasitic c=2f
xcwvl    vlim    vss  cparasitic c=5f
xcw1p    s1p     vss  cparasitic c=10f
xcw1n    s1n     vss  cparasitic c=10f
xcwt1    top1    vss  cparasitic c=3f
xcwe1    e1      vss  cparasitic c=5f
xcwk1    sink1   vss  cparasitic c=5f
xcwop    outp    vss  cparasitic c=10f
xcwon    outn    vss  cparasitic c=10f
xcwt2    top2    vss  cparasitic c=3f
xcwe2    e2      vss  cparasitic c=5f
xcwk2    sink2   vss  cparasitic c=5f
xcwvb    vbn     vss  cparasitic c=10f
xcwbs    bandb   vss  cparasitic c=5f
xcwbd    band    vss  cparasitic c=2f
xcw1a    et1a    vss  cparasitic c=1f
xcw1b    et1b    vss  cparasitic c=1f
xcw1c    et1c    vss  cparasitic c=1f
xcw1d    et1d    vss  cparasitic c=1f
xcw1e    et1e    vss  cparasitic c=1f
xcw2a    et2a    vss  cparasitic c=1f
xcw2b    et2b    vss  cparasitic c=1f
xcw2c    et2c    vss  cparasitic c=1f
xcw2d    et2d    vss  cparasitic c=1f

.ends limiter
