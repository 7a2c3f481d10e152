"""The noise bench's shares: each device's noise at sp - sn, grouped by the nets it touches.

Usage: noise_shares.py [DIR]   (DIR: the run folder, default $SIGNOFF_DIR)

Run by signoff after each run of benches/noise.sp (the bench's post), in the project's root. It
reads from the run folder:
  run.sp             the deck as run, and the netlists it includes (cells.spice: the blocks,
                     extracted or from their schematics)
  noise_spectra.raw  the deck's .noise spectra at sp - sn (ngspice's plot noise1, written by
                     `write`, binary or ASCII): onoise_spectrum, and each device's density
                     onoise_<device> (V/rtHz) with its sources onoise_<device>_<source>
  noise_figures.txt  the deck's own figures, "name = number": v_per_e (V at sp - sn per electron,
                     from the 2 fC transient), e_leak (the detector leakage's shot noise, e rms)
                     and enc_rf_e (Rf's share from 4kT/R and its transfer, e rms)
A device's share is the trapezoid integral of its density squared over frequency (as
benches/meas/specint.ctl), a group's share the root of its devices' sum over v_per_e. It prints
share_<group>_e for each group that holds a device and has a positive share, share_total_e (the
spectrum's integral with the leakage: the squares of all shares add up to its square),
rf_share_vs_4kt, and as text the largest device of the rest, the root of the sum of the shares'
squares, and the number of devices in each group.

Devices are grouped by the nets of their block (the subcircuit csa, shaper, comparator or bias
that holds them, its ports and inner nets by their own names) and their kind, never by their
names: Magic renumbers an extracted block's devices, and keeps its port and named inner nets. A
device's ends are the nets its current flows between (MOS drain and source, npn collector and
emitter, a capacitor's two plates); a resistor's are those of its chain: resistors in series
through inner nets that nothing else touches (capacitors aside) form one chain, however many
units or segments it has. A device that no rule places is in the rest, as is everything outside
the four blocks (the bench's sources, resistors and kit buffers).

Any input that cannot be read completely (a missing file, a line that does not parse, a device of
the spectra that the netlist does not hold, spectra that do not add up to the total) prints one
line "Error: noise_shares: ..." and no share, and exits with status 1.
"""
import math
import os
import re
import struct
import sys


# ---- the groups ----------------------------------------------------------------------------------
# Each block's rules, in order: the first that holds places the device. d.kind is npn, nmos, pmos,
# res, cap or other; d.ends the nets its current flows between (a resistor's: its chain's ends);
# d.ctrl its gate or base; b.channels(kind, gate) the drain and source nets of the block's devices of
# that kind with that gate.

def csa(d, b):
    # Q1: the input npn's units, base on the input (split into q1_series and q1_base below)
    if d.kind == "npn" and d.ctrl == "in":
        return "q1"
    # Rf: the chain between x and in
    if d.kind == "res" and d.ends == {"x", "in"}:
        return "rf"
    # the pole-zero network: the chain and the MIM between x and si
    if d.kind in ("res", "cap") and d.ends == {"x", "si"}:
        return "rpz"
    # the load bias's filter: the chain between vbp and vbpf
    if d.kind == "res" and d.ends == {"vbp", "vbpf"}:
        return "bias"
    # bleed and load: the PMOS with gate on vbpf (drains on n1 and x), and a resistor from vdda to
    # one of their sources (a source degeneration), as a chain
    if d.kind == "pmos" and d.ctrl == "vbpf":
        return "bleed_load"
    degenerated = b.channels("pmos", "vbpf") - {"vdda", "n1", "x"}
    if d.kind == "res" and "vdda" in d.ends and d.ends - {"vdda"} <= degenerated and len(d.ends) == 2:
        return "bleed_load"
    return "rest"


SHAPER_REF = {"pb", "vb1", "qb", "c1ref"}            # the CB base's reference vb1, stage 2's c1ref
SHAPER_SERVO = {"vint", "ds1", "ts", "pbs", "df1", "vf", "tf", "tfs", "bfg", "sa"}
SHAPER_STAGES = {"c1", "e2a", "e2b", "d2a", "d2b", "e3a", "e3b", "t3", "sp", "sn"}


def shaper(d, b):
    # the input resistors: Re at si, Rd at c1, the servo sink's Ra at sa
    if d.kind == "res" and d.ends & {"si", "c1", "sa"}:
        return "shaper_in"
    # and what else is on Rd's top, rdt: its supply switch
    if "rdt" in d.ends:
        return "shaper_in"
    # the local references: vb1's mirror, resistor, diodes and filter; c1ref's
    if d.ends & SHAPER_REF:
        return "shaper_ref"
    # the baseline holder: both OTAs, the integrator vint, the fast tail's delay, the sink at sa
    if d.ends & SHAPER_SERVO:
        return "servo"
    # the signal path after si: the CB npn (c1), stage 2, stage 3 and their loads and tails
    if d.ends & SHAPER_STAGES:
        return "shaper_stages"
    return "rest"


RULES = {
    "csa": csa,
    "shaper": shaper,
    "comparator": lambda d, b: "comparator",
    "bias": lambda d, b: "bias",
}
# the order in which the shares are printed; q1 is printed as q1_series and q1_base
GROUPS = ["q1_series", "q1_base", "rf", "rpz", "shaper_in", "bleed_load", "bias", "servo",
          "shaper_ref", "shaper_stages", "comparator", "leak", "rest"]
# Q1's base current noise: the model's base shot (ib, ibep) and flicker (1overfbe, 1overfbep) sources
BASE_SOURCES = ("ib", "1overf")


class Refused(Exception):
    pass


# ---- netlists ------------------------------------------------------------------------------------
KINDS = [(re.compile(r"npn|pnp"), "npn"), (re.compile(r".*pmos"), "pmos"), (re.compile(r".*nmos"), "nmos"),
         (re.compile(r"r(high|ppd|sil)$"), "res"), (re.compile(r"cap_"), "cap")]
# each kind's terminals: the ends (its current's path), the control, and its fewest and most nodes
TERMINALS = {"npn": ((0, 2), 1, 3, 5), "nmos": ((0, 2), 1, 4, 4), "pmos": ((0, 2), 1, 4, 4),
             "res": ((0, 1), None, 2, 3), "cap": ((0, 1), None, 2, 3), "other": ((), None, 0, 99)}
PRIMITIVE = {"r": "res", "c": "cap"}


class Element:
    def __init__(self, name, nodes, model, where):
        self.name, self.nodes, self.model, self.where = name, nodes, model, where


def logical_lines(path, seen=()):
    """The netlist's lines, continuations joined, comments and .control dropped, relative
    .include files read in their place."""
    if not os.path.isfile(path):
        raise Refused(f"no netlist at {path}")
    if path in seen:
        raise Refused(f"{path} includes itself")
    lines = []
    with open(path, errors="replace") as handle:
        for number, raw in enumerate(handle, 1):
            text = re.sub(r"(\s;|\s\$\s).*", "", raw.rstrip("\n"))
            if text.startswith("+"):
                if not lines:
                    raise Refused(f"{path}:{number}: a continuation with nothing before it")
                lines[-1] = (lines[-1][0] + " " + text[1:], lines[-1][1])
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append((text.strip(), f"{path}:{number}"))
    out, control = [], False
    for text, where in lines:
        words = text.split()
        first = words[0].lower()
        if first in (".control", ".endc"):
            control = first == ".control"
        elif control:
            continue
        elif first in (".include", ".inc"):
            if len(words) < 2:
                raise Refused(f"{where}: an .include without a file")
            name = words[1].strip("'\"")
            # absolute paths are the kit's models and cells, which hold no device of the channel
            if not os.path.isabs(name):
                out += logical_lines(os.path.join(os.path.dirname(path), name), (*seen, path))
        else:
            out.append((text, where))
    return out


def read_netlist(path):
    """{subcircuit: (ports, [Element])}, the top level under ''."""
    cells, current = {"": ([], [])}, [""]
    for text, where in logical_lines(path):
        words = [w for w in re.sub(r"\s*=\s*", "=", text.lower()).split() if w != "params:"]
        if words[0] == ".subckt":
            if len(words) < 2 or len(current) > 1:
                raise Refused(f"{where}: '{text[:60]}' does not parse (no name, or inside another .subckt)")
            cells[words[1]] = ([w for w in words[2:] if "=" not in w], [])
            current.append(words[1])
        elif words[0] == ".ends":
            if len(current) == 1:
                raise Refused(f"{where}: .ends outside a subcircuit")
            current.pop()
        elif not words[0].startswith("."):
            cells[current[-1]][1].append(element(words, text, where))
    if len(current) > 1:
        raise Refused(f"{path}: the subcircuit {current[-1]} has no .ends")
    return cells


def element(words, text, where):
    """An element line: its name, nodes and model (an instance's: its subcircuit)."""
    name = words[0]
    head = []
    for w in words[1:]:
        if "=" in w:
            break
        head.append(w)
    if name[0] == "x":
        if len(head) < 2:
            raise Refused(f"{where}: '{text[:60]}' does not parse (an instance needs nodes and a subcircuit)")
        return Element(name, head[:-1], head[-1], where)
    if name[0] in PRIMITIVE:
        if len(head) < 2:
            raise Refused(f"{where}: '{text[:60]}' does not parse (two nodes needed)")
        return Element(name, head[:2], name[0], where)
    # the bench's sources and other elements: their name is all that is needed
    return Element(name, head, None, where)


class Device:
    def __init__(self, path, block, kind, model, nodes, where):
        ends, ctrl, fewest, most = TERMINALS[kind]
        if not fewest <= len(nodes) <= most:
            raise Refused(f"{where}: {len(nodes)} nodes for a {kind} ({model})")
        self.path, self.block, self.kind, self.model, self.nodes = path, block, kind, model, nodes
        self.ends = {nodes[i] for i in ends}
        self.ctrl = nodes[ctrl] if ctrl is not None else None
        self.group = "rest"


def flatten(cells):
    """{path: Device} of every leaf (a kit device or a primitive element), and the paths of the
    project's own subcircuit instances. Inside a block, nets have the block's own names (a
    subcircuit within it: its inner nets as INSTANCE.NET)."""
    leaves, instances = {}, set()

    def walk(cell, prefix, ports, scope, block):
        for e in cells[cell][1]:
            path = prefix + e.name
            nets = [ports.get(n, n if n == "0" else scope + n) for n in e.nodes]
            if e.name[0] == "x" and e.model in cells:
                names = cells[e.model][0]
                if len(names) != len(nets):
                    raise Refused(f"{e.where}: {len(nets)} nodes for {e.model}, which has {len(names)} ports")
                instances.add(path)
                if block is None and e.model in RULES:
                    walk(e.model, path + ".", {}, "", e.model)
                else:
                    walk(e.model, path + ".", dict(zip(names, nets)), scope + e.name + ".", block)
            elif e.name[0] == "x":
                kind = next((k for pattern, k in KINDS if pattern.match(e.model)), "other")
                leaves[path] = Device(path, block, kind, e.model, nets, e.where)
            else:
                leaves[path] = Device(path, block, PRIMITIVE.get(e.name[0], "other"), e.model or e.name[0], nets, e.where)

    walk("", "", {}, "", None)
    return leaves, instances


def chain_ends(devices, ports):
    """Each resistor's ends become its chain's: resistors joined by inner nets (not a port, and
    touched, capacitors aside, by two resistor ends and nothing else) are one chain."""
    touches = {}
    for d in devices:
        if d.kind != "cap":
            for i, net in enumerate(d.nodes):
                touches.setdefault(net, []).append((d, d.kind == "res" and i < 2))
    inner = {net for net, on in touches.items() if net not in ports and len(on) == 2
             and on[0][1] and on[1][1] and on[0][0] is not on[1][0]}
    parent = {id(d): d for d in devices if d.kind == "res"}

    def root(d):
        while parent[id(d)] is not d:
            d = parent[id(d)]
        return d

    for net in inner:
        a, b = (root(d) for d, _ in touches[net])
        parent[id(a)] = b
    ends = {}
    for d in devices:
        if d.kind == "res":
            ends.setdefault(id(root(d)), set()).update(n for n in d.nodes[:2] if n not in inner)
    for d in devices:
        if d.kind == "res":
            d.ends = ends[id(root(d))]


class Block:
    def __init__(self, devices):
        self.devices = devices

    def channels(self, kind, gate):
        """The ends of the block's devices of this kind whose control is on the net gate."""
        return {n for d in self.devices if d.kind == kind and d.ctrl == gate for n in d.ends}


def group_devices(cells):
    leaves, instances = flatten(cells)
    for name, rule in RULES.items():
        if name in cells:
            devices = [d for d in leaves.values() if d.block == name]
            chain_ends(devices, set(cells[name][0]) | {"0"})
            block = Block(devices)
            for d in devices:
                d.group = rule(d, block)
    return leaves, instances


# ---- spectra -------------------------------------------------------------------------------------
def read_raw(path):
    """ngspice's raw file of one real plot: (names, columns), the scale first."""
    if not os.path.isfile(path):
        raise Refused(f"no spectra at {path}")
    with open(path, "rb") as handle:
        data = handle.read()
    header, names, at = {}, [], 0
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise Refused(f"{path}: no Values: or Binary: section")
        line = data[at:end].decode(errors="replace")
        at = end + 1
        if line in ("Values:", "Binary:"):
            break
        if line == "Variables:":
            count = int(header.get("No. Variables", "0") or 0)
            for _ in range(count):
                end = data.find(b"\n", at)
                fields = data[at:end].decode(errors="replace").split("\t")
                at = end + 1
                if end < 0 or len(fields) < 4 or fields[1].strip() != str(len(names)):
                    raise Refused(f"{path}: variable {len(names)} does not parse")
                names.append(fields[2])
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        nvar, npoint = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise Refused(f"{path}: no variable or point count") from None
    if "complex" in header.get("Flags", "") or nvar != len(names) or nvar < 2 or npoint < 2:
        raise Refused(f"{path}: not one real plot of at least two points ({nvar} variables, {npoint} points)")
    if line == "Binary:":
        body = data[at:]
        if len(body) != 8 * nvar * npoint:
            raise Refused(f"{path}: {len(body)} bytes of values, not {8 * nvar * npoint}")
        flat = struct.unpack(f"<{nvar * npoint}d", body)
    else:
        words = data[at:].split()
        if len(words) != (nvar + 1) * npoint:
            raise Refused(f"{path}: {len(words)} values, not {(nvar + 1) * npoint}")
        flat = []
        for k in range(npoint):
            row = words[k * (nvar + 1):(k + 1) * (nvar + 1)]
            if row[0] != str(k).encode():
                raise Refused(f"{path}: point {k} is numbered {row[0].decode(errors='replace')}")
            try:
                flat += [float(w) for w in row[1:]]
            except ValueError:
                raise Refused(f"{path}: point {k} holds a value that is not a number") from None
    columns = [flat[i::nvar] for i in range(nvar)]
    if not all(math.isfinite(v) for column in columns for v in column):
        raise Refused(f"{path}: a value that is not a finite number")
    return names, columns


def integral(freq, power):
    """The trapezoid over frequency, as benches/meas/specint.ctl."""
    return sum((freq[k + 1] - freq[k]) * (power[k] + power[k + 1]) / 2 for k in range(len(freq) - 1))


def read_figures(path, wanted):
    if not os.path.isfile(path):
        raise Refused(f"no deck figures at {path}")
    found = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            try:
                found[match[1].lower()] = float(match[2])
            except (TypeError, ValueError):
                raise Refused(f"{path}:{number}: '{line.strip()[:60]}' does not parse") from None
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        raise Refused(f"{path}: no {', '.join(missing)}")
    return found


def resolve(name, leaves, instances):
    """The leaf that a noise device name (its path after ngspice's letter) lies in."""
    parts = name.split(".")[1:] if "." in name else [name]
    for k in range(len(parts), 0, -1):
        path = ".".join(parts[:k])
        if path in leaves:
            return leaves[path]
        if path in instances:
            break
    raise Refused(f"the device {name} of the spectra is not in the netlist")


def shares(folder):
    """The printed lines: the shares, the total, and the text beside them."""
    cells = read_netlist(os.path.join(folder, "run.sp"))
    leaves, instances = group_devices(cells)
    names, columns = read_raw(os.path.join(folder, "noise_spectra.raw"))
    figures = read_figures(os.path.join(folder, "noise_figures.txt"), ("v_per_e", "e_leak", "enc_rf_e"))
    vpe, leak = figures["v_per_e"], figures["e_leak"]
    if not (vpe > 0 and leak >= 0):
        raise Refused(f"v_per_e = {vpe:g}, e_leak = {leak:g}: a positive gain and a leakage share needed")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise Refused("the spectra have no frequency scale or no onoise_spectrum")
    freq = columns[0]
    if any(freq[k + 1] <= freq[k] for k in range(len(freq) - 1)):
        raise Refused("the spectra's frequencies do not ascend")

    def power(column):
        return integral(freq, [v * v for v in column])

    total = power(columns[names.index("onoise_spectrum")])
    # a device's total density is onoise_<device>; its sources are onoise_<device>_<source>
    densities = [(n[7:], c) for n, c in zip(names, columns) if n.startswith("onoise_") and n != "onoise_spectrum"]
    if len(densities) + names.count("inoise_spectrum") + names.count("onoise_spectrum") + 1 != len(names):
        raise Refused("the spectra hold a vector that is no density at sp - sn")
    known = {n for n, _ in densities}
    sources = {}
    for n, column in densities:
        device = next((n[:i] for i, c in enumerate(n) if c == "_" and n[:i] in known), None)
        if device is not None:
            sources.setdefault(device, []).append((n[len(device) + 1:], column))
    by_device, base = {}, 0.0
    for n, column in densities:
        if any(n[:i] in known for i, c in enumerate(n) if c == "_"):
            continue
        device = resolve(n, leaves, instances)
        by_device[device.path] = by_device.get(device.path, 0.0) + power(column)
        if device.group == "q1":
            base += sum(power(c) for source, c in sources.get(n, []) if source.startswith(BASE_SOURCES))
    named = sum(by_device.values())
    if abs(named - total) > 1e-6 * total:
        raise Refused(f"the devices' spectra add up to {named / total:.6f} of the total: a device is missing from the spectra")
    powers, members = {g: 0.0 for g in GROUPS}, {g: [] for g in GROUPS}
    for path, p in by_device.items():
        g = leaves[path].group
        for name in (("q1_series", "q1_base") if g == "q1" else (g,)):
            members[name].append(path)
        powers["q1_series" if g == "q1" else g] += p
    powers["q1_series"] -= base
    powers["q1_base"] = base
    powers["leak"], members["leak"] = (leak * vpe) ** 2, ["the detector"]
    e = {g: math.sqrt(max(p, 0.0)) / vpe for g, p in powers.items()}
    total_e = math.sqrt(total / vpe ** 2 + leak ** 2)
    out = []
    for g in GROUPS:
        if members[g] and e[g] > 0:
            out.append(f"share_{g}_e = {e[g]:.6g}")
        else:
            out.append(f"no share for group {g}: no device, or not a positive number")
    out.append(f"share_total_e = {total_e:.6g}")
    if members["rf"] and e["rf"] > 0 and figures["enc_rf_e"] > 0:
        out.append(f"rf_share_vs_4kt = {e['rf'] / figures['enc_rf_e']:.6g}")
    if members["rest"]:
        top = max(members["rest"], key=by_device.get)
        d = leaves[top]
        out.append(f"largest device of the rest: {top} ({d.model} on {' '.join(d.nodes)}: "
                   f"{math.sqrt(by_device[top]) / vpe:.4g} e)")
    check = math.sqrt(sum(e[g] ** 2 for g in GROUPS))
    out.append(f"the squares of the shares add up to {check:.6g} e (share_total_e {total_e:.6g} e)")
    out.append("devices by group: " + ", ".join(f"{g} {len(members[g])}" for g in GROUPS if g not in ("q1_base", "leak")))
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise Refused("no run folder (give one, or set SIGNOFF_DIR)")
        lines = shares(folder)
    except Refused as error:
        print(f"Error: noise_shares: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
