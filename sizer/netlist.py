"""The sizer's own copies of the cell netlists, the corner model files and the coil copy.

Cell netlists (xschem's subcircuits) are copied with the sized parameter of each named instance
(W, L or nf) replaced by a global parameter {sz_<cell>_<instance>_<param>}; the sizer sets those
by alterparam for each candidate. Nothing else in the cell changes.
"""
import fnmatch
import re

from . import SizerError


def logical_lines(text):
    """Join SPICE continuation lines ('+' at the start) onto the line before."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def param_name(cell, instance, param):
    return f"sz_{cell}_{instance}_{param}".lower()


def _replace_value(line, key, new):
    """Replace the value of instance parameter `key` (a whole key, after white space)."""
    pattern = re.compile(r"(\s)" + re.escape(key) + r"\s*=\s*('[^']*'|\{[^}]*\}|\S+)", re.I)
    line, n = pattern.subn(lambda m: f"{m.group(1)}{key}={new}", line)
    return line, n


def parametrize(text, cell, edits):
    """Copy of cell `cell` from netlist `text` with instance parameters made global parameters.

    edits: list of (instance pattern, param) with an fnmatch pattern (case-insensitive), param
    one of W, L, nf. Returns (text, {param name: (instance, param)}). Every pattern must match
    an instance of the cell and every matched instance must carry the parameter.
    """
    lines = logical_lines(text)
    start = next((i for i, l in enumerate(lines)
                  if re.match(r"\s*\.subckt\s+" + re.escape(cell) + r"(\s|$)", l, re.I)), None)
    if start is None:
        raise SizerError(f"no subcircuit {cell} in its netlist")
    end = next((i for i in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise SizerError(f"subcircuit {cell} has no .ends")
    made = {}
    for pattern, param in edits:
        hits = 0
        for i in range(start + 1, end):
            words = lines[i].split()
            if not words or words[0].startswith("*"):
                continue
            inst = words[0]
            if not fnmatch.fnmatch(inst.lower(), pattern.lower()):
                continue
            name = param_name(cell, inst, param)
            lines[i], n = _replace_value(lines[i], param, "{" + name + "}")
            if n != 1:
                raise SizerError(f"{cell}: instance {inst} has {n} '{param}=' values, not one")
            made[name] = (inst, param)
            hits += 1
        if hits == 0:
            raise SizerError(f"{cell}: no instance matches {pattern!r} (the variables' mapping "
                             f"in the spec names it)")
    return "\n".join(lines[start:end + 1]) + "\n", made


PASSIVES = {
    # the kit's passive corner files, selected inside a .lib section by name
    "nom": ("res_nom", "cap_nom", "res_typical__cap_typical"),
    "high": ("res_high", "cap_high", "res_high__cap_high"),
    "low": ("res_low", "cap_low", "res_low__cap_low"),
}


def corner_models(lib_path, section, passives):
    """The text of one .lib section of the kit's combined library, its includes made absolute
    and its passive corner replaced: nom, high or low (e.g. ss with res_high/cap_high)."""
    import os
    if passives not in PASSIVES:
        raise SizerError(f"passives must be one of {sorted(PASSIVES)}, not {passives!r}")
    try:
        text = open(lib_path).read()
    except OSError as exc:
        raise SizerError(f"cannot read the model library {lib_path}: {exc}") from None
    m = re.search(r"^\.lib\s+" + re.escape(section) + r"\s*\n(.*?)^\.endl\s+" + re.escape(section),
                  text, re.M | re.S)
    if m is None:
        raise SizerError(f"no section {section} in {lib_path}")
    body = m.group(1)
    for old, new in zip(PASSIVES["nom"], PASSIVES[passives]):
        if old not in body:
            raise SizerError(f"section {section} of {lib_path} does not name {old}")
        body = body.replace(old, new)
    base = os.path.dirname(os.path.abspath(lib_path))
    out = []
    for line in body.splitlines():
        inc = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if inc:
            path = os.path.join(base, inc.group(1).strip("'\""))
            if not os.path.isfile(path):
                raise SizerError(f"model file {path} (section {section}, passives {passives}) "
                                 f"does not exist")
            line = f".include {path}"
        out.append(line)
    return f"* {section} from {lib_path}, passives {passives}\n" + "\n".join(out) + "\n"


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix (10p, 50.5u, 1meg)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if m is None:
        raise SizerError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)
