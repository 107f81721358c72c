"""Layer map"""

# SKY130 layer names and GDS (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "prboundary": (235, 4),
}

# Pin and label purposes
PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
}
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
}


def gds_layer(name):
    """Return the GDS (layer, datatype) of a drawn layer, naming it on error."""
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"no GDS number for layer {name!r}") from None
