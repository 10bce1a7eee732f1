# ======================================================================
# netlist.py  SPICE netlist reader and device flattening
# ======================================================================
import re
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS  = ("drain", "gate", "source")


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s|^;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(path, seen=None):
    """Subcircuits and top-level instances of a file and its includes."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if path.resolve() in seen:
        return {}, []
    seen.add(path.resolve())
    if not path.exists():
        raise NetlistError(f"no file {path}")
    subcircuits, top = {}, []
    current = None
    for line in _logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            more, more_top = read(target, seen)
            subcircuits.update(more)
            top.extend(more_top)
        elif keyword == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = {"ports": ports, "instances": []}
            subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x":
            fields = [w for w in words[1:] if "=" not in w]
            if len(fields) < 2:
                raise NetlistError(f"instance with no model: {line}")
            instance = {"name": words[0].lower(), "nodes": fields[:-1], "model": fields[-1].lower()}
            (current["instances"] if current is not None else top).append(instance)
    return subcircuits, top


def flatten_mos(subcircuits, instance, prefix="", ports=None):
    """Every kit MOS below an instance: path, model, and drain, gate and source nets.

    The nets are named both inside the device's own subcircuit and as
    ngspice names them from the top (xdut.xcore.vr, a port by the net
    that it joins above).
    """
    def net(name):
        name = name.lower()
        if ports is None or name in ("0", "gnd"):
            return name
        return ports.get(name, prefix + name)

    found = []
    model = instance["model"]
    path = f"{prefix}{instance['name']}"
    if model in MOS_MODELS:
        local = [node.lower() for node in instance["nodes"][:3]]
        found.append({"path": path, "model": model, **dict(zip(TERMINALS, local)),
                      "nets": dict(zip(TERMINALS, map(net, local)))})
        return found
    if model not in subcircuits:
        return found
    definition = subcircuits[model]
    if len(definition["ports"]) != len(instance["nodes"]):
        raise NetlistError(f"{path}: {len(instance['nodes'])} nodes for {model} "
                           f"with {len(definition['ports'])} ports")
    inner = {port.lower(): net(node) for port, node in zip(definition["ports"], instance["nodes"])}
    for child in definition["instances"]:
        found.extend(flatten_mos(subcircuits, child, path + ".", inner))
    return found


def read_all(paths):
    """Subcircuits of several files; the first definition of a name is kept, as in ngspice."""
    subcircuits = {}
    for path in paths:
        more, _ = read(path)
        for name, definition in more.items():
            subcircuits.setdefault(name, definition)
    return subcircuits


def vector(device, quantity):
    """ngspice vector of a kit MOS quantity, such as vds or vdss."""
    return f"@n.{device['path']}.n{device['model']}[{quantity}]"
