"""Template and cell guard tests"""

import re

import pytest

from ahv import tech
from ahv.layout.cell import CellLayout
from ahv.layout.templates import LayoutError, mos_strip, tap

# A device name of no kit on this machine
WRONG_DEVICE = "nokit__nfet_g5v0d10v5"


def strip(**changes):
    """Generate a one-gate strip, with some parameters changed."""
    params = {"device": tech.NFET, "width": 750, "length": 500, "gates": [720], "contacts": [True, True]}
    params.update(changes)
    return mos_strip.generate(params=params)


def refused(message, **changes):
    """Check that a strip is refused with a message matching the pattern."""
    with pytest.raises(LayoutError, match=message) as caught:
        strip(**changes)
    print(f"  refused: {caught.value}")


def test_length():
    print("L just under 0.5 um fails, 0.5 um passes")
    for device in (tech.NFET, tech.PFET):
        refused(rf"{device}: L = 0\.495 um", device=device, length=495)
        assert strip(device=device, width=750, length=500) is not None


def test_kit_minimum_width():
    print("W just under the kit's minimum fails, the minimum passes")
    for device in (tech.NFET, tech.PFET):
        refused(rf"{device}: W = 0\.415 um is under the kit's minimum", device=device, width=415)
        assert strip(device=device, width=420) is not None


def test_row_maximum_width():
    print("W just over the row's maximum fails, the maximum passes")
    for device, maximum in ((tech.NFET, 750), (tech.PFET, 1500)):
        refused(rf"{device}: W = {(maximum + 5) / 1000:.3f} um is over the row's",
                device=device, width=maximum + 5)
        assert strip(device=device, width=maximum) is not None


def test_off_grid():
    print("W or L off the 5 nm grid fails")
    refused(f"{tech.NFET}: W and L must lie on the 5 nm grid", length=502)
    refused(f"{tech.NFET}: W and L must lie on the 5 nm grid", width=748)


def test_wrong_device():
    print("a device that is not one of the two thick-oxide devices fails")
    refused(f"{WRONG_DEVICE}: not a thick-oxide device", device=WRONG_DEVICE)


def test_contacted_gate_spacing():
    print("gates too close for a contact fail, exactly far enough passes")
    refused(r"gates 0 and 1 are 275 nm apart, under 280 nm", gates=[720, 1495], contacts=[True] * 3)
    assert strip(gates=[720, 720 + 780], contacts=[True] * 3) is not None


def test_stacked_gate_spacing():
    print("stacked gates too close fail, exactly far enough passes")
    refused(r"gates 0 and 1 are 205 nm apart, under 210 nm", gates=[720, 1425], contacts=[True, False, True])
    assert strip(gates=[720, 720 + 710], contacts=[True, False, True]) is not None


def test_contact_flags():
    print("a wrong count of contact flags fails")
    refused(r"2 gates need 3 contact flags", gates=[720, 1500], contacts=[True, True])


def test_contact_near_gate():
    print("a contact placed too near a gate fails, one just clear passes")

    # Middle region from 0.97 to 1.35 um
    two_gates = {"gates": [720, 1600], "contacts": [True] * 3}
    refused(r"contact at 1105 nm is too near a gate", contact_x={1: 1105}, **two_gates)
    refused(r"contact at 1215 nm is too near a gate", contact_x={1: 1215}, **two_gates)
    assert strip(contact_x={1: 1110}, **two_gates) is not None
    assert strip(contact_x={1: 1210}, **two_gates) is not None


def test_contact_in_end_region():
    print("a contact placed in an end region keeps 40 nm to the diffusion's end and 55 nm to the gate")

    # End regions from 0.205 to 0.47 um and from 0.97 to 1.235 um
    one_gate = {"gates": [720], "contacts": [True, True]}
    refused(r"contact at 325 nm is too near a gate or the diffusion's end", contact_x={0: 325}, **one_gate)
    refused(r"contact at 335 nm is too near a gate or the diffusion's end", contact_x={0: 335}, **one_gate)
    refused(r"contact at 1105 nm is too near a gate or the diffusion's end", contact_x={1: 1105}, **one_gate)
    refused(r"contact at 1115 nm is too near a gate or the diffusion's end", contact_x={1: 1115}, **one_gate)
    assert strip(contact_x={0: 330, 1: 1110}, **one_gate) is not None


def test_cell_width_in_sites():
    print("a cell width that is not a whole number of sites fails")
    for sites in (2.5, 0):
        with pytest.raises(LayoutError, match=rf"ahv_try_1: width of {sites} sites") as caught:
            CellLayout("ahv_try_1", sites)
        print(f"  refused: {caught.value}")
    for sites in (1, 3):
        assert CellLayout("ahv_try_1", sites).sites == sites


def test_tap_box():
    print("a tap box too small for a contact fails, one just big enough passes")
    for box in ((0, 0, 245, 410), (0, 0, 250, 405)):
        with pytest.raises(LayoutError, match=r"ptap: .* cannot hold a contact") as caught:
            tap.generate(params={"kind": "ptap", "box": box})
        print(f"  refused: {caught.value}")
    instance = tap.generate(params={"kind": "ntap", "box": (0, 0, 250, 410)})
    assert [name for name in instance.native_elements if name.startswith("licon")] == ["licon0"]


def test_tap_kind():
    print("a tap of no known kind fails")
    with pytest.raises(LayoutError, match="nokit_tap: no such tap"):
        tap.generate(params={"kind": "nokit_tap", "box": (0, 0, 250, 410)})


def test_signal_pin_crossings():
    print("a signal pin on one met1 track crossing fails, two pass")
    cell = CellLayout("ahv_try_1", 3)

    # Tracks at 1.665 and 2.035 um
    with pytest.raises(LayoutError, match=re.escape("ahv_try_1: pin A covers under two met1 track crossings")):
        cell.signal_pin("A", 1, 1580, 2115)
    cell.signal_pin("A", 1, 1580, 2120)
    cell.signal_pin("B", 2, 1580, 2120)
    assert [pin[0] for pin in cell.pins] == ["A", "B"]


def drawn(cell, layer):
    """List a cell's rectangles on one layer."""
    return sorted(shape[1:] for shape in cell.shapes() if shape[0] == layer)


def test_gate_contact():
    print("a gate contact draws its licon and an li1 pad 80 nm past it above and below")
    cell = CellLayout("ahv_try_1", 3)
    assert cell.gate_contact(720, 1750) == (1670, 2000)
    assert drawn(cell, "licon1") == [(635, 1750, 805, 1920)]
    assert drawn(cell, "li1") == [(635, 1670, 805, 2000)]
    assert drawn(cell, "npc") == []

    print("  stretched over the mcon of track 4, below the pad, and of track 5, above it")
    assert cell.gate_contact(720, 1750, track=4) == (1580, 2000)
    assert cell.gate_contact(720, 1750, track=5) == (1670, 2120)

    print("  with its own nitride cut, 100 nm past the licon")
    cell = CellLayout("ahv_try_1", 3)
    cell.gate_contact(720, 430, npc=True)
    assert drawn(cell, "npc") == [(535, 330, 905, 700)]


def test_reach():
    print("a wire is stretched only where a track's mcon lies past its ends")
    cell = CellLayout("ahv_try_1", 3)

    # Track 2 at 0.925 um, its mcon from 0.84 to 1.01 um
    assert cell.reach((720, (840, 1010)), 2) == 720
    assert drawn(cell, "li1") == []
    cell.reach((720, (845, 1010)), 2)
    cell.reach((1200, (840, 1005)), 2)
    assert drawn(cell, "li1") == [(635, 840, 805, 1010), (1115, 840, 1285, 1010)]


def test_route():
    print("a route joins its wires on a signal track with one mcon each")
    cell = CellLayout("ahv_try_1", 3)
    cell.route(1, [(240, (300, 700)), (1200, (300, 700)), (720, (300, 700))])
    assert drawn(cell, "mcon")[-3:] == [(155, 470, 325, 640), (635, 470, 805, 640), (1115, 470, 1285, 640)]
    assert drawn(cell, "met1")[-1] == (95, 440, 1345, 670)
    cell.route(9, [(240, (3000, 3700)), (720, (3000, 3700))])

    print("  a track under a rail fails")
    for track in (0, 10):
        with pytest.raises(LayoutError, match=f"ahv_try_1: met1 track {track} is not a signal track") as caught:
            cell.route(track, [(240, (0, 4070)), (720, (0, 4070))])
        print(f"  refused: {caught.value}")

    print("  a route of one wire, or of two on the same x, fails")
    for wires in ([(240, (300, 700))], [(240, (300, 700)), (240, (400, 800))]):
        with pytest.raises(LayoutError, match="ahv_try_1: a route on met1 track 1 needs two wires or more") as caught:
            cell.route(1, wires)
        print(f"  refused: {caught.value}")


def test_gate_lengths():
    print("gates of their own lengths: spacing from their own edges, one length a gate, each at least 0.5 um")
    two = {"gates": [720, 1600], "contacts": [True, True, True]}

    # 880 nm between centres leaves exactly a contacted region beside a 700 nm gate
    placed = strip(lengths=[500, 700], **dict(two, gates=[720, 1600]))
    (x0, _), (x1, _) = placed.pins["G1"].xy
    assert int(x1) - int(x0) == 700
    refused(r"gates 0 and 1 are 275 nm apart, under 280 nm", lengths=[500, 700], **dict(two, gates=[720, 1595]))
    refused(r"2 gates and 1 lengths", lengths=[500], **two)
    refused(r"L = 0\.495 um", lengths=[500, 495], **two)
