"""Test-mode IF estimate of the transistor modulator against integrator1's resonance.

The resonance comes from an AC analysis of integrator1 driven by a complex (I, Q in quadrature)
source and loaded by integrator2 in its resistive reset. The estimate comes from transients of the
whole modulator with the test logic in d_cosim, with an input offset of either sign, which moves
the centre of the ringing as an OTA offset would. At the slow corners, where the ringing is
smallest, further runs add a comparator offset to both quantizers. The error figure is the worst
of the runs. The run with the negative input offset alone runs the logic's trim sequence: its
first count, at the power-up code, is judged with the others, and the code it leaves, the last
count and both integrators' AC resonance at that code are printed. Run by signoff as a command
bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import trim  # noqa: E402
from benches.ngspice import FOREGROUND, FS, BenchError, ngspice, value  # noqa: E402
from benches.resonance import integrator1_resonance, integrator2_resonance  # noqa: E402
from measure.edges import read_wrdata  # noqa: E402
from measure.spectrum import MeasurementError  # noqa: E402

# 6 mV at the input moves the ringing's centre by R_C1/R_in times that, about 29 mV, as 2.7 mV of
# OTA offset does through 1 + 2 R_C1/R_in; the stop time covers the timeout 511 cycles after the slip
INPUT_OFFSETS_V = (0.006, -0.006)
STOP_US = 43.0
# the trim's three measurements at most, each ending by the timeout
TRIM_STOP_US = 130.0
# the first measurement of a trim ends at the first rise of int1_reset after this, which is past
# the test's own 8 reset cycles and shorter than any count
FIRST_COUNT_AFTER_US = 4.0
TARGET_HZ = 100e3
# one transient at a time, so that the test modes and the modulator transients keep most of a core
# each (in the CI run of b57f01e, fourteen test-mode processes at once held the modulator
# transients to a third of a core each for an hour), except at the slow corners, whose four
# transients one after another outlasted the modulator's (design notes, scheduling of CI)
PARALLEL_RUNS = 1
SLOW_CORNER_PARALLEL_RUNS = 2

# comparator offset, from the threshold of one input device of each strongarm
# the input offset moves the centres of y2_i and y2_q the same way (+28 and +30 mV for +6 mV at tt).
# a threshold raised on inp moves the comparator's trip point up by as much, so the worst cases put
# the trip point of both paths 20 mV on the other side of zero from that shift
COMPARATOR_OFFSET_V = 0.020
COMPARATORS = ("xquant_i", "xquant_q")
INPUT_DEVICE = "xinp.msky130_fd_pr__nfet_01v8_lvt"


TRAN_BODY = """
.include "{root}/cells/modulator.spice"
.option klu
* bypass: a device whose terminal voltages and current moved by less than the newton tolerances
* since its last evaluation keeps that evaluation; a third less cpu, with every trim code and flag
* as without it at all five corners and each count the same or one step of two cycles apart
* (design notes, device bypass)
.option bypass=1
{logic}
.param ts={{1/13e6}}
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.2
vrefp_source refp 0 {{vdd/2+0.5}}
rrefp refp vrefp 20
vrefn_source refn 0 {{vdd/2-0.5}}
rrefn refn vrefn 20
* quiet inputs at the common mode, with a differential offset on I and the opposite on Q
vcm_source cm 0 {{vdd/2}}
vip cm_ip cm {half}
vin cm_in cm {minus_half}
vqp cm_qp cm {minus_half}
vqn cm_qn cm {half}
rip cm_ip vin_i_p 1k
rin cm_in vin_i_n 1k
rqp cm_qp vin_q_p 1k
rqn cm_qn vin_q_n 1k
* 0.2 ns edges and steps of at most ts/20, as in the modulator deck (design notes)
vclock clock_source 0 pulse(0 {{vdd}} {{ts/2}} 0.2n 0.2n {{ts/2-0.2n}} {{ts}})
rclock clock_source clk_in 50
vrst rst_source 0 pwl(0 0 1u 0 1.001u {{vdd}})
rrst rst_source rst_n 1k
vtest test_source 0 pwl(0 0 2u 0 2.001u {{vdd}})
rtest test_source test_en 1k
xdut vin_i_p vin_i_n vin_q_p vin_q_n vrefp vrefn clk_in dout_i dout_q clk
+ int1_reset int2_reset test_sel test_bit_i test_bit_q trim0 trim1 trim2 trim3 trim4 vcm vdd 0 modulator
* trim_load low and trim_in at the power-up code; trim_en high runs the trim sequence
{instance}
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
.save v(if_negative) v(done) v(timeout) v(dout_i) v(dout_q) v(int1_reset)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_fail)
.control
{measures}
.endc
"""


def logic_include(folder):
    """The logic's d_cosim deck with its compiled model linked here: ngspice lowers the case of sim_args."""
    vvp = ROOT / "build" / "logic" / "test_mode.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: build the logic first (make logic)")
    link = folder / "test_mode.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    text = (ROOT / "benches" / "test_mode_logic.spice").read_text()
    return re.sub(r'sim_args\s*=\s*\[\s*"[^"]*"', 'sim_args=["./test_mode.vvp"', text)


def logic_instance(trim_en="0", trim_load="0", trim_in=trim.nodes(trim.POWER_UP).split()[:trim.BITS]):
    """The test logic's instance, on the modulator's clock and bit streams."""
    return (f"xlogic clk rst_n test_en dout_i dout_q {trim_en} {trim_load} {' '.join(trim_in)}\n"
            "+ int1_reset int2_reset test_sel test_bit_i test_bit_q\n"
            "+ count0 count1 count2 count3 count4 count5 count6 count7 count8 if_negative done timeout\n"
            "+ trim0 trim1 trim2 trim3 trim4 trim_fail vdd 0 test_mode_logic")


COUNT_BITS = [f"count{k}" for k in range(9)]
TRIM_BITS = [f"trim{k}" for k in range(trim.BITS)]
BITS = COUNT_BITS + ["if_negative", "done", "timeout"] + TRIM_BITS + ["trim_fail"]


def decode(log, vdd):
    """count (count0 is the least significant bit), if_negative, done and timeout from the levels at the end."""
    level = {bit: value(log, f"{bit}_level") > vdd / 2 for bit in COUNT_BITS + ["if_negative", "done", "timeout"]}
    count = sum(1 << k for k in range(9) if level[f"count{k}"])
    return count, level["if_negative"], level["done"], level["timeout"]


def offset_runs(corner):
    """(input offset, comparator offset, trim) of each transient at a corner. The run with the
    negative input offset alone also runs the trim, whose first count is that run's estimate."""
    high, low = INPUT_OFFSETS_V
    runs = [(high, 0.0, False), (low, 0.0, True)]
    if corner.startswith("ss"):
        runs += [(high, -COMPARATOR_OFFSET_V, False), (low, COMPARATOR_OFFSET_V, False)]
    return runs


def millivolts(value):
    return f"{value * 1e3:+.0f}mv".replace("+", "p").replace("-", "m")


def run_tag(offset, comparator_offset, trimmed=False):
    tag = millivolts(offset)
    if comparator_offset:
        tag += f"_cmp_{millivolts(comparator_offset)}"
    if trimmed:
        tag += "_trim"
    return tag


def comparator_offset_lines(comparator_offset):
    """Control lines that raise the threshold of each comparator's inp device by comparator_offset.

    The kit sets delvto on every device for its corner, so the offset is added to the value
    already there. The shift applied is printed for comparator_offset_check.
    """
    if not comparator_offset:
        return []
    lines = []
    for comparator in COMPARATORS:
        device = f"@m.xdut.{comparator}.{INPUT_DEVICE}[delvto]"
        lines += [f"let delvto_{comparator} = {device}",
                  f"alter {device} = delvto_{comparator} + {comparator_offset}",
                  f"let shift_{comparator} = {device} - delvto_{comparator}",
                  f"print shift_{comparator}"]
    return lines


def comparator_offset_check(log, comparator_offset):
    """Fail unless each comparator's inp device was shifted by the offset asked for."""
    if not comparator_offset:
        return
    for comparator in COMPARATORS:
        shift = value(log, f"shift_{comparator}")
        if abs(shift - comparator_offset) > 1e-6:
            raise BenchError(f"{comparator}'s input device moved by {shift * 1e3:.3f} mV, "
                             f"not {comparator_offset * 1e3:.3f} mV")


def level_measures(vdd, comparator_offset=0.0, trim_file=None):
    """Control lines that stop the transient 0.1 us after done, or after the logic's timeout (in a
    trim, after trim_fail, since a trim goes on past a measurement that timed out), and print each
    output's level. A trim also writes int1_reset and the count, from which its first count is read."""
    lines = comparator_offset_lines(comparator_offset)
    lines += [f"stop when v(done) > {vdd / 2}"]
    stop_us = TRIM_STOP_US if trim_file else STOP_US
    lines += [f"stop when v(trim_fail) > {vdd / 2}" if trim_file else f"stop when v(timeout) > {vdd / 2}"]
    lines += [f"tran 10n {stop_us}u 0 {1 / FS / 20:.4g}",
              "delete all",
              "let last = length(time) - 1",
              "let read_at = time[last] + 100e-9",
              f"if read_at lt {stop_us * 1e-6}",
              "  stop when time > $&read_at",
              "  resume",
              "end",
              "let last = length(time) - 1"]
    lines += [f"let {name}_level = v({name})[last]" for name in BITS]
    lines += ["print " + " ".join(f"{name}_level" for name in BITS)]
    if trim_file:
        lines += [f"wrdata {trim_file} v(int1_reset) " + " ".join(f"v({name})" for name in COUNT_BITS)]
    lines += ["quit"]
    return "\n".join(lines)


def first_count(path, vdd):
    """The count in force just after the first rise of int1_reset past FIRST_COUNT_AFTER_US, which
    ends a trim's first measurement, from its waveforms; None if there is no such rise."""
    try:
        time, (reset, *bits) = read_wrdata(path, 1 + len(COUNT_BITS))
    except MeasurementError as error:
        raise BenchError(str(error)) from None
    high = reset > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:] & (time[1:] > FIRST_COUNT_AFTER_US * 1e-6))
    if rises.size == 0:
        return None
    read_at = time[rises[0] + 1] + 20e-9
    return sum(1 << k for k, bit in enumerate(bits) if np.interp(read_at, time, bit) > vdd / 2)


def estimate(folder, offset, comparator_offset, trimmed, logic):
    """(count, if_negative, done, timeout) of one transient, and for a trim (count0, code, last
    count, trim_fail, timeout) with its first count as the run's count."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    tag = run_tag(offset, comparator_offset, trimmed)
    trim_file = f"trim_{tag}.txt" if trimmed else None
    body = TRAN_BODY.format(root=ROOT, logic=logic, half=offset / 2, minus_half=-offset / 2,
                            instance=logic_instance(trim_en="vdd" if trimmed else "0"),
                            measures=level_measures(vdd, comparator_offset, trim_file))
    log = ngspice(folder, f"test_mode_{tag}", body, nice=FOREGROUND)
    comparator_offset_check(log, comparator_offset)
    count, negative, done, timeout = decode(log, vdd)
    if not trimmed:
        return (count, negative, done, timeout), None
    count0 = first_count(folder / trim_file, vdd)
    level = {bit: value(log, f"{bit}_level") > vdd / 2 for bit in TRIM_BITS + ["trim_fail"]}
    code = sum(1 << k for k, bit in enumerate(TRIM_BITS) if level[bit])
    result = (count0, code, count, level["trim_fail"], timeout)
    # count0 is judged as a bare measurement's count, whether or not the rest of the trim ends well
    return (count0 or 0, negative, count0 is not None, False), result


def if_error_pct(count, f_res, fs=FS):
    """Error of the estimate f = 2 fs / count (two periods counted) against the resonance, in percent."""
    if count <= 0 or f_res <= 0:
        raise BenchError("no count or no resonance")
    return abs(2 * fs / count - f_res) / f_res * 100


def summarise(runs, f_res):
    """The worst error over the runs, and the runs with a wrong sign or no result.

    runs holds (count, if_negative, done, timeout) of each transient; a run with no result counts
    as a 100 % error and a sign error.
    """
    errors, wrong = [], 0
    for count, negative, done, timeout in runs:
        if not done or timeout or count == 0:
            errors.append(100.0)
            wrong += 1
        else:
            errors.append(if_error_pct(count, f_res))
            wrong += int(negative)
    return max(errors), wrong


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        f_res = integrator1_resonance(folder, vdd)
        print(f"resonance_khz = {f_res / 1e3:.3f}")
        # each run is an ngspice process of one thread, and stops at done or at the logic's timeout
        logic = logic_include(folder)
        settings = offset_runs(os.environ.get("SIGNOFF_CORNER", ""))
        parallel = SLOW_CORNER_PARALLEL_RUNS if len(settings) > 2 else PARALLEL_RUNS
        with ThreadPoolExecutor(max_workers=parallel) as pool:
            results = list(pool.map(lambda setting: estimate(folder, *setting, logic), settings))
        runs = [run for run, _ in results]
        for setting, (count, negative, done, timeout) in zip(settings, runs):
            tag = run_tag(*setting)
            print(f"count_{tag} = {count}")
            print(f"if_negative_{tag} = {int(negative)}")
            print(f"timeout_{tag} = {int(timeout)}")
            if done and count:
                print(f"if_estimate_khz_{tag} = {2 * FS / count / 1e3:.3f}")
        error, wrong = summarise(runs, f_res)

        (count0, code, last, failed, timeout), = [result for _, result in results if result]
        trimmed = (integrator1_resonance(folder, vdd, code), integrator2_resonance(folder, vdd, code))
    except BenchError as error:
        print(f"error: {error}")
        return 1
    print(f"if_error_pct = {error:.3f}")
    print(f"if_sign_errors = {wrong}")
    print(f"trim_count0 = {count0 or 0}")
    print(f"trim_code = {code}")
    print(f"trim_last_count = {last}")
    print(f"trim_failed = {int(failed)}")
    print(f"trim_timeout = {int(timeout)}")
    for number, frequency in enumerate(trimmed, 1):
        print(f"trim_resonance{number}_khz = {frequency / 1e3:.3f}")
        print(f"trim_resonance{number}_error_pct = {abs(frequency / TARGET_HZ - 1) * 100:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
