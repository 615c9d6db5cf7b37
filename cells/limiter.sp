* ----------------------------------------------------------------------------
* limiter.sp  CML clock limiter with an AC-coupled limiting stage
* ----------------------------------------------------------------------------

.subckt limiter inp inn outp outn band bandb vbn vlim vcc vss

* ---------------------------------------------------------------- input ---
* Couplers, bottom plates on the driven side
xccp    ina    inp    cap_cmim   w=14e-6   l=14e-6                  ; 0.3 pF
xccn    inb    inn    cap_cmim   w=14e-6   l=14e-6
xrbp    returnp ina   vss  rppd  w=1e-6    l=1.28e-6                ; 400 ohm, 0.16 ns with the coupler
xrbn    returnn inb   vss  rppd  w=1e-6    l=1.28e-6
xcvl    vlim   vcc    cap_cmim   w=20e-6   l=20e-6                  ; kept for the vpaf ladder, vlim feeds no limiter node

* Gain-stage offset return
* The second stage's output mean, low-passed, biases the opposite input, so
* the DC-coupled stages sit balanced. Left alone, their offset turns each
* level step at a code change into a mean step after the coupler below.
xrrp    gainn  returnp vss  rhigh w=0.5e-6  l=7e-6                  ; 20 kohm, short for little load on gainn
xrrn    gainp  returnn vss  rhigh w=0.5e-6  l=7e-6
xcr     returnp returnn cap_cmim   w=36e-6   l=36e-6                ; 2 pF, pole near 4 MHz
xcrp    returnp vcc   cap_cmim   w=14e-6   l=14e-6                  ; common mode
xcrn    returnn vcc   cap_cmim   w=14e-6   l=14e-6

* Band-0 caps
xcbp    ina    swp    cap_cmim   w=8e-6    l=8e-6
xcbn    inb    swn    cap_cmim   w=8e-6    l=8e-6
xmbp    swp    bandb  vss  vss  sg13_hv_nmos  w=20u  l=0.45u  as=6.8p  ad=6.8p  ps=40.7u  pd=40.7u
xmbn    swn    bandb  vss  vss  sg13_hv_nmos  w=20u  l=0.45u  as=6.8p  ad=6.8p  ps=40.7u  pd=40.7u

* Off switches biased from band
* In band 1 the drains sit at vcc, which keeps their junctions reverse-biased
* and their capacitance on the input low. No DC flows behind the caps.
xrsp    band   swp    vss  rppd  w=0.5e-6  l=19.2e-6                ; 10 kohm
xrsn    band   swn    vss  rppd  w=0.5e-6  l=19.2e-6

* --------------------------------------------------------- first gain ---
* Collectors cross over in every stage so that each output follows its input
xqap    gain1n ina    ea     vss  npn13G2  Nx=2                      ; Nx=4 loaded the summing node for no net gain
xqan    gain1p inb    ea     vss  npn13G2  Nx=2
xrap    vcc    gain1p vss  rsil  w=1e-6    l=24.4e-6                ; 180 ohm
xran    vcc    gain1n vss  rsil  w=1e-6    l=24.4e-6

* Tail, 2.5 mA
* The gain stages' transconductance falls as they heat, so their currents
* are set for 20 GHz on the slow process at 100 C: 2.5 and 3 mA hold the
* limiting stage's input at 75 mV peak and the output at 289 mVppd there.
xras    ea     sinka  vss  rsil  w=2e-6    l=21.7e-6                ; 80 ohm, tail Vce at 2.625 V
xtaa    sinka  vbn    etaa   vss  npn13G2  Nx=5                      ; 0.5 mA each
xtab    sinka  vbn    etab   vss  npn13G2  Nx=5
xtac    sinka  vbn    etac   vss  npn13G2  Nx=5
xtad    sinka  vbn    etad   vss  npn13G2  Nx=5
xtae    sinka  vbn    etae   vss  npn13G2  Nx=5
xreaa   etaa   vss    vss  rsil  w=1e-6    l=56.4e-6                ; 2 kohm / 5
xreab   etab   vss    vss  rsil  w=1e-6    l=56.4e-6
xreac   etac   vss    vss  rsil  w=1e-6    l=56.4e-6
xread   etad   vss    vss  rsil  w=1e-6    l=56.4e-6
xreae   etae   vss    vss  rsil  w=1e-6    l=56.4e-6

* -------------------------------------------------------- second gain ---
* DC-coupled. Its offset and the first stage's stop at the coupler below.
xqgp    gainn  gain1p eg     vss  npn13G2  Nx=2
xqgn    gainp  gain1n eg     vss  npn13G2  Nx=2
xrgp    vcc    gainp  vss  rsil  w=1e-6    l=25.24e-6               ; 185 ohm
xrgn    vcc    gainn  vss  rsil  w=1e-6    l=25.24e-6

* Tail, 3 mA
xrgs    eg     sinkg  vss  rsil  w=2e-6    l=33.2e-6                ; 120 ohm, its emitters sit 0.15 V higher
xtga    sinkg  vbn    etga   vss  npn13G2  Nx=5                      ; 0.5 mA each
xtgb    sinkg  vbn    etgb   vss  npn13G2  Nx=5
xtgc    sinkg  vbn    etgc   vss  npn13G2  Nx=5
xtgd    sinkg  vbn    etgd   vss  npn13G2  Nx=5
xtge    sinkg  vbn    etge   vss  npn13G2  Nx=5
xtgf    sinkg  vbn    etgf   vss  npn13G2  Nx=5
xrega   etga   vss    vss  rsil  w=1e-6    l=56.4e-6                ; 2 kohm / 5
xregb   etgb   vss    vss  rsil  w=1e-6    l=56.4e-6
xregc   etgc   vss    vss  rsil  w=1e-6    l=56.4e-6
xregd   etgd   vss    vss  rsil  w=1e-6    l=56.4e-6
xrege   etge   vss    vss  rsil  w=1e-6    l=56.4e-6
xregf   etgf   vss    vss  rsil  w=1e-6    l=56.4e-6

* ----------------------------------------------------------- coupling ---
* Directly ahead of the limiting stage, so no earlier offset reaches it
xckp    limp   gainp  cap_cmim   w=11.5e-6 l=11.5e-6                ; 0.2 pF
xckn    limn   gainn  cap_cmim   w=11.5e-6 l=11.5e-6
xrkp    nullp  limp   vss  rppd  w=1e-6    l=7.5e-6                 ; 2 kohm, 0.4 ns
xrkn    nulln  limn   vss  rppd  w=1e-6    l=7.5e-6

* ------------------------------------------------------ limiting stage ---
xqcp    outn   limp   ec     vss  npn13G2  Nx=2                      ; Nx=3 lost 10 % at limp in the coupler
xqcn    outp   limn   ec     vss  npn13G2  Nx=2
xrcp    topc   outp   vss  rsil  w=1e-6    l=10.25e-6               ; 80 ohm
xrcn    topc   outn   vss  rsil  w=1e-6    l=10.25e-6
xrcc    vcc    topc   vss  rsil  w=4e-6    l=12.8e-6                ; 25 ohm, next stage headroom

* Tail, 4 mA
xrcs    ec     sinkc  vss  rsil  w=2e-6    l=20.2e-6                ; 75 ohm
xtca    sinkc  vbn    etca   vss  npn13G2  Nx=10
xtcb    sinkc  vbn    etcb   vss  npn13G2  Nx=10
xtcc    sinkc  vbn    etcc   vss  npn13G2  Nx=10
xtcd    sinkc  vbn    etcd   vss  npn13G2  Nx=10
xreca   etca   vss    vss  rsil  w=1e-6    l=27.6e-6                ; 2 kohm / 10
xrecb   etcb   vss    vss  rsil  w=1e-6    l=27.6e-6
xrecc   etcc   vss    vss  rsil  w=1e-6    l=27.6e-6
xrecd   etcd   vss    vss  rsil  w=1e-6    l=27.6e-6

xcvb    vbn    vss    cap_cmim   w=14e-6   l=14e-6

* --------------------------------------------------------- offset loop ---
* The output's mean is low-passed and pulls the tops of the coupler's bias
* resistors apart, so the limiting stage's own offset is nulled. Nothing is
* added at limp or limn.
xrep    outp   sensep vss  rhigh w=0.5e-6  l=36.5e-6                ; 100 kohm, a third of the pair's input
xren    outn   sensen vss  rhigh w=0.5e-6  l=36.5e-6
xcs     sensep sensen cap_cmim   w=44e-6   l=44e-6                  ; 3 pF, dominant pole near 350 kHz

* The kit draws each HBT's area apart whatever its Nx, so each side is four
* instances, which halves the pair's offset.
xqna    nullp  sensep enull  vss  npn13G2  Nx=1
xqnb    nullp  sensep enull  vss  npn13G2  Nx=1
xqnc    nullp  sensep enull  vss  npn13G2  Nx=1
xqnd    nullp  sensep enull  vss  npn13G2  Nx=1
xqne    nulln  sensen enull  vss  npn13G2  Nx=1
xqnf    nulln  sensen enull  vss  npn13G2  Nx=1
xqng    nulln  sensen enull  vss  npn13G2  Nx=1
xqnh    nulln  sensen enull  vss  npn13G2  Nx=1

* Loads twice the vlim ladder's 3 kohm at half its current, so nullp and
* nulln sit 0.3 V under vcc at every corner, as vlim does.
xrnp    vcc    nullp  vss  rsil  w=1e-6    l=864e-6                 ; 6 kohm, gain 11.5
xrnn    vcc    nulln  vss  rsil  w=1e-6    l=864e-6
xcn     nullp  nulln  cap_cmim   w=26e-6   l=26e-6                  ; 1 pF, holds the coupler's 0.4 ns

* Tail, 100 uA, a copy of the vlim ladder's sink
xrtn    enull  tailn  vss  rppd  w=1e-6    l=11.3e-6                ; 3 kohm holds Vce under 1.5 V at fast_hot
xtn     tailn  vbn    etn    vss  npn13G2  Nx=1
xretn   etn    vss    vss  rsil  w=1e-6    l=290e-6                 ; 2 kohm

* ---------------------------------------------------- wire load estimates ---
xcwip    inp     vss  cparasitic c=10f
xcwin    inn     vss  cparasitic c=10f
xcwa     ina     vss  cparasitic c=5f
xcwb     inb     vss  cparasitic c=5f
xcwsp    swp     vss  cparasitic c=2f
xcwsn    swn     vss  cparasitic c=2f
xcwvl    vlim    vss  cparasitic c=5f
xcwrp    returnp vss  cparasitic c=5f
xcwrn    returnn vss  cparasitic c=5f
xcw1p    gain1p  vss  cparasitic c=10f
xcw1n    gain1n  vss  cparasitic c=10f
xcwea    ea      vss  cparasitic c=5f
xcwka    sinka   vss  cparasitic c=5f
xcwgp    gainp   vss  cparasitic c=10f
xcwgn    gainn   vss  cparasitic c=10f
xcweg    eg      vss  cparasitic c=5f
xcwkg    sinkg   vss  cparasitic c=5f
xcwlp    limp    vss  cparasitic c=5f
xcwln    limn    vss  cparasitic c=5f
xcwop    outp    vss  cparasitic c=10f
xcwon    outn    vss  cparasitic c=10f
xcwtc    topc    vss  cparasitic c=3f
xcwec    ec      vss  cparasitic c=5f
xcwkc    sinkc   vss  cparasitic c=5f
xcwvb    vbn     vss  cparasitic c=10f
xcwbs    bandb   vss  cparasitic c=5f
xcwbd    band    vss  cparasitic c=2f
xcwaa    etaa    vss  cparasitic c=1f
xcwab    etab    vss  cparasitic c=1f
xcwac    etac    vss  cparasitic c=1f
xcwad    etad    vss  cparasitic c=1f
xcwae    etae    vss  cparasitic c=1f
xcwga    etga    vss  cparasitic c=1f
xcwgb    etgb    vss  cparasitic c=1f
xcwgc    etgc    vss  cparasitic c=1f
xcwgd    etgd    vss  cparasitic c=1f
xcwge    etge    vss  cparasitic c=1f
xcwgf    etgf    vss  cparasitic c=1f
xcwca    etca    vss  cparasitic c=1f
xcwcb    etcb    vss  cparasitic c=1f
xcwcc    etcc    vss  cparasitic c=1f
xcwcd    etcd    vss  cparasitic c=1f
xcwsep   sensep  vss  cparasitic c=3f
xcwsen   sensen  vss  cparasitic c=3f
xcwnup   nullp   vss  cparasitic c=5f
xcwnun   nulln   vss  cparasitic c=5f
xcwenl   enull   vss  cparasitic c=3f
xcwetn   etn     vss  cparasitic c=1f
xcwtln   tailn   vss  cparasitic c=1f

.ends limiter
