* ===========================================================================
* cmos_demux.sp            CMOS 1:2 demultiplexer, static latches
* ===========================================================================
* The kit's MOS model computes junction areas and perimeters from w and ng,
* so no device gives as, ad, ps or pd. Sizes cite a quick sweep on the kit:
* sg13_lv_nmos 400 uA/um and sg13_lv_pmos 210 uA/um at |VGS| = |VDS| =
* 1.2 V (270 and 145 uA/um at ss, 1.14 V), gate load 0.57 and 0.45 fF/um at
* l=0.13u. A 0.3u latch stage carries about 80 uA at ss into 2 fF, some
* 15 ps, so the latches stay near minimum and only the outputs are scaled.

.subckt cmos_demux d ck q0 q1 vdd vss

* ---------------------------------------------------------------------------
* Clock phases
* ---------------------------------------------------------------------------

* w=0.5u: one fan-in load on ck, drives half the pass gates
XMc1n    ckn   ck    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* w=1u: twice the NMOS
XMc1p    ckn   ck    vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1

* w=0.5u: drives the other half of the pass gates, about 3 fF
XMc2n    ckp   ckn   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* w=1u: twice the NMOS
XMc2p    ckp   ckn   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Even path, sampled on the rising edge
* ---------------------------------------------------------------------------

* Master, open while ck is low
* w=0.3u: pass gate, NMOS half
XMa11n   d     ckn   xa1   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: pass gate, PMOS half
XMa11p   d     ckp   xa1   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: latch inverter
XMa12n   ya1   xa1   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: twice the NMOS
XMa12p   ya1   xa1   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, feedback only holds the node
XMa13n   fa1   ya1   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.3u: twice the NMOS
XMa13p   fa1   ya1   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.15u: minimum feedback gate, NMOS half
XMa14n   fa1   ckp   xa1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: minimum feedback gate, PMOS half
XMa14p   fa1   ckn   xa1   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* Slave, open while ck is high
* w=0.3u: pass gate, NMOS half
XMa21n   ya1   ckp   xa2   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: pass gate, PMOS half
XMa21p   ya1   ckn   xa2   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: latch inverter
XMa22n   ya2   xa2   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: twice the NMOS
XMa22p   ya2   xa2   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, feedback only holds the node
XMa23n   fa2   ya2   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.3u: twice the NMOS
XMa23p   fa2   ya2   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.15u: minimum feedback gate, NMOS half
XMa24n   fa2   ckn   xa2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: minimum feedback gate, PMOS half
XMa24p   fa2   ckp   xa2   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Odd path, sampled on the falling edge
* ---------------------------------------------------------------------------

* The third latch holds the odd bit until the rising edge, so q0 and q1
* change together.

* Sampling latch, open while ck is high
* w=0.3u: pass gate, NMOS half
XMb11n   d     ckp   xb1   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: pass gate, PMOS half
XMb11p   d     ckn   xb1   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: latch inverter
XMb12n   yb1   xb1   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: twice the NMOS
XMb12p   yb1   xb1   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, feedback only holds the node
XMb13n   fb1   yb1   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.3u: twice the NMOS
XMb13p   fb1   yb1   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.15u: minimum feedback gate, NMOS half
XMb14n   fb1   ckn   xb1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: minimum feedback gate, PMOS half
XMb14p   fb1   ckp   xb1   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* Hold latch, open while ck is low
* w=0.3u: pass gate, NMOS half
XMb21n   yb1   ckn   xb2   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: pass gate, PMOS half
XMb21p   yb1   ckp   xb2   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: latch inverter
XMb22n   yb2   xb2   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: twice the NMOS
XMb22p   yb2   xb2   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, feedback only holds the node
XMb23n   fb2   yb2   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.3u: twice the NMOS
XMb23p   fb2   yb2   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.15u: minimum feedback gate, NMOS half
XMb24n   fb2   ckp   xb2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: minimum feedback gate, PMOS half
XMb24p   fb2   ckn   xb2   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* Alignment latch, open while ck is high
* w=0.3u: pass gate, NMOS half
XMb31n   yb2   ckp   xb3   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.3u: pass gate, PMOS half
XMb31p   yb2   ckn   xb3   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.3u: latch inverter
XMb32n   yb3   xb3   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: twice the NMOS
XMb32p   yb3   xb3   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, feedback only holds the node
XMb33n   fb3   yb3   vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.3u: twice the NMOS
XMb33p   fb3   yb3   vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* w=0.15u: minimum feedback gate, NMOS half
XMb34n   fb3   ckn   xb3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
* w=0.15u: minimum feedback gate, PMOS half
XMb34p   fb3   ckp   xb3   vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Output drivers
* ---------------------------------------------------------------------------

* Each output drives a wire and the next stage, about 10 to 25 fF.

* w=0.5u: restores polarity, drives the 1u output stage
XMo0sn   za2   ya2   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
* w=1u: twice the NMOS
XMo0sp   za2   ya2   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1

* w=1u: half of vdd across 25 fF in 55 ps at the ss figure
XMo0n    q0    za2   vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1
* w=2u: twice the NMOS
XMo0p    q0    za2   vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1

* w=1u: half of vdd across 25 fF in 55 ps at the ss figure
XMo1n    q1    yb3   vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1
* w=2u: twice the NMOS
XMo1p    q1    yb3   vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1

.ends cmos_demux
