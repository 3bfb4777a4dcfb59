"""fill_N: filler slices."""

from gen.template import Slice

# The set leaves no gap that the placer can make, because the block's placer keeps
# one-site gaps out: every gap of two or more sites is a sum of these.
SITES = {"fill_2": 2, "fill_3": 3, "fill_4": 4}


def build_filler(name, rules):
    """A filler of SITES[name] sites: rails, rail implant bands, nwell and boundary."""
    cell = Slice(name, rules, body_pins=False)
    cell.ports = ["VGND", "VPWR"]
    width = SITES[name] * rules.tpl("site_width")

    # tie the li rails, so that they lie on their nets
    for net in ("VGND", "VPWR"):
        cell.rail_tie(width // 2, net)

    # Carry the rail bands across the gap, because a slice in the row that shares the
    # rail may end a site away, which would leave two bands 0.34 um apart.
    cell.rail_implants(width)

    cell.finish(SITES[name])
    return cell
