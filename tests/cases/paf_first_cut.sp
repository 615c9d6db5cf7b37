* paf_first_cut.sp  the first filter's devices, a case for the fit's netlist edits
.subckt paf inp inn ip in qp qn vpaf vcc vss
xli inp ip vss inductor l=0.245n
xci in inp cap_cmim w=3.21u l=3.21u
xrip ip mip vss rsil w=4u l=9.3u
xrhip mip inn vss rhigh w=27u l=0.5u
xrin in min vss rsil w=4u l=9.3u
xrhin min inn vss rhigh w=27u l=0.5u
xlq inp qp vss inductor l=1.486n
xcq qn inp cap_cmim w=19.86u l=19.86u
xrqp qp mqp vss rsil w=4u l=9.3u
xrhqp mqp inn vss rhigh w=27u l=0.5u
xrqn qn mqn vss rsil w=4u l=9.3u
xrhqn mqn inn vss rhigh w=27u l=0.5u
xrsq qp qn vss rhigh w=2u l=1.1u
xrfp vpaf inp vss rppd w=2u l=3.5u
xcwmip mip vss cparasitic c=0.5f
xcwip ip vss cparasitic c=8f
.ends paf
