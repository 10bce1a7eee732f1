# ======================================================================
# spice.py  deck assembly and ngspice runs for the command benches
# ======================================================================
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
LEAVES = ["vtoi", "ota", "mirror", "rdac", "ramp", "comp", "latch"]

CORNERS = {
    "tt": {"process": "tt", "res": "typ", "cap": "typ", "vdd": 1.2, "temp": 27},
    "slow": {"process": "ss", "res": "wcs", "cap": "wcs", "vdd": 1.08, "temp": -40},
    "fast": {"process": "ff", "res": "bcs", "cap": "bcs", "vdd": 1.32, "temp": 125},
}


class SimulationError(RuntimeError):
    pass


def own_header(corner):
    """Model and condition lines for runs outside the sign-off harness."""
    setting = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{setting['process']}",
        f".lib {MODELS}/cornerRES.lib res_{setting['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{setting['cap']}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ])


def own_netlist():
    return "\n".join(f".include {ROOT}/spice/{cell}.spice" for cell in LEAVES)


class Setup:
    """Models, conditions and cells for one corner and sample."""

    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        """The harness's files, or this project's own at tt when run by hand."""
        header_path = os.environ.get("SIGNOFF_HEADER")
        netlist_path = os.environ.get("SIGNOFF_NETLIST")
        folder = os.environ.get("SIGNOFF_DIR")
        if header_path or netlist_path or folder:
            if not (header_path and netlist_path and folder):
                raise SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR go together")
            header = Path(header_path).read_text()
            return cls(header, f".include {Path(netlist_path).resolve()}", folder)
        corner = os.environ.get("WENTRIM_CORNER", "tt")
        return cls(own_header(corner), own_netlist(), ROOT / "build/sim" / corner)

    def vdd(self):
        found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", self.header, re.M | re.I)
        if not found:
            raise SimulationError("the header sets no vdd")
        return float(found[-1])

    def temperature(self):
        found = re.findall(r"^\s*\.temp\s+([0-9.eE+-]+)", self.header, re.M | re.I)
        if not found:
            raise SimulationError("the header sets no temperature")
        return float(found[-1])

    def within(self, name):
        """The same setup working in a folder of its own."""
        return Setup(self.header, self.netlist, self.folder / name)

    def at(self, vdd=None, temp=None):
        """The same setup at another supply or temperature."""
        header = self.header
        if vdd is not None:
            header = re.sub(r"^(\s*\.param\s+vdd\s*=\s*)[0-9.eE+-]+", rf"\g<1>{vdd}", header,
                            flags=re.M | re.I)
        if temp is not None:
            header = re.sub(r"^(\s*\.temp\s+)[0-9.eE+-]+", rf"\g<1>{temp}", header,
                            flags=re.M | re.I)
        return Setup(header, self.netlist, self.folder)

    def deck(self, title, body):
        return "\n".join([title, self.header, self.netlist, body, ".end", ""])

    def operating_point(self, name, title, circuit, expressions, timeout=600):
        """Run one operating point; return each expression's value by its name."""
        commands = ["op"]
        for key, expression in expressions.items():
            commands += [f"let {key} = {expression}", f'echo "{key} = $&{key}"']
        return self.figures(name, title, circuit, commands, expressions, timeout)

    def figures(self, name, title, circuit, commands, names, timeout=600):
        """Run control commands; return the figures that they print as "name = number"."""
        control = "\n".join([".control", "set num_threads=1", *commands, ".endc"])
        return read_values(self._ngspice(name, title, circuit + "\n" + control, timeout), names)

    def _ngspice(self, name, title, body, timeout):
        """Write the deck and run ngspice on it; return its output."""
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(self.deck(title, body))
        spiceinit = self.folder / ".spiceinit"
        if not spiceinit.exists():
            kit_init = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
            written = spiceinit.with_name(f".spiceinit.{os.getpid()}.{name}")
            written.write_text(kit_init.read_text())
            written.replace(spiceinit)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), ROOT=str(ROOT))
        try:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=self.folder,
                                    capture_output=True, text=True, timeout=timeout,
                                    env=environment)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
        log_path.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
        # "singular matrix" is not matched: ngspice prints it as a warning
        # while it steps gmin to an operating point and then goes on; a run
        # that does abort is caught by its message or by its short time axis.
        for line in (result.stdout + result.stderr).splitlines():
            if re.search(r"^\s*Error|timestep too small|simulation\(s\) aborted", line, re.I):
                raise SimulationError(f"{name}: {line.strip()}, see {log_path}")
        return result.stdout + result.stderr

    def run(self, name, title, circuit, vectors, stop_s, timeout=1800):
        """Run one transient to stop_s; return the saved vectors as lists of floats.

        A transient that ends before stop_s counts as failed.
        """
        data_path = self.folder / f"{name}.dat"
        if data_path.exists():
            data_path.unlink()

        def control(max_step):
            return "\n".join([
                ".control",
                "set num_threads=1",
                "set wr_singlescale",
                "set wr_vecnames",
                "option numdgt=9",
                f"tran 1n {stop_s} 0 {max_step}",
                f"wrdata {data_path} {' '.join(vectors)}",
                ".endc",
            ])

        try:
            self._ngspice(name, title, circuit + "\n" + control("1n"), timeout)
        except SimulationError:
            # One whole-circuit run on the extracted core (slow, 1.32 V, -40 C)
            # stopped on a too-small timestep at VREF. With half the maximum
            # step it runs through, and the frequency agrees within 0.001 %
            # with a run in trapezoidal integration.
            log = (self.folder / f"{name}.log").read_text()
            if not re.search(r"timestep too small", log, re.I):
                raise
            print(f"{name}: timestep too small, run again with a 0.5 ns maximum step")
            self._ngspice(name, title, circuit + "\n" + control("0.5n"), timeout)
        data = read_data(data_path, vectors)
        check_end(name, data["scale"], stop_s)
        return data


# Whole-circuit runs that a bench can run side by side; each takes one core.
WORKERS = 4


def in_parallel(jobs, workers=WORKERS):
    """Run the callables a few at a time; return their results in order.

    A failed job raises its error here, after the others have ended.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


def read_values(text, names):
    """Figures printed as "name = number", each of the names exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SimulationError(f"{name} printed {len(found)} times, once expected")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise SimulationError(f"{name} = {found[0]} is not a number") from error
    return values


def check_end(name, times, stop_s):
    """Fail a transient whose time axis stops short of stop_s."""
    if not times or times[-1] < stop_s * (1 - 1e-6):
        end = f"{times[-1]:.4g} s" if times else "no point"
        raise SimulationError(f"{name}: the transient ended at {end}, before {stop_s:.4g} s")


def read_data(path, vectors):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 2:
        raise SimulationError(f"{path} holds no samples")
    names, rows = rows[0], rows[1:]
    columns = {name: [] for name in names}
    for row in rows:
        if len(row) != len(names):
            raise SimulationError(f"{path}: a row has {len(row)} fields, {len(names)} expected")
        for name, field in zip(names, row):
            columns[name].append(float(field))
    if len(columns) != len(vectors) + 1:
        raise SimulationError(f"{path}: {len(columns)} columns, {len(vectors) + 1} expected")
    scale = columns[names[0]]
    return {"scale": scale, **{vector: columns[name] for vector, name in zip(vectors, names[1:])}}
