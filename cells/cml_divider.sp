* ===========================================================================
* cml_divider.sp          HBT CML divide-by-two with reset
* ===========================================================================
*
* The master latch is transparent while cp > cn. Its load nodes are qbp/qbn
* and drive qp/qn through emitter followers.
* MOS junction areas are left to the kit's model, which computes as/ad/ps/pd
* from w and ng.

.subckt cml_divider cp cn qp qn qbp qbn rst vcc vss ib

* ---------------------------------------------------------------------------
* Master latch, transparent while cp > cn
* ---------------------------------------------------------------------------

* loads
* rsil w=1u l=86.1u: 600 ohm, 300 mV at 0.5 mA (7 ohm/sq)
Xrmp vcc qbp vss rsil w=1u l=86.1u
Xrmn vcc qbn vss rsil w=1u l=86.1u

* sampling pair, fed back inverted from the slave
* Nx=1 at 0.5 mA: fT 245 GHz at typical, ample for a 5 GHz clock
Xqmd1 qbn sn med vss npn13G2 Nx=1
Xqmd2 qbp sp med vss npn13G2 Nx=1

* regenerative pair
* Nx=1: same current and density as the sampling pair
Xqml1 qbn qbp mel vss npn13G2 Nx=1
Xqml2 qbp qbn mel vss npn13G2 Nx=1

* clock pair
* Nx=1: carries the whole 0.5 mA tail
Xqmc1 med cp mec vss npn13G2 Nx=1
Xqmc2 mel cn mec vss npn13G2 Nx=1

* tail
* w=10u l=1u m=10: 0.5 mA on ib; VDS 1.1 V at the cold corner
Xmmt mec ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=10

* idle-pair bleed, keeps the off clock transistor well below 1.4 V VCE
* w=10u l=1u m=1: 50 uA on ib each
Xmmbd med ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
Xmmbl mel ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* Slave latch, transparent while cp < cn
* ---------------------------------------------------------------------------

* loads
* rsil w=1u l=86.1u: 600 ohm, 300 mV at 0.5 mA (7 ohm/sq)
Xrsp vcc sp vss rsil w=1u l=86.1u
Xrsn vcc sn vss rsil w=1u l=86.1u

* sampling pair
* Nx=1 at 0.5 mA: fT 245 GHz at typical
Xqsd1 sn qbp sed vss npn13G2 Nx=1
Xqsd2 sp qbn sed vss npn13G2 Nx=1

* regenerative pair
* Nx=1: same current and density as the sampling pair
Xqsl1 sn sp sel vss npn13G2 Nx=1
Xqsl2 sp sn sel vss npn13G2 Nx=1

* clock pair, driven in antiphase
* Nx=1: carries the whole 0.5 mA tail
Xqsc1 sed cn sec vss npn13G2 Nx=1
Xqsc2 sel cp sec vss npn13G2 Nx=1

* tail
* w=10u l=1u m=10: 0.5 mA on ib
Xmst sec ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=10

* idle-pair bleed
* w=10u l=1u m=1: 50 uA on ib each
Xmsbd sed ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1
Xmsbl sel ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------

* While rst is high a sink on sn outweighs the slave's own tail and holds
* sp high, so the master reads a low at every rising clock edge and qp stays
* low. The clock must run during reset. sn then falls about 0.8 V below vcc
* (1.2 V at the slow corner), far below the D-level low, so sp/sn must not
* feed a follower.
* w=10u l=1u m=16: 0.8 mA on ib, 1.6 times the slave tail
Xmrs sn ib rsrc vss sg13_hv_nmos w=10u l=1u ng=1 m=16
* lv switch at the foot: gate on the 1.2 V rst and drain below 0.5 V
* w=40u l=0.13u ng=8: about 20 mV across it at 0.8 mA (cold, vdd 1.14 V)
Xmrsw rsrc rst vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* ---------------------------------------------------------------------------
* Output followers
* ---------------------------------------------------------------------------

* The collectors share an rsil drop of 0.2 V because from vcc the followers
* reached 1.45 V collector-emitter at the slow corner, where the master's
* low level sits 0.5 V below vcc.
* rsil w=4u l=39u: 70 ohm, 0.21 V at the constant 3 mA of both followers
Xrfc vcc fc vss rsil w=4u l=39u
* cap_cmim 26u x 26u: 1 pF, 53 ohm at 3 GHz against the 70 ohm drop
Xcfc fc vss cap_cmim w=26u l=26u
* Nx=2: each follower sources its tail and the charge of the clock spine,
* 5.3 mA at fast on a rising edge in the second divider, 2.7 mA per unit
Xqfp fc qbp qp vss npn13G2 Nx=2
Xqfn fc qbn qn vss npn13G2 Nx=2
* w=10u l=1u m=30: 1.5 mA each, slews 21 clock inputs and the spine by
* 300 mV in 80 ps
Xmfp qp ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=30
Xmfn qn ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=30

* clock spine to up to 21 latch clock inputs, about 500 um of metal
Cwqp qp vss 50f
Cwqn qn vss 50f
* master output to the clock converter, about 50 um of metal
Cwqbp qbp vss 5f
Cwqbn qbn vss 5f

.ends cml_divider
