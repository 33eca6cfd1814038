from dataclasses import dataclass
from fractions import Fraction

GRID = 0.005

# longest channel of the kit's nfet_01v8 models
MODEL_LENGTH = 20.0


@dataclass(frozen=True)
class TrimRow:
    """One row of trim fingers as drawn, left to right.

    strips holds the net of each strip, OUT or S<j>, and None for a strip
    inside a series stack, which has no contact. gates holds TRIM for a
    finger on the trim tap and OFF for a finger with its gate on the body.
    Every finger of a row is length times the branch's trim_l long.
    """

    strips: tuple
    gates: tuple
    length: float


def parse_rows(rows, bits, unit_bit, unit_length=1.0):
    """The trim rows of a sizing table, checked for binary weights.

    Each row is written as the nets of its contacted strips with, between
    each pair, either a stack NxM of N fingers in series, each M units long
    (M alone for one finger), or "off" for one finger with its gate on the
    body. A stack conducts 1/(N M) of a unit, bit j must conduct
    2^(j - unit_bit) units in all, and the fingers of a row are of one length.
    A row of single unit fingers is drawn unit_length units long, which
    brings the units down to the stacks, whose upper fingers lose current to
    the body effect.
    """
    nets = {"OUT"} | {f"S{j}" for j in range(bits)}
    weights = {f"S{j}": Fraction(0) for j in range(bits)}
    parsed = []
    for text in rows:
        tokens = text.split()
        if len(tokens) < 3 or len(tokens) % 2 == 0:
            raise ValueError(f"trim row {text!r} must alternate nets and links, starting and ending on a net")
        strips, gates, lengths = [], [], set()
        for index in range(0, len(tokens) - 1, 2):
            left, link, right = tokens[index], tokens[index + 1], tokens[index + 2]
            for net in (left, right):
                if net not in nets:
                    raise ValueError(f"trim row {text!r} names {net!r}, not OUT or S0 to S{bits - 1}")
            if link == "off":
                strips.append(left)
                gates.append("OFF")
                continue
            count, cross, length = link.rpartition("x")
            if not cross:
                count = "1"
            if not (count.isdigit() and length.isdigit()) or int(count) < 1 or int(length) < 1:
                raise ValueError(f"trim row {text!r} has link {link!r}, not a stack NxM, a length M or off")
            ends = {left, right}
            if "OUT" not in ends or len(ends) != 2:
                raise ValueError(f"trim row {text!r} has a stack from {left} to {right}, not from OUT to a bit")
            weights[(ends - {"OUT"}).pop()] += Fraction(1, int(count) * int(length))
            lengths.add(int(length))
            strips += [left] + [None] * (int(count) - 1)
            gates += ["TRIM"] * int(count)
        if len(lengths) != 1:
            raise ValueError(f"trim row {text!r} has fingers of {len(lengths)} lengths, not one")
        strips.append(tokens[-1])
        length = lengths.pop()
        if length == 1 and None not in strips:
            length = unit_length
        parsed.append(TrimRow(tuple(strips), tuple(gates), length))
    for j in range(bits):
        wanted = Fraction(2) ** (j - unit_bit)
        if weights[f"S{j}"] != wanted:
            raise ValueError(f"trim bit {j} conducts {weights[f'S{j}']} units, not {wanted}")
    return parsed


def nets(row, branch, number):
    """Block nets of a row's strips, with a name for each series strip."""
    names = []
    for index, strip in enumerate(row.strips):
        if strip is None:
            names.append(f"T{branch}_R{number}_{index}")
        elif strip == "OUT":
            names.append(f"OUT{branch}")
        else:
            names.append(f"T{branch}_{strip[1:]}")
    return names


def finger_length(trim_l, row):
    """Length in um of each finger of a row, on the 5 nm grid."""
    length = round(round(trim_l * row.length / GRID) * GRID, 3)
    if length > MODEL_LENGTH:
        raise ValueError(f"a trim finger of {length} um is over the models' {MODEL_LENGTH} um")
    return length


def tap_port(tap, first_tap):
    """The REF port of a block whose lowest tap is first_tap that takes tap, or REF1 below it."""
    return f"REF{tap - first_tap + 1}" if tap >= first_tap else "REF1"
