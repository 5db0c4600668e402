"""Kit set-up and layer numbers shared by the layout scripts (IHP SG13G2, units um)."""

import os
import sys

import klayout.db as db

_KIT = os.environ["KLAYOUT_PATH"]
sys.path += [os.path.join(_KIT, "python"), os.path.join(_KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# GDS layer and datatype of every layer the scripts draw: drawing 0, pin 2, text 25
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
    "m1text": (8, 25), "m3text": (30, 25),
}


def new_layout():
    """An empty layout in the kit's database unit."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout
