"""Whole transistor modulator at its trimmed code, with the -6 dBFS tone of the modulator bench.

The code comes from the logic's law applied to integrator1's AC resonance, counted as the test
mode would count it (benches/trim.py), so the trim sequence itself, which the test-mode bench runs
on transistors, is not repeated here. The test logic runs in d_cosim: after its reset it loads the
code with trim_load, and the inputs stay at the common mode until the code is in force. The
transient is the modulator bench's deck otherwise, and its figures are read the same way. Run by
signoff as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import trim  # noqa: E402
from benches.modulator import measured, transient_body  # noqa: E402
from benches.modulator_post import transient_figures  # noqa: E402
from benches.ngspice import FOREGROUND, BenchError, ngspice, value  # noqa: E402
from benches.resonance import integrator1_resonance, integrator2_resonance  # noqa: E402
from benches.test_mode import logic_include, logic_instance  # noqa: E402
from measure.spectrum import MeasurementError  # noqa: E402

# the logic leaves its reset at 1 us, takes the code on a trim_load pulse 4 to 6 cycles later, and
# the tone's I path starts a quarter period before its Q path, both from the common mode
RESET_END_US = 1.0
LOAD_US = (1.3, 1.45)
TONE_START_US = 2.0

LOGIC = """
* test logic in d_cosim, idle after its reset, loading the trim code with trim_load
{logic}
vrst rst_source 0 pwl(0 0 {reset_end}u 0 {reset_edge}u {{vdd}})
rrst rst_source rst_n 1k
rtest_en test_en 0 1k
rtrim_en trim_en 0 1k
vload load_source 0 pwl(0 0 {load_start}u 0 {load_rise}u {{vdd}} {load_end}u {{vdd}} {load_fall}u 0)
rload load_source trim_load 1k
{code_sources}
{instance}
.save {code_nodes}
"""

TONE = {
    "vinip source_ip 0 sin({vdd/2} {amplitude} {ftone} 0 0 90)": "vinip source_ip 0 sin({vdd/2} {amplitude} {ftone} {tone_start} 0 0)",
    "vinin source_in 0 sin({vdd/2} {-amplitude} {ftone} 0 0 90)": "vinin source_in 0 sin({vdd/2} {-amplitude} {ftone} {tone_start} 0 0)",
    "vinqp source_qp 0 sin({vdd/2} {amplitude} {ftone} 0 0 0)": "vinqp source_qp 0 sin({vdd/2} {amplitude} {ftone} {tone_start+0.25/ftone} 0 0)",
    "vinqn source_qn 0 sin({vdd/2} {-amplitude} {ftone} 0 0 0)": "vinqn source_qn 0 sin({vdd/2} {-amplitude} {ftone} {tone_start+0.25/ftone} 0 0)",
}


def trimmed_body(code, logic):
    """The modulator deck with the logic in place of its driven levels, loading code, and the tone
    held back until the code is in force."""
    # the code in force at the end, measured after the whole transient
    code_measures = [f"meas tran trim{k}_level find v(trim{k}) at=$&record_to" for k in range(trim.BITS)]
    body = transient_body(code_measures)
    start, end = body.find("* test logic in normal mode"), body.find("xdut ")
    if start < 0 or end < start:
        raise BenchError("the modulator deck no longer has its block of logic levels before xdut")
    bits = [(code >> k) & 1 for k in range(trim.BITS)]
    code_sources = "\n".join(f"rtrim_in{k} {'vdd' if bit else '0'} trim_in{k} 1k" for k, bit in enumerate(bits))
    times = {name: f"{value:.4g}" for name, value in (("reset_end", RESET_END_US), ("reset_edge", RESET_END_US + 0.001),
                                                      ("load_start", LOAD_US[0]), ("load_rise", LOAD_US[0] + 0.001),
                                                      ("load_end", LOAD_US[1]), ("load_fall", LOAD_US[1] + 0.001))}
    block = LOGIC.format(logic=logic, code_sources=code_sources, **times,
                         instance=logic_instance(trim_en="trim_en", trim_load="trim_load",
                                                 trim_in=[f"trim_in{k}" for k in range(trim.BITS)]),
                         code_nodes=" ".join(f"v(trim{k})" for k in range(trim.BITS)))
    body = body[:start] + block + "\n" + body[end:]
    for old, new in TONE.items():
        if old not in body:
            raise BenchError(f"the modulator deck no longer has the source line {old}")
        body = body.replace(old, new)
    return body.replace(".param rsource=1k", f".param rsource=1k tone_start={TONE_START_US}u", 1)


def code_of(levels):
    """The code whose bits, least significant first, are the levels given as high (True) or low."""
    if len(levels) != trim.BITS:
        raise BenchError(f"{len(levels)} trim levels where the code has {trim.BITS} bits")
    return sum(1 << k for k, high in enumerate(levels) if high)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        count0, code, last, failed = trim.sequence(lambda code: trim.count_of(integrator1_resonance(folder, vdd, code)))
        resonances = (integrator1_resonance(folder, vdd, code), integrator2_resonance(folder, vdd, code))
        body = trimmed_body(code, logic_include(folder))
        log = ngspice(folder, "modulator_trimmed", body, nice=FOREGROUND)
        measures = measured(log)
        in_force = code_of([value(log, f"trim{k}_level") > vdd / 2 for k in range(trim.BITS)])
        _, figures = transient_figures(folder, vdd)
    except (BenchError, MeasurementError) as error:
        print(f"error: {error}")
        return 1
    print(f"trim_count0 = {count0}")
    print(f"trim_code = {code}")
    print(f"trim_last_count = {last}")
    print(f"trim_failed = {int(failed)}")
    print(f"code_in_force = {in_force}")
    print(f"code_error = {int(in_force != code)}")
    print(f"resonance1_khz = {resonances[0] / 1e3:.3f}")
    print(f"resonance2_khz = {resonances[1] / 1e3:.3f}")
    for name, figure in figures.items():
        print(f"{name} = {figure}")
    for name, figure in measures.items():
        print(f"{name} = {figure:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
