* threshold stage -3 dB bandwidth at codes 0, +-64 and +-127
* ===========================================================================
* stage_bandwidth.sp       Threshold-stage bandwidth over five codes
* ===========================================================================

.include $ROOT/cells/bias.sp

* supplies and bias
Vcc    vcc   0  {vcc}
Vdd    vdd   0  {vdd}
Vref   vref  0  {vcc}
Iref   vref  iref 50u
Xbias  iref  ib  idac vcm vcc 0 bias

* Input buffer output: common mode 0.3 V below vcc, behind its 100 ohm load
* and the two ladder sections (217 and 321 ohm) on each side.
Vcm    cm    0  {vcc - 0.3}
Vd     vd    0  dc 0 ac 1
Ep     sp    cm vd 0 0.5
En     sn    cm vd 0 -0.5
Rsp    sp    inp 638
Rsn    sn    inn 638

* code levels, set from the vdd node's level in the control block
Vsign  sign  0  dc 0
Vb6    b6    0  dc 0
Vb5    b5    0  dc 0
Vb4    b4    0  dc 0
Vb3    b3    0  dc 0
Vb2    b2    0  dc 0
Vb1    b1    0  dc 0
Vb0    b0    0  dc 0

* stage and the limiting amplifier's input as its load
Xstage inp inn outp outn sign b6 b5 b4 b3 b2 b1 b0 vcc vdd 0 ib idac threshold_stage
Clp    outp  0  40f
Cln    outn  0  40f

* The bias cell's operating point at the fast corner fails from a cold
* start unless every node has a path to ground. 1 Tohm moves nothing.
.options rshunt=1e12

.control
set num_threads=1

* Each code is balanced first: a DC sweep of the input finds the level at
* which the outputs cross, and the AC run is made there, because at +-127
* the threshold lies 0.34 V off zero, far outside the pair's linear range.
* The windows hold 2.64 mV a code within +-25 %. The extraction carries
* capacitance only, so the balance is the schematic's, and a threshold
* outside its window fails the measure and voids the run.
* code 0
dc vd -0.04 0.04 0.02
let level = v(vdd)[0]
set high = "$&level"
let vo = v(outp) - v(outn)
meas dc balance when vo=0
alter vd dc = $&balance
ac dec 10 100meg 100g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let limit = gain[0] - 3
meas ac band when gain=$&limit fall=1
set bw_0 = "$&band"

* code +64
alter vb6 dc = $high
dc vd 0.12 0.22 0.02
let vo = v(outp) - v(outn)
meas dc balance when vo=0
alter vd dc = $&balance
ac dec 10 100meg 100g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let limit = gain[0] - 3
meas ac band when gain=$&limit fall=1
set bw_p64 = "$&band"

* code -64
alter vsign dc = $high
dc vd -0.22 -0.12 0.02
let vo = v(outp) - v(outn)
meas dc balance when vo=0
alter vd dc = $&balance
ac dec 10 100meg 100g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let limit = gain[0] - 3
meas ac band when gain=$&limit fall=1
set bw_m64 = "$&band"

* code -127
alter vb5 dc = $high
alter vb4 dc = $high
alter vb3 dc = $high
alter vb2 dc = $high
alter vb1 dc = $high
alter vb0 dc = $high
dc vd -0.42 -0.26 0.02
let vo = v(outp) - v(outn)
meas dc balance when vo=0
alter vd dc = $&balance
ac dec 10 100meg 100g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let limit = gain[0] - 3
meas ac band when gain=$&limit fall=1
set bw_m127 = "$&band"

* code +127
alter vsign dc = 0
dc vd 0.26 0.42 0.02
let vo = v(outp) - v(outn)
meas dc balance when vo=0
alter vd dc = $&balance
ac dec 10 100meg 100g
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let limit = gain[0] - 3
meas ac band when gain=$&limit fall=1
set bw_p127 = "$&band"

* least bandwidth, GHz
let bands = vector(5)
let bands[0] = $bw_0
let bands[1] = $bw_p64
let bands[2] = $bw_m64
let bands[3] = $bw_m127
let bands[4] = $bw_p127
let least = vecmin(bands) / 1e9
let code0 = bands[0] / 1e9
echo "bw_code0_ghz = $&code0"
echo "bw_min_ghz = $&least"
.endc
.end
