* ===========================================================================
* bias.sp                  Bandgap, replica loops and pad common mode
* ===========================================================================
*
* The kit's model computes every MOS junction area and perimeter from w and
* ng, so no as, ad, ps or pd is given.
*
* The reference current flows into iref from outside (the bench sources
* 50 uA from vcc). It biases the two error amplifiers and starts the
* bandgap, and nothing else follows it.
*
* The bandgap is a current-mode core with diode-connected HBTs, so every
* HBT in it sits at VCE = VBE. Its branch current is V_BG / R2 with all of
* its resistors rppd, and vref = 1.2 V is that current into a third rppd.
*
* The ib line carries 0.2 V of that reference (the tap nx) over a 2 kohm
* rsil, halved into the 10u/1u reference device. Every tail sized
* 10u x I / 50 uA at l=1u therefore carries I at typical and scales with
* 1 / rsil at the other corners, so any tail current into an rsil load or
* bias resistor drops a fixed share of vref.
*
* The DAC reference is a replica of one input-buffer half-circuit pair at a
* quarter of its size (Nx=1 at 0.75 mA, four 31.5 ohm emitter resistors in
* series) with a base difference dV taken from the ib line through rsil.
* The collector difference dV / (4 (R_E + r_e + RE)) sets idac, twelve DAC
* units. The pad step is then 2 R_shift I_u / buffer gain = dV R_shift /
* (24 R_L), which holds only resistor ratios and vref.
*
* vcm is the pad common mode, vcc - 1.3 V. The link is AC coupled on the
* board, so the termination passes no DC current into vcm and the follower
* only supplies the input buffer's base currents. Its base drop runs on the
* bandgap current (V_BG over rppd), through rsil and rppd in parallel. The
* rsil share rises with temperature against the follower's VBE slope.

.subckt bias iref ib idac vcm vcc vss

* ---------------------------------------------------------------------------
* Reference current
* ---------------------------------------------------------------------------

* reference diode
* w=10u l=1u at 50 uA, as the tails' own reference device. It sits on the
* pin itself, because a resistor between an ideal source and the diode
* left the operating point of the latch bench unsolved.
Xmir   iref iref vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=1

* amplifier tails
Xmia   ntp  iref vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=1
Xpta   ntp  ntp  vcc  vcc  sg13_hv_pmos w=10u l=1u ng=1 m=1
* 4u/1u: 20 uA each
Xpt1   nt1  ntp  vcc  vcc  sg13_hv_pmos w=4u l=1u ng=1 m=1
Xpt2   nt2  ntp  vcc  vcc  sg13_hv_pmos w=4u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* Bandgap core
* ---------------------------------------------------------------------------

* branch sources
* 4u/2u: 33 uA a branch at typical, l=2u for the mirror's drain error
Xpc1   na   ngc  vcc  vcc  sg13_hv_pmos w=4u l=2u ng=1 m=1
Xpc2   nb   ngc  vcc  vcc  sg13_hv_pmos w=4u l=2u ng=1 m=1
Xpc3   vref ngc  vcc  vcc  sg13_hv_pmos w=4u l=2u ng=1 m=1
Xpcd   ngc  ngc  vcc  vcc  sg13_hv_pmos w=4u l=2u ng=1 m=1
* second stage: the error amplifier sets the branch current through it
Xnc2   ngc  no1  vss  vss  sg13_hv_nmos w=2u l=1u ng=1 m=1

* diodes, 1 : 8
Xqa    na   na   vss  vss  npn13G2 Nx=1
Xqb    nq   nq   vss  vss  npn13G2 Nx=8
* R1 5.3 kohm: VT ln 8 / R1 = 10 uA
Xr1    nb   nq   vss       rppd w=1u l=20u
* R2 32 kohm: R2 / R1 = 6 cancels the VBE slope at 10 uA
Xr2a   na   vss  vss       rppd w=1u l=122u
Xr2b   nb   vss  vss       rppd w=1u l=122u

* error amplifier
* hv pmos pair: inputs sit at VBE, 0.55 V at 125 C
Xpa1   nl1  na   nt1  vcc  sg13_hv_pmos w=4u l=1u ng=1 m=1
Xpa2   no1  nb   nt1  vcc  sg13_hv_pmos w=4u l=1u ng=1 m=1
Xna1   nl1  nl1  vss  vss  sg13_hv_nmos w=2u l=2u ng=1 m=1
Xna2   no1  nl1  vss  vss  sg13_hv_nmos w=2u l=2u ng=1 m=1
* 1 pF: dominant pole of the loop
Xco1   no1  vss            cap_cmim w=26u l=26u

* output
* 36 kohm in all: 1.2 V at 33 uA, tapped at 0.2 V for the ib loop
Xr3a   vref nx   vss       rppd w=1u l=116u
Xr3b   nx   vss  vss       rppd w=1u l=23u

* start-up
* The core also rests with no current, its diodes off and both inputs at
* zero. Close to that state the loop's own drive is below the amplifier's
* offset, so the start-up holds the second stage on until na passes the VBE
* of xqs, a diode at about a twentieth of xqa's current, where the core's
* own drive is 19 to 30 mV over the corners. Its inputs are gates, so the
* core's DC point does not see it.
* 1u/10u: 0.5 uA from the tail mirror
Xprs   nrs  ntp  vcc  vcc  sg13_hv_pmos w=1u l=10u ng=1 m=1
Xqs    nrs  nrs  vss  vss  npn13G2 Nx=1
* comparator: 5.8 uA tail, 2.9 uA sunk at nsh
* 10u/1u pair: running, na sits 55 to 117 mV above nrs and xps1 carries
* 1.3 to 1.9 uA, so nsh stays low
Xpst   nts  ntp  vcc  vcc  sg13_hv_pmos w=1u l=1u ng=1 m=1
Xps1   nsh  na   nts  vcc  sg13_hv_pmos w=10u l=1u ng=1 m=1
Xps2   vss  nrs  nts  vcc  sg13_hv_pmos w=10u l=1u ng=1 m=1
Xnss   nsh  iref vss  vss  sg13_hv_nmos w=1u l=2u ng=1 m=1
* inverter: nsh high pulls nsu down against 0.5 uA
Xpsp   nsu  ntp  vcc  vcc  sg13_hv_pmos w=1u l=10u ng=1 m=1
Xnsi   nsu  nsh  vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=1
* nsu low switches 40 uA into no1, twice the amplifier's tail, and with no
* iref there is none
Xpsl   nsl  ntp  vcc  vcc  sg13_hv_pmos w=8u l=1u ng=1 m=1
Xpsu   no1  nsu  nsl  vcc  sg13_hv_pmos w=2u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* ib loop
* ---------------------------------------------------------------------------

* error amplifier, as the core's
Xpb1   nl2  nx   nt2  vcc  sg13_hv_pmos w=4u l=1u ng=1 m=1
Xpb2   no2  nrx  nt2  vcc  sg13_hv_pmos w=4u l=1u ng=1 m=1
Xnb1   nl2  nl2  vss  vss  sg13_hv_nmos w=2u l=2u ng=1 m=1
Xnb2   no2  nl2  vss  vss  sg13_hv_nmos w=2u l=2u ng=1 m=1
Xco2   no2  vss            cap_cmim w=26u l=26u

* 0.2 V over 2 kohm rsil: 100 uA at typical
* 20u/1u: low VGS, the amplifier output tops out near 1.3 V
Xmx    ngx  no2  nrx  vss  sg13_hv_nmos w=20u l=1u ng=1 m=1
Xrx    nrx  vss  vss       rsil w=0.5u l=147u

* ib line
Xpxd   ngx  ngx  vcc  vcc  sg13_hv_pmos w=10u l=1u ng=1 m=2
* half of 100 uA into the reference device
Xpxi   ib   ngx  vcc  vcc  sg13_hv_pmos w=10u l=1u ng=1 m=1
Xmib   ib   ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=1
* 2 pF holds ib against the tails' drain kick-back
Xcib   ib   vss            cap_cmim w=36u l=37u

* ---------------------------------------------------------------------------
* DAC reference
* ---------------------------------------------------------------------------

* base string
* 200 uA from ib: bases 1.05 V below vcc, so the pair's VCE stays near 0.7 V
Xrst   vcc  nb1  vss       rsil w=0.5u l=350u
* dV = 38.6 mV at 200 uA, for a 1.32 mV pad step
Xrsd   nb1  nb2  vss       rsil w=2u l=50u
Xmsd   nb2  ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=4

* replica pair
* Nx=1 at 0.75 mA: the buffer's Nx=4 at 3 mA, same current density
Xq1    nc1  nb1  ne1  vss  npn13G2 Nx=1
Xq2    nc2  nb2  ne2  vss  npn13G2 Nx=1
* four of the buffer's own 31.5 ohm emitter resistors in series a side
Xre1a  ne1  n1a  vss       rsil w=2u l=7.8u
Xre1b  n1a  n1b  vss       rsil w=2u l=7.8u
Xre1c  n1b  n1c  vss       rsil w=2u l=7.8u
Xre1d  n1c  nrt  vss       rsil w=2u l=7.8u
Xre2a  ne2  n2a  vss       rsil w=2u l=7.8u
Xre2b  n2a  n2b  vss       rsil w=2u l=7.8u
Xre2c  n2b  n2c  vss       rsil w=2u l=7.8u
Xre2d  n2c  nrt  vss       rsil w=2u l=7.8u
* 1.5 mA: a quarter of the buffer's 6 mA tail
Xmrt   nrt  ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=30

* difference current
* 80u/0.5u at 11 uA/um: VSG 1.2 V keeps the collectors low
Xpr1   nc1  nc1  vcc  vcc  sg13_hv_pmos w=80u l=0.5u ng=8 m=1
Xpr2   nc2  nc1  vcc  vcc  sg13_hv_pmos w=80u l=0.5u ng=8 m=1
* I1 - I2 leaves nc2 through a common-gate pmos into the DAC reference
Xpf    idac nfg  nc2  vcc  sg13_hv_pmos w=40u l=0.5u ng=4 m=1
* twelve DAC units, diode connected: 16.5 uA a unit at typical
Xmdac  idac idac vss  vss  sg13_hv_nmos w=3.14u l=1u ng=1 m=12
* 2 pF holds idac against the DAC sinks' drain kick-back
Xcdac  idac vss            cap_cmim w=36u l=37u

* folding gate
* Two diodes at the densities of Xpr1 and Xpf put nc2 at the voltage of
* nc1, so both mirror halves see the same drain voltage.
Xpg1   ng1  ng1  vcc  vcc  sg13_hv_pmos w=4.5u l=0.5u ng=1 m=1
Xpg2   nfg  nfg  ng1  vcc  sg13_hv_pmos w=10u l=0.5u ng=1 m=1
Xmg    nfg  ib   vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=1

* ---------------------------------------------------------------------------
* Pad common mode
* ---------------------------------------------------------------------------

* bandgap current line
* 6.3u/2u: 52 uA at typical into a 10u/1u diode
Xpcm   nbg  ngc  vcc  vcc  sg13_hv_pmos w=6.3u l=2u ng=1 m=1
Xmbg   nbg  nbg  vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=1

* follower base drop
* 520 uA drops 0.42 V at typical, 24 % of it through rsil
Xmvb   nvb  nbg  vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=10
Xrvs   vcc  nvb  vss       rsil w=0.5u l=235u
Xrvp   vcc  nvb  vss       rppd w=1u l=3.7u
* 0.5 pF to vcc holds the base on vcc above 400 MHz, bottom plate on vcc
Xcvb   nvb  vcc            cap_cmim w=18u l=18u

* common-mode follower
* Nx=2 at 1 mA: 0.5 mA per unit, 48 ohm out
Xqf    ncf  nvb  vcm  vss  npn13G2 Nx=2
Xmvf   vcm  nbg  vss  vss  sg13_hv_nmos w=10u l=1u ng=1 m=20
* 200 ohm drops 0.2 V so the follower VCE stays near 1.15 V at -40 C
Xrcf   vcc  ncf  vss       rsil w=1u l=27.6u
Xccf   ncf  vss            cap_cmim w=18u l=18u
* 5 pF: 6.4 ohm at 5 GHz at the centre tap
Xcvcm  vcm  vss            cap_cmim w=58u l=58u

* ---------------------------------------------------------------------------
* Bias lines across the slice
* ---------------------------------------------------------------------------

* ib reaches every block, about 1.5 mm of Metal2 at 0.1 fF/um
Cwib   ib   vss  150f
* idac reaches both threshold stages
Cwidac idac vss  150f
* vcm runs about 300 um to the termination
Cwvcm  vcm  vss  30f

.ends bias
