"""rppd unit segments drawn from the layout rules: a p+ GatPoly bar, salicide blocked over its body."""

from dataclasses import dataclass

import klayout.db as db

from ..draw import array_side, contacts_along, label, rect, via_array
from ..tech import RULES, snap, snap_up
from .taps import TAP_WIDTH, ptap_ring

# head beyond each end of the body: Rppd.c to the contact row, the contact, then Cnt.d of poly
CONTACT_SPACE = RULES["Rppd.c"]
HEAD = RULES["Rppd.c"] + RULES["Cnt.a"] + RULES["Cnt.d"]

# Every join lands on a block of cuts rather than one, because a single Via1 or Via2 is about
# 9 ohm and the joins of R3 would then add 2 % to it against about 1.8 % on the rest of the string.
VIA_COLUMNS = 3
VIA_ROWS = 2

# Metal1 over the contacts runs outward past the head to hold the Via1 block
HEAD_METAL = array_side("Metal1", "Metal2", VIA_ROWS)
HEAD_METAL_INSIDE = RULES["M1.c1"]

# implant and marks around the poly; EXTBlock is drawn as wide as the SalBlock overhang
IMPLANT = RULES["Rppd.b"]
BLOCK = max(RULES["Rppd.d"], RULES["Sal.c"])


@dataclass
class Segment:
    """Where one unit segment's heads are, for the wiring above it."""

    x1: float
    x2: float
    low: tuple
    high: tuple

    @property
    def centre(self):
        return (self.x1 + self.x2) / 2


def head_metal(x1, x2, contact_low, outward):
    """Metal1 box over a head's contact row whose lower edge is contact_low, running outward (+1 up, -1 down)."""
    if outward > 0:
        bottom = contact_low - HEAD_METAL_INSIDE
        return (x1, bottom, x2, bottom + HEAD_METAL)
    top = contact_low + RULES["Cnt.a"] + HEAD_METAL_INSIDE
    return (x1, top - HEAD_METAL, x2, top)


def segment(cell, x, y, width, length):
    """One rppd segment, body from (x, y) to (x + width, y + length), current along y.

    Only the poly, the contacts and the head Metal1 are drawn here. The salicide block, the
    implant and EXTBlock are drawn once over a whole row by cover(), so that neighbouring
    segments do not leave slivers of them between each other.
    """
    top = y + length
    rect(cell, "GatPoly", x, y - HEAD, x + width, top + HEAD)
    rect(cell, "PolyRes", x, y, x + width, top)

    low_contact = y - CONTACT_SPACE - RULES["Cnt.a"]
    high_contact = top + CONTACT_SPACE
    for contact in (low_contact, high_contact):
        contacts_along(cell, x, contact, x + width, contact + RULES["Cnt.a"], RULES["Cnt.d"])
    low, high = head_metal(x, x + width, low_contact, -1), head_metal(x, x + width, high_contact, 1)
    rect(cell, "Metal1", *low)
    rect(cell, "Metal1", *high)
    return Segment(x, x + width, low, high)


def cover(cell, x1, y, x2, length):
    """Salicide block over the bodies of a row of segments from x1 to x2, and its implant and EXTBlock."""
    rect(cell, "SalBlock", x1 - RULES["Sal.c"], y, x2 + RULES["Sal.c"], y + length)
    rect(cell, "pSD", x1 - IMPLANT, y - HEAD - IMPLANT, x2 + IMPLANT, y + length + HEAD + IMPLANT)
    rect(cell, "EXTBlock", x1 - BLOCK, y - HEAD - BLOCK, x2 + BLOCK, y + length + HEAD + BLOCK)


def resistance(width, length, sheet=260.0, head=35e-6, widening=0.012):
    """The kit's rppd equation for one straight segment (w and l in um), in ohm.

    sheet is rsh_rppd at the typical corner and head the contact resistance rzspec in ohm m at
    each end. The kit's subcircuit widens w by 0.006 um to weff, and its r3_cmc card adds its
    own xw of 0.006 um on top, so the body sees w + 0.012 um.
    """
    return sheet * length / (width + widening) + 2 * head / (width * 1e-6)


# wiring: Metal2 stubs from the heads to Metal3 tracks in the channels between rows
STUB_HALF = array_side("Metal1", "Metal2", VIA_COLUMNS) / 2
STUB_OFFSET = 0.75
TRACK_HALF = array_side("Metal2", "Metal3", VIA_ROWS) / 2
TRACK_PITCH = 2 * TRACK_HALF + RULES["Mn.e"]
# tracks start where the head Metal1 ends, so that the two via blocks of a stub never stack
TRACK_CLEAR = HEAD_METAL - HEAD_METAL_INSIDE - RULES["Cnt.a"] - RULES["Cnt.d"]
CHANNEL_LEAST = 1.0

# segments of one row stand at their width plus this space
SEGMENT_SPACE = 1.0

# ports run west on their tracks past the ring, where they are labelled
RING_GAP = 1.0
PORT_REACH = 1.0
LABEL_LENGTH = 1.0


def interdigitate(counts):
    """Two rows of letters, point-symmetric about the string's centre, with the smaller resistors in the middle.

    counts maps a letter to its unit count, which must be even. Sites of the lower row are given out
    from the centre outward, alternately east and west; the upper row is the lower row turned by
    180 degrees, so every resistor's centroid is the string's centre.
    """
    odd = [letter for letter, count in counts.items() if count % 2 or count < 2]
    if odd:
        raise ValueError(f"{', '.join(odd)} must have an even number of units, two or more, to keep its centroid")
    half = sum(counts.values()) // 2
    order = sorted(range(half), key=lambda index: (abs(2 * index - half + 1), -(index >= half / 2)))
    lower = [""] * half
    sites = iter(order)
    for letter, count in sorted(counts.items(), key=lambda item: item[1]):
        for _ in range(count // 2):
            lower[next(sites)] = letter
    lower = "".join(lower)
    return [lower, lower[::-1]]


def chain(units, ascending):
    """Units of one resistor in the order the current meets them, with the channel each is entered from.

    units are (row, column) in two rows. A unit in row r has its ends in channels r and r + 1, so
    consecutive units must share a channel. An odd count a row runs through the lower row and back
    along the upper; an even count runs part of the lower row, the whole upper row and the rest of
    the lower, so that both ends stay in the bottom channel.
    """
    lower = sorted((unit for unit in units if unit[0] == 0), key=lambda unit: unit[1], reverse=not ascending)
    upper = sorted((unit for unit in units if unit[0] == 1), key=lambda unit: unit[1], reverse=ascending)
    if len(lower) % 2:
        return lower + upper
    split = len(lower) // 2
    split -= 1 - split % 2
    return lower[:split] + upper[::-1] + lower[split:]


def channel_of(row, end):
    return row if end == "low" else row + 1


def oriented(chains):
    """Each resistor's chain, reversed where needed so that every junction lies in one channel."""
    for flips in range(2 ** len(chains)):
        picked = []
        for index, units in enumerate(chains):
            picked.append(units[::-1] if flips >> index & 1 else units)
        entries = [walk(units) for units in picked]
        if all(entries[index][-1][2] == entries[index + 1][0][1] for index in range(len(entries) - 1)):
            return entries
    raise ValueError("no orientation of the resistors keeps every junction in one channel")


def walk(units):
    """(unit, channel entered, channel left) for each unit of a chain, from the bottom channel if it can."""
    first = units[0]
    for entry in (first[0], first[0] + 1):
        steps = []
        channel = entry
        for row, column in units:
            if channel not in (row, row + 1):
                break
            leave = row + 1 if channel == row else row
            steps.append(((row, column), channel, leave))
            channel = leave
        else:
            return steps
    raise ValueError("consecutive units of a chain share no channel")


@dataclass
class Connection:
    """Heads joined on one Metal3 track in one channel; a port also runs west to its label."""

    net: str
    channel: int
    heads: list
    port: bool = False
    track: int = 0


def assign_tracks(connections, west):
    """Tracks in each channel, packed from the first so that runs on one track keep their space."""
    spans = {}
    for connection in connections:
        xs = [x for x, _, _ in connection.heads]
        low = west if connection.port else min(xs)
        spans[id(connection)] = (low - STUB_HALF, max(xs) + STUB_HALF)
    ends = {}
    for connection in sorted(connections, key=lambda item: spans[id(item)]):
        low, high = spans[id(connection)]
        tracks = ends.setdefault(connection.channel, [])
        for index, end in enumerate(tracks):
            if end + TRACK_PITCH - 2 * TRACK_HALF <= low:
                connection.track = index
                tracks[index] = high
                break
        else:
            connection.track = len(tracks)
            tracks.append(high)
    return {channel: len(tracks) for channel, tracks in ends.items()}, spans


@dataclass
class String:
    """Resistors of equal unit segments in two interdigitated rows, joined in series from port to port."""

    name: str
    counts: dict
    ports: list
    width: float
    length: float
    rail: str = "VSS"
    end_dummies: int = 1

    def rows(self):
        return interdigitate(self.counts)

    def build(self, layout):
        cell = layout.create_cell(self.name)
        rows = self.rows()
        dummies = self.end_dummies
        columns = len(rows[0]) + 2 * dummies
        pitch = snap(self.width + SEGMENT_SPACE)

        def centre(column):
            return column * pitch + self.width / 2

        # chains and the connections between their heads
        units = {letter: [(row, column + dummies) for row, letters in enumerate(rows)
                          for column, found in enumerate(letters) if found == letter] for letter in self.counts}
        chains = oriented([chain(units[letter], ascending=True) for letter in self.counts])

        def head(unit, channel):
            row, column = unit
            below = channel == row + 1
            return (centre(column) + (-STUB_OFFSET if below else STUB_OFFSET), row, "high" if below else "low")

        connections = []
        junctions = []
        owners = []
        for letter, steps in zip(self.counts, chains):
            for index in range(len(steps) - 1):
                (unit, _, leave), (after, entry, _) = steps[index], steps[index + 1]
                connections.append(Connection(f"{letter}_{index}", leave, [head(unit, leave), head(after, entry)]))
            first, entry, _ = steps[0]
            if junctions:
                junctions[-1].heads.append(head(first, entry))
                owners[-1].append(letter)
            else:
                junctions.append(Connection(self.ports[0], entry, [head(first, entry)], port=True))
                owners.append([letter])
            last, _, leave = steps[-1]
            junctions.append(Connection(self.ports[len(junctions)], leave, [head(last, leave)], port=True))
            owners.append([letter])

        # An inner port senses at the head of the shorter of its two resistors, on a track of its own.
        # The run between the two heads then adds to the longer resistor, where it is a smaller part.
        for junction, letters in zip(junctions, owners):
            if len(junction.heads) == 1:
                connections.append(junction)
                continue
            shorter = min(range(2), key=lambda side: self.counts[letters[side]])
            connections.append(Connection(junction.net, junction.channel, junction.heads))
            connections.append(Connection(junction.net, junction.channel, [junction.heads[shorter]], port=True))

        # channel heights from their tracks, then the rows between them
        ring_west = -RING_GAP
        west = ring_west - TAP_WIDTH - PORT_REACH - LABEL_LENGTH
        counts, spans = assign_tracks(connections, west)
        heights = [max(CHANNEL_LEAST, 2 * TRACK_CLEAR + counts.get(channel, 0) * TRACK_PITCH) for channel in range(3)]
        band = self.length + 2 * HEAD
        bottoms = [snap_up(heights[0] + HEAD), snap_up(heights[0] + band + heights[1] + HEAD)]
        channel_floor = [0.0, bottoms[0] + self.length + HEAD, bottoms[1] + self.length + HEAD]

        def track_y(connection):
            return channel_floor[connection.channel] + TRACK_CLEAR + TRACK_HALF + connection.track * TRACK_PITCH

        # segments and the marks over each row
        drawn = {}
        for row, bottom in enumerate(bottoms):
            for column in range(columns):
                drawn[row, column] = segment(cell, column * pitch, bottom, self.width, self.length)
            cover(cell, 0, bottom, (columns - 1) * pitch + self.width, self.length)

        # stubs from the heads and the tracks
        for connection in connections:
            y = track_y(connection)
            for x, row, end in connection.heads:
                column = round((x - self.width / 2) / pitch)
                metal = drawn[row, column].low if end == "low" else drawn[row, column].high
                level = (metal[1] + metal[3]) / 2
                via_array(cell, "Metal1", "Metal2", x, level, VIA_COLUMNS, VIA_ROWS)
                rect(cell, "Metal2", x - STUB_HALF, level, x + STUB_HALF, y)
                via_array(cell, "Metal2", "Metal3", x, y, VIA_COLUMNS, VIA_ROWS)
            low, high = spans[id(connection)]
            rect(cell, "Metal3", low, y - TRACK_HALF, high, y + TRACK_HALF)
            if connection.port:
                label(cell, "Metal3", connection.net, low, y - TRACK_HALF, low + LABEL_LENGTH, y + TRACK_HALF)

        # dummies: both heads on Metal1 out to the ring
        east = (columns - 1) * pitch + self.width
        top = channel_floor[2] + heights[2]
        inner = (ring_west, -RING_GAP, east + RING_GAP, top + RING_GAP)
        for row in range(2):
            for side in range(dummies):
                for column, edge in ((side, inner[0]), (columns - 1 - side, inner[2])):
                    segment_drawn = drawn[row, column]
                    for metal in (segment_drawn.low, segment_drawn.high):
                        rect(cell, "Metal1", edge, metal[1], metal[2] if edge < metal[0] else metal[0], metal[3])

        ring = layout.create_cell("ptap_ring")
        outer = ptap_ring(ring, *inner, net=self.rail)
        cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
        label(cell, "Metal1", self.rail, outer[0], outer[1], outer[2], inner[1])
        return cell
