import importlib.util
import tomllib
from dataclasses import dataclass, replace
from functools import cached_property
from pathlib import Path

from blocks.flash4.cell import Cell
from riolay.drawing import Drawing
from riolay.primitives.base import check_count, check_range
from riolay.primitives.guard_ring import ring_around
from riolay.primitives.row import (BUS_HEIGHT, BUS_LEAST, BUS_PITCH, STRIP, TRUNK_WIDTH, draw_strip, draw_trunk,
                                   licon_rows)
from riolay.tech import LIBRARY, RULES as R, device, nm, snap_down, snap_up

SCHEMATICS = Path(__file__).resolve().parents[2] / "schematics"
HOMES = {"n": "VSS", "p": "VDD"}

# gate heads, staggered in two bands so that neighbouring fingers keep poly spacing
HEAD_HEIGHT = R.licon_size + 2 * R.licon_poly_end
BAND_STEP = HEAD_HEIGHT + R.poly_space
PAD_HALF = R.licon_size // 2 + R.li1_licon_end

# Every track end reaches a via or mcon by the larger of their met1 ends.
TRACK_MARGIN = R.via_size // 2 + R.met1_via_end
TRACK_HALF = BUS_HEIGHT // 2
FIRST_STRIP_TRACK = R.poly_endcap + TRACK_HALF
TRUNK_PITCH = TRUNK_WIDTH + R.met2_space

ISLAND_GAP = R.diff_space
RING_WIDTH = nm(0.34)
RING_GAP = nm(0.5)
ROW_GAP = nm(0.3)

# Islands of different threshold keep their lvtn clear of the other's gates
# in both directions (lvtn.3a, lvtn.3b).
FLAVOUR_GAP = nm(1.0)

MAX_ROWS = 6
MAX_ASPECT = 2.0

# The ring is each group's only tap, and every diffusion must lie within
# 15 um of a tap contact (LU.2, LU.3); the contacts sit 0.17 um into the ring.
LATCHUP_REACH = nm(14.5)

# The order search moves a unit up to WINDOW places. Its estimate adds a
# fixed height to each row and a frame for the rings.
WINDOW = 5
PASSES = 8
SEARCH_MARGIN = 1.3
ESTIMATE_ROW = nm(1.5)
ESTIMATE_FRAME = nm(3.0)


class OutOfReach(ValueError):
    """A group too deep for its ring to tie every diffusion."""


def load_gates():
    """The schematic's expansion of gate tables, so that layout and schematic read a table alike."""
    spec = importlib.util.spec_from_file_location("gates", SCHEMATICS / "gates.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gates = load_gates()


def read_table(path):
    """A gate table, with its sections checked; a missing or garbled one raises ValueError."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise ValueError(f"gate table {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"gate table {path}: {error}") from error
    ports = table.get("ports")
    if not isinstance(ports, dict) or not all(isinstance(ports.get(key), list) for key in ("inputs", "outputs")):
        raise ValueError(f"gate table {path}: [ports] must list inputs and outputs")
    defaults = table.get("defaults")
    keys = ("nmos", "pmos", "l", "wn", "wp")
    if not isinstance(defaults, dict) or any(key not in defaults for key in keys):
        raise ValueError(f"gate table {path}: [defaults] must give {', '.join(keys)}")
    entries = table.get("gate")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"gate table {path}: no [[gate]] entries")
    for number, gate in enumerate(entries):
        absent = [key for key in ("name", "kind", "inputs", "output") if key not in gate]
        if absent:
            raise ValueError(f"gate table {path}: gate {gate.get('name', number)} lacks {', '.join(absent)}")
        for key in ("name", "kind", "output"):
            if not isinstance(gate[key], str):
                raise ValueError(f"gate table {path}: gate {gate['name']} {key} must be a name, not {gate[key]!r}")
        for key in ("inputs", "control"):
            nets = gate.get(key, [])
            if not isinstance(nets, list) or not all(isinstance(net, str) for net in nets):
                raise ValueError(f"gate table {path}: gate {gate['name']} {key} must be a list of nets")
    return table


def check_device(transistor):
    """A transistor's model and size against the kit; its body names the polarity that the table meant."""
    spec = device(transistor.model)
    meant = "p" if transistor.body == "VDD" else "n"
    if spec.polarity != meant:
        raise ValueError(f"{transistor.name}: {transistor.model} is not {'a PMOS' if meant == 'p' else 'an NMOS'}")
    check_range(f"{transistor.name} w", transistor.w, spec.w)
    check_range(f"{transistor.name} l", transistor.l, spec.l)


@dataclass(frozen=True)
class Chain:
    """Fingers of one polarity on shared diffusion, strips and gates from left to right."""

    strips: tuple
    gates: tuple
    names: tuple
    model: str
    w: int
    l: int

    @property
    def pitch(self):
        return self.l + STRIP

    @property
    def width(self):
        return len(self.gates) * self.pitch + STRIP

    @property
    def spec(self):
        return (self.model, self.w, self.l)

    def flipped(self):
        return replace(self, strips=self.strips[::-1], gates=self.gates[::-1], names=self.names[::-1])


def chain_of(run):
    """The fingers of a series or parallel network in table order, or None for any other shape."""
    first = run[0]
    if any((t.model, t.w, t.l) != (first.model, first.w, first.l) for t in run):
        return None
    spec = (first.model, nm(first.w), nm(first.l))
    parallel = len(run) > 1 and all((t.drain, t.source) == (first.drain, first.source) for t in run)
    if parallel:
        strips = tuple(first.source if k % 2 == 0 else first.drain for k in range(len(run) + 1))
    elif all(a.source == b.drain for a, b in zip(run, run[1:])):
        strips = (first.drain,) + tuple(t.source for t in run)
    else:
        return None
    return Chain(strips, tuple(t.gate for t in run), tuple(t.name for t in run), *spec)


def single(transistor):
    return Chain((transistor.drain, transistor.source), (transistor.gate,), (transistor.name,),
                 transistor.model, nm(transistor.w), nm(transistor.l))


@dataclass(frozen=True)
class Unit:
    """One network of a gate finger, its NMOS and PMOS fingers above one another; either may be None."""

    n: Chain | None
    p: Chain | None

    @property
    def width(self):
        return max(chain.width for chain in (self.n, self.p) if chain)

    @cached_property
    def flipped(self):
        return Unit(self.n and self.n.flipped(), self.p and self.p.flipped())

    def chain(self, polarity):
        return self.n if polarity == "n" else self.p


def gate_units(gate, devices):
    """Units of one gate: each finger's NMOS network beside its PMOS network, in the expansion's order."""
    runs = []
    for transistor in devices:
        if runs and runs[-1][-1].pmos == transistor.pmos:
            runs[-1].append(transistor)
        else:
            runs.append([transistor])
    units = []
    index = 0
    while index < len(runs):
        run = runs[index]
        chain = chain_of(run)
        after = runs[index + 1] if index + 1 < len(runs) else None
        partner = chain_of(after) if after and not run[0].pmos and after[0].pmos else None
        if chain and partner and len(chain.gates) == len(partner.gates):
            units.append(Unit(chain, partner))
            index += 2
            continue
        for transistor in run:
            units.append(Unit(None, single(transistor)) if transistor.pmos else Unit(single(transistor), None))
        index += 1
    return units


def abuts(left, right):
    """Whether right can share left's last strip in every row that either of them uses."""
    for polarity in ("n", "p"):
        a, b = left.chain(polarity), right.chain(polarity)
        if a is None and b is None:
            continue
        if a is None or b is None or a.spec != b.spec or a.strips[-1] != b.strips[0]:
            return False
    return True


def threshold(chain):
    return device(chain.model).threshold


@dataclass
class Island:
    """Shared diffusion in one row, from x0."""

    chain: Chain
    x0: int

    def strip_center(self, index):
        return self.x0 + index * self.chain.pitch + STRIP // 2

    def finger_center(self, index):
        return snap_down(self.x0 + index * self.chain.pitch + STRIP + self.chain.l // 2)

    @property
    def x1(self):
        return self.x0 + self.chain.width


def place_units(units, rows):
    """Units left to right in the given count of rows of about equal length.

    Each unit is turned to share a strip with the one before where it can,
    or else with the one after. Returns each row's islands for each polarity.
    """
    total = sum(unit.width for unit in units)
    target = total / rows
    placed = [{"n": [], "p": []}]
    cursor = 0
    previous = None
    for index, unit in enumerate(units):
        following = units[index + 1] if index + 1 < len(units) else None
        unit = turned(previous, unit, following)
        if previous and cursor > target and len(placed) < rows:
            placed.append({"n": [], "p": []})
            previous = None
            cursor = 0
        row = placed[-1]
        shared = previous is not None and abuts(previous, unit)
        x = None if shared else row_start(row, unit)
        for polarity in ("n", "p"):
            chain = unit.chain(polarity)
            if chain is None:
                continue
            if shared:
                island = row[polarity][-1]
                island.chain = replace(island.chain, strips=island.chain.strips + chain.strips[1:],
                                       gates=island.chain.gates + chain.gates, names=island.chain.names + chain.names)
            else:
                island = Island(chain, x)
                row[polarity].append(island)
            cursor = max(cursor, island.x1)
        previous = unit
    return placed


def row_start(row, unit):
    """The left edge of a unit that shares no strip: past the last island of each polarity that it uses."""
    x = 0
    for polarity in ("n", "p"):
        chain = unit.chain(polarity)
        if chain is None or not row[polarity]:
            continue
        last = row[polarity][-1]
        gap = FLAVOUR_GAP if threshold(last.chain) != threshold(chain) else ISLAND_GAP
        x = max(x, last.x1 + gap)
    return x


def turned(previous, unit, following):
    if previous:
        for candidate in (unit, unit.flipped):
            if abuts(previous, candidate):
                return candidate
    if following:
        for candidate in (unit, unit.flipped):
            if abuts(candidate, following) or abuts(candidate, following.flipped):
                return candidate
    return unit


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int


def spread(ideals, pitch):
    """Trunk places at least pitch apart, each run of crowded trunks centred on its members' ideal places.

    A run keeps the sum of its members' ideal starts, each ideal place less
    its offset in the run, so that joining two runs costs no more than one.
    """
    runs = []
    for net, ideal in sorted(ideals.items(), key=lambda item: (item[1], item[0])):
        runs.append((ideal, ideal, [net]))
        while len(runs) > 1:
            (start_a, total_a, nets_a), (start_b, total_b, nets_b) = runs[-2], runs[-1]
            if start_a + len(nets_a) * pitch <= start_b:
                break
            total = total_a + total_b - len(nets_a) * len(nets_b) * pitch
            nets = nets_a + nets_b
            runs[-2:] = [(snap_down(round(total / len(nets))), total, nets)]
    return {net: start + k * pitch for start, _, nets in runs for k, net in enumerate(nets)}


def left_edge(intervals, first_level):
    """Levels of a channel's met1 intervals, none overlapping another on its level."""
    ends = []
    levels = {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1], item[0])):
        for level, end in enumerate(ends):
            if end + R.met1_space <= x0:
                ends[level] = x1
                levels[net] = first_level + level
                break
        else:
            ends.append(x1)
            levels[net] = first_level + len(ends) - 1
    return levels


def interval(xs):
    x0, x1 = min(xs) - TRACK_MARGIN, max(xs) + TRACK_MARGIN
    short = BUS_LEAST - (x1 - x0)
    if short > 0:
        x0, x1 = x0 - snap_up(short // 2), x1 + snap_up(short - short // 2)
    return x0, x1


def head_band(w):
    """Centre of the lower band of gate heads over diffusion of height w.

    The heads keep poly-contact spacing from the diffusion and li1 spacing
    from the strips' li1, and their licons keep clear of the implant.
    """
    strip_top = licon_rows(w)[-1] + R.licon_size // 2 + R.li1_licon_end
    return snap_up(max(strip_top + R.li1_space + PAD_HALF, w + R.poly_licon_diff_space + R.licon_size // 2))


def chosen(outlines):
    """The count of row pairs of least area among outlines no more than twice as long as wide.

    outlines maps each count to its width and height. Where every outline is
    longer, the squarest is taken, and of equals the fewer rows.
    """
    def merit(rows):
        width, height = outlines[rows]
        return max(max(width, height) / min(width, height), MAX_ASPECT), width * height, rows

    return min(outlines, key=merit)


def inset(rect, box):
    """The greatest distance from any point of rect to the nearest side of box, which holds it."""
    x0, y0, x1, y1 = box
    x = min(max((x0 + x1) // 2, rect.x0), rect.x1)
    y = min(max((y0 + y1) // 2, rect.y0), rect.y1)
    return min(x - x0, x1 - x, y - y0, y1 - y)


def median(values):
    ordered = sorted(values)
    return snap_down(ordered[(len(ordered) - 1) // 2])


@dataclass(frozen=True)
class LogicCell(Cell):
    """A logic cell drawn from its gate table.

    Each finger of a gate is a unit: its NMOS network in a row of the p
    ring below and its PMOS network straight above it in the n ring, the
    same gate nets on the same fingers. Units run left to right over one
    or more row pairs, sharing a strip with a neighbour wherever both rows
    allow, in an order of small estimated area that a search from table
    order finds. Source and drain strips drop on li1 to met1 tracks below
    their row, and gates rise to tracks above it. A net on more than one
    channel has a met2 trunk from its lowest track to its highest, and each
    supply runs on a track of its own out to its ring.

    rows fixes the count of row pairs; by default chosen picks it.
    """

    sizes: Path
    rows: int | None = None

    @property
    def name(self):
        return Path(self.sizes).stem

    @cached_property
    def table(self):
        return read_table(self.sizes)

    @property
    def ports(self):
        ports = self.table["ports"]
        return tuple(ports["inputs"]) + tuple(ports["outputs"]) + gates.SUPPLIES

    @cached_property
    def devices(self):
        """The table's transistors, as the schematic has them."""
        try:
            devices = gates.cell_devices(self.table)
        except (KeyError, TypeError) as error:
            raise ValueError(f"gate table {self.sizes}: garbled entry, {error!r}") from error
        except ValueError as error:
            raise ValueError(f"gate table {self.sizes}: {error}") from error
        for transistor in devices:
            check_device(transistor)
        return devices

    @cached_property
    def units(self):
        units = []
        defaults = self.table["defaults"]
        for gate in self.table["gate"]:
            check_count(f"gate {gate['name']} fingers", gate.get("fingers", 1), LIBRARY["fingers"])
            units += gate_units(gate, gates.expand(gate, defaults))
        by_name = {t.name: t for t in self.devices}
        chains = [chain for unit in units for chain in (unit.n, unit.p) if chain]
        if sorted(name for chain in chains for name in chain.names) != sorted(by_name):
            raise ValueError(f"{self.name}: the units do not hold the table's transistors")
        for chain in chains:
            for j, name in enumerate(chain.names):
                t = by_name[name]
                if t.gate != chain.gates[j] or {t.drain, t.source} != set(chain.strips[j:j + 2]):
                    raise ValueError(f"{self.name}: {name} is drawn between the wrong nets")
        for polarity in ("n", "p"):
            if not any(unit.chain(polarity) for unit in units):
                raise ValueError(f"{self.name}: no {polarity}MOS to draw in its ring")
        return units

    def drawing(self):
        return self.best

    @cached_property
    def best(self):
        """The drawing for the given count of row pairs, or else the one that chosen picks.

        Only the counts whose estimate in table order comes within a margin
        of the least are searched for a better order and drawn.
        """
        if self.rows is not None:
            check_count("rows", self.rows, (1, MAX_ROWS))
            return self.draw(self.rows)
        counts = range(1, min(MAX_ROWS, len(self.units)) + 1)
        estimates = {rows: self.estimate(self.units, rows) for rows in counts}
        least = min(estimates.values())

        # a single row pair, most often the shallowest, stands in if every count tried is too deep
        drawings, refusals = {}, []
        for tried in ([rows for rows in counts if estimates[rows] <= SEARCH_MARGIN * least], [1]):
            for rows in tried:
                try:
                    drawings[rows] = self.draw(rows)
                except OutOfReach as error:
                    refusals.append(str(error))
            if drawings:
                break
        if not drawings:
            raise OutOfReach("; ".join(dict.fromkeys(refusals)))
        return drawings[chosen({rows: drawing.bbox()[2:] for rows, drawing in drawings.items()})]

    def arranged(self, rows):
        """The units in an order of small estimated area.

        Starting from table order, each unit in turn moves up to WINDOW
        places either way wherever that lowers the estimate, round after
        round until a round moves none or PASSES rounds have run.
        """
        units = list(self.units)
        best = self.estimate(units, rows)
        for _ in range(PASSES):
            improved = False
            for index in range(len(units)):
                for place in range(max(0, index - WINDOW), min(len(units), index + WINDOW + 1)):
                    if place == index:
                        continue
                    trial = units[:index] + units[index + 1:]
                    trial.insert(place, units[index])
                    estimate = self.estimate(trial, rows)
                    if estimate < best:
                        units, best, improved = trial, estimate, True
            if not improved:
                break
        return units

    def estimate(self, units, rows):
        """Area of the cell in um2 from its rows, trunks and tracks, without drawing it."""
        placed = place_units(units, rows)
        channels = self.channels(placed, self.uncontacted(placed))
        homes = self.homes(channels)
        trunks = self.trunks(channels, homes)
        height = ESTIMATE_FRAME
        for key, terminals in channels.items():
            levels = self.levels(key, terminals, homes, trunks)
            height += (1 + max(level for level, _ in levels.values())) * BUS_PITCH if levels else 0
        for row in placed:
            for islands in row.values():
                height += max(island.chain.w for island in islands) + ESTIMATE_ROW if islands else 0
        width = max(island.x1 for row in placed for islands in row.values() for island in islands)
        if trunks:
            width = max(width, max(trunks.values()) - min(trunks.values()) + TRUNK_WIDTH)
        return (width + ESTIMATE_FRAME) * height * 1e-6

    def draw(self, rows):
        placed = place_units(self.arranged(rows), rows)
        uncontacted = self.uncontacted(placed)
        channels = self.channels(placed, uncontacted)
        homes = self.homes(channels)
        trunks = self.trunks(channels, homes)
        levels = {key: self.levels(key, terminals, homes, trunks) for key, terminals in channels.items()}

        groups = {polarity: self.group(polarity, placed, levels, uncontacted, homes) for polarity in ("n", "p")}
        cell = Drawing()
        cell.add(groups["n"])
        cell.add(groups["p"], 0, groups["n"].bbox()[3] + RING_GAP - groups["p"].bbox()[1])
        for net, x in trunks.items():
            draw_trunk(cell, net, x)
        self.label_ports(cell)
        return cell.at_origin()

    def channels(self, placed, uncontacted):
        """Terminals of each channel, keyed by polarity, row and side: strips below a row, gates above it."""
        channels = {}
        for polarity in ("n", "p"):
            for number, row in enumerate(placed):
                strips, fingers = [], []
                for island in row[polarity]:
                    chain = island.chain
                    strips += [Terminal(net, island.strip_center(j)) for j, net in enumerate(chain.strips)
                               if net not in uncontacted]
                    fingers += [Terminal(net, island.finger_center(j)) for j, net in enumerate(chain.gates)]
                channels[(polarity, number, "bottom")] = strips
                channels[(polarity, number, "top")] = fingers
        return channels

    def uncontacted(self, placed):
        """Nets inside a series stack: on one strip only, read by no gate and no port."""
        strips, read = {}, set(self.ports)
        for row in placed:
            for polarity in ("n", "p"):
                for island in row[polarity]:
                    for net in island.chain.strips:
                        strips[net] = strips.get(net, 0) + 1
                    read.update(island.chain.gates)
        return {net for net, count in strips.items() if count == 1 and net not in read}

    def homes(self, channels):
        """Channels whose supply runs on its own level out to the ring.

        A supply that some other channel needs gets a home track in the
        innermost row even where no strip of that row takes it.
        """
        homes = set()
        for key, terminals in channels.items():
            polarity, _, side = key
            if side == "bottom" and any(t.net == HOMES[polarity] for t in terminals):
                homes.add((key, HOMES[polarity]))
        for polarity, supply in HOMES.items():
            foreign = any(t.net == supply for key, terminals in channels.items() for t in terminals
                          if (key, supply) not in homes)
            if foreign and not any(net == supply for _, net in homes):
                inner = min(key[1] for key, terminals in channels.items() if key[0] == polarity and terminals)
                homes.add(((polarity, inner, "bottom"), supply))
        return homes

    def trunks(self, channels, homes):
        """Trunk places of the nets on more than one channel, each near the middle of its terminals."""
        where = {}
        for key, terminals in channels.items():
            for t in terminals:
                where.setdefault(t.net, {}).setdefault(key, []).append(t.x)
        for key, supply in homes:
            where.setdefault(supply, {}).setdefault(key, [])
        ideals = {}
        for net, places in where.items():
            foreign = {key: xs for key, xs in places.items() if (key, net) not in homes}
            if net in HOMES.values() and not foreign:
                continue
            if len(places) < 2:
                continue
            xs = [x for key, xs in foreign.items() for x in xs]
            ideals[net] = median(xs)
        return spread(ideals, TRUNK_PITCH)

    def levels(self, key, terminals, homes, trunks):
        """The met1 level and extent of each net of a channel; a home supply has level 0 alone."""
        spans = {}
        for t in terminals:
            spans.setdefault(t.net, []).append(t.x)
        for net, xs in spans.items():
            if net in trunks:
                xs.append(trunks[net])
        home = HOMES[key[0]] if (key, HOMES[key[0]]) in homes else None
        intervals = {net: interval(xs) for net, xs in spans.items() if net != home}
        levels = {net: (level, intervals[net]) for net, level in left_edge(intervals, 1 if home else 0).items()}
        if home:
            levels[home] = (0, interval(spans.get(home, [trunks.get(home, 0)])))
        return levels

    def group(self, polarity, placed, levels, uncontacted, homes):
        """One polarity's rows in their ring, the innermost row at the ring's side toward the other group."""
        group = Drawing()
        supply = HOMES[polarity]
        upwards = polarity == "p"
        edge = None
        home_tracks = []
        for number, row in enumerate(placed):
            islands = row[polarity]
            if not islands:
                continue
            bottom = (polarity, number, "bottom")
            drawn, tracks = self.row(islands, levels[bottom], levels[(polarity, number, "top")], uncontacted,
                                     supply if (bottom, supply) in homes else None)
            _, y0, _, y1 = drawn.bbox()
            if edge is None:
                dy = -y0 if upwards else -y1
            else:
                dy = edge + ROW_GAP - y0 if upwards else edge - ROW_GAP - y1
            group.add(drawn, 0, dy)
            home_tracks += [r.moved(0, dy) for r in tracks]
            edge = y1 + dy if upwards else y0 + dy
        tap = "n" if upwards else "p"
        ring = ring_around(group, tap, net=supply, name=f"{self.name}_{'pmos' if upwards else 'nmos'}")
        depth = max(inset(r, ring) for r in group.rects if r.layer == "diff")
        if depth > LATCHUP_REACH:
            pairs = f"{len(placed)} row pair{'s' if len(placed) > 1 else ''}"
            raise OutOfReach(f"{self.name}: with {pairs}, diffusion lies {depth / 1000:g} um inside the {tap} ring, "
                             f"beyond {LATCHUP_REACH / 1000:g} um")
        x0, _, x1, _ = ring

        group.labels = []

        # home tracks out to the middle of the ring on both sides
        reach = snap_down(RING_WIDTH // 2)
        group.rects = [r for r in group.rects if r not in home_tracks]
        for r in home_tracks:
            group.rect("met1", x0 - reach, r.y0, x1 + reach, r.y1, supply)
        return group

    def row(self, islands, bottom, top, uncontacted, home):
        """Islands of one row with their implant, contacts and channels, the diffusion from y = 0.

        Returns the drawing and its home supply track, if it has one.
        """
        d = Drawing()
        half = R.licon_size // 2
        bands = {id(island): head_band(island.chain.w) for island in islands}
        first_top = max(bands.values())

        def top_y(level):
            return first_top + level * BUS_PITCH

        def bottom_y(level):
            return -FIRST_STRIP_TRACK - level * BUS_PITCH

        for island in islands:
            chain = island.chain
            d.rect("diff", island.x0, 0, island.x1, chain.w)
            licons = licon_rows(chain.w)

            # source and drain strips down to their tracks
            for j, net in enumerate(chain.strips):
                if net in uncontacted:
                    continue
                cx = draw_strip(d, island.x0 + j * chain.pitch, chain.w, net, licons)
                cy = bottom_y(bottom[net][0])
                d.rect("li1", cx - half, cy - half, cx + half, licons[0], net)
                d.square("mcon", cx, cy, R.mcon_size)

            # gates up to their heads, every other one a band higher, and on to their tracks
            head_width = max(chain.l, R.licon_size + 2 * R.licon_poly_enclosure)
            heads = []
            for j, net in enumerate(chain.gates):
                cx = island.finger_center(j)
                fx = island.x0 + j * chain.pitch + STRIP
                cy = bands[id(island)] + j % 2 * BAND_STEP
                d.rect("poly", fx, -R.poly_endcap, fx + chain.l, cy + HEAD_HEIGHT // 2)
                hx = snap_down(cx - head_width // 2)
                d.rect("poly", min(hx, fx), cy - HEAD_HEIGHT // 2, max(hx + head_width, fx + chain.l),
                       cy + HEAD_HEIGHT // 2)
                d.square("licon", cx, cy, R.licon_size)
                ty = top_y(top[net][0])
                d.rect("li1", cx - half, min(cy - PAD_HALF, ty - half), cx - half + R.licon_size,
                       max(cy + PAD_HALF, ty + half), net)
                d.square("mcon", cx, ty, R.mcon_size)
                heads.append((cx, cy))

            # one nitride cut over the island's heads
            grow = half + R.npc_enclosure
            d.rect("npc", heads[0][0] - grow, min(y for _, y in heads) - grow,
                   heads[-1][0] + grow, max(y for _, y in heads) + grow)

        # tracks
        for net, (level, (x0, x1)) in bottom.items():
            cy = bottom_y(level)
            d.rect("met1", x0, cy - TRACK_HALF, x1, cy + TRACK_HALF, net)
        tracks = d.net_rects(home, "met1") if home else []
        for net, (level, (x0, x1)) in top.items():
            cy = top_y(level)
            d.rect("met1", x0, cy - TRACK_HALF, x1, cy + TRACK_HALF, net)

        # The implant follows each island's height and bridges the gaps
        # between islands, clear of the poly contacts above the shorter ones.
        grow = R.implant_enclosure
        implant = "psdm" if device(islands[0].chain.model).polarity == "p" else "nsdm"
        for island in islands:
            d.rect(implant, island.x0 - grow, -grow, island.x1 + grow, island.chain.w + grow)
        for left, right in zip(islands, islands[1:]):
            d.rect(implant, left.x1, -grow, right.x0, min(left.chain.w, right.chain.w) + grow)

        # lvtn over each run of low-threshold islands and their heads
        runs = [[]]
        for island in islands:
            if threshold(island.chain) == "low":
                runs[-1].append(island)
            elif runs[-1]:
                runs.append([])
        grow = R.lvtn_enclosure
        for run in filter(None, runs):
            top_head = max(bands[id(island)] + (len(island.chain.gates) > 1) * BAND_STEP for island in run)
            d.rect("lvtn", run[0].x0 - grow, -R.poly_endcap - grow, run[-1].x1 + grow,
                   top_head + HEAD_HEIGHT // 2 + grow)
        return d, tracks

    def lef_layers(self):
        return ("li1", "met1", "met2")
