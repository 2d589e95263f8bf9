import klayout.db as db

from .rules_sky130 import nm, nm2

WIDTHS = {
    "nwell": "nwell.1", "diff": "difftap.1", "tap": "difftap.1", "poly": "poly.1a", "li": "li.1", "met1": "m1.1",
    "met2": "m2.1", "nsdm": "nsd.1", "psdm": "psd.1", "lvtn": "lvtn.1a", "npc": "npc.1",
}
SPACES = {
    "nwell": "nwell.2a", "poly": "poly.2", "licon": "licon.2", "li": "li.3", "mcon": "ct.2", "met1": "m1.2",
    "via": "via.2", "met2": "m2.2", "nsdm": "nsd.2", "psdm": "psd.2", "lvtn": "lvtn.2", "npc": "npc.2",
}
AREAS = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "psdm": "psd.10b"}


def violations(canvas):
    """Rules that the floorplan meets by its spacings rather than by construction, checked on the drawing.

    The kit's decks remain the judges; this catches a size that pushes the floorplan past its margins.
    """
    found = []
    region = canvas.region
    for layer, rule in WIDTHS.items():
        if not region(layer).width_check(nm(rule)).is_empty():
            found.append(f"{rule} ({layer} width)")
    for layer, rule in SPACES.items():
        if not region(layer).space_check(nm(rule)).is_empty():
            found.append(f"{rule} ({layer} spacing)")
    for layer, rule in AREAS.items():
        if not region(layer).with_area(0, nm2(rule), False).is_empty():
            found.append(f"{rule} ({layer} area)")

    active = region("diff") + region("tap")
    if not active.space_check(nm("difftap.3")).is_empty():
        found.append("difftap.3 (diffusion spacing)")
    gates = region("diff") & region("poly")
    pairs = [
        (region("diff") & region("nsdm"), region("nwell"), "difftap.9"),
        (region("tap") & region("psdm"), region("nwell"), "difftap.11"),
        (region("lvtn"), gates - region("lvtn"), "lvtn.3a"),
        (region("npc"), gates, "npc.4"),
        (region("npc"), region("licon") & active, "licon.13"),
    ]
    for one, other, rule in pairs:
        if not one.separation_check(other, nm(rule)).is_empty() or not (one & other).is_empty():
            found.append(rule)
    if not (region("mcon") - region("li")).is_empty():
        found.append("ct.4 (mcon outside li1)")
    return found

