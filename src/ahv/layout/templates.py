"""Device templates"""

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ahv import tech

# Kit rules for the g5v0d10v5 devices, in nm
KIT_MIN_WIDTH = {tech.NFET: 420, tech.PFET: 420}
KIT_MIN_LENGTH = 500
LICON = 170
LICON_SPACE = 170
LICON_TO_GATE = 55
DIFF_ENCLOSE_LICON = 40
DIFF_ENCLOSE_LICON_END = 60
LI_ENCLOSE_LICON = 80
POLY_ENDCAP = 130
POLY_SPACE = 210
POLY_ENCLOSE_LICON = 50
POLY_LICON_TO_NDIFF = 190
POLY_LICON_TO_PDIFF = 235
DIFF_SPACE = 300
TAP_ENCLOSE_LICON = 120
CONTACTED_REGION = LICON_TO_GATE * 2 + LICON
END_REGION = LICON_TO_GATE + LICON + DIFF_ENCLOSE_LICON


class LayoutError(ValueError):
    """A template or cell was asked for something the rules forbid."""


def nm(value):
    """Convert micrometres to whole nanometres."""
    return int(round(value * 1000))


def licon_rows(bottom, top):
    """Place as many licons as fit between two y values, centred."""
    usable = top - bottom - 2 * DIFF_ENCLOSE_LICON_END
    count = max(1, (usable + LICON_SPACE) // (LICON + LICON_SPACE))
    span = count * LICON + (count - 1) * LICON_SPACE
    start = bottom + (top - bottom - span) // 2
    start -= start % 5
    return [start + index * (LICON + LICON_SPACE) for index in range(count)]


def check_device(device, width, length):
    """Refuse a device that the kit or the row cannot hold."""
    if device not in KIT_MIN_WIDTH:
        raise LayoutError(f"{device}: not a thick-oxide device of this library")
    if length < KIT_MIN_LENGTH:
        raise LayoutError(f"{device}: L = {length / 1000:.3f} um is under the minimum of 0.5 um")
    if width < KIT_MIN_WIDTH[device]:
        raise LayoutError(f"{device}: W = {width / 1000:.3f} um is under the kit's minimum of "
                          f"{KIT_MIN_WIDTH[device] / 1000:.2f} um")
    row_limit = nm(tech.NDIFF_MAX_WIDTH if device == tech.NFET else tech.PDIFF_MAX_WIDTH)
    if width > row_limit:
        raise LayoutError(f"{device}: W = {width / 1000:.3f} um is over the row's "
                          f"{row_limit / 1000:.2f} um")
    if width % 5 or length % 5:
        raise LayoutError(f"{device}: W and L must lie on the 5 nm grid")


def gate_lengths(params):
    """Return the length (nm) of every gate of a strip: its own where given, else the strip's."""
    lengths = list(params.get("lengths") or [params["length"]] * len(params["gates"]))
    if len(lengths) != len(params["gates"]):
        raise LayoutError(f"{params['device']}: {len(params['gates'])} gates and {len(lengths)} lengths")
    return lengths


def _strip_geometry(params):
    """Work out the diffusion, gates and contacts of one strip."""
    device = params["device"]
    width = params["width"]
    gates = list(params["gates"])
    contacts = list(params["contacts"])
    lengths = gate_lengths(params)
    for length in lengths:
        check_device(device, width, length)
    if len(contacts) != len(gates) + 1:
        raise LayoutError(f"{device}: {len(gates)} gates need {len(gates) + 1} contact flags")
    for index in range(1, len(gates)):
        room = gates[index] - gates[index - 1] - (lengths[index - 1] + lengths[index]) // 2
        need = CONTACTED_REGION if contacts[index] else 210
        if room < need:
            raise LayoutError(f"{device}: gates {index - 1} and {index} are {room} nm apart, "
                              f"under {need} nm")
    if "bottom" in params:
        bottom = params["bottom"]
    elif device == tech.NFET:
        bottom = nm(tech.NDIFF_BOTTOM)
    else:
        bottom = nm(tech.PDIFF_TOP) - width
    top = bottom + width
    left = gates[0] - lengths[0] // 2 - END_REGION
    right = gates[-1] + lengths[-1] // 2 + END_REGION
    edges = [left] + [g + sign * length // 2 for g, length in zip(gates, lengths) for sign in (-1, 1)] + [right]
    regions = [(edges[2 * i], edges[2 * i + 1]) for i in range(len(gates) + 1)]
    return bottom, top, left, right, regions


def contact_x(params, regions, index):
    """Place a region's contact: at an end beside the gate, else centred or where asked."""
    x0, x1 = regions[index]
    placed = params.get("contact_x", {})
    if index in placed:
        x = placed[index]
        left = DIFF_ENCLOSE_LICON if index == 0 else LICON_TO_GATE
        right = DIFF_ENCLOSE_LICON if index == len(regions) - 1 else LICON_TO_GATE
        if x - LICON // 2 - left < x0 or x + LICON // 2 + right > x1:
            raise LayoutError(f"{params['device']}: contact at {x} nm is too near a gate or the diffusion's end")
        return x
    if index == 0:
        return x1 - LICON_TO_GATE - LICON // 2
    if index == len(regions) - 1:
        return x0 + LICON_TO_GATE + LICON // 2
    return (x0 + x1) // 2


def _strip_bbox(params):
    bottom, top, left, right, _ = _strip_geometry(params)
    return np.array([[left, bottom], [right, top]])


def _strip_pins(params):
    bottom, top, _, _, regions = _strip_geometry(params)
    pins = {}
    for index in range(len(regions)):
        if params["contacts"][index]:
            middle = contact_x(params, regions, index)
            rows = licon_rows(bottom, top)
            y0 = rows[0] - LI_ENCLOSE_LICON
            y1 = rows[-1] + LICON + LI_ENCLOSE_LICON
            pins[f"S{index}"] = Pin(xy=[[middle - LICON // 2, y0], [middle + LICON // 2, y1]],
                                    layer=["li1", "drawing"], netname=f"S{index}")
    for index, (gate, length) in enumerate(zip(params["gates"], gate_lengths(params))):
        half = length // 2
        pins[f"G{index}"] = Pin(xy=[[gate - half, bottom - POLY_ENDCAP], [gate + half, top + POLY_ENDCAP]],
                                layer=["poly", "drawing"], netname=f"G{index}")
    return pins


def _strip_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    bottom, top, left, right, regions = _strip_geometry(params)
    elements = {"diff": Rect(xy=[[left, bottom], [right, top]], layer=["diff", "drawing"])}
    for index, (gate, length) in enumerate(zip(params["gates"], gate_lengths(params))):
        half = length // 2
        elements[f"poly{index}"] = Rect(xy=[[gate - half, bottom - POLY_ENDCAP],
                                            [gate + half, top + POLY_ENDCAP]],
                                        layer=["poly", "drawing"])
    for index in range(len(regions)):
        if not params["contacts"][index]:
            continue
        middle = contact_x(params, regions, index)
        for row, y in enumerate(licon_rows(bottom, top)):
            elements[f"licon{index}_{row}"] = Rect(
                xy=[[middle - LICON // 2, y], [middle + LICON // 2, y + LICON]],
                layer=["licon1", "drawing"])
    pins = _strip_pins(params)
    for key, pin in pins.items():
        if key.startswith("S"):
            elements[f"li{key}"] = Rect(xy=pin.xy, layer=["li1", "drawing"])
    return VirtualInstance(name=name, libname="ahv", cellname=params["device"], xy=np.array([0, 0]),
                           native_elements=elements, shape=shape, pitch=pitch,
                           unit_size=[right - left, top - bottom], pins=pins,
                           transform=transform, params=params)


# Strip of gates on one diffusion: params device, width, length (nm),
# gates (centre x of each gate, nm), contacts (one flag a diffusion region)
# and, optionally, lengths (one a gate, nm, in place of length), contact_x
# (region index to contact centre x, nm) and
# bottom (y of the diffusion's lower edge, nm; default the row's edge)
mos_strip = UserDefinedTemplate(bbox_func=_strip_bbox, pins_func=_strip_pins,
                                generate_func=_strip_generate, name="mos_strip")


def _tap_geometry(params):
    kind = params["kind"]
    x0, y0, x1, y1 = params["box"]
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"{kind}: no such tap")
    if x1 - x0 < LICON + 2 * DIFF_ENCLOSE_LICON or y1 - y0 < LICON + 2 * TAP_ENCLOSE_LICON:
        raise LayoutError(f"{kind}: {x1 - x0} x {y1 - y0} nm cannot hold a contact")
    return x0, y0, x1, y1


def _tap_bbox(params):
    x0, y0, x1, y1 = _tap_geometry(params)
    return np.array([[x0, y0], [x1, y1]])


def _tap_pins(params):
    x0, y0, x1, y1 = _tap_geometry(params)
    middle = (x0 + x1) // 2
    return {"T": Pin(xy=[[middle - LICON // 2, y0 + TAP_ENCLOSE_LICON - LI_ENCLOSE_LICON],
                         [middle + LICON // 2, y1 - TAP_ENCLOSE_LICON + LI_ENCLOSE_LICON]],
                     layer=["li1", "drawing"], netname="T")}


def _tap_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    x0, y0, x1, y1 = _tap_geometry(params)
    middle = (x0 + x1) // 2
    elements = {"tap": Rect(xy=[[x0, y0], [x1, y1]], layer=["tap", "drawing"])}
    rows = licon_rows(y0 + TAP_ENCLOSE_LICON - DIFF_ENCLOSE_LICON_END,
                      y1 - TAP_ENCLOSE_LICON + DIFF_ENCLOSE_LICON_END)
    for row, y in enumerate(rows):
        elements[f"licon{row}"] = Rect(xy=[[middle - LICON // 2, y], [middle + LICON // 2, y + LICON]],
                                       layer=["licon1", "drawing"])
    pins = _tap_pins(params)
    elements["li"] = Rect(xy=pins["T"].xy, layer=["li1", "drawing"])
    return VirtualInstance(name=name, libname="ahv", cellname=params["kind"], xy=np.array([0, 0]),
                           native_elements=elements, shape=shape, pitch=pitch,
                           unit_size=[x1 - x0, y1 - y0], pins=pins, transform=transform,
                           params=params)


# Contacted substrate or well tap: params kind (ptap or ntap) and box (nm)
tap = UserDefinedTemplate(bbox_func=_tap_bbox, pins_func=_tap_pins,
                          generate_func=_tap_generate, name="tap")


def contact(instance, index):
    """Return a strip contact's li1 as (x, (y0, y1)), in nm."""
    (x0, y0), (x1, y1) = instance.pins[f"S{index}"].xy
    return (int(x0) + int(x1)) // 2, (int(y0), int(y1))
