* ===========================================================================
* cml_latch.sp            Two-level HBT CML latch
* ===========================================================================
*
* The parameter m sets the tail in units of 0.5 mA (default m=3, 1.5 mA) and
* puts m load resistors of 600 ohm in parallel, so the swing stays 300 mV per
* side at every m. The HBTs stay Nx=1, which holds m=1 to 4 near peak fT.
* MOS junction areas are left to the kit's model, which computes as/ad/ps/pd
* from w and ng.

.subckt cml_latch dp dn cp cn qp qn vcc vss ib m=3

* loads
* rsil w=1u l=86.1u: 600 ohm a unit, 300 mV at 0.5 mA a unit (7 ohm/sq)
Xrp vcc qp vss rsil w=1u l=86.1u m={m}
Xrn vcc qn vss rsil w=1u l=86.1u m={m}

* sampling pair
* Nx=1: 0.5 to 1.5 mA, fT 245 to 330 GHz at typical (peak 345 GHz at 2.5 mA)
Xqd1 qn dp ed vss npn13G2 Nx=1
Xqd2 qp dn ed vss npn13G2 Nx=1

* regenerative pair
* Nx=1: same current and density as the sampling pair
Xql1 qn qp el vss npn13G2 Nx=1
Xql2 qp qn el vss npn13G2 Nx=1

* clock pair
* Nx=1: carries the whole tail, collector held near its base by the upper VBE
Xqc1 ed cp ec vss npn13G2 Nx=1
Xqc2 el cn ec vss npn13G2 Nx=1

* tail
* w=10u l=1u per 50 uA on ib, 10 a unit; VDS 1.1 V at the cold corner
Xmt ec ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m={10*m}

* idle-pair bleed
* The pair whose clock transistor is off would float up to about 0.6 V
* below its base and leave that clock transistor 1.38 V collector-emitter at
* cold with the clock parked. 50 uA keeps the idle pair 50 mV below its
* active VBE, at 0.05 V of extra common-mode drop per 0.5 mA unit.
* w=10u l=1u m=1: 50 uA on ib each
Xmbd ed ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
Xmbl el ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1

* output wiring to the next block, about 40 um of metal
Cwqp qp vss 4f
Cwqn qn vss 4f

.ends cml_latch
