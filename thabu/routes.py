import sys
from collections import defaultdict

from thabu.parasitics import ParasiticsError, only_subcircuit, read_cards, read_subcircuits

USAGE = "usage: python3 -m thabu.routes MACRO.spice SCHEMATIC.spice LEAF.spice [LEAF.spice ...]"
FF = 1e-15
ALL = None                  # second net of a pair that stands for every other net
EXTRACTED = "xc"            # first letters of the element cards an extraction holds
SCHEMATIC = "xcr"           # the top's C and R cards are wire-load estimates and are read past

# BUDGETS
# The bias line vbp is the top net iref.
BUDGETS = [
    ("first, to every net", [("first", ALL)], 15.0),
    ("stage-first + out-first", [("stage", "first"), ("out", "first")], 2.0),
    ("stage-vbp + out-vbp", [("stage", "iref"), ("out", "iref")], 4.0),
    ("vbp, to every net", [("iref", ALL)], 100.0),
]


# READING

def element_cards(path, letters):
    """{subcircuit: [(place, tokens)]} of the element cards; any other card is an error."""
    found = {}
    current = None
    for number, tokens in read_cards(path):
        word = tokens[0].lower()
        if word == ".end":
            break
        if word == ".subckt":
            current = found.setdefault(tokens[1].lower(), [])
        elif word == ".ends":
            current = None
        elif current is None or word[0] not in letters:
            raise ParasiticsError(f"{path}:{number}: unparsed card {' '.join(tokens)[:60]!r}")
        else:
            current.append((f"{path}:{number}", tokens))
    return found


def positional(tokens):
    return [token.lower() for token in tokens[1:] if "=" not in token]


def extraction(path):
    """(subcircuit, every net named in it) of a flat extraction."""
    subcircuit = only_subcircuit(path)
    nets = {port.lower() for port in subcircuit.ports}
    for _, tokens in element_cards(path, EXTRACTED)[subcircuit.name.lower()]:
        nodes = positional(tokens)
        nets.update(nodes[:2] if tokens[0][0] in "cC" else nodes[:-1])
    return subcircuit, nets


def instances(path, top):
    """(instance, nodes, cell) of every X card of the top subcircuit."""
    found = []
    for place, tokens in element_cards(path, SCHEMATIC).get(top.lower(), []):
        nodes = positional(tokens)
        if tokens[0][0] in "xX":
            if len(nodes) < 2:
                raise ParasiticsError(f"{place}: instance with no cell {' '.join(tokens)[:60]!r}")
            found.append((tokens[0].lower(), nodes[:-1], nodes[-1]))
    return found


# SUMS

def pair_sums(capacitors, rename):
    """{(net, net): farads} with each pair sorted, the cards on one net dropped."""
    sums = defaultdict(float)
    for a, b, farads in capacitors:
        a, b = rename(a), rename(b)
        if a != b:
            sums[tuple(sorted((a, b)))] += farads
    return sums


def net_totals(sums):
    totals = defaultdict(float)
    for (a, b), farads in sums.items():
        totals[a] += farads
        totals[b] += farads
    return totals


def figure(sums, pairs):
    totals = net_totals(sums)
    return sum(totals[a] if b is ALL else sums[tuple(sorted((a, b)))] for a, b in pairs)


def renamer(mapping, prefix):
    """Port nets onto the top's nets, the leaf's own nets under the instance prefix."""
    return lambda net: mapping.get(net.lower(), prefix + net.lower())


def leaf_sums(macro_nets, placed, leaves, macro_path):
    """Every leaf's C cards on the macro's net names, summed per pair."""
    sums = defaultdict(float)
    used = set()
    for instance, nodes, cell in placed:
        if cell not in leaves:
            raise ParasiticsError(f"no extraction given for {cell} ({instance})")
        leaf = leaves[cell]
        used.add(cell)
        ports = [port.lower() for port in leaf.ports]
        if len(ports) != len(nodes):
            raise ParasiticsError(f"{instance} has {len(nodes)} nodes where {cell} has {len(ports)} ports")
        for port, node in zip(ports, nodes):
            if node not in macro_nets:
                raise ParasiticsError(f"{macro_path}: no net {node}, which port {port} of {instance} maps to")

        rename = renamer(dict(zip(ports, nodes)), f"{instance}_")
        for pair, farads in pair_sums(leaf.capacitors, rename).items():
            sums[pair] += farads

    unused = sorted(set(leaves) - used)
    if unused:
        raise ParasiticsError(f"no instance of {', '.join(unused)} in the schematic")
    return sums


# TABLE

def columns(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def femto(farads):
    return f"{farads / FF:.2f}"


def report(macro_path, schematic_path, leaf_paths):
    """(printed text, any budget over) for the macro against its leaves."""
    macro, macro_nets = extraction(macro_path)
    top = read_subcircuits(schematic_path).get(macro.name)
    if top is None:
        raise ParasiticsError(f"{schematic_path}: no subcircuit {macro.name}")
    if sorted(port.lower() for port in top.ports) != sorted(port.lower() for port in macro.ports):
        raise ParasiticsError(f"ports differ: {' '.join(macro.ports)} extracted, "
                              f"{' '.join(top.ports)} in the schematic")

    leaves = {}
    for path in leaf_paths:
        leaf, _ = extraction(path)
        if leaf.name.lower() in leaves:
            raise ParasiticsError(f"{path}: a second extraction of {leaf.name}")
        leaves[leaf.name.lower()] = leaf

    placed = instances(schematic_path, macro.name)
    drawn = pair_sums(macro.capacitors, str.lower)
    own = leaf_sums(macro_nets, placed, leaves, macro_path)

    # budget rows
    over = False
    rows = [["item", "macro", "leaves", "added", "budget", "verdict"]]
    for item, pairs, limit in BUDGETS:
        macro_figure, leaf_figure = figure(drawn, pairs), figure(own, pairs)
        added = macro_figure - leaf_figure
        # Compare in fF rounded far past the printed digits, so that a float sum on the limit counts as within.
        verdict = "within" if round(added / FF, 6) <= limit else "over"
        over |= verdict == "over"
        rows.append([item, femto(macro_figure), femto(leaf_figure), femto(added), f"{limit:.2f}", verdict])

    # added per top-level net
    nets = [port.lower() for port in top.ports] + [node for _, nodes, _ in placed for node in nodes]
    drawn_totals, own_totals = net_totals(drawn), net_totals(own)
    net_rows = [["net", "macro", "leaves", "added"]]
    for net in dict.fromkeys(nets):
        macro_total, leaf_total = drawn_totals[net], own_totals[net]
        net_rows.append([net, femto(macro_total), femto(leaf_total), femto(macro_total - leaf_total)])
    macro_total, leaf_total = sum(drawn.values()), sum(own.values())
    net_rows.append(["all C cards", femto(macro_total), femto(leaf_total), femto(macro_total - leaf_total)])

    text = [f"{macro.name}: capacitance the top cell's routes add, fF (vbp is the top net iref)"]
    text += columns(rows) + [""] + columns(net_rows)
    return "\n".join(text), over


# COMMAND LINE

def main(argv=None):
    """Print the route budgets; 0 all within, 1 a budget over, 2 anything unread or not fitting."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print(f"routes: {USAGE}", file=sys.stderr)
        return 2
    try:
        text, over = report(argv[0], argv[1], argv[2:])
    except ParasiticsError as exc:
        print(f"routes: {exc}", file=sys.stderr)
        return 2
    print(text)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
