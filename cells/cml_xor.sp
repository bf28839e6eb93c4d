* ===========================================================================
* cml_xor.sp              Two-level HBT CML exclusive-or
* ===========================================================================
*
* Input a switches the upper quad directly at D-level. Input b is moved down
* one VBE by followers inside to switch the lower pair. MOS junction areas are
* left to the kit's model, which computes as/ad/ps/pd from w and ng.

.subckt cml_xor ap an bp bn yp yn vcc vss ib

* loads
* rsil w=1u l=86.1u m=3: 200 ohm, 300 mV at 1.5 mA (7 ohm/sq)
Xrp vcc yp vss rsil w=1u l=86.1u m=3
Xrn vcc yn vss rsil w=1u l=86.1u m=3

* upper quad
* Nx=1: 1.5 mA at most, fT 330 GHz at typical (peak 345 GHz at 2.5 mA)
Xqa1 yp ap eh vss npn13G2 Nx=1
Xqa2 yn an eh vss npn13G2 Nx=1
Xqa3 yn ap el vss npn13G2 Nx=1
Xqa4 yp an el vss npn13G2 Nx=1

* lower pair
* Nx=1: carries the whole tail, collector one VBE below a
Xqb1 eh bsp et vss npn13G2 Nx=1
Xqb2 el bsn et vss npn13G2 Nx=1

* tail
* w=10u l=1u m=30: 1.5 mA on ib; VDS 1.1 V at the cold corner
Xmt et ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=30

* idle-quad bleed
* The half of the quad whose lower transistor is off would float up and
* leave that transistor near 1.4 V collector-emitter at cold. 50 uA holds it.
* w=10u l=1u m=1: 50 uA on ib each
Xmbh eh ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
Xmbl el ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1

* b followers
* Nx=1 at 0.25 mA: fT 180 GHz; collector on vcc gives VCE 1.3 V at most (cold)
Xqf1 vcc bp bsp vss npn13G2 Nx=1
Xqf2 vcc bn bsn vss npn13G2 Nx=1
* w=10u l=1u m=5: 0.25 mA each, 40 ps to slew the lower pair by 300 mV
Xmf1 bsp ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=5
Xmf2 bsn ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=5

* output wiring to the 1:2 stage, about 60 um of metal
Cwyp yp vss 6f
Cwyn yn vss 6f

.ends cml_xor
