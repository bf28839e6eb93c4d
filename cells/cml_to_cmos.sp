* ===========================================================================
* cml_to_cmos.sp           CML-to-CMOS converter with retiming flip-flop
* ===========================================================================
* The kit's MOS model computes junction areas and perimeters from w and ng,
* so no device gives as, ad, ps or pd. Sizes cite a quick sweep on the kit:
* npn13G2 Nx=1 VBE 0.77 V at 50 uA (0.84 V at -40 C); sg13_hv_pmos
* w=12u l=0.45u VSG 1.24 V at 175 uA and 0.83 V at 25 uA; sg13_lv_nmos
* 400 uA/um and sg13_lv_pmos 210 uA/um at |VGS| = |VDS| = 1.2 V (270 and
* 145 uA/um at ss, 1.14 V), gate load 0.57 and 0.45 fF/um at l=0.13u.

.subckt cml_to_cmos inp inn ck q out vcc vdd vss ib

* ---------------------------------------------------------------------------
* Input followers and shift
* ---------------------------------------------------------------------------
* Collectors on vcc give VCE = VBE + (vcc - input), at most 1.15 V at -40 C.
* The 0.23 V resistor shift moves the pair bases down so that the hv PMOS
* diodes leave the pair at least 0.3 V of VCE at 125 C.

* Nx=1: 50 uA, 0.8 mA/um2, far below peak fT, drives only the pair bases
XQfp     vcc   inp   fep   vss  npn13G2      Nx=1
* Nx=1: as XQfp
XQfn     vcc   inn   fen   vss  npn13G2      Nx=1
* w=0.5u l=9u: 18 squares of rppd, 4.7 kohm, 0.23 V at 50 uA
XRp      fep   fp    vss   rppd         w=0.5u l=9u
* w=0.5u l=9u: as XRp
XRn      fen   fn    vss   rppd         w=0.5u l=9u
* w=10u l=1u: one reference unit, 50 uA
XMfp     fp    ib    vss   vss  sg13_hv_nmos w=10u l=1u ng=1 m=1
* w=10u l=1u: as XMfp
XMfn     fn    ib    vss   vss  sg13_hv_nmos w=10u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* HBT pair into hv PMOS mirrors
* ---------------------------------------------------------------------------
* A 25 uA bleed keeps each mirror on, because a mirror that turns off
* recovers in several hundred ps and the delay would follow the pattern.

* Nx=1: 150 uA switched by the 0.3 V single-ended swing
XQp      cp    fp    tail  vss  npn13G2      Nx=1
* Nx=1: as XQp
XQn      cn    fn    tail  vss  npn13G2      Nx=1
* m=3: 150 uA tail, three reference units
XMt      tail  ib    vss   vss  sg13_hv_nmos w=10u l=1u ng=1 m=3
* w=5u l=1u: half a reference unit, 25 uA bleed
XMbp     cp    ib    vss   vss  sg13_hv_nmos w=5u l=1u ng=1 m=1
* w=5u l=1u: as XMbp
XMbn     cn    ib    vss   vss  sg13_hv_nmos w=5u l=1u ng=1 m=1
* w=12u l=0.45u: VSG 1.24 V and gm 0.54 mS at 175 uA, 17 fF of gate
XMdp     cp    cp    vcc   vcc  sg13_hv_pmos w=12u l=0.45u ng=3
* w=12u l=0.45u: 1:1 copy of the inp-side current into the vdd domain
XMop     sp    cp    vcc   vcc  sg13_hv_pmos w=12u l=0.45u ng=3
* w=12u l=0.45u: as XMdp
XMdn     cn    cn    vcc   vcc  sg13_hv_pmos w=12u l=0.45u ng=3
* w=12u l=0.45u: 1:1 copy of the inn-side current into the vdd domain
XMon     sn    cn    vcc   vcc  sg13_hv_pmos w=12u l=0.45u ng=3

* ---------------------------------------------------------------------------
* Current comparator on vdd
* ---------------------------------------------------------------------------
* The hv currents land in diode-connected lv NMOS, which hold sp and sn
* below 0.9 V, so no lv device sees vcc.

* w=2u: 25 to 175 uA, VGS at most 0.88 V at -40 C
XMsp     sp    sp    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=2
* w=2u: mirrors the inp-side current into the PMOS diode
XMsp2    pg    sp    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=2
* w=4u: PMOS diode at 45 uA/um, half the NMOS density
XMpg     pg    pg    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=2
* w=4u: 1:1 pull-up, rise and fall delays within 25 ps at typical
XMpu     x     pg    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=2
* w=2u: inn-side current as pull-down of x
XMsn     sn    sn    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=2
* w=2u: 1:1 pull-down of x
XMpd     x     sn    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=2

* ---------------------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------------------

* The clock converter's out drives a 50 fF spine and a data converter's only
* its flip-flop. A 1u output stage left the retiming sample 0.10 UI late at
* typical, this one 0.04 UI.

* w=0.75u: fan-out of four into the output stage, 1.1 fF on x
XMb1n    xb    x     vss   vss  sg13_lv_nmos w=0.75u l=0.13u ng=1
* w=1.5u: twice the NMOS for a centred threshold
XMb1p    xb    x     vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1
* w=3u: half of vdd across 50 fF in 35 ps at the ss figure
XMb2n    out   xb    vss   vss  sg13_lv_nmos w=3u l=0.13u ng=1
* w=6u: twice the NMOS
XMb2p    out   xb    vdd   vdd  sg13_lv_pmos w=6u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Retiming flip-flop, rising edge of ck
* ---------------------------------------------------------------------------
* Master open while ck is low, slave open while ck is high. Both latches
* hold through clocked feedback, so the flip-flop is static.

* w=0.5u: local clock inverter, one fan-in load on ck
XMc1n    ckn   ck    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* w=1u: twice the NMOS
XMc1p    ckn   ck    vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1
* w=0.5u: drives four gate pairs, about 4 fF
XMc2n    ckp   ckn   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* w=1u: twice the NMOS
XMc2p    ckp   ckn   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1

* w=0.3u: master pass gate, NMOS half
XMm1n    out   ckn   m     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: master pass gate, PMOS half
XMm1p    out   ckp   m     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: master inverter
XMm2n    mb    m     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: twice the NMOS
XMm2p    mb    m     vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, feedback only holds m
XMm3n    mf    mb    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.3u: twice the NMOS
XMm3p    mf    mb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.15u: feedback gate closed while ck is high
XMm4n    mf    ckp   m     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: PMOS half of the feedback gate
XMm4p    mf    ckn   m     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* w=0.3u: slave pass gate, NMOS half
XMs1n    mb    ckp   s     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: slave pass gate, PMOS half
XMs1p    mb    ckn   s     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: slave inverter
XMs2n    sb    s     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: twice the NMOS
XMs2p    sb    s     vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, feedback only holds s
XMs3n    sf    sb    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.3u: twice the NMOS
XMs3p    sf    sb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.15u: feedback gate closed while ck is low
XMs4n    sf    ckn   s     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: PMOS half of the feedback gate
XMs4p    sf    ckp   s     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* q leaves s through three stages where one would do. The dividers'
* clock-to-q is longer than this flip-flop's, and the two extra stages match
* them, which centres the first 1:2 stage's sample.

* w=0.3u: first driver stage
XMq1n    sc    sb    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: twice the NMOS
XMq1p    sc    sb    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.6u: half of vdd across 15 fF of wire and demux input in 50 ps at ss
XMq2n    q     sc    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
* w=1.2u: twice the NMOS
XMq2p    q     sc    vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends cml_to_cmos
