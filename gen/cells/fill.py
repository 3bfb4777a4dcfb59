"""fill_N: filler slices."""

from gen.template import Slice

# The set leaves no gap that the placer can make, because the block's placer keeps
# one-site gaps out: every gap of two or more sites is a sum of these.
SITES = {"fill_2": 2, "fill_3": 3, "fill_4": 4}


def build_filler(name, rules):
    """A filler of SITES[name] sites: rails, nwell and boundary only, no implant."""
    cell = Slice(name, rules, body_pins=False)
    cell.ports = ["VGND", "VPWR"]
    width = SITES[name] * rules.tpl("site_width")

    # tie the li rails, so that they lie on their nets
    for net in ("VGND", "VPWR"):
        cell.rail_tie(width // 2, net)

    cell.finish(SITES[name])
    return cell
