"""Test-mode IF estimate of the transistor modulator against integrator1's resonance.

The resonance comes from an AC analysis of integrator1 driven by a complex (I, Q in quadrature)
source and loaded by integrator2 in its resistive reset. The estimate comes from transients of the
whole modulator with the test logic in d_cosim, with an input offset of either sign, which moves
the centre of the ringing as an OTA offset would. At the slow corners, where the ringing is
smallest, further runs add a comparator offset to both quantizers. The error figure is the worst
of the runs. Run by signoff as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
works in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FS = 13e6
# 6 mV at the input moves the ringing's centre by R_C1/R_in times that, about 29 mV, as 2.7 mV of
# OTA offset does through 1 + 2 R_C1/R_in; the stop time covers the timeout 511 cycles after the slip
INPUT_OFFSETS_V = (0.006, -0.006)
STOP_US = 43.0
# one transient at a time, so that signoff's jobs alone bound the ngspice runs on the machine
PARALLEL_RUNS = 1

# comparator offset, from the threshold of one input device of each strongarm
# the input offset moves the centres of y2_i and y2_q the same way (+28 and +30 mV for +6 mV at tt).
# a threshold raised on inp moves the comparator's trip point up by as much, so the worst cases put
# the trip point of both paths 20 mV on the other side of zero from that shift
COMPARATOR_OFFSET_V = 0.020
COMPARATORS = ("xquant_i", "xquant_q")
INPUT_DEVICE = "xinp.msky130_fd_pr__nfet_01v8_lvt"


class BenchError(RuntimeError):
    pass


def ngspice(folder, name, body):
    deck = folder / f"{name}.sp"
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck.write_text(f"* {name}\n{header}\n{netlist}\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't start ngspice for {name}: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:2] or done.returncode}")
    return log


def value(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise BenchError(f"no value of {name} in the log") from None


AC_BODY = """
.param vdd={vdd}
vsupply vdd 0 {{vdd}}
vcm_source cm 0 {{vdd/2}}
xbias ibias1 ibias2 ibias3 ibias4 vocm vdd 0 bias
* complex drive: Q lags I by 90 degrees, a positive frequency
vip source_ip cm dc 0 ac 0.5 0
vin source_in cm dc 0 ac 0.5 180
vqp source_qp cm dc 0 ac 0.5 -90
vqn source_qn cm dc 0 ac 0.5 90
rip source_ip vin_i_p 1k
rin source_in vin_i_n 1k
rqp source_qp vin_q_p 1k
rqn source_qn vin_q_n 1k
* dac ends held at the common mode through the switch resistance: the alternating dac of the test has zero mean
rdip cm dac_i_p 300
rdin cm dac_i_n 300
rdqp cm dac_q_p 300
rdqn cm dac_q_n 300
vreset1 reset1 0 0
vreset1b reset1_b 0 {{vdd}}
vreset2 reset2 0 {{vdd}}
vreset2b reset2_b 0 0
* the split-zero feedback is switched off by the second integrator's reset, as at the top level
xint1 vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
+ y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset1 reset1_b reset2 reset2_b
+ vocm ibias1 ibias2 vdd 0 integrator1
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n
+ reset2 reset2_b vocm ibias3 ibias4 vdd 0 integrator2
.control
ac lin 2001 50k 200k
let magnitude = mag(v(y1_i_p) - v(y1_i_n))
wrdata resonance.txt magnitude
.endc
"""


TRAN_BODY = """
.include "{root}/cells/modulator.spice"
.option klu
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
+ int1_reset int2_reset test_sel test_bit_i test_bit_q vcm vdd 0 modulator
xlogic clk rst_n test_en dout_i dout_q int1_reset int2_reset test_sel test_bit_i test_bit_q
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 if_negative done timeout vdd 0 test_mode_logic
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
.save v(if_negative) v(done) v(timeout) v(dout_i) v(dout_q)
.control
{measures}
.endc
"""


def peak_frequency(freqs, magnitude):
    """Frequency of the largest value, refined by a parabola through the log of its neighbours."""
    freqs, magnitude = np.asarray(freqs, float), np.asarray(magnitude, float)
    if freqs.size < 3 or freqs.shape != magnitude.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise BenchError("the resonance sweep is empty, garbled or not positive")
    peak = int(np.argmax(magnitude))
    if peak in (0, len(freqs) - 1):
        raise BenchError(f"integrator1's response peaks at the edge of the sweep ({freqs[peak]:.0f} Hz)")
    left, middle, right = np.log(magnitude[peak - 1:peak + 2])
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    return freqs[peak] + shift * (freqs[peak + 1] - freqs[peak])


def resonance(folder):
    ngspice(folder, "resonance", AC_BODY.format(vdd=os.environ["SIGNOFF_VDD"]))
    try:
        data = np.loadtxt(folder / "resonance.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read the resonance sweep: {error}") from None
    return peak_frequency(data[:, 0], data[:, 1])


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


BITS = [f"count{k}" for k in range(9)] + ["if_negative", "done", "timeout"]


def decode(log, vdd):
    """count (count0 is the least significant bit), if_negative, done and timeout from the levels at the end."""
    level = {bit: value(log, f"{bit}_level") > vdd / 2 for bit in BITS}
    count = sum(1 << k for k in range(9) if level[f"count{k}"])
    return count, level["if_negative"], level["done"], level["timeout"]


def offset_runs(corner):
    """(input offset, comparator offset) of each transient at a corner."""
    runs = [(offset, 0.0) for offset in INPUT_OFFSETS_V]
    if corner.startswith("ss"):
        high, low = INPUT_OFFSETS_V
        runs += [(high, -COMPARATOR_OFFSET_V), (low, COMPARATOR_OFFSET_V)]
    return runs


def millivolts(value):
    return f"{value * 1e3:+.0f}mv".replace("+", "p").replace("-", "m")


def run_tag(offset, comparator_offset):
    tag = millivolts(offset)
    if comparator_offset:
        tag += f"_cmp_{millivolts(comparator_offset)}"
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


def level_measures(vdd, comparator_offset=0.0):
    """Control lines that stop the transient 0.1 us after done or timeout rises, and print each output's level."""
    lines = comparator_offset_lines(comparator_offset)
    lines += [f"stop when v(done) > {vdd / 2}", f"stop when v(timeout) > {vdd / 2}", f"tran 10n {STOP_US}u 0 {1 / FS / 20:.4g}",
              "delete all",
              "let last = length(time) - 1",
              "let read_at = time[last] + 100e-9",
              f"if read_at lt {STOP_US * 1e-6}",
              "  stop when time > $&read_at",
              "  resume",
              "end",
              "let last = length(time) - 1"]
    lines += [f"let {name}_level = v({name})[last]" for name in BITS]
    lines += ["print " + " ".join(f"{name}_level" for name in BITS), "quit"]
    return "\n".join(lines)


def estimate(folder, offset, comparator_offset, logic):
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = TRAN_BODY.format(root=ROOT, logic=logic, half=offset / 2, minus_half=-offset / 2,
                            measures=level_measures(vdd, comparator_offset))
    log = ngspice(folder, f"test_mode_{run_tag(offset, comparator_offset)}", body)
    comparator_offset_check(log, comparator_offset)
    return decode(log, vdd)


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
    try:
        f_res = resonance(folder)
        print(f"resonance_khz = {f_res / 1e3:.3f}")
        # each run is an ngspice process of one thread, and stops at done or at the logic's timeout
        logic = logic_include(folder)
        settings = offset_runs(os.environ.get("SIGNOFF_CORNER", ""))
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            runs = list(pool.map(lambda setting: estimate(folder, *setting, logic), settings))
        for setting, (count, negative, done, timeout) in zip(settings, runs):
            tag = run_tag(*setting)
            print(f"count_{tag} = {count}")
            print(f"if_negative_{tag} = {int(negative)}")
            print(f"timeout_{tag} = {int(timeout)}")
            if done and count:
                print(f"if_estimate_khz_{tag} = {2 * FS / count / 1e3:.3f}")
        error, wrong = summarise(runs, f_res)
    except BenchError as error:
        print(f"error: {error}")
        return 1
    print(f"if_error_pct = {error:.3f}")
    print(f"if_sign_errors = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
