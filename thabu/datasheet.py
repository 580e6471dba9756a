import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from thabu.lef import LefError, read_lef

CONFIG = Path("signoff/thabu.toml")
DATASHEET = Path("doc/datasheet.md")
README = Path("README.md")
LEF = Path("lef/thabu.lef")
HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
END_MARKER = "<!-- end table -->"
NOT_RUN = "not run"
NOT_AT_TYPICAL = "not run at tt"
EDGE_TOLERANCE = 0.0005     # um, half the 1 nm step of Magic's LEF coordinates
EDGES = ("left", "bottom", "right", "top")


class DatasheetError(Exception):
    """A configuration, values file or document from which the tables cannot be built."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Spec:
    name: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    stretch: bool = False
    project: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str = ""
    corners: list = field(default_factory=list)
    specs: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    drawn: list = field(default_factory=list)


@dataclass(frozen=True)
class Value:
    value: float
    where: str
    corner: str
    netlist: str


@dataclass
class Row:
    spec: Spec
    values: list
    corners: list
    source: str

    @property
    def missing(self):
        return not self.values


# CONFIGURATION

def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror or exc}") from None
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None


def load_config(path, root=Path(".")):
    """Corners, rows and drawn cells of a signoff configuration and the files it includes."""
    top = _read_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    config = Config(top.get("name", Path(path).stem))
    sources = [(_read_toml(Path(root) / name), False) for name in includes] + [(top, True)]
    for data, own in sources:
        for entry in data.get("corner", []):
            try:
                corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"))
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: a [[corner]] needs name, process, vdd and temp") from None
            if corner.name in [known.name for known in config.corners]:
                raise DatasheetError(f"{path}: corner {corner.name} is defined twice")
            config.corners.append(corner)
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{path}: a [[spec]] without name or figure")
            config.specs.append(Spec(entry["name"], entry["figure"], entry.get("unit", ""), entry.get("about", ""),
                                     entry.get("min"), entry.get("max"), tuple(entry.get("corners", ())),
                                     bool(entry.get("stretch", False)), own and bool(includes)))
        config.cells += data.get("library", {}).get("cells", [])
        config.drawn += [entry["name"] for entry in data.get("cell", []) if entry.get("layout")]
    if not config.specs:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return config


# VALUES

def read_values(path, corner_names):
    """{row name: [Value]} from a values.csv that signoff leaves in spec/."""
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as exc:
        raise DatasheetError(f"cannot read {path}: {exc.strerror or exc}") from None
    except csv.Error as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(HEADER)}")

    found = {}
    for line, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{line}: {len(fields)} fields where {len(HEADER)} are needed")
        name, where, text, unit, netlist = (part.strip() for part in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line}: value {text!r} is not a number") from None
        if not name or not math.isfinite(value):
            raise DatasheetError(f"{path}:{line}: no row name, or a value that is not finite")
        corner = re.match(r"[\w.+-]*", where).group(0)
        if corner not in corner_names:
            raise DatasheetError(f"{path}:{line}: {where!r} names no corner of the configuration")
        found.setdefault(name, []).append((line, unit, Value(value, where, corner, netlist)))
    return found


def source_of(spec, config, values):
    """Which netlists a row's figure comes from."""
    if values and all(value.netlist == "layout" for value in values):
        extracted = "extracted"
    # In a configuration of kind models signoff writes "schematic" while any block is simulated
    # from its schematic and "configured" once none is; the layout keys tell which blocks were drawn,
    # and a layout of the configuration's own top cell holds every block and route.
    elif config.name in config.drawn:
        extracted = "extracted macro"
    elif config.cells and set(config.cells) <= set(config.drawn):
        extracted = "extracted blocks"
    elif config.drawn:
        extracted = "extracted core"
    else:
        extracted = "schematic"
    if spec.bench == "model":
        return f"model against {extracted}"
    return extracted


def build_rows(config, found, path="values.csv"):
    """A Row for every [[spec]] in configuration order; rows absent from the values have none."""
    specs = {spec.name: spec for spec in config.specs}
    for name, entries in found.items():
        if name not in specs:
            raise DatasheetError(f"{path}:{entries[0][0]}: row {name} is in no [[spec]] of the configuration")
        for line, unit, _ in entries:
            if specs[name].unit and unit != specs[name].unit:
                raise DatasheetError(f"{path}:{line}: row {name} is in {unit!r}, the [[spec]] in {specs[name].unit!r}")

    everywhere = [corner.name for corner in config.corners]
    rows = []
    for spec in config.specs:
        values = [value for _, _, value in found.get(spec.name, [])]
        rows.append(Row(spec, values, list(spec.corners) or everywhere, source_of(spec, config, values)))
    return rows


# FIGURES

def number(value):
    """A figure to four significant digits, trailing zeros dropped."""
    if value == 0:
        return "0"
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


def limit_text(spec, unit=""):
    suffix = f" {unit}" if unit else ""
    if spec.minimum is not None and spec.maximum is not None:
        return f"{spec.minimum:g} to {spec.maximum:g}{suffix}"
    if spec.minimum is not None:
        return f"at least {spec.minimum:g}{suffix}"
    if spec.maximum is not None:
        return f"at most {spec.maximum:g}{suffix}"
    return "none"


def typical(row):
    """The value at the typical corner: its plain run, else its only value."""
    plain = [value.value for value in row.values if value.where == TYPICAL]
    at_typical = [value.value for value in row.values if value.corner == TYPICAL]
    if plain:
        return plain[0]
    if len(at_typical) == 1:
        return at_typical[0]
    return None


def worst(row):
    """The Value with the least margin to the row's limit."""
    spec = row.spec

    def margin(value):
        margins = []
        if spec.minimum is not None:
            margins.append(value.value - spec.minimum)
        if spec.maximum is not None:
            margins.append(spec.maximum - value.value)
        return min(margins, default=0.0)

    return min(row.values, key=margin)


def coverage(row):
    """The corners a row was run at, with its statistic or its count of runs at each."""
    parts = []
    for corner in row.corners:
        here = [value for value in row.values if value.corner == corner]
        if not here:
            continue
        detail = here[0].where.partition(",")[2].strip()
        if not detail and len(here) > 1:
            kind = "samples" if any("sample" in value.where for value in here) else "runs"
            detail = f"{len(here)} {kind}"
        parts.append(f"{corner} ({detail})" if detail else corner)
    absent = [corner for corner in row.corners if corner not in [value.corner for value in row.values]]
    if absent and parts:
        parts.append("not " + ", ".join(absent))
    return ", ".join(parts) if parts else NOT_RUN


# TABLES

def _cell(text):
    return str(text).replace("|", r"\|")


def _table(head, lines):
    rendered = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    rendered += ["| " + " | ".join(_cell(part) for part in line) + " |" for line in lines]
    return "\n".join(rendered)


def row_label(spec):
    notes = [word for word, present in (("stretch", spec.stretch), ("project", spec.project)) if present]
    return f"{spec.name} ({', '.join(notes)})" if notes else spec.name


def electrical_table(rows, config):
    lines = []
    for row in rows:
        if row.missing:
            low = typ = high = NOT_RUN
        else:
            numbers = [value.value for value in row.values]
            middle = typical(row)
            low, high = number(min(numbers)), number(max(numbers))
            typ = number(middle) if middle is not None else NOT_AT_TYPICAL
        lines.append([row_label(row.spec), row.spec.about, low, typ, high, limit_text(row.spec), row.spec.unit,
                      row.source, coverage(row)])
    table = _table(["row", "condition", "min", "typ (tt)", "max", "limit", "unit", "source", "corners"], lines)

    corners = _table(["corner", "process", "VDD", "temperature", "passives"],
                     [[corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C",
                       corner.res if corner.res == corner.cap else f"res {corner.res}, cap {corner.cap}"]
                      for corner in config.corners])
    note = ("Min and max are taken over every corner a row was run at, and typ is the value at tt. "
            "The corners are these.")
    return f"{table}\n\n{note}\n\n{corners}"


def results_table(rows):
    lines = []
    for row in rows:
        unit = row.spec.unit
        if row.missing:
            typ_text = worst_text = NOT_RUN
        else:
            middle = typical(row)
            typ_text = f"{number(middle)} {unit}" if middle is not None else NOT_AT_TYPICAL
            least = worst(row)
            worst_text = f"{number(least.value)} {unit} ({least.where})"
        lines.append([row_label(row.spec), limit_text(row.spec, unit), typ_text, worst_text, row.source])
    return _table(["row", "limit", "tt", "worst", "source"], lines)


# TIMING AND MODEL
# The function bench and the model print these for the record. No row reads them,
# so they are taken from each corner's log beside values.csv.

TIMING = (
    ("wake_ns", "ns", "en rising to out within 1 mV of its final value; the wake into low mode "
                "had the input unchanged while off"),
    ("wake_peak_v", "V", "highest out while it wakes"),
    ("recovery_low_fast_ns", "ns", "low to fast, vbp within 1 mV of its final value"),
    ("recovery_fast_low_ns", "ns", "fast to low, the same"),
    ("recovery_fast_boost_ns", "ns", "fast to boost, the same"),
    ("recovery_boost_fast_ns", "ns", "boost to fast, the same"),
    ("recovery_low_boost_ns", "ns", "low to boost, the same"),
    ("recovery_boost_low_ns", "ns", "boost to low, the same"),
    ("recovery_ns", "ns", "the longest of the six, the wait before a step after any change"),
    ("glitch_mv", "mV", "largest move of out at a change of speed"),
    ("pd_jump_mv", "mV", "largest move of the held out over every power-down"),
    ("idd_off_ua", "uA", "supply current powered down, the 1 uA reference included"),
)

MODEL = (
    ("settle_rise_ns", "ns", "model, 0.1 to 0.6 V, loop at 0.6 V"),
    ("transistor_rise_ns", "ns", "transistors, the same step in the same run"),
    ("settle_fall_ns", "ns", "model, 0.6 to 0.1 V, loop at 0.1 V"),
    ("transistor_fall_ns", "ns", "transistors, the same step in the same run"),
    ("settle_error_pct", "%", "worse of rise and fall against the transistors"),
    ("ugb_0v35_mhz", "MHz", "model loop gain at 0.35 V"),
    ("pm_0v35_deg", "deg", "model loop gain at 0.35 V"),
    ("psrr_10k_db", "dB", "model, at 10 kHz"),
    ("psrr_1m_db", "dB", "model, at 1 MHz"),
    ("offset_sigma_mv", "mV", "model, from the kit's mismatch coefficients"),
    ("offset_systematic_mv", "mV", "follower at 0.35 V, no mismatch"),
    ("noise_100k_nv", "nV/rtHz", "model, at 100 kHz"),
)

LOGS = {"timing": ("function", "post.log", TIMING), "model": ("model", "command.log", MODEL)}


def logged_values(values_path, corner_names, bench, log, figures):
    """{figure: {corner: value}} from a bench's log of each corner."""
    folder = Path(values_path).parent / bench
    found = {name: {} for name, _, _ in figures}
    for corner in corner_names:
        path = folder / corner / log
        try:
            text = path.read_text(encoding="utf-8")
        except OSError as exc:
            raise DatasheetError(f"cannot read {path}: {exc.strerror or exc}") from None
        for name in found:
            hits = re.findall(rf"(?m)^{name} = (\S+)$", text)
            if len(hits) != 1:
                raise DatasheetError(f"{path}: {name} printed {len(hits)} times, expected once")
            try:
                found[name][corner] = float(hits[0])
            except ValueError:
                raise DatasheetError(f"{path}: {name} = {hits[0]!r} is not a number") from None
    return found


def timing_values(values_path, corner_names):
    return logged_values(values_path, corner_names, *LOGS["timing"])


def logged_table(found, corner_names, figures):
    lines = []
    for name, unit, condition in figures:
        values = [found[name][corner] for corner in corner_names]
        typ = found[name].get(TYPICAL)
        lines.append([name, condition, number(min(values)), NOT_RUN if typ is None else number(typ),
                      number(max(values)), unit])
    return _table(["figure", "condition", "min", "typ (tt)", "max", "unit"], lines)


def timing_table(found, corner_names):
    return logged_table(found, corner_names, TIMING)


def model_table(found, corner_names):
    """Each corner's model figures side by side."""
    lines = [[name, condition, *(number(found[name][corner]) for corner in corner_names), unit]
             for name, unit, condition in MODEL]
    return _table(["figure", "condition", *corner_names, "unit"], lines)


# INTEGRATION

def microns(value):
    """A length in um to the LEF's grid, trailing zeros dropped."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def spoken_list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def section_pins(text, path):
    """The pin names of the Pins table of a datasheet, in its order."""
    section = re.search(r"^## Pins[ \t]*$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not section:
        raise DatasheetError(f"{path}: no '## Pins' section")
    cells = [line.strip().strip("|").split("|")[0].strip()
             for line in section.group(1).splitlines() if line.strip().startswith("|")]
    names = [cell for cell in cells[1:] if not re.fullmatch(r":?-+:?", cell)]
    if not names:
        raise DatasheetError(f"{path}: the Pins section has no table of pins")
    return names


def edge_contact(rect, box):
    """(edge, start, end) of the longest stretch of the box's edges that rect reaches, measured from the
    box's lower-left corner along x for bottom and top and along y for left and right; None if it reaches none."""
    left, bottom, right, top = box
    reaches = {"left": rect.x0 <= left + EDGE_TOLERANCE, "bottom": rect.y0 <= bottom + EDGE_TOLERANCE,
               "right": rect.x1 >= right - EDGE_TOLERANCE, "top": rect.y1 >= top - EDGE_TOLERANCE}
    contacts = []
    for edge in EDGES:
        if not reaches[edge]:
            continue
        if edge in ("left", "right"):
            start, end = max(rect.y0, bottom) - bottom, min(rect.y1, top) - bottom
        else:
            start, end = max(rect.x0, left) - left, min(rect.x1, right) - left
        if end > start:
            contacts.append((end - start, edge, start, end))
    if not contacts:
        return None
    return max(contacts, key=lambda contact: contact[0])[1:]


def layer_rank(layer):
    """0 for li1, N for metN."""
    digits = re.sub(r"\D", "", layer)
    return int(digits) if layer != "li1" and digits else 0


def pin_rows(macro, pin, path):
    """Table lines of one pin: a line for each routing shape that reaches an edge, else one for the shape inside."""
    for keyword, value, command in (("DIRECTION", pin.direction, "port class"), ("USE", pin.use, "port use")):
        if value is None:
            raise DatasheetError(f"{path}: pin {pin.name} has no {keyword}; set it with Magic's {command} "
                                 f"before lef write")
    shapes = [rect for rect in pin.rects if rect.routing]
    if not shapes:
        raise DatasheetError(f"{path}: pin {pin.name} has no PORT rectangle on li1 or a metal")
    kind = f"{pin.direction.lower()} / {pin.use.lower()}"
    left, bottom, _, _ = macro.box

    on_edges = []
    for rect in shapes:
        contact = edge_contact(rect, macro.box)
        if contact:
            edge, start, end = contact
            on_edges.append((pin.name, kind, rect.layer, edge, microns((start + end) / 2), microns(end - start)))
    if on_edges:
        return list(dict.fromkeys(on_edges))

    # Without -hide a pin carries every shape of its net, so only the largest on its highest layer is shown.
    rect = max(shapes, key=lambda shape: (layer_rank(shape.layer), (shape.x1 - shape.x0) * (shape.y1 - shape.y0)))
    x, y = (rect.x0 + rect.x1) / 2 - left, (rect.y0 + rect.y1) / 2 - bottom
    return [(pin.name, kind, rect.layer, "inside", f"x {microns(x)}, y {microns(y)}",
             f"{microns(rect.x1 - rect.x0)} x {microns(rect.y1 - rect.y0)}")]


def integration_text(macro, names, path):
    """The generated part of the Integration section: size, pin table and the layers of OBS."""
    drawn = [pin.name for pin in macro.pins]
    absent = [name for name in names if name not in drawn]
    extra = [name for name in drawn if name not in names]
    if absent or extra:
        parts = ([f"no PIN for {', '.join(absent)}"] if absent else []) + \
                ([f"PIN {', '.join(extra)} not in the Pins table"] if extra else [])
        raise DatasheetError(f"{path}: the pins differ from the datasheet's Pins table: {'; '.join(parts)}")
    metals = list(dict.fromkeys(rect.layer for rect in macro.obstructions if rect.routing))
    if not metals:
        raise DatasheetError(f"{path}: no OBS on li1 or a metal, so nothing keeps other routes off the macro")

    kind = f" (CLASS {macro.macro_class})" if macro.macro_class else ""
    size = (f"The macro {macro.name}{kind} is {microns(macro.width)} x {microns(macro.height)} um, "
            f"{number(macro.area)} um2.")
    rule = ("Positions run from the lower-left corner of the macro, along x on the bottom and top edges "
            "and along y on the left and right edges, to the middle of the pin where it meets the edge; "
            "width is its length along the edge. A pin that reaches no edge gives the x, y of the middle "
            "and the size of its largest shape on its highest layer.")
    lines = [line for name in names for line in pin_rows(macro, macro.pin(name), path)]
    table = _table(["pin", "direction / use", "metal", "edge", "position (um)", "width (um)"], lines)
    blocked = f"The abstract's obstructions (OBS) are on {spoken_list(metals)}."
    return f"{size}\n\n{rule}\n\n{table}\n\n{blocked}"


def build_integration(lef_path, datasheet_path):
    """The Integration block from a LEF, its pins checked against the Pins table of the datasheet."""
    try:
        macro = read_lef(lef_path)
    except LefError as exc:
        raise DatasheetError(str(exc)) from None
    try:
        text = Path(datasheet_path).read_text(encoding="utf-8")
    except OSError as exc:
        raise DatasheetError(f"cannot read {datasheet_path}: {exc.strerror or exc}") from None
    return integration_text(macro, section_pins(text, datasheet_path), lef_path)


# DOCUMENTS

def marker(name, values_path):
    return f"<!-- table: {name} (generated by python -m thabu.datasheet from {values_path}; do not edit) -->"


def replace_block(text, name, body, values_path, path="document"):
    """text with the lines between the markers of table NAME replaced by body."""
    begin = re.search(rf"^<!-- table: {re.escape(name)}\b.*-->[ \t]*$", text, re.M)
    if not begin:
        raise DatasheetError(f"{path}: no '<!-- table: {name} ... -->' marker")
    end = text.find(END_MARKER, begin.end())
    if end < 0:
        raise DatasheetError(f"{path}: no '{END_MARKER}' after the {name} marker")
    block = f"{marker(name, values_path)}\n\n{body}\n\n{END_MARKER}"
    return text[:begin.start()] + block + text[end + len(END_MARKER):]


def update(blocks, values_path):
    """Replace each (path, table name, body[, source]) block; nothing is written unless every document has
    its markers. A block without a source of its own names values_path in its marker."""
    texts = {}
    for path, name, body, *source in blocks:
        if path not in texts:
            try:
                texts[path] = Path(path).read_text(encoding="utf-8")
            except OSError as exc:
                raise DatasheetError(f"cannot read {path}: {exc.strerror or exc}") from None
        texts[path] = replace_block(texts[path], name, body, source[0] if source else values_path, path)
    for path, text in texts.items():
        Path(path).write_text(text, encoding="utf-8")


def build(values_path, config_path=CONFIG, root=Path(".")):
    """(rows, electrical table, results table) from a values.csv and its configuration."""
    config = load_config(config_path, root)
    found = read_values(values_path, [corner.name for corner in config.corners])
    rows = build_rows(config, found, values_path)
    return rows, electrical_table(rows, config), results_table(rows)


def build_logged(values_path, config_path=CONFIG, root=Path(".")):
    """(timing table, model table) from the logs beside a values.csv."""
    corner_names = [corner.name for corner in load_config(config_path, root).corners]
    timing = timing_table(timing_values(values_path, corner_names), corner_names)
    model = model_table(logged_values(values_path, corner_names, *LOGS["model"]), corner_names)
    return timing, model


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thabu.datasheet",
                                     description="Write the datasheet's and the README's tables from signoff values "
                                                 "and the macro's LEF.")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--root", default=".", help="folder that the configuration's include paths start from")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--readme", default=str(README))
    parser.add_argument("--lef", default=str(LEF), help="the macro's abstract, for the Integration section")
    parser.add_argument("--allow-missing", action="store_true", help="exit 0 although some rows have no value")
    arguments = parser.parse_args(argv)

    try:
        rows, electrical, results = build(arguments.values, arguments.config, Path(arguments.root))
        timing, model = build_logged(arguments.values, arguments.config, Path(arguments.root))
        integration = build_integration(arguments.lef, arguments.datasheet)
        update([(arguments.datasheet, "electrical", electrical), (arguments.datasheet, "timing", timing),
                (arguments.datasheet, "model", model), (arguments.readme, "results", results),
                (arguments.datasheet, "integration", integration, arguments.lef)], arguments.values)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 2
    print(f"wrote the electrical table into {arguments.datasheet} and the results table into {arguments.readme}; "
          f"the integration block from {arguments.lef}")

    missing = [row.spec.name for row in rows if row.missing]
    if missing:
        print(f"datasheet: {NOT_RUN}: {', '.join(missing)}", file=sys.stderr)
        return 0 if arguments.allow_missing else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
