GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}

RULES = {
    # wells
    "nwell.1": 0.84,
    "nwell.2a": 1.27,

    # diffusion and tap
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,

    # threshold implant
    "lvtn.1a": 0.38,
    "lvtn.2": 0.38,
    "lvtn.3a": 0.18,
    "lvtn.3b": 0.235,
    "lvtn.4b": 0.18,

    # poly
    "poly.1a": 0.15,
    "poly.1b": 0.35,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,

    # nitride poly cut
    "npc.1": 0.27,
    "npc.2": 0.27,
    "npc.4": 0.09,

    # source and drain implants
    "nsd.1": 0.38,
    "nsd.2": 0.38,
    "nsd.5a": 0.125,
    "nsd.5b": 0.125,
    "psd.1": 0.38,
    "psd.2": 0.38,
    "psd.5a": 0.125,
    "psd.5b": 0.125,
    "psd.10b": 0.255,

    # local interconnect contact
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.10,

    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,

    # li1 to met1 contact
    "ct.1": 0.17,
    "ct.2": 0.19,

    # met1
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.6": 0.083,
    "m1.7": 0.14,

    # via1
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,

    # met2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.6": 0.0676,
    "m2.7": 0.14,
}


def nm(name):
    """A rule's value in nanometres, the unit of the drawing."""
    return round(RULES[name] * 1000)

