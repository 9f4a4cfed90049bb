"""Writes Magic's extracted netlist of a drawn block with its identical parallel devices as one
instance with m = N (the count), so that the whole-circuit benches simulate about 60 devices
instead of about 1,100 fingers. Used by `make extracted` on build/extracted/CELL.spice (written by
`signoff extract`); the result, build/merged/CELL.spice, is what signoff/pewlc.toml simulates.

Devices merge when they are the same model with the same w and l, on the same gate and bulk,
between the same two nets in either order; a capacitor (MIM unit, or the kit's varactor with its
gate, well and substrate) merges with another on exactly the same nets. A merged MOSFET
keeps the total junction area and perimeter on each net: ad, as, pd, ps become the group's sums
on its drain and source nets divided by N, since ngspice multiplies them by m. This is exact for
every run without mismatch: N equal devices with equal terminal voltages carry N times the
current and charge of one. Under mismatch the N fingers share one draw (ngspice's m), so mismatch
runs of a drawn block (signoff/pewlc_dac.toml's) use the per-finger netlist instead.
Every other line (capacitors of the wiring, resistors, subcircuit lines, comments) passes as it
is. A device line that cannot be read, or that carries a parameter the merge would drop (m, nf,
mult, ...), stops the script with an error.

usage: python3 spice/merge_parallel.py IN.spice OUT.spice
"""
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class MergeError(Exception):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix: '3.51496k' -> 3514.96."""
    m = NUMBER.match(text.strip())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def parse_device(line):
    """(name, nodes, model, params) of an X line whose model is a MOSFET, a MIM capacitor or a
    varactor, or None for any other line."""
    if not line[:1] in "Xx":
        return None
    words = line.split()
    params = {}
    plain = []
    for w in words[1:]:
        if "=" in w:
            k, v = w.split("=", 1)
            params[k.lower()] = v
        else:
            plain.append(w)
    if not plain:
        raise MergeError(f"a device line with no model: {line!r}")
    model = plain[-1]
    nodes = plain[:-1]
    known = {"w", "l", "ad", "as", "pd", "ps"} if "fet" in model else {"w", "l"}
    if ("fet" in model or "cap_mim" in model or "cap_var" in model) and set(params) - known:
        # a multiplier or finger count (m, mult, nf, ...) would be lost in the merge
        raise MergeError(f"a device with parameters the merge does not carry "
                         f"({', '.join(sorted(set(params) - known))}): {line!r}")
    if "fet" in model:
        if len(nodes) != 4 or "w" not in params or "l" not in params:
            raise MergeError(f"a MOSFET needs four nodes, w and l: {line!r}")
        return words[0], nodes, model, params
    if "cap_mim" in model:
        if len(nodes) != 2 or "w" not in params or "l" not in params:
            raise MergeError(f"a MIM capacitor needs two nodes, w and l: {line!r}")
        return words[0], nodes, model, params
    if "cap_var" in model:
        if len(nodes) != 3 or "w" not in params or "l" not in params:
            raise MergeError(f"a varactor needs three nodes, w and l: {line!r}")
        return words[0], nodes, model, params
    return None


def merge(lines):
    """The netlist's lines with parallel devices merged; returns (lines, devices in, devices out)."""
    groups = {}
    order = []
    out = []
    count_in = 0
    for line in lines:
        dev = parse_device(line)
        if dev is None:
            out.append(line)
            continue
        count_in += 1
        name, nodes, model, params = dev
        size = (spice_number(params["w"]), spice_number(params["l"]))
        if "fet" in model:
            d, g, s, b = nodes
            key = ("fet", model, tuple(sorted((d, s))), g, b, size)
        else:
            key = ("cap", model, tuple(nodes), size)
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)          # placeholder where the group's first member stood
        groups[key].append(dev)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        members = groups[item]
        name, nodes, model, params = members[0]
        n = len(members)
        if item[0] == "cap":
            merged.append(f"{name} {' '.join(nodes)} {model} w={params['w']} l={params['l']} m={n}")
            continue
        d_net, s_net = item[2]
        area = {d_net: 0.0, s_net: 0.0}
        perim = {d_net: 0.0, s_net: 0.0}
        for _, (d, g, s, b), _, p in members:
            for net, a, pp in ((d, "ad", "pd"), (s, "as", "ps")):
                area[net] += spice_number(p.get(a, "0"))
                perim[net] += spice_number(p.get(pp, "0"))
        if d_net == s_net:       # a device shorted on itself (a capacitor of the tank, a dummy)
            ad = as_ = area[d_net] / (2 * n)
            pd = ps = perim[d_net] / (2 * n)
        else:
            ad, as_ = area[d_net] / n, area[s_net] / n
            pd, ps = perim[d_net] / n, perim[s_net] / n
        merged.append(f"{name} {d_net} {item[3]} {s_net} {item[4]} {model} ad={ad:.6g} pd={pd:.6g} "
                      f"as={as_:.6g} ps={ps:.6g} w={params['w']} l={params['l']} m={n}")
    return merged, count_in, len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 spice/merge_parallel.py IN.spice OUT.spice")
    try:
        with open(argv[1]) as fh:
            text = fh.read()
    except OSError as exc:
        sys.exit(f"error: cannot read {argv[1]}: {exc}")
    # SPICE continuation lines ('+') join the line before them
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    if not any(l.lower().startswith(".subckt") for l in lines):
        sys.exit(f"error: {argv[1]} holds no subcircuit")
    try:
        merged, n_in, n_out = merge(lines)
    except MergeError as exc:
        sys.exit(f"error: {argv[1]}: {exc}")
    with open(argv[2], "w") as fh:
        fh.write(f"* written by spice/merge_parallel.py from {argv[1]}: {n_in} devices as {n_out}\n")
        fh.write("\n".join(merged) + "\n")
    print(f"{argv[2]}: {n_in} devices as {n_out}")


if __name__ == "__main__":
    main(sys.argv)
