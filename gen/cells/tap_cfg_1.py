"""tap_cfg_1: nwell tap and configuration substrate tap."""

from gen.template import Slice

SITES = 3


def build(rules):
    r = rules
    cell = Slice("tap_cfg_1", rules, body_pins=False)
    cell.ports = ["VGND", "VPWR", "gcfg"]
    stack = cell.stack
    half = r["licon.1"] // 2
    width = SITES * r.tpl("site_width")
    height = stack.height
    left = r["difftap.3"] // 2
    strap = r.tpl("gcfg_x")

    # The VGND rail tie keeps its met1 pad on the left keep-out line, and the p-tap's stack
    # sits one m1.2 right of it, with its met2 pad still on the strap.
    rail_tie = r["ct.1"] // 2 + r["m1.5"] + r["m1.2"] // 2
    ground = rail_tie + r["ct.1"] // 2 + r["m1.5"] + r["m1.2"] + r["via.1a"] // 2 + r["via.5a"]

    # taps
    cell.rect("tap", left, stack.ptap_bottom, width - left, stack.n_top)
    cell.rect("tap", left, stack.p_bottom, width - left, stack.ntap_top)

    # p-tap to the gcfg strap
    cell.rect("licon", ground - half, stack.n_contact - half, ground + half, stack.n_contact + half)
    cell.rect("li1", ground - half, stack.n_contact - half - r["li.5"], ground + half,
              stack.n_mcon + r["ct.1"] // 2, "gcfg")
    cell.via_li_m1(ground, stack.n_mcon, "gcfg")
    cell.via_m1_m2(ground, stack.n_mcon, "gcfg", vertical=False)
    cell.gcfg_strap(strap)

    # n-tap to the VPWR rail, as tap_1 does
    middle = width // 2
    cell.rect("licon", middle - half, stack.p_contact - half, middle + half, stack.p_contact + half)
    reach = stack.p_contact - half - r["li.5"]
    cell.rect("li1", middle - half, reach, middle + half, height, "VPWR")
    cell.rail_tie(middle, "VPWR")

    # VGND passes through; tie its li rail left of the p-tap
    cell.rail_tie(rail_tie, "VGND")

    # implants, as tap_1 draws them
    cell.tap_implants(width)

    cell.finish(SITES)
    return cell
