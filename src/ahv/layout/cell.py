"""Row cell frame and GDS export"""

import gdstk
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Rect, VirtualInstance

from ahv import tech
from ahv.layout import grids
from ahv.layout.layers import LABELS, PINS, gds_layer
from ahv.layout.templates import LI_ENCLOSE_LICON, LICON, LayoutError, nm

MCON = 170
MET1_ENCLOSE_MCON = 60
MET1_WIRE = 230
NPC_BOTTOM = 1650
NPC_TOP = 2020
NPC_ENCLOSE_LICON = 100
POLY_CONTACT_BOTTOM = 1750
SIGNAL_TRACKS = [index for index in range(tech.MET1_TRACKS)
                 if grids.met1_track_y(index) in {nm(y) for y in tech.signal_tracks()}]


class CellLayout:
    """One row cell: the frame, its devices and wires, and its pins."""

    def __init__(self, name, sites):
        if not isinstance(sites, (int, float)) or sites != int(sites) or sites < 1:
            raise LayoutError(f"{name}: width of {sites} sites is not a whole, positive number of sites")
        self.name = name
        self.sites = int(sites)
        self.width = int(grids.placement[self.sites, 0][0])
        self.height = nm(tech.ROW_HEIGHT)
        self.design = Design(name=name, libname="ahv")
        self.pins = []
        self.labels = []
        self.count = 0

    # Drawing
    def rect(self, layer, x0, y0, x1, y1):
        """Draw one rectangle (nm)."""
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {x0},{y0} {x1},{y1}")
        self.count += 1
        self.design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"],
                                name=f"r{self.count}"))

    def place(self, instance):
        """Add a template instance."""
        self.count += 1
        instance.name = f"i{self.count}"
        self.design.append(instance)
        return instance

    def frame(self, hvntm=True):
        """Draw rails, wells, implants and the boundary."""
        width, height = self.width, self.height
        rail = nm(tech.RAIL_WIDTH) // 2
        li_rail = nm(tech.RAIL_LI1_WIDTH) // 2
        self.rect("prboundary", 0, 0, width, height)
        for edge in (0, height):
            self.rect("met1", 0, edge - rail, width, edge + rail)
            self.rect("li1", 0, edge - li_rail, width, edge + li_rail)
            for site in range(self.sites):
                x = int(grids.placement[site, 0][0]) + nm(tech.SITE_WIDTH) // 2
                self.rect("mcon", x - MCON // 2, edge - MCON // 2, x + MCON // 2, edge + MCON // 2)
        past = nm(tech.HVI_PAST_SIDE)
        self.rect("hvi", -past, 0, width + past, height)
        past = nm(tech.NWELL_PAST_SIDE)
        self.rect("nwell", -past, nm(tech.NWELL_BOTTOM), width + past, height)
        if hvntm:
            past = nm(tech.HVNTM_PAST_SIDE)
            self.rect("hvntm", -past, nm(tech.HVNTM_BOTTOM), width + past, nm(tech.HVNTM_TOP))
        self.pin("VGND", "met1", 0, -rail, width, rail)
        self.pin("VPWR", "met1", 0, height - rail, width, height + rail)

    def implants(self, psdm_low=None, nsdm_high=None):
        """Draw the implants; a tap cell moves the edges around its taps."""
        width, height = self.width, self.height
        strip = nm(tech.PSDM_GROUND_STRIP)
        low = psdm_low if psdm_low else strip
        high = nsdm_high if nsdm_high else height
        self.rect("psdm", 0, -strip, width, low)
        self.rect("nsdm", 0, low, width, nm(tech.NSDM_TOP))
        self.rect("psdm", 0, nm(tech.PSDM_BOTTOM), width, high)
        if high < height:
            self.rect("nsdm", 0, high, width, height)

    def npc(self):
        """Open the nitride over the poly contacts."""
        self.rect("npc", 0, NPC_BOTTOM, self.width, NPC_TOP)

    def poly_contact(self, x, bottom=POLY_CONTACT_BOTTOM):
        """Contact a 0.5 um gate column at x from li1, in the gap between the rows."""
        self.rect("licon1", x - 85, bottom, x + 85, bottom + 170)

    def gate_contact(self, x, bottom, track=None, npc=False):
        """Contact a gate column at x with an li1 pad, stretched over the mcon of a met1 track if one is
        named, and with its own nitride cut if asked; return the pad's y span."""
        self.poly_contact(x, bottom)
        low, high = bottom - LI_ENCLOSE_LICON, bottom + LICON + LI_ENCLOSE_LICON
        if track is not None:
            y = grids.met1_track_y(track)
            low, high = min(low, y - MCON // 2), max(high, y + MCON // 2)
        self.li1(x, low, high)
        if npc:
            self.rect("npc", x - LICON // 2 - NPC_ENCLOSE_LICON, bottom - NPC_ENCLOSE_LICON,
                      x + LICON // 2 + NPC_ENCLOSE_LICON, bottom + LICON + NPC_ENCLOSE_LICON)
        return low, high

    def li1(self, x, y0, y1):
        """Run a vertical li1 wire on x from y0 to y1 (nm)."""
        self.rect("li1", x - LICON // 2, y0, x + LICON // 2, y1)

    def mcon(self, x, y):
        """Join li1 to met1 at a point, with the met1 pad."""
        self.rect("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2)

    def met1(self, x0, x1, y):
        """Run met1 along a track between two mcons."""
        half = MET1_WIRE // 2
        self.rect("met1", x0 - MCON // 2 - MET1_ENCLOSE_MCON, y - half,
                  x1 + MCON // 2 + MET1_ENCLOSE_MCON, y + half)

    def reach(self, wire, track):
        """Stretch a vertical li1 wire (x, (y0, y1)) over the mcon of met1 track `track`; return its x."""
        x, (y0, y1) = wire
        y = grids.met1_track_y(track)
        low, high = min(y0, y - MCON // 2), max(y1, y + MCON // 2)
        if (low, high) != (y0, y1):
            self.li1(x, low, high)
        return x

    def route(self, track, wires):
        """Join vertical li1 wires (x, (y0, y1)) along met1 track `track`, one mcon each."""
        if track not in SIGNAL_TRACKS:
            raise LayoutError(f"{self.name}: met1 track {track} is not a signal track clear of the rails")
        points = sorted({self.reach(wire, track) for wire in wires})
        if len(points) < 2:
            raise LayoutError(f"{self.name}: a route on met1 track {track} needs two wires or more")
        y = grids.met1_track_y(track)
        for x in points:
            self.mcon(x, y)
        self.met1(points[0], points[-1], y)

    def pin(self, net, layer, x0, y0, x1, y1):
        """Mark a port on metal with a pin shape and a label."""
        self.pins.append((net, layer, x0, y0, x1, y1))

    def label(self, net, layer, x, y):
        """Name an inner net with text on its drawing layer."""
        self.labels.append((net, layer, x, y))

    def signal_pin(self, net, track, y0, y1):
        """Draw a signal port on li1 track `track` from y0 to y1 (nm)."""
        x = grids.li1_track_x(track)
        if grids.crossings(x - 85, y0, x + 85, y1) < 2:
            raise LayoutError(f"{self.name}: pin {net} covers under two met1 track crossings")
        self.rect("li1", x - 85, y0, x + 85, y1)
        self.pin(net, "li1", x - 85, y0, x + 85, y1)

    # Export
    def shapes(self):
        """List every drawn rectangle as (layer, x0, y0, x1, y1) in nm."""
        found = []
        for _, item in self.design.items():
            if isinstance(item, VirtualInstance):
                for element in item.native_elements.values():
                    xy = np.sort(np.asarray(element.xy) + item.xy, axis=0)
                    found.append((element.layer[0], *xy[0].tolist(), *xy[1].tolist()))
            elif isinstance(item, Rect):
                xy = np.sort(np.asarray(item.xy), axis=0)
                found.append((item.layer[0], *xy[0].tolist(), *xy[1].tolist()))
        return found

    def write(self, path):
        """Write the cell as GDS through gdstk with the project's layer map."""
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for layer, x0, y0, x1, y1 in self.shapes():
            number, datatype = gds_layer(layer)
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
        for net, layer, x0, y0, x1, y1 in self.pins:
            number, datatype = PINS[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
            number, texttype = LABELS[layer]
            cell.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                 layer=number, texttype=texttype))
        for net, layer, x, y in self.labels:
            number, texttype = gds_layer(layer)
            cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=texttype))
        library.write_gds(str(path))
