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
* duobinary target needs little above 5 GHz. The -3 dB point moves from
* 1.46 GHz (slow) to 2.48 GHz (fast). rppd and cap_cmim give 0.85 to 1.19 of
* that and the rsil load the rest. The ladder is kept near 300 ohm a section,
* because at 1.9 kohm the threshold-stage inputs on its output moved the band
* further and the lane's operating point no longer converged at the fast and
* cold corners. Its DC path carries only the threshold-stage base currents,
* about 20 uA a side.

.subckt input_buffer inp inn outp outn vcc vss ib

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
* 54 fF across the pair, 108 fF a side: dominant pole with the second section
Xc1   mp   mn          cap_cmim w=6u l=6u

* low-pass ladder, second section
* 321 ohm with heads
Xr2p  mp   outp vss    rppd w=1u l=1.0u
Xr2n  mn   outn vss    rppd w=1u l=1.0u
* 34 fF across the pair, 68 fF a side, three times the threshold-stage
* inputs and wires, so the HBT capacitances move the band little
Xc2   outp outn        cap_cmim w=4.75u l=4.75u

* wires
* loads to the ladder, about 20 um of Metal3 a side
Cwlp    lop  vss  2f
Cwln    lon  vss  2f
* ladder to the two threshold stages, about 100 um of Metal3 a side at 0.1 fF/um
Cwoutp  outp vss  10f
Cwoutn  outn vss  10f

.ends input_buffer
