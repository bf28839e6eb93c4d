* ===========================================================================
* behavioural.sp           Behavioural stand-ins of the lane's leaf blocks
* ===========================================================================
* Used only by `make lane-behavioural` to bring up the lane bench and its
* timing before the transistor blocks; never part of the IP.

.subckt rx_pad pad vcc vss
cpad pad vss 200f
.ends

.subckt termination inp inn vcm
rp inp vcm 50
rn inn vcm 50
.ends

.subckt bias iref ib vcm vcc vss
riref iref vss 20k
bvcm vcmi vss v = v(vcc) - 1.3
rvcm vcmi vcm 10
cvcm vcm vss 10p
bib ib vss v = 1.0
.ends

.subckt input_buffer inp inn outp outn vcc vss ib
bp op vss v = v(vcc) - 0.3 + 0.5 * tanh((v(inp) - v(inn)) / 0.5)
bn on vss v = v(vcc) - 0.3 - 0.5 * tanh((v(inp) - v(inn)) / 0.5)
rp op outp 50
rn on outn 50
cp outp vss 150f
cn outn vss 150f
.ends

.subckt threshold_stage inp inn outp outn sign b6 b5 b4 b3 b2 b1 b0 vcc vdd vss ib
bcode code vss v = (1 - 2 * (v(sign) > 0.6)) * (64 * (v(b6) > 0.6) + 32 * (v(b5) > 0.6)
+ + 16 * (v(b4) > 0.6) + 8 * (v(b3) > 0.6) + 4 * (v(b2) > 0.6) + 2 * (v(b1) > 0.6) + (v(b0) > 0.6))
bp op vss v = v(vcc) - 0.2 + 0.5 * (v(inp) - v(inn) - 2.64m * v(code))
bn on vss v = v(vcc) - 0.2 - 0.5 * (v(inp) - v(inn) - 2.64m * v(code))
rp op outp 50
rn on outn 50
cp outp vss 200f
cn outn vss 200f
.ends

.subckt limiting_amp inp inn outp outn vcc vss ib
bp op vss v = v(vcc) - 0.15 + 0.3 * tanh(10 * (v(inp) - v(inn)) / 0.6)
bn on vss v = v(vcc) - 0.15 - 0.3 * tanh(10 * (v(inp) - v(inn)) / 0.6)
rp op outp 50
rn on outn 50
cp outp vss 300f
cn outn vss 300f
.ends

* state s in volts: follows the data while the clock is high, regenerates while low
.subckt cml_latch dp dn cp cn qp qn vcc vss ib m=3
bs vss s i = 20m * (0.5 + 0.5 * tanh((v(cp) - v(cn)) / 0.03)) * (0.3 * tanh((v(dp) - v(dn)) / 0.04) - v(s))
+ + 2m * (0.5 - 0.5 * tanh((v(cp) - v(cn)) / 0.03)) * (0.3 * tanh(v(s) / 0.02) - v(s))
cs s vss 100f
rs s vss 100meg
bp op vss v = v(vcc) - 0.15 + 0.5 * v(s)
bn on vss v = v(vcc) - 0.15 - 0.5 * v(s)
rp op qp 50
rn on qn 50
cp qp vss 100f
cn qn vss 100f
.ends

.subckt cml_xor ap an bp bn yp yn vcc vss ib
bp op vss v = v(vcc) - 0.15 - 0.15 * tanh((v(ap) - v(an)) / 0.04) * tanh((v(bp) - v(bn)) / 0.04)
bn on vss v = v(vcc) - 0.15 + 0.15 * tanh((v(ap) - v(an)) / 0.04) * tanh((v(bp) - v(bn)) / 0.04)
rp op yp 50
rn on yn 50
cp yp vss 150f
cn yn vss 150f
.ends

.subckt clock_buffer inp inn outp outn vcc vss ib
rtp inp vt 50
rtn inn vt 50
rt1 vcc vt 2k
rt2 vt vss 2k
bp op vss v = v(vcc) - 1.05 + 0.2 * tanh((v(inp) - v(inn)) / 0.05)
bn on vss v = v(vcc) - 1.05 - 0.2 * tanh((v(inp) - v(inn)) / 0.05)
rp op outp 50
rn on outn 50
cp outp vss 150f
cn outn vss 150f
.ends

* master on the clock's high phase, slave on its low phase; rst clears the master
.subckt cml_divider cp cn qp qn qbp qbn rst vcc vss ib
bm vss m i = 20m * (0.5 + 0.5 * tanh((v(cp) - v(cn)) / 0.03)) * (-0.3 * tanh(v(s) / 0.04) - v(m))
+ + 2m * (0.5 - 0.5 * tanh((v(cp) - v(cn)) / 0.03)) * (0.3 * tanh(v(m) / 0.02) - v(m))
+ + 50m * (v(rst) > 0.6) * (-0.3 - v(m))
cm m vss 100f
rm m vss 100meg
bs vss s i = 20m * (0.5 - 0.5 * tanh((v(cp) - v(cn)) / 0.03)) * (0.3 * tanh(v(m) / 0.04) - v(s))
+ + 2m * (0.5 + 0.5 * tanh((v(cp) - v(cn)) / 0.03)) * (0.3 * tanh(v(s) / 0.02) - v(s))
+ + 50m * (v(rst) > 0.6) * (-0.3 - v(s))
cs s vss 100f
rs s vss 100meg
bp op vss v = v(vcc) - 1.05 + 0.5 * v(m)
bn on vss v = v(vcc) - 1.05 - 0.5 * v(m)
bbp obp vss v = v(vcc) - 0.15 + 0.5 * v(m)
bbn obn vss v = v(vcc) - 0.15 - 0.5 * v(m)
rp op qp 50
rn on qn 50
rbp obp qbp 50
rbn obn qbn 50
cp qp vss 100f
cn qn vss 100f
cbp qbp vss 50f
cbn qbn vss 50f
.ends

* out follows the input; q takes out on the rising edge of ck
.subckt cml_to_cmos inp inn ck q out vcc vdd vss ib
bo o vss v = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn)) / 0.03))
ro o out 100
co out vss 100f
bm vss m i = 5m * (v(ck) < v(vdd) / 2) * (v(out) - v(m))
cm m vss 100f
rm m vss 100meg
bs vss s i = 5m * (v(ck) > v(vdd) / 2) * (v(m) - v(s))
cs s vss 100f
rs s vss 100meg
bq qi vss v = v(vdd) * (v(s) > v(vdd) / 2)
rq qi q 500
cq q vss 50f
.ends
