* ===========================================================================
* cml_flipflop.sp         Master-slave CML flip-flop from two latches
* ===========================================================================
*
* Captures on the rising edge of cp - cn. The parameter m sets each latch's
* tail in units of 0.5 mA (default 1.5 mA). The wire between the latches is
* carried by the latch's own output load. MOS junction areas are left to the
* kit's model, which computes as/ad/ps/pd from w and ng.

.subckt cml_flipflop dp dn cp cn qp qn vcc vss ib m=3

* master, transparent while the clock is low
Xmaster dp dn cn cp mp mn vcc vss ib cml_latch m={m}

* slave, transparent while the clock is high
Xslave  mp mn cp cn qp qn vcc vss ib cml_latch m={m}

.ends cml_flipflop
