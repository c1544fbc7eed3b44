import math
import re

import klayout.db as db

from etal import rules
from etal.decks.common import DeckError

ORIENTATIONS = ("R0", "MY")


def via_footprints(tech_lef, names=None):
    text = rules.strip_comments(rules.read_text(tech_lef, "technology LEF"))
    pattern = re.compile(r"^[ \t]*VIA[ \t]+(\S+)([^\n]*)$(.*?)^[ \t]*END[ \t]+\1\b", re.M | re.S | re.I)
    footprints = {}
    for match in pattern.finditer(text):
        name, options, body = match.group(1), match.group(2), match.group(3)
        if "DEFAULT" not in options.upper():
            continue
        layers = {}
        for layer, rects in re.findall(r"LAYER\s+(\S+)\s*;((?:\s*RECT[^;]*;)*)", body, re.I):
            layers.setdefault(layer, []).extend(re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", rects, re.I))
        if set(layers) != {"Metal1", "Via1", "Metal2"}:
            continue
        if len(layers["Via1"]) != 1 or len(layers["Metal1"]) != 1:
            continue
        x0, y0, x1, y1 = (rules.nm(value, f"{tech_lef}: VIA {name}") for value in layers["Metal1"][0])
        footprints[name] = db.Box(x0, y0, x1, y1)
    if names:
        missing = sorted(set(names) - set(footprints))
        if missing:
            raise DeckError(f"{tech_lef} has no single-cut DEFAULT Via1 {missing[0]}")
        footprints = {name: footprints[name] for name in names}
    if not footprints:
        raise DeckError(f"{tech_lef} has no single-cut DEFAULT Via1")
    return footprints


def free_spans(region, left, right, bottom, top):
    strip = db.Region(db.Box(left, bottom, right, top))
    gaps = sorted((piece.bbox().bottom, piece.bbox().top) for piece in (strip - region).each())
    spans, low = [], bottom
    for gap_low, gap_high in gaps:
        if gap_low > low:
            spans.append((low, gap_low))
        low = max(low, gap_high)
    if top > low:
        spans.append((low, top))
    return spans


def fits(region, footprint, x):
    box = region.bbox()
    height = footprint.height()
    return any(high - low >= height
               for low, high in free_spans(region, x + footprint.left, x + footprint.right, box.bottom, box.top))


def on_track(region, footprints, pitch, residue):
    if region.is_empty():
        return False
    box = region.bbox()
    for footprint in footprints.values():
        first, last = box.left - footprint.left, box.right - footprint.right
        x = first + (residue - first) % pitch
        while x <= last:
            if fits(region, footprint, x):
                return True
            x += pitch
    return False


def phases(site_width, pitch):
    return pitch // math.gcd(site_width, pitch)


def placements(region, width, footprints, table):
    site, pitch, offset = table["site_width"], table["metal2_pitch"], table["metal2_offset"]
    known = {}

    def hit(residue):
        if residue not in known:
            known[residue] = on_track(region, footprints, pitch, residue)
        return known[residue]

    passing = {orientation: [] for orientation in ORIENTATIONS}
    for k in range(phases(site, pitch)):
        start = k * site

        # R0 puts cell x at start + x, MY at start + width - x
        if hit((offset - start) % pitch):
            passing["R0"].append(k)
        if hit((start + width - offset) % pitch):
            passing["MY"].append(k)
    return passing


def figure_text(passing, count):
    if passing is None:
        return f"0 of {count * len(ORIENTATIONS)} (no pin shape on Metal1)"
    total = sum(len(offsets) for offsets in passing.values())
    detail = ", ".join(f"{orientation} at offset {' '.join(map(str, offsets))}" if offsets else f"{orientation} none"
                       for orientation, offsets in passing.items())
    return f"{total} of {count * len(passing)} ({detail})"
