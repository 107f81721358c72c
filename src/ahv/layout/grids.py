"""Placement and routing grids"""

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from ahv import tech
from ahv.layout.templates import nm

# One site a step
placement = PlacementGrid(
    name="ahv_site",
    vgrid=OneDimGrid(name="site_x", scope=[0, nm(tech.SITE_WIDTH)], elements=[0]),
    hgrid=OneDimGrid(name="site_y", scope=[0, nm(tech.ROW_HEIGHT)], elements=[0]),
)

# Vertical li1 over horizontal met1
routing = RoutingGrid(
    name="li1_met1",
    vgrid=OneDimGrid(name="li1_x", scope=[0, nm(tech.LI1_PITCH)], elements=[nm(tech.LI1_OFFSET)]),
    hgrid=OneDimGrid(name="met1_y", scope=[0, nm(tech.MET1_PITCH)], elements=[nm(tech.MET1_OFFSET)]),
    vwidth=np.array([170]),
    hwidth=np.array([140]),
    vextension=np.array([0]),
    hextension=np.array([0]),
    vlayer=np.array([["li1", "drawing"]]),
    hlayer=np.array([["met1", "drawing"]]),
    pin_vlayer=np.array([["li1", "pin"]]),
    pin_hlayer=np.array([["met1", "pin"]]),
    viamap=None,
)


def li1_track_x(index):
    """Return the x (nm) of li1 track index."""
    return int(routing[index, 0][0])


def met1_track_y(index):
    """Return the y (nm) of met1 track index."""
    return int(routing[0, index][1])


def is_li1_track(x):
    """Tell whether x (nm) lies on an li1 track."""
    return int(routing[routing.mn(np.array([x, 0]))[0], 0][0]) == x


def crossings(x0, y0, x1, y1):
    """Count the met1 tracks whose mcon on an li1 track fits inside a rectangle (nm)."""
    tracks_x = [x for x in range(nm(tech.LI1_OFFSET), x1 + 1, nm(tech.LI1_PITCH))
                if x0 + 85 <= x <= x1 - 85]
    tracks_y = [y for y in (met1_track_y(i) for i in range(tech.MET1_TRACKS))
                if y0 <= y - 85 and y + 85 <= y1]
    return len(tracks_y) if tracks_x else 0
