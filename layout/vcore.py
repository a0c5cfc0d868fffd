# Layout of the Vernier core tdc_vcore and of its two cells, drawn with klayout.db
import os
import sys

import klayout.db as db

OUT = "build/layout"
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5),
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value / GRID)) * 5


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, name, x, y, half):
    rect(cell, name, x - half, y - half, x + half, y + half)


def label(cell, name, text, x, y):
    cell.shapes(layer[name + ".label"]).insert(db.Text(text, nm(x), nm(y)))


# row geometry (um)
SD = 0.29            # source or drain: 0.06 enclosure, 0.17 licon, 0.06 to the gate
GATE_STEP = 0.46     # drain column to gate column
NEXT_STEP = 0.32     # gate column to the next diffusion
TAP_Y = (0.045, 0.455)
RAIL = 0.5
DIFF_FLOOR = 1.1      # leaves the 0.38 implant spacing between a tie and the next run
GATE_Y = 0.32        # gate contacts above the diffusion top
TRACK_Y = 0.75       # first track above the diffusion top
PITCH = 0.46
TRACK_HALF = 0.15
STRAP_DEPTH = 1.1    # strap below the diffusion top, clear of every source, drain and gate column


def contacts(bottom, top):
    count = max(1, int((top - bottom - 0.25) / 0.34 + 1e-9) + 1)
    first = (bottom + top) / 2 - (count * 0.34 - 0.17) / 2
    return [snap(first + 0.34 * k) for k in range(count)]


class Row:
    """A cell of single-gate devices in one row, tops aligned, with a met2 channel above.

    Complementary devices sit side by side, each run of pfets in its own well, so that every net
    stays short. Every source, drain and gate has its own met1 column up to its net's track. VSSA
    sources reach the substrate tie in li, and VDDA terminals run up to the rail over the channel.
    A local net has no track: its columns run down to a met1 strap under the devices instead.
    A stub runs a net's track on to the given x.
    """

    def __init__(self, name, devices, tracks, ports, stubs=None, local=()):
        self.cell = layout.create_cell(name)
        self.tracks, self.ports, self.stubs, self.local = tracks, ports, stubs or {}, local
        self.top = DIFF_FLOOR + max(device[3] for device in devices)
        self.columns = {}
        self.lvt = db.Region()
        self.runs = []          # [kind, first diffusion's left edge, last diffusion's right edge]
        x, flipped = 0.6, False
        for _, kind, lvt, width, length, drain, gate, source, *flip in devices:
            if flipped and not flip:
                x += NEXT_STEP + GATE_STEP - 0.145
            flipped = bool(flip)
            if not self.runs or self.runs[-1][0] != kind:
                self.runs.append([kind, x + (NEXT_STEP + GATE_STEP - 0.145 if flipped else 0), x])
            x, self.runs[-1][2] = self.device(kind, lvt, x, width, length, drain, gate, source, flipped)
        self.width = x + 0.3
        rail = self.top + TRACK_Y + PITCH * max(tracks.values()) + 0.36
        self.rail_y = (rail, rail + RAIL)
        self.height = self.rail_y[1]
        self.implants()
        self.wire()

    def device(self, kind, lvt, x0, width, length, drain, gate, source, flipped=False):
        """Draw one device from x0: (next free x, right edge of its diffusion).

        A flipped device is its mirror image, with the gate column on the left.
        """
        cell, top = self.cell, self.top
        if flipped:
            column, x0 = x0 + NEXT_STEP, x0 + NEXT_STEP + GATE_STEP - 0.145
        bottom, right = top - width, x0 + 2 * SD + length
        rect(cell, "diff", x0, bottom, right, top)
        if lvt:
            self.lvt.insert(db.Box(nm(x0 - 0.5), nm(bottom - 0.5), nm(right + 0.5), nm(top + 0.5)))

        # gate
        centre, gate_y, pad = x0 + SD + length / 2, top + GATE_Y, max(length, 0.27)
        if not flipped:
            column = right - 0.145 + GATE_STEP
        rect(cell, "poly", x0 + SD, bottom - 0.13, x0 + SD + length, gate_y)
        rect(cell, "poly", centre - pad / 2, gate_y - 0.165, centre + pad / 2, gate_y + 0.165)
        square(cell, "licon", centre, gate_y, 0.085)
        if flipped:
            rect(cell, "li", column - 0.085, gate_y - 0.085, centre + 0.165, gate_y + 0.085)
        else:
            rect(cell, "li", centre - 0.165, gate_y - 0.085, column + 0.085, gate_y + 0.085)
        square(cell, "mcon", column, gate_y, 0.085)
        self.columns.setdefault(gate, []).append((column, gate_y - 0.145))

        # source and drain
        rows = contacts(bottom, top)
        for side, net in ((x0 + 0.145, source), (right - 0.145, drain)):
            for y in rows:
                square(cell, "licon", side, y + 0.085, 0.085)
            high = rows[-1] + 0.25
            low = TAP_Y[0] if (net, kind) in (("VSSA", "n"), ("VDDA", "p")) else min(rows[0] - 0.08, high - 0.36)
            rect(cell, "li", side - 0.085, low, side + 0.085, high)
            if net != "VSSA":
                square(cell, "mcon", side, rows[-1] + 0.085, 0.085)
                self.columns.setdefault(net, []).append((side, rows[-1] - 0.06))
        return (right if flipped else column + NEXT_STEP), right

    def implants(self):
        cell, top = self.cell, self.top
        rect(cell, "npc", 0.6, top + GATE_Y - 0.185, self.width - 0.6, top + GATE_Y + 0.185)
        for kind, left, right in self.runs:
            rect(cell, "nsdm" if kind == "n" else "psdm", left - 0.125, DIFF_FLOOR - 0.125, right + 0.125, top + 0.125)

            # Each run of nfets has a substrate tie under it, each run of pfets a well with its
            # tie. A pfet run must hold a VDDA source, whose li is the tie's only way to VDDA.
            if kind == "n":
                tap, implant = (left - 0.1, right + 0.1), "psdm"
            else:
                tap, implant = (left - 0.07, right + 0.07), "nsdm"
                rect(cell, "nwell", left - 0.25, TAP_Y[0] - 0.18, right + 0.25, top + 0.5)
            rect(cell, "tap", tap[0], TAP_Y[0], tap[1], TAP_Y[1])
            rect(cell, implant, tap[0] - 0.125, TAP_Y[0] - 0.125, tap[1] + 0.125, TAP_Y[1] + 0.125)
            rect(cell, "li", tap[0] - 0.05, TAP_Y[0] - 0.005, tap[1] + 0.05, TAP_Y[1] + 0.005)
            x = tap[0] + 0.235
            while x + 0.15 < tap[1]:
                square(cell, "licon", x, 0.25, 0.085)
                if kind == "n":
                    square(cell, "mcon", x, 0.25, 0.085)
                x += 0.36

        # Low-threshold devices side by side share one lvtn shape, because separate ones would
        # stand closer than the lvtn spacing. Growing by 0.5 and shrinking by 0.32 merges them.
        for box in self.lvt.merged().sized(nm(-0.32)).each():
            cell.shapes(layer["lvtn"]).insert(box)

        # rails
        rect(cell, "m1", 0, 0, self.width, RAIL)
        rect(cell, "m1", 0, self.rail_y[0], self.width, self.rail_y[1])
        label(cell, "m1", "VSSA", 1.0, RAIL / 2)
        label(cell, "m1", "VDDA", 1.0, sum(self.rail_y) / 2)

    def track_y(self, net):
        return self.top + TRACK_Y + PITCH * self.tracks[net]

    def wire(self):
        cell = self.cell
        for net, ends in self.columns.items():
            if net == "VDDA":
                for x, y in ends:
                    rect(cell, "m1", x - 0.13, y, x + 0.13, self.rail_y[1])
                continue
            if net in self.local:
                self.strap(ends)
                continue
            track = self.track_y(net)
            for x, y in ends:
                rect(cell, "m1", x - 0.13, y, x + 0.13, track + 0.16)
                square(cell, "via", x, track, 0.075)
            xs = [x for x, _ in ends] + [place[net] for place in (self.ports, self.stubs) if net in place]
            rect(cell, "m2", min(xs) - 0.2, track - TRACK_HALF, max(xs) + 0.2, track + TRACK_HALF)
            if net in self.ports:
                label(cell, "m2", net, self.ports[net], track)

    def strap(self, ends):
        """A net with no track: its columns run down to one met1 strap below the devices."""
        low = self.top - STRAP_DEPTH
        for x, y in ends:
            rect(self.cell, "m1", x - 0.13, low - 0.07, x + 0.13, y + 0.29)
        xs = [x for x, _ in ends]
        rect(self.cell, "m1", min(xs) - 0.13, low - 0.07, max(xs) + 0.13, low + 0.07)

    def port(self, net):
        """Where the core lands on a port with via2, in the cell's own coordinates."""
        return self.ports[net], self.track_y(net)


# two-row geometry (um)
END_SIGNAL = 0.41    # an island's end with a column: its contact 0.34 from the gate's centre
END_RAIL = 0.29
SHARED_SIGNAL = 0.53
SHARED_QUIET = 0.33  # a rail or inner node between two gates, which keeps their pads 0.21 apart
ROW_GAP = 0.27
N_FLOOR = 0.75
PAD_Y = 0.37         # gate pad centre beyond the diffusion edge
CHANNEL_Y = 0.83     # first track beyond the diffusion edge
COLUMN_HALF = 0.07


class Stack:
    """A cell of nfets in a bottom row and pfets in a top row, with a met2 channel between them.

    Each row is a list of islands, and an island is a run of devices of one width that share their
    diffusion: [net, (name, W, L, gate), net, (name, W, L, gate), net, ...]. Gates are contacted
    at the channel's edge, and every source, drain and gate on a signal net runs on a short met1
    column to its net's track in its own row's half of the channel. Rail nets reach their tie in
    li, and the inner node of a stack needs no wire.
    """

    def __init__(self, name, nrow, prow, ports, quiet=(), lvt=()):
        self.cell = layout.create_cell(name)
        self.rows = {"n": nrow, "p": prow}
        self.quiet, self.lvt_names = set(quiet), set(lvt)
        self.n_top = N_FLOOR + max(island[1][1] for island in nrow)
        self.spots = {row: self.place(islands) for row, islands in self.rows.items()}
        self.width = max(island[1] for islands in self.spots.values() for island in islands) + 0.6
        self.terminals = [(net, x, row) for row in "np" for net, x in self.signal_columns(row)]
        self.track = self.assign_tracks()
        self.depth = {row: 1 + max(level for (_, side), level in self.track.items() if side == row) for row in "np"}
        self.p_bottom = self.n_top + 2 * CHANNEL_Y + PITCH * (self.depth["n"] + self.depth["p"] - 1)
        self.p_top = self.p_bottom + max(island[1][1] for island in prow)
        self.height = self.p_top + 0.3 + 0.455
        self.ends = []
        for row in "np":
            self.draw(row)
        self.wells()
        self.wire(ports)

    @staticmethod
    def is_rail(net):
        return net in ("VSSA", "VDDA")

    def place(self, islands):
        """(left, right, regions, gates) of each island: regions as (net, x0, x1, contact x), gates
        as x0."""
        placed, x = [], 0.6
        for island in islands:
            nets, devices = island[0::2], island[1::2]
            lvt = any(device[0] in self.lvt_names for device in devices)
            x += 0.3 if lvt else 0
            left, regions, gates = x, [], []
            for index, net in enumerate(nets):
                end = index in (0, len(nets) - 1)
                if self.is_rail(net):
                    width = END_RAIL if end else SHARED_QUIET
                elif net in self.quiet:
                    width = SHARED_QUIET
                else:
                    width = END_SIGNAL if end else SHARED_SIGNAL
                centre = x + 0.145 if index == 0 else x + width - 0.145 if index == len(nets) - 1 else x + width / 2
                regions.append((net, x, x + width, centre))
                x += width
                if index < len(devices):
                    gates.append(x)
                    x += devices[index][2]
            placed.append((left, x, regions, gates))
            x += ROW_GAP + (0.3 if lvt else 0)
        return placed

    def groups(self, island_spots, island):
        """Gates and signal regions of one island that share a wire: a run of neighbouring gates
        on one net shares a poly bar at the pads, and regions of one net with only rail or inner
        nodes between them share a met1 strap. Each group is (net, the x of each member, the x of
        its one column)."""
        _, _, regions, gates = island_spots
        devices = island[1::2]
        gate_groups = []
        for x0, (_, _, length, net) in zip(gates, devices):
            if gate_groups and gate_groups[-1][0] == net:
                gate_groups[-1][1].append(x0 + length / 2)
            else:
                gate_groups.append((net, [x0 + length / 2]))
        region_groups, open_group = [], None
        for net, _, _, centre in regions:
            if self.is_rail(net) or net in self.quiet:
                continue
            if open_group and open_group[0] == net:
                open_group[1].append(centre)
            else:
                open_group = (net, [centre])
                region_groups.append(open_group)
        pick = lambda members: min(members, key=lambda x: abs(x - sum(members) / len(members)))
        return ([(net, members, pick(members)) for net, members in gate_groups],
                [(net, members, members[0]) for net, members in region_groups])

    def signal_columns(self, row):
        for island_spots, island in zip(self.spots[row], self.rows[row]):
            for kind in self.groups(island_spots, island):
                for net, _, x in kind:
                    yield net, x

    def assign_tracks(self):
        """Riser of each net on both rows, and the track of each net in each half of the channel.

        The nfet row's half lies below the pfet row's, each packed from its own row outwards. A net
        on both rows crosses the channel on a met3 riser, inside both of its spans where they
        overlap, and 0.64 clear of every other riser.
        """
        spans = {}
        for net, x, row in self.terminals:
            low, high = spans.get((net, row), (x, x))
            spans[(net, row)] = (min(low, x), max(high, x))
        self.risers = {}
        for net in sorted({net for net, _ in spans}):
            if (net, "n") not in spans or (net, "p") not in spans:
                continue
            (n_low, n_high), (p_low, p_high) = spans[(net, "n")], spans[(net, "p")]
            low, high = max(n_low, p_low), min(n_high, p_high)
            middle = (low + high) / 2 if low <= high else (n_low + n_high + p_low + p_high) / 4
            x = min((snap(middle + 0.05 * k) for k in range(-200, 201)),
                    key=lambda u: (any(abs(u - v) < 0.64 for v in self.risers.values()), abs(u - middle)))
            self.risers[net] = x
            for row in "np":
                low, high = spans[(net, row)]
                spans[(net, row)] = (min(low, x), max(high, x))
        self.spans = spans

        tracks = {}
        for row in "np":
            taken = []
            for net, side in sorted((key for key in spans if key[1] == row), key=lambda key: spans[key][0]):
                low, high = spans[(net, side)]
                level = 0
                while any(level == t and low - 0.8 < h and l - 0.8 < high for t, l, h in taken):
                    level += 1
                tracks[(net, row)] = level
                taken.append((level, low, high))
        return tracks

    def edge(self, row, width):
        """(y of the diffusion edge at the channel, y of the far edge) for a run of this width."""
        if row == "n":
            return self.n_top, self.n_top - width
        return self.p_bottom, self.p_bottom + width

    def draw(self, row):
        cell = self.cell
        sign = 1 if row == "n" else -1
        for (left, right, regions, gates), island in zip(self.spots[row], self.rows[row]):
            devices = island[1::2]
            width = devices[0][1]
            near, far = self.edge(row, width)
            rect(cell, "diff", left, near, right, far)
            if any(device[0] in self.lvt_names for device in devices):
                rect(cell, "lvtn", left - 0.18, min(near, far) - 0.18, right + 0.18, max(near, far) + 0.18)
            pad_y = near + sign * PAD_Y

            # gates, each with its pad at the channel's edge; a run on one net shares a bar
            for x0, (name, _, length, gate) in zip(gates, devices):
                centre, pad = x0 + length / 2, max(length, 0.27)
                rect(cell, "poly", x0, far - sign * 0.13, x0 + length, pad_y)
                rect(cell, "poly", centre - pad / 2, pad_y - 0.165, centre + pad / 2, pad_y + 0.165)
            gate_groups, region_groups = self.groups((left, right, regions, gates), island)
            for net, members, x in gate_groups:
                rect(cell, "poly", min(members), pad_y - 0.165, max(members), pad_y + 0.165)
                square(cell, "licon", x, pad_y, 0.085)
                rect(cell, "li", x - 0.085, pad_y - 0.165, x + 0.085, pad_y + 0.165)
                square(cell, "mcon", x, pad_y, 0.085)
                self.ends.append((net, x, pad_y, row))

            # sources and drains
            rows = contacts(min(near, far), max(near, far))
            for net, _, _, centre in regions:
                if net in self.quiet:
                    continue
                for y in rows:
                    square(cell, "licon", centre, y + 0.085, 0.085)
                top, bottom = rows[-1] + 0.25, rows[0] - 0.08
                if self.is_rail(net):
                    if row == "n":
                        bottom = TAP_Y[0]
                    else:
                        top = self.height - TAP_Y[0]
                rect(cell, "li", centre - 0.085, bottom, centre + 0.085, top)
                if not self.is_rail(net):
                    square(cell, "mcon", centre, (rows[-1] if row == "n" else rows[0]) + 0.085, 0.085)
            y = rows[-1 if row == "n" else 0] + 0.085
            for net, members, x in region_groups:
                rect(cell, "m1", min(members) - 0.115, y - 0.145, max(members) + 0.115, y + 0.145)
                self.ends.append((net, x, y, row))

        # one implant and one pad-contact implant for the row, since separate ones would stand
        # closer than their spacing
        first = min(island[0] for island in self.spots[row])
        last = max(island[1] for island in self.spots[row])
        tallest = max(island[1][1] for island in self.rows[row])
        near, far = self.edge(row, tallest)
        rect(cell, "nsdm" if row == "n" else "psdm", first - 0.125, near + sign * 0.125, last + 0.125, far - sign * 0.125)
        pad_y = near + sign * PAD_Y
        rect(cell, "npc", first, pad_y - 0.2, last, pad_y + 0.2)

        # tie under the rail
        ymin, ymax = TAP_Y if row == "n" else (self.height - TAP_Y[1], self.height - TAP_Y[0])
        rect(cell, "tap", first - 0.1, ymin, last + 0.1, ymax)
        rect(cell, "psdm" if row == "n" else "nsdm", first - 0.225, ymin - 0.125, last + 0.225, ymax + 0.125)
        rect(cell, "li", first - 0.15, ymin - 0.005, last + 0.15, ymax + 0.005)
        x = first + 0.135
        while x + 0.15 < last + 0.1:
            square(cell, "licon", x, (ymin + ymax) / 2, 0.085)
            square(cell, "mcon", x, (ymin + ymax) / 2, 0.085)
            x += 0.36

    def wells(self):
        cell = self.cell
        left = min(island[0] for island in self.spots["p"])
        right = max(island[1] for island in self.spots["p"])
        rect(cell, "nwell", left - 0.4, self.p_bottom - 0.2, right + 0.4, self.height + 0.2)
        rect(cell, "m1", 0, 0, self.width, RAIL)
        rect(cell, "m1", 0, self.height - RAIL, self.width, self.height)
        label(cell, "m1", "VSSA", 1.0, RAIL / 2)
        label(cell, "m1", "VDDA", 1.0, self.height - RAIL / 2)

    def track_y(self, net, row):
        if row == "n":
            return self.n_top + CHANNEL_Y + PITCH * self.track[(net, row)]
        return self.p_bottom - CHANNEL_Y - PITCH * self.track[(net, row)]

    def wire(self, ports):
        cell = self.cell
        for net, x, y, row in self.ends:
            track = self.track_y(net, row)
            rect(cell, "m1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)
            rect(cell, "m1", x - COLUMN_HALF, min(y, track), x + COLUMN_HALF, max(y, track))
            rect(cell, "m1", x - 0.13, track - 0.16, x + 0.13, track + 0.16)
            square(cell, "via", x, track, 0.075)
        for net, x in self.risers.items():
            y_n, y_p = self.track_y(net, "n"), self.track_y(net, "p")
            rect(cell, "m3", x - 0.17, y_n - 0.17, x + 0.17, y_p + 0.17)
            for y in (y_n, y_p):
                square(cell, "via2", x, y, 0.1)
                rect(cell, "m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        for (net, row), (low, high) in self.spans.items():
            track = self.track_y(net, row)
            rect(cell, "m2", low - 0.2, track - 0.13, high + 0.2, track + 0.13)
            if net in ports:
                label(cell, "m2", net, low, track)


# devices: (name, kind, low threshold, W, L, drain, gate, source)
# The Vernier cell's go and arm latches and the last two stages of its reset timer: the line
# cell's devices, in the order that its row draws them.
LATCHES = [
    ("XMNGK", "n", False, 0.42, 1, "gb", "go", "VSSA"),
    ("XMPGK", "p", False, 0.42, 1, "gb", "go", "VDDA"),
    ("XMNGI", "n", False, 0.42, 0.15, "go", "gb", "VSSA"),
    ("XMPGI", "p", False, 0.84, 0.15, "go", "gb", "VDDA"),
    ("XMPG", "p", False, 1, 0.15, "gb", "rstb", "VDDA"),
    ("XMNG1", "n", False, 2, 0.15, "gb", "IN", "g1"),
    ("XMNG2", "n", False, 2, 0.15, "g1", "arm", "VSSA"),
    ("XMPA", "p", False, 1, 0.15, "arm", "IN", "m1"),
    ("XMPE", "p", False, 1, 0.15, "m1", "rst", "VDDA"),
    ("XMNA", "n", False, 0.5, 0.15, "arm", "rst", "VSSA"),
    ("XMNT3", "n", False, 1.5, 0.15, "rstb", "rst", "VSSA"),
    ("XMPT3", "p", False, 3, 0.15, "rstb", "rst", "VDDA"),
    ("XMPT2", "p", False, 2, 0.15, "rst", "t1", "VDDA"),
    ("XMNT2", "n", False, 1, 0.15, "rst", "t1", "VSSA"),
]

# The line cell in two rows. Devices that share a net sit in one run of diffusion, wide devices
# are split into fingers that share their drains (XMN1 into three of 2 um, XMP2 into four of 3 um,
# the source XMPS into two of 3 um around x, and XMPG into two of 1 um around gb), and the reset
# inverters sit between the latches and the x and a stages, so rst and rstb stay short. On the pfet
# row the reset stages, XMP1 and the source come before the output driver, which took 0.4 fF off
# a and 0.7 fF off OUT against the driver in the middle.
DCELL_N = [
    ["arm", ("XMNA", 0.5, 0.15, "rst"), "VSSA"],
    ["VSSA", ("XMNG2", 2, 0.15, "arm"), "g1", ("XMNG1", 2, 0.15, "IN"), "gb"],
    ["gb", ("XMNGK", 0.42, 1, "go"), "VSSA"],
    ["go", ("XMNGI", 0.42, 0.15, "gb"), "VSSA"],
    ["rstb", ("XMNT3", 1.5, 0.15, "rst"), "VSSA"],
    ["rst", ("XMNT2", 1, 0.15, "a"), "VSSA", ("XMNX", 1, 0.15, "rst"), "x"],
    ["x", ("XMND", 0.6, 0.15, "gb"), "VSSA"],
    ["a", ("XMN1", 2, 0.15, "x"), "VSSA", ("XMN1", 2, 0.15, "x"), "a", ("XMN1", 2, 0.15, "x"), "VSSA",
     ("XMN2", 2, 0.15, "a"), "OUT"],
]
DCELL_P = [
    ["arm", ("XMPA", 1, 0.15, "IN"), "m1", ("XMPE", 1, 0.15, "rst"), "VDDA", ("XMPG", 1, 0.15, "rstb"), "gb",
     ("XMPG", 1, 0.15, "rstb"), "VDDA"],
    ["gb", ("XMPGK", 0.42, 1, "go"), "VDDA"],
    ["go", ("XMPGI", 0.84, 0.15, "gb"), "VDDA"],
    ["rstb", ("XMPT3", 3, 0.15, "rst"), "VDDA"],
    ["rst", ("XMPT2", 2, 0.15, "a"), "VDDA", ("XMPRA", 2, 0.15, "rstb"), "a"],
    ["VDDA", ("XMP1", 0.42, 0.3, "x"), "a"],
    ["VDDA", ("XMPS", 3, 1, "VP"), "x", ("XMPS", 3, 1, "VP"), "VDDA"],
    ["VDDA", ("XMP2", 3, 0.15, "a"), "OUT", ("XMP2", 3, 0.15, "a"), "VDDA", ("XMP2", 3, 0.15, "a"), "OUT",
     ("XMP2", 3, 0.15, "a"), "VDDA"],
]

# The arbiter's right half is the left half in mirror image about XMNF and XMNM, each device
# with its source and drain exchanged, so that sb and fb, o1 and o2 see the same wire. The sticky
# output follows at the right end, past the latch.
ARBITER_HALF = [
    ("XMNJ1", "n", False, 3, 0.15, "h1", "RSTB", "VSSA"),
    ("XMNI1", "n", True, 0.5, 0.15, "sb", "SLOW", "h1"),
    ("XMPI1", "p", False, 1, 0.15, "sb", "SLOW", "VDDA"),
    ("XMPJ1", "p", False, 0.42, 0.15, "sb", "RSTB", "VDDA"),
    ("XMN1c", "n", False, 1.5, 0.15, "g1", "fb", "VSSA"),
    ("XMN1a", "n", False, 1.5, 0.15, "o1", "sb", "g1"),
    ("XMP1", "p", False, 3, 0.15, "o1", "sb", "VDDA"),
    ("XMN1b", "n", True, 3, 0.15, "o1", "o2", "VSSA"),
]
MIRROR = {"XMNJ1": "XMNJ3", "XMNI1": "XMNI3", "XMPI1": "XMPI3", "XMPJ1": "XMPJ3", "XMN1c": "XMN2c",
          "XMN1a": "XMN2a", "XMP1": "XMP2", "XMN1b": "XMN2b", "h1": "h2", "sb": "fb", "fb": "sb",
          "SLOW": "FAST", "g1": "g2", "o1": "o2", "o2": "o1"}


def mirrored(device):
    name, kind, lvt, width, length, drain, gate, source = device
    swap = [MIRROR.get(item, item) for item in (name, drain, gate, source)]
    return (swap[0], kind, lvt, width, length, swap[3], swap[2], swap[1], "flipped")


ARBITER = ARBITER_HALF + [
    ("XMNF", "n", True, 1.5, 0.15, "qn", "o2", "o1"),
    ("XMNM", "n", True, 1.5, 0.15, "o2", "o1", "VDDA", "flipped"),
] + [mirrored(device) for device in reversed(ARBITER_HALF)] + [
    ("XMNH", "n", False, 0.42, 0.15, "qn", "Q", "e3"),
    ("XMNE", "n", False, 0.42, 0.15, "e3", "RSTB", "VSSA"),
    ("XMPC", "p", False, 0.42, 0.15, "qn", "RSTB", "VDDA"),
    ("XMPH", "p", False, 0.42, 1, "qn", "Q", "VDDA"),
    ("XMP7", "p", False, 6, 0.15, "Q", "qn", "VDDA"),
    ("XMN7", "n", False, 0.42, 0.5, "Q", "qn", "VSSA"),
    ("XMN9", "n", False, 0.42, 0.15, "rst", "RSTB", "VSSA"),
    ("XMP9", "p", False, 0.84, 0.15, "rst", "RSTB", "VDDA"),
    ("XMNCQ", "n", False, 1, 0.15, "Q", "rst", "VSSA"),
]
# The latch nodes take the two lowest tracks, and sb sits above fb so that each half's input and
# latch columns add up to the same height. qn stays clear of sb and fb, and RSTB runs between qn
# and Q.
ARBITER_TRACKS = {"SLOW": 0, "FAST": 0, "h1": 0, "g1": 0, "g2": 0, "h2": 0, "e3": 0, "rst": 0,
                  "o1": 1, "o2": 2, "fb": 3, "sb": 4, "qn": 6, "RSTB": 7, "Q": 8}
# o2's track runs on past its last column as a trim. Even with both halves alike the loaded latch
# leans towards FAST (-1.5 ps at tt), and 0.24 fF more on o2 brings it back to zero at tt only.
ARBITER_STUBS = {"o2": 19.7}
ARBITER_PORTS = {"SLOW": 3.7, "FAST": 22.07, "RSTB": 13.0, "Q": 34.8}

# The Vernier cell keeps the line cell's order up to the output stage. Its reset timer starts at a,
# so the timer's first inverter sits next to x. The hold loop runs from XMN3 outwards, yd, u, y,
# ob, and OUT comes back over it, because OUT has a strong driver and the loop nodes do not.
# The go and arm latches and the last two timer stages are the line cell's, in the same order.
VCELL = LATCHES + [
    ("XMNT1", "n", False, 0.42, 0.15, "t1", "ab", "VSSA"),
    ("XMPT1", "p", False, 0.84, 0.15, "t1", "ab", "VDDA"),
    ("XMPB", "p", False, 0.84, 0.15, "ab", "a", "VDDA"),
    ("XMNB", "n", False, 0.42, 0.15, "ab", "a", "VSSA"),
    ("XMNX", "n", False, 1, 0.15, "x", "rst", "VSSA"),
    ("XMND", "n", False, 0.6, 0.15, "x", "gb", "VSSA"),
    ("XMN1", "n", False, 6, 0.15, "a", "x", "VSSA"),
    ("XMPS", "p", True, 6, 1, "x", "VP", "VDDA"),
    ("XMP1", "p", False, 0.42, 0.3, "a", "x", "VDDA"),
    ("XMPRA", "p", False, 2, 0.15, "a", "rstb", "VDDA"),
    ("XMP2", "p", False, 6, 0.15, "OUT", "a", "VDDA"),
    ("XMP2", "p", False, 6, 0.15, "OUT", "a", "VDDA"),
    ("XMN2", "n", False, 2, 0.15, "OUT", "a", "n2"),
    ("XMN3", "n", False, 2, 0.15, "n2", "yd", "VSSA"),
    ("XMND2", "n", False, 0.42, 0.15, "yd", "u", "VSSA"),
    ("XMPD2", "p", False, 0.84, 0.15, "yd", "u", "VDDA"),
    ("XMPU", "p", False, 0.84, 0.15, "u", "y", "VDDA"),
    ("XMNU", "n", False, 0.42, 0.15, "u", "y", "VSSA"),
    ("XMNY", "n", False, 0.42, 0.15, "y", "ob", "VSSA"),
    ("XMPW", "p", False, 0.42, 0.15, "y", "ob", "y2"),
    ("XMPY", "p", True, 0.8, 1, "y2", "VP", "VDDA"),
    ("XMPO", "p", False, 0.84, 0.15, "ob", "OUT", "VDDA"),
    ("XMNO", "n", False, 0.42, 0.15, "ob", "OUT", "VSSA"),
    ("XMNK", "n", False, 0.42, 0.5, "OUT", "ob", "VSSA"),
    ("XMPK", "p", False, 0.42, 0.5, "OUT", "ob", "VDDA"),
]

# x, y and yd have no track: each runs on a met1 strap under the devices. The hold ramp y runs on
# about 8 uA, so each fF of wire there lengthens the output pulse by about 100 ps, and on track 0
# y carried 2.1 fF against 1.6 fF on the strap. VP runs over x as a quiet shield, because a
# right above x was coupled to it by 1.25 fF.
VCELL_TRACKS = {"IN": 0, "t1": 0, "x": 0, "u": 0, "ob": 0, "go": 1, "g1": 1, "m1": 1, "ab": 1, "VP": 1,
                "arm": 2, "a": 2, "y2": 2, "gb": 3, "OUT": 3, "rst": 4, "n2": 4, "rstb": 5}
VCELL_PORTS = {"IN": 11.5, "VP": 27.5, "OUT": 44.0}

dcell = Stack("tdc_dcell", DCELL_N, DCELL_P, ports=("IN", "OUT", "VP"), quiet=("g1", "m1"), lvt=("XMPS",))
arbiter = Row("tdc_arbiter", ARBITER, ARBITER_TRACKS, ARBITER_PORTS, ARBITER_STUBS)
vcell = Row("tdc_vcell", VCELL, VCELL_TRACKS, VCELL_PORTS, local=("x", "y", "yd"))


# tdc_vcore
ORDER = ["dummy", "s1", "f1", "s2", "f2", "s3", "f3", "s4", "f4", "dummy"]

# Stages k and k + 2 share a track, and a VDDA shield runs between every slow and fast track,
# because S_k and F_k switch within picoseconds of each other at the decision and coupling
# between them would move the arbiter's threshold.
CHANNEL = [["ENS"], ["VDDA"], ["F1", "F3"], ["VDDA"], ["S1", "S3"], ["VDDA"], ["F2", "F4"], ["VDDA"],
           ["S2", "S4"], ["VDDA"], ["VPS"], ["VPF"]]
CHANNEL_PITCH = 0.6
STRIPE = 0.17        # half width of a met3 stripe

core = layout.create_cell("tdc_vcore")
stripes = []
landings = {}
channel_base = arbiter.height + 0.6
row_base = channel_base + CHANNEL_PITCH * (len(CHANNEL) - 1) + 1.0
row_top = row_base + vcell.height
span = vcell.width * len(ORDER)


def channel_y(net):
    return channel_base + CHANNEL_PITCH * next(n for n, nets in enumerate(CHANNEL) if net in nets)


def stripe(net, x, y1, y2):
    rect(core, "m3", x - STRIPE, min(y1, y2) - STRIPE, x + STRIPE, max(y1, y2) + STRIPE)
    stripes.append((net, x, min(y1, y2), max(y1, y2)))


def via2(x, y):
    square(core, "via2", x, y, 0.1)


def down_to_rail(x, y):
    via2(x, y)
    square(core, "m2", x, y, 0.2)
    square(core, "via", x, y, 0.075)


def land(net, x, y):
    via2(x, y)
    stripe(net, x, y, channel_y(net))
    via2(x, channel_y(net))
    landings.setdefault(net, []).append(x)


# Vernier cells, mirrored so that their channel faces the core's
for place, name in enumerate(ORDER):
    left = vcell.width * place
    core.insert(db.CellInstArray(vcell.cell.cell_index(), db.Trans(db.Trans.M0, nm(left), nm(row_top))))
    (x_in, y_in), (x_vp, y_vp), (x_out, y_out) = (vcell.port(port) for port in ("IN", "VP", "OUT"))
    x_in, x_vp, x_out = left + x_in, left + x_vp, left + x_out
    y_in, y_vp, y_out = row_top - y_in, row_top - y_vp, row_top - y_out
    if name == "dummy":
        via2(x_in, y_in)
        stripe("VSSA", x_in, y_in, row_top - RAIL / 2)
        down_to_rail(x_in, row_top - RAIL / 2)
        rail = row_top - sum(vcell.rail_y) / 2
        via2(x_vp, y_vp)
        stripe("VDDA", x_vp, y_vp, rail)
        down_to_rail(x_vp, rail)
        continue
    loop, stage = name[0].upper(), int(name[1])
    land(f"VP{loop}", x_vp, y_vp)
    land(f"{loop}{stage}", x_out, y_out)
    if stage > 1:
        land(f"{loop}{stage - 1}", x_in, y_in)
    else:
        head = "HEADS" if loop == "S" else "HEADF"
        via2(x_in, y_in)
        stripe(head, x_in, y_in, row_base - 0.5)
        label(core, "m3", head, x_in, row_base - 0.5)

# Each arbiter lies under its pair with FAST right below the fast cell's OUT, which gives
# S_k and F_k the same length of channel wire.
for stage in range(1, 5):
    left = snap(2 * stage * vcell.width + VCELL_PORTS["OUT"] - ARBITER_PORTS["FAST"])
    core.insert(db.CellInstArray(arbiter.cell.cell_index(), db.Trans(nm(left), 0)))
    x_q, y_q = arbiter.port("Q")
    via2(left + x_q, y_q)
    stripe(f"ARB{stage - 1}", left + x_q, y_q, channel_base - 0.3)
    label(core, "m3", f"ARB{stage - 1}", left + x_q, channel_base - 0.3)
    for port, net in (("SLOW", f"S{stage}"), ("FAST", f"F{stage}"), ("RSTB", "ENS")):
        x, y = arbiter.port(port)
        land(net, left + x, y)

# channel
for net, xs in landings.items():
    y = channel_y(net)
    rect(core, "m2", min(xs) - 0.3, y - TRACK_HALF, max(xs) + 0.3, y + TRACK_HALF)
    label(core, "m2", net, min(xs), y)
for n, nets in enumerate(CHANNEL):
    if nets == ["VDDA"]:
        y = channel_base + CHANNEL_PITCH * n
        rect(core, "m2", 0, y - TRACK_HALF, span + 1.0, y + TRACK_HALF)

# supplies: rails joined along the row, VSSA strapped on the left, VDDA on the right
rails = {"VSSA": [(0, RAIL), (row_top - RAIL, row_top)],
         "VDDA": [arbiter.rail_y, (row_top - vcell.rail_y[1], row_top - vcell.rail_y[0])]}
for net, x1, x2 in (("VSSA", -2.2, -0.8), ("VDDA", span + 0.8, span + 2.2)):
    (first, _), (_, last) = rails[net]
    rect(core, "m2", x1 + 0.1, first, x2 - 0.1, last)
    for low, high in rails[net]:
        rect(core, "m1", min(x1, 0), low, max(x2, span), high)
        for k in range(3):
            square(core, "via", x1 + 0.36 + 0.34 * k, (low + high) / 2, 0.075)
    label(core, "m1", net, (x1 + x2) / 2, sum(rails[net][0]) / 2)

# met3 stripes of different nets must keep 0.3 apart
for n, (net, x, y1, y2) in enumerate(stripes):
    for other, u, v1, v2 in stripes[n + 1:]:
        near = 2 * STRIPE + 0.3
        if other != net and abs(x - u) < near and y1 < v2 + near and v1 < y2 + near:
            sys.exit(f"met3 of {net} and {other} too close at x = {x:.2f} and {u:.2f}")


def save(cell):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(OUT, cell.name + ".gds"), options)


os.makedirs(OUT, exist_ok=True)
for cell in (dcell.cell, vcell.cell, arbiter.cell, core):
    save(cell)
print(f"tdc_vcore {core.dbbox().width():.2f} x {core.dbbox().height():.2f} um")

# picture for the documentation: layout/vcore.py --png doc/vcore_layout.png
if "--png" in sys.argv:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(os.path.join(OUT, "tdc_vcore.gds"))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 2400, 240)
