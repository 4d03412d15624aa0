"""A short reader for ngspice binary raw files.

ngspice writes, for each plot, an ASCII header ending in "Binary:\n" and then
No. Points records of No. Variables little-endian doubles (real plots).
Anything that does not read exactly so is an error: a cut-short file, a
missing vector, a NaN, or a plot count other than the one asked for never
gives a figure (design review R7).
"""
import numpy as np


class RawError(Exception):
    """The raw file cannot give a figure."""


def _header(buf, pos):
    """Parse one plot header from pos; return (fields, names, data start)."""
    end = buf.find(b"Binary:\n", pos)
    if end < 0:
        if buf.find(b"Values:", pos) >= 0:
            raise RawError("ASCII raw file: only binary raw files are read")
        raise RawError("no 'Binary:' line after byte %d: file cut short or not a raw file" % pos)
    text = buf[pos:end].decode("ascii", errors="replace")
    fields, names = {}, []
    in_vars = False
    for line in text.splitlines():
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
            continue
        if ":" in line:
            key, _, val = line.partition(":")
            fields[key.strip()] = val.strip()
    return fields, names, end + len(b"Binary:\n")


def read_plots(path):
    """Return a list of plots, each a dict of vector name -> numpy array."""
    try:
        with open(path, "rb") as fh:
            buf = fh.read()
    except OSError as exc:
        raise RawError("cannot read %s: %s" % (path, exc))
    if not buf:
        raise RawError("%s is empty" % path)
    plots, pos = [], 0
    while pos < len(buf):
        fields, names, start = _header(buf, pos)
        try:
            nvars = int(fields["No. Variables"])
            npts = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RawError("%s: header lacks No. Variables or No. Points" % path)
        flags = fields.get("Flags", "")
        if "complex" in flags:
            raise RawError("%s: complex plot; only real (transient) plots are read" % path)
        if len(names) != nvars:
            raise RawError("%s: %d variables declared, %d listed" % (path, nvars, len(names)))
        nbytes = npts * nvars * 8
        if start + nbytes > len(buf):
            raise RawError("%s: cut short: %d of %d data bytes present"
                           % (path, len(buf) - start, nbytes))
        data = np.frombuffer(buf, dtype="<f8", count=npts * nvars, offset=start)
        data = data.reshape(npts, nvars)
        plots.append({name: data[:, i].copy() for i, name in enumerate(names)})
        pos = start + nbytes
    return plots


def flat_name(name):
    """The name of an inner net's vector in a flat extracted netlist.

    Extraction flattens each block below the top instance: the probe
    v(xdut.xlat.pl3) is written as v(xdut.xlat_pl3) (a net n of instance x1
    becomes x1_n, "signoff help drawn")."""
    inner = name[name.index("(") + 1:name.rindex(")")] if "(" in name else name
    head, dot, rest = inner.partition(".")
    if not dot:
        return name
    flat = head + "." + rest.replace(".", "_")
    return name.replace(inner, flat)


def read_one(path, vectors):
    """Read a raw file that must hold exactly one plot with these vectors.

    Vector names are compared in lower case; an inner net missing under its
    hierarchical name is looked up under its flat extracted name
    (flat_name). Returns a dict name -> array, keyed by the names asked.
    """
    plots = read_plots(path)
    if len(plots) != 1:
        raise RawError("%s: %d plots, expected 1" % (path, len(plots)))
    plot = plots[0]
    if "time" not in plot:
        raise RawError("%s: no time vector" % path)
    out = {"time": plot["time"]}
    for name in vectors:
        key = flat = name.lower()
        if key not in plot:
            flat = flat_name(key)
        if flat not in plot:
            raise RawError("%s: vector %s missing (has %s)" % (path, name, ", ".join(sorted(plot))))
        out[name] = plot[flat]
    for name, vec in out.items():
        if len(vec) < 2:
            raise RawError("%s: vector %s has fewer than two points" % (path, name))
        if not np.all(np.isfinite(vec)):
            raise RawError("%s: vector %s holds a NaN or an infinity" % (path, name))
    t = out["time"]
    if np.any(np.diff(t) < 0):
        raise RawError("%s: time axis goes backwards" % path)
    return out
