* ===========================================================================
* monitor_sampler.sp       Word-clock sampler of a held flip-flop output
* ===========================================================================
*
* The kit's MOS model computes every MOS junction area and perimeter from w
* and ng, so no as, ad, ps or pd is given. Sizes cite the project's device
* tables at the typical corner (HBT VCE 1 V, hv |VDS| 1 V, lv |VDS| 0.6 V)
* and the cold corner where the headroom is least.

.subckt monitor_sampler dp dn ck q vcc vdd vss ib

* ---------------------------------------------------------------------------
* Sampling latch
* ---------------------------------------------------------------------------
* The latch tracks dp - dn while ck is low and holds from the rising edge of
* ck. Its sampling current is cut from above by a switch on ckb, so tracking
* ends one inverter delay after ck crosses. Its hold current is let through
* from below by an lv switch on ck, which acts at once because the hold
* sink's drain already sits on eh.

* loads
* rsil w=0.5u l=171u: 2.4 kohm, 0.24 V at 100 uA, which forward biases an on
* sampling device's collector junction less than the 0.3 V of the CML latches
XRlp     vcc   lp    vss   rsil  w=0.5u l=171u
XRln     vcc   ln    vss   rsil  w=0.5u l=171u

* sampling pair
* Nx=1 at 100 uA: fT 96 GHz, and 2 to 5 fF on each flip-flop output
XQsp     ln    dp    es    vss   npn13G2  Nx=1
XQsn     lp    dn    es    vss   npn13G2  Nx=1

* hold pair
* Nx=1: gm 1.8 mS a side at balance, loop gain 4 with the 2.4 kohm loads
XQhp     ln    lp    eh    vss   npn13G2  Nx=1
XQhn     lp    ln    eh    vss   npn13G2  Nx=1

* sampling current
* w=20u l=0.45u: 5 uA/um, VGS 0.80 V (0.89 V cold), which leaves the sink
* 0.25 V at cold with ckb at vdd
XMs      es    ckb   ts    vss   sg13_hv_nmos w=20u l=0.45u ng=4 m=1
* m=2: two reference units, 100 uA
XMst     ts    ib    vss   vss   sg13_hv_nmos w=10u l=1u ng=1 m=2

* hold current
* l=0.45u: fT 4 GHz against 1.4 GHz for l=1u at the reference density. A
* 1u hold sink let the latch's state decay for 100 ps before it regenerated.
* w=6u: 0.23 V held at typical and 0.16 V at slow, because its ratio to the
* 1u reference moves with the corner
XMht     eh    ib    th    vss   sg13_hv_nmos w=6u l=0.45u ng=1 m=1
* lv: th sits a VGS below ib, 0.3 V at most
XMh      th    ck    vss   vss   sg13_lv_nmos w=2u l=0.13u ng=1

* idle-pair bleeds
* An idle pair's emitter floated 0.4 V above its active level, and the hold
* pair then took 150 ps to pull it down and regenerate. 5 uA keeps it near.
* The hold pair's bleed runs through XMht, so th has a set point while XMh
* is off.
XMbs     es    ib    vss   vss   sg13_hv_nmos w=1u l=1u ng=1 m=1
XMbh     th    ib    vss   vss   sg13_hv_nmos w=1u l=1u ng=1 m=1

* switch driver, also the flip-flop's inverted clock
* w=4u: ckb falls across the 20u switch gate in 30 ps; with XMh and the
* clock stage about 8 fF on ck at 0.57 and 0.45 fF/um of lv gate
XMkn     ckb   ck    vss   vss   sg13_lv_nmos w=4u l=0.13u ng=2
XMkp     ckb   ck    vdd   vdd   sg13_lv_pmos w=8u l=0.13u ng=4

* ---------------------------------------------------------------------------
* Crossing to vdd
* ---------------------------------------------------------------------------
* The held state is read while ck is high, so the pair's tail is let through
* only then. Its mirrors land in lv NMOS diodes, which hold sp and sn below
* 0.8 V, so no lv device sees vcc.

* followers
* Nx=1 at 5 uA; collectors on vcc give VCE = VBE + swing, 1.1 V at cold
XQfp     vcc   lp    fp    vss   npn13G2  Nx=1
XQfn     vcc   ln    fn    vss   npn13G2  Nx=1
* w=1u: a tenth of a reference unit, 5 uA
XMfp     fp    ib    vss   vss   sg13_hv_nmos w=1u l=1u ng=1 m=1
XMfn     fn    ib    vss   vss   sg13_hv_nmos w=1u l=1u ng=1 m=1

* pair into hv PMOS mirrors
* Nx=1: the held swing of 0.2 V or more steers all of the 10 uA tail
XQcp     cp    fp    ct    vss   npn13G2  Nx=1
XQcn     cn    fn    ct    vss   npn13G2  Nx=1
* w=2u: 10 uA
XMct     ct    ib    tc    vss   sg13_hv_nmos w=2u l=1u ng=1 m=1
* lv: tc sits below ib by the tail's VGS at the bleed
XMc      tc    ck    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
* w=0.5u: 2.5 uA through the tail while XMc is off, so that every node of
* the crossing has a set point; with x and ct floating the sampler's
* operating point needed source stepping
XMbc     tc    ib    vss   vss   sg13_hv_nmos w=0.5u l=1u ng=1 m=1
* w=4u l=0.45u: 2.5 uA/um, VSG 0.86 V, which keeps the pair's collector at
* or above its base without a level shift behind the followers
XMdp     cp    cp    vcc   vcc   sg13_hv_pmos w=4u l=0.45u ng=1
XMop     sp    cp    vcc   vcc   sg13_hv_pmos w=4u l=0.45u ng=1
XMdn     cn    cn    vcc   vcc   sg13_hv_pmos w=4u l=0.45u ng=1
XMon     sn    cn    vcc   vcc   sg13_hv_pmos w=4u l=0.45u ng=1

* current comparator
* w=0.3u: 40 uA/um at most, VGS 0.63 V
XMsp     sp    sp    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsp2    pg    sp    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
* w=0.6u: the PMOS diode at half the NMOS density
XMpg     pg    pg    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpu     x     pg    vdd   vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.3u: as XMsp, the dn side's pull-down of x
XMsn     sn    sn    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpd     x     sn    vss   vss   sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Flip-flop on the falling edge of ck
* ---------------------------------------------------------------------------
* The master takes x while the latch holds and closes as the crossing turns
* off, before x can move. q then holds from one falling edge to the next,
* across the rising edge on which the logic reads it.

* clock
* w=0.5u: ckd is ckb inverted, so both phases follow ck within one stage
XMcn     ckd   ckb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcp     ckd   ckb   vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1

* master, open while ck is high
* w=0.3u: pass gate halves and inverter, x moves only once a word
XMm1n    x     ckd   m     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMm1p    x     ckb   m     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMm2n    mb    m     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMm2p    mb    m     vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, the feedback only holds m
XMm3n    mf    mb    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMm3p    mf    mb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMm4n    mf    ckb   m     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMm4p    mf    ckd   m     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* slave, open while ck is low
* w=0.3u: as the master
XMs1n    mb    ckb   s     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs1p    mb    ckd   s     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs2n    sb    s     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs2p    sb    s     vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* w=0.15u: minimum, the feedback only holds s
XMs3n    sf    sb    vss   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs3p    sf    sb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs4n    sf    ckd   s     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs4p    sf    ckb   s     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1

* output
* w=0.6u: half of vdd across 10 fF of wire and logic input in 25 ps
XMqn     q     s     vss   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
XMqp     q     s     vdd   vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends monitor_sampler
