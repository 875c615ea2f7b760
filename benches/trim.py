"""The trim code's law, as the test logic applies it, for benches that set a code themselves."""

from benches.ngspice import FS, BenchError

POWER_UP = 12
BITS = 5
FIXED_UNITS = 33
TARGET_COUNT = 260
# a code step moves the count by about 260/45, and a trim misses when the last count is more than 3 % off
STEP_COUNT = 6
MISS_COUNT = 7


def nodes(code):
    """Nodes for an integrator's trim0..trim4 and trim0_b..trim4_b ports at a fixed code."""
    if not 0 <= code < 1 << BITS:
        raise BenchError(f"trim code {code} is outside 0 to {(1 << BITS) - 1}")
    bits = [(code >> k) & 1 for k in range(BITS)]
    return " ".join(["vdd" if bit else "0" for bit in bits] + ["0" if bit else "vdd" for bit in bits])


def next_code(count, code=POWER_UP):
    """The code whose capacitance (33 + code units) brings a count taken at code to 260, rounded
    half up and clamped to the bank."""
    if count <= 0:
        raise BenchError(f"no trim from a count of {count}")
    scaled = (FIXED_UNITS + code) * TARGET_COUNT
    return max(0, min((1 << BITS) - 1, (2 * scaled + count) // (2 * count) - FIXED_UNITS))


def count_of(frequency):
    """The test mode's count of two periods of a resonance, to the nearest cycle."""
    if frequency <= 0:
        raise BenchError("no resonance to count")
    return round(2 * FS / frequency)


def sequence(measure):
    """The logic's trim: a count at the power-up code, one code from it, a second count, one
    correction at most and a last count; a last count more than 3 % off restores the power-up
    code. measure(code) gives the count at a code. Returns (count0, code, last count, failed)."""
    count0 = measure(POWER_UP)
    code = next_code(count0)
    last = measure(code)
    if abs(last - TARGET_COUNT) > STEP_COUNT:
        code = next_code(last, code)
        last = measure(code)
    failed = abs(last - TARGET_COUNT) > MISS_COUNT
    return count0, POWER_UP if failed else code, last, failed
