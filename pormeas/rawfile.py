"""Raw file reader."""
import numpy as np


class RawError(Exception):
    """The raw file cannot give a figure."""


def _header(content, start):
    """One plot's header from start: (fields, names, offset of the data)."""
    end = content.find(b"Binary:\n", start)
    if end < 0:
        if content.find(b"Values:", start) >= 0:
            raise RawError("ASCII raw file: only binary raw files are read")
        raise RawError("no 'Binary:' line after byte %d: file cut short or not a raw file" % start)
    text = content[start:end].decode("ascii", errors="replace")
    fields, names = {}, []
    in_variables = False
    for line in text.splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    return fields, names, end + len(b"Binary:\n")


def read_plots(path):
    """Every plot of a raw file, each a dict of vector name to array."""
    try:
        with open(path, "rb") as fh:
            content = fh.read()
    except OSError as exc:
        raise RawError("cannot read %s: %s" % (path, exc))
    if not content:
        raise RawError("%s is empty" % path)

    plots, offset = [], 0
    while offset < len(content):
        fields, names, start = _header(content, offset)
        try:
            variables = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RawError("%s: header lacks No. Variables or No. Points" % path)
        flags = fields.get("Flags", "")
        if "complex" in flags:
            raise RawError("%s: complex plot; only real (transient) plots are read" % path)
        if len(names) != variables:
            raise RawError("%s: %d variables declared, %d listed" % (path, variables, len(names)))

        # Read the records as little-endian doubles
        size = points * variables * 8
        if start + size > len(content):
            raise RawError("%s: cut short: %d of %d data bytes present"
                           % (path, len(content) - start, size))
        data = np.frombuffer(content, dtype="<f8", count=points * variables, offset=start)
        data = data.reshape(points, variables)
        plots.append({name: data[:, i].copy() for i, name in enumerate(names)})
        offset = start + size
    return plots


def flat_name(name):
    """An inner net's vector as extraction names it: v(xdut.xlat.pl3) is v(xdut.xlat_pl3)."""
    inner = name[name.index("(") + 1:name.rindex(")")] if "(" in name else name
    head, dot, rest = inner.partition(".")
    if not dot:
        return name
    flat = head + "." + rest.replace(".", "_")
    return name.replace(inner, flat)


def read_one(path, vectors):
    """The one plot of a raw file, keyed by the names asked; an inner net may be
    found under its flat name."""
    plots = read_plots(path)
    if len(plots) != 1:
        raise RawError("%s: %d plots, expected 1" % (path, len(plots)))
    plot = plots[0]
    if "time" not in plot:
        raise RawError("%s: no time vector" % path)

    # Pick the vectors
    out = {"time": plot["time"]}
    for name in vectors:
        key = flat = name.lower()
        if key not in plot:
            flat = flat_name(key)
        if flat not in plot:
            raise RawError("%s: vector %s missing (has %s)" % (path, name, ", ".join(sorted(plot))))
        out[name] = plot[flat]

    # Refuse short, non-finite or unordered data
    for name, vector in out.items():
        if len(vector) < 2:
            raise RawError("%s: vector %s has fewer than two points" % (path, name))
        if not np.all(np.isfinite(vector)):
            raise RawError("%s: vector %s holds a NaN or an infinity" % (path, name))
    t = out["time"]
    if np.any(np.diff(t) < 0):
        raise RawError("%s: time axis goes backwards" % path)
    return out
