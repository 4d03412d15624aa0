"""Re-base a fault patch on the present sources, after an edit elsewhere in a
file has moved its context. The patch's preamble (what the fault is) is
kept; each hunk's removed lines are found in the present file by exact
match and replaced by its added lines, one for one, and the patch is
written again as a diff of the two copies. A hunk that adds or removes
lines is refused: re-make that patch by hand.

    python3 tools/regen_patch.py tests/faults/NAME.patch
"""
import os
import re
import subprocess
import sys
import tempfile

path = sys.argv[1]
text = open(path).read()
pre = text[:text.index("diff ")]
with tempfile.TemporaryDirectory() as tmp:
    for chunk in re.split(r"^diff .*\n", text[len(pre):], flags=re.M)[1:]:
        name = re.search(r"^--- a/(\S+)", chunk, re.M).group(1)
        src = open(name).read().splitlines()
        new = list(src)
        for hunk in re.split(r"^@@.*\n", chunk, flags=re.M)[1:]:
            lines = hunk.splitlines()
            removed = [l[1:] for l in lines if l[:1] == "-"]
            added = [l[1:] for l in lines if l[:1] == "+"]
            if len(removed) != len(added):
                sys.exit("%s: a hunk of %s changes the line count; re-make it by hand" % (path, name))
            for old, rep in zip(removed, added):
                if new.count(old) != 1:
                    sys.exit("%s: %r is not one line of %s" % (path, old, name))
                new[new.index(old)] = rep
        for side, lines in (("a", src), ("b", new)):
            os.makedirs(os.path.join(tmp, side, os.path.dirname(name)), exist_ok=True)
            with open(os.path.join(tmp, side, name), "w") as fh:
                fh.write("\n".join(lines) + "\n")
    diff = subprocess.run(["diff", "-ru", "a", "b"], cwd=tmp, capture_output=True, text=True).stdout
with open(path, "w") as fh:
    fh.write(pre + diff)
print("rewrote", path)
