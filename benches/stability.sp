* stability.sp  odd- and even-mode node impedance, whole rotator
* ----------------------------------------------------------------------------
* A 1 A test current goes into each node pair, equal (even mode) or opposed
* (odd mode), one pair at a time; model/figures.py finds the reactance zeros.
* ----------------------------------------------------------------------------
.include ../cells/rotator.sp

.param vdd=2.5 vdig=1.2

* supplies and reference
vcc   vcc   0 {vdd}
vdig  vdig  0 {vdig}
iref  vcc   iref 100u

* clock held at the crossing point
vsrcp srcp 0 {vdd}
vsrcn srcn 0 {vdd}
rsrcp srcp clk_in_p 50
rsrcn srcn clk_in_n 50

* code 8 (20 units a path), trim 8, band 1, held on the level-shifter inputs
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
vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 {vdig}
vband band 0 {vdig}

xdut clk_in_p clk_in_n clk_out_p clk_out_n si sq ci0 ci1 ci2 ci3 ci4 ci5 ci6 ci7 ci8
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 t0 t1 t2 t3 band iref vdig vcc 0 rotator

* next stage: npn13G2 pair at 2 mA, 20 fF of wire a side
vnext nvcc 0 {vdd}
cwp   clk_out_p 0 20f
cwn   clk_out_n 0 20f
xnq1  ncp clk_out_p ntail 0 npn13G2 Nx=2
xnq2  ncn clk_out_n ntail 0 npn13G2 Nx=2
itail ntail 0 2m
xnr1  nvcc ncp 0 rsil w=2e-6 l=40e-6
xnr2  nvcc ncn 0 rsil w=2e-6 l=40e-6

* test currents, off until the control block sets them
iefp 0 xdut.xclkbuf.folp dc 0 ac 0
iefn 0 xdut.xclkbuf.foln dc 0 ac 0
ifinp 0 xdut.fin_p dc 0 ac 0
ifinn 0 xdut.fin_n dc 0 ac 0
iibasep 0 xdut.ip dc 0 ac 0
iibasen 0 xdut.in dc 0 ac 0
iqbasep 0 xdut.qp dc 0 ac 0
iqbasen 0 xdut.qn dc 0 ac 0
isump 0 xdut.sum_p dc 0 ac 0
isumn 0 xdut.sum_n dc 0 ac 0
ioutp 0 clk_out_p dc 0 ac 0
ioutn 0 clk_out_n dc 0 ac 0

.ac dec 40 1g 100g

.control
set wr_singlescale
set wr_vecnames
* emitter follower outputs, odd mode
alter @iefp[acmag] = 1
alter @iefn[acmag] = 1
alter @iefn[acphase] = 180
run
let z = (v(xdut.xclkbuf.folp) - v(xdut.xclkbuf.foln)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_ef_odd.txt zre zim
* emitter follower outputs, even mode
alter @iefp[acmag] = 1
alter @iefn[acmag] = 1
alter @iefn[acphase] = 0
run
let z = (v(xdut.xclkbuf.folp) + v(xdut.xclkbuf.foln)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_ef_even.txt zre zim
alter @iefp[acmag] = 0
alter @iefn[acmag] = 0

* filter input, odd mode
alter @ifinp[acmag] = 1
alter @ifinn[acmag] = 1
alter @ifinn[acphase] = 180
run
let z = (v(xdut.fin_p) - v(xdut.fin_n)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_fin_odd.txt zre zim
* filter input, even mode
alter @ifinp[acmag] = 1
alter @ifinn[acmag] = 1
alter @ifinn[acphase] = 0
run
let z = (v(xdut.fin_p) + v(xdut.fin_n)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_fin_even.txt zre zim
alter @ifinp[acmag] = 0
alter @ifinn[acmag] = 0

* I quad bases, odd mode
alter @iibasep[acmag] = 1
alter @iibasen[acmag] = 1
alter @iibasen[acphase] = 180
run
let z = (v(xdut.ip) - v(xdut.in)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_ibase_odd.txt zre zim
* I quad bases, even mode
alter @iibasep[acmag] = 1
alter @iibasen[acmag] = 1
alter @iibasen[acphase] = 0
run
let z = (v(xdut.ip) + v(xdut.in)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_ibase_even.txt zre zim
alter @iibasep[acmag] = 0
alter @iibasen[acmag] = 0

* Q quad bases, odd mode
alter @iqbasep[acmag] = 1
alter @iqbasen[acmag] = 1
alter @iqbasen[acphase] = 180
run
let z = (v(xdut.qp) - v(xdut.qn)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_qbase_odd.txt zre zim
* Q quad bases, even mode
alter @iqbasep[acmag] = 1
alter @iqbasen[acmag] = 1
alter @iqbasen[acphase] = 0
run
let z = (v(xdut.qp) + v(xdut.qn)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_qbase_even.txt zre zim
alter @iqbasep[acmag] = 0
alter @iqbasen[acmag] = 0

* summing node, odd mode
alter @isump[acmag] = 1
alter @isumn[acmag] = 1
alter @isumn[acphase] = 180
run
let z = (v(xdut.sum_p) - v(xdut.sum_n)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_sum_odd.txt zre zim
* summing node, even mode
alter @isump[acmag] = 1
alter @isumn[acmag] = 1
alter @isumn[acphase] = 0
run
let z = (v(xdut.sum_p) + v(xdut.sum_n)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_sum_even.txt zre zim
alter @isump[acmag] = 0
alter @isumn[acmag] = 0

* clk_out, odd mode
alter @ioutp[acmag] = 1
alter @ioutn[acmag] = 1
alter @ioutn[acphase] = 180
run
let z = (v(clk_out_p) - v(clk_out_n)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_out_odd.txt zre zim
* clk_out, even mode
alter @ioutp[acmag] = 1
alter @ioutn[acmag] = 1
alter @ioutn[acphase] = 0
run
let z = (v(clk_out_p) + v(clk_out_n)) / 2
let zre = real(z)
let zim = imag(z)
wrdata impedance_out_even.txt zre zim
alter @ioutp[acmag] = 0
alter @ioutn[acmag] = 0

.endc
.end
