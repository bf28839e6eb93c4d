.. ===========================================================================
.. device_tables.rst       Device figures for first-cut sizing
.. ===========================================================================

Device tables
=============

Every figure on this page comes from the schematic-level sweep of
``tools/device_tables.py``, run with ngspice on the kit's model sections for
each corner of the locked limits (typical, slow, fast, cold). The full tables
are in ``tables/``, one CSV file per device and corner, and each file names the
command and the model sections that made it. Run ``python3
tools/device_tables.py`` from the project root to rebuild all twenty files,
add ``--device`` and ``--corner`` to rebuild one, and add ``--summary`` to print
the figures below as ``name = number`` lines.

The sweeps hold no layout parasitics. Wiring, contact resistance and the
extracted capacitance of a drawn cell come on top.

Method
------

The npn13G2 runs at VCE = 1.0 V with its base swept in 5 mV steps. The window
follows temperature so that the hot corner stays out of thermal runaway.
Self-heating is on, as in the kit's default. fT is f x \|h21\| read where
\|h21\| falls through 10 on an AC sweep from 10 MHz to 1 THz, which is a decade
below fT and far above the beta corner. gm is the real part of y21 at 1 GHz,
above the self-heating pole. The peak-fT current comes from a parabola in
log(IC) through the three highest points. Current densities use the drawn
emitter window of 0.07 um x 0.9 um = 0.063 um² per Nx. The model scales with Nx
alone, and the subcircuit's le and we defaults enter no equation.

The MOS devices run with w = 10 um, ng = 1, source and bulk grounded, at
\|VDS\| = 0.6 V (sg13_lv) or 1.0 V (sg13_hv), with \|VGS\| swept from 0 V to the
corner's vdd (sg13_lv) or vcc (sg13_hv). fT is gm / (2 pi Cgg), taken at 1 MHz
as f x Re(id) / Im(ig) with the drain on AC ground. The saturation voltage is
the model's own vdss, and the tables also give the square-law estimate
2 ID / gm. Rows are read at fixed current densities from 0.1 to 500 uA/um.

npn13G2 at peak fT
------------------

Collector current, fT and VBE at the peak of fT, VCE = 1.0 V, from the
schematic-level sweep of ``tools/device_tables.py``.

======= ==== ========== ========= ======= =============== ======
Corner  Nx   IC (mA)    fT (GHz)  VBE (V) JC (mA/um²)     beta
======= ==== ========== ========= ======= =============== ======
typical 1    2.61       348       0.945   41.5            399
typical 2    5.20       348       0.943   41.3            395
typical 4    10.35      348       0.941   41.1            390
typical 8    20.58      348       0.939   40.8            386
slow    1    2.31       243       0.889   36.6            142
slow    2    4.58       243       0.887   36.4            141
slow    4    9.09       243       0.884   36.1            140
slow    8    18.05      243       0.882   35.8            139
fast    1    2.64       487       0.965   41.8            1360
fast    2    5.25       488       0.964   41.7            1339
fast    4    10.47      488       0.962   41.5            1318
fast    8    20.83      488       0.960   41.3            1297
cold    1    2.48       329       1.014   39.3            430
cold    2    4.93       329       1.012   39.1            424
cold    4    9.80       329       1.010   38.9            418
cold    8    19.51      329       1.008   38.7            412
======= ==== ========== ========= ======= =============== ======

The peak sits near 40 mA/um² at every corner, so a device sized for its tail
current at typical stays close to its peak elsewhere. At cold, VBE at peak fT is
about 1.01 V, which leaves a collector about 0.39 V above its base before VCE
reaches 1.4 V.

sg13_hv_nmos current sink
-------------------------

The reference device of the ``ib`` line, w = 10 um, l = 1 um, at 50 uA
(5 uA/um) and VDS = 1.0 V, from the schematic-level sweep of
``tools/device_tables.py``.

======= ======== ============ ============== =========== ========
Corner  VGS (V)  vdsat (V)    2 ID / gm (V)  gm/ID (/V)  fT (GHz)
======= ======== ============ ============== =========== ========
typical 0.930    0.263        0.319          6.26        1.38
slow    0.956    0.316        0.399          5.02        1.15
fast    0.892    0.233        0.276          7.26        1.53
cold    0.999    0.241        0.291          6.88        1.54
======= ======== ============ ============== =========== ========

At cold, the 0.45 V floor that the interface contract sets for a tail drain
is 0.16 V above the larger of the two saturation estimates. At slow the margin
on the square-law estimate shrinks to 0.05 V.

sg13_lv devices at l = 0.13 um
------------------------------

gm/ID (/V), fT (GHz) and \|VGS\| (V) at \|VDS\| = 0.6 V for four current
densities, from the schematic-level sweep of ``tools/device_tables.py``.

============ ======= =================== =================== =================== ===================
Device       Corner  1 uA/um             10 uA/um            50 uA/um            100 uA/um
============ ======= =================== =================== =================== ===================
sg13_lv_nmos typical 23.7, 2.8, 0.371    13.2, 13.7, 0.499   7.7, 36.7, 0.659    5.6, 51.6, 0.764
sg13_lv_nmos slow    20.6, 2.6, 0.353    11.8, 12.9, 0.498   6.5, 32.2, 0.680    4.5, 42.5, 0.808
sg13_lv_nmos fast    26.5, 3.0, 0.365    14.1, 14.0, 0.484   8.3, 38.1, 0.632    6.2, 55.3, 0.728
sg13_lv_nmos cold    28.7, 3.4, 0.476    14.6, 14.9, 0.590   8.1, 38.6, 0.738    5.8, 53.4, 0.838
sg13_lv_pmos typical 21.1, 2.7, 0.416    10.1, 11.6, 0.572   4.7, 25.6, 0.806    3.0, 31.3, 0.989
sg13_lv_pmos slow    17.5, 2.4, 0.409    8.8, 10.5, 0.591    3.9, 22.1, 0.864    2.3, 25.0, 1.092
sg13_lv_pmos fast    24.3, 3.0, 0.398    11.3, 12.5, 0.535   5.5, 28.5, 0.742    3.7, 37.3, 0.896
sg13_lv_pmos cold    26.2, 3.4, 0.533    11.0, 12.7, 0.668   5.0, 27.3, 0.888    3.1, 33.3, 1.063
============ ======= =================== =================== =================== ===================

At slow, the sg13_lv_pmos needs 1.09 V of gate drive for 100 uA/um, close to
the 1.14 V supply, so CMOS stages on ``vdd`` should be sized nearer 50 uA/um.
