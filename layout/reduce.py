# =============================================================================
# reduce.py  extracted core reduced for whole-circuit runs
# =============================================================================
import argparse
import sys
from collections import OrderedDict

# Magic's extraction of vtoi holds about 8,700 coupling capacitors, most of
# them under 0.1 fF, one device for each finger and the shorted dummies,
# and a whole-circuit transient on it runs about five times slower than on
# the schematic. Couplings of 1 fF or more and every coupling to a charge
# output, which ramps, are kept. Each smaller one goes from both of its
# nets to ground. Equal fingers in parallel become one device with m set,
# with their mean diffusions, and the kit's mismatch then scales with m.
# Merging them with ng instead moved the frequency by 0.3 %, because the
# model treats a multi-finger device differently. Dummies shorted end to
# end are left out.

RESISTORS = {"rppd", "rhigh"}


def parameters(fields):
    return dict(field.split("=", 1) for field in fields if "=" in field)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def merge_devices(lines):
    """Shorted dummies out, parallel MOS fingers as one device."""
    out, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            out.append(line)
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes.pop()
        if model in RESISTORS and nodes[0] == nodes[1]:
            continue
        if not model.startswith("sg13_lv_"):
            out.append(line)
            continue
        drain, gate, source, bulk = nodes
        if drain == gate == source:
            continue
        values = parameters(fields)
        first, second = sorted((drain, source))
        key = (first, gate, second, bulk, model, values["l"], values["w"],
               values.get("ng", "1"))
        if key not in groups:
            groups[key] = {"name": fields[0], "count": 0,
                           first + ".a": 0.0, first + ".p": 0.0,
                           second + ".a": 0.0, second + ".p": 0.0, "rest": values}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group[drain + ".a"] += number(values.get("ad", "0"))
        group[drain + ".p"] += number(values.get("pd", "0"))
        group[source + ".a"] += number(values.get("as", "0"))
        group[source + ".p"] += number(values.get("ps", "0"))
    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        first, gate, second, bulk, model, length, width, fingers = item
        group = groups[item]
        count = group["count"]
        extra = " ".join(f"{name}={value}" for name, value in group["rest"].items()
                         if name not in {"w", "l", "ng", "m", "ad", "as", "pd", "ps"})
        result.append(f"{group['name']} {first} {gate} {second} {bulk} {model} "
                      f"w={width} l={length} ng={fingers} m={count} "
                      f"ad={group[first + '.a'] / count:.6g} pd={group[first + '.p'] / count:.6g} "
                      f"as={group[second + '.a'] / count:.6g} ps={group[second + '.p'] / count:.6g} "
                      f"{extra}".rstrip())
    return result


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
    out = merge_devices(reduce(lines, set(args.keep.split(",")), args.least,
                               args.rails.split(",")))
    with open(args.target, "w") as target:
        target.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
