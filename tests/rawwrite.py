"""Write ngspice-format binary raw files for the tests (the format that
pormeas.rawfile reads): one or more real plots, each an ASCII header and
No. Points records of little-endian doubles."""
import numpy as np


def plot_bytes(vectors, title="perrail_reset test case", points=None):
    """vectors: dict name -> array, 'time' first. points overrides No. Points."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[n], dtype="<f8") for n in names])
    npts = data.shape[0] if points is None else points
    head = ["Title: %s" % title, "Date: test", "Plotname: Transient Analysis",
            "Flags: real", "No. Variables: %d" % len(names), "No. Points: %d" % npts,
            "Variables:"]
    for i, n in enumerate(names):
        kind = "time" if n == "time" else ("current" if n.startswith("i(") else "voltage")
        head.append("\t%d\t%s\t%s" % (i, n, kind))
    head.append("Binary:")
    return ("\n".join(head) + "\n").encode("ascii") + data.astype("<f8").tobytes()


def write_raw(path, plots, truncate=None):
    """plots: list of vector dicts. truncate: keep only this many bytes."""
    buf = b"".join(plot_bytes(p) for p in plots)
    if truncate is not None:
        buf = buf[:truncate]
    with open(path, "wb") as fh:
        fh.write(buf)
