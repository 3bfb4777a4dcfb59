"""Slice template and transistor placement."""

from dataclasses import dataclass, field

from gen.draw import PIN_LAYERS, Layout


class TemplateError(ValueError):
    """A slice that breaks the template."""


@dataclass
class T:
    """A source or drain terminal in the n and p rows (None: no diffusion)."""
    n: str | None
    p: str | None
    contact_n: bool = True
    contact_p: bool = True
    space: int | None = None


@dataclass
class G:
    """A gate column; a split column (n unlike p) gets its poly beyond the devices from the cell."""
    n: str | None
    p: str | None
    hvt: bool = False


@dataclass
class B:
    """A break in both diffusion rows."""


@dataclass
class Placed:
    terminals: list = field(default_factory=list)
    gates: list = field(default_factory=list)


class Stack:
    """Vertical positions of the template, in nm, derived from the rule table."""

    def __init__(self, rules):
        r = rules
        self.height = r.tpl("height")
        rail_half = r.tpl("rail_width") // 2
        self.rail_half = rail_half
        self.li_rail_half = r.tpl("li_rail_width") // 2
        cut = r["licon.1"]
        width = r["difftap.2"]
        # Diffusion rows hug the rails; the contacts' li clears the li rails by li.3.
        self.li_reach = cut // 2 + r["li.5"]
        self.n_contact = self.li_rail_half + r["li.3"] + self.li_reach + 25
        self.p_contact = self.height - self.n_contact
        self.n_bottom = self.n_contact - width // 2
        self.n_top = self.n_bottom + width
        self.p_top = self.p_contact + width // 2
        self.p_bottom = self.p_top - width
        # Taps face the opposite implant's rail band, so they keep nsd.5b and nsd.7 from it.
        inset = r.tpl("implant_overhang") + max(r["nsd.5b"], r["nsd.7"])
        self.ptap_bottom = max(self.n_bottom, inset)
        self.ntap_top = min(self.p_top, self.height - inset)
        if self.n_contact - cut // 2 - self.ptap_bottom < r["licon.5a"]:
            raise TemplateError("the p-tap does not enclose its contact")
        # Metal1 pads on contacts sit one m1.2 above or below the rails.
        self.n_mcon = rail_half + r["m1.2"] + r["ct.1"] // 2 + r["m1.5"]
        self.p_mcon = self.height - self.n_mcon
        # hvt pfets sit lower, so that hvtp keeps half its spacing from the top edge.
        self.hvt_top = self.height - r.tpl("implant_overhang") - r["hvtp.3"]
        self.hvt_shift = self.p_top - self.hvt_top
        self.nwell_bottom = self.height // 2
        if self.nwell_bottom - self.n_top < r["difftap.9"]:
            raise TemplateError("nwell too close to the n diffusion")
        if self.p_bottom - self.nwell_bottom < r["difftap.8"]:
            raise TemplateError("nwell does not enclose the p diffusion")
        # Poly contact rows: licon.14 clear of n diffusion, licon.9 clear of p diffusion,
        # and the middle row one met1 pad plus m1.2 below the high row.
        low = self.n_top + r["licon.14"] + cut // 2
        high = self.p_bottom - r["licon.9"] - cut // 2
        middle = high - (r["ct.1"] + 2 * r["m1.5"] + r["m1.2"])
        if middle <= low:
            raise TemplateError("no room for three poly contact rows")
        self.pad_rows = (low, middle, high)
        self.nsdm_top = self.n_top + r["nsd.5a"]
        self.npc_bottom = low - cut // 2 - r["licon.15"]
        self.npc_top = high + cut // 2 + r["licon.15"]


def check_width(rules, width, name="slice"):
    """Refuse a width past the template's limit or off the site grid (nm)."""
    site = rules.tpl("site_width")
    if width > rules.tpl("max_width"):
        raise TemplateError(f"{name}: {width / 1000} um is wider than the "
                            f"{rules.tpl('max_width') / 1000} um limit")
    if width <= 0 or width % site:
        raise TemplateError(f"{name}: {width / 1000} um is not a whole number of "
                            f"{site / 1000} um sites")


class Slice(Layout):
    """One slice: a layout on the template with rails, wells and body labels."""

    def __init__(self, name, rules, body_pins=True):
        super().__init__(name, rules)
        self.stack = Stack(rules)
        self.body_pins = body_pins
        self.width = None
        self.placed = None
        r = rules
        self.cut = r["licon.1"]
        self.contact_gate = self.cut // 2 + r["licon.11"] + r["poly.1a"] // 2
        self.free_gate = r["poly.2"] // 2 + r["poly.1a"] // 2
        self.end = self.cut // 2 + r["licon.5a"]
        self.edge = r["difftap.3"] // 2 + self.end

    # ---- transistor placement

    def place(self, tokens):
        """Place terminals and gates left to right, and draw diffusion, poly and contacts."""
        r = self.rules
        placed = Placed()
        x = self.edge
        previous = None
        positions = []
        least = r["poly.1a"] + r["hvtp.4"]
        last_p = None
        for token in tokens:
            if previous is not None:
                x += self.advance(previous, token)
            # Keep an hvt pfet hvtp.4 away from a plain one.
            if isinstance(token, G) and token.p is not None:
                if last_p is not None and last_p[1] != token.hvt and x - last_p[0] < least:
                    x = last_p[0] + least
                last_p = (x, token.hvt)
            positions.append(x)
            previous = token
        for token, x in zip(tokens, positions):
            if isinstance(token, T):
                placed.terminals.append((x, token))
            elif isinstance(token, G):
                placed.gates.append((x, token))
        self.placed = placed
        self.draw_diffusion(tokens, positions)
        self.draw_gates(placed)
        return placed

    def advance(self, left, right):
        r = self.rules
        if isinstance(left, B) or isinstance(right, B):
            return (self.end + r["difftap.3"] + self.end) // 2
        terminal = left if isinstance(left, T) else right
        gate = right if isinstance(left, T) else left
        if not isinstance(terminal, T) or not isinstance(gate, G):
            raise TemplateError(f"{self.name}: terminals and gates must alternate")
        contacted = ((terminal.n is not None and terminal.contact_n)
                     or (terminal.p is not None and terminal.contact_p))
        least = self.contact_gate if contacted else self.free_gate
        # A stated space can only widen the rule's pitch.
        return max(least, terminal.space or 0)

    def runs(self, tokens, positions, row):
        run = []
        for token, x in zip(tokens, positions):
            net = getattr(token, row, None) if not isinstance(token, B) else None
            if net is None:
                if run:
                    yield run
                run = []
            else:
                run.append((token, x))
        if run:
            yield run

    def p_span(self, gate):
        """Bottom and top of a pfet's diffusion."""
        shift = self.stack.hvt_shift if gate.hvt else 0
        return self.stack.p_bottom - shift, self.stack.p_top - shift

    def draw_diffusion(self, tokens, positions):
        r = self.rules
        stack = self.stack
        half = self.cut // 2
        self.contact_y = {}
        for row in ("n", "p"):
            for run in self.runs(tokens, positions, row):
                first, last = run[0], run[-1]
                for token, _ in (first, last):
                    if not isinstance(token, T) or not getattr(token, "contact_" + row):
                        raise TemplateError(f"{self.name}: a {row} diffusion must end on a contact")
                spans = {}
                for index, (token, x) in enumerate(run):
                    if isinstance(token, G):
                        if row == "n":
                            bottom, top = stack.n_bottom, stack.n_top
                        else:
                            bottom, top = self.p_span(token)
                        left, right = run[index - 1][1], run[index + 1][1]
                        self.rect("diff", left - self.end, bottom, right + self.end, top)
                        for neighbour in (left, right):
                            spans.setdefault(neighbour, []).append(top)
                for token, x in run:
                    if isinstance(token, T) and getattr(token, "contact_" + row):
                        net = getattr(token, row)
                        if row == "n":
                            y = stack.n_contact
                        else:
                            y = stack.p_contact - (stack.p_top - max(spans[x]))
                        self.contact_y[(x, row)] = y
                        self.rect("licon", x - half, y - half, x + half, y + half)
                        self.rect("li1", x - half, y - half - r["li.5"],
                                  x + half, y + half + r["li.5"], net)

    def draw_gates(self, placed):
        r = self.rules
        stack = self.stack
        cap = r["poly.8"]
        half = r["poly.1a"] // 2
        for x, gate in placed.gates:
            p_bottom, p_top = self.p_span(gate)
            if gate.n is not None and gate.n == gate.p:
                self.rect("poly", x - half, stack.n_bottom - cap, x + half, p_top + cap)
                continue
            if gate.n is not None:
                self.rect("poly", x - half, stack.n_bottom - cap, x + half, stack.n_top + cap)
            if gate.p is not None:
                self.rect("poly", x - half, p_bottom - cap, x + half, p_top + cap)

    def gate_p_bottom(self, x):
        gate = dict(self.placed.gates)[x]
        return self.p_span(gate)[0]

    def gates_at(self, net):
        return [x for x, gate in self.placed.gates if net in (gate.n, gate.p)]

    def terminal_x(self, n=None, p=None):
        """x of the single terminal with these nets."""
        found = [x for x, t in self.placed.terminals
                 if (n is None or t.n == n) and (p is None or t.p == p)]
        if len(found) != 1:
            raise TemplateError(f"{self.name}: {len(found)} terminals match n={n} p={p}")
        return found[0]

    def hvtp(self):
        """Cover each run of hvt pfets with hvtp, one hvtp.3 around the gates."""
        r = self.rules
        grow = r["hvtp.3"] + r["poly.1a"] // 2
        boxes = []
        for x, gate in self.placed.gates:
            if gate.p is not None and gate.hvt:
                if boxes and x - grow - boxes[-1][1] < r["hvtp.2"]:
                    boxes[-1][1] = x + grow
                else:
                    boxes.append([x - grow, x + grow])
        bottom, top = self.stack.p_bottom - self.stack.hvt_shift, self.stack.hvt_top
        for left, right in boxes:
            self.rect("hvtp", left, bottom - r["hvtp.3"], right, top + r["hvtp.3"])

    # ---- template

    def keep_out(self, layer):
        r = self.rules
        return {"li1": r["li.3"] // 2, "met1": r["m1.2"] // 2, "met2": r["m2.2"] // 2,
                "diff": r["difftap.3"] // 2, "tap": r["difftap.3"] // 2,
                "poly": r["poly.2"] // 2, "licon": r["licon.2"] // 2,
                "mcon": r["ct.2"] // 2, "via": r["via.2"] // 2,
                "hvtp": r["hvtp.2"] // 2}.get(layer)

    def least_sites(self):
        """The fewest sites that keep every shape its half spacing from the right side."""
        site = self.rules.tpl("site_width")
        reach = max(box[2] + self.keep_out(layer) for layer, box, _ in self.shapes
                    if self.keep_out(layer) is not None)
        return -(-reach // site)

    def finish(self, sites=None):
        """Draw rails, wells, implants, npc, body labels and the boundary on a width of sites."""
        r = self.rules
        stack = self.stack
        site = r.tpl("site_width")
        if sites is None:
            sites = self.least_sites()
        width = sites * site
        check_width(r, width, self.name)
        self.width = width
        height = stack.height
        for layer, box, _ in self.shapes:
            keep = self.keep_out(layer)
            if keep is not None and (box[0] < keep or box[2] > width - keep):
                raise TemplateError(f"{self.name}: {layer} at {box} is closer than "
                                    f"{keep} nm to a side")
        self.rails(width)
        overhang = r.tpl("nwell_overhang")
        self.rect("nwell", -overhang, stack.nwell_bottom, width + overhang, height + overhang)
        implant = r.tpl("implant_overhang")
        if self.body_pins:
            self.rect("nsdm", 0, -implant, width, stack.nsdm_top)
            diffusion_bottom = min([box[1] for layer, box, _ in self.shapes
                                    if layer == "diff" and box[1] > stack.nwell_bottom]
                                   + [stack.p_bottom])
            self.rect("psdm", 0, diffusion_bottom - r["nsd.5a"], width, height + implant)
            if self.placed is not None and self.placed.gates:
                lowest = min(self.contact_y[(x, "p")] for x, t in self.placed.terminals
                             if (x, "p") in self.contact_y)
                if lowest - self.cut // 2 - stack.npc_top < r["licon.4"]:
                    raise TemplateError(f"{self.name}: npc too close to a p contact")
                self.rect("npc", r["npc.2"] // 2, stack.npc_bottom,
                          width - r["npc.2"] // 2, stack.npc_top)
            self.label("nwell_label", "VPB", width // 2, height)
            self.rect("nwell_pin", 0, stack.nwell_bottom, width, height)
            self.label("pwell_label", "VNB", width // 2, 0)
            self.rect("pwell_pin", 0, 0, width, stack.nwell_bottom)
        self.rect("boundary", 0, 0, width, height)
        self.widen_signal_pins()
        return width

    def widen_signal_pins(self):
        """Make every li1, met1 and met2 shape of a signal pin's net part of the pin.

        A router must be able to land on the pin's own met1, so none of it may be left
        as an obstruction over the pin.
        """
        signals = {net: direction for net, _, _, direction, use in self.pins if use == "SIGNAL"}
        drawn = {(layer, box) for _, layer, box, _, _ in self.pins}
        for layer, box, net in list(self.shapes):
            if net in signals and layer in PIN_LAYERS and (layer, box) not in drawn:
                self.rect(PIN_LAYERS[layer], *box, net)
                self.pins.append((net, layer, box, signals[net], "SIGNAL"))
                drawn.add((layer, box))

    def rails(self, width):
        stack = self.stack
        height = stack.height
        for net, y in (("VGND", 0), ("VPWR", height)):
            self.rect("li1", 0, y - stack.li_rail_half, width, y + stack.li_rail_half, net)
            self.pin("met1", net, 0, y - stack.rail_half, width, y + stack.rail_half,
                     "INOUT", "GROUND" if net == "VGND" else "POWER")

    def rail_implants(self, width):
        """nsdm along the VGND rail and psdm along the VPWR rail, as far past each edge as inside.

        Cells without devices draw these, so that the bands of the rows sharing a rail stay
        unbroken across them.
        """
        overhang = self.rules.tpl("implant_overhang")
        height = self.stack.height
        self.rect("nsdm", 0, -overhang, width, overhang)
        self.rect("psdm", 0, height - overhang, width, height + overhang)

    def tap_implants(self, width):
        """psdm over the p-tap and nsdm over the n-tap, meeting the rail bands of the neighbours."""
        r = self.rules
        split = self.stack.nsdm_top + r["nsdm.1"]
        overhang = r.tpl("implant_overhang")
        self.rail_implants(width)
        self.rect("psdm", 0, overhang, width, split)
        self.rect("nsdm", 0, split, width, self.stack.height - overhang)

    def rail_tie(self, x, net):
        """Join the li and met1 rails at x.

        The mcon sits half an mcon spacing inside the cell, off the rail's centre line, so
        that it keeps ct.2 from the mcon of a flipped slice sharing the rail.
        """
        r = self.rules
        half = r["ct.1"] // 2
        inset = (r["ct.1"] + r["ct.2"]) // 2
        y = inset if net == "VGND" else self.stack.height - inset
        edge = 0 if net == "VGND" else self.stack.height
        self.rect("li1", x - half, min(edge, y - half), x + half, max(edge, y + half), net)
        self.rect("mcon", x - half, y - half, x + half, y + half)
        wide, long = r["m1.4"], r["m1.5"]
        self.rect("met1", x - half - long, min(edge, y - half - wide), x + half + long,
                  max(edge, y + half + wide), net)

    # ---- wiring helpers

    def via_li_m1(self, x, y, net=None, vertical=True):
        """An mcon at (x, y) with its met1 pad; returns the pad."""
        r = self.rules
        half = r["ct.1"] // 2
        self.rect("mcon", x - half, y - half, x + half, y + half)
        wide, long = r["m1.4"], r["m1.5"]
        if vertical:
            return self.rect("met1", x - half - wide, y - half - long, x + half + wide,
                             y + half + long, net)
        return self.rect("met1", x - half - long, y - half - wide, x + half + long,
                         y + half + wide, net)

    def via_m1_m2(self, x, y, net=None, vertical=True):
        r = self.rules
        half = r["via.1a"] // 2
        self.rect("via", x - half, y - half, x + half, y + half)
        wide, long = r["via.4a"], r["via.5a"]
        m2_wide, m2_long = r["m2.4"], r["m2.5"]
        if vertical:
            self.rect("met1", x - half - wide, y - half - long, x + half + wide, y + half + long, net)
            return self.rect("met2", x - half - m2_wide, y - half - m2_long, x + half + m2_wide,
                             y + half + m2_long, net)
        self.rect("met1", x - half - long, y - half - wide, x + half + long, y + half + wide, net)
        return self.rect("met2", x - half - m2_long, y - half - m2_wide, x + half + m2_long,
                         y + half + m2_wide, net)

    # ---- poly contacts and straps

    def gate_pad(self, x, row, net, side="c"):
        """A poly contact on the gate at x: poly pad, licon and a vertical li pad."""
        r = self.rules
        y = self.stack.pad_rows[row]
        half = self.cut // 2
        enclose = r["licon.8"]
        width = self.cut + 2 * enclose
        poly_half = r["poly.1a"] // 2
        left = {"c": x - width // 2, "l": x + poly_half - width, "r": x - poly_half}[side]
        cut = left + enclose
        self.rect("poly", left, y - half - r["licon.8a"], left + width, y + half + r["licon.8a"])
        self.rect("licon", cut, y - half, cut + self.cut, y + half)
        return self.rect("li1", cut, y - half - r["li.5"], cut + self.cut, y + half + r["li.5"], net)

    def bar_pad(self, first, last, x, row, net):
        """A poly bar joining the gates at first and last, contacted at x with a horizontal li pad."""
        r = self.rules
        y = self.stack.pad_rows[row]
        half = self.cut // 2
        poly_half = r["poly.1a"] // 2
        self.rect("poly", first - poly_half, y - half - r["licon.8a"], last + poly_half,
                  y + half + r["licon.8a"])
        self.rect("licon", x - half, y - half, x + half, y + half)
        return self.rect("li1", x - half - r["li.5"], y - half, x + half + r["li.5"], y + half, net)

    def poly_to(self, x, y0, y1):
        """Extend the gate at x along y."""
        half = self.rules["poly.1a"] // 2
        return self.rect("poly", x - half, min(y0, y1), x + half, max(y0, y1))

    def contact_li(self, x, row):
        """The li pad over the diffusion contact at x in row n or p."""
        stack = self.stack
        y = self.contact_y[(x, row)]
        reach = stack.li_reach
        return (x - self.cut // 2, y - reach, x + self.cut // 2, y + reach)

    def strap_li(self, x, net):
        """Join the n and p contacts at x with li."""
        n_box = self.contact_li(x, "n")
        p_box = self.contact_li(x, "p")
        return self.rect("li1", n_box[0], n_box[1], n_box[2], p_box[3], net)

    def strap_m1(self, x, net):
        """Join the n and p contacts at x with met1."""
        stack = self.stack
        low = self.via_li_m1(x, stack.n_mcon, net)
        high = self.via_li_m1(x, stack.p_mcon, net)
        return self.rect("met1", low[0], low[1], high[2], high[3], net)

    def to_rail(self, x, row, net):
        """Tie the contact at x to its row's rails."""
        box = self.contact_li(x, row)
        self.rail_tie(x, net)
        if row == "n":
            return self.rect("li1", box[0], 0, box[2], box[3], net)
        return self.rect("li1", box[0], box[1], box[2], self.stack.height, net)

    def li_h(self, y, x0, x1, net):
        half = self.rules["li.1"] // 2
        return self.rect("li1", min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, net)

    def li_v(self, x, y0, y1, net):
        half = self.rules["li.1"] // 2
        return self.rect("li1", x - half, min(y0, y1) - half, x + half, max(y0, y1) + half, net)

    def m1_h(self, y, x0, x1, net):
        half = self.rules["m1.1"] // 2
        return self.rect("met1", min(x0, x1), y - half, max(x0, x1), y + half, net)

    def cross_poly(self, first, through, second):
        """Join the n gate at first to the p gate at second, stepping at the terminal between.

        The step keeps the poly one poly.2 clear of the high pad on first and the low pad on
        second, which a straight bar at one height cannot do.
        """
        r = self.rules
        low, _, high = self.stack.pad_rows
        reach = self.cut // 2 + r["licon.8a"]
        width = r["poly.1a"]
        half = width // 2
        top = high - reach - r["poly.2"]
        bottom = low + reach + r["poly.2"]
        pad = self.cut // 2 + r["licon.8"]
        self.poly_to(first, self.stack.n_top, top)
        self.rect("poly", first - pad, low - reach, first + pad, top)
        self.rect("poly", first - half, top - width, through + half, top)
        self.rect("poly", through - half, bottom, second + half, bottom + width)
        self.poly_to(second, bottom, self.gate_p_bottom(second))

    def m2_bus(self, y, x0, x1, net):
        """A met2 wire joining via pads along y."""
        half = self.rules["m2.1"] // 2
        return self.rect("met2", x0, y - half, x1, y + half, net)

    def gcfg_strap(self, x):
        """The configuration ground strap: met2, stopping gcfg_inset inside the top and bottom."""
        r = self.rules
        half = r.tpl("gcfg_width") // 2
        inset = r.tpl("gcfg_inset")
        return self.pin("met2", "gcfg", x - half, inset, x + half, self.stack.height - inset,
                        "INOUT", "GROUND")

    def crossed_pair(self, first, through, second, net, inverse, source, inverter, side="c"):
        """Wire two split gate columns whose n and p gates take net and its inverse crosswise.

        net drives the n gate at first and the p gate at second through cross_poly; inverse
        drives the p gate at first and the n gate at second in li through the terminal
        between. Both arrive on met1: net from the gate contact at source on the middle row,
        inverse from the terminal at inverter on the high row.
        """
        low, mid, high = self.stack.pad_rows
        self.gate_pad(first, 0, net)
        self.li_v(first, low, mid, net)
        self.gate_pad(first, 2, inverse)
        self.poly_to(first, high, self.gate_p_bottom(first))
        self.cross_poly(first, through, second)
        self.gate_pad(second, 0, inverse, side=side)
        self.poly_to(second, self.stack.n_top, low)
        self.li_h(high, first, through, inverse)
        self.li_v(through, high, low, inverse)
        self.li_h(low, through, second, inverse)

        # arrive on met1
        self.via_li_m1(source, mid, net)
        self.via_li_m1(first, mid, net)
        self.m1_h(mid, source, first, net)
        self.via_li_m1(inverter, high, inverse)
        self.via_li_m1(first, high, inverse)
        self.m1_h(high, inverter, first, inverse)
