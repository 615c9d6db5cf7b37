* ----------------------------------------------------------------------------
* vmcore_wires.spice  small extracted vmcore with known wire loads
* ----------------------------------------------------------------------------
.subckt vmcore ip in qp qn outp outn si sib sq sqb wi0 wi0b wi1 wi1b wi2 wi2b wi3 wi3b
+ wi4 wi4b wi5 wi5b wi6 wi6b wi7 wi7b wi8 wi8b wq0 wq0b wq1 wq1b wq2 wq2b wq3 wq3b
+ wq4 wq4b wq5 wq5b wq6 wq6b wq7 wq7b wq8 wq8b vgdac vsgn vka vcc vss
X0 xpi_src0 wi0 xpi_bus vss sg13_lv_nmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=0.13u
Rfloat0 net_n3_5_237_6 0 1e15

* buses: I 52 fF against Q 51.5 fF, dummy I 62 fF against dummy Q 63 fF
Cw0 xpi_bus vss 50f
Cw1 xpi_bus xpi_dbus 2f
Cw2 xpq_bus 0 51e-15
xcw3 xpq_bus vss cparasitic c=0.5f
Cw4 xpi_dbus vss 60f
Cw5 xpq_dbus vss 6.0e-14
Cw6 xpq_dbus vss
+ 3f

* steering lines: 10 fF each but wq3b at 10.4 fF
Cw10 wi0 vss 10f
Cw11 wi0b vss 10f
Cw12 wi1 vss 10f
Cw13 wi1b vss 10f
Cw14 wi2 vss 10f
Cw15 wi2b vss 10f
Cw16 wi3 vss 10f
Cw17 wi3b vss 10f
Cw18 wi4 vss 10f
Cw19 wi4b vss 10f
Cw20 wi5 vss 9f
Cw21 wi5b vss 9f
Cw22 wi5 wi5b 1f
Cw23 wi6 vss 10f
Cw24 wi6b vss 10f
Cw25 wi7 vss 10f
Cw26 wi7b vss 10f
Cw27 wi8 vss 10f
Cw28 wi8b vss 10f
Cw30 wq0 vss 10f
Cw31 wq0b vss 10f
Cw32 wq1 vss 10f
Cw33 wq1b vss 10f
Cw34 wq2 vss 10f
Cw35 wq2b vss 10f
Cw36 wq3 vss 10f
Cw37 wq3b vss 10.4f
Cw38 wq4 vss 10f
Cw39 wq4b vss 10f
Cw40 wq5 vss 10f
Cw41 wq5b vss 10f
Cw42 wq6 vss 10f
Cw43 wq6b vss 10f
Cw44 wq7 vss 10f
Cw45 wq7b vss 10f
Cw46 wq8 vss 10f
Cw47 wq8b vss 10f

* signs: sq 7.1 fF against sqb 7 fF
Cw50 si vss 7f
Cw51 sib vss 7f
Cw52 sq vss 7.1f
Cw53 sqb vss 7f
.ends vmcore

* another cell on the same net names, which must not count
.subckt other xpi_bus vss
Cw0 xpi_bus vss 100f
.ends other
