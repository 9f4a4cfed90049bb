"""The sizer's setup: search settings, corners, targets and variables, from a TOML file.

Paths in the file are relative to the file's own folder; ${PDK_ROOT} is replaced by the
environment's PDK_ROOT (default /opt/pdk). Everything is checked here, before any run.
"""
import os
import tomllib
from dataclasses import dataclass, field
from math import isfinite

from . import SizerError
from .fitness import Target

FIGURES = ("itail_t15", "vtail_t15", "idd_t15", "vcm_t15",
           "f_b0_t8", "f_b15_t8", "gm_ratio_b15_t8", "gm_ratio_b15_t15",
           "gneg_b15_t15", "gloss_b15_t15", "settle_b15_t15", "swing_b15_t15")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str    # section of the kit's combined model library
    vdd: float
    temp: float
    passives: str   # nom, high or low


@dataclass(frozen=True)
class Use:
    """One place a variable sets: the instances of a cell matched by a pattern."""
    cell: str
    instances: tuple
    param: str          # W or L
    scale: float = 1.0  # the instance gets value * scale
    finger: float = 0.0 # when > 0: nf = max(1, round(value * scale / finger))


@dataclass(frozen=True)
class Variable:
    name: str
    lower: float
    upper: float
    start: float
    unit: str
    uses: tuple
    note: str = ""


@dataclass
class Spec:
    path: str
    cells: dict            # cell name -> netlist path
    coil: str
    models: str
    corners: list
    targets: list
    variables: list
    search: dict
    run: dict
    extra: dict = field(default_factory=dict)


def _path(base, p):
    p = p.replace("${PDK_ROOT}", os.environ.get("PDK_ROOT", "/opt/pdk"))
    return p if os.path.isabs(p) else os.path.normpath(os.path.join(base, p))


def _num(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not isfinite(value):
        raise SizerError(f"{where}: {value!r} is not a finite number")
    return float(value)


def load(path):
    try:
        with open(path, "rb") as fh:
            raw = tomllib.load(fh)
    except OSError as exc:
        raise SizerError(f"cannot read the sizer spec {path}: {exc}") from None
    except tomllib.TOMLDecodeError as exc:
        raise SizerError(f"the sizer spec {path} is not valid TOML: {exc}") from None
    base = os.path.dirname(os.path.abspath(path))
    try:
        paths = raw["paths"]
        cells = {c: _path(base, p) for c, p in paths["cells"].items()}
        coil = _path(base, paths["coil"])
        models = _path(base, paths["models"])
        search = dict(raw["search"])
        run = dict(raw["run"])
        corners = [Corner(c["name"], c["section"], _num(c["name"], c["vdd"]),
                          _num(c["name"], c["temp"]), c["passives"]) for c in raw["corner"]]
        targets = [Target(t["name"], t["figure"], t["kind"], _num(t["name"], t["limit"]),
                          t.get("source", "")) for t in raw["target"]]
        variables = []
        for v in raw["variable"]:
            uses = tuple(Use(u["cell"], tuple(u["instances"]), u["param"],
                             _num(v["name"], u.get("scale", 1.0)),
                             _num(v["name"], u.get("finger", 0.0))) for u in v["sets"])
            variables.append(Variable(v["name"], _num(v["name"], v["lower"]),
                                      _num(v["name"], v["upper"]), _num(v["name"], v["start"]),
                                      v.get("unit", ""), uses, v.get("note", "")))
    except KeyError as exc:
        raise SizerError(f"the sizer spec {path} lacks {exc}") from None
    except (TypeError, ValueError) as exc:
        raise SizerError(f"the sizer spec {path}: {exc}") from None
    spec = Spec(path, cells, coil, models, corners, targets, variables, search, run)
    check(spec)
    return spec


def check(spec):
    """Bounds, names and files, all before any run."""
    if not spec.variables:
        raise SizerError("the spec lists no variables")
    names = [v.name for v in spec.variables]
    if len(set(names)) != len(names):
        raise SizerError("variable names must be unique")
    for v in spec.variables:
        if not v.lower < v.upper:
            raise SizerError(f"variable {v.name}: lower bound {v.lower} is not below the upper "
                             f"bound {v.upper}")
        if not v.lower <= v.start <= v.upper:
            raise SizerError(f"variable {v.name}: start {v.start} lies outside "
                             f"[{v.lower}, {v.upper}]")
        if v.lower <= 0:
            raise SizerError(f"variable {v.name}: sizes must stay positive (lower {v.lower})")
        for u in v.uses:
            if u.cell not in spec.cells:
                raise SizerError(f"variable {v.name} sets cell {u.cell}, which the spec's "
                                 f"[paths] cells does not list")
            if u.param not in ("W", "L"):
                raise SizerError(f"variable {v.name}: param must be W or L, not {u.param}")
            if u.scale <= 0 or u.finger < 0:
                raise SizerError(f"variable {v.name}: scale must be > 0 and finger >= 0")
    tnames = [t.name for t in spec.targets]
    if len(set(tnames)) != len(tnames) or not tnames:
        raise SizerError("targets must be listed and their names unique")
    for t in spec.targets:
        if t.figure not in FIGURES:
            raise SizerError(f"target {t.name} reads {t.figure}, which the deck does not make "
                             f"(figures: {', '.join(FIGURES)})")
    cnames = [c.name for c in spec.corners]
    if not cnames or len(set(cnames)) != len(cnames):
        raise SizerError("corners must be listed and their names unique")
    s = spec.search
    for key in ("nests", "pa", "beta", "step_scale", "generations", "seed"):
        if key not in s:
            raise SizerError(f"[search] lacks {key}")
    if not (0 < s["pa"] < 1 and 0 < s["beta"] <= 2 and s["nests"] >= 4 and s["generations"] >= 0):
        raise SizerError("[search]: need 0 < pa < 1, 0 < beta <= 2, nests >= 4, generations >= 0")
    for key in ("window", "edge", "tran_step", "ac_points", "ac_start", "ac_stop", "settle_tol",
                "swing_floor", "timeout"):
        if key not in spec.run:
            raise SizerError(f"[run] lacks {key}")
    for p in list(spec.cells.values()) + [spec.coil, spec.models]:
        if not os.path.isfile(p):
            raise SizerError(f"missing input {p} (for cells, run `make netlists` first)")
