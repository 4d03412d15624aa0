"""Raw file writer for the tests."""
import numpy as np


def plot_bytes(vectors, title="perrail_reset test case", points=None):
    """One real plot from vectors (name -> array, 'time' first); points overrides No. Points."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[n], dtype="<f8") for n in names])
    count = data.shape[0] if points is None else points
    head = ["Title: %s" % title, "Date: test", "Plotname: Transient Analysis",
            "Flags: real", "No. Variables: %d" % len(names), "No. Points: %d" % count,
            "Variables:"]
    for i, n in enumerate(names):
        kind = "time" if n == "time" else ("current" if n.startswith("i(") else "voltage")
        head.append("\t%d\t%s\t%s" % (i, n, kind))
    head.append("Binary:")
    return ("\n".join(head) + "\n").encode("ascii") + data.astype("<f8").tobytes()


def write_raw(path, plots, truncate=None):
    """Write plots (vector dicts), keeping only the first truncate bytes if given."""
    content = b"".join(plot_bytes(p) for p in plots)
    if truncate is not None:
        content = content[:truncate]
    with open(path, "wb") as fh:
        fh.write(content)
