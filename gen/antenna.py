"""Antenna areas of slice pins."""

CONDUCTORS = ("diff", "tap", "poly", "li1", "met1", "met2")
CUTS = {"licon": ("li1", "poly", "diff", "tap"), "mcon": ("li1", "met1"), "via": ("met1", "met2")}
INERT = {"nwell", "npc", "nsdm", "psdm", "hvtp", "boundary", "substrate_cut",
         "li1_pin", "met1_pin", "met2_pin", "nwell_pin", "pwell_pin",
         "li1_label", "met1_label", "met2_label", "nwell_label", "pwell_label"}


class AntennaError(ValueError):
    """A slice whose pins cannot be given antenna areas."""


def touch(a, b):
    """True when two boxes overlap or share a stretch of edge.

    A shared corner alone does not join them: two rectangles meeting at a point are not a
    reliable connection on silicon.
    """
    across = min(a[2], b[2]) - max(a[0], b[0])
    along = min(a[3], b[3]) - max(a[1], b[1])
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def split_diffusion(diffusion, poly):
    """Gates and source/drain pieces of the diffusion, as disjoint boxes merged along rows."""
    xs = sorted({v for box in diffusion + poly for v in (box[0], box[2])})
    ys = sorted({v for box in diffusion + poly for v in (box[1], box[3])})

    # cut every diffusion box on the poly edges
    tiles = set()
    for box in diffusion:
        columns = [x for x in xs if box[0] <= x <= box[2]]
        rows = [y for y in ys if box[1] <= y <= box[3]]
        for x0, x1 in zip(columns, columns[1:]):
            for y0, y1 in zip(rows, rows[1:]):
                tiles.add((x0, y0, x1, y1))

    # sort tiles into gates and pieces
    gates, pieces = [], []
    for tile in sorted(tiles, key=lambda t: (t[1], t[0])):
        found = gates if any(overlap(tile, box) for box in poly) else pieces
        last = found[-1] if found else None
        if last and last[1] == tile[1] and last[3] == tile[3] and last[2] == tile[0]:
            found[-1] = (last[0], last[1], tile[2], last[3])
        else:
            found.append(tile)
    return gates, pieces


def conductors(layout):
    """Conducting boxes by layer, with the diffusion split into gates and pieces."""
    shapes = {layer: [] for layer in (*CONDUCTORS, *CUTS)}
    for layer, box, _ in layout.shapes:
        if layer in shapes:
            shapes[layer].append(box)
        elif layer not in INERT:
            raise AntennaError(f"{layout.name}: shape on unknown layer {layer} at {box}")
    gates, shapes["diff"] = split_diffusion(shapes["diff"], shapes["poly"])
    return shapes, gates


def reach(shapes, seeds):
    """Every (layer, box) joined to the seeds through same-layer contact or cuts."""
    found = set(seeds)
    frontier = list(seeds)
    while frontier:
        layer, box = frontier.pop()
        if layer in CUTS:
            neighbours = [(other, shape) for other in CUTS[layer] for shape in shapes[other]]
        else:
            neighbours = [(layer, shape) for shape in shapes[layer]]
            neighbours += [(cut, shape) for cut, joined in CUTS.items() if layer in joined
                           for shape in shapes[cut]]
        for item in neighbours:
            if item not in found and touch(box, item[1]):
                found.add(item)
                frontier.append(item)
    return found


def pin_areas(layout):
    """Gate area and source/drain area, in nm2, that each signal pin's net reaches."""
    shapes, gates = conductors(layout)
    seeds = {}
    for net, layer, box, _, use in layout.pins:
        if use == "SIGNAL":
            seeds.setdefault(net, []).append((layer, box))
    areas = {}
    for net, start in seeds.items():
        found = reach(shapes, start)
        poly = [box for layer, box in found if layer == "poly"]
        gate = sum(area(g) for g in gates if any(overlap(g, box) for box in poly))
        diffusion = sum(area(box) for layer, box in found if layer == "diff")
        areas[net] = (gate, diffusion)
    return areas
