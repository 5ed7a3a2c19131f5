"""Simplify an extracted netlist for simulation: small couplings to ground, parallel fingers merged.

The comparator's extraction holds about a thousand capacitors, three quarters of them under
0.2 fF between pairs of signal nodes. They fill the simulator's matrix, and a tune run took
four times as long with them. Here every capacitor under the threshold between two nodes is
replaced by the same value from each of its nodes to the ground node, which keeps each
node's total capacitance, as extractors do with a coupling threshold. A capacitor on the
ground node itself, and every capacitor at or over the threshold, stays as it is.

The extraction also gives each drawn finger as its own transistor: the comparator's tails,
bias diodes, input pair and dummies are about a hundred fingers in eight groups, and each
costs a model evaluation at every time step. Fingers of one model with the same four nodes
(drain and source either way round) and the same sizes, areas and perimeters are merged into
one instance with m set to their count, which the kit's model takes as that many copies in
parallel. With capacitance alone extracted such fingers are exactly in parallel, so the
nominal netlist is unchanged. (Summing the widths with ng set to the count instead changed
the comparator's delays by about 0.05 ns, since the model then takes the fingers as one
multi-finger device.) The kit's mismatch draws one threshold shift for the instance with a
sigma that scales with 1/sqrt(m W L), the spread of its fingers' mean, and one width offset
rather than one for each finger.

usage: python3 scripts/lump_caps.py IN.spice OUT.spice [--threshold 0.2f] [--ground vss]
"""

import argparse
import re
import sys
from collections import defaultdict

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def number(text):
    """A SPICE number such as 1.2e-16, 0.5f or 3p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    unit = match[2].lower()
    if unit.startswith("meg"):
        return float(match[1]) * 1e6
    if unit and unit[0] not in SUFFIX:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * (SUFFIX[unit[0]] if unit else 1.0)


def lump(lines, threshold, ground):
    """The lines with small coupling capacitors moved to ground. Returns (lines, moved, total farads before, after)."""
    out, added, moved = [], defaultdict(float), 0
    before = after = 0.0
    inside = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            if not inside:
                raise ValueError(".ends without .subckt")
            for node, farads in sorted(added.items()):
                out.append(f"Clump_{node} {node} {ground} {farads:.6g}")
                after += farads
            added.clear()
            inside = False
        elif words and words[0][0] in "Cc":
            if not inside:
                raise ValueError(f"capacitor outside a subcircuit: {line!r}")
            if len(words) < 4:
                raise ValueError(f"cannot read capacitor: {line!r}")
            a, b, farads = words[1], words[2], number(words[3])
            if farads < 0:
                raise ValueError(f"negative capacitor: {line!r}")
            before += farads
            # a relative margin, so that 2e-16 against 0.2f is not decided by rounding
            if farads < threshold * (1 - 1e-9) and ground not in (a, b) and a != b:
                added[a] += farads
                added[b] += farads
                moved += 1
                continue
            after += farads
        out.append(line)
    if inside:
        raise ValueError("subcircuit without .ends")
    return out, moved, before, after


def merge(lines):
    """The lines with identical parallel MOS fingers merged. Returns (lines, fingers merged, instances left of them)."""
    out, groups, merged = [], {}, 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            groups = {}
        elif words and words[0][0] in "Xx" and len(words) >= 6 and words[5].lower().endswith("mos"):
            drain, gate, source, bulk, model = words[1:6]
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise ValueError(f"cannot read transistor: {line!r}")
                name, value = word.split("=", 1)
                params[name.lower()] = value
            if "w" not in params or "l" not in params:
                raise ValueError(f"transistor without w or l: {line!r}")
            if number(params.get("m", "1")) != 1:
                raise ValueError(f"transistor with m: {line!r}")
            values = {name: number(value) for name, value in params.items()
                      if name in ("w", "l", "ng", "as", "ad", "ps", "pd")}
            others = tuple(sorted((k, v) for k, v in params.items() if k not in values))
            # the same finger read from its source side, for a finger drawn the other way round
            turned = dict(values)
            for a, b in (("as", "ad"), ("ps", "pd")):
                turned[a], turned[b] = values.get(b), values.get(a)
            keys = [(model.lower(), drain, gate, source, bulk, tuple(sorted(values.items())), others),
                    (model.lower(), source, gate, drain, bulk,
                     tuple(sorted((k, v) for k, v in turned.items() if v is not None)), others)]
            found = next((key for key in keys if key in groups), None)
            if found is not None:
                groups[found]["count"] += 1
                merged += 1
                continue
            entry = {"words": words, "count": 1}
            groups[keys[0]] = entry
            out.append(entry)
            continue
        out.append(line)
    lines_out, instances = [], 0
    for item in out:
        if isinstance(item, dict):
            words = list(item["words"])
            if item["count"] > 1:
                words.append(f"m={item['count']}")
                instances += 1
            lines_out.append(" ".join(words))
        else:
            lines_out.append(item)
    return lines_out, merged, instances


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--threshold", default="0.2f")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)
    with open(args.source) as file:
        lines = file.read().split("\n")
    out, moved, before, after = lump(lines, number(args.threshold), args.ground)
    if before == 0:
        raise SystemExit(f"{args.source}: no capacitors found")
    out, merged, instances = merge(out)
    header = (f"* Generated by scripts/lump_caps.py from {args.source}: {moved} coupling capacitors under "
              f"{args.threshold}F moved to {args.ground} on both their nodes ({before * 1e15:.1f} fF before, "
              f"{after * 1e15:.1f} fF after); {merged + instances} identical parallel MOS fingers merged into "
              f"{instances} instances.")
    with open(args.target, "w") as file:
        file.write(header + "\n" + "\n".join(out))
    print(header[2:])


if __name__ == "__main__":
    sys.exit(main())
