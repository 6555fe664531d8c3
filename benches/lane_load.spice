* LANE LOAD
* Four sampler clock inputs in parallel, each an npn13G2 pair with its own 420 ohm loads and 0.43 mA tail, drawn as one Nx=4 pair with the loads and tail at a quarter of their value to cut simulation time.
* The route is 400 um a side.
.subckt lane_load inp inn vdda vss
XQa la inp tail vss npn13G2 Nx=4
XQb lb inn tail vss npn13G2 Nx=4
XRa vdda la vss rppd w=4u l=1.6u
XRb vdda lb vss rppd w=4u l=1.6u
XRt tail vss vss rppd w=4u l=13u
XWp inp vss cparasitic c=40f
XWn inn vss cparasitic c=40f
.ends lane_load
