"""Turns a stick diagram into the layout of a row cell."""
import math

from agdomi.layout.geometry import Label, Layout
from agdomi.layout.layers import DEVICES, STANDARD_CELL_TYPES, LayerError, layer
from agdomi.layout.rules import ROW, RULES, nm
from agdomi.layout.stick import TRACKS, Break, Diffusion, Gate, PolyContact

R = RULES
CONTACT = R.nm("licon.1")
HALF = CONTACT // 2
PAD_POLY = HALF + R.nm("licon.8")
PAD_LI = HALF + R.nm("li.5")
DIFF_END = HALF + R.nm("licon.5a")

# heights fixed by the row, in nm
N_BOTTOM = R.nm("poly.2") // 2 + R.nm("poly.8")
PC_Y0 = N_BOTTOM + nm(ROW.nmos_finger) + R.nm("licon.14")
PC_Y1 = PC_Y0 + CONTACT
# A low-Vt NMOS starts lvtn.2 / 2 + lvtn.4b up, so that the lvtn of two such cells facing
# each other across VGND keeps lvtn.2.
LVT_BOTTOM = R.nm("lvtn.2") // 2 + R.nm("lvtn.4b")


class StickError(ValueError):
    pass


def _is_lvt(device):
    return device is not None and DEVICES[device.model][1] == "nfet_lvt"


def _level(track):
    """Height of a numeric track in nm, or None for a named one."""
    if isinstance(track, bool) or not isinstance(track, (int, float)):
        return None
    return round(track * 1000 / 5) * 5


def _gap(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx, dy


def _rows(gate):
    for device in (gate.n, gate.p):
        if device is None:
            continue
        if device.model not in DEVICES:
            raise StickError(f"unknown device {device.model!r}")
        yield device


class Compiler:
    def __init__(self, stick):
        self.stick = stick
        self.cell = stick.cell
        self.name = stick.cell.name
        self.slots = list(stick.slots)
        self._check_nets()
        self._check_width()
        self.crossing = self._crossing()

    # checks
    def _check_nets(self):
        ports = set(self.cell.ports)
        known = ports | set(self.stick.nets)
        for rail in ("VGND", "VPWR", "VNB", "VPB"):
            if rail not in ports:
                raise StickError(f"{self.name}: the cell record has no {rail}")

        def need(net, where, allowed=known):
            if net is not None and net not in allowed:
                raise StickError(f"{self.name}: unknown net {net!r} in {where}")

        for index, slot in enumerate(self.slots):
            if isinstance(slot, Diffusion):
                need(slot.n, f"slot {index}")
                need(slot.p, f"slot {index}")
            elif isinstance(slot, (Gate, PolyContact)):
                need(slot.net, f"slot {index}")
            elif not isinstance(slot, Break):
                raise StickError(f"{self.name}: slot {index} is a {type(slot).__name__}")
        for wire in self.stick.wires:
            if wire.layer not in ("li1", "met1"):
                layer(wire.layer)
                raise LayerError(f"wires are drawn on li1 or met1, not {wire.layer}")
            need(wire.net, f"a {wire.layer} wire")
            for index, track in (wire.start, wire.end):
                self._point(index, track)
        for pin in self.stick.pins:
            layer(pin.layer)
            need(pin.net, "a pin", ports)
            self._point(*pin.at)

    def _point(self, index, track):
        level = _level(track)
        if level is not None:
            if not 0 < level < nm(ROW.height):
                raise StickError(f"{self.name}: a track at {track} um lies outside the row")
        elif track not in TRACKS:
            raise StickError(f"{self.name}: no grid point ({index}, {track!r})")
        if not 0 <= index < len(self.slots):
            raise StickError(f"{self.name}: no grid point ({index}, {track!r})")

    def _channel_item(self, index):
        """Net and half width of the li1 that a slot puts in the channel, or None."""
        slot = self.slots[index]
        if index in self.crossing:
            return self.crossing[index], HALF
        if isinstance(slot, PolyContact):
            return slot.net, PAD_LI
        return None

    def _check_width(self):
        sites = self.stick.sites
        if sites is not None and (float(sites) != math.floor(float(sites)) or sites <= 0):
            raise StickError(f"{self.name}: a width of {sites} sites is not a whole number of sites")

    def _crossing(self):
        """Slots whose li1 runs through the channel, by net."""
        rough = {"n": 0, "channel": (PC_Y0 + PC_Y1) // 2, "p": nm(ROW.height)}
        nets = {}
        for wire in self.stick.wires:
            (a, ta), (b, tb) = wire.start, wire.end
            if wire.layer != "li1" or a != b or ta == tb:
                continue
            low, high = sorted(rough.get(t, _level(t)) for t in (ta, tb))
            if low <= PC_Y1 and high >= PC_Y0:
                nets[a] = wire.net
        return nets

    # x placement
    def _length(self, gate):
        return max(nm(device.length) for device in _rows(gate))

    def _to_contact(self, gate):
        standard = all(DEVICES[d.model][1] in STANDARD_CELL_TYPES for d in _rows(gate))
        return HALF + R.nm("licon.11a" if standard else "licon.11") + self._length(gate) // 2

    def _distance(self, i, j):
        a, b = self.slots[i], self.slots[j]
        if isinstance(a, Break) or isinstance(b, Break):
            return 0
        if isinstance(b, Diffusion) and not isinstance(a, Diffusion):
            a, b = b, a
            i, j = j, i
        if isinstance(a, Diffusion):
            if isinstance(b, Diffusion):
                lo, hi = sorted((i, j))
                between = self.slots[lo + 1:hi]
                if any(isinstance(s, Break) for s in between):
                    return 2 * DIFF_END + R.nm("difftap.3")
                for row in ("n", "p"):
                    apart = getattr(a, row) is not None and getattr(b, row) is not None and not any(
                        isinstance(s, Gate) and getattr(s, row) is not None for s in between)
                    if apart:
                        return max(2 * DIFF_END + R.nm("difftap.3"), self._channel_spacing(i, j))
                return self._channel_spacing(i, j)
            if isinstance(b, Gate):
                return self._to_contact(b)
            return self._channel_spacing(i, j)
        if isinstance(a, Gate) and isinstance(b, Gate):
            step = self.steps.get((i, j), 0)
            if a.n is not None and b.n is not None and _is_lvt(a.n) != _is_lvt(b.n):
                return max(step, (nm(a.n.length) + nm(b.n.length)) // 2 + R.nm("magic lvtn.3b"))
            return max(step, (self._length(a) + self._length(b)) // 2 + R.nm("poly.2"))
        if a.net == b.net:
            return 0
        if isinstance(a, PolyContact) and isinstance(b, PolyContact):
            return max(2 * PAD_POLY + R.nm("poly.2"), 2 * PAD_LI + R.nm("li.3"))
        gate = a if isinstance(a, Gate) else b
        return self._length(gate) // 2 + PAD_POLY + R.nm("poly.2")

    def _channel_spacing(self, i, j):
        """Centre distance that keeps li.3 between the channel li1 of two slots of other nets."""
        a, b = self._channel_item(i), self._channel_item(j)
        if a is None or b is None or a[0] == b[0]:
            return 0
        return a[1] + R.nm("li.3") + b[1]

    def _span(self, row, run, device):
        """Heights of a finger in its run, in nm."""
        width = nm(device.width)
        if row == "n":
            bottom = LVT_BOTTOM if _is_lvt(device) else N_BOTTOM
            return bottom, bottom + width
        # Standard-Vt fingers sit on the nwell edge, below the hvtp strip along the row line.
        if any(isinstance(self.slots[i], Gate) and DEVICES[self.slots[i].p.model][1] == "pfet_svt" for i in run):
            p_bottom = nm(ROW.nwell_y) + R.nm("difftap.8")
            return p_bottom, p_bottom + width
        p_top = nm(ROW.height) - N_BOTTOM
        return p_top - width, p_top

    def _find_steps(self):
        """Centre distance of two gates whose fingers differ across a diffusion: each finger's
        diffusion runs poly.7 past its gate at its own span, and that step keeps poly.4 from
        the other gate's poly."""
        steps = {}
        for row in ("n", "p"):
            for run in self._runs(row):
                gates = [position for position, index in enumerate(run) if isinstance(self.slots[index], Gate)]
                for first, second in zip(gates, gates[1:]):
                    i, j = run[first], run[second]
                    a, b = getattr(self.slots[i], row), getattr(self.slots[j], row)
                    if self._span(row, run, a) == self._span(row, run, b):
                        continue
                    if second == first + 1:
                        raise StickError(f"{self.name}: the gates in slots {i} and {j} differ in width "
                                         f"with no diffusion between them")
                    need = (nm(a.length) + nm(b.length)) // 2 + R.nm("poly.7") + R.nm("poly.4")
                    steps[(i, j)] = max(need, steps.get((i, j), 0))
        return steps

    def place(self):
        self.steps = self._find_steps()
        count = len(self.slots)
        x = [0] * count
        for j in range(1, count):
            x[j] = max([x[j - 1]] + [x[i] + self._distance(i, j) for i in range(j)])

        # pull each gate towards the contact after it, so the drain side stays small
        for j in range(count - 2, -1, -1):
            if isinstance(self.slots[j], Gate) and isinstance(self.slots[j + 1], Diffusion):
                moved = x[j + 1] - self._distance(j, j + 1)
                if moved > x[j] and all(
                        abs(moved - x[k]) >= self._distance(min(j, k), max(j, k))
                        for k in range(count) if k != j and not isinstance(self.slots[k], Break)
                        and self._distance(min(j, k), max(j, k)) > 0):
                    x[j] = moved
        return x

    # rows
    def _runs(self, row):
        runs, current = [], []
        for index, slot in enumerate(self.slots):
            if isinstance(slot, Break):
                current = []
                continue
            if isinstance(slot, Diffusion):
                if getattr(slot, row) is None:
                    current = []
                    continue
                # two diffusions with no gate of this row between them are apart
                if current and isinstance(self.slots[current[-1]], Diffusion):
                    current = []
                if not current:
                    runs.append(current)
                current.append(index)
            elif isinstance(slot, Gate) and getattr(slot, row) is not None:
                if not current:
                    raise StickError(f"{self.name}: the gate in slot {index} has no diffusion before it")
                current.append(index)
        for run in runs:
            if isinstance(self.slots[run[-1]], Gate):
                raise StickError(f"{self.name}: the gate in slot {run[-1]} has no diffusion after it")
        return runs

    def compile(self):
        x = self.place()
        height = nm(ROW.height)
        layout = Layout(self.name, 0, height)
        shapes = []
        self.tagged = []
        self.lvt_gates = []

        def add(name, x0, y0, x1, y1, net=None):
            shape = [name, x0, y0, x1, y1]
            shapes.append(shape)
            if net is not None:
                self.tagged.append((net, shape))

        n_bottom = N_BOTTOM
        p_top = height - n_bottom
        pc_y0, pc_y1 = PC_Y0, PC_Y1
        self.pc = (pc_y0, pc_y1)
        bar_y0, bar_y1 = pc_y0 - R.nm("licon.8a"), pc_y1 + R.nm("licon.8a")
        strips = {}
        kinds = set()

        for row in ("n", "p"):
            for run in self._runs(row):
                self._draw_run(row, run, x, p_top, add, strips, kinds)

        n_tops = [y1 for (row, index), (_, _, y1) in strips.items()
                  if row == "n" and index not in self.crossing]
        p_bottoms = [y0 for (row, index), (_, y0, _) in strips.items()
                     if row == "p" and index not in self.crossing]
        channel_y0 = max([pc_y0 - R.nm("li.5")] + [top + R.nm("li.3") for top in n_tops])
        channel_y1 = min([pc_y1 + R.nm("li.5")] + [bottom - R.nm("li.3") for bottom in p_bottoms])
        if channel_y0 > pc_y0 or channel_y1 < pc_y1:
            raise StickError(f"{self.name}: the li1 strips leave no room for the poly contacts")
        p_diffusion = [shape[2] for shape in shapes if shape[0] in ("pdiff", "pfet_hvt", "pfet_svt")]
        if pc_y1 + R.nm("licon.9") + R.nm("psdm.5a") > min(p_diffusion, default=p_top):
            raise StickError(f"{self.name}: the poly contact is too close to the p diffusion")

        # gates, poly contacts, and a bar along each run of one net's poly
        components = []
        for index, slot in enumerate(self.slots):
            if isinstance(slot, Gate):
                half = {row: nm(getattr(slot, row).length) // 2 if getattr(slot, row) else None
                        for row in ("n", "p")}
                n_half = half["n"] or half["p"]
                p_half = half["p"] or half["n"]
                middle = (bar_y0 + bar_y1) // 2
                add("poly", x[index] - n_half, n_bottom - R.nm("poly.8") if half["n"] else bar_y0,
                    x[index] + n_half, middle)
                p_end = bar_y1
                if half["p"]:
                    p_end = max(s[4] for s in shapes if s[0] in ("pfet_hvt", "pfet_svt")
                                and s[1] == x[index] - p_half) + R.nm("poly.8")
                add("poly", x[index] - p_half, middle, x[index] + p_half, p_end)
                part = (x[index] - max(n_half, p_half), x[index] + max(n_half, p_half))
            elif isinstance(slot, PolyContact):
                add("polyc", x[index] - HALF, pc_y0, x[index] + HALF, pc_y1)
                add("li1", x[index] - PAD_LI, channel_y0, x[index] + PAD_LI, channel_y1, slot.net)
                part = (x[index] - PAD_POLY, x[index] + PAD_POLY)
            else:
                continue
            if components and components[-1][0] == slot.net:
                components[-1][1].append(part)
            else:
                components.append((slot.net, [part]))
        for net, parts in components:
            left, right = min(a for a, _ in parts), max(b for _, b in parts)
            if len(parts) > 1 and right > left:
                add("poly", left, bar_y0, right, bar_y1)

        # channel items for the li1 checks
        channel = []
        for index in range(len(self.slots)):
            item = self._channel_item(index)
            if item is not None:
                channel.append((x[index] - item[1], x[index] + item[1], item[0]))

        def track_y(index, track):
            level = _level(track)
            if level is not None:
                return level - HALF, level + HALF
            if track == "channel":
                return channel_y0, channel_y1
            y0, y1 = strips.get((track, index), (None, None, None))[1:]
            if y0 is None:
                raise StickError(f"{self.name}: no {track} contact at slot {index}")
            return y0, y1

        # li1 wires first, so that met1 wires find the li1 they land on
        for wire in sorted(self.stick.wires, key=lambda w: w.layer != "li1"):
            (a, ta), (b, tb) = sorted([wire.start, wire.end], key=lambda p: (p[0], str(p[1])))
            for index, track in ((a, ta), (b, tb)):
                if _level(track) is not None:
                    continue
                slot = self.slots[index]
                net = getattr(slot, track, None) if isinstance(slot, Diffusion) and track != "channel" \
                    else getattr(slot, "net", None) if isinstance(slot, PolyContact) else wire.net
                if net != wire.net:
                    raise StickError(f"{self.name}: a {wire.net} wire ends on {net} at slot {index}")
            ya, yb = track_y(a, ta), track_y(b, tb)
            if a == b:
                y0, y1 = min(ya[0], yb[0]), max(ya[1], yb[1])
                box = (x[a] - HALF, y0, x[a] + HALF, y1)
            elif ta == tb:
                box = (x[a] - HALF, ya[0], x[b] + HALF, ya[1])
                if ta == "channel" and wire.layer == "li1":
                    space = R.nm("li.3")
                    for left, right, net in channel:
                        if net != wire.net and left < box[2] + space and right > box[0] - space:
                            raise StickError(f"{self.name}: the {wire.net} wire comes within li.3 of {net}")
            else:
                raise StickError(f"{self.name}: a wire must be straight")
            if wire.layer == "li1":
                add("li1", *box, wire.net)
            else:
                ends = [(index, track, track_y(index, track)) for index, track in ((a, ta), (b, tb))]
                self._met1_wire(add, x, wire.net, ends)

        self._mark_lvt(add)

        # wells, implants, rails and marks come after the cell width is known
        self._finish(layout, shapes, kinds, x, n_bottom, p_top, strips)
        return layout

    def _li1_under(self, net, box):
        return any(shape[0] == "li1" and tag == net and shape[1] <= box[0] and shape[2] <= box[1]
                   and shape[3] >= box[2] and shape[4] >= box[3] for tag, shape in self.tagged)

    def _met1_wire(self, add, x, net, ends):
        """A met1 wire between two grid points, with an mcon where it lies on its own net's li1."""
        side, over = R.nm("m1.4"), R.nm("m1.5")
        (a, track_a, range_a), (b, track_b, range_b) = ends
        middles = [(low + high) // 2 - (low + high) // 2 % 5 for low, high in (range_a, range_b)]
        if a == b:
            metal = (x[a] - HALF - side, min(middles) - HALF - over,
                     x[a] + HALF + side, max(middles) + HALF + over)
        else:
            # a straight run: every mcon sits at the height of the first point
            middles = [middles[0]] * 2
            metal = (x[a] - HALF - over, middles[0] - HALF - side, x[b] + HALF + over, middles[0] + HALF + side)
        rail = nm(ROW.rail) // 2 + R.nm("m1.2")
        if metal[1] < rail or metal[3] > nm(ROW.height) - rail:
            raise StickError(f"{self.name}: a met1 wire from slot {a} to {b} comes within m1.2 of a rail")
        for index, track, middle in ((a, track_a, middles[0]), (b, track_b, middles[1])):
            box = (x[index] - HALF, middle - HALF, x[index] + HALF, middle + HALF)
            if self._li1_under(net, box):
                add("mcon", *box)
            elif track in ("n", "p"):
                raise StickError(f"{self.name}: a met1 wire from slot {a} leaves the li1 at slot {index}")
        add("met1", *metal, net)

    def _mark_lvt(self, add):
        """lvtn around the low-Vt gates, one box for gates closer than lvtn.2."""
        grow = R.nm("lvtn.4b")
        boxes = [[x0 - grow, y0 - grow, x1 + grow, y1 + grow] for x0, y0, x1, y1 in self.lvt_gates]
        merged = True
        while merged:
            merged = False
            for i in range(len(boxes)):
                for j in range(i + 1, len(boxes)):
                    dx, dy = _gap(boxes[i], boxes[j])
                    if math.hypot(dx, dy) < R.nm("lvtn.2"):
                        a, b = boxes[i], boxes.pop(j)
                        boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                        merged = True
                        break
                if merged:
                    break
        for box in boxes:
            add("lvtn", *box)

    def _draw_run(self, row, run, x, p_top, add, strips, kinds):
        slots = self.slots

        p_bottom = nm(ROW.nwell_y) + R.nm("difftap.8")
        svt_top = nm(ROW.height) - R.nm("hvtp.1") - R.nm("hvtp.4")

        spans = {}
        for position, index in enumerate(run):
            slot = slots[index]
            if isinstance(slot, Gate):
                device = getattr(slot, row)
                width = nm(device.width)
                if row == "n" and width > nm(ROW.nmos_finger):
                    raise StickError(f"{self.name}: an NMOS finger of {device.width} um is wider "
                                     f"than {ROW.nmos_finger} um")
                if row == "p" and p_top - width < p_bottom:
                    raise StickError(f"{self.name}: a PMOS finger of {device.width} um leaves the nwell")
                if DEVICES[device.model][1] == "pfet_lvt":
                    raise StickError(f"{self.name}: {device.model} is not drawn, because its lvtn keeps "
                                     f"hvtp off the row line, and two such cells in facing rows meet "
                                     f"hvtp.1 or hvtp.2 at some offset")
                if DEVICES[device.model][1] == "pfet_svt" and p_bottom + width > svt_top:
                    raise StickError(f"{self.name}: a standard-Vt PMOS finger of {device.width} um reaches "
                                     f"above y = {svt_top / 1000} um, closer than hvtp.4 to the hvtp strip")
                if DEVICES[device.model][0] != row:
                    raise StickError(f"{self.name}: {device.model} in the {row} row")
                kind = DEVICES[device.model]
                kinds.add(kind[1])
                half = nm(device.length) // 2
                y0, y1 = spans[index] = self._span(row, run, device)
                add(kind[1], x[index] - half, y0, x[index] + half, y1)
                if _is_lvt(device):
                    self.lvt_gates.append((x[index] - half, y0, x[index] + half, y1))
                left, right = run[position - 1], run[position + 1]
                add(kind[2], x[left], y0, x[right], y1)
        diffusion, contact = ("ndiff", "ndiffc") if row == "n" else ("pdiff", "pdiffc")
        for position, index in enumerate(run):
            slot = slots[index]
            if not isinstance(slot, Diffusion):
                continue
            near = [spans[i] for i in (run[position - 1] if position else None,
                                       run[position + 1] if position + 1 < len(run) else None)
                    if i is not None]
            if not near:
                raise StickError(f"{self.name}: the diffusion in slot {index} has no gate")
            # only the span both gates share, so that the narrower gate's poly keeps poly.4
            y0, y1 = max(low for low, _ in near), min(high for _, high in near)
            left, right = x[index] - DIFF_END, x[index] + DIFF_END
            if position == 0:
                gate = slots[run[1]]
                left = min(left, x[run[1]] - nm(getattr(gate, row).length) // 2 - R.nm("poly.7"))
            if position == len(run) - 1:
                gate = slots[run[-2]]
                right = max(right, x[run[-2]] + nm(getattr(gate, row).length) // 2 + R.nm("poly.7"))
            add(diffusion, left, y0, right, y1)
            # a finger wider than the span takes its own diffusion poly.7 past its gate
            for side, neighbour in ((1, run[position - 1] if position else None),
                                    (-1, run[position + 1] if position + 1 < len(run) else None)):
                if neighbour is None or spans[neighbour] == (y0, y1):
                    continue
                edge = x[neighbour] + side * (nm(getattr(slots[neighbour], row).length) // 2)
                left, right = sorted((edge, edge + side * R.nm("poly.7")))
                add(diffusion, left, spans[neighbour][0], right, spans[neighbour][1])
            net = getattr(slot, row)
            rail = net == ("VGND" if row == "n" else "VPWR")
            end = position in (0, len(run) - 1)
            low, high = y0 + R.nm("licon.5c"), y1 - R.nm("licon.5c")
            if not rail:
                # keep the strip clear of the li1 rail, pushing the contacts towards the channel
                keep = HALF + R.nm("li.3") + R.nm("li.5")
                edge = R.nm("licon.5c" if end else "licon.5a")
                if row == "n":
                    low, high = max(y0 + edge, keep), y1 - edge
                else:
                    low, high = y0 + edge, min(y1 - edge, nm(ROW.height) - keep)
            pitch = CONTACT + R.nm("licon.2")
            count = (high - low + R.nm("licon.2")) // pitch
            if count < 1:
                raise StickError(f"{self.name}: no room for a contact in slot {index}")
            first = low + (high - low - (count * pitch - R.nm("licon.2"))) // 2
            first -= first % 5
            for k in range(count):
                add(contact, x[index] - HALF, first + k * pitch, x[index] + HALF, first + k * pitch + CONTACT)
            top = first + count * pitch - R.nm("licon.2") + R.nm("li.5")
            bottom = first - R.nm("li.5")
            if row == "n" and net == "VGND":
                bottom = -HALF
            if row == "p" and net == "VPWR":
                top = nm(ROW.height) + HALF
            add("li1", x[index] - HALF, bottom, x[index] + HALF, top, net)
            strips[(row, index)] = (net, first - R.nm("li.5"),
                                    first + count * pitch - R.nm("licon.2") + R.nm("li.5"))

    def _finish(self, layout, shapes, kinds, x, n_bottom, p_top, strips):
        height = layout.height
        site = nm(ROW.site)
        clearance = {
            "ndiff": R.nm("difftap.3") // 2, "pdiff": R.nm("difftap.3") // 2,
            "nfet": R.nm("poly.2") // 2, "nfet_lvt": R.nm("poly.2") // 2,
            "pfet_hvt": R.nm("poly.2") // 2, "pfet_svt": R.nm("poly.2") // 2,
            "poly": R.nm("poly.2") // 2, "polyc": R.nm("poly.2") // 2,
            "li1": R.nm("li.3") // 2, "met1": R.nm("m1.2") // 2,
            # a neighbour's hvtp may start at the cell edge
            "lvtn": R.nm("lvtn.9"),
        }
        if "pfet_svt" in kinds and "pfet_hvt" in kinds:
            raise StickError(f"{self.name}: hvt and standard-Vt PMOS in one cell are not supported")
        if "pfet_svt" in kinds and "nfet_lvt" in kinds:
            raise StickError(f"{self.name}: low-Vt NMOS and standard-Vt PMOS in one cell are not supported")
        placed = [s for s in shapes if s[0] in clearance]
        offset = base = max(clearance[s[0]] - s[1] for s in placed)
        need = max(s[3] + clearance[s[0]] for s in placed) + offset
        sites = math.ceil(need / site)
        if self.stick.sites is not None:
            if int(self.stick.sites) < sites:
                raise StickError(f"{self.name}: {self.stick.sites} sites is narrower than the "
                                 f"{sites} sites the stick needs")
            sites = int(self.stick.sites)
        width = sites * site
        slack = width - need
        offset += slack // 2
        offset -= offset % 5
        shift = nm(self.stick.shift)
        if shift % 5:
            raise StickError(f"{self.name}: a shift of {self.stick.shift} um is off the 5 nm grid")
        if not -(offset - base) <= shift <= base + slack - offset:
            raise StickError(f"{self.name}: a shift of {self.stick.shift} um takes the drawing closer to "
                             f"the cell's side than its spacing rules allow")
        offset += shift
        for shape in shapes:
            shape[1] += offset
            shape[3] += offset
        layout.width = width
        self.x = [value + offset for value in x]

        def add(name, x0, y0, x1, y1, net=None):
            shape = [name, x0, y0, x1, y1]
            shapes.append(shape)
            if net is not None:
                self.tagged.append((net, shape))

        # rails
        rail = nm(ROW.rail) // 2
        for y, net in ((0, "VGND"), (height, "VPWR")):
            add("met1", 0, y - rail, width, y + rail, net)
            add("li1", 0, y - HALF, width, y + HALF, net)
            for k in range(sites):
                centre = k * site + site // 2
                add("mcon", centre - HALF, y - HALF, centre + HALF, y + HALF)

        # wells and implant bands
        overhang = nm(ROW.nwell_overhang)
        add("nwell", -overhang, nm(ROW.nwell_y), width + overhang, nm(ROW.nwell_top))
        n_shapes = [s for s in shapes if s[0] in ("ndiff", "nfet", "nfet_lvt", "ndiffc")]
        label_box = (site // 2 - HALF, -HALF, site // 2 + HALF, HALF)
        add("pwell", min([label_box[0]] + [s[1] for s in n_shapes]), label_box[1],
            max([label_box[2]] + [s[3] for s in n_shapes]), max(s[4] for s in n_shapes))
        add("nsdm", 0, nm(ROW.nsdm[0]), width, nm(ROW.nsdm[1]))
        add("psdm", 0, nm(ROW.psdm[0]), width, nm(ROW.psdm[1]))
        add("npc", 0, nm(ROW.npc[0]), width, nm(ROW.npc[1]))
        hvtp_y0, hvtp_y1 = nm(ROW.hvtp[0]), nm(ROW.hvtp[1])
        # A standard-Vt cell keeps hvtp in a strip along the row line, so that hvtp meets the
        # row line over the whole width as in every hd cell, and no neighbour in any row and
        # offset meets it at a single point.
        if "pfet_svt" in kinds:
            hvtp_y0 = hvtp_y1 - R.nm("hvtp.1")
        lvtn = [s for s in shapes if s[0] == "lvtn"]
        if lvtn:
            hvtp_y0 = max(hvtp_y0, max(s[4] for s in lvtn) + R.nm("lvtn.9"))
        self._check_vt(shapes, hvtp_y0)
        add("hvtp", 0, hvtp_y0, width, hvtp_y1)
        if kinds & STANDARD_CELL_TYPES:
            add("areaid_sc", 0, 0, width, height)
        for name, *box in shapes:
            layout.add(name, *box)
        self._check_spacing()

        # ports
        order = {name: number for number, name in enumerate(self.cell.ports, start=1)}
        for pin in self.stick.pins:
            index, track = pin.at
            centre = self.x[index]
            if _level(track) is not None:
                y0, y1 = _level(track) - HALF, _level(track) + HALF
            elif track == "channel":
                y0, y1 = self.pc
            else:
                _, bottom, top = strips[(track, index)]
                middle = (bottom + top) // 2
                middle -= middle % 5
                y0, y1 = middle - HALF, middle + HALF
            record = self.cell.pin(pin.net)
            direction = {"input": "input", "output": "output"}.get(record.view_direction, "bidirectional")
            layout.labels.append(Label(pin.layer, pin.net, (centre - HALF, y0, centre + HALF, y1),
                                       order[pin.net], record.use, direction))
        for net, name, y in (("VGND", "met1", 0), ("VPWR", "met1", height),
                             ("VNB", "pwell", 0), ("VPB", "nwell", height)):
            record = self.cell.pin(net)
            box = (site // 2 - HALF, y - HALF, site // 2 + HALF, y + HALF)
            layout.labels.append(Label(name, net, box, order[net], record.use, "bidirectional",
                                       abutment=name == "met1"))
        for net, y in (("VGND", 0), ("VPWR", height)):
            record = self.cell.pin(net)
            layout.labels.append(Label("met1", net, (0, y - rail, width, y + rail), order[net],
                                       record.use, "bidirectional", abutment=True))
        layout.properties = {
            "FIXED_BBOX": (0, 0, width, height),
            "LEFclass": "CORE",
            "LEFsite": "unithd",
            "LEFsymmetry": "X Y R90",
        }


    def _check_vt(self, shapes, hvtp_y0):
        hvt = [s[1:] for s in shapes if s[0] == "pfet_hvt"]
        for box in hvt:
            if box[1] - hvtp_y0 < R.nm("hvtp.3"):
                raise StickError(f"{self.name}: an hvt PMOS starts at y = {box[1] / 1000} um, closer than "
                                 f"hvtp.3 to the hvtp edge at {hvtp_y0 / 1000} um that the lvtn sets")
            for low in self.lvt_gates:
                if math.hypot(*_gap(box, low)) < R.nm("magic lvtn.9"):
                    raise StickError(f"{self.name}: an hvt PMOS comes within {R['magic lvtn.9']} um "
                                     f"of a low-Vt NMOS")

    def _check_spacing(self):
        """li1 and met1 of different nets keep li.3 and m1.2, and never touch."""
        rules = {"li1": R.nm("li.3"), "met1": R.nm("m1.2")}
        shapes = [(net, shape[0], shape[1:]) for net, shape in self.tagged]
        for i, (net_a, layer_a, box_a) in enumerate(shapes):
            for net_b, layer_b, box_b in shapes[i + 1:]:
                if layer_a != layer_b or net_a == net_b:
                    continue
                dx, dy = _gap(box_a, box_b)
                if dx == 0 and dy == 0:
                    raise StickError(f"{self.name}: {layer_a} of {net_a} and {net_b} touch")
                if math.hypot(dx, dy) < rules[layer_a]:
                    rule = "li.3" if layer_a == "li1" else "m1.2"
                    raise StickError(f"{self.name}: {layer_a} of {net_a} and {net_b} come within {rule}")


def compile_stick(stick):
    return Compiler(stick).compile()
