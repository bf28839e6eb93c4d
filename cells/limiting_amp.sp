* ===========================================================================
* limiting_amp.sp          Two-stage HBT CML limiting amplifier
* ===========================================================================
*
* The kit's model computes every MOS junction area and perimeter from w and
* ng, so no as, ad, ps or pd is given.
*
* Each stage steers 3 mA into 100 ohm rsil loads, which gives the D-level
* outputs their 0.3 V single-ended swing and vcc - 0.15 V common mode at
* typical. Both stages run undegenerated. ib scales with 1 / rsil, so the
* swing and common mode hold over the corners.

.subckt limiting_amp inp inn outp outn vcc vss ib

* first stage
* Nx=4: 0.375 mA per unit, HBT emitter resistance 7 ohm against 17 ohm 1/gm
Xq1   nmn  inp  ne1  vss  npn13G2 Nx=4
Xq2   nmp  inn  ne1  vss  npn13G2 Nx=4
* 3 mA from ib: 10u x 3 mA / 50 uA
Xmt1  ne1  ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=60
* 100 ohm: 0.3 V at 3 mA, w=2u for 1.5 mA/um
Xrl1p vcc  nmp  vss  rsil w=2u l=27.5u
Xrl1n vcc  nmn  vss  rsil w=2u l=27.5u

* second stage
* Nx=4: as the first stage, and the gain of both makes the 20 dB
Xq3   outn nmp  ne2  vss  npn13G2 Nx=4
Xq4   outp nmn  ne2  vss  npn13G2 Nx=4
Xmt2  ne2  ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=60
Xrl2p vcc  outp vss  rsil w=2u l=27.5u
Xrl2n vcc  outn vss  rsil w=2u l=27.5u

* wires to the two flip-flop data inputs
* about 100 um of Metal3 each side at 0.1 fF/um
Cwoutp  outp vss  10f
Cwoutn  outn vss  10f

.ends limiting_amp
