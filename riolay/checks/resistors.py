import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from riolay.primitives.base import size_text
from riolay.tech import RESISTORS, STEP_UM

FAMILIES = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po", "sky130_fd_pr__res_generic_po")
SUFFIXED = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po")
SUFFIX_WIDTHS = {size_text(width): width for width in RESISTORS["res_xhigh_po"].widths}
WIDTHS = {f"{family}_{suffix}": width for family in SUFFIXED for suffix, width in SUFFIX_WIDTHS.items()}
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?$", re.I)
INLINE_COMMENT = re.compile(r"(;|\s\$).*$")
EQUALS = re.compile(r"\s*=\s*")


class ResistorsError(ValueError):
    """A netlist that the resistor check cannot read."""


def read_text(path, label):
    path = Path(path)
    if not path.is_file():
        raise ResistorsError(f"{label} {path} is missing")
    try:
        return path.read_text()
    except OSError as error:
        raise ResistorsError(f"{label} {path} cannot be read: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise ResistorsError(f"{label} {path} is not a text file") from error


def statements(text):
    """Each statement with the number of its first line, comments dropped and continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1][1] += " " + line[1:]
            continue
        joined.append([number, line])
    return [(number, EQUALS.sub("=", line)) for number, line in joined]


def subcircuits(text, label, path):
    """The statements of each outermost subcircuit by its name in lower case.

    The statements of a nested definition are left out, and a subcircuit left
    open at the end of the file or at .end raises ResistorsError.
    """
    found = {}
    name, body, depth = None, [], 0
    for number, statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".end":
            break
        if keyword == ".subckt":
            if len(words) < 2:
                raise ResistorsError(f"{label} {path}: line {number}: .subckt has no name")
            if depth == 0:
                name, body = words[1].lower(), []
                if name in found:
                    raise ResistorsError(f"{label} {path} defines subcircuit {words[1]} twice")
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                continue
            depth -= 1
            if depth == 0:
                found[name] = body
        elif depth == 1:
            body.append((number, statement))
    if depth:
        raise ResistorsError(f"{label} {path} ends inside subcircuit {name}, before its .ends")
    return found


def read_subcircuit(path, label, cell):
    """The statements of one subcircuit, by default the file's only one, and its name."""
    found = subcircuits(read_text(path, label), label, path)
    if cell is not None:
        if cell.lower() not in found:
            names = ", ".join(sorted(found)) or "none"
            raise ResistorsError(f"{label} {path} holds no subcircuit {cell} (it holds {names})")
        return cell.lower(), found[cell.lower()]
    if len(found) != 1:
        names = f" ({', '.join(sorted(found))})" if found else ""
        raise ResistorsError(f"{label} {path} holds {len(found)} subcircuits{names}; name one with --cell")
    (name, body), = found.items()
    return name, body


def model_of(words):
    """The instance's model, in lower case, when it is one of the kit's poly resistors."""
    kind = words[0][0].lower()
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word.lower())
    candidates = positional[-1:] if kind == "x" else positional[2:] if kind == "r" else []
    for word in candidates:
        if word.startswith(FAMILIES):
            return word
    return None


def size(parameters, key, where):
    """One size in grid steps, rounded, and a finding when it is not a positive plain number on the grid."""
    values = parameters.get(key, [])
    if not values:
        return None, f"{where} gives no {key}"
    if len(values) > 1:
        return None, f"{where} gives {key} {len(values)} times"
    raw = values[0]
    if not NUMBER.match(raw):
        return None, f"{where} has {key}={raw}, which is not a plain number in um"
    value = float(raw)
    if value <= 0:
        return None, f"{where} has {key}={raw}, which is not a length"
    steps = round(value / STEP_UM)
    if abs(value / STEP_UM - steps) > 1e-6:
        return steps, f"{where} has {key}={raw}, finer than the {STEP_UM * 1000:g} nm grid"
    return steps, None


def units(body, label):
    """The poly resistor sizes of one subcircuit as (model, w steps, l steps), its count and its findings."""
    sizes = Counter()
    count = 0
    findings = []
    for number, statement in body:
        words = statement.split()
        model = model_of(words)
        if model is None:
            continue
        count += 1
        where = f"{label} line {number}: {words[0]}"
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters.setdefault(key.lower(), []).append(value)

        # Refuse a multiplier, since each unit must be its own instance.
        for key in ("m", "mult"):
            for raw in parameters.get(key, []):
                if not NUMBER.match(raw) or float(raw) != 1:
                    findings.append(f"{where} has {key}={raw}; each unit must be its own instance")

        if model not in WIDTHS and model not in FAMILIES:
            findings.append(f"{where} calls {model}, which is none of the kit's poly resistors")
            continue
        if "w" in parameters or model not in WIDTHS:
            width, finding = size(parameters, "w", where)
        else:
            width, finding = round(WIDTHS[model] / STEP_UM), None
        length, length_finding = size(parameters, "l", where)
        findings += [text for text in (finding, length_finding) if text]
        if width is not None and length is not None:
            sizes[model, width, length] += 1
    return sizes, count, findings


def um(steps):
    return f"{steps * STEP_UM:.3f}".rstrip("0").rstrip(".")


def examine(schematic_path, extracted_path, cell=None):
    """The cell's name, its count of units and the findings; unreadable inputs raise ResistorsError."""
    cell, schematic_body = read_subcircuit(schematic_path, "schematic", cell)
    _, extracted_body = read_subcircuit(extracted_path, "extracted netlist", cell)

    schematic, schematic_count, findings = units(schematic_body, "schematic")
    extracted, extracted_count, extracted_findings = units(extracted_body, "extracted netlist")
    findings += extracted_findings
    for label, path, count in (("schematic", schematic_path, schematic_count),
                               ("extracted netlist", extracted_path, extracted_count)):
        if count == 0:
            raise ResistorsError(f"{label} {path}: subcircuit {cell} holds no poly resistor")

    for model, width, length in sorted(schematic.keys() | extracted.keys()):
        drawn, found = schematic[model, width, length], extracted[model, width, length]
        if drawn != found:
            findings.append(f"{model} w={um(width)} l={um(length)}: {drawn} in the schematic, "
                            f"{found} in the extracted netlist")
    return cell, schematic_count, [f"{cell}: {finding}" for finding in findings]


def check(schematic_path, extracted_path, cell=None):
    """Findings of the resistor size check for one cell, empty when clean."""
    return examine(schematic_path, extracted_path, cell)[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m riolay.checks.resistors",
                                     description="Compare the sizes of the poly resistors of an extracted "
                                                 "netlist with those of its schematic.")
    parser.add_argument("schematic", type=Path, help="SPICE netlist of the schematic")
    parser.add_argument("extracted", type=Path, help="SPICE netlist extracted from the layout")
    parser.add_argument("--cell", help="subcircuit to compare (default: the schematic's only one)")
    args = parser.parse_args(argv)

    try:
        cell, count, findings = examine(args.schematic, args.extracted, args.cell)
    except ResistorsError as error:
        print(f"resistors: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"resistors: {finding}")
    if findings:
        return 1
    print(f"resistors: {cell}: {count} poly resistor{'' if count == 1 else 's'} clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
