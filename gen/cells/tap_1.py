"""tap_1: well and substrate tap."""

from gen.template import Slice

SITES = 2


def build(rules):
    r = rules
    cell = Slice("tap_1", rules, body_pins=False)
    cell.ports = ["VGND", "VPWR"]
    stack = cell.stack
    half = r["licon.1"] // 2
    width = SITES * r.tpl("site_width")
    middle = width // 2
    left = r["difftap.3"] // 2
    height = stack.height

    # taps, one per well
    for net, bottom, top, contact, rail in (("VGND", stack.ptap_bottom, stack.n_top, stack.n_contact, 0),
                                            ("VPWR", stack.p_bottom, stack.ntap_top, stack.p_contact, height)):
        cell.rect("tap", left, bottom, width - left, top)
        cell.rect("licon", middle - half, contact - half, middle + half, contact + half)
        reach = contact - half - r["li.5"] if rail else contact + half + r["li.5"]
        cell.rect("li1", middle - half, min(rail, reach), middle + half, max(rail, reach), net)
        cell.rail_tie(middle, net)

    # implants: complementary bands that meet the neighbours' bands at the edges
    cell.tap_implants(width)

    cell.finish(SITES)
    return cell
