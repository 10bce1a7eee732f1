# ======================================================================
# oscillator.py  whole-circuit transients at one trim code
# ======================================================================
from . import measure
from .spice import ROOT

TARGET_HZ = 4e6
ENABLE_S = 50e-9
# The first cycles after start-up still run about 0.4 % fast while the
# mirror's gates settle, so three edges are skipped.
SKIP_EDGES = 3
CYCLES = 3


def rig(code, vdd_source="VDD vdd 0 {vdd}", vref_source="VREFS vref_src 0 0.25",
        enable_s=ENABLE_S, disable_s=1.0):
    """Bench circuit around the macro at one code."""
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} outside 0 to 127")
    return "\n".join([
        f".param code={code}",
        f".param ton={enable_s}",
        f".param toff={disable_s}",
        vdd_source,
        vref_source,
        f".include {ROOT}/benches/wentrim_rig.inc",
    ])


def clock(setup, code, name, stop_s=3e-6):
    """Transient of the whole circuit; returns the CLK waveform."""
    return setup.run(name, f"* {name}: wentrim at code {code}", rig(code) + "\n.save v(clk)",
                     ["v(clk)"], stop_s)


def frequency(setup, code, name=None, stop_s=3e-6):
    """Frequency and duty cycle at one code, after start-up."""
    data = clock(setup, code, name or f"osc_code{code}", stop_s)
    period, duty = measure.period_and_duty(data["scale"], data["v(clk)"], setup.vdd() / 2,
                                           SKIP_EDGES, CYCLES)
    return 1 / period, duty


def error_percent(frequency_hz):
    return (frequency_hz / TARGET_HZ - 1) * 100
