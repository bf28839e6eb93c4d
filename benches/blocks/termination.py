#!/usr/bin/env python3
# ===========================================================================
# termination.py           Termination resistance over the corners
# ===========================================================================

import frontend
from frontend import CORNERS

DECK = """* termination resistance
{header}
Vcm   vcm 0 2.0
Vp    inp vcm 0.05
Vn    inn vcm -0.05
Xterm inp inn vcm termination
.control
set num_threads=1
op
let rdiff = 0.1 / (-i(vp))
let rleg = 0.05 / (-i(vp))
print rdiff
print rleg
.endc
.end
"""


def main():
    for corner in CORNERS:
        log = frontend.run(DECK.format(header=frontend.header(corner, ["termination"])),
                           "termination", corner)
        figures = frontend.spice.measures(log, ["rdiff", "rleg"])
        frontend.emit(f"termination_diff_{corner}_ohm", figures["rdiff"])
        frontend.emit(f"termination_leg_{corner}_ohm", figures["rleg"])


if __name__ == "__main__":
    frontend.spice.main(main)
