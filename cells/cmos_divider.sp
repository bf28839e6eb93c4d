* ===========================================================================
* cmos_divider.sp          CMOS divide-by-2 with reset
* ===========================================================================
* The kit's MOS model computes junction areas and perimeters from w and ng,
* so no device gives as, ad, ps or pd. Sizes cite a quick sweep on the kit:
* sg13_lv_nmos 400 uA/um and sg13_lv_pmos 210 uA/um at |VGS| = |VDS| =
* 1.2 V (270 and 145 uA/um at ss, 1.14 V), gate load 0.57 and 0.45 fF/um at
* l=0.13u. The outputs drive up to 16 demux clock inputs and their wire,
* about 80 fF.

.subckt cmos_divider ck rst q qb vdd vss

* ---------------------------------------------------------------------------
* Clock phases
* ---------------------------------------------------------------------------

* w=0.5u: one fan-in load on ck
XMc1n    ckn   ck    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* w=1u: twice the NMOS
XMc1p    ckn   ck    vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1

* w=0.5u: drives four pass gates, about 3 fF
XMc2n    ckp   ckn   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* w=1u: twice the NMOS
XMc2p    ckp   ckn   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Master, open while ck is low
* ---------------------------------------------------------------------------

* The data input is the slave's feedback node, the inverse of q, so each
* rising edge of ck toggles q. While rst is high both NOR gates hold their
* outputs low, which sets q low.

* w=0.3u: pass gate, NMOS half
XMm1n    sf    ckn   m     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: pass gate, PMOS half
XMm1p    sf    ckp   m     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: NOR input, as a latch inverter
XMm2a    mb    m     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: reset pull-down
XMm2b    mb    rst   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=1.2u: series PMOS, four times the NMOS
XMm2c    nm2   rst   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
* w=1.2u: series PMOS, four times the NMOS
XMm2d    mb    m     nm2   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
* w=0.15u: minimum, feedback only holds the node
XMm3n    mf    mb    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.3u: twice the NMOS
XMm3p    mf    mb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.15u: minimum feedback gate, NMOS half
XMm4n    mf    ckp   m     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: minimum feedback gate, PMOS half
XMm4p    mf    ckn   m     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Slave, open while ck is high
* ---------------------------------------------------------------------------

* w=0.3u: pass gate, NMOS half
XMs1n    mb    ckp   s     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: pass gate, PMOS half
XMs1p    mb    ckn   s     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: NOR input, as a latch inverter
XMs2a    sq    s     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: reset pull-down
XMs2b    sq    rst   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=1.2u: series PMOS, four times the NMOS
XMs2c    ns2   rst   vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
* w=1.2u: series PMOS, four times the NMOS
XMs2d    sq    s     ns2   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1
* w=0.75u: feedback, master input and the q stage, fan-out four
XMs3n    sf    sq    vss   vss  sg13_lv_nmos w=0.75u l=0.13u ng=1
* w=1.5u: twice the NMOS
XMs3p    sf    sq    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1
* w=0.15u: minimum feedback gate, NMOS half
XMs4n    sf    ckn   s     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: minimum feedback gate, PMOS half
XMs4p    sf    ckp   s     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------

* q and qb are each one stage from the latch, because the clock-to-q of
* the dividers sets how far the 1:2 stages sample from mid-bit. qb, taken
* from sq, leads q by one stage and only clocks the next divider.

* w=2u: half of vdd across 80 fF in 90 ps at the ss figure
XMq1n    q     sf    vss   vss  sg13_lv_nmos w=2u l=0.13u ng=1
* w=4u: twice the NMOS
XMq1p    q     sf    vdd   vdd  sg13_lv_pmos w=4u l=0.13u ng=1

* w=0.6u: 10 fF of wire and one clock input, 0.9 fF on sq
XMb1n    qb    sq    vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
* w=1.2u: twice the NMOS
XMb1p    qb    sq    vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends cmos_divider
