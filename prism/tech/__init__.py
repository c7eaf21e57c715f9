"""laygo2 technology module for sky130A: layers, grids, rules and MOS templates.

Coordinates are integers in nanometres. The GDS writer scales them by 1e-3 to microns.
"""

import numpy as np

import laygo2.object.grid as grids
from laygo2.object.database import GridLibrary, TemplateLibrary

from . import mos
from .rules import RULES

UNIT = 1e-3  # um per database unit

# (name, purpose) -> (GDS layer, datatype), as the kit's layer table gives them
LAYERS = {
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon1", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("nwell", "drawing"): (64, 20),
    ("nwell", "pin"): (64, 16),
    ("nwell", "label"): (64, 5),
    ("pwell", "pin"): (122, 16),
    ("pwell", "label"): (64, 59),
    ("hvtp", "drawing"): (78, 44),
    ("lvtn", "drawing"): (125, 44),
    ("areaid.standardc", "drawing"): (81, 4),
    ("prBoundary", "boundary"): (235, 4),
}

# template geometry
SITE_WIDTH = 460
ROW_HEIGHT = 2720
CELL_HEIGHT = 2 * ROW_HEIGHT
TRACK_X0, TRACK_X = 230, 460  # li1 vertical tracks
TRACK_Y0, TRACK_Y = 170, 340  # li1 horizontal tracks
MET1_TRACK0, MET1_TRACK = 170, 340


def li1_track_x(index):
    return TRACK_X0 + TRACK_X * index


def li1_track_y(index):
    return TRACK_Y0 + TRACK_Y * index


def on_li1_track_x(x):
    return (x - TRACK_X0) % TRACK_X == 0


def on_li1_track_y(y):
    return (y - TRACK_Y0) % TRACK_Y == 0


def _placement_grid():
    return grids.PlacementGrid(
        name="placement",
        vgrid=grids.OneDimGrid(name="vgrid", scope=[0, SITE_WIDTH], elements=[0]),
        hgrid=grids.OneDimGrid(name="hgrid", scope=[0, ROW_HEIGHT], elements=[0]),
    )


def _routing_grid(name, layer, x0, x_pitch, y0, y_pitch, width):
    vgrid = grids.OneDimGrid(name=name + "_v", scope=[x0, x0 + x_pitch], elements=[0])
    hgrid = grids.OneDimGrid(name=name + "_h", scope=[y0, y0 + y_pitch], elements=[0])
    layer = [layer, "drawing"]
    return grids.RoutingGrid(
        name=name,
        vgrid=vgrid,
        hgrid=hgrid,
        vwidth=grids.CircularMapping([width]),
        hwidth=grids.CircularMapping([width]),
        vextension=grids.CircularMapping([0]),
        hextension=grids.CircularMapping([0]),
        vlayer=grids.CircularMapping([layer], dtype=object),
        hlayer=grids.CircularMapping([layer], dtype=object),
        pin_vlayer=grids.CircularMapping([[layer[0], "pin"]], dtype=object),
        pin_hlayer=grids.CircularMapping([[layer[0], "pin"]], dtype=object),
        viamap=grids.CircularMappingArray(elements=np.array([[None]]), dtype=object),
        primary_grid="vertical",
        xcolor=grids.CircularMapping(["not MPT"], dtype=object),
        ycolor=grids.CircularMapping(["not MPT"], dtype=object),
    )


def load_grids():
    library = GridLibrary(name="prism_grids")
    library.append(_placement_grid())
    library.append(_routing_grid("li1", "li1", TRACK_X0, TRACK_X, TRACK_Y0, TRACK_Y,
                                 RULES["li1.width"]))
    library.append(_routing_grid("met1", "met1", MET1_TRACK0, MET1_TRACK, MET1_TRACK0, MET1_TRACK,
                                 RULES["met1.width"]))
    return library


def load_templates():
    library = TemplateLibrary(name="prism_templates")
    library.append(mos.template("nmos", "n"))
    library.append(mos.template("pmos", "p"))
    return library


def gds_layer(layer):
    try:
        return LAYERS[tuple(layer)]
    except KeyError:
        raise KeyError(f"layer {layer!r} is not in the sky130A layer map") from None
