"""Flattens a deck's subcircuit hierarchy, so that each transistor gets its own threshold offset and each net its wire load.

The offset of a device is drawn from the mismatch seed and the device's path below the product's top level, so
a device has the same offset in every bench that instantiates its block under the instance name that the top uses.
A sensitivity run gives its offsets instead, as a mapping from that path to volts; every other device gets none.
"""

import random
import re
from pathlib import Path

SUPPLIES = {"0", "gnd", "vdd", "vss"}
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "n": 4, "m": 4}
MAX_FINS = 4
ROOT_CELLS = {"rutil", "rutil_analog"}


class NetlistError(ValueError):
    pass


class Subcircuit:
    def __init__(self, name, ports, body, origin, kit):
        self.name, self.ports, self.body, self.origin, self.kit = name, ports, body, origin, kit


def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.split("\n"):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        line = re.split(r"\s[$;]|^\$|//", line)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(path, kit=False, wanted=None):
    """{name: Subcircuit} of a file. For a large kit file, wanted limits the parse to those names and what they use."""
    text = Path(path).read_text()
    if wanted is not None:
        return _kit_subcircuits(path, text, wanted)
    found, current, body = {}, None, []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {current[0]}")
            if any("=" in word or word == "params:" for word in words[2:]):
                raise NetlistError(f"{path}: subcircuit {words[1]} has parameters, which this flow does not pass")
            current, body = (words[1], words[2:]), []
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(f"{path}: .ends without .subckt")
            found[current[0]] = Subcircuit(current[0], current[1], body, str(path), kit)
            current = None
        elif current:
            body.append(line)
        elif words[0] not in (".include", ".end", ".param", ".global", ".title"):
            raise NetlistError(f"{path}: a line outside any subcircuit: {line!r}")
    if current:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def _kit_subcircuits(path, text, wanted):
    starts = {match[1].lower(): match.start() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)", text)}
    found, queue = {}, list(wanted)
    while queue:
        name = queue.pop()
        if name in found:
            continue
        if name not in starts:
            raise NetlistError(f"{path} has no subcircuit {name}")
        end = re.compile(r"(?im)^\.ends\b").search(text, starts[name])
        found.update(read_subcircuits_text(text[starts[name]:end.end()], path, kit=True))
        for line in found[name].body:
            if line.startswith("x"):
                queue.append(line.split()[-1])
    return found


def read_subcircuits_text(text, origin, kit=False):
    temporary = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = Subcircuit(words[1], words[2:], [], str(origin), kit)
        elif words[0] == ".ends":
            temporary[current.name] = current
        else:
            current.body.append(line)
    return temporary


def offset(seed, key, sigma):
    """Threshold offset of one device, the same for the same seed and path in every bench."""
    return sigma * random.Random(f"rutil:{seed}:{key}").gauss(0.0, 1.0)


def model_name(prefix, name):
    """A subcircuit's own .model, named after the instance path, so that each instance has its own."""
    return (prefix + name).replace(".", "_")


class Flattener:
    def __init__(self, subcircuits, seed=None, sigma=0.0, wire="0.15f*kwire"):
        self.subcircuits, self.seed, self.sigma, self.wire = subcircuits, seed, sigma, wire
        if isinstance(seed, dict):
            self.seed = {key.lower(): value for key, value in seed.items()}
        self.loaded, self.devices, self.lines = set(), 0, []

    def instance(self, line, prefix, nodes_of, key):
        words = line.split()
        name, rest = words[0], words[1:]
        if any(word.startswith("m=") for word in rest):
            raise NetlistError(f"{prefix}{name}: m= is not used on a subcircuit here; repeat the instance")
        if any("=" in word for word in rest):
            raise NetlistError(f"{prefix}{name}: instance parameters are not passed: {line!r}")
        cell = rest[-1]
        if cell not in self.subcircuits:
            raise NetlistError(f"{prefix}{name}: no subcircuit {cell}")
        sub = self.subcircuits[cell]
        actual = [nodes_of(node) for node in rest[:-1]]
        if len(actual) != len(sub.ports):
            raise NetlistError(f"{prefix}{name}: {len(actual)} nodes for the {len(sub.ports)} ports of {cell}")
        key = "" if cell in ROOT_CELLS else f"{key}{name}."
        self.expand(sub, f"{prefix}{name}.", dict(zip(sub.ports, actual)), key)

    def expand(self, sub, prefix, mapping, key):
        def node(local):
            if local in mapping:
                return mapping[local]
            if local in SUPPLIES:
                return local
            return prefix + local

        for line in sub.body:
            kind = line[0]
            if kind == "x":
                self.instance(line, prefix, node, key)
            elif kind in TERMINALS:
                self.element(line, prefix, node, key, own=not sub.kit)
            elif kind == "a" and not sub.kit:
                self.xspice(line, prefix, node)
            elif line.startswith(".model ") and not sub.kit:
                words = line.split()
                self.lines.append(" ".join([".model", model_name(prefix, words[1]), *words[2:]]))
            else:
                raise NetlistError(f"{sub.origin}: subcircuit {sub.name} holds a line this flow does not take: {line!r}")

    def xspice(self, line, prefix, node):
        """An XSPICE instance: its nodes, bare or in [ ] vectors, mapped like any other, null kept, and its model
        renamed with the instance's path, as the subcircuit's own .model lines are."""
        words = line.replace("[", " [ ").replace("]", " ] ").split()
        if len(words) < 3:
            raise NetlistError(f"{prefix}{words[0]}: an XSPICE instance needs connections and a model")
        mapped = [word if word in ("[", "]", "null") else node(word) for word in words[1:-1]]
        text = " ".join(mapped).replace("[ ", "[").replace(" ]", "]")
        self.lines.append(f"a.{prefix}{words[0]} {text} {model_name(prefix, words[-1])}")

    def element(self, line, prefix, node, key, own):
        words = line.split()
        kind, count = words[0][0], TERMINALS[words[0][0]]
        if len(words) < count + 2:
            raise NetlistError(f"too few fields: {line!r}")
        nets = [node(word) for word in words[1:count + 1]]
        rest = words[count + 1:]
        path = prefix + words[0]
        if kind in "mn":
            params = [word for word in rest[1:] if not word.startswith("w=")]
            if any(word.startswith("m=") for word in params):
                raise NetlistError(f"{path}: m= on a transistor")
            fins = [word[5:] for word in params if word.startswith("nfin=")]
            if not fins or not fins[0].isdigit() or not 1 <= int(fins[0]) <= (MAX_FINS if own else 4 * MAX_FINS):
                raise NetlistError(f"{path}: each transistor has nfin between 1 and {MAX_FINS}")
            if any(word.startswith("delvtrand=") for word in params):
                raise NetlistError(f"{path}: delvtrand is drawn here, not written in the netlist")
            # A kit schematic lumps its fingers; they are split again as drawn, at most four fins each.
            parts = -(-int(fins[0]) // MAX_FINS)
            params = [word for word in params if not word.startswith("nfin=")]
            for part in range(parts):
                share = int(fins[0]) // parts + (part < int(fins[0]) % parts)
                name = words[0] if parts == 1 else f"{words[0]}_{part}"
                drawn = params + [f"nfin={share}"]
                if isinstance(self.seed, dict):
                    # offsets given by path, for a sensitivity run: every other device at zero
                    drawn.append(f"delvtrand={self.seed.get((key + name).lower(), 0.0):.6g}")
                elif self.seed is not None:
                    drawn.append(f"delvtrand={offset(self.seed, key + name, self.sigma):.6g}")
                self.devices += 1
                self.lines.append(" ".join(["n." + prefix + name, *nets, rest[0], *drawn]))
            if own:
                self.loaded.update(net for net in nets[:3] if net not in SUPPLIES)
        else:
            self.lines.append(" ".join([f"{kind}.{path}", *nets, *rest]))

    def wire_loads(self):
        return [f"c.wire{index} {net} 0 {{{self.wire}}}" for index, net in enumerate(sorted(self.loaded))]


def flatten(top_text, libraries, kit_library=None, seed=None, sigma=0.0, wire="0.15f*kwire"):
    """Flat deck text: the top's own lines, each instance written out, and a wire load on every net that a transistor
    of our own blocks touches. libraries are files of subcircuits; kit cells are taken from kit_library by name."""
    subcircuits = {}
    for path in libraries:
        for name, sub in read_subcircuits(path).items():
            if name in subcircuits:
                raise NetlistError(f"subcircuit {name} is defined in {subcircuits[name].origin} and {path}")
            subcircuits[name] = sub
    if kit_library:
        used = {line.split()[-1] for sub in subcircuits.values() for line in sub.body if line.startswith("x")}
        used |= {line.split()[-1] for line in logical_lines(top_text) if line.startswith("x")}
        kit = sorted(name for name in used - set(subcircuits) if name.endswith("_asap7_75t_l"))
        subcircuits.update(read_subcircuits(kit_library, kit=True, wanted=kit) if kit else {})
    flat = Flattener(subcircuits, seed, sigma, wire)
    out = []
    for line in re.sub(r"\n\+", " ", top_text).split("\n"):
        logical = logical_lines(line)
        if logical and logical[0][0] in "mn":
            raise NetlistError(f"a transistor at the top of a bench, outside every block: {logical[0]!r}")
        if logical and logical[0].startswith("x"):
            before = len(flat.lines)
            flat.instance(logical[0], "", lambda net: net, "")
            out.extend(flat.lines[before:])
        else:
            out.append(line)
    return "\n".join(out + flat.wire_loads()) + "\n", flat.devices
