"""Device voltages of a run."""
import numpy as np

FAMILIES = {
    "lv": ("sg13_lv_nmos", "sg13_lv_pmos"),
    "hv": ("sg13_hv_nmos", "sg13_hv_pmos"),
}
GROUND = ("0", "gnd")


class NetlistError(Exception):
    """The netlist cannot be read into devices."""


def _lines(text):
    """Logical lines, lower case, with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        for mark in (" $ ", "\t$ ", " ;"):
            if mark in line:
                line = line[:line.index(mark)]
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing before it: %r" % raw)
            out[-1] += " " + line[1:].strip()
            continue
        out.append(line.lower())
    return out


def parse(text):
    """Subcircuits {name: (ports, instance lines)} and the top-level instance lines."""
    subckts, top, current = {}, [], None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError("nested .subckt %s inside %s" % (words[1], current))
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            subckts[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            (subckts[current][1] if current else top).append(words)
    if current is not None:
        raise NetlistError(".subckt %s has no .ends" % current)
    return subckts, top


def _split(words):
    """Instance name, its nodes and its cell."""
    plain = []
    for w in words[1:]:
        if "=" in w:
            break
        plain.append(w)
    if len(plain) < 2:
        raise NetlistError("instance %s has no cell" % words[0])
    return words[0], plain[:-1], plain[-1]


def devices(subckts, top):
    """Every MOS under the top-level instances: [(family, path, [d, g, s, b] nets)]."""
    kind = {model: family for family, models in FAMILIES.items() for model in models}
    found = []

    def expand(words, prefix, netmap, depth):
        if depth > 20:
            raise NetlistError("subcircuits nested more than 20 deep at %s" % prefix)
        name, nodes, cell = _split(words)
        nets = [netmap(n) for n in nodes]
        if cell in kind:
            if len(nets) != 4:
                raise NetlistError("%s%s: %s with %d nodes" % (prefix, name, cell, len(nets)))
            found.append((kind[cell], prefix + name, nets))
            return
        if cell not in subckts:
            return
        ports, body = subckts[cell]
        if len(ports) != len(nets):
            raise NetlistError("%s%s: %d nodes for %s's %d ports"
                               % (prefix, name, len(nets), cell, len(ports)))
        inner = prefix + name + "."
        binding = dict(zip(ports, nets))

        def child(net):
            if net in GROUND:
                return "0"
            return binding.get(net, inner + net)

        for line in body:
            expand(line, inner, child, depth + 1)

    for words in top:
        expand(words, "", lambda n: "0" if n in GROUND else n, 0)
    return found


def max_across(plot, found):
    """Largest voltage across any two terminals, per family: {family: (volts, path)}."""
    length = len(plot["time"])
    zero = np.zeros(length)

    def wave(net):
        if net == "0":
            return zero
        for key in ("v(%s)" % net, net):
            if key in plot:
                return plot[key]
        raise NetlistError("no vector for net %s" % net)

    out = {}
    for family, path, nets in found:
        waves = [wave(n) for n in nets]
        worst = 0.0
        for i in range(4):
            for j in range(i + 1, 4):
                worst = max(worst, float(np.max(np.abs(waves[i] - waves[j]))))
        if family not in out or worst > out[family][0]:
            out[family] = (worst, path)
    return out
