#!/usr/bin/env python3
"""Latch-up and wide-metal spacing checks"""

import argparse
import math
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass

import klayout.db as db
import numpy as np

LAYER_PROPERTIES = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                    / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

GDS_HEADER = b"\x00\x06\x00\x02"

# SG13G2 Layout Rules, 7.2.2 Additional Rules for Substrate and NWell Ties
LU_B_UM = 20.0

# search distance in multiples of a rule's space
SEARCH_FACTOR = 3

LATCHUP_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub"]


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width_um: float
    run_um: float
    space_um: float
    exclude: str = ""

    @property
    def figure(self):
        return self.name.lower().replace(".", "_")


def wide_rules():
    # SG13G2 Layout Rules, 5.16 Metal1, 5.17 Metal(n=2-5) and 5.25 TopMetal2
    rules = [WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
             WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60)]
    for level in range(2, 6):
        rules.append(WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24))
        rules.append(WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60))
    rules.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exclude="IND"))
    return rules


def checked_layers():
    return LATCHUP_LAYERS + sorted({rule.layer for rule in wide_rules()} | {"IND"})


class CheckError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def kit_layers(path=LAYER_PROPERTIES):
    """Layer and datatype by name ("Metal1", "nSD.block") from the kit's layer properties."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no layer properties file at {path} (is PDK_ROOT set?)")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise CheckError(f"unreadable layer properties file {path}: {error}") from error

    # map names to layer and datatype, drawing purpose also under the bare name
    layers = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            layers[name] = (int(source.group(1)), int(source.group(2)))
            if name.endswith(".drawing"):
                layers[name.removesuffix(".drawing")] = layers[name]

    missing = [name for name in checked_layers() if name not in layers]
    if missing:
        raise CheckError(f"{path} names no layer {', '.join(missing)}")
    return layers


def read_top(gds, top):
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise CheckError(f"no GDS file at {gds}")
    with gds.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{gds} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS {gds}: {error}") from error
    if not layout.has_cell(top):
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise CheckError(f"{gds} has no cell {top} (top cells: {names})")
    return layout, layout.cell(top)


def flat_regions(layout, cell, layers):
    """Every checked layer of the cell, flattened and merged."""
    regions = {}
    for name in checked_layers():
        index = layout.find_layer(*layers[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


def disk(radius):
    """A polygon about a circle, so that a point at exactly the radius is covered."""
    sides = 8
    while radius * (1 / math.cos(math.pi / sides) - 1) > 0.25:
        sides += 8
    outer = radius / math.cos(math.pi / sides)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / sides)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / sides))) for k in range(sides)]
    return db.Polygon(points)


def band(edge, distance):
    length = math.hypot(edge.dx(), edge.dy())
    normal_x, normal_y = -edge.dy() / length * distance, edge.dx() / length * distance
    corners = [(edge.p1, 1), (edge.p2, 1), (edge.p2, -1), (edge.p1, -1)]
    return db.Polygon([db.Point(round(point.x + side * normal_x), round(point.y + side * normal_y))
                       for point, side in corners])


def grown(ties, distance):
    """Every point within distance (dbu) of a tie."""
    # Build the Euclidean growth from edge bands and corner disks, because Region.minkowski_sum
    # takes about ten times longer on a guard ring.
    circle = disk(distance)
    pieces = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            if edge.length() > 0:
                pieces.insert(band(edge, distance))
            pieces.insert(circle.moved(edge.p1.x, edge.p1.y))
    return pieces.merged()


def uncovered(nplus, ties, distance):
    return nplus - grown(ties, distance) if distance > 0 else nplus - ties


def farthest_corner(nplus, ties):
    """Largest distance (dbu) from a corner of nplus to the nearest tie edge."""
    corners = np.array([(edge.p1.x, edge.p1.y) for polygon in nplus.each() for edge in polygon.each_edge()], float)
    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                         for polygon in ties.each() for edge in polygon.each_edge()], float)
    start, direction = segments[:, :2], segments[:, 2:] - segments[:, :2]
    squared = np.maximum((direction ** 2).sum(axis=1), 1e-12)
    farthest = 0.0
    for first in range(0, len(corners), 500):
        offset = corners[first:first + 500, None, :] - start[None, :, :]
        along = np.clip((offset * direction[None]).sum(axis=2) / squared[None], 0, 1)
        nearest = np.hypot(*(offset - along[..., None] * direction[None]).transpose(2, 0, 1)).min(axis=1)
        farthest = max(farthest, nearest.max())
    return farthest


def latchup(regions, dbu, limit_um=LU_B_UM):
    """Largest distance from N+ active outside NWell to a substrate tie, and the N+ areas beyond the limit."""
    # derive N+ active and ties in PWell
    digisub = regions["DigiSub"]
    outside_pwell = regions["NWell"] + regions["PWell.block"] + (digisub - digisub.sized(-max(1, round(0.001 / dbu))))
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - outside_pwell).merged()
    ties = ((regions["Activ"] & regions["pSD"]) - outside_pwell).merged()
    progress(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    # start from the farthest corner, then bracket and bisect to one database unit
    farthest = farthest_corner(nplus, ties)
    high = math.ceil(farthest)
    if not uncovered(nplus, ties, high).is_empty():
        low, step = high, 1
        while not uncovered(nplus, ties, low + step).is_empty():
            low, step = low + step, 2 * step
        high = low + step
        while high - low > 1:
            middle = (low + high) // 2
            if uncovered(nplus, ties, middle).is_empty():
                high = middle
            else:
                low = middle
        farthest = high
    progress(f"LU.b: every N+ area lies within {farthest * dbu:.3f} um of a tie")

    # count the N+ areas with a part beyond the limit
    limit = round(limit_um / dbu)
    violations = 0 if farthest <= limit else nplus.interacting(uncovered(nplus, ties, limit)).count()
    return farthest * dbu, violations


def facing(own, other):
    """Length over which other runs alongside own, measured along own."""
    dx, dy = own.dx(), own.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = [((point.x - own.p1.x) * dx + (point.y - own.p1.y) * dy) / length for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


class Zone:
    """A region split into square tiles, to clip single edges against it quickly."""

    def __init__(self, region, tile):
        self.tile = tile
        self.tiles = {}
        self.regions = {}
        for polygon in region.each():
            for key in self.keys(polygon.bbox()):
                self.tiles.setdefault(key, []).append(polygon)

    def keys(self, box):
        return [(column, row)
                for column in range(box.left // self.tile, box.right // self.tile + 1)
                for row in range(box.bottom // self.tile, box.top // self.tile + 1)]

    def clip(self, edge):
        keys = tuple(key for key in self.keys(edge.bbox()) if key in self.tiles)
        if not keys:
            return []
        if keys not in self.regions:
            self.regions[keys] = db.Region([polygon for key in keys for polygon in self.tiles[key]])
        return list((db.Edges(edge) & self.regions[keys]).each())


def wide_spacing(regions, rule, dbu):
    """Least space beside a wide line over a run above the rule's, and the places below the rule's space."""
    # find the parts wider than the rule's width
    metal = regions[rule.layer]
    candidate = metal - regions[rule.exclude] if rule.exclude else metal
    half = round(rule.width_um / 2 / dbu)
    wide = (candidate.sized(-half).sized(half) & metal).merged()
    space_limit = round(rule.space_um / dbu)
    run_limit = round(rule.run_um / dbu)
    search = SEARCH_FACTOR * space_limit
    progress(f"{rule.name}: {wide.count()} {rule.layer} areas wider than {rule.width_um:g} um")
    if wide.is_empty():
        return search * dbu, 0

    # Take the edges within 2 dbu of a wide part, because sizing off the grid can move a slanted
    # edge of the wide part by a unit off the metal's own edge.
    zone = Zone(wide.sized(2), 2 * search)

    # Check the space of the whole layer and keep the pairs beside a wide part. A separation check
    # between the layer and its own wide parts finds nothing between two wide lines, because each
    # wide part shields the metal it lies on.
    nearby = metal.interacting(wide.sized(search))
    pairs = nearby.space_check(search, False, db.Metrics.Projection, None, None, None, True)
    least = None
    markers = db.Region()
    for pair in pairs.each():
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in zone.clip(own):
                if facing(part, other) <= run_limit:
                    continue
                beside = db.EdgePair(part, other)
                least = beside.distance() if least is None else min(least, beside.distance())
                if beside.distance() < space_limit:
                    markers.insert(beside.polygon(0))
    markers.merge()

    if least is None:
        progress(f"{rule.name}: no space under {search * dbu:g} um beside a run above {rule.run_um:g} um")
        least = search
    return least * dbu, markers.count()


def check(gds, top, layer_file=LAYER_PROPERTIES):
    """Figures by name, and the number of violations."""
    layers = kit_layers(layer_file)
    progress(f"reading {gds}, top cell {top}")
    layout, cell = read_top(gds, top)
    regions = flat_regions(layout, cell, layers)
    shapes = sum(region.count() for region in regions.values())
    progress(f"flattened {top}: {shapes} merged shapes on the checked layers, dbu {layout.dbu:g} um")
    if shapes == 0:
        raise CheckError(f"{top} holds no shapes on the checked layers")

    # latch-up
    figures = {}
    distance, violations = latchup(regions, layout.dbu)
    figures["lu_b_max_distance_um"] = distance
    figures["lu_b_violations"] = violations
    total = violations

    # wide-metal spacing
    for rule in wide_rules():
        least, count = wide_spacing(regions, rule, layout.dbu)
        figures[f"{rule.figure}_min_space_um"] = least
        figures[f"{rule.figure}_violations"] = count
        total += count
    figures["violations"] = total
    return figures, total


def main():
    parser = argparse.ArgumentParser(
        description="LU.b and wide-metal spacing on a flattened GDS cell",
        epilog="Exit status 1 on a violation, 2 when the check cannot run.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("--layers", default=str(LAYER_PROPERTIES), help="the kit's KLayout layer properties file")
    options = parser.parse_args()
    try:
        figures, total = check(options.gds, options.top, options.layers)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    progress("rules: pass" if total == 0 else f"rules: fail, {total} violation{'s' if total > 1 else ''}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
