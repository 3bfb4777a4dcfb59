"""cfg_latch_1: configuration latch with buffered outputs."""

from gen.template import B, G, Slice, T

STRAP = 340
CROSS = 460


def build(rules):
    cell = Slice("cfg_latch_1", rules)
    cell.ports = ["D", "WE", "Q", "Q_N", "VGND", "VNB", "VPB", "VPWR", "gcfg"]
    cell.place([
        T("gcfg", "VPWR"), G("WE", "WE", hvt=True), T("web", "web", space=STRAP), B(),
        T("D", "D", space=STRAP), G("WE", "web"), T("x", "x", space=CROSS),
        G("web", "WE", hvt=True), T("fn", "fp", contact_n=False, contact_p=False),
        G("xb", "xb", hvt=True), T("gcfg", "VPWR"), G("xb", "xb", hvt=True), T("Q", "Q"), B(),
        T("xb", "xb"), G("x", "x", hvt=True), T("gcfg", "VPWR"), G("x", "x", hvt=True),
        T("Q_N", "Q_N"),
    ])
    stack = cell.stack
    low, mid, _ = stack.pad_rows
    enable, pass_gate, hold_gate = cell.gates_at("WE")
    feedback, out_gate = [x for x, g in cell.placed.gates if g.n == "xb"]
    forward, out_bar_gate = [x for x, g in cell.placed.gates if g.n == "x"]
    grounds = [x for x, t in cell.placed.terminals if t.n == "gcfg"]
    inverted = cell.terminal_x("web")
    stored = cell.terminal_x("x")
    stored_bar = cell.terminal_x("xb")

    # supplies: pull-downs to gcfg on met2, pull-ups to the VPWR rail
    for x in grounds:
        cell.via_li_m1(x, stack.n_mcon, "gcfg")
        cell.via_m1_m2(x, stack.n_mcon, "gcfg", vertical=False)
        cell.to_rail(x, "p", "VPWR")
    cell.m2_bus(stack.n_mcon, grounds[0], grounds[-1], "gcfg")
    cell.gcfg_strap(rules.tpl("gcfg_x"))

    # write-enable inverter, pin on its gate contact
    pad = cell.gate_pad(enable, 1, "WE")
    cell.pin("li1", "WE", *pad, "INPUT")
    cell.strap_li(inverted, "web")

    # input transmission gate and clocked feedback: WE crosses in poly, web in li
    cell.crossed_pair(pass_gate, stored, hold_gate, "WE", "web", enable, inverted, side="l")

    # storage node x to the forward and Q_N gates
    cell.strap_m1(stored, "x")
    middle_rail = grounds[2]
    cell.bar_pad(forward, out_bar_gate, middle_rail, 1, "x")
    cell.via_li_m1(middle_rail, mid, "x")
    cell.m1_h(mid, stored, middle_rail, "x")

    # storage node xb to the feedback and Q gates
    cell.strap_li(stored_bar, "xb")
    cell.bar_pad(feedback, out_gate, grounds[1], 0, "xb")
    cell.via_li_m1(grounds[1], low, "xb", vertical=False)
    cell.via_li_m1(stored_bar, low, "xb", vertical=False)
    cell.m1_h(low, grounds[1], stored_bar, "xb")

    # data and output pins
    for net, direction in (("D", "INPUT"), ("Q", "OUTPUT"), ("Q_N", "OUTPUT")):
        box = cell.strap_li(cell.terminal_x(net), net)
        cell.pin("li1", net, *box, direction)

    # VGND passes through; tie its li rail where no contact is near
    cell.rail_tie(cell.terminal_x("fn") - 30, "VGND")

    cell.hvtp()
    cell.finish()
    return cell
