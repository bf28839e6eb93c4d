* ===========================================================================
* filter_replica.sp        RC replica of the input buffer's ladder
* ===========================================================================
*
* The kit's model computes every MOS junction area and perimeter from w and
* ng, so no as, ad, ps or pd is given.
*
* While run is low the ramp node is held at vss. When run rises the ramp
* charges from vdd through a resistor that mixes rsil and rppd as the
* ladder's band does, into a ten-times copy of one side of the ladder's
* first-section bank, set by the same code. A StrongARM latch compares the
* ramp with 2 vdd / 3 on every rising edge of clk, and an SR latch holds its
* decision between strobes. high is 1 when the ramp was above the threshold,
* so the RC is short and the code must rise. The logic's 12.5 ns of charge
* (two word periods less run's delay) reaches the threshold at 1.1 RC.
*
* The search settles on code 14 (typical), 5 (slow), 25 (fast) and 9 (cold),
* and the ladder's band on those codes lies within 1.3 % of the typical
* corner's 1.95 GHz (filter bench, signoff sim, schematic).

.subckt filter_replica run clk f4 f3 f2 f1 f0 high vdd vss

* ---------------------------------------------------------------------------
* Input buffers
* ---------------------------------------------------------------------------

* run to hold, which is high while the ramp is discharged
Xnr1   runb   run    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpr1   runb   run    vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnr2   runbuf runb   vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xpr2   runbuf runb   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* 3u/6u: 24u of switch gate on hold
Xnr3   hold   runbuf vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 m=1
Xpr3   hold   runbuf vdd  vdd  sg13_lv_pmos w=6u l=0.13u ng=2 m=1

* clk to strobe, two stages as on run, so the two delays largely cancel
Xnc1   clkb   clk    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpc1   clkb   clk    vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnc2   strobe clkb   vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpc2   strobe clkb   vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* code buffers, sized to the replica switches of each bit
Xnf4a  gb4    f4     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpf4a  gb4    f4     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnf4b  g4     gb4    vss  vss  sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xpf4b  g4     gb4    vdd  vdd  sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xnf3a  gb3    f3     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpf3a  gb3    f3     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnf3b  g3     gb3    vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xpf3b  g3     gb3    vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xnf2a  gb2    f2     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpf2a  gb2    f2     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnf2b  g2     gb2    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpf2b  g2     gb2    vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnf1a  gb1    f1     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpf1a  gb1    f1     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnf1b  g1     gb1    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpf1b  g1     gb1    vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnf0a  gb0    f0     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpf0a  gb0    f0     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnf0b  g0     gb0    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpf0b  g0     gb0    vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* ---------------------------------------------------------------------------
* RC replica
* ---------------------------------------------------------------------------

* charge switch
* 20u: 101 ohm (typical) to 137 ohm (slow), 1.1 % of the resistor
Xpch   feed   hold   vdd  vdd  sg13_lv_pmos w=20u l=0.13u ng=4 m=1

* resistor, rsil part
* 2.33 kohm, 25 % of the resistor. Open-circuit time constants give the rsil
* load 22 % of the ladder's band at typical, and 25 % matches the ladder's
* step per code at slow and fast within 1 %.
Xrs    feed   w0     vss  rsil w=0.5u l=172u

* resistor, rppd part
* 14 segments of 0.71u, 7.0 kohm. Each carries the ladder's share of head
* resistance (28 %), whose corner and temperature coefficient differ from the
* body's. One long rppd moved 1.12 times at slow against the ladder's 1.06.
Xrp1   w0     w1     vss  rppd w=0.5u l=0.71u
Xrp2   w1     w2     vss  rppd w=0.5u l=0.71u
Xrp3   w2     w3     vss  rppd w=0.5u l=0.71u
Xrp4   w3     w4     vss  rppd w=0.5u l=0.71u
Xrp5   w4     w5     vss  rppd w=0.5u l=0.71u
Xrp6   w5     w6     vss  rppd w=0.5u l=0.71u
Xrp7   w6     w7     vss  rppd w=0.5u l=0.71u
Xrp8   w7     w8     vss  rppd w=0.5u l=0.71u
Xrp9   w8     w9     vss  rppd w=0.5u l=0.71u
Xrp10  w9     w10    vss  rppd w=0.5u l=0.71u
Xrp11  w10    w11    vss  rppd w=0.5u l=0.71u
Xrp12  w11    w12    vss  rppd w=0.5u l=0.71u
Xrp13  w12    w13    vss  rppd w=0.5u l=0.71u
Xrp14  w13    ramp   vss  rppd w=0.5u l=0.71u

* discharge switch
* 4u: 166 ohm (typical) to 230 ohm (slow), below 1 mV within 3.7 ns
Xndc   ramp   hold   vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2 m=1

* fixed part
* 542 fF: the ramp's charge time over code extrapolates to zero about 28
* unit steps below code 0, as the ladder's 1 / band does, because the ladder
* also holds wires and threshold-stage inputs that no bank unit copies.
Xcf    ramp   vss         cap_cmim w=18.95u l=18.95u

* bank
* Units as the ladder's first section times ten: 36 fF, 0.8u switch, clamp.
* The clamp's lower device has its gate on vss, so it keeps the clamp's
* capacitance but passes no current when the ramp lifts an off node to
* 0.7 V, where a diode pair would leak 20 nA a stack at slow.

* bank, bit 4
Xk4    ramp   u4          cap_cmim w=1.5u l=1.5u m=160
Xs4    u4     g4     vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=160
Xd4a   u4     u4     m4   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=160
Xd4b   m4     vss    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=160

* bank, bit 3
Xk3    ramp   u3          cap_cmim w=1.5u l=1.5u m=80
Xs3    u3     g3     vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=80
Xd3a   u3     u3     m3   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=80
Xd3b   m3     vss    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=80

* bank, bit 2
Xk2    ramp   u2          cap_cmim w=1.5u l=1.5u m=40
Xs2    u2     g2     vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=40
Xd2a   u2     u2     m2   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=40
Xd2b   m2     vss    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=40

* bank, bit 1
Xk1    ramp   u1          cap_cmim w=1.5u l=1.5u m=20
Xs1    u1     g1     vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=20
Xd1a   u1     u1     m1   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=20
Xd1b   m1     vss    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=20

* bank, bit 0
Xk0    ramp   u0          cap_cmim w=1.5u l=1.5u m=10
Xs0    u0     g0     vss  vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 m=10
Xd0a   u0     u0     m0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=10
Xd0b   m0     vss    vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=10

* ---------------------------------------------------------------------------
* Threshold
* ---------------------------------------------------------------------------

* three equal rppd, so the ratio holds exactly and vdd cancels
* 10 kohm each, 40 uA
Xrdt   vdd    ref    vss  rppd w=0.5u l=19.5u
Xrdm   ref    mid    vss  rppd w=0.5u l=19.5u
Xrdb   mid    vss    vss  rppd w=0.5u l=19.5u
* 1 pF: the latch's kickback dips ref by 4 mV
Xcref  ref    vss         cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------

* StrongARM latch
* 4u input pair and tail: at cold with the inputs at 0.76 V the latch resolves
* within 0.3 ns, before run's fall discharges the ramp. At vdd / 2 a 2u pair
* was still open 0.5 ns after the strobe and read the discharge.
Xmt    tail   strobe vss  vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xmip   sp     ramp   tail vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xmin   sn     ref    tail vss  sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Xmnp   ln     lp     sp   vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmnn   lp     ln     sn   vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmpp   ln     lp     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xmpn   lp     ln     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* precharge while strobe is low
Xmrlp  ln     strobe vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xmrln  lp     strobe vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xmrsp  sp     strobe vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Xmrsn  sn     strobe vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* latch output buffers
* Equal inverters load ln and lp whatever the SR latch holds. With the SR
* gates on them directly, the held state loaded one side 2 fF more and
* moved the decision by over 10 mV.
Xnsi   set    ln     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpsi   set    ln     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xnri   reset  lp     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpri   reset  lp     vdd  vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* SR latch: set rises when the ramp was above ref
Xnq1   q      reset  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xnq2   q      qb     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpq1   nq     reset  vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xpq2   q      qb     nq   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xnb1   qb     set    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xnb2   qb     q      vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xpb1   nb     set    vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xpb2   qb     q      nb   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* output driver
Xnh    high   qb     vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xph    high   qb     vdd  vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.ends filter_replica
