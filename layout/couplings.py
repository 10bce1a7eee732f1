# =============================================================================
# couplings.py  small coupling capacitors of an extraction moved to ground
# =============================================================================
import argparse
import sys
from collections import OrderedDict

# Magic's extraction of vtoi holds about 8,700 coupling capacitors, most of
# them under 0.1 fF, and they slow a whole-circuit transient more than twofold.
# Couplings of 1 fF or more and every coupling to a charge output, which
# ramps, are kept. Each smaller one goes from both of its nets to ground.


def reduce(lines, keep_nets, least_farad, rails):
    ground = rails[0]
    inside = False
    kept, to_rail, out = [], OrderedDict(), []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = True
        if inside and fields and fields[0][0] in "cC":
            first, second, value = fields[1], fields[2], float(fields[3])
            if first in rails and second in rails:
                continue
            if first in rails or second in rails:
                net, rail = (second, first) if first in rails else (first, second)
                to_rail[(net, rail)] = to_rail.get((net, rail), 0.0) + value
            elif value >= least_farad or first in keep_nets or second in keep_nets:
                kept.append(line)
            else:
                for net in (first, second):
                    to_rail[(net, ground)] = to_rail.get((net, ground), 0.0) + value
            continue
        if inside and fields and fields[0].lower() == ".ends":
            out += kept
            out += [f"Cg{index} {net} {rail} {value:.6g}"
                    for index, ((net, rail), value) in enumerate(to_rail.items())]
            kept, to_rail, inside = [], OrderedDict(), False
        out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--keep", default="IA,IB")
    parser.add_argument("--least", type=float, default=1e-15)
    parser.add_argument("--rails", default="VSS,VDD")
    args = parser.parse_args()
    with open(args.source) as source:
        lines = source.read().splitlines()
    if not any(line.split()[:1] and line.split()[0][0] in "cC" for line in lines):
        sys.exit(f"{args.source}: no capacitors, so it is no capacitance extraction")
    out = reduce(lines, set(args.keep.split(",")), args.least, args.rails.split(","))
    with open(args.target, "w") as target:
        target.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
