"""mux2_tg: transmission-gate 2:1 mux with output buffer."""

from gen.template import B, G, Slice, T

STRAP = 340
CROSS = 400


def build(rules):
    cell = Slice("mux2_tg", rules)
    cell.ports = ["A0", "A1", "S", "Y", "VGND", "VNB", "VPB", "VPWR"]
    cell.place([
        T("VGND", "VPWR"), G("S", "S"), T("sb", "sb", space=STRAP), B(),
        T("A1", "A1", space=STRAP), G("S", "sb"), T("m", "m", space=CROSS), G("sb", "S"),
        T("A0", "A0", space=STRAP), B(),
        T("mb", "mb", space=STRAP), G("m", "m"), T("VGND", "VPWR", space=260), G("mb", "mb"),
        T("Y", "Y", space=STRAP),
    ])
    stack = cell.stack
    _, mid, high = stack.pad_rows
    select, pass_one, pass_zero = cell.gates_at("S")
    first_stage, second_stage = cell.gates_at("m")[0], cell.gates_at("mb")[0]
    rail_left, rail_right = [x for x, t in cell.placed.terminals if t.n == "VGND"]
    inverted = cell.terminal_x("sb")
    middle = cell.terminal_x("m")
    buffered = cell.terminal_x("mb")

    # rails
    for x in (rail_left, rail_right):
        cell.to_rail(x, "n", "VGND")
        cell.to_rail(x, "p", "VPWR")

    # select inverter, input pin on its gate contact
    pad = cell.gate_pad(select, 1, "S")
    cell.pin("li1", "S", *pad, "INPUT")
    cell.strap_li(inverted, "sb")

    # pass gates: split columns, S crosses in poly, sb in li
    cell.crossed_pair(pass_one, middle, pass_zero, "S", "sb", select, inverted)
    cell.strap_m1(middle, "m")

    # data pins
    for net in ("A0", "A1"):
        x = cell.terminal_x(net)
        box = cell.strap_li(x, net)
        cell.pin("li1", net, *box, "INPUT")

    # output buffer
    cell.gate_pad(first_stage, 1, "m")
    cell.via_li_m1(first_stage, mid, "m")
    cell.m1_h(mid, middle, first_stage, "m")
    cell.strap_li(buffered, "mb")
    cell.gate_pad(second_stage, 1, "mb")
    cell.li_h(high, buffered, second_stage, "mb")
    cell.li_v(second_stage, mid, high, "mb")
    box = cell.strap_li(cell.terminal_x("Y"), "Y")
    cell.pin("li1", "Y", *box, "OUTPUT")

    cell.finish()
    return cell
