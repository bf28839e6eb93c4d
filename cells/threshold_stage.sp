* ===========================================================================
* threshold_stage.sp       Threshold shift with current-split DAC
* ===========================================================================
*
* The kit's model computes every MOS junction area and perimeter from w and
* ng, so no as, ad, ps or pd is given.
*
* Each emitter follower carries a constant 2 x I0 = 4.2 mA at typical. The
* DAC steers
* that current between a sink at the emitter E and a sink at the far end F
* of the 80 ohm R_shift, so F sits R_shift x (I0 +- alpha) below E and the
* follower's bias never moves with the code. The P side takes 127 + |code|
* units into F for positive codes and 127 - |code| for negative ones, and
* the N side the complement, so positive codes raise the threshold by
* 2 x R_shift x I_u = 2.64 mV a code at the input.
*
* The DAC units mirror idac, the bias cell's replica of the input buffer,
* so I_u follows 1 / (R_E + r_e + RE) of the buffer and the pad step holds
* over the corners. The pair tails and the cascode base drop run on ib,
* which scales with 1 / rsil, so the output common mode and the drop hold.
*
* Every DAC sink sits under an hv cascode whose gate is two VGS above vss,
* which holds each sink's drain at the DAC reference device's own VDS
* whether its current goes to E or to F.
*
* Sizing figures are from the project's device tables at the typical corner
* (VCE 1 V, |VDS| 1 V) and from a sweep of the same devices at the slow
* and cold corners.

.subckt threshold_stage inp inn outp outn sign b6 b5 b4 b3 b2 b1 b0
+                       vcc vdd vss ib idac

* ---------------------------------------------------------------------------
* Emitter followers
* ---------------------------------------------------------------------------

* followers
* Nx=2: 2.1 mA per unit at 343 GHz fT, just below the 2.6 mA peak; VBE 1.0 V at cold
Xqfp   cfp  inp  ep   vss  npn13G2 Nx=2
Xqfn   cfn  inn  en   vss  npn13G2 Nx=2

* collector feed
* The follower's collector on vcc would see 1.55 V collector-emitter at cold,
* so 0.3 V is dropped at the constant 4.2 mA.
* 71 ohm: 0.30 V at 4.2 mA, w=6u for 0.7 mA/um
Xrcp   vcc  cfp  vss  rsil w=6u l=60u
Xrcn   vcc  cfn  vss  rsil w=6u l=60u
* 1 pF: 2.2 GHz corner against 71 ohm, holds the collector on vcc
Xccp   vcc  cfp       cap_cmim w=25.8u l=25.8u
Xccn   vcc  cfn       cap_cmim w=25.8u l=25.8u

* shift resistors
* 80 ohm: R_shift x I0 = 168 mV, w=6u for 4.2 mA at full code
Xrsp   ep   fp   vss  rsil w=6u l=67.5u
Xrsn   en   fn   vss  rsil w=6u l=67.5u
* shift bypass
* 3 pF against 53 to 181 fF at F (switch and cascode drains 48 to 176 fF with
* the code, pair base 5 fF more at Nx=2): F/E 0.94 to 0.98 above 1 GHz, which
* sign and magnitude cancel in the differential gain, 0.10 dB between codes.
* 1 pF dipped 10 % near 3 GHz. Code settling 4.75 ns at slow against 6.4.
* Bottom plate on E, so its plate capacitance loads the follower.
Xcsp   fp   ep        cap_cmim w=44.7u l=44.7u
Xcsn   fn   en        cap_cmim w=44.7u l=44.7u

* ---------------------------------------------------------------------------
* Output driver
* ---------------------------------------------------------------------------

* input pair
* Nx=2: a far-level symbol puts both tails in one side, 4.5 mA at fast,
* 2.25 mA a unit against 3.5; base 17 fF at 1.5 mA, 5 fF more than Nx=1
Xqip   cip  fp   dp   vss  npn13G2 Nx=2
Xqin   cin  fn   dn   vss  npn13G2 Nx=2

* degeneration
* 120 ohm: gain 2 x 133 / (120 + 2 x (17 + 14)) = 1.45, 1.34 at slow, 1.29
* times that of 178 ohm; the shift sits ahead, so pad step and range stay
Xrdg   dp   dn   vss  rsil w=2u l=33.2u

* peaking
* 330 ohm of rppd (two 165 ohm halves) and 0.5 pF in series across the
* degeneration lift the gain 1.3 dB at slow and 0.5 dB at fast, under the
* 1.5 dB flatness row. rppd barely moves while the rsil degeneration moves
* 0.68 to 1.49 times, so the lift is largest at slow, where the ladder's band
* is narrowest, and smallest at fast, where more lift passes the aggressor.
* Model sub-eye width at slow and fast: 0.31 and 0.31 UI here, 0.31 and
* 0.26 UI with 250 ohm of rsil, 0.26 and 0.29 UI with 350 ohm of rsil.
* w=2u l=1u: 130 ohm of body and 35 ohm of heads each
Xrpp   dp   pkp  vss  rppd w=2u l=1u
* 0.5 pF: the lift rises from about 0.5 GHz at slow
Xcpk   pkp  pkn       cap_cmim w=18.2u l=18.2u
Xrpn   dn   pkn  vss  rppd w=2u l=1u

* tails
* split tails keep the degeneration out of the DC path: 1.5 mA each, 10u x 1.5 mA / 50 uA
Xmtp   dp   ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=30
Xmtn   dn   ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=30

* cascode
* Nx=2: the pair's current, 2.25 mA a unit at fast against 3.5
Xqcp   outn ncas cip  vss  npn13G2 Nx=2
Xqcn   outp ncas cin  vss  npn13G2 Nx=2

* loads
* 133 ohm: 0.2 V common-mode drop at 1.5 mA, w=3u for 1 mA/um at full switch
Xrlp   vcc  outp vss  rsil w=3u l=56u
Xrln   vcc  outn vss  rsil w=3u l=56u

* cascode base bias
* 250 uA and the cascodes' base currents through 1.8 kohm rsil put the
* bases 0.5 V below vcc at typical, and the drop holds over the corners
* because ib scales with 1 / rsil. The cascode that a full input turns off
* sees the drop plus VBE at a few uA, and the input device below a cascode
* that carries no current sees its collector float up, so the drop splits
* the cold corner's margin between the two (1.35 and 1.36 V).
Xmcb   ncas ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=5
Xrcb   vcc  ncas vss  rsil w=0.5u l=129.6u
* 1 pF to vcc: 80 MHz corner with 2 kohm, keeps the bases on vcc
Xccb   vcc  ncas      cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------------------
* DAC cascode bias
* ---------------------------------------------------------------------------

* The stack copies the DAC reference device (units at 16.5 uA, diode) under
* a cascode device at the unit density, so the sinks' drains sit at the idac
* voltage, as the reference device's drain does.
* 50 uA, three units
Xmbs   nbp  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=3
* 10u/1u hv pmos mirror at 5 uA/um, |VGS| 1.2 V
Xmbp   nbp  nbp  vcc  vcc  sg13_hv_pmos w=10u l=1u ng=1 m=1
Xmbq   ncd  nbp  vcc  vcc  sg13_hv_pmos w=10u l=1u ng=1 m=1
* 10u/0.5u at 5 uA/um: the cascode units' density
Xmbc   ncd  ncd  nbm  vss  sg13_hv_nmos w=10u l=0.5u ng=1 m=1
* three units, diode connected: the DAC reference device's copy
Xmbd   nbm  nbm  vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=3

* ---------------------------------------------------------------------------
* DAC sinks, P side
* ---------------------------------------------------------------------------

* Unit I_u = I0 / 127 = 16.5 uA at typical, w=3.14u l=1u as the bias cell's
* DAC reference device, so no width effect enters the ratio.
* Cascode units 3.14u/0.5u at 5 uA/um, 0.19 V vdsat.
* Switches at l=0.45u see 1.9 V of gate drive with 1.2 V of body bias; each
* is sized for about 100 uA/um.

* fixed 127 units, to F for positive codes
* m=127: I0 = 2.1 mA
Xmfp   sfp  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=127
Xkfp   kfp  ncd  sfp  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=127
* 21u: 2.1 mA at 100 uA/um; six fingers of 3.5u keep each strip's metal
* under 2 mA/um with the fast corner's 3.1 mA
Xwfpf  fp   hsb  kfp  vss  sg13_hv_nmos w=21u l=0.45u ng=6 m=1
Xwfpe  ep   hs   kfp  vss  sg13_hv_nmos w=21u l=0.45u ng=6 m=1

* bit 6, 64 units
Xms6p  s6p  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=64
Xmk6p  k6p  ncd  s6p  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=64
* 10.5u: 1.06 mA at 100 uA/um; three fingers of 3.5u, as the fixed sinks'
Xwf6p  fp   hx6  k6p  vss  sg13_hv_nmos w=10.5u l=0.45u ng=3 m=1
Xwe6p  ep   hxb6 k6p  vss  sg13_hv_nmos w=10.5u l=0.45u ng=3 m=1

* bit 5, 32 units
Xms5p  s5p  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=32
Xmk5p  k5p  ncd  s5p  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=32
* 5u: 0.53 mA
Xwf5p  fp   hx5  k5p  vss  sg13_hv_nmos w=5u l=0.45u ng=1 m=1
Xwe5p  ep   hxb5 k5p  vss  sg13_hv_nmos w=5u l=0.45u ng=1 m=1

* bit 4, 16 units
Xms4p  s4p  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=16
Xmk4p  k4p  ncd  s4p  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=16
* 2.5u: 0.26 mA
Xwf4p  fp   hx4  k4p  vss  sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
Xwe4p  ep   hxb4 k4p  vss  sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1

* bit 3, 8 units
Xms3p  s3p  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=8
Xmk3p  k3p  ncd  s3p  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=8
* 1.3u: 132 uA
Xwf3p  fp   hx3  k3p  vss  sg13_hv_nmos w=1.3u l=0.45u ng=1 m=1
Xwe3p  ep   hxb3 k3p  vss  sg13_hv_nmos w=1.3u l=0.45u ng=1 m=1

* bit 2, 4 units
Xms2p  s2p  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=4
Xmk2p  k2p  ncd  s2p  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=4
* 1u: the smallest switch kept, 66 uA
Xwf2p  fp   hx2  k2p  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xwe2p  ep   hxb2 k2p  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* bit 1, 2 units
Xms1p  s1p  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=2
Xmk1p  k1p  ncd  s1p  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=2
* 1u: 33 uA
Xwf1p  fp   hx1  k1p  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xwe1p  ep   hxb1 k1p  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* bit 0, 1 unit
Xms0p  s0p  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=1
Xmk0p  k0p  ncd  s0p  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=1
* 1u: 16.5 uA
Xwf0p  fp   hx0  k0p  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xwe0p  ep   hxb0 k0p  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* ---------------------------------------------------------------------------
* DAC sinks, N side
* ---------------------------------------------------------------------------

* Same devices as the P side with the switch gates swapped.

* fixed 127 units, to F for negative codes
Xmfn   sfn  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=127
Xkfn   kfn  ncd  sfn  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=127
Xwfnf  fn   hs   kfn  vss  sg13_hv_nmos w=21u l=0.45u ng=6 m=1
Xwfne  en   hsb  kfn  vss  sg13_hv_nmos w=21u l=0.45u ng=6 m=1

* bit 6
Xms6n  s6n  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=64
Xmk6n  k6n  ncd  s6n  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=64
Xwf6n  fn   hxb6 k6n  vss  sg13_hv_nmos w=10.5u l=0.45u ng=3 m=1
Xwe6n  en   hx6  k6n  vss  sg13_hv_nmos w=10.5u l=0.45u ng=3 m=1

* bit 5
Xms5n  s5n  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=32
Xmk5n  k5n  ncd  s5n  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=32
Xwf5n  fn   hxb5 k5n  vss  sg13_hv_nmos w=5u l=0.45u ng=1 m=1
Xwe5n  en   hx5  k5n  vss  sg13_hv_nmos w=5u l=0.45u ng=1 m=1

* bit 4
Xms4n  s4n  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=16
Xmk4n  k4n  ncd  s4n  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=16
Xwf4n  fn   hxb4 k4n  vss  sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
Xwe4n  en   hx4  k4n  vss  sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1

* bit 3
Xms3n  s3n  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=8
Xmk3n  k3n  ncd  s3n  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=8
Xwf3n  fn   hxb3 k3n  vss  sg13_hv_nmos w=1.3u l=0.45u ng=1 m=1
Xwe3n  en   hx3  k3n  vss  sg13_hv_nmos w=1.3u l=0.45u ng=1 m=1

* bit 2
Xms2n  s2n  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=4
Xmk2n  k2n  ncd  s2n  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=4
Xwf2n  fn   hxb2 k2n  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xwe2n  en   hx2  k2n  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* bit 1
Xms1n  s1n  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=2
Xmk1n  k1n  ncd  s1n  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=2
Xwf1n  fn   hxb1 k1n  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xwe1n  en   hx1  k1n  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* bit 0
Xms0n  s0n  idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=1
Xmk0n  k0n  ncd  s0n  vss  sg13_hv_nmos w=3.14u l=0.5u ng=1 m=1
Xwf0n  fn   hxb0 k0n  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1
Xwe0n  en   hx0  k0n  vss  sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* ---------------------------------------------------------------------------
* Code logic on vdd
* ---------------------------------------------------------------------------

* Bit k of the P side goes to F when b_k differs from sign, so the XOR is
* taken at 1.2 V and only its result crosses to vcc. The transmission gates
* pass b_k while sign is low and its complement while sign is high.

* sign buffer
* lv 0.5u/0.13u nmos and 1u/0.13u pmos: static loads only, pmos twice the width
Xnsi   nsb  sign vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpsi   nsb  sign vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnso   ns   nsb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpso   ns   nsb  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* Each rail's pull-down turns on only after its partner rail has risen, so
* the new switch of a pair is on before the old one turns off. With both
* rails low the cascode node collapses and kicks ncd, and through the
* sinks' gate-drain capacitance idac, which moves the other stage on the
* same idac by more than half a step. A delay stage with a weak long nmos
* slows the rising edge of each line ahead of a strong line driver, so the
* delay does not depend on the line's 35 to 100 fF, and a falling line
* takes its pull-down off at once. The delay nmos grows toward bit 0,
* whose rail has the least source current for its junctions and wire.
* With 35 fF on each line and 15 fF on each rail, the higher rail of every
* pair stays above 82 % of vcc through a code change at fast and above 92 %
* at slow and cold. A longer overlap raises the cascode node instead and
* kicks idac the other way.

* sign line drivers
* 0.15u/0.7u delay nmos: the sign's rails, 480 uA into the largest switches, rise fastest
Xnsd   nqs  sign vss  vss  sg13_lv_nmos w=0.15u l=0.7u ng=1 m=1
Xpsd   nqs  sign vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnse   nws  nsb  vss  vss  sg13_lv_nmos w=0.15u l=0.7u ng=1 m=1
Xpse   nws  nsb  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 4u/2u drivers for the 72u pull-down gate and the line
Xnsr   nlb  nws  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xpsr   nlb  nws  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xnsl   nl   nqs  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xpsl   nl   nqs  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* bit 6 xor sign
Xnb6i  nab6 b6   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb6i  nab6 b6   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb6a  nt6  nsb  b6   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb6a  nt6  ns   b6   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb6b  nt6  ns   nab6 vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb6b  nt6  nsb  nab6 vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 0.15u/1u delay nmos, 2u line pmos for the 36u pull-down
Xnb6c  nc6  nt6  vss  vss  sg13_lv_nmos w=0.15u l=1u ng=1 m=1
Xpb6c  nc6  nt6  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb6d  nd6  nt6  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb6d  nd6  nt6  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb6e  ne6  nd6  vss  vss  sg13_lv_nmos w=0.15u l=1u ng=1 m=1
Xpb6e  ne6  nd6  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb6r  nxb6 ne6  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xpb6r  nxb6 ne6  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xnb6o  nx6  nc6  vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xpb6o  nx6  nc6  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* bit 5 xor sign
Xnb5i  nab5 b5   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb5i  nab5 b5   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb5a  nt5  nsb  b5   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb5a  nt5  ns   b5   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb5b  nt5  ns   nab5 vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb5b  nt5  nsb  nab5 vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 0.15u/1.5u delay nmos, 1.5u line pmos for the 18u pull-down
Xnb5c  nc5  nt5  vss  vss  sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
Xpb5c  nc5  nt5  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb5d  nd5  nt5  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb5d  nd5  nt5  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb5e  ne5  nd5  vss  vss  sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1
Xpb5e  ne5  nd5  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb5r  nxb5 ne5  vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Xpb5r  nxb5 ne5  vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
Xnb5o  nx5  nc5  vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Xpb5o  nx5  nc5  vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1

* bit 4 xor sign
Xnb4i  nab4 b4   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb4i  nab4 b4   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb4a  nt4  nsb  b4   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb4a  nt4  ns   b4   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb4b  nt4  ns   nab4 vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb4b  nt4  nsb  nab4 vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 0.15u/2u delay nmos, 1u line pmos
Xnb4c  nc4  nt4  vss  vss  sg13_lv_nmos w=0.15u l=2u ng=1 m=1
Xpb4c  nc4  nt4  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb4d  nd4  nt4  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb4d  nd4  nt4  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb4e  ne4  nd4  vss  vss  sg13_lv_nmos w=0.15u l=2u ng=1 m=1
Xpb4e  ne4  nd4  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb4r  nxb4 ne4  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb4r  nxb4 ne4  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb4o  nx4  nc4  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb4o  nx4  nc4  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 3 xor sign
Xnb3i  nab3 b3   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb3i  nab3 b3   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb3a  nt3  nsb  b3   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb3a  nt3  ns   b3   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb3b  nt3  ns   nab3 vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb3b  nt3  nsb  nab3 vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 0.15u/2.5u delay nmos, 1u line pmos
Xnb3c  nc3  nt3  vss  vss  sg13_lv_nmos w=0.15u l=2.5u ng=1 m=1
Xpb3c  nc3  nt3  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb3d  nd3  nt3  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb3d  nd3  nt3  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb3e  ne3  nd3  vss  vss  sg13_lv_nmos w=0.15u l=2.5u ng=1 m=1
Xpb3e  ne3  nd3  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb3r  nxb3 ne3  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb3r  nxb3 ne3  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb3o  nx3  nc3  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb3o  nx3  nc3  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 2 xor sign
Xnb2i  nab2 b2   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb2i  nab2 b2   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb2a  nt2  nsb  b2   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb2a  nt2  ns   b2   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb2b  nt2  ns   nab2 vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb2b  nt2  nsb  nab2 vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 0.15u/3u delay nmos, 1u line pmos
Xnb2c  nc2  nt2  vss  vss  sg13_lv_nmos w=0.15u l=3u ng=1 m=1
Xpb2c  nc2  nt2  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb2d  nd2  nt2  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb2d  nd2  nt2  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb2e  ne2  nd2  vss  vss  sg13_lv_nmos w=0.15u l=3u ng=1 m=1
Xpb2e  ne2  nd2  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb2r  nxb2 ne2  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb2r  nxb2 ne2  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb2o  nx2  nc2  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb2o  nx2  nc2  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 1 xor sign
Xnb1i  nab1 b1   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb1i  nab1 b1   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb1a  nt1  nsb  b1   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb1a  nt1  ns   b1   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb1b  nt1  ns   nab1 vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb1b  nt1  nsb  nab1 vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 0.15u/3u delay nmos, 1u line pmos
Xnb1c  nc1  nt1  vss  vss  sg13_lv_nmos w=0.15u l=3u ng=1 m=1
Xpb1c  nc1  nt1  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb1d  nd1  nt1  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb1d  nd1  nt1  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb1e  ne1  nd1  vss  vss  sg13_lv_nmos w=0.15u l=3u ng=1 m=1
Xpb1e  ne1  nd1  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb1r  nxb1 ne1  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb1r  nxb1 ne1  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb1o  nx1  nc1  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb1o  nx1  nc1  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* bit 0 xor sign
Xnb0i  nab0 b0   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb0i  nab0 b0   vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb0a  nt0  nsb  b0   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb0a  nt0  ns   b0   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb0b  nt0  ns   nab0 vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb0b  nt0  nsb  nab0 vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* 0.15u/3u delay nmos, 1u line pmos
Xnb0c  nc0  nt0  vss  vss  sg13_lv_nmos w=0.15u l=3u ng=1 m=1
Xpb0c  nc0  nt0  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb0d  nd0  nt0  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb0d  nd0  nt0  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb0e  ne0  nd0  vss  vss  sg13_lv_nmos w=0.15u l=3u ng=1 m=1
Xpb0e  ne0  nd0  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb0r  nxb0 ne0  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb0r  nxb0 ne0  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnb0o  nx0  nc0  vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpb0o  nx0  nc0  vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* ---------------------------------------------------------------------------
* Level shifters to vcc
* ---------------------------------------------------------------------------

* Each rail is an hv nmos pull-down on an hv pmos source from the bias
* mirror. The pull-downs hold no state, so a code change needs no latch to
* flip, and a DC sweep over the codes converges without gmin stepping.
* Each source gives 12 uA per micron of switch gate on its rail, so every
* rail rises within about 1 ns at slow. The first cut's 5 uA took 30 ns on
* bit 6. The hv nmos pull-down sinks three times the source at 1.14 V of
* gate drive (about 20 uA per micron at l=0.45u). Fingers of at most 12u
* (9u for the pull-downs) fit the switch row's height. Bits 0 to 4 have
* twice (bit 4 1.5 times) that source, because their own junctions and the
* drawn rail, 10 to 15 fF, outweigh their switch gates; with 12 uA per
* micron both switches of bits 0 to 3 were off for 0.2 to 0.4 ns at slow.

* sign: 40u of switch a rail, 480 uA
Xnhsa  hsb  nl   vss  vss  sg13_hv_nmos w=72u l=0.45u ng=8 m=1
Xnhsb  hs   nlb  vss  vss  sg13_hv_nmos w=72u l=0.45u ng=8 m=1
Xphsa  hsb  nbp  vcc  vcc  sg13_hv_pmos w=96u l=1u ng=8 m=1
Xphsb  hs   nbp  vcc  vcc  sg13_hv_pmos w=96u l=1u ng=8 m=1

* bit 6: 20u of switch a rail, 240 uA
Xnh6a  hxb6 nx6  vss  vss  sg13_hv_nmos w=36u l=0.45u ng=4 m=1
Xnh6b  hx6  nxb6 vss  vss  sg13_hv_nmos w=36u l=0.45u ng=4 m=1
Xph6a  hxb6 nbp  vcc  vcc  sg13_hv_pmos w=48u l=1u ng=4 m=1
Xph6b  hx6  nbp  vcc  vcc  sg13_hv_pmos w=48u l=1u ng=4 m=1

* bit 5: 10u of switch a rail, 120 uA
Xnh5a  hxb5 nx5  vss  vss  sg13_hv_nmos w=18u l=0.45u ng=2 m=1
Xnh5b  hx5  nxb5 vss  vss  sg13_hv_nmos w=18u l=0.45u ng=2 m=1
Xph5a  hxb5 nbp  vcc  vcc  sg13_hv_pmos w=24u l=1u ng=2 m=1
Xph5b  hx5  nbp  vcc  vcc  sg13_hv_pmos w=24u l=1u ng=2 m=1

* bit 4: 5u of switch a rail, 90 uA
Xnh4a  hxb4 nx4  vss  vss  sg13_hv_nmos w=13.5u l=0.45u ng=2 m=1
Xnh4b  hx4  nxb4 vss  vss  sg13_hv_nmos w=13.5u l=0.45u ng=2 m=1
Xph4a  hxb4 nbp  vcc  vcc  sg13_hv_pmos w=18u l=1u ng=2 m=1
Xph4b  hx4  nbp  vcc  vcc  sg13_hv_pmos w=18u l=1u ng=2 m=1

* bit 3: 2.6u of switch a rail, 62 uA
Xnh3a  hxb3 nx3  vss  vss  sg13_hv_nmos w=9.4u l=0.45u ng=2 m=1
Xnh3b  hx3  nxb3 vss  vss  sg13_hv_nmos w=9.4u l=0.45u ng=2 m=1
Xph3a  hxb3 nbp  vcc  vcc  sg13_hv_pmos w=12.4u l=1u ng=2 m=1
Xph3b  hx3  nbp  vcc  vcc  sg13_hv_pmos w=12.4u l=1u ng=2 m=1

* bit 2: 2u of switch a rail, 48 uA
Xnh2a  hxb2 nx2  vss  vss  sg13_hv_nmos w=7.2u l=0.45u ng=1 m=1
Xnh2b  hx2  nxb2 vss  vss  sg13_hv_nmos w=7.2u l=0.45u ng=1 m=1
Xph2a  hxb2 nbp  vcc  vcc  sg13_hv_pmos w=9.6u l=1u ng=1 m=1
Xph2b  hx2  nbp  vcc  vcc  sg13_hv_pmos w=9.6u l=1u ng=1 m=1

* bit 1: 2u of switch a rail, 48 uA
Xnh1a  hxb1 nx1  vss  vss  sg13_hv_nmos w=7.2u l=0.45u ng=1 m=1
Xnh1b  hx1  nxb1 vss  vss  sg13_hv_nmos w=7.2u l=0.45u ng=1 m=1
Xph1a  hxb1 nbp  vcc  vcc  sg13_hv_pmos w=9.6u l=1u ng=1 m=1
Xph1b  hx1  nbp  vcc  vcc  sg13_hv_pmos w=9.6u l=1u ng=1 m=1

* bit 0: 2u of switch a rail, 48 uA
Xnh0a  hxb0 nx0  vss  vss  sg13_hv_nmos w=7.2u l=0.45u ng=1 m=1
Xnh0b  hx0  nxb0 vss  vss  sg13_hv_nmos w=7.2u l=0.45u ng=1 m=1
Xph0a  hxb0 nbp  vcc  vcc  sg13_hv_pmos w=9.6u l=1u ng=1 m=1
Xph0b  hx0  nbp  vcc  vcc  sg13_hv_pmos w=9.6u l=1u ng=1 m=1
.ends threshold_stage
