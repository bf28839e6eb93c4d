* ===========================================================================
* rx_pad.sp                Receiver input pad with ESD diodes
* ===========================================================================
*
* The pad carries 200 fF at 0 V bias in the typical corner. The kit's two
* 2 kV diodes give 63.5 fF of that (30.5 fF to vcc, 33.0 fF to vss). The pad
* metal, the stacked metals under it and the run to the diodes are one lumped
* wire estimate, Cwpad, because the kit's bondpad model is empty and a cap_cmim
* would be a drawn device that the pad does not hold.
*
* At the working bias (pad at vcc - 1.3 V) both diodes are reverse biased and
* the pad falls to about 180 fF.

.subckt rx_pad pad vcc vss

* ESD clamps
* 2 kV diodes: the kit's smallest pair with the HBM rating of the pads
Xesdvdd  vcc pad vss  diodevdd_2kv
Xesdvss  vcc pad vss  diodevss_2kv

* pad metal
* 80 x 80 um TopMetal2 pad with its metal stack and 40 um to the diodes,
* set to fill the 200 fF budget beside the diodes at 0 V
Cwpad    pad vss      136.5f

.ends rx_pad
