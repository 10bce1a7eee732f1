# ======================================================================
# search.py  binary trim search, the same as the trim_search logic
# ======================================================================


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
