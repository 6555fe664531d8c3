* MOS junction areas and perimeters are left at 0, so the kit models compute them.

.subckt refrx ref refclk vddd vss

* INPUT STAGE
* L = 0.13 um at Wp/Wn = 2 puts the trip point near vddd/2, so duty cycle is kept
Xn1 mid ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xp1 mid ref vddd vddd sg13_lv_pmos w=2u l=0.13u ng=2

* OUTPUT DRIVER
* fanout 4, for about 30 fF of pulse generator, logic and route
Xn2 refclk mid vss vss sg13_lv_nmos w=4u l=0.13u ng=4
Xp2 refclk mid vddd vddd sg13_lv_pmos w=8u l=0.13u ng=8

.ends refrx
