# ======================================================================
# modelbench.py  block simulations for the model, command bench
# ======================================================================
import math
import os
import sys
import time

from . import measure, model, oscillator
from .spice import ROOT, Setup, SimulationError, read_data

VREF = 0.25
HOLD_V = tuple(VREF * share for share in model.GAUSS_SHARES)
SENSE_V = 0.125
CHECK_CODES = (0, 127)
START_S = 1.2e-6

# Upper estimate of the ramp node for the length of the timing run
# (about 4.7 pF at tt and 10 % more at the slow capacitor corner), and
# the share that the core's outputs add to the timing bench's ramp node
RAMP_ESTIMATE_F = 5.4e-12
CORE_SHARE = 1.02

# The start level is extrapolated from the first 25 mV of each ramp, and
# the capacitance is taken from the time between the span's ends.
EARLY_V = (0.005, 0.025)
SPAN_V = (0.005, 0.245)

# A held output between 2 and 30 uA and bias-good asserted tell the
# running state from the self-biased one with no current.
CURRENT_RANGE = (2e-6, 30e-6)

# Hold steps of the transient sweep: a 50 ns ramp, then about 0.45 us
# for the loop and mirror to settle
HOLD_STEP_S = 0.5e-6
HOLD_RAMP_S = 50e-9


# ----------------------------------------------------------------------
# Charge current
# ----------------------------------------------------------------------

def _show(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def core_commands(codes, nodes):
    """Operating point at every code and hold node, each set by alterparam and reset."""
    commands = []
    for code in codes:
        for node in nodes:
            tag = f"{node}_{code}"
            commands += [f"alterparam code = {code}", f"alterparam vhold = {HOLD_V[node]}",
                         "reset", "op"]
            commands += _show(f"current_a{tag}", "i(via)") + _show(f"current_b{tag}", "i(vib)")
            commands += _show(f"bg_{tag}", "v(bg)")
    return commands


def core_circuit(code, hold):
    return "\n".join([
        f".param code={code}",
        f".param vhold={hold}",
        f".include {ROOT}/benches/model_core.inc",
        "VRSTAS rsta_src 0 0",
        "VRSTBS rstb_src 0 0",
        "VIA ia 0 dc {vhold}",
        "VIB ib 0 dc {vhold}",
    ])


def charge(setup, codes, name, nodes=range(len(HOLD_V))):
    """Currents of outputs A and B at each code and hold node.

    On the extracted core at slow some operating points landed on a
    state that sank about 30 uA (at code 127 after code 0, and held at
    0.22 V). A code whose point fails its checks is taken from a
    transient sweep instead.
    """
    codes, nodes = list(codes), list(nodes)
    kinds = ("current_a", "current_b", "bg_")
    names = [f"{kind}{node}_{code}" for code in codes for node in nodes for kind in kinds]
    values = setup.figures(name, f"* {name}: V-to-I core held on the ramp",
                           core_circuit(codes[0], HOLD_V[nodes[0]]),
                           core_commands(codes, nodes), names)
    result = {}
    for code in codes:
        try:
            result[code] = _checked(values, code, nodes, setup.vdd(), name)
        except SimulationError as error:
            print(f"{error}; code {code} taken from a transient instead")
            swept = held_sweep(setup, code, f"{name}_sweep_{code}")
            result[code] = {key: [swept[key][node] for node in nodes] for key in swept}
    return result


def held_sweep(setup, code, name):
    """Currents at every hold node of one code, from one transient.

    The operating point is taken at the middle node only. On the
    extracted core at slow an operating point held at 0.22 V settled on
    a state that sank 35 uA, and no reset or nodeset kept it off it, so
    the outer nodes are reached by slow ramps of the hold voltage, as
    the dac bench reaches its codes.
    """
    order = [1, 0, 2]
    points, times = [], []
    for step, node in enumerate(order):
        start = step * HOLD_STEP_S
        if step:
            points.append(f"{start:.6g} {HOLD_V[order[step - 1]]}")
        points.append(f"{start + HOLD_RAMP_S:.6g} {HOLD_V[node]}")
        times.append(start + HOLD_STEP_S - 10e-9)
    wave = f"pwl(0 {HOLD_V[1]:.6g} " + " ".join(points) + ")"
    circuit = "\n".join([
        f".param code={code}",
        f".include {ROOT}/benches/model_core.inc",
        "VRSTAS rsta_src 0 0",
        "VRSTBS rstb_src 0 0",
        f"VIA ia 0 {wave}",
        f"VIB ib 0 {wave}",
        ".option method=gear trtol=1",
    ])
    commands = [f"tran 1n {len(order) * HOLD_STEP_S:.6g}"]
    for node, at in zip(order, times):
        tag = f"{node}_{code}"
        for kind, vector in (("current_a", "i(via)"), ("current_b", "i(vib)"), ("bg_", "v(bg)")):
            commands += [f"meas tran {kind}{tag} find {vector} at={at:.6g}"]
    names = [f"{kind}{node}_{code}" for node in order for kind in ("current_a", "current_b", "bg_")]
    values = setup.figures(name, f"* {name}: V-to-I core held on the ramp at code {code}",
                           circuit, commands, names)
    return _checked(values, code, range(len(HOLD_V)), setup.vdd(), name)


def _checked(values, code, nodes, supply, name):
    point = {"current_a": [], "current_b": []}
    for node in nodes:
        tag = f"{node}_{code}"
        if values[f"bg_{tag}"] < supply / 2:
            raise SimulationError(f"{name}: bias-good low at code {code}, "
                                  f"the core is not running")
        for side in ("a", "b"):
            current = values[f"current_{side}{tag}"]
            if not CURRENT_RANGE[0] < current < CURRENT_RANGE[1]:
                raise SimulationError(f"{name}: output {side.upper()} carries "
                                      f"{current:.3g} A at code {code}")
            point[f"current_{side}"].append(current)
    return point


# ----------------------------------------------------------------------
# Ramp capacitance and start level
# ----------------------------------------------------------------------
# The capacitance is I dt / dV over the macro's own ramps, with core,
# ramp cell, comparators and wiring together. An AC point on a held
# output gave up to 5 % more than the ramps show near 0 V, and local
# slopes at the Gauss nodes caught the mirror's ringing after the other
# output's reset, so one mean over nearly the whole ramp is taken.

def ramp_commands(swaps, stop_s):
    """Mean slope of each output and its start level, after its release."""
    commands = [f"tran 0.1n {stop_s}", "let vhalf = v(vdd)[0]/2"]
    for side, swap in zip(("a", "b"), swaps):
        node_v = f"v(i{side})"
        after = f"{swap:.6g}"
        commands += [
            f"meas tran release_{side} when v(rst{side})=$&vhalf fall=1 td={after}",
            f"meas tran low_{side} when {node_v}={EARLY_V[0]} rise=1 td={after}",
            f"meas tran high_{side} when {node_v}={EARLY_V[1]} rise=1 td={after}",
            f"let start_{side} = {EARLY_V[0]} - {EARLY_V[1] - EARLY_V[0]}"
            f"/(high_{side} - low_{side})*(low_{side} - release_{side})",
            f'echo "start_{side} = $&start_{side}"',
        ]
        commands += [
            f"meas tran bottom_{side} when {node_v}={SPAN_V[0]} rise=1 td={after}",
            f"meas tran top_{side} when {node_v}={SPAN_V[1]} rise=1 td={after}",
            f"let slope_{side} = {SPAN_V[1] - SPAN_V[0]}/(top_{side} - bottom_{side})",
            f'echo "slope_{side} = $&slope_{side}"',
        ]
    return commands


def ramp(setup, code, length, name):
    """Ramps of the macro's own outputs, with bench reset drivers in the latch's sequence.

    B ramps first, then A is released as B is reset, then B again as A
    is reset, so each measured ramp starts with the other output's reset.
    Each ramp lasts length, which should bring it to the level at which
    the latch resets it in the macro: the mirror's disturbance at the
    other output's reset grows with that level, and swaps 20 % late
    moved the mean slope by 0.4 %.
    """
    swaps = (5e-9 + length, 5e-9 + 2 * length)
    stop_s = 5e-9 + 3 * length
    first, second = (f"{t:.6g}" for t in swaps)
    circuit = "\n".join([
        f".param code={code}",
        f".include {ROOT}/benches/model_core.inc",
        f"VRSTAS rsta_src 0 pwl(0 {{vdd}} {first} {{vdd}} {swaps[0] + 0.1e-9:.6g} 0 "
        f"{second} 0 {swaps[1] + 0.1e-9:.6g} {{vdd}})",
        f"VRSTBS rstb_src 0 pwl(0 {{vdd}} 5n {{vdd}} 5.1n 0 {first} 0 "
        f"{swaps[0] + 0.1e-9:.6g} {{vdd}} {second} {{vdd}} {swaps[1] + 0.1e-9:.6g} 0)",
        ".option method=gear trtol=1",
    ])
    names = [f"{figure}_{side}" for side in ("a", "b") for figure in ("start", "slope")]
    values = setup.figures(name, f"* {name}: core ramps at code {code}", circuit,
                           ramp_commands(swaps, f"{stop_s:.6g}"), names)
    for key, value in values.items():
        if key.startswith("slope") and not 0 < value < 1e8:
            raise SimulationError(f"{name}: {key} = {value} out of range")
    return values


# ----------------------------------------------------------------------
# Comparator and latch delays, VREF at the crossing
# ----------------------------------------------------------------------

TIMING_FIGURES = ("slope_a", "slope_b", "start_a", "start_b", "delay_a", "delay_b",
                  "latch_a", "latch_b", "vref_a", "vref_b")


def timing_commands(copies, stop_s):
    commands = [f"tran 0.1n {stop_s}", "let vhalf = v(vdd)[0]/2"]
    for n in range(copies):
        ia, ib, vref = f"v(ia{n})", f"v(ib{n})", f"v(vref{n})"
        cah, cbh, rsta, rstb = f"v(cah{n})", f"v(cbh{n})", f"v(rsta{n})", f"v(rstb{n})"
        # phase A from enable, then B and A again
        commands += [
            f"meas tran first{n} when {ia}={vref} rise=1",
            f"meas tran edge_first{n} when {cah}=$&vhalf rise=1 td=$&first{n}",
            f"meas tran release_b{n} when {rstb}=$&vhalf fall=1 td=$&edge_first{n}",
            f"meas tran low_b{n} when {ib}={EARLY_V[0]} rise=1 td=$&release_b{n}",
            f"meas tran high_b{n} when {ib}={EARLY_V[1]} rise=1 td=$&release_b{n}",
            f"meas tran cross_b{n} when {ib}={vref} rise=1 td=$&release_b{n}",
            f"meas tran edge_b{n} when {cbh}=$&vhalf rise=1 td=$&cross_b{n}",
            f"meas tran ref_b{n} find {vref} at=$&cross_b{n}",
            f"meas tran release_a{n} when {rsta}=$&vhalf fall=1 td=$&edge_b{n}",
            f"meas tran low_a{n} when {ia}={EARLY_V[0]} rise=1 td=$&release_a{n}",
            f"meas tran high_a{n} when {ia}={EARLY_V[1]} rise=1 td=$&release_a{n}",
            f"meas tran cross_a{n} when {ia}={vref} rise=1 td=$&release_a{n}",
            f"meas tran edge_a{n} when {cah}=$&vhalf rise=1 td=$&cross_a{n}",
            f"meas tran ref_a{n} find {vref} at=$&cross_a{n}",
            f"meas tran release_next{n} when {rstb}=$&vhalf fall=1 td=$&edge_a{n}",
        ]
        for side, other in (("a", "next"), ("b", "a")):
            early = f"{EARLY_V[1] - EARLY_V[0]}/(high_{side}{n} - low_{side}{n})"
            commands += [
                f"let start_{side}{n} = {EARLY_V[0]} - {early}*(low_{side}{n} - release_{side}{n})",
                f"let slope_{side}{n} = (ref_{side}{n} - start_{side}{n})"
                f"/(cross_{side}{n} - release_{side}{n})",
                f"let delay_{side}{n} = edge_{side}{n} - cross_{side}{n}",
                f"let latch_{side}{n} = release_{other}{n} - edge_{side}{n}",
                f"let vref_{side}{n} = ref_{side}{n}",
            ]
        commands += [f'echo "{figure}{n} = $&{figure}{n}"' for figure in TIMING_FIGURES]
    return commands


def timing(setup, currents, capacitance, name):
    """Delays, mean ramp slope and VREF at the crossing, one phase core per current."""
    half = 0.27 * capacitance / min(currents) + 10e-9
    stop_s = 10e-9 + 4.3 * half
    lines = [f".include {ROOT}/benches/model_timing.inc"]
    for n, current in enumerate(currents):
        lines.append(f"XP{n} vdd vref_src en bg ia{n} ib{n} cah{n} cbh{n} rsta{n} rstb{n} "
                     f"vref{n} clk{n} phase_core charge={current:.6g}")
    names = [f"{figure}{n}" for n in range(len(currents)) for figure in TIMING_FIGURES]
    values = setup.figures(name, f"* {name}: ramp, comparators and latch", "\n".join(lines),
                           timing_commands(len(currents), f"{stop_s:.4g}"), names)
    table = {figure: [values[f"{figure}{n}"] for n in range(len(currents))]
             for figure in TIMING_FIGURES}
    for figure in ("delay_a", "delay_b", "latch_a", "latch_b", "slope_a", "slope_b"):
        if not all(0 < value < 1e9 for value in table[figure]):
            raise SimulationError(f"{name}: {figure} = {table[figure]} out of range")
    return table


# ----------------------------------------------------------------------
# Model at one code
# ----------------------------------------------------------------------

class Corner:
    """Block figures at one corner and the model frequencies they give."""

    def __init__(self, setup, label="model"):
        self.setup = setup
        self.label = label
        self.points = {}
        self.ends = {}
        self.table = None

    def calibrate(self, ends=CHECK_CODES, copies=3):
        """Currents at the end codes, timing at currents around them, then ramps."""
        held = {code: held_sweep(self.setup, code, f"{self.label}_core_{code}") for code in ends}
        currents = sorted(held[code]["current_a"][1] for code in ends)
        if copies == 3:
            currents = [currents[0] * 0.95, (currents[0] + currents[-1]) / 2, currents[-1] * 1.02]
        currents = currents[:copies]
        self.table = timing(self.setup, currents, RAMP_ESTIMATE_F, f"{self.label}_timing")
        bench_capacitance = [i / s for i, s in zip(currents, self.table["slope_a"])]

        for code in ends:
            middle = held[code]["current_a"][1]
            slope = middle / (CORE_SHARE * model.interpolate(currents, bench_capacitance, middle))
            level = (model.interpolate(self.table["slope_a"], self.table["vref_a"], slope)
                     + slope * (model.interpolate(self.table["slope_a"], self.table["delay_a"], slope)
                                + model.interpolate(self.table["slope_a"], self.table["latch_a"], slope)))
            ramps = ramp(self.setup, code, level / slope, f"{self.label}_ramp_{code}")
            end = dict(held[code])
            for side in ("a", "b"):
                current = held[code][f"current_{side}"]
                mean = 1 / sum(w / i for w, i in zip(model.GAUSS_WEIGHTS, current))
                end[f"cap_{side}"] = mean / ramps[f"slope_{side}"]
                end[f"start_{side}"] = ramps[f"start_{side}"]
            self.ends[code] = end
            self.points[code] = held[code]

    def measure(self, codes):
        """Charge current at the middle node of each code.

        The outer nodes follow the end codes' shape, interpolated in
        current, because an operating point of the extracted core costs
        about 2 s and the output's own slope is a small correction.
        """
        wanted = [code for code in codes if code not in self.points]
        if not wanted:
            return
        tag = "_".join(str(code) for code in wanted[:3])
        found = charge(self.setup, wanted, f"{self.label}_core_{tag}", nodes=[1])
        for code, point in found.items():
            self.points[code] = {
                f"current_{side}": [point[f"current_{side}"][0]
                                    * self.end_figure("current", side, node, point[f"current_{side}"][0])
                                    / self.end_figure("current", side, 1, point[f"current_{side}"][0])
                                    for node in range(len(HOLD_V))]
                for side in ("a", "b")}

    def end_figure(self, figure, side, node, current):
        """A figure of the end codes, linear in the middle-node charge current.

        The comparators' tail current, and with it their input
        capacitance, scales with the charge current.
        """
        ends = list(self.ends.values())
        key = f"{figure}_{side}"
        values = [end[key][node] if node is not None else end[key] for end in ends]
        return model.interpolate([end[f"current_{side}"][1] for end in ends], values, current)

    def halves(self, code):
        self.measure([code])
        point = self.points[code]
        result = []
        for side in ("a", "b"):
            current = tuple(point[f"current_{side}"])
            middle = current[1]
            capacitance = (self.end_figure("cap", side, None, middle),) * len(HOLD_V)
            ramp_slope = sum(i / c for i, c in zip(current, capacitance)) / len(current)

            def at(figure):
                return model.interpolate(self.table[f"slope_{side}"],
                                         self.table[f"{figure}_{side}"], ramp_slope)

            result.append(model.Half(capacitance=capacitance, current=current,
                                     threshold=at("vref"),
                                     start=self.end_figure("start", side, None, middle),
                                     comparator_delay=at("delay"), latch_delay=at("latch")))
        return result

    def frequency(self, code):
        return model.frequency(*self.halves(code))


# ----------------------------------------------------------------------
# Noise at the trimmed code
# ----------------------------------------------------------------------

WRITE_OPTIONS = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]


def _spectrum(path):
    data = read_data(path, ["onoise_spectrum"])
    return data["scale"], data["onoise_spectrum"]


def charge_noise(setup, code, name):
    """Spectra of both charge outputs, their difference and VREF, in A^2/Hz and V^2/Hz."""
    files = {key: setup.folder / f"{name}_{key}.dat" for key in ("a", "b", "difference", "vref")}
    for path in files.values():
        path.unlink(missing_ok=True)
    circuit = "\n".join([
        f".param code={code}",
        f".param vhold={SENSE_V}",
        f".include {ROOT}/benches/model_core.inc",
        "VRSTAS rsta_src 0 0",
        "VRSTBS rstb_src 0 0",
        "VIA ia 0 dc {vhold}",
        "VIB ib 0 dc {vhold}",
        "HSA sa 0 VIA 1",
        "HSB sb 0 VIB 1",
    ])
    commands = WRITE_OPTIONS + [
        "alter @vrefs[acmag] = 1",
        "op",
        "let charge = i(via)",
        "let bias_good = v(bg)",
        'echo "charge = $&charge"',
        'echo "bias_good = $&bias_good"',
    ]
    plot = 1
    for key, output in (("a", "v(sa)"), ("b", "v(sb)"), ("difference", "v(sa,sb)"),
                        ("vref", "v(vref)")):
        commands += [f"noise {output} vrefs dec 50 100 1g", f"setplot noise{plot}",
                     f"wrdata {files[key]} onoise_spectrum", "setplot next"]
        plot += 2
    values = setup.figures(name, f"* {name}: charge-path and VREF noise at code {code}",
                           circuit, commands, ["charge", "bias_good"])
    if values["bias_good"] < setup.vdd() / 2:
        raise SimulationError(f"{name}: bias-good low, the core is not running")
    spectra = {}
    for key, path in files.items():
        frequencies, density = _spectrum(path)
        spectra[key] = [x * x for x in density]
    return frequencies, spectra, values["charge"]


def comparator_noise(setup, current, name):
    """Input-referred spectrum of one comparator held at its trip point, in V^2/Hz."""
    path = setup.folder / f"{name}.dat"
    path.unlink(missing_ok=True)
    circuit = "\n".join([f".param charge={current:.6g}",
                         f".include {ROOT}/benches/model_comp_noise.inc"])
    commands = WRITE_OPTIONS + [
        "noise v(xn.third) vni dec 50 100 10g",
        "setplot noise1",
        f"wrdata {path} onoise_spectrum inoise_spectrum",
        "let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])",
        'echo "low_gain = $&gain"',
    ]
    values = setup.figures(name, f"* {name}: comparator input noise", circuit, commands,
                           ["low_gain"])
    gain = values["low_gain"]
    if not (math.isfinite(gain) and gain > 1):
        raise SimulationError(f"{name}: comparator gain {gain} at the trip point")
    data = read_data(path, ["onoise_spectrum", "inoise_spectrum"])
    return data["scale"], [(x / gain) ** 2 for x in data["onoise_spectrum"]]


def jitter(setup, corner, code):
    """Cycle-to-cycle variances of every source at one code."""
    half_a, half_b = corner.halves(code)
    period = model.half_period(half_a) + model.half_period(half_b)
    frequencies, spectra, current = charge_noise(setup, code, "model_noise")
    own_a, own_b, common = model.charge_split(spectra["a"], spectra["b"], spectra["difference"])
    comparator_f, comparator_density = comparator_noise(setup, current, "model_comp_noise")
    temperature = setup.temperature()
    terms = {}
    terms["charge_own_a"] = model.charge_variance(frequencies, own_a, current, period, False)
    terms["charge_own_b"] = model.charge_variance(frequencies, own_b, current, period, False)
    terms["charge_common"] = model.charge_variance(frequencies, common, current, period, True)
    for side, half in (("a", half_a), ("b", half_b)):
        terms[f"comparator_{side}"] = model.crossing_variance(
            comparator_f, comparator_density, model.slope(half), period)
        terms[f"reset_{side}"] = model.reset_variance(
            sum(half.capacitance) / len(half.capacitance), model.slope(half), temperature)
    mean_slope = (model.slope(half_a) + model.slope(half_b)) / 2
    terms["vref"] = model.crossing_variance(frequencies, spectra["vref"], mean_slope, period,
                                            crossings=2)
    return terms, period, mean_slope


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def transistor_frequency(setup, code, predicted_hz):
    """Whole-circuit frequency, run long enough for the cycles at the predicted rate.

    The 3 us of the trim bench hold too few cycles at code 0 at slow,
    where the first edge comes after about 1.1 us and the period is
    about 390 ns.
    """
    edges = oscillator.SKIP_EDGES + oscillator.CYCLES + 2
    stop_s = max(3e-6, round(START_S + edges / predicted_hz, 7))
    hertz, _ = oscillator.frequency(setup, code, f"model_osc_code{code}", stop_s)
    return hertz


def main():
    started = time.monotonic()
    setup = Setup.from_environment()
    corner = Corner(setup)
    corner.calibrate()

    code, model_hz, searched = model.trim(corner.frequency)
    print("model search: " + ", ".join(f"{c}: {searched[c] / 1e6:.5f} MHz"
                                       for c in sorted(searched)))
    codes = [code] + [c for c in CHECK_CODES if c != code]
    errors = []
    for check in codes:
        predicted = corner.frequency(check)
        hertz = transistor_frequency(setup, check, predicted)
        error = model.error_percent(predicted, hertz)
        errors.append(error)
        half_a, half_b = corner.halves(check)
        print(f"code {check}: model {predicted / 1e6:.5f} MHz, transistors {hertz / 1e6:.5f} MHz, "
              f"{error:+.3f} % (slope {model.slope(half_a) * 1e-6:.3f} mV/ns, "
              f"t_d {half_a.comparator_delay * 1e9:.3f} ns, "
              f"t_latch {half_a.latch_delay * 1e9:.3f} ns)")
    print(f"trim_code = {code}")
    print(f"agreement_pct = {measure.worst_error(errors):.4f}")

    if corner_name() == "tt":
        terms, period, mean_slope = jitter(setup, corner, code)
        for term, variance in terms.items():
            print(f"jitter part {term}: {model.half_period_ps(variance):.1f} ps per half period")
        print(f"slope at code {code}: {mean_slope * 1e-6:.3f} mV/ns, period {period * 1e9:.2f} ns")
        print("jitter is an estimate from .noise: ngspice has no periodic noise analysis")
        print(f"jitter_cc_pct = {model.jitter_percent(terms.values(), period):.4f}")
    print(f"bench took {time.monotonic() - started:.0f} s")
    return 0


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("WENTRIM_CORNER", "tt")


if __name__ == "__main__":
    sys.exit(main())
