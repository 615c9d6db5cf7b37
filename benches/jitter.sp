* jitter.sp  additive jitter estimate from .noise, with a resistor check
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the output noise is taken at the
* balanced operating point (the crossing) and divided by the crossing slope
* of a 14 GHz transient. The figure is an estimate, and is labelled so.
* ----------------------------------------------------------------------------
.include ../cells/rotator.sp

.param vdd=2.5 vdig=1.2

* supplies and reference
vcc   vcc   0 {vdd}
vdig  vdig  0 {vdig}
iref  vcc   iref 100u

* clock: balanced at DC, 14 GHz trapezoid in the transient
.param freq=14e9 period={1/freq} edge={20p/0.8}
vsrcp srcp 0 dc {vdd} ac 1 pwl(0 {vdd} {edge/2} {vdd+0.2} {period/2-edge/2} {vdd+0.2} {period/2+edge/2} {vdd-0.2} {period-edge/2} {vdd-0.2} {period} {vdd}) r=0
vsrcn srcn 0 dc {vdd} pwl(0 {vdd} {edge/2} {vdd-0.2} {period/2-edge/2} {vdd-0.2} {period/2+edge/2} {vdd+0.2} {period-edge/2} {vdd+0.2} {period} {vdd}) r=0
rsrcp srcp clk_in_p 50
rsrcn srcn clk_in_n 50

* code 8 (20 units a path), trim 8, band 1, held on the decoder's outputs
vsi   si   0 0
vsq   sq   0 0
vci0  ci0  0 {vdig}
vci1  ci1  0 {vdig}
vci2  ci2  0 {vdig}
vci3  ci3  0 {vdig}
vci4  ci4  0 {vdig}
vci5  ci5  0 0
vci6  ci6  0 0
vci7  ci7  0 0
vci8  ci8  0 0
vcq0  cq0  0 {vdig}
vcq1  cq1  0 {vdig}
vcq2  cq2  0 {vdig}
vcq3  cq3  0 {vdig}
vcq4  cq4  0 {vdig}
vcq5  cq5  0 0
vcq6  cq6  0 0
vcq7  cq7  0 0
vcq8  cq8  0 0
vsib  sib  0 {vdig}
vsqb  sqb  0 {vdig}
vci0b ci0b 0 0
vci1b ci1b 0 0
vci2b ci2b 0 0
vci3b ci3b 0 0
vci4b ci4b 0 0
vci5b ci5b 0 {vdig}
vci6b ci6b 0 {vdig}
vci7b ci7b 0 {vdig}
vci8b ci8b 0 {vdig}
vcq0b cq0b 0 0
vcq1b cq1b 0 0
vcq2b cq2b 0 0
vcq3b cq3b 0 0
vcq4b cq4b 0 0
vcq5b cq5b 0 {vdig}
vcq6b cq6b 0 {vdig}
vcq7b cq7b 0 {vdig}
vcq8b cq8b 0 {vdig}
vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 {vdig}
vband band 0 {vdig}

xdut clk_in_p clk_in_n clk_out_p clk_out_n si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8 cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8
+ sib sqb ci0b ci1b ci2b ci3b ci4b ci5b ci6b ci7b ci8b cq0b cq1b cq2b cq3b cq4b cq5b cq6b cq7b cq8b
+ t0 t1 t2 t3 band iref vdig vcc 0 rotator

* next stage: npn13G2 pair at 2 mA, 20 fF of wire a side
vnext nvcc 0 {vdd}
cwp   clk_out_p 0 20f
cwn   clk_out_n 0 20f
xnq1  ncp clk_out_p ntail 0 npn13G2 Nx=2
xnq2  ncn clk_out_n ntail 0 npn13G2 Nx=2
itail ntail 0 2m
xnr1  nvcc ncp 0 rsil w=2e-6 l=40e-6
xnr2  nvcc ncn 0 rsil w=2e-6 l=40e-6

* resistor noise check: an rsil into 1 pF, and its twin for the resistance
vrn   rnin 0 dc 0 ac 1
xrn   rnin rnout 0 rsil w=1e-6 l=7e-6
crn   rnout 0 1p
vrm   rmin 0 dc 0.1
xrm   rmin 0 0 rsil w=1e-6 l=7e-6


.control
op
let r_ohm = 0.1 / abs(i(vrm))
print r_ohm
noise v(clk_out_p,clk_out_n) vsrcp dec 20 10meg 20g
print noise2.onoise_total
noise v(rnout) vrn lin 1 1meg 1meg
let resistor_noise = noise3.onoise_spectrum
print resistor_noise
tran 0.5p 1.2n 0 1p
set wr_singlescale
set wr_vecnames
let vout = v(clk_out_p) - v(clk_out_n)
wrdata slope.txt vout
shell sh $ROOT/benches/cputime.sh
.endc
.end
