* ----------------------------------------------------------------------------
* coil.sp  lumped spiral coil model
* ----------------------------------------------------------------------------
* The PDK has no inductor model, so this is a model and not a device: ideal L
* with a series loss for Q = 10 at 14 GHz, and 10 fF/nH to substrate split over
* both ends. It takes the kit's device name, inductor, so that the schematic
* names the coil as the layout will, and it is given to the simulator by
* include.
.subckt inductor a b vss l=1n
.param rseries = {2 * 3.14159265 * 14e9 * l / 10}
.param cend    = {5e-6 * l}
lcoil  a    mid  {l}
rloss  mid  b    {rseries}
ca     a    vss  {cend}
cb     b    vss  {cend}
.ends inductor
