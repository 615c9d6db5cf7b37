* ----------------------------------------------------------------------------
* bias.sp  reference mirrors and bias levels from iref
* ----------------------------------------------------------------------------
.subckt bias iref vbn vpaf vlim vgdac vsgn vka vcc vss

*==============================================================================
* Reference and beta helper
*==============================================================================
* The collector resistor keeps the reference under 1.5 V of Vce, because the
* helper's Vgs and Vbe stack above its emitter resistor.
xrc  iref nrc vss rppd w=1u l=19u     $ 5 kohm, 0.5 V at 100 uA
xqr  nrc vbn ner vss npn13G2 Nx=1
xre  ner vss vss rsil w=1u l=290u     $ 2 kohm
xmh  vcc iref vbn vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrh  vbn vss vss rppd w=1u l=96u      $ 25 kohm, 40 uA helper bias

*==============================================================================
* PMOS mirror master
*==============================================================================
xq1  n1 vbn ne1 vss npn13G2 Nx=1
xre1 ne1 vss vss rsil w=1u l=290u     $ 100 uA
xr1  pg n1 vss rppd w=1u l=19u        $ 0.5 V drop holds Vce under 1.5 V
xpm0 pg pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 20 uA a unit
xpm1 pg pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpm2 pg pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpm3 pg pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpm4 pg pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

*==============================================================================
* DAC gate bias
*==============================================================================
* vgdac is the gate of every DAC unit source. Two unit replicas at 80 uA set
* 40 uA a unit.
xpd0 vgdac pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpd1 vgdac pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpd2 vgdac pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpd3 vgdac pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnd0 vgdac vgdac vss vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ DAC unit replica
xnd1 vgdac vgdac vss vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

*==============================================================================
* Keep-alive gate bias
*==============================================================================
* vka is the gate of the keep-alive sinks, 20 uA each.
xpk0 vka pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xnk0 vka vka vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ keep-alive sink replica

*==============================================================================
* Sign level
*==============================================================================
* vsgn is the high level of the sign-pair bases. It is 1.6 Vbe, so the DAC
* buses sit one sign-pair Vbe lower, near 0.5 V at every corner. A Vbe
* multiplier shunt is used because a plain Vbe plus IR ladder drooped after
* every sign change and took tens of ns to recover.
xps0 vsgn pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xps1 vsgn pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xps2 vsgn pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xps3 vsgn pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xps4 vsgn pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xps5 vsgn pg vcc vcc sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqs  vsgn nsb vss vss npn13G2 Nx=1
xrsa vsgn nsb vss rppd w=1u l=74u     $ 19 kohm
xrsb nsb  vss vss rppd w=1u l=104u    $ 27 kohm, sets the bus near 0.5 V

*==============================================================================
* vlim and vpaf
*==============================================================================
* vpaf is a flipped voltage follower, so the quad base current moves it by
* less than 1 mV. The ladder is rsil to track the drop of the summing loads.
xrl1 vcc vlim vss rsil w=1u l=430u    $ 3 kohm, 0.3 V
xrl2 vlim nr vss rsil w=1u l=215u     $ 1.5 kohm, 0.15 V more
xm3  ng ng nr nr sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xq2  ng vbn ne2 vss npn13G2 Nx=1
xre2 ne2 vss vss rsil w=1u l=290u

xm1  nx ng vpaf vpaf sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u  $ matches xm3, own well
xm2  vpaf nx vcc vcc sg13_hv_pmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ pass device, 120 uA
xr3  nx n3 vss rppd w=1u l=13u        $ 3.5 kohm holds Vce under 1.5 V
xq3  n3 vbn ne3 vss npn13G2 Nx=1
xre3 ne3 vss vss rsil w=1u l=290u
xcp  vpaf vss cap_cmim w=26u l=26u    $ 1 pF feed decoupling
xcc  nx vcc cap_cmim w=36u l=36u      $ 1.9 pF makes nx the dominant pole, the loop rang without it

*==============================================================================
* Wire load estimates
*==============================================================================
xcwir iref vss cparasitic c=20f
xcwrc nrc  vss cparasitic c=2f
xcwre ner  vss cparasitic c=2f
xcwn1 n1   vss cparasitic c=2f
xcwe1 ne1  vss cparasitic c=2f
xcwnr nr   vss cparasitic c=2f
xcwe2 ne2  vss cparasitic c=2f
xcwn3 n3   vss cparasitic c=2f
xcwe3 ne3  vss cparasitic c=2f
xcwbn vbn  vss cparasitic c=30f
xcwpg pg   vss cparasitic c=10f
xcwng ng   vss cparasitic c=5f
xcwnx nx   vss cparasitic c=5f
xcwpa vpaf vss cparasitic c=20f
xcwlm vlim vss cparasitic c=20f
xcwgd vgdac vss cparasitic c=10f
xcwka vka  vss cparasitic c=5f
xcwsg vsgn vss cparasitic c=10f
xcwsb nsb  vss cparasitic c=2f
.ends bias
