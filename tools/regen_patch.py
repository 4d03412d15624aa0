"""Fault patch re-base."""
import os
import re
import subprocess
import sys
import tempfile

if len(sys.argv) != 2:
    sys.exit("usage: python3 tools/regen_patch.py tests/faults/NAME.patch")
path = sys.argv[1]
text = open(path).read()
preamble = text[:text.index("diff ")]

# Apply each hunk to the present file line for line, and diff the two copies.
# A hunk that changes the line count cannot be placed so, and is refused.
with tempfile.TemporaryDirectory() as scratch:
    for chunk in re.split(r"^diff .*\n", text[len(preamble):], flags=re.M)[1:]:
        name = re.search(r"^--- a/(\S+)", chunk, re.M).group(1)
        present = open(name).read().splitlines()
        new = list(present)
        for hunk in re.split(r"^@@.*\n", chunk, flags=re.M)[1:]:
            lines = hunk.splitlines()
            removed = [line[1:] for line in lines if line[:1] == "-"]
            added = [line[1:] for line in lines if line[:1] == "+"]
            if len(removed) != len(added):
                sys.exit("%s: a hunk of %s changes the line count; re-make it by hand" % (path, name))
            for old, replacement in zip(removed, added):
                if new.count(old) != 1:
                    sys.exit("%s: %r is not one line of %s" % (path, old, name))
                new[new.index(old)] = replacement
        for side, lines in (("a", present), ("b", new)):
            os.makedirs(os.path.join(scratch, side, os.path.dirname(name)), exist_ok=True)
            with open(os.path.join(scratch, side, name), "w") as fh:
                fh.write("\n".join(lines) + "\n")
    diff = subprocess.run(["diff", "-ru", "a", "b"], cwd=scratch, capture_output=True, text=True).stdout

# Write the patch again under its preamble
with open(path, "w") as fh:
    fh.write(preamble + diff)
print("rewrote", path)
