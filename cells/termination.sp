* ===========================================================================
* termination.sp           100 ohm differential input termination
* ===========================================================================
*
* rsil spreads from about 0.68 to 1.49 of nominal over the corners with
* temperature (sheet 6.02 to 7.98 ohm/sq, TC1 3100 ppm/K), so the 100 ohm
* load reads 68 ohm at the fast corner and 149 ohm at the slow corner.
* The link is AC coupled on the board, so no DC current flows into vcm
* from the pads.

.subckt termination inp inn vcm

* 50 ohm legs
* The block has no vss port, so the bodies sit on vcm, which is AC ground.
* w=4u: 2.7 mA peak signal at 0.7 mA/um, heads 2.2 ohm of the 50
Xrtp  inp vcm vcm  rsil w=4u l=27.4u
Xrtn  inn vcm vcm  rsil w=4u l=27.4u

.ends termination
