import math
import re
import sys
from collections import defaultdict, namedtuple

USAGE = "usage: python3 -m thabu.parasitics EXTRACTED.spice [SCHEMATIC.spice]"
INNER = "inner"             # column of the nets that are no port

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(\s\$|;).*")


class ParasiticsError(Exception):
    """A netlist that cannot be read, or one that does not fit the other."""


Subcircuit = namedtuple("Subcircuit", "name ports capacitors")
Subcircuit.__doc__ = """One .subckt: its name, port nets in order, and its own C cards
as (net, net, farads) in file order."""


# READING

def spice_number(text):
    """A SPICE value such as 1.5e-15, 2.2f, 3p or 1meg, in base units; None if it is none."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    return value if math.isfinite(value) else None


def read_cards(path):
    """(line number, tokens) of every card, continuations joined and comments dropped."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise ParasiticsError(f"cannot read {path}: {getattr(exc, 'strerror', None) or exc}") from None
    cards = []
    for number, line in enumerate(lines, start=1):
        text = INLINE_COMMENT.sub("", line).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise ParasiticsError(f"{path}:{number}: continuation with no card before it")
            cards[-1][1].extend(text[1:].split())
            continue
        if not (text[0].isalpha() or text[0] == "."):
            raise ParasiticsError(f"{path}:{number}: not a SPICE card: {line.strip()[:60]!r}")
        cards.append((number, text.split()))
    return cards


def read_subcircuits(path):
    """The file's subcircuits by name, each a Subcircuit."""
    found = {}
    current = None
    for number, tokens in read_cards(path):
        word = tokens[0].lower()
        where = f"{path}:{number}"
        if word == ".end":
            break
        if word == ".subckt":
            if current is not None:
                raise ParasiticsError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise ParasiticsError(f"{where}: .subckt with no name")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise ParasiticsError(f"{where}: .ends with no .subckt open")
            found[current.name] = current
            current = None
        elif word.startswith("c") and current is not None:
            value = spice_number(tokens[3]) if len(tokens) >= 4 else None
            if value is None:
                raise ParasiticsError(f"{where}: unreadable capacitor {' '.join(tokens)[:60]!r}")
            current.capacitors.append((tokens[1], tokens[2], value))
    if current is not None:
        raise ParasiticsError(f"{path}: {current.name} has no .ends")
    return found


def only_subcircuit(path):
    """The one subcircuit of a flat extraction."""
    found = read_subcircuits(path)
    if len(found) != 1:
        raise ParasiticsError(f"{path}: {len(found)} subcircuits, where a flat extraction has one")
    return next(iter(found.values()))


# SUMS

def per_port(subcircuit):
    """{port: {other port or INNER: farads}} over the subcircuit's C cards."""
    ports = set(subcircuit.ports)
    sums = {port: defaultdict(float) for port in subcircuit.ports}
    for a, b, farads in subcircuit.capacitors:
        if a == b:
            continue
        for net, other in ((a, b), (b, a)):
            if net in ports:
                sums[net][other if other in ports else INNER] += farads
    return sums


def table(extracted, schematic=None):
    """Rows of (net, extracted total, schematic total, {column: farads}) for each port."""
    drawn = per_port(extracted)
    explicit = per_port(schematic) if schematic is not None else {}
    return [(port, sum(drawn[port].values()), sum(explicit.get(port, {}).values()), dict(drawn[port]))
            for port in extracted.ports]


def report(extracted_path, schematic_path=None):
    """The printed table: per port net, C lines of the extraction beside the schematic's, in fF."""
    extracted = only_subcircuit(extracted_path)
    schematic = None
    if schematic_path is not None:
        schematic = read_subcircuits(schematic_path).get(extracted.name)
        if schematic is None:
            raise ParasiticsError(f"{schematic_path}: no subcircuit {extracted.name}")
        if sorted(schematic.ports) != sorted(extracted.ports):
            raise ParasiticsError(f"ports differ: {' '.join(extracted.ports)} extracted, "
                                  f"{' '.join(schematic.ports)} in the schematic")
    rows = table(extracted, schematic)
    columns = list(extracted.ports) + [INNER]
    header = ["net", "extracted", "schematic"] + [f"to_{column}" for column in columns]
    lines = [header]
    for port, total, explicit, pairs in rows:
        cells = ["-" if column == port else f"{pairs.get(column, 0.0) * 1e15:.3f}" for column in columns]
        lines.append([port, f"{total * 1e15:.3f}", f"{explicit * 1e15:.3f}"] + cells)
    widths = [max(len(line[i]) for line in lines) for i in range(len(header))]
    text = [f"{extracted.name}: capacitance per port net from C lines, fF"]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    wiring = sum(farads for a, b, farads in extracted.capacitors if a != b)
    text.append(f"all C lines: {wiring * 1e15:.3f} fF")
    return "\n".join(text)


# COMMAND LINE

def main(argv=None):
    """Print the table for EXTRACTED [SCHEMATIC]; return the exit status."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print(f"parasitics: {USAGE}", file=sys.stderr)
        return 1
    try:
        print(report(*argv))
    except ParasiticsError as exc:
        print(f"parasitics: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
