* ===========================================================================
* clock_buffer.sp         5 GHz clock input buffer to C-level
* ===========================================================================
*
* The bench couples the 50 ohm source through a capacitor, so each input is
* terminated to the buffer's own common mode, 0.3 V below vcc. MOS junction
* areas are left to the kit's model, which computes as/ad/ps/pd from w and ng.

.subckt clock_buffer inp inn outp outn vcc vss ib

* input termination
* rsil w=2u l=13.9u: 50 ohm per side (7 ohm/sq)
Xrtp inp cm vss rsil w=2u l=13.9u
Xrtn inn cm vss rsil w=2u l=13.9u

* input common mode
* The inputs sit 0.3 V below vcc so that the pair sees at most VBE + 0.1 V
* collector-emitter and 0.2 V forward collector-base with a 400 mVppd clock.
* rppd w=1u l=11.4u: 3 kohm, 0.3 V at 100 uA (260 ohm/sq)
Xrct vcc cm vss rppd w=1u l=11.4u
* rppd w=1u l=114u: 30 kohm, ratio 10 to the upper leg
Xrcb cm vss vss rppd w=1u l=114u
* cap_cmim 26u x 26u: 1 pF, holds cm to vcc above 5 MHz
Xccm vcc cm cap_cmim w=26u l=26u

* input pair
* Nx=4: the tail is 8.4 mA at fast, and each edge adds 4 mA that charges
* the tail's drain as the emitters rise 0.12 V, so a device peaks at
* 12.6 mA, 3.2 mA per unit. 1.25 mA per unit at typical, fT 300 GHz.
Xq1 dn inp et vss npn13G2 Nx=4
Xq2 dp inn et vss npn13G2 Nx=4
* w=10u l=1u m=100: 5 mA on ib; VDS 2 V at the cold corner
Xmt et ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=100

* loads
* rsil w=2u l=16.7u: 60 ohm, 300 mV at 5 mA (7 ohm/sq)
Xrp vcc dp vss rsil w=2u l=16.7u
Xrn vcc dn vss rsil w=2u l=16.7u

* output followers
* The collectors share an rsil drop of 0.2 V because from vcc the followers
* reached 1.37 V collector-emitter at the slow corner.
* rsil w=6u l=33u: 40 ohm, 0.2 V at the constant 5 mA of both followers
Xrfc vcc fc vss rsil w=6u l=33u
* cap_cmim 36u x 36u: 2 pF, 16 ohm at 5 GHz against the 40 ohm drop
Xcfc fc vss cap_cmim w=36u l=36u
* Nx=4: each follower sources its 4.2 mA tail and the charge of the clock
* line on a rising edge, 9.2 mA at fast, 2.3 mA per unit. Nx=1 peaked at
* 7.3 mA.
Xqfp fc dp ep vss npn13G2 Nx=4
Xqfn fc dn en vss npn13G2 Nx=4
* rsil w=6u l=8.6u: 10 ohm, 25 mV at 2.5 mA, 0.4 mA/um
* The ballast keeps the latches' clock edge near that of Nx=1 followers.
* Without it the C-levels rose 0.1 V and the first edge from a balanced
* clock drove the latches' Nx=1 devices to 3.7 mA at fast. At 20 ohm the
* crossing slope fell 6 % below the Nx=1 buffer's at typical.
Xrep ep outp vss rsil w=6u l=8.6u
Xren en outn vss rsil w=6u l=8.6u
* w=10u l=1u m=50: 2.5 mA each, slews 12 clock inputs and the spine by
* 300 mV in 35 ps
Xmfp outp ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=50
Xmfn outn ib vss vss sg13_hv_nmos w=10u l=1u ng=1 m=50

* input wiring from the pads, about 200 um of metal
Cwinp inp vss 20f
Cwinn inn vss 20f
* clock spine to 12 latch clock inputs, about 500 um of metal
Cwoutp outp vss 50f
Cwoutn outn vss 50f

.ends clock_buffer
