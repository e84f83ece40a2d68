# ==============================================================================
# logic.py    logic gates in N and P rows with a channel
# ==============================================================================

from collections import defaultdict
from dataclasses import dataclass, field

from ..draw import Canvas, cut_positions, via1_pad, via2_pad
from ..spice import Subcircuit, read_subcircuit
from ..tech import RULES, TechError, snap, snap_up
from .base import Primitive

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}

# ------------------------------------------------------------------------------
# fixed heights and spacings, um
# ------------------------------------------------------------------------------

TAP_HEIGHT     = 0.41    # each rail's tap
RAIL_CONTACT_Y = 0.75    # poly contacts of gates tied to vss, above the vss rail
N_BOTTOM       = 1.05    # bottom of every N diffusion
TRACK_PITCH    = 0.6     # met2 tracks in the channel
TRACK_MARGIN   = 0.4     # first and last track to the diffusions
TAP_GAP        = 0.4     # tallest P diffusion to the ntap
TRACK_GAP      = 0.8     # two nets on one track
RAIL_KEEP      = 0.45    # contacts to a gate tied to vss, whose li pad sits in the N band
METAL_PITCH    = 0.4     # met1 verticals to each other and to gate contacts
CONTACT_EDGE   = 0.14    # licon centre to a gate edge
CONTACT_END    = 0.15    # licon centre to a diffusion end
PAD            = 0.33    # poly and li pad of a gate contact
PORT_LENGTH    = 0.4


class LogicError(TechError):
    pass


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    name:     str
    drain:    str
    gate:     str
    source:   str
    body:     str
    model:    str
    w:        float
    l:        float

    @property
    def polarity(self):
        return MODELS[self.model]

    @property
    def ends(self):
        return (self.drain, self.source)


def parse_transistors(lines, supplies):
    devices = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            raise LogicError(f"unreadable device line '{line}'")
        name, drain, gate, source, body, model = fields[:6]
        if model not in MODELS:
            raise LogicError(f"{name}: model {model} is not a core nfet or pfet")
        params = {}
        for item in fields[6:]:
            key, _, value = item.partition("=")
            params[key.upper()] = value
        if set(params) - {"W", "L"} or not {"W", "L"} <= set(params):
            raise LogicError(f"{name}: a logic device takes W and L alone, got {' '.join(fields[6:])}")
        try:
            w, l = float(params["W"]), float(params["L"])
        except ValueError:
            raise LogicError(f"{name}: unreadable W or L in '{line}'") from None
        if snap(w) != w or snap(l) != l or w < 0.42 or l < 0.15:
            raise LogicError(f"{name}: W={w:g} L={l:g} is off the grid or under the core device's minimum")
        device = Transistor(name, drain, gate, source, body, model, w, l)
        if gate in supplies.values() and not (device.polarity == "p" and gate == supplies["n"]):
            raise LogicError(f"{name}: only a pfet's gate may sit on a rail, on vss, got {gate}")
        if body != supplies[device.polarity]:
            raise LogicError(f"{name}: body {body} is not the {'vss' if device.polarity == 'n' else 'vdd'} rail")
        devices.append(device)
    if not devices:
        raise LogicError("no device to draw")
    return devices


def read_order(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise LogicError(f"cannot read the placement order {path}: {error.strerror}") from None
    names, matches = [], []
    for line in text.splitlines():
        words = line.split("#", 1)[0].split()
        if words[:1] == ["match"]:
            if len(words) != 3 or words[1] == words[2]:
                raise LogicError(f"a match line names two nets, got '{line.strip()}'")
            matches.append((words[1], words[2]))
        else:
            names += words
    return names, matches


def placed_in_order(devices, names):
    by_name = {device.name: device for device in devices}
    repeated = sorted({name for name in names if names.count(name) > 1})
    unknown = [name for name in names if name not in by_name]
    missing = [name for name in by_name if name not in names]
    for problem, listed in (("repeats", repeated), ("names no device", unknown), ("leaves out", missing)):
        if listed:
            raise LogicError(f"the placement order {problem} {', '.join(listed[:5])}")
    return [by_name[name] for name in names]


# ------------------------------------------------------------------------------
# columns, chains and the channel
# ------------------------------------------------------------------------------

@dataclass
class Column:
    devices:  dict = field(default_factory=dict)    # polarity -> Transistor
    left:     dict = field(default_factory=dict)    # polarity -> net of the left strip
    right:    dict = field(default_factory=dict)
    x:        float = 0.0

    @property
    def gate(self):
        return next(iter(self.devices.values())).gate

    def l(self, polarity=None):
        if polarity is not None:
            return self.devices[polarity].l
        return max(device.l for device in self.devices.values())


@dataclass
class Contact:
    polarity: str
    net:      str
    side:     str      # "shared", "end" (a chain's right end) or "start" (a chain's left end)
    x:        float = 0.0
    vertical: bool = False


def other_end(ends, net):
    return ends[1] if net == ends[0] else ends[0]


class LogicCell(Primitive):
    def __init__(self, name, ports, devices, vdd="vdd", vss="vss", ordered=False, matches=()):
        self.name = name
        self.ports = list(ports)
        self.vdd, self.vss = vdd, vss
        for rail in (vdd, vss):
            if rail not in self.ports:
                raise LogicError(f"the rail {rail} is not a port of {name}")
        self.transistors = list(devices)
        self.fixed_order = ordered
        self.matches = list(matches)
        self._canvas = None
        self._devices = None

    @classmethod
    def from_netlist(cls, path, name, order=None, vdd="vdd", vss="vss"):
        sub = read_subcircuit(path, name)
        devices = parse_transistors(sub.lines, {"n": vss, "p": vdd})
        matches = []
        if order is not None:
            names, matches = read_order(order)
            devices = placed_in_order(devices, names)
        return cls(name, sub.ports, devices, vdd, vss, ordered=order is not None, matches=matches)

    # --------------------------------------------------------------------------
    # placement
    # --------------------------------------------------------------------------

    def ordered(self):
        # A pull-up stack with its gates on vss goes ahead of the driver that it feeds,
        # so that the slow node sits between the driver and its MOS capacitor.
        devices, result, index = self.transistors, [], 0
        if self.fixed_order:
            return list(devices)
        while index < len(devices):
            device = devices[index]
            if device.gate != self.vss or device.polarity != "p" or not result:
                result.append(device)
                index += 1
                continue
            end = index
            while end < len(devices) and devices[end].gate == self.vss and devices[end].polarity == "p":
                end += 1
            driver = result[-1].gate
            count = 0
            while count < len(result) and result[-1 - count].gate == driver:
                count += 1
            result[len(result) - count:len(result) - count] = list(reversed(devices[index:end]))
            index = end
        return result

    def columns(self):
        # An N and a P device on one gate net share a poly column, looked for among
        # the last few columns so that the netlist's own order of gates is kept.
        columns = []
        for device in self.ordered():
            polarity = device.polarity
            partner = None
            if device.gate not in (self.vdd, self.vss):
                for column in columns[-3:]:
                    if polarity not in column.devices and column.gate == device.gate:
                        partner = column
                        break
            if partner is None:
                partner = Column()
                columns.append(partner)
            partner.devices[polarity] = device

        # orient each device to share a strip with its neighbour
        for polarity in ("n", "p"):
            previous = None
            for index, column in enumerate(columns):
                device = column.devices.get(polarity)
                if device is None:
                    previous = None
                    continue
                ends = device.ends
                if previous is not None and previous[0].w == device.w and previous[1] in ends:
                    first = previous[1]
                else:
                    following = columns[index + 1].devices.get(polarity) if index + 1 < len(columns) else None
                    first = ends[0]
                    if following is not None and following.w == device.w:
                        common = [net for net in ends if net in following.ends]
                        if common:
                            first = other_end(ends, common[0])
                column.left[polarity], column.right[polarity] = first, other_end(ends, first)
                previous = (device, column.right[polarity])
        return columns

    def shares(self, left, right, polarity):
        a, b = left.devices.get(polarity), right.devices.get(polarity)
        return a is not None and b is not None and a.w == b.w and left.right[polarity] == right.left[polarity]

    def boundaries(self, columns):
        # contacts between each pair of columns, and at both row ends
        result = []
        for index in range(len(columns) + 1):
            left = columns[index - 1] if index > 0 else None
            right = columns[index] if index < len(columns) else None
            contacts = []
            for polarity in ("n", "p"):
                if left is not None and right is not None and self.shares(left, right, polarity):
                    contacts.append(Contact(polarity, left.right[polarity], "shared"))
                    continue
                if left is not None and polarity in left.devices:
                    contacts.append(Contact(polarity, left.right[polarity], "end"))
                if right is not None and polarity in right.devices:
                    contacts.append(Contact(polarity, right.left[polarity], "start"))
            result.append(contacts)
        return result

    def pins(self, columns, boundaries):
        # A net on one strip alone is a node inside a chain and needs no contact.
        strips = defaultdict(int)
        for contacts in boundaries:
            for contact in contacts:
                strips[contact.net] += 1
        gates = defaultdict(int)
        for column in columns:
            gates[column.gate] += 1
        return strips, gates

    def place(self):
        columns = self.columns()
        boundaries = self.boundaries(columns)
        strips, gates = self.pins(columns, boundaries)
        rails = {self.vdd, self.vss}
        for contacts in boundaries:
            for contact in contacts:
                net = contact.net
                contact.vertical = net not in rails and (strips[net] + gates[net] > 1 or net in self.ports)
        inner = {c.net for contacts in boundaries for c in contacts
                 if c.net not in rails and not c.vertical}

        def overhang(column):
            return max(0.0, PAD / 2 - column.l() / 2)

        for index, column in enumerate(columns):
            contacts = boundaries[index]
            previous = columns[index - 1] if index else None
            column.x = self.sweep(previous, column, contacts)
        self.sweep(columns[-1], None, boundaries[-1])
        for index, column in enumerate(columns):
            if index:
                least = columns[index - 1].x + columns[index - 1].l() / 2 + column.l() / 2 + RULES["poly_space"] \
                    + max(overhang(columns[index - 1]), overhang(column))
                if column.x < least - 1e-9:
                    raise LogicError(f"column {index} placed {least - column.x:.3f} um inside the poly spacing")
        return columns, boundaries, inner

    def keep(self, column, contact):
        # least distance from a column's centre to a contact beside it
        least = 0.0
        if contact.vertical:
            least = METAL_PITCH
        if column.gate == self.vss:
            least = max(least, RAIL_KEEP)
        return least

    def sweep(self, left, right, contacts):
        # Contacts in order: chain ends, shared strips, chain starts. Each vertical keeps
        # METAL_PITCH from the gate contacts of both columns and from every other vertical.
        order = {"end": 0, "shared": 1, "start": 2}
        contacts.sort(key=lambda c: (order[c.side], c.polarity))
        position = 0.0 if left is None else left.x
        placed = []
        for contact in contacts:
            least = position
            if left is not None and contact.side in ("end", "shared"):
                least = max(least, left.x + left.l(contact.polarity) / 2 + CONTACT_EDGE)
            if left is not None:
                least = max(least, left.x + self.keep(left, contact))
            if left is not None and contact.side == "start":
                reach = left.x + (left.l(contact.polarity) / 2 if contact.polarity in left.devices else left.l() / 2)
                least = max(least, reach + RULES["poly_diff_space"] + CONTACT_END)
            for other in placed:
                if other.polarity == contact.polarity:
                    least = max(least, other.x + 2 * CONTACT_END + RULES["difftap_space"])
                elif other.vertical and contact.vertical and other.net != contact.net:
                    least = max(least, other.x + METAL_PITCH)
                elif contact.vertical and other.vertical:
                    least = max(least, other.x)
            contact.x = snap_up(least)
            placed.append(contact)
            position = contact.x

        # verticals of one net in the two rows share their x
        for contact in placed:
            if contact.vertical:
                contact.x = max(c.x for c in placed if c.vertical and c.net == contact.net
                                and (c is contact or c.polarity != contact.polarity))
        for a in placed:
            for b in placed:
                if a is b or a.x > b.x or (a.x == b.x and id(a) > id(b)):
                    continue
                gap = b.x - a.x
                if a.vertical and b.vertical and a.net != b.net and gap < METAL_PITCH - 1e-9:
                    raise LogicError(f"verticals {a.net} and {b.net} only {gap:.3f} um apart")
                if a.polarity == b.polarity and gap < 2 * CONTACT_END + RULES["difftap_space"] - 1e-9:
                    raise LogicError(f"strips {a.net} and {b.net} only {gap:.3f} um apart")
        position = max([position] + [c.x for c in placed])

        if right is None:
            return position
        least = (left.x + left.l() / 2 + right.l() / 2 + RULES["poly_space"]
                 + max(0.0, PAD / 2 - left.l() / 2, PAD / 2 - right.l() / 2)) if left is not None else 0.0
        for contact in placed:
            if contact.side in ("start", "shared"):
                least = max(least, contact.x + right.l(contact.polarity) / 2 + CONTACT_EDGE
                            if contact.polarity in right.devices else contact.x)
            if contact.side == "end":
                least = max(least, contact.x + CONTACT_END + RULES["poly_diff_space"] + right.l() / 2)
            least = max(least, contact.x + self.keep(right, contact))
        if left is None:
            # the first column: its start contacts sit at its left
            width = max([right.l(c.polarity) / 2 + CONTACT_EDGE for c in placed] + [right.l() / 2])
            width = max([width] + [self.keep(right, c) for c in placed])
            least = max(c.x for c in placed) + width if placed else right.l() / 2
        least = snap_up(least)
        # shared contacts sit midway when there is room
        for contact in placed:
            if contact.side == "shared" and left is not None and not contact.vertical:
                middle = snap((left.x + least) / 2)
                low = left.x + left.l(contact.polarity) / 2 + CONTACT_EDGE
                high = least - right.l(contact.polarity) / 2 - CONTACT_EDGE
                if low <= middle <= high:
                    contact.x = middle
        return least

    # --------------------------------------------------------------------------
    # tracks
    # --------------------------------------------------------------------------

    def slow_nets(self):
        # gates of MOS capacitors, the slow ramps of the delays
        return {d.gate for d in self.transistors if d.drain == d.source and d.gate not in (self.vdd, self.vss)}

    def tracks(self, columns, boundaries):
        spans = defaultdict(list)
        for column in columns:
            if column.gate not in (self.vdd, self.vss):
                spans[column.gate].append(column.x)
        for contacts in boundaries:
            for contact in contacts:
                if contact.vertical:
                    spans[contact.net].append(contact.x)
        for net in self.ports:
            if net not in spans and net not in (self.vdd, self.vss):
                raise LogicError(f"port {net} reaches no device")

        # matched nets run to the same length
        for first, second in self.matches:
            for net in (first, second):
                if net not in spans:
                    raise LogicError(f"matched net {net} has no track")
            lengths = {net: max(spans[net]) - min(spans[net]) for net in (first, second)}
            short, long = sorted((first, second), key=lambda net: lengths[net])
            spans[short].append(max(spans[short]) + lengths[long] - lengths[short])

        # A slow ramp takes its track with both neighbours kept free over its span,
        # since a switching net beside it would kick the ramp and move its delay.
        slow = self.slow_nets()
        taken = defaultdict(list)

        def free(track, low, high):
            return track >= 0 and all(b + TRACK_GAP <= low or high + TRACK_GAP <= a for a, b in taken[track])

        assigned = {}
        for net in sorted(spans, key=lambda n: (n not in slow, min(spans[n]), n)):
            low, high = min(spans[net]), max(spans[net])
            track = 0
            while True:
                sides = (track - 1, track + 1) if net in slow else ()
                if free(track, low, high) and all(free(side, low, high) or side < 0 for side in sides):
                    break
                track += 1
            assigned[net] = track
            taken[track].append((low, high))
            for side in (sides if net in slow else ()):
                if side >= 0:
                    taken[side].append((low, high))
        count = max(taken) + 1 if taken else 1
        return assigned, spans, count

    def port_columns(self, spans, assigned):
        # each port leaves on met3 at its rightmost pin that keeps the met3 pitch
        placed = {}
        pitch = RULES["met3_width"] + RULES["met3_space"] + 0.1
        for net in self.ports:
            if net in (self.vdd, self.vss):
                continue
            for x in sorted(spans[net], reverse=True):
                if all(abs(x - other) >= pitch for other in placed.values()):
                    placed[net] = x
                    break
            else:
                raise LogicError(f"port {net} finds no free met3 column")
        return placed

    # --------------------------------------------------------------------------
    # drawing
    # --------------------------------------------------------------------------

    def draw(self):
        if self._canvas is not None:
            return self._canvas
        columns, boundaries, inner = self.place()
        canvas = Canvas(self.name)
        x_left = snap(min([c.x for b in boundaries for c in b] + [columns[0].x - columns[0].l()]) - 0.4)
        x_right = snap(max([c.x for b in boundaries for c in b] + [columns[-1].x + columns[-1].l()]) + 0.4)
        assigned, spans, count = self.tracks(columns, boundaries)

        width_n = max([c.devices["n"].w for c in columns if "n" in c.devices] + [0.42])
        width_p = max([c.devices["p"].w for c in columns if "p" in c.devices] + [0.42])
        n_top = N_BOTTOM + width_n
        first_track = snap(n_top + TRACK_MARGIN)
        track_y = [snap(first_track + k * TRACK_PITCH) for k in range(max(count, 1))]
        p_bottom = snap(track_y[-1] + TRACK_MARGIN)
        p_top = p_bottom + width_p
        ntap_bottom = snap(p_top + TAP_GAP)
        ntap_top = snap(ntap_bottom + TAP_HEIGHT)
        self.geometry = dict(x_left=x_left, x_right=x_right, tracks=track_y, p_bottom=p_bottom, top=ntap_top)
        bottom_of = {"n": N_BOTTOM, "p": p_bottom}

        # rails with their taps
        self._rail(canvas, "ptap", 0.0, x_left, x_right, self.vss)
        self._rail(canvas, "ntap", ntap_bottom, x_left, x_right, self.vdd)
        well = RULES["nwell_pdiff_enclosure"]
        canvas.box("nwell", x_left - well, p_bottom - well, x_right + well, ntap_top + well)

        # chains of shared diffusion
        chains = []
        for polarity in ("n", "p"):
            start = None
            for index, column in enumerate(columns):
                if polarity not in column.devices:
                    continue
                if start is None:
                    start = index
                following = columns[index + 1] if index + 1 < len(columns) else None
                if following is None or not self.shares(column, following, polarity):
                    chains.append((polarity, start, index))
                    start = None
        enc = RULES["implant_enclosure"]
        for polarity, first, last in chains:
            y0 = bottom_of[polarity]
            w = columns[first].devices[polarity].w
            x0 = self._contact_of(boundaries[first], polarity, "start").x - CONTACT_END
            x1 = self._contact_of(boundaries[last + 1], polarity, "end").x + CONTACT_END
            canvas.box("diff", x0, y0, x1, y0 + w)
            canvas.box("marker", x0, y0, x1, y0 + w)

        # One implant band a row, since chains 0.27 um apart would leave implants closer than their spacing.
        canvas.box("nsdm", x_left, N_BOTTOM - enc, x_right, n_top + enc)
        canvas.box("psdm", x_left, p_bottom - enc, x_right, p_top + enc)
        canvas.label("marker", "logic", (x_left + x_right) / 2, snap(track_y[0]))

        # poly columns and gate contacts
        npc = RULES["npc_licon_enclosure"] + RULES["licon_size"] / 2
        canvas.box("npc", x_left, snap(n_top + RULES["npc_gate_space"]), x_right,
                   snap(p_bottom - RULES["npc_gate_space"]))
        rail_contacts = False
        for column in columns:
            self._column(canvas, column, track_y, assigned, p_bottom)
            if column.gate == self.vss:
                rail_contacts = True
        if rail_contacts:
            canvas.box("npc", x_left, RAIL_CONTACT_Y - npc, x_right, RAIL_CONTACT_Y + npc)

        # strip contacts, rail straps and verticals
        for index, contacts in enumerate(boundaries):
            for contact in contacts:
                column = columns[index - 1] if contact.side in ("end", "shared") else columns[index]
                w = column.devices[contact.polarity].w
                self._strip(canvas, contact, bottom_of[contact.polarity], w, inner, ntap_bottom,
                            track_y, assigned, contacts, n_top, p_bottom)

        # met2 tracks
        for net, index in assigned.items():
            y = track_y[index]
            low, high = min(spans[net]), max(spans[net])
            canvas.box("met2", low - 0.16, y - 0.13, high + 0.16, y + 0.13)

        # ports, the rails on met1 at the left and the rest on met3 at the top edge
        top = snap(ntap_top + RULES["nwell_pdiff_enclosure"])
        for net, x in self.port_columns(spans, assigned).items():
            y = track_y[assigned[net]]
            via2_pad(canvas, x, y)
            canvas.box("met3", x - 0.15, y - 0.165, x + 0.15, top)
            canvas.pin("met3", net, x - 0.15, top - PORT_LENGTH, x + 0.15, top)
        canvas.pin("met1", self.vss, x_left, 0.205 - 0.14, x_left + PORT_LENGTH, 0.205 + 0.14)
        mid = snap((ntap_bottom + ntap_top) / 2)
        canvas.pin("met1", self.vdd, x_left, mid - 0.14, x_left + PORT_LENGTH, mid + 0.14)

        self._devices = [(c.left.get(p), c.devices[p].gate, c.right.get(p), c.x)
                         for c in columns for p in ("n", "p") if p in c.devices]
        self._canvas = canvas
        return canvas

    @staticmethod
    def _contact_of(contacts, polarity, side):
        for contact in contacts:
            if contact.polarity == polarity and (contact.side == side or contact.side == "shared"):
                return contact
        raise LogicError(f"no {side} contact for a {polarity} chain")

    def _rail(self, canvas, kind, y0, x0, x1, net):
        licon, mcon = RULES["licon_size"], RULES["mcon_size"]
        y1 = y0 + TAP_HEIGHT
        mid = snap((y0 + y1) / 2)
        canvas.box("tap", x0, y0, x1, y1)
        enc = RULES["implant_enclosure"]
        canvas.box("psdm" if kind == "ptap" else "nsdm", x0 - enc, y0 - enc, x1 + enc, y1 + enc)
        for cx in cut_positions(x0, x1, licon, RULES["licon_space"], RULES["tap_licon_enclosure"]):
            canvas.square("licon", cx, mid, licon)
        canvas.box("li", x0, mid - 0.165, x1, mid + 0.165)
        for cx in cut_positions(x0, x1, mcon, RULES["mcon_space"], 0.06):
            canvas.square("mcon", cx, mid, mcon)
        canvas.box("met1", x0, mid - 0.24, x1, mid + 0.24)

    def _column(self, canvas, column, track_y, assigned, p_bottom):
        x = column.x
        endcap = RULES["poly_endcap"]
        tied = column.gate == self.vss
        y_contact = RAIL_CONTACT_Y if tied else track_y[assigned[column.gate]]
        for polarity, device in column.devices.items():
            half = device.l / 2
            if polarity == "n":
                low, high = N_BOTTOM - endcap, max(N_BOTTOM + device.w + endcap, y_contact)
                if tied:
                    low = y_contact
            else:
                low, high = min(p_bottom - endcap, y_contact), p_bottom + device.w + endcap
            canvas.box("poly", x - half, low, x + half, high)
        licon = RULES["licon_size"]
        canvas.square("licon", x, y_contact, licon)
        canvas.square("poly", x, y_contact, PAD)
        canvas.square("li", x, y_contact, PAD)
        if tied:
            canvas.box("li", x - 0.085, 0.205, x + 0.085, y_contact)
            return
        mcon = RULES["mcon_size"]
        canvas.square("mcon", x, y_contact, mcon)
        canvas.box("met1", x - 0.13, y_contact - 0.18, x + 0.13, y_contact + 0.18)
        via1_pad(canvas, x, y_contact)

    def _strip(self, canvas, contact, y0, w, inner, ntap_bottom, track_y, assigned, contacts, n_top, p_bottom):
        x = contact.x
        licon, mcon = RULES["licon_size"], RULES["mcon_size"]
        net = contact.net
        if net in inner:
            return
        cuts = cut_positions(y0, y0 + w, licon, RULES["licon_space"], RULES["diff_licon_enclosure"])
        for cy in cuts:
            canvas.square("licon", x, cy, licon)
        reach = licon / 2 + RULES["li_licon_enclosure"]
        canvas.box("li", x - 0.085, min(y0, cuts[0] - reach), x + 0.085, max(y0 + w, cuts[-1] + reach))
        if net == self.vss:
            canvas.box("li", x - 0.085, 0.205, x + 0.085, y0 + w)
            return
        if net == self.vdd:
            canvas.box("li", x - 0.085, y0, x + 0.085, ntap_bottom + 0.205)
            return

        # mcons over the strip and a met1 vertical to the track or the other band
        mcons = cut_positions(y0, y0 + w, mcon, RULES["mcon_space"], 0.0)
        for cy in mcons:
            canvas.square("mcon", x, cy, mcon)
        low = mcons[0] - mcon / 2 - RULES["met1_mcon_enclosure"]
        high = mcons[-1] + mcon / 2 + RULES["met1_mcon_enclosure"]
        ends = [low, high]
        if net in assigned:
            y = track_y[assigned[net]]
            ends += [y - 0.18, y + 0.18]
            via1_pad(canvas, x, y)
        for other in contacts:
            if other is not contact and other.net == net and other.x == x and other.polarity != contact.polarity:
                ends.append(n_top if contact.polarity == "n" else p_bottom)
        canvas.box("met1", x - 0.13, min(ends), x + 0.13, max(ends))

    # --------------------------------------------------------------------------
    # views
    # --------------------------------------------------------------------------

    def subcircuit(self):
        sub = Subcircuit(self.name, self.ports)
        for device in self.transistors:
            sub.mos(device.name, device.drain, device.gate, device.source, device.body, device.model,
                    device.w, device.l)
        return sub
