from __future__ import annotations

import csv
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "gmid"

# Table instance geometry.  W and L are in um (the kit sets scale 1e-6).
W_TABLE = 10.0
NF_TABLE = 1
DIFF_EXT = 0.29  # um, contacted source/drain extension used for ad/as/pd/ps

VGS_STOP = 1.8  # past the 1.2 V of interest, so strong inversion is seen
VGS_STEP = 0.005
VDS_VALUES = (0.1, 0.2, 0.35, 0.5, 0.9, 1.4)
VDS_MAIN = 0.5
VSB_EXTRA = (0.3, 0.6, 0.9, 1.2, 1.5, 1.8)  # body-biased runs (at VDS_MAIN), pair device only

# Lengths per device.  The kit's bins start at L = 0.15 um, except
# pfet_01v8_lvt whose bins start at 0.35 um.
_L_SHORT = (0.15, 0.2, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)


@dataclass(frozen=True)
class Device:
    name: str  # kit subcircuit name
    polarity: str  # "n" or "p"
    lengths: tuple
    vsb_values: tuple = (0.0,)

    @property
    def short(self) -> str:
        return self.name.replace("sky130_fd_pr__", "")

    @property
    def model_path(self) -> str:
        """Name of the inner BSIM4 instance inside the kit subcircuit."""
        return "m" + self.name


DEVICES = {
    d.short: d
    for d in (
        Device("sky130_fd_pr__pfet_01v8_lvt", "p",
               (0.35, 0.4, 0.45, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
               (0.0,) + VSB_EXTRA),
        Device("sky130_fd_pr__nfet_01v8_lvt", "n", _L_SHORT),
        Device("sky130_fd_pr__pfet_01v8", "p", _L_SHORT),
        Device("sky130_fd_pr__nfet_01v8", "n", _L_SHORT),
    )
}

# corner name -> (kit corner, temperature in C)
CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ff_hot": ("ff", 85.0),
}

# Operating-point quantities read from the BSIM4 instance.  The model's cgg,
# cgs, cgd and cdd are intrinsic only: the overlaps cgso, cgdo, cgbo are
# separate (an AC check of a 10/0.15 nfet_01v8_lvt gave 11.6 fF of gate
# capacitance where cgg said 6.4 fF and cgso + cgdo 5.2 fF).  Sign handling:
# "mag" takes |x| (PMOS voltages and current), "neg" takes -x (the model
# reports cgs and cgd as -dQg/dVs, -dQg/dVd, negative numbers).
OP_PARAMS = {
    "id": "mag",
    "gm": "mag",
    "gds": "mag",
    "gmbs": "mag",
    "cgg": "raw",
    "cgs": "neg",
    "cgd": "neg",
    "cdd": "raw",
    "cgso": "raw",
    "cgdo": "raw",
    "cgbo": "raw",
    "capbd": "raw",
    "vth": "mag",
    "vdsat": "mag",
}
COLUMNS = ("l", "vds", "vsb", "vgs") + tuple(OP_PARAMS)


class GmidError(RuntimeError):
    """A run, a parse or a lookup that cannot give a trustworthy number."""


# DECK WRITING AND RUNNING


def diffusion(w: float, nf: int = 1, ext: float = DIFF_EXT) -> dict:
    """ad/as/pd/ps (um2, um) for W (total, um) in nf fingers, shared inner diffusions.

    Outer diffusions have the contacted extension ``ext``; with nf fingers the
    drain has floor((nf+1)/2) stripes and the source floor((nf+2)/2).
    """
    wf = w / nf
    nd = (nf + 1) // 2
    ns = (nf + 2) // 2
    return {
        "ad": nd * wf * ext,
        "as": ns * wf * ext,
        "pd": nd * 2 * (wf + ext),
        "ps": ns * 2 * (wf + ext),
    }


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set (expected e.g. /opt/pdk)")
    return Path(root)


def model_includes(kit_corner: str, root: Path | None = None) -> list:
    """The kit's model files in load order (the fast way, without .lib)."""
    comb = (root or pdk_root()) / "sky130A" / "libs.tech" / "combined"
    files = [
        f"continuous/parameters_fet_{kit_corner}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{kit_corner}.spice",
        f"corners/{kit_corner}/specialized_cells.spice",
        # typical passives at every corner: only the FETs are characterised
        "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice",
    ]
    paths = [comb / f for f in files]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise GmidError("missing model files: " + ", ".join(missing))
    return paths


def instances(dev: Device) -> list:
    """(name, l, vds, vsb) of every table instance of a device."""
    out = []
    for i, l in enumerate(dev.lengths):
        for j, vds in enumerate(VDS_VALUES):
            out.append((f"xm_l{i}_d{j}_b0", l, vds, 0.0))
        for k, vsb in enumerate(dev.vsb_values):
            if vsb == 0.0:
                continue
            j = VDS_VALUES.index(VDS_MAIN)
            out.append((f"xm_l{i}_d{j}_b{k}", l, VDS_MAIN, vsb))
    return out


def vector_name(dev: Device, inst: str, param: str) -> str:
    return f"@m.{inst}.{dev.model_path}[{param}]"


def write_deck(dev: Device, corner: str, folder: Path = BUILD, root: Path | None = None) -> Path:
    kit_corner, temp = CORNERS[corner]
    sgn = 1.0 if dev.polarity == "n" else -1.0
    geo = diffusion(W_TABLE, NF_TABLE)
    lines = [
        f"* gm/ID table: {dev.name}, corner {corner} ({kit_corner}, {temp:g} C)",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    lines += [f'.include "{p}"' for p in model_includes(kit_corner, root)]
    lines += [f".temp {temp:g}", "", "vg g 0 0"]
    for j, vds in enumerate(VDS_VALUES):
        lines.append(f"vd{j} d{j} 0 {sgn * vds:g}")
    for k, vsb in enumerate(dev.vsb_values):
        if vsb != 0.0:
            lines.append(f"vb{k} b{k} 0 {-sgn * vsb:g}")
    # source at 0; a PMOS has gate and drain below it and its body above it
    for name, l, vds, vsb in instances(dev):
        j = VDS_VALUES.index(vds)
        k = dev.vsb_values.index(vsb)
        body = "0" if vsb == 0.0 else f"b{k}"
        lines.append(
            f"{name} d{j} g 0 {body} {dev.name} w={W_TABLE:g} l={l:g} nf={NF_TABLE} "
            f"ad={geo['ad']:g} as={geo['as']:g} pd={geo['pd']:g} ps={geo['ps']:g}"
        )
    lines += ["", ".control", "set num_threads=1"]
    for name, *_ in instances(dev):
        for p in OP_PARAMS:
            lines.append(f"save {vector_name(dev, name, p)}")
    npts = int(round(VGS_STOP / VGS_STEP))
    lines += [
        f"dc vg 0 {sgn * VGS_STOP:g} {sgn * VGS_STOP / npts:.6g}",
        "set filetype=ascii",
        f"write {raw_path(dev, corner, folder).name}",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{dev.short}__{corner}.cir"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def raw_path(dev: Device, corner: str, folder: Path = BUILD) -> Path:
    return folder / f"{dev.short}__{corner}.raw"


def table_path(device: str, corner: str, folder: Path = BUILD) -> Path:
    return folder / f"{_device(device).short}__{corner}.csv"


_ERROR_RE = re.compile(r"^\s*(error|.*could not find a valid modelname|.*simulation interrupted)",
                       re.IGNORECASE)


def run_deck(deck: Path) -> str:
    """Run ngspice in batch mode in the deck's folder; return its log."""
    log = deck.with_suffix(".log")
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError as exc:
        raise GmidError("ngspice not found on PATH") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    check_log(text, proc.returncode, f"{deck}, see {log}")
    return text


def check_log(text: str, returncode: int, where: str = "ngspice") -> None:
    """Raise GmidError if ngspice failed or its log reports an error."""
    bad = [ln for ln in text.splitlines() if _ERROR_RE.match(ln)]
    if returncode != 0 or bad:
        tail = "\n".join((bad or text.splitlines())[-8:])
        raise GmidError(f"ngspice failed (exit {returncode}) on {where}:\n{tail}")


# PARSING


def _clean_name(name: str) -> str:
    """v(v-sweep) -> v-sweep, i(@m.x[id]) -> @m.x[id]."""
    m = re.fullmatch(r"[vi]\((.*)\)", name)
    return (m.group(1) if m else name).lower()


def parse_raw(path: Path) -> dict:
    """Read an ngspice ASCII raw file into {vector name: numpy array}.

    Raises GmidError if the file is missing, empty, truncated or garbled.
    """
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no ngspice output {path}")
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        ivar = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as exc:
        raise GmidError(f"{path}: not an ngspice ASCII raw file") from exc
    if nvar < 2 or npts < 1:
        raise GmidError(f"{path}: empty ({nvar} variables, {npts} points)")
    names = []
    for ln in lines[ivar + 1: ivar + 1 + nvar]:
        parts = ln.split()
        if len(parts) < 2 or parts[0] != str(len(names)):
            raise GmidError(f"{path}: bad variable line {ln!r}")
        names.append(_clean_name(parts[1]))
    tokens = " ".join(lines[ival + 1:]).split()
    if len(tokens) != npts * (nvar + 1):
        raise GmidError(f"{path}: expected {npts} points of {nvar} values, "
                        f"found {len(tokens)} numbers (truncated or garbled)")
    try:
        data = np.array(tokens, dtype=float).reshape(npts, nvar + 1)
    except ValueError as exc:
        raise GmidError(f"{path}: non-numeric value in data") from exc
    if not np.array_equal(data[:, 0], np.arange(npts)):
        raise GmidError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: non-finite value in data")
    return {n: data[:, i + 1] for i, n in enumerate(names)}


def build_rows(dev: Device, vectors: dict) -> list:
    """Turn the raw vectors of one deck into table rows (dicts of COLUMNS)."""
    sweep = vectors.get("v-sweep")
    if sweep is None:
        raise GmidError("sweep vector v-sweep missing")
    vgs = np.abs(sweep)
    rows = []
    for name, l, vds, vsb in instances(dev):
        cols = {}
        for p, how in OP_PARAMS.items():
            key = vector_name(dev, name, p).lower()
            if key not in vectors:
                raise GmidError(f"vector {key} missing from ngspice output")
            v = vectors[key]
            cols[p] = np.abs(v) if how == "mag" else (-v if how == "neg" else v)
        if not np.any(cols["id"] > 0) or not np.any(cols["gm"] > 0):
            raise GmidError(f"{dev.short} L={l}: no current or no gm in the sweep")
        for i in range(len(vgs)):
            row = {"l": l, "vds": vds, "vsb": vsb, "vgs": vgs[i]}
            row.update({p: cols[p][i] for p in OP_PARAMS})
            rows.append(row)
    return rows


def write_table(path: Path, rows: list, meta: dict) -> None:
    if not rows:
        raise GmidError(f"empty table for {path}")
    with open(path, "w", newline="") as fh:
        for k, v in meta.items():
            fh.write(f"# {k}: {v}\n")
        w = csv.writer(fh)
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([f"{r[c]:.6g}" for c in COLUMNS])


def characterise(device: str, corner: str, folder: Path = BUILD) -> Path:
    dev = _device(device)
    deck = write_deck(dev, corner, folder)
    raw = raw_path(dev, corner, folder)
    if raw.exists():
        raw.unlink()
    run_deck(deck)
    rows = build_rows(dev, parse_raw(raw))
    raw.unlink()  # large and no longer needed; kept when anything fails
    kit_corner, temp = CORNERS[corner]
    out = table_path(device, corner, folder)
    write_table(out, rows, {
        "device": dev.name,
        "corner": f"{corner} (models {kit_corner}, {temp:g} C)",
        "w_um": W_TABLE,
        "nf": NF_TABLE,
        "units": "V, A, S, F for the W above; PMOS as magnitudes; cgs, cgd as -dQg/dVs, -dQg/dVd",
    })
    return out


def main(argv=None) -> int:
    t0 = time.time()
    try:
        pdk_root()
        n = 0
        for dev in DEVICES:
            for corner in CORNERS:
                t1 = time.time()
                path = characterise(dev, corner)
                tab = read_table(path)
                n += 1
                print(f"{path.relative_to(REPO)}: {len(tab.rows)} rows, "
                      f"{len(tab.lengths)} lengths, {time.time() - t1:.1f} s")
    except GmidError as exc:
        print(f"thabu.gmid: error: {exc}", file=sys.stderr)
        return 1
    print(f"{n} tables in {time.time() - t0:.1f} s")
    return 0


# TABLES AND LOOKUPS


@dataclass
class Table:
    device: str
    corner: str
    data: dict  # column -> numpy array
    meta: dict = field(default_factory=dict)
    w: float = W_TABLE
    _curves: dict = field(default_factory=dict, repr=False)
    _values: dict = field(default_factory=dict, repr=False)

    @property
    def rows(self):
        return self.data["l"]

    @property
    def lengths(self) -> list:
        return self.values("l")

    def values(self, column: str, **fixed) -> list:
        """Sorted distinct values of a column, among rows matching ``fixed``."""
        key = (column,) + tuple(sorted((k, round(v, 9)) for k, v in fixed.items()))
        if key not in self._values:
            sel = np.ones(len(self.data["l"]), dtype=bool)
            for k, v in fixed.items():
                sel &= np.isclose(self.data[k], v)
            self._values[key] = sorted(set(float(x) for x in self.data[column][sel]))
        return self._values[key]

    def curve(self, length: float, vds: float = VDS_MAIN, vsb: float = 0.0) -> dict:
        """Arrays of one tabulated (L, VDS, VSB), sorted by VGS."""
        key = (round(length, 9), round(vds, 9), round(vsb, 9))
        if key not in self._curves:
            d = self.data
            sel = (np.isclose(d["l"], length) & np.isclose(d["vds"], vds)
                   & np.isclose(d["vsb"], vsb))
            if not np.any(sel):
                raise GmidError(f"{self.device} {self.corner}: no curve at L={length}, "
                                f"VDS={vds}, VSB={vsb} (lengths {self.lengths})")
            idx = np.argsort(d["vgs"][sel])
            self._curves[key] = {k: v[sel][idx] for k, v in d.items()}
        return self._curves[key]


def read_table(path) -> Table:
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no gm/ID table {path}: run `python3 -m thabu.gmid` first")
    meta, body = {}, []
    for ln in path.read_text().splitlines():
        if ln.startswith("#"):
            k, _, v = ln[1:].partition(":")
            meta[k.strip()] = v.strip()
        elif ln.strip():
            body.append(ln)
    if len(body) < 3:
        raise GmidError(f"{path}: empty table")
    head = [h.strip() for h in body[0].split(",")]
    missing = [c for c in ("l", "vds", "vgs", "id", "gm") if c not in head]
    if missing:
        raise GmidError(f"{path}: missing columns {missing}")
    try:
        arr = np.loadtxt(body[1:], delimiter=",", ndmin=2)
    except ValueError as exc:
        raise GmidError(f"{path}: non-numeric or ragged entry ({exc})") from exc
    if arr.shape[1] != len(head) or not np.all(np.isfinite(arr)):
        raise GmidError(f"{path}: ragged or non-finite rows")
    data = {c: arr[:, i] for i, c in enumerate(head)}
    if "vsb" not in data:
        data["vsb"] = np.zeros(len(arr))
    w = float(meta.get("w_um", W_TABLE))
    return Table(meta.get("device", path.stem), meta.get("corner", ""), data, meta, w)


_CACHE: dict = {}


def _device(device) -> Device:
    key = device.replace("sky130_fd_pr__", "") if isinstance(device, str) else device
    if key not in DEVICES:
        raise GmidError(f"unknown device {device!r}; known: {sorted(DEVICES)}")
    return DEVICES[key]


def load(device, corner: str = "tt", folder: Path | None = None) -> Table:
    """The table of a device at a corner (cached).  A Table passes through."""
    if isinstance(device, Table):
        return device
    if corner not in CORNERS:
        raise GmidError(f"unknown corner {corner!r}; known: {sorted(CORNERS)}")
    path = table_path(device, corner, Path(folder) if folder else BUILD)
    key = str(path)
    if key not in _CACHE:
        _CACHE[key] = read_table(path)
    return _CACHE[key]


def _gm_id(c: dict):
    return c["gm"] / np.maximum(c["id"], 1e-30)


def _peak_index(c: dict) -> int:
    """Index of the gm/ID peak (the weak-inversion plateau), ignoring femtoamps."""
    g = np.where(c["id"] > 1e-15, _gm_id(c), -np.inf)
    return int(np.argmax(g))


def _branch(c: dict, by: str) -> dict:
    """The part of a curve above the gm/ID peak, strictly monotone in ``by``.

    by "gm_id": gm/ID strictly falling with VGS (lookups at a gm/ID);
    by "id": ID strictly rising with VGS (lookups at a current density).
    """
    i0 = _peak_index(c)
    out = {k: v[i0:] for k, v in c.items()}
    out["gm_id"] = _gm_id(c)[i0:]
    x = out[by]
    keep = [0]
    for i in range(1, len(x)):
        if (x[i] < x[keep[-1]]) if by == "gm_id" else (x[i] > x[keep[-1]]):
            keep.append(i)
    return {k: v[keep] for k, v in out.items()}


def _quantity(c: dict, name: str, w: float):
    if name == "id_w":
        return c["id"] / w
    if name == "gds_id":
        return c["gds"] / c["id"]
    if name == "gm_id":
        return c["gm"] / c["id"]
    if name == "cgg_w":  # the model's cgg leaves out the overlaps: add them
        return (c["cgg"] + c["cgso"] + c["cgdo"] + c["cgbo"]) / w
    if name == "cdd_w":  # intrinsic drain capacitance plus the gate-drain overlap
        return (c["cdd"] + c["cgdo"]) / w
    if name.endswith("_w"):  # capbd_w: per um of width
        return c[name[:-2]] / w
    return c[name]


def _interp(values: list, x: float, fn, what: str, log_value: bool = False,
            log_axis: bool = False) -> float:
    """fn at a tabulated x, or interpolated between the two neighbours of x."""
    for v in values:
        if math.isclose(v, x, rel_tol=1e-9, abs_tol=1e-12):
            return float(fn(v))
    lo = [v for v in values if v < x]
    hi = [v for v in values if v > x]
    if not lo or not hi:
        raise GmidError(f"{what}={x:g} outside the table ({values[0]:g} to {values[-1]:g})"
                        if values else f"no {what} in the table")
    x0, x1 = lo[-1], hi[0]
    t = (math.log(x / x0) / math.log(x1 / x0)) if log_axis else (x - x0) / (x1 - x0)
    a, b = fn(x0), fn(x1)
    if log_value:
        return float(math.exp((1 - t) * math.log(a) + t * math.log(b)))
    return float((1 - t) * a + t * b)


def lookup(device, quantity: str, length: float, gm_id: float | None = None,
           id_w: float | None = None, corner: str = "tt", vds: float = VDS_MAIN,
           vsb: float = 0.0) -> float:
    """A quantity at gm/ID (or at current density ID/W, A/um), L, VDS and VSB.

    quantity: id_w (A/um), vgs, vth, vdsat, gm_id, gds_id (1/V), cgg_w,
    cdd_w, capbd_w (F/um), or any table column.  L is interpolated in log L
    (and the current density in log), VDS and VSB linearly.
    """
    if (gm_id is None) == (id_w is None):
        raise GmidError("give exactly one of gm_id and id_w")
    tab = load(device, corner)
    log_value = quantity == "id_w"
    where = f"{tab.device} {tab.corner}"

    def at_curve(l, b, v):
        if gm_id is not None:
            c = _branch(tab.curve(l, v, b), "gm_id")
            x = c["gm_id"]
            if not (x[-1] <= gm_id <= x[0]):
                raise GmidError(f"{where} L={l:g}: gm/ID {gm_id:g} outside "
                                f"{x[-1]:.3g} to {x[0]:.3g}")
            y = _quantity(c, quantity, tab.w)
            if log_value:  # gm/ID falls with VGS: reverse for np.interp
                return math.exp(np.interp(gm_id, x[::-1], np.log(y[::-1])))
            return float(np.interp(gm_id, x[::-1], y[::-1]))
        c = _branch(tab.curve(l, v, b), "id")
        x = np.log(c["id"] / tab.w)
        if not (x[0] <= math.log(id_w) <= x[-1]):
            raise GmidError(f"{where} L={l:g}: ID/W {id_w:.3g} A/um outside "
                            f"{math.exp(x[0]):.3g} to {math.exp(x[-1]):.3g}")
        return float(np.interp(math.log(id_w), x, _quantity(c, quantity, tab.w)))

    def at_vsb(l, b):
        return _interp(tab.values("vds", l=l, vsb=b), vds, lambda v: at_curve(l, b, v),
                       f"{where} VDS", log_value)

    def at_l(l):
        return _interp(tab.values("vsb", l=l), vsb, lambda b: at_vsb(l, b),
                       f"{where} VSB", log_value)

    return _interp(tab.lengths, length, at_l, f"{where} L", log_value, log_axis=True)


def current_density(device, length, gm_id, **kw) -> float:
    """ID/W (A/um) at gm/ID (1/V) and L (um)."""
    return lookup(device, "id_w", length, gm_id=gm_id, **kw)


def vgs_at(device, length, gm_id=None, id_w=None, **kw) -> float:
    """|VGS| (V) at gm/ID, or at ID/W (A/um)."""
    return lookup(device, "vgs", length, gm_id=gm_id, id_w=id_w, **kw)


def gm_id_at(device, length, id_w, **kw) -> float:
    """gm/ID (1/V) at a current density ID/W (A/um)."""
    return lookup(device, "gm_id", length, id_w=id_w, **kw)


def gds_per_id(device, length, gm_id=None, id_w=None, **kw) -> float:
    """gds/ID (1/V), so gm/gds = (gm/ID) / (gds/ID)."""
    return lookup(device, "gds_id", length, gm_id=gm_id, id_w=id_w, **kw)


def cgg_per_w(device, length, gm_id=None, id_w=None, **kw) -> float:
    """Cgg/W (F/um): the model's intrinsic cgg plus cgso, cgdo and cgbo."""
    return lookup(device, "cgg_w", length, gm_id=gm_id, id_w=id_w, **kw)


def cdd_per_w(device, length, gm_id=None, id_w=None, **kw) -> float:
    """Cdd/W (F/um): intrinsic cdd plus the gate-drain overlap, junction excluded."""
    return lookup(device, "cdd_w", length, gm_id=gm_id, id_w=id_w, **kw)


def cjd_per_w(device, length, gm_id=None, id_w=None, **kw) -> float:
    """Drain junction capacitance per um of width (F/um), single-finger geometry."""
    return lookup(device, "capbd_w", length, gm_id=gm_id, id_w=id_w, **kw)


def vdsat_at(device, length, gm_id=None, id_w=None, **kw) -> float:
    """The model's |VDsat| (V)."""
    return lookup(device, "vdsat", length, gm_id=gm_id, id_w=id_w, **kw)


def vth_at(device, length, gm_id=None, id_w=None, **kw) -> float:
    """The model's |VT| (V)."""
    return lookup(device, "vth", length, gm_id=gm_id, id_w=id_w, **kw)


def gm_id_max(device, length, corner: str = "tt", vds: float = VDS_MAIN) -> float:
    """Peak (weak-inversion) gm/ID of a length, 1/(n UT) in EKV terms."""
    tab = load(device, corner)

    def at(l):
        c = tab.curve(l, vds)
        return _gm_id(c)[_peak_index(c)]

    return _interp(tab.lengths, length, at, f"{tab.device} L", log_axis=True)


def specific_current(device, length, corner: str = "tt", vds: float = VDS_MAIN) -> float:
    """Specific current per square, Ispec = ID / (IC W/L) (A).

    A one-point EKV fit: where gm/ID has fallen to half its weak-inversion
    peak, EKV's gm/ID = (gm/ID)max * 2 / (1 + sqrt(1 + 4 IC)) gives IC = 2.
    The inversion coefficient of a device is then IC = ID / (Ispec W/L).
    """
    half = gm_id_max(device, length, corner, vds) / 2
    return current_density(device, length, half, corner=corner, vds=vds) * length / 2.0


def inversion_coefficient(device, length, id_w, corner: str = "tt") -> float:
    """IC = (ID/W) L / Ispec."""
    return id_w * length / specific_current(device, length, corner)


if __name__ == "__main__":
    sys.exit(main())
