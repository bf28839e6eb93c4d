* ===========================================================================
* input_buffer.sp          Cascoded degenerated HBT input buffer and low-pass
* ===========================================================================
*
* The kit's model computes every MOS junction area and perimeter from w and
* ng, so no as, ad, ps or pd is given.
*
* Inputs sit at vcm (vcc - 1.3 V) from the termination. Each side carries
* 3 mA into a 100 ohm load, which puts the output common mode at vcc - 0.3 V
* and the full differential swing at 0.6 V. Load and emitter resistors are
* both rsil, so the gain tracks the sheet and the temperature coefficient.
* The emitter resistors carry a small cap_cmim bypass that lifts the
* response near the output pole.
*
* A two-section rppd and cap_cmim ladder behind the loads cuts the band to
* 1.95 GHz at -3 dB (poles near 2 and 13 GHz), because the aggressor's
* far-end crosstalk rises above the through path past 13 GHz and the
* duobinary target needs little above 5 GHz. At a fixed ladder the -3 dB
* point moves from 0.75 (slow) to 1.27 (fast) of that with rppd, cap_cmim and
* the rsil load. Each section therefore carries a binary bank of cap_cmim
* units switched by f4..f0, and filter_replica sets the code after reset, so
* the band holds within about 1.5 % of its typical value. A higher code adds
* capacitance and lowers the band. The ladder is kept near 300 ohm a
* section, because at 1.9 kohm the threshold-stage inputs on its output
* moved the band further and the lane's operating point no longer converged
* at the fast and cold corners. Its DC path carries only the threshold-stage
* base currents, about 20 uA a side.

.subckt input_buffer inp inn outp outn f4 f3 f2 f1 f0 vcc vss ib

* input pair
* Nx=4: 0.75 mA per unit at 270 GHz fT, HBT emitter resistance 7 ohm
Xq1   ncn  inp  nep  vss  npn13G2 Nx=4
Xq2   ncp  inn  nen  vss  npn13G2 Nx=4

* emitter degeneration
* 31.5 ohm: gain 100 / (31.5 + 8.6 + 10) is 2 at 1 GHz, 10 ohm being the
* HBT's emitter resistance and base resistance over beta as simulated
Xrep  nep  ntail vss  rsil w=2u l=7.8u
Xren  nen  ntail vss  rsil w=2u l=7.8u
* 157 fF: zero at 32 GHz against 31.5 ohm. The threshold-stage followers
* bootstrap their own input capacitance, so the output pole sits near
* 30 GHz at slow and a larger bypass only peaks the response (300 fF gave
* 4 dB at 30 GHz). The bypass still holds 14 GHz at slow on 2 x 40 fF a
* side. Both ends scale with rsil over the corners.
Xcep  nep  ntail      cap_cmim w=10.2u l=10.2u
Xcen  nen  ntail      cap_cmim w=10.2u l=10.2u

* tail
* 6 mA from ib: 10u x 6 mA / 50 uA, l=1u as the mirror
Xmt   ntail ib vss vss  sg13_hv_nmos w=10u l=1u ng=1 m=120

* cascode
* Nx=2: 1.5 mA per unit at peak fT, least collector capacitance on the output
Xq3   lon  ncas ncn vss  npn13G2 Nx=2
Xq4   lop  ncas ncp vss  npn13G2 Nx=2

* loads
* 100 ohm: 0.3 V common-mode drop at 3 mA, w=2u for 1.5 mA/um
Xrlp  vcc  lop  vss  rsil w=2u l=27.5u
Xrln  vcc  lon  vss  rsil w=2u l=27.5u

* cascode base bias
* 250 uA and the base currents through 1.14 kohm rsil put the bases
* 0.32 V below vcc. ib scales with 1 / rsil, so the drop holds over the
* corners as the load drop does. The cascode of a side that is off sees
* all of it as VCB.
Xmcb  ncas ib vss vss  sg13_hv_nmos w=10u l=1u ng=1 m=5
Xrcb  vcc  ncas vss    rsil w=0.5u l=81.5u
* 1 pF to vcc, bottom plate on vcc: 140 MHz corner with 1.14 kohm
Xccb  ncas vcc         cap_cmim w=26u l=26u

* low-pass ladder, first section
* 217 ohm with heads, behind the 100 ohm load
Xr1p  lop  mp   vss    rppd w=1u l=0.6u
Xr1n  lon  mn   vss    rppd w=1u l=0.6u
* fixed part
* 21 fF across the pair, with the bank 0.61 of the former 54 fF at code 0
* and 1.42 times it at code 31
Xc1   mp   mn          cap_cmim w=3.7u l=3.7u

* low-pass ladder, second section
* 321 ohm with heads
Xr2p  mp   outp vss    rppd w=1u l=1.0u
Xr2n  mn   outn vss    rppd w=1u l=1.0u
* fixed part
* 13 fF across the pair, 0.63 of the first section's as are its bank units,
* so both sections scale together and the response keeps its shape
Xc2   outp outn        cap_cmim w=2.92u l=2.92u

* ---------------------------------------------------------------------------
* Ladder trim banks
* ---------------------------------------------------------------------------

* Each side of each section has a cap_cmim unit per code step with an
* sg13_lv_nmos switch from its lower plate to vss. The cap isolates the
* switch from the ladder near vcc - 0.3 V, and an on switch holds its node at
* vss. Switches across the pair left the on nodes floating, at 0.32 V at cold
* on the gates' leakage, which moved the bank's step 9 % against the replica.
*
* First-section unit 3.6 fF a side, 0.79 of it switched: a step of 2.6 % of
* the former 108 fF a side, 2.2 % (typical) to 3.0 % (slow) of the band.
* Switch 0.8u a unit: 76 ohm at the MSB at slow, a zero at 33 GHz. Off, its
* drain and the clamp leave 0.77 fF of the unit on the ladder. With 0.4u the
* ladder lost 0.9 dB of its loss at 14 GHz, where the aggressor lies, against
* 0.4 dB with 0.8u (typical, code 14, against the ladder without a bank).
* Second-section units are 0.64 of the first's, switches alike.
*
* Clamp: two diode-connected 0.15u nmos in series from each switch node to
* vss are its DC path. The cap would lift an off node to 2.7 V while vcc
* ramps, and the clamp holds it near two thresholds. Within the node's
* +-0.15 V of signal it carries under a nanoampere. A resistor high enough
* to stay out of the band (over 200 kohm at the LSB) brings more parasitic
* capacitance than the unit has.

* first section, bit 4
Xk4pa  mp    a4p              cap_cmim w=1.5u l=1.5u m=16
Xs4pa  a4p   f4    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=16
Xd4pa  a4p   a4p   a4pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
Xe4pa  a4pc  a4pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
Xk4na  mn    a4n              cap_cmim w=1.5u l=1.5u m=16
Xs4na  a4n   f4    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=16
Xd4na  a4n   a4n   a4nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
Xe4na  a4nc  a4nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16

* first section, bit 3
Xk3pa  mp    a3p              cap_cmim w=1.5u l=1.5u m=8
Xs3pa  a3p   f3    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
Xd3pa  a3p   a3p   a3pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
Xe3pa  a3pc  a3pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
Xk3na  mn    a3n              cap_cmim w=1.5u l=1.5u m=8
Xs3na  a3n   f3    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=8
Xd3na  a3n   a3n   a3nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
Xe3na  a3nc  a3nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8

* first section, bit 2
Xk2pa  mp    a2p              cap_cmim w=1.5u l=1.5u m=4
Xs2pa  a2p   f2    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=4
Xd2pa  a2p   a2p   a2pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
Xe2pa  a2pc  a2pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
Xk2na  mn    a2n              cap_cmim w=1.5u l=1.5u m=4
Xs2na  a2n   f2    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=4
Xd2na  a2n   a2n   a2nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
Xe2na  a2nc  a2nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4

* first section, bit 1
Xk1pa  mp    a1p              cap_cmim w=1.5u l=1.5u m=2
Xs1pa  a1p   f1    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2
Xd1pa  a1p   a1p   a1pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
Xe1pa  a1pc  a1pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
Xk1na  mn    a1n              cap_cmim w=1.5u l=1.5u m=2
Xs1na  a1n   f1    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2
Xd1na  a1n   a1n   a1nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
Xe1na  a1nc  a1nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2

* first section, bit 0
Xk0pa  mp    a0p              cap_cmim w=1.5u l=1.5u m=1
Xs0pa  a0p   f0    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
Xd0pa  a0p   a0p   a0pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xe0pa  a0pc  a0pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xk0na  mn    a0n              cap_cmim w=1.5u l=1.5u m=1
Xs0na  a0n   f0    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
Xd0na  a0n   a0n   a0nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xe0na  a0nc  a0nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* second section, bit 4
Xk4pb  outp  b4p              cap_cmim w=1.19u l=1.19u m=16
Xs4pb  b4p   f4    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
Xd4pb  b4p   b4p   b4pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
Xe4pb  b4pc  b4pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
Xk4nb  outn  b4n              cap_cmim w=1.19u l=1.19u m=16
Xs4nb  b4n   f4    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
Xd4nb  b4n   b4n   b4nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
Xe4nb  b4nc  b4nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16

* second section, bit 3
Xk3pb  outp  b3p              cap_cmim w=1.19u l=1.19u m=8
Xs3pb  b3p   f3    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
Xd3pb  b3p   b3p   b3pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
Xe3pb  b3pc  b3pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
Xk3nb  outn  b3n              cap_cmim w=1.19u l=1.19u m=8
Xs3nb  b3n   f3    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
Xd3nb  b3n   b3n   b3nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
Xe3nb  b3nc  b3nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8

* second section, bit 2
Xk2pb  outp  b2p              cap_cmim w=1.19u l=1.19u m=4
Xs2pb  b2p   f2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
Xd2pb  b2p   b2p   b2pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
Xe2pb  b2pc  b2pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
Xk2nb  outn  b2n              cap_cmim w=1.19u l=1.19u m=4
Xs2nb  b2n   f2    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
Xd2nb  b2n   b2n   b2nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
Xe2nb  b2nc  b2nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4

* second section, bit 1
Xk1pb  outp  b1p              cap_cmim w=1.19u l=1.19u m=2
Xs1pb  b1p   f1    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
Xd1pb  b1p   b1p   b1pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
Xe1pb  b1pc  b1pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
Xk1nb  outn  b1n              cap_cmim w=1.19u l=1.19u m=2
Xs1nb  b1n   f1    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
Xd1nb  b1n   b1n   b1nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
Xe1nb  b1nc  b1nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2

* second section, bit 0
Xk0pb  outp  b0p              cap_cmim w=1.19u l=1.19u m=1
Xs0pb  b0p   f0    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xd0pb  b0p   b0p   b0pc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xe0pb  b0pc  b0pc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xk0nb  outn  b0n              cap_cmim w=1.19u l=1.19u m=1
Xs0nb  b0n   f0    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xd0nb  b0n   b0n   b0nc  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xe0nb  b0nc  b0nc  vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* wires
* loads to the ladder, about 20 um of Metal3 a side
Cwlp    lop  vss  2f
Cwln    lon  vss  2f
* ladder to the two threshold stages, about 100 um of Metal3 a side at 0.1 fF/um
Cwoutp  outp vss  10f
Cwoutn  outn vss  10f

.ends input_buffer
