* ===========================================================================
* lane.sp                  Receiver lane from the pads to the converters
* ===========================================================================
* Needs cml_flipflop.sp, cml_demux.sp and the leaf blocks included first.

* ---------------------------------------------------------------------------
* Front end: pads to the 5 Gb/s decoded streams
* ---------------------------------------------------------------------------

.subckt lane_front padp padn clkp clkn iref
+ usign ub6 ub5 ub4 ub3 ub2 ub1 ub0 lsign lb6 lb5 lb4 lb3 lb2 lb1 lb0 f4 f3 f2 f1 f0
+ evp evn odp odn c5p c5n ib wk mu ml vcc vdd vss

* ---------------------------------------------------------------------------
* Pads, termination and bias
* ---------------------------------------------------------------------------

xpadp   padp vcc vss                      rx_pad
xpadn   padn vcc vss                      rx_pad
xterm   padp padn vcm                     termination
xbias   iref ib idac vcm vcc vss          bias

* ---------------------------------------------------------------------------
* Front end: buffer, thresholds, limiting amplifiers
* ---------------------------------------------------------------------------

xbuf    padp padn bufp bufn f4 f3 f2 f1 f0 vcc vss ib  input_buffer
xtsu    bufp bufn tup tun usign ub6 ub5 ub4 ub3 ub2 ub1 ub0 vcc vdd vss ib idac threshold_stage
xtsl    bufp bufn tlp tln lsign lb6 lb5 lb4 lb3 lb2 lb1 lb0 vcc vdd vss ib idac threshold_stage
xlau    tup tun lup lun vcc vss ib        limiting_amp
xlal    tlp tln llp lln vcc vss ib        limiting_amp

* ---------------------------------------------------------------------------
* Half-rate sampling on the 5 GHz clock
* ---------------------------------------------------------------------------

xclk    clkp clkn c5p c5n vcc vss ib      clock_buffer

* even on the rising edge, odd on the falling edge
xffue   lup lun c5p c5n uep uen vcc vss ib    cml_flipflop
xffuo   lup lun c5n c5p uop uon vcc vss ib    cml_flipflop
xffle   llp lln c5p c5n lep len vcc vss ib    cml_flipflop
xfflo   llp lln c5n c5p lop lon vcc vss ib    cml_flipflop

* the even streams wait half a clock so both change after the falling edge
xalu    uep uen c5n c5p uap uan vcc vss ib    cml_latch
xall    lep len c5n c5p lap lan vcc vss ib    cml_latch

* ---------------------------------------------------------------------------
* Duobinary decoding at 5 Gb/s
* ---------------------------------------------------------------------------

xxore   uap uan lap lan evp evn vcc vss ib    cml_xor
xxoro   uop uon lop lon odp odn vcc vss ib    cml_xor

* ---------------------------------------------------------------------------
* Monitor samplers on the word clock
* ---------------------------------------------------------------------------

* each reads its comparator's even flip-flop beside the alignment latch
xmonu   uep uen wk mu vcc vdd vss ib  monitor_sampler
xmonl   lep len wk ml vcc vdd vss ib  monitor_sampler

.ends lane_front

* ---------------------------------------------------------------------------
* Whole lane: front end, CML 1:2 stages and converters
* ---------------------------------------------------------------------------

.subckt lane padp padn clkp clkn iref rst
+ usign ub6 ub5 ub4 ub3 ub2 ub1 ub0 lsign lb6 lb5 lb4 lb3 lb2 lb1 lb0 f4 f3 f2 f1 f0
+ q0 q1 q2 q3 q4 q5 q6 q7 ckout wk mu ml vcc vdd vss

xfe     padp padn clkp clkn iref usign ub6 ub5 ub4 ub3 ub2 ub1 ub0
+       lsign lb6 lb5 lb4 lb3 lb2 lb1 lb0 f4 f3 f2 f1 f0
+       evp evn odp odn c5p c5n ib wk mu ml vcc vdd vss  lane_front

* ---------------------------------------------------------------------------
* CML 1:2 stages
* ---------------------------------------------------------------------------

* divider 1 toggles on the rising edge of the 5 GHz clock, mid-bit of the XOR outputs
xdiv1   c5p c5n d1p d1n d1bp d1bn rst vcc vss ib  cml_divider
xdme    evp evn d1p d1n e0p e0n e1p e1n vcc vss ib    cml_demux
xdmo    odp odn d1p d1n o0p o0n o1p o1n vcc vss ib    cml_demux

* divider 2 toggles on the falling edge of divider 1, mid-bit of the first stage
xdiv2   d1n d1p d2p d2n d2bp d2bn rst vcc vss ib  cml_divider
xdme0   e0p e0n d2p d2n s0p s0n s1p s1n vcc vss ib    cml_demux
xdme1   e1p e1n d2p d2n s2p s2n s3p s3n vcc vss ib    cml_demux
xdmo0   o0p o0n d2p d2n s4p s4n s5p s5n vcc vss ib    cml_demux
xdmo1   o1p o1n d2p d2n s6p s6n s7p s7n vcc vss ib    cml_demux

* ---------------------------------------------------------------------------
* CML to CMOS with retiming
* ---------------------------------------------------------------------------

* the clock converter is inverted so the retiming edge falls mid-bit
xconck  d2bn d2bp vss ckq ckout vcc vdd vss ib  cml_to_cmos
xcon0   s0p s0n ckout q0 raw0 vcc vdd vss ib    cml_to_cmos
xcon1   s1p s1n ckout q1 raw1 vcc vdd vss ib    cml_to_cmos
xcon2   s2p s2n ckout q2 raw2 vcc vdd vss ib    cml_to_cmos
xcon3   s3p s3n ckout q3 raw3 vcc vdd vss ib    cml_to_cmos
xcon4   s4p s4n ckout q4 raw4 vcc vdd vss ib    cml_to_cmos
xcon5   s5p s5n ckout q5 raw5 vcc vdd vss ib    cml_to_cmos
xcon6   s6p s6n ckout q6 raw6 vcc vdd vss ib    cml_to_cmos
xcon7   s7p s7n ckout q7 raw7 vcc vdd vss ib    cml_to_cmos

.ends lane
