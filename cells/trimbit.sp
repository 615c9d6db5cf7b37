* ----------------------------------------------------------------------------
* trimbit.sp  complement line of one trim bit at vdig
* ----------------------------------------------------------------------------
* The trim bank's switches are thin-oxide, so both lines of a bit stay at vdig
* levels and need no level shifter.
.subckt trimbit t tb vdig vss
xp  tb  t  vdig vdig sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn  tb  t  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends trimbit
