* ----------------------------------------------------------------------------
* vmcore.sp  Gilbert vector modulator core with current DAC
* ----------------------------------------------------------------------------

*==============================================================================
* Gilbert half: sign pair under an RF quad
*==============================================================================
* Each base is pulled up from vsgn by a PMOS on its own line and pulled down
* by a PMOS on the other line, all at vdig levels from steer. With vdig high a
* PMOS sees at most vsgn - vdig (0.36 V at slow_cold) and stays off. The dummy
* ties sa low and sb high.
* All four PMOS sit in their own well on vsgn, because with the well on vcc
* the body effect left them nearly off and the bases followed the bus down.
* The pull-downs are PMOS because a vdig-gated HV NMOS took 0.25 ns to pull
* the old base down at slow_cold. A PMOS has the whole base level as drive
* and stops about a threshold above vss, which limits the swing.
.subckt vmcore_gilbert bp bn op on bus sa sb vsgn vka vcc vss

* sign drivers
xpa  ba sa vsgn vsgn sg13_hv_pmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ own well, holds the base against bus kicks
xda  ba sb vss  vsgn sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ full vsgn of drive, 0.12 % left at slow_cold
xpb  bb sb vsgn vsgn sg13_hv_pmos w=16u l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdb  bb sa vss  vsgn sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* sign pair
xsa  ea ba bus vss npn13G2 Nx=4     $ 1.24 mA at full weight
xsb  eb bb bus vss npn13G2 Nx=4

* quad
xa1  on bp ea vss npn13G2 Nx=3      $ k under 0.33, Nx=2 gave 0.43 at 0.62 mA
xa2  op bn ea vss npn13G2 Nx=3
xb1  op bp eb vss npn13G2 Nx=3
xb2  on bn eb vss npn13G2 Nx=3

* keep-alive sinks
xka  ea vka vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 20 uA, mirrors the vka reference
xkb  eb vka vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends vmcore_gilbert

*==============================================================================
* DAC: unit sources and switch pairs
*==============================================================================
* The unit sources sit in the common-centroid array and carry no switch. The
* sources of one steering cell join at one thin-oxide switch pair in the switch
* array, sized in proportion to the cell's units. The buses sit one sign-pair
* Vbe below vsgn (0.46 to 0.56 V), so no switch terminal sees more than vdig.
* With vdig on its gate a switch is in triode, so a unit drain follows the bus
* its cell is steered to, and cells on the two buses differ by the buses'
* Vbe difference.
.subckt vmcore_source src vgdac vss
xsrc src vgdac vss vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 40 uA, saturated down to 0.35 V at fast_hot
.ends vmcore_source

.subckt vmcore_switch4 gil dum src t tb vss
xon  gil t  src vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 3 um a unit, gate load set by the 60 ps line
xoff dum tb src vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends vmcore_switch4

.subckt vmcore_switch2 gil dum src t tb vss
xon  gil t  src vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xoff dum tb src vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends vmcore_switch2

.subckt vmcore_switch1 gil dum src t tb vss
xon  gil t  src vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xoff dum tb src vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends vmcore_switch1

*==============================================================================
* One path: Gilbert cell, dummy half and 31 units
*==============================================================================
.subckt vmcore_path bp bn op on dump dumn s sb
+ w0 w0b w1 w1b w2 w2b w3 w3b w4 w4b w5 w5b w6 w6b w7 w7b w8 w8b
+ vgdac vsgn vka vcc vss

xgil bp bn op   on   bus  s   sb  vsgn vka vcc vss vmcore_gilbert
xdum bp bn dump dumn dbus vss vcc vsgn vka vcc vss vmcore_gilbert

* bus bleeds
* A path with no weight would leave its bus near 1 V on leakage, and the next
* code would first have to pull it down. 1.2 uA holds it near its level.
xbl  bus  vka vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbld dbus vka vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* thermometer cells: four sources, one switch pair
xs00 src0 vgdac vss vmcore_source
xs01 src0 vgdac vss vmcore_source
xs02 src0 vgdac vss vmcore_source
xs03 src0 vgdac vss vmcore_source
xw0  bus dbus src0 w0 w0b vss vmcore_switch4
xs10 src1 vgdac vss vmcore_source
xs11 src1 vgdac vss vmcore_source
xs12 src1 vgdac vss vmcore_source
xs13 src1 vgdac vss vmcore_source
xw1  bus dbus src1 w1 w1b vss vmcore_switch4
xs20 src2 vgdac vss vmcore_source
xs21 src2 vgdac vss vmcore_source
xs22 src2 vgdac vss vmcore_source
xs23 src2 vgdac vss vmcore_source
xw2  bus dbus src2 w2 w2b vss vmcore_switch4
xs30 src3 vgdac vss vmcore_source
xs31 src3 vgdac vss vmcore_source
xs32 src3 vgdac vss vmcore_source
xs33 src3 vgdac vss vmcore_source
xw3  bus dbus src3 w3 w3b vss vmcore_switch4
xs40 src4 vgdac vss vmcore_source
xs41 src4 vgdac vss vmcore_source
xs42 src4 vgdac vss vmcore_source
xs43 src4 vgdac vss vmcore_source
xw4  bus dbus src4 w4 w4b vss vmcore_switch4
xs50 src5 vgdac vss vmcore_source
xs51 src5 vgdac vss vmcore_source
xs52 src5 vgdac vss vmcore_source
xs53 src5 vgdac vss vmcore_source
xw5  bus dbus src5 w5 w5b vss vmcore_switch4
xs60 src6 vgdac vss vmcore_source
xs61 src6 vgdac vss vmcore_source
xs62 src6 vgdac vss vmcore_source
xs63 src6 vgdac vss vmcore_source
xw6  bus dbus src6 w6 w6b vss vmcore_switch4

* binary cells
xs70 src7 vgdac vss vmcore_source
xs71 src7 vgdac vss vmcore_source
xw7  bus dbus src7 w7 w7b vss vmcore_switch2
xs80 src8 vgdac vss vmcore_source
xw8  bus dbus src8 w8 w8b vss vmcore_switch1
.ends vmcore_path

*==============================================================================
* Core
*==============================================================================
.subckt vmcore ip in qp qn outp outn si sib sq sqb
+ wi0 wi0b wi1 wi1b wi2 wi2b wi3 wi3b wi4 wi4b wi5 wi5b wi6 wi6b wi7 wi7b wi8 wi8b
+ wq0 wq0b wq1 wq1b wq2 wq2b wq3 wq3b wq4 wq4b wq5 wq5b wq6 wq6b wq7 wq7b wq8 wq8b
+ vgdac vsgn vka vcc vss

* paths
xpi ip in outp outn dump dumn si sib
+ wi0 wi0b wi1 wi1b wi2 wi2b wi3 wi3b wi4 wi4b wi5 wi5b wi6 wi6b wi7 wi7b wi8 wi8b
+ vgdac vsgn vka vcc vss vmcore_path
xpq qp qn outp outn dump dumn sq sqb
+ wq0 wq0b wq1 wq1b wq2 wq2b wq3 wq3b wq4 wq4b wq5 wq5b wq6 wq6b wq7 wq7b wq8 wq8b
+ vgdac vsgn vka vcc vss vmcore_path

* summing loads
xrlp vcc outp vss rsil w=1u l=42u   $ 300 ohm, 0.2 V drop at a cardinal code
xrln vcc outn vss rsil w=1u l=42u

* dummy replica loads
* Both dummy halves return here so that their Vce follows the quads'
* instead of sitting at vcc.
xrdp vcc dump vss rsil w=1u l=42u
xrdn vcc dumn vss rsil w=1u l=42u

* bias decoupling
xcdg vgdac vss cap_cmim w=20u l=20u    $ 0.6 pF against switching kick-back
xcdk vka   vss cap_cmim w=10u l=10u
xcds vsgn  vss cap_cmim w=40u l=40u    $ 2.4 pF holds vsgn while sign bases charge
.ends vmcore
