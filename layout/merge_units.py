# Parallel unit merge of an extracted netlist

import re
import sys
from collections import OrderedDict

source = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/kreg_core.spice"
target = sys.argv[2] if len(sys.argv) > 2 else "build/extracted/kreg_core.merged.spice"

# Join continuation lines
lines = []
for line in open(source):
    line = line.rstrip("\n")
    if line.startswith("+") and lines:
        lines[-1] += " " + line[1:].strip()
    else:
        lines.append(line)

# Collect transistors by model, nets and size
groups = OrderedDict()
kept = []
dummies = 0
for line in lines:
    words = line.split()
    if not words or words[0][0] not in "Xx" or "fet" not in line:
        kept.append(line)
        continue
    nets, model = words[1:5], words[5]
    values = dict(word.split("=", 1) for word in words[6:])
    drain, gate, source_net, body = nets

    # A dummy has every terminal on one net and does nothing.
    if len(set(nets)) == 1:
        dummies += 1
        continue

    # Drain and source swap freely, so parallel units may come out either way round.
    ends = tuple(sorted((drain, source_net)))
    key = (model, ends, gate, body, values["w"], values["l"])
    groups.setdefault(key, []).append((nets, values))

# Write one instance with m=N mult=N for each set of parallel units, which keeps the
# mismatch spread of their sum and leaves ngspice one device to evaluate
out = []
for n, ((model, ends, gate, body, w, l), members) in enumerate(groups.items()):
    nets, _ = members[0]
    count = len(members)
    mean = {key: sum(float(values[key]) for _, values in members) / count for key in ("ad", "as", "pd", "ps")}
    sizes = " ".join(f"{key}={mean[key]:.6g}" for key in ("ad", "pd", "as", "ps"))
    multiple = f" m={count} mult={count}" if count > 1 else ""
    out.append(f"Xm{n} {' '.join(nets)} {model} {sizes} w={w} l={l}{multiple}")

ends_at = next(i for i, line in enumerate(kept) if re.match(r"(?i)\.ends", line))
text = kept[:ends_at] + out + kept[ends_at:]
with open(target, "w") as handle:
    handle.write("\n".join(text) + "\n")
print(f"merged {sum(len(m) for m in groups.values())} transistors into {len(groups)} instances, "
      f"dropped {dummies} dummies: {target}")
