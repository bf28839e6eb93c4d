* ===========================================================================
* bias.sp                  Reference mirror and pad common mode
* ===========================================================================
*
* The kit's model computes every MOS junction area and perimeter from w and
* ng, so no as, ad, ps or pd is given.
*
* The reference current flows into iref from outside (the bench sources
* 50 uA from vcc), through a 2 kohm rppd and down the diode-connected
* reference device to vss. That device's gate and drain are the ib line, so
* every tail sized 10u x I / 50 uA at l=1u carries I at every corner, within
* the drain-voltage error of a plain mirror (-4 % at 0.5 V, +6 % at 2 V).
*
* vcm is the pad common mode, vcc - 1.3 V. The link is AC coupled on the
* board, so the termination passes no DC current into vcm and the follower
* only supplies the input buffer's base currents. The cap_cmim on vcm holds
* it low in impedance for the common-mode part of the signal.
*
* The follower's base sits below vcc by a drop across rsil and rppd in
* parallel. The current is fixed, so the rsil share (3100 ppm/K) offsets
* the follower's VBE slope and the rppd share (170 ppm/K) holds the rest.
* The split gives the smallest worst vcm error over the four corners. The
* two resistors stay in parallel because an r3_cmc pair in series under a
* bypassed node left the operating point singular.

.subckt bias iref ib vcm vcc vss

* reference mirror
* w=10u l=1u: the reference device of every tail, diode connected
Xmref  ib   ib   vss vss  sg13_hv_nmos w=10u l=1u ng=1 m=1
* 2 kohm keeps the iref pin apart from the line, 0.1 V at 50 uA
Xrib   iref ib   vss      rppd w=1u l=7.5u
* 2 pF against 1/gm of the reference, 2.5 kohm: holds ib below 30 MHz
* against the tails' drain kick-back
Xcib   ib   vss           cap_cmim w=36u l=37u

* follower base drop
* 500 uA from ib drops 0.42 V at typical, 24 % of it through rsil
Xmvb   nvb  ib   vss vss  sg13_hv_nmos w=10u l=1u ng=1 m=10
Xrvs   vcc  nvb  vss      rsil w=0.5u l=235u
Xrvp   vcc  nvb  vss      rppd w=1u l=3.7u
* 0.5 pF to vcc holds the base on vcc above 400 MHz, bottom plate on vcc
Xcvb   nvb  vcc           cap_cmim w=18u l=18u

* common-mode follower
* Nx=2 at 1 mA: 0.5 mA per unit as the drop was set for, 48 ohm out
Xqf    ncf  nvb  vcm vss  npn13G2 Nx=2
Xmvf   vcm  ib   vss vss  sg13_hv_nmos w=10u l=1u ng=1 m=20
* 200 ohm drops 0.2 V so the follower VCE stays near 1.15 V at -40 C
Xrcf   vcc  ncf  vss      rsil w=1u l=27.6u
Xccf   ncf  vss           cap_cmim w=18u l=18u
* 5 pF: 6.4 ohm at 5 GHz at the centre tap
Xcvcm  vcm  vss           cap_cmim w=58u l=58u

* bias lines across the slice
* ib reaches every block, about 1.5 mm of Metal2 at 0.1 fF/um
Cwib   ib   vss  150f
* vcm runs about 300 um to the termination
Cwvcm  vcm  vss  30f

.ends bias
