"""Flow numbers from ahv.tech"""

import sys
from pathlib import Path

from ahv import tech


# Tcl variables
def main(path):
    values = {
        "site": tech.SITE_NAME,
        "site_width": tech.SITE_WIDTH,
        "row_height": tech.ROW_HEIGHT,
        "li1_pitch": tech.LI1_PITCH,
        "li1_offset": tech.LI1_OFFSET,
        "met1_pitch": tech.MET1_PITCH,
        "met1_offset": tech.MET1_OFFSET,
        "met2_pitch": tech.MET2_PITCH,
        "met2_offset": tech.MET2_OFFSET,
        "met3_pitch": tech.MET3_PITCH,
        "met3_offset": tech.MET3_OFFSET,
        "met4_pitch": tech.MET4_PITCH,
        "met4_offset": tech.MET4_OFFSET,
        "rail_width": tech.RAIL_WIDTH,
        "tap_cell": tech.TAP_CELL,
        "tap_distance": tech.TAPCELL_DISTANCE,
        "strap_layer": tech.STRAP_LAYER,
        "strap_width": tech.STRAP_WIDTH,
        "strap_pitch": tech.STRAP_PITCH,
        "strap_offset": tech.STRAP_OFFSET,
    }
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as out:
        out.write("# Flow numbers written from ahv.tech\n")
        for name, value in values.items():
            out.write(f"set tech_{name} {value}\n")
    print(f"tech_tcl: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1])
