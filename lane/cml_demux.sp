* ===========================================================================
* cml_demux.sp            CML 1:2 demultiplexer from five latches
* ===========================================================================
*
* The bit at the falling clock edge goes through three latches to q0 and the
* bit at the next rising edge through two latches to q1, so q0 (the earlier
* bit) and q1 change together after each rising edge of cp - cn. The
* parameter m sets each latch's tail in units of 0.5 mA (default 0.5 mA).
* MOS junction areas are left to the kit's model, which computes as/ad/ps/pd
* from w and ng.

.subckt cml_demux dp dn cp cn q0p q0n q1p q1n vcc vss ib m=1

* earlier bit, sampled at the falling edge
Xfirst0  dp dn cp cn a1p a1n vcc vss ib cml_latch m={m}
Xsecond0 a1p a1n cn cp a2p a2n vcc vss ib cml_latch m={m}
Xthird0  a2p a2n cp cn q0p q0n vcc vss ib cml_latch m={m}

* later bit, sampled at the rising edge
Xfirst1  dp dn cn cp b1p b1n vcc vss ib cml_latch m={m}
Xsecond1 b1p b1n cp cn q1p q1n vcc vss ib cml_latch m={m}

.ends cml_demux
