* ===========================================================================
* cmos_tree.sp             CMOS 1:2 tree, 8 streams to 32
* ===========================================================================
* Ports: d0..d7 retimed 1.25 Gb/s streams, ck 1.25 GHz clock rising midway between their edges, rst, q0..q31 at 312.5 Mb/s, wck 156.25 MHz word clock, vdd, vss.
* Cw loads are wire estimates at 0.2 fF/um for the lengths named beside them.
* The cells leave MOS junction areas to the kit's model, which computes them
* from w and ng.

.subckt cmos_tree d0 d1 d2 d3 d4 d5 d6 d7 ck rst
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ wck vdd vss

* ---------------------------------------------------------------------------
* Dividers
* ---------------------------------------------------------------------------

* Each divider runs from the edge opposite the one that launched the data
* it samples, so every sample falls mid-bit.

Xdiv1    ck    rst c625 c625b vdd vss cmos_divider
Xdiv2    c625b rst c312 c312b vdd vss cmos_divider
Xdiv3    c312b rst wck  wckb  vdd vss cmos_divider

* 50 um from the clock converter
Cwck     ck    vss 10f
* 200 um spine along eight demuxes
Cwc625   c625  vss 40f
* 50 um to the second divider
Cwc625b  c625b vss 10f
* 300 um spine along sixteen demuxes
Cwc312   c312  vss 60f
* 50 um to the third divider
Cwc312b  c312b vss 10f
* 100 um to the logic
Cwwck    wck   vss 20f

* ---------------------------------------------------------------------------
* First stage, 1.25 Gb/s to 625 Mb/s
* ---------------------------------------------------------------------------

* A cmos_demux gives the earlier of its two bits on q1, so q1 drives the
* lower-numbered net in both stages. Output k then carries bit r(k) of each
* group of 32, r the five-bit reversal, as the logic's last 1:2 stage expects.

Xs1d0    d0    c625 e1   e0   vdd vss cmos_demux
Xs1d1    d1    c625 e3   e2   vdd vss cmos_demux
Xs1d2    d2    c625 e5   e4   vdd vss cmos_demux
Xs1d3    d3    c625 e7   e6   vdd vss cmos_demux
Xs1d4    d4    c625 e9   e8   vdd vss cmos_demux
Xs1d5    d5    c625 e11  e10  vdd vss cmos_demux
Xs1d6    d6    c625 e13  e12  vdd vss cmos_demux
Xs1d7    d7    c625 e15  e14  vdd vss cmos_demux

* 50 um from each converter
Cwd0     d0    vss 10f
Cwd1     d1    vss 10f
Cwd2     d2    vss 10f
Cwd3     d3    vss 10f
Cwd4     d4    vss 10f
Cwd5     d5    vss 10f
Cwd6     d6    vss 10f
Cwd7     d7    vss 10f

* ---------------------------------------------------------------------------
* Second stage, 625 Mb/s to 312.5 Mb/s
* ---------------------------------------------------------------------------

Xs2d0    e0    c312 q1   q0   vdd vss cmos_demux
Xs2d1    e1    c312 q3   q2   vdd vss cmos_demux
Xs2d2    e2    c312 q5   q4   vdd vss cmos_demux
Xs2d3    e3    c312 q7   q6   vdd vss cmos_demux
Xs2d4    e4    c312 q9   q8   vdd vss cmos_demux
Xs2d5    e5    c312 q11  q10  vdd vss cmos_demux
Xs2d6    e6    c312 q13  q12  vdd vss cmos_demux
Xs2d7    e7    c312 q15  q14  vdd vss cmos_demux
Xs2d8    e8    c312 q17  q16  vdd vss cmos_demux
Xs2d9    e9    c312 q19  q18  vdd vss cmos_demux
Xs2d10   e10   c312 q21  q20  vdd vss cmos_demux
Xs2d11   e11   c312 q23  q22  vdd vss cmos_demux
Xs2d12   e12   c312 q25  q24  vdd vss cmos_demux
Xs2d13   e13   c312 q27  q26  vdd vss cmos_demux
Xs2d14   e14   c312 q29  q28  vdd vss cmos_demux
Xs2d15   e15   c312 q31  q30  vdd vss cmos_demux

* 30 um from the first stage
Cwe0      e0    vss 6f
Cwe1      e1    vss 6f
Cwe2      e2    vss 6f
Cwe3      e3    vss 6f
Cwe4      e4    vss 6f
Cwe5      e5    vss 6f
Cwe6      e6    vss 6f
Cwe7      e7    vss 6f
Cwe8      e8    vss 6f
Cwe9      e9    vss 6f
Cwe10     e10   vss 6f
Cwe11     e11   vss 6f
Cwe12     e12   vss 6f
Cwe13     e13   vss 6f
Cwe14     e14   vss 6f
Cwe15     e15   vss 6f

* 100 um to the logic
Cwq0      q0    vss 20f
Cwq1      q1    vss 20f
Cwq2      q2    vss 20f
Cwq3      q3    vss 20f
Cwq4      q4    vss 20f
Cwq5      q5    vss 20f
Cwq6      q6    vss 20f
Cwq7      q7    vss 20f
Cwq8      q8    vss 20f
Cwq9      q9    vss 20f
Cwq10     q10   vss 20f
Cwq11     q11   vss 20f
Cwq12     q12   vss 20f
Cwq13     q13   vss 20f
Cwq14     q14   vss 20f
Cwq15     q15   vss 20f
Cwq16     q16   vss 20f
Cwq17     q17   vss 20f
Cwq18     q18   vss 20f
Cwq19     q19   vss 20f
Cwq20     q20   vss 20f
Cwq21     q21   vss 20f
Cwq22     q22   vss 20f
Cwq23     q23   vss 20f
Cwq24     q24   vss 20f
Cwq25     q25   vss 20f
Cwq26     q26   vss 20f
Cwq27     q27   vss 20f
Cwq28     q28   vss 20f
Cwq29     q29   vss 20f
Cwq30     q30   vss 20f
Cwq31     q31   vss 20f

.ends cmos_tree
