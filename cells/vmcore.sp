* ----------------------------------------------------------------------------
* vmcore.sp  Gilbert vector modulator core with current DAC
* ----------------------------------------------------------------------------

*==============================================================================
* Gilbert half: sign pair under an RF quad
*==============================================================================
* The sign drivers are inverters supplied from vsgn, so the selected sign base
* sits at vsgn and the other one at vss. The dummy ties sa low and sb high.
* Their PMOS sit in their own well on vsgn, because with the well on vcc the
* body effect left them nearly off and the bases followed the bus down.
.subckt vmcore_gilbert bp bn op on bus sa sb vsgn vka vcc vss

* sign drivers
xpa  ba sa vsgn vsgn sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ own well, holds the base against bus kicks
xna  ba sa vss  vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak, so the sign pair makes before it breaks
xpb  bb sb vsgn vsgn sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xnb  bb sb vss  vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* DAC unit: current source and steering pair
*==============================================================================
.subckt vmcore_unit gil dum t tb vgdac vss
xsrc x   vgdac vss vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 40 uA, stays saturated at 0.35 V when fast_hot
xon  gil t  x vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ about 20 mV drop at slow_cold
xoff dum tb x vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vmcore_unit

*==============================================================================
* Four-unit thermometer cell
*==============================================================================
.subckt vmcore_cell4 gil dum t tb vgdac vss
xu0 gil dum t tb vgdac vss vmcore_unit
xu1 gil dum t tb vgdac vss vmcore_unit
xu2 gil dum t tb vgdac vss vmcore_unit
xu3 gil dum t tb vgdac vss vmcore_unit
.ends vmcore_cell4

*==============================================================================
* One path: Gilbert cell, dummy half and 31 units
*==============================================================================
.subckt vmcore_path bp bn op on dump dumn s sb
+ w0 w0b w1 w1b w2 w2b w3 w3b w4 w4b w5 w5b w6 w6b w7 w7b w8 w8b
+ vgdac vsgn vka vcc vss

xgil bp bn op   on   bus  s   sb  vsgn vka vcc vss vmcore_gilbert
xdum bp bn dump dumn dbus vss vcc vsgn vka vcc vss vmcore_gilbert

* thermometer cells
xc0 bus dbus w0 w0b vgdac vss vmcore_cell4
xc1 bus dbus w1 w1b vgdac vss vmcore_cell4
xc2 bus dbus w2 w2b vgdac vss vmcore_cell4
xc3 bus dbus w3 w3b vgdac vss vmcore_cell4
xc4 bus dbus w4 w4b vgdac vss vmcore_cell4
xc5 bus dbus w5 w5b vgdac vss vmcore_cell4
xc6 bus dbus w6 w6b vgdac vss vmcore_cell4

* binary cells
xu70 bus dbus w7 w7b vgdac vss vmcore_unit
xu71 bus dbus w7 w7b vgdac vss vmcore_unit
xu80 bus dbus w8 w8b vgdac vss vmcore_unit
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
