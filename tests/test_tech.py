"""Row and site number tests"""

from ahv import tech

# Met1 wire half-width and spacing from the sky130 rules
MET1_HALF_WIDTH = 0.07
MET1_SPACING = 0.14


def test_signal_tracks_clear_rails():
    print("met1 signal tracks against the rails")
    clearance = tech.RAIL_WIDTH / 2 + MET1_HALF_WIDTH + MET1_SPACING
    tracks = tech.met1_tracks()[1:-1]
    assert tech.signal_tracks() == tracks
    for y in tracks:
        print(f"  track {y:.3f}: {y:.3f} from ground, {tech.ROW_HEIGHT - y:.3f} from power")
        assert y >= clearance - 1e-9
        assert tech.ROW_HEIGHT - y >= clearance - 1e-9


def test_outer_tracks_under_rails():
    print("first and last met1 tracks under the rails")
    tracks = tech.met1_tracks()
    half = tech.RAIL_WIDTH / 2
    assert -half <= tracks[0] <= half
    assert tech.ROW_HEIGHT - half <= tracks[-1] <= tech.ROW_HEIGHT + half


def test_lengths_on_grid():
    print("tech.py lengths on the 5 nm grid")

    # The grid test itself, one step inside and just past
    assert tech.on_grid(0.485)
    assert not tech.on_grid(0.4825)

    # Every float in tech.py is a length; the integers are counts
    lengths = {name: value for name, value in vars(tech).items() if name.isupper() and isinstance(value, float)}
    assert "ROW_HEIGHT" in lengths and "SITE_WIDTH" in lengths
    for name, value in lengths.items():
        print(f"  {name} = {value}")
        assert tech.on_grid(value), f"{name} = {value} is off the grid"


def test_row_holds_tracks():
    print("row height holds exactly the met1 tracks")
    tracks = tech.met1_tracks()
    assert len(tracks) == 11 == tech.MET1_TRACKS
    assert round(tech.MET1_TRACKS * tech.MET1_PITCH, 3) == tech.ROW_HEIGHT
    assert round(tracks[0] + tracks[-1], 3) == tech.ROW_HEIGHT


def test_site_is_li1_pitch():
    print("site width equals the li1 pitch")
    assert tech.SITE_WIDTH == tech.LI1_PITCH
