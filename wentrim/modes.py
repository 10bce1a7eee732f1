# ======================================================================
# modes.py  reference, enable and supply mode cases, command bench
# ======================================================================
import sys
from concurrent.futures import ThreadPoolExecutor

from . import measure, oscillator
from .spice import WORKERS, Setup, in_parallel

CODE = 64
REFERENCE = 0.25


def periods(times, values, level, after=0.0):
    rises = [t for t in measure.crossings(times, values, level, "rise") if t >= after]
    return rises, [b - a for a, b in zip(rises, rises[1:])]


def worst_deviation(period_list, settled):
    """Largest relative deviation of any period from the settled one, in percent."""
    if settled <= 0:
        raise measure.MeasureError("settled period must be positive")
    if not period_list:
        return 0.0
    return measure.worst_error([(p / settled - 1) * 100 for p in period_list])


def run(setup, name, stop_s, vdd_source="VDD vdd 0 {vdd}", vref_source=None,
        disable_s=1.0, extra=""):
    circuit = (oscillator.rig(CODE, vdd_source, vref_source or f"VREFS vref_src 0 {REFERENCE}",
                              oscillator.ENABLE_S, disable_s)
               + "\n" + extra + "\n.save v(clk)")
    data = setup.run(name, f"* mode case {name}", circuit, ["v(clk)"], stop_s)
    return data["scale"], data["v(clk)"]


def settled_period(setup):
    times, clock = run(setup, "mode_settled", 3e-6)
    period, _ = measure.period_and_duty(times, clock, setup.vdd() / 2,
                                        oscillator.SKIP_EDGES, oscillator.CYCLES)
    return period, times, clock


def reference_missing(setup):
    """VREF at 0 V from the start: CLK must stay low."""
    times, clock = run(setup, "mode_vref_missing", 3e-6, vref_source="VREFS vref_src 0 0")
    rises, _ = periods(times, clock, setup.vdd() / 2)
    return len(rises)


def reference_late(setup, settled):
    """VREF ramped in 1 us, 1 us after enable: periods stay near the settled one."""
    source = f"VREFS vref_src 0 pwl(0 0 1u 0 2u {REFERENCE})"
    times, clock = run(setup, "mode_vref_late", 5e-6, vref_source=source)
    _, period_list = periods(times, clock, setup.vdd() / 2)
    return worst_deviation(period_list[1:], settled())


def shortest_after(rises, step_s, settled):
    """Shortest period that ends after step_s against the settled one, in percent.

    Periods that end before the step are left out, because the first
    period after start-up runs 9 to 14 % short on its own. None shorter
    than the settled period reads 0.
    """
    if settled <= 0:
        raise measure.MeasureError("settled period must be positive")
    after = [b - a for a, b in zip(rises, rises[1:]) if b > step_s]
    shortest = min([p for p in after if p < settled], default=settled)
    return (shortest / settled - 1) * 100


def reference_lost(setup, settled):
    """VREF stepped to 0 V while running: no fast clock, and CLK stops."""
    step_s = 1.5e-6
    source = f"VREFS vref_src 0 pwl(0 {REFERENCE} {step_s} {REFERENCE} {step_s + 10e-9} 0)"
    times, clock = run(setup, "mode_vref_lost", 4e-6, vref_source=source)
    rises, _ = periods(times, clock, setup.vdd() / 2)
    late = [t for t in rises if t > step_s + 1e-6]
    return shortest_after(rises, step_s, settled()), len(late)


def enable_stop(setup, settled):
    """EN falls 5 ns after a rising CLK edge: the last high phase is whole."""
    times, clock = run(setup, "mode_en_probe", 2.5e-6)
    rises, _ = periods(times, clock, setup.vdd() / 2)
    if len(rises) < 4:
        raise measure.MeasureError("too few edges to place the enable fall")
    fall_at = rises[3] + 5e-9
    times, clock = run(setup, "mode_en_stop", fall_at + 1.5e-6, disable_s=fall_at)
    rises = measure.crossings(times, clock, setup.vdd() / 2, "rise")
    falls = measure.crossings(times, clock, setup.vdd() / 2, "fall")
    return last_high_share(rises, falls, fall_at, settled())


def last_high_share(rises, falls, fall_at, settled):
    """High time of the last CLK pulse over the settled period, in percent.

    The pulse that was high when EN fell must be whole, and no edge may
    follow it.
    """
    before = [t for t in rises if t <= fall_at]
    if not before:
        raise measure.MeasureError("no rising edge before the enable fall")
    last_rise = before[-1]
    if any(t > fall_at for t in rises):
        return 0.0, len([t for t in rises if t > fall_at])
    ends = [t for t in falls if t > last_rise]
    if not ends:
        raise measure.MeasureError("CLK never fell after the enable fall")
    return (ends[0] - last_rise) / settled * 100, 0


def latch_states(setup, settled):
    """Enable from every phase state with both capacitors at 0.5 V.

    Returns the latest first edge after enable, in us, and the worst
    deviation of the following periods from the settled one.
    """
    def state(phase_a, phase_b):
        levels = {"xdut.ia": 0.5, "xdut.ib": 0.5, "xdut.xlat.running": 0.0,
                  "xdut.xlat.phase_a": phase_a * setup.vdd(),
                  "xdut.xlat.phase_b": phase_b * setup.vdd()}
        extra = ".ic " + " ".join(f"v({node})={value}" for node, value in levels.items())
        name = f"mode_state_{phase_a}{phase_b}"
        times, clock = run(setup.within(name), name, 2.8e-6, extra=extra)
        rises, period_list = periods(times, clock, setup.vdd() / 2)
        if len(period_list) < 3:
            raise measure.MeasureError(f"state {phase_a}{phase_b}: {len(rises)} edges")
        return (rises[0] - oscillator.ENABLE_S) * 1e6, worst_deviation(period_list[1:], settled())

    cases = in_parallel([lambda phases=phases: state(*phases)
                         for phases in ((1, 0), (0, 1), (1, 1), (0, 0))])
    return max(first for first, _ in cases), measure.worst_error([dev for _, dev in cases])


def supply_dwell(setup, settled):
    """Supply ramp that dwells 5 us at 0.7 V with EN high, then rises to VDD."""
    source = "VDD vdd 0 pwl(0 0 2u 0.7 7u 0.7 10u {vdd})"
    times, clock = run(setup, "mode_supply_dwell", 12.5e-6, vdd_source=source)
    rises, period_list = periods(times, clock, setup.vdd() / 2, after=10e-6)
    if len(period_list) < 3:
        raise measure.MeasureError(f"supply dwell: {len(rises)} edges after the ramp")
    return (rises[0] - 10e-6) * 1e6, worst_deviation(period_list[1:], settled())


def main():
    setup = Setup.from_environment()

    # The cases run side by side, each in its own folder, and wait for
    # the settled period only once their own run has ended.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        settled_run = pool.submit(settled_period, setup.within("settled"))

        def settled():
            return settled_run.result()[0]

        cases = {
            "missing": lambda: reference_missing(setup.within("missing")),
            "late": lambda: reference_late(setup.within("late"), settled),
            "lost": lambda: reference_lost(setup.within("lost"), settled),
            "enable": lambda: enable_stop(setup.within("enable"), settled),
            "dwell": lambda: supply_dwell(setup.within("dwell"), settled),
        }
        running = {name: pool.submit(case) for name, case in cases.items()}
        states = latch_states(setup, settled)
    found = {name: future.result() for name, future in running.items()}

    print(f"settled_period_ns = {settled() * 1e9:.3f}")
    print(f"vref_missing_edges = {found['missing']}")
    print(f"vref_late_dev_pct = {found['late']:.3f}")
    shortest, late_edges = found["lost"]
    print(f"vref_lost_fast_pct = {shortest:.3f}")
    print(f"vref_lost_edges = {late_edges}")
    share, extra_edges = found["enable"]
    print(f"en_stop_last_high_pct = {share:.2f}")
    print(f"en_stop_extra_edges = {extra_edges}")
    for label, (first, deviation) in (("state", states), ("dwell", found["dwell"])):
        print(f"{label}_first_edge_us = {first:.3f}")
        print(f"{label}_dev_pct = {deviation:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
