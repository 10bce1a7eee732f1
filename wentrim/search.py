# ======================================================================
# search.py  binary trim search, the same as the trim_search logic
# ======================================================================
import math


def binary_search(frequency_of, target_hz, bits=7):
    """Set the bits from the MSB down, keeping each while f <= target.

    The final code is then compared with the next one up, never past the
    top code, and the nearer to the target is kept. frequency_of(code)
    returns the measured frequency; each code is measured once.
    """
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = frequency_of(code)
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if at(trial) <= target_hz:
            code = trial
    best = code
    top = (1 << bits) - 1
    if code < top and abs(at(code + 1) - target_hz) < abs(at(code) - target_hz):
        best = code + 1
    return best, at(best), measured


# ----------------------------------------------------------------------
# Predicted search for the transistor benches
# ----------------------------------------------------------------------
# Mean step of the DAC, from the dac bench on the extracted core
MEAN_STEP = 0.0035


def predicted_search(frequency_of, target_hz, bits=7, first=64, step=MEAN_STEP):
    """The code that binary_search finds, from fewer measured codes.

    The DAC law is near-exponential in code, so the code on target is
    predicted from the last two codes measured (from the first alone with
    the mean step), and the codes on both sides of the target are then
    measured. A prediction outside the codes not yet ruled out falls back
    to the middle of them. For a frequency that rises with code, the
    result is exactly the binary search's: the highest code at or below
    the target, or the next one up where that is nearer.
    """
    measured = {}
    top = (1 << bits) - 1

    def at(code):
        if code not in measured:
            measured[code] = frequency_of(code)
        return measured[code]

    # highest code known at or below target, lowest code known above it
    below, above = -1, top + 1

    def bound(code):
        nonlocal below, above
        if at(code) <= target_hz:
            below = max(below, code)
        else:
            above = min(above, code)

    def prediction():
        codes = sorted(measured, key=lambda code: abs(math.log(measured[code] / target_hz)))
        nearest = codes[0]
        if len(codes) > 1 and measured[codes[1]] != measured[nearest]:
            other = codes[1]
            slope = (math.log(measured[other]) - math.log(measured[nearest])) / (other - nearest)
        else:
            slope = math.log(1 + step)
        if slope <= 0:
            return None
        return nearest + math.log(target_hz / measured[nearest]) / slope

    bound(first)
    while above - below > 1:
        guess = prediction()
        code = None if guess is None else math.floor(guess)
        if code is not None and code in measured:
            code = code + 1 if measured[code] <= target_hz else code - 1
        if code is None or not below < code < above:
            code = (below + above) // 2
        bound(code)

    if below < 0:
        return 0, at(0), measured
    best = below
    if below < top and abs(at(below + 1) - target_hz) < abs(at(below) - target_hz):
        best = below + 1
    return best, at(best), measured
