"""AC resonance of both complex integrators at a trim code, transistors (integrator1 extracted where drawn).

integrator1 is driven by a complex source at its input and loaded by integrator2 held in its
resistive reset, with the split-zero feedback off, as in the test mode. integrator2 is driven at its
y1 inputs by a complex source at the common mode, with its DAC inputs held, and integrator1 left out.
Each resonance is the peak of |y| over a linear sweep. Run alone as a command bench, it prints both
resonances at the ends of the bank and at the power-up code, and their mismatch.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.ngspice import BenchError, ngspice  # noqa: E402
from benches import trim  # noqa: E402

SWEEP = {"points": 2201, "start": "40k", "stop": "260k"}
CODES = (0, trim.POWER_UP, 31)

INTEGRATOR1_BODY = """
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
+ {trim} vocm ibias1 ibias2 vdd 0 integrator1
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n
+ reset2 reset2_b {trim} vocm ibias3 ibias4 vdd 0 integrator2
.control
ac lin {points} {start} {stop}
let magnitude = mag(v(y1_i_p) - v(y1_i_n))
wrdata {name}.txt magnitude
.endc
"""


INTEGRATOR2_BODY = """
.param vdd={vdd}
vsupply vdd 0 {{vdd}}
vcm_source cm 0 {{vdd/2}}
xbias ibias1 ibias2 ibias3 ibias4 vocm vdd 0 bias
* complex drive at the y1 inputs: Q lags I by 90 degrees, a positive frequency
vip y1_i_p cm dc 0 ac 0.05 0
vin y1_i_n cm dc 0 ac 0.05 180
vqp y1_q_p cm dc 0 ac 0.05 -90
vqn y1_q_n cm dc 0 ac 0.05 90
rdip cm dac_i_p 300
rdin cm dac_i_n 300
rdqp cm dac_q_p 300
rdqn cm dac_q_n 300
vreset2 reset2 0 0
vreset2b reset2_b 0 {{vdd}}
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n
+ reset2 reset2_b {trim} vocm ibias3 ibias4 vdd 0 integrator2
.control
ac lin {points} {start} {stop}
let magnitude = mag(v(y2_i_p) - v(y2_i_n))
wrdata {name}.txt magnitude
.endc
"""


def peak_frequency(freqs, magnitude):
    """Frequency of the largest value, refined by a parabola through the log of its neighbours."""
    freqs, magnitude = np.asarray(freqs, float), np.asarray(magnitude, float)
    if freqs.size < 3 or freqs.shape != magnitude.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise BenchError("the resonance sweep is empty, garbled or not positive")
    peak = int(np.argmax(magnitude))
    if peak in (0, len(freqs) - 1):
        raise BenchError(f"the response peaks at the edge of the sweep ({freqs[peak]:.0f} Hz)")
    left, middle, right = np.log(magnitude[peak - 1:peak + 2])
    shift = 0.5 * (left - right) / (left - 2 * middle + right)
    return freqs[peak] + shift * (freqs[peak + 1] - freqs[peak])


def sweep_peak(folder, name, body):
    ngspice(folder, name, body)
    try:
        data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"can't read the sweep {name}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 2:
        raise BenchError(f"the sweep {name} has no magnitude column")
    return peak_frequency(data[:, 0], data[:, 1])


def integrator1_resonance(folder, vdd, code=trim.POWER_UP):
    name = f"resonance1_code{code}"
    return sweep_peak(folder, name, INTEGRATOR1_BODY.format(vdd=vdd, trim=trim.nodes(code), name=name, **SWEEP))


def integrator2_resonance(folder, vdd, code=trim.POWER_UP):
    name = f"resonance2_code{code}"
    return sweep_peak(folder, name, INTEGRATOR2_BODY.format(vdd=vdd, trim=trim.nodes(code), name=name, **SWEEP))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        figures = {code: (integrator1_resonance(folder, vdd, code), integrator2_resonance(folder, vdd, code)) for code in CODES}
    except BenchError as error:
        print(f"error: {error}")
        return 1
    for code, (first, second) in figures.items():
        print(f"resonance1_code{code}_khz = {first / 1e3:.3f}")
        print(f"resonance2_code{code}_khz = {second / 1e3:.3f}")
    mismatch = max(abs(first / second - 1) * 100 for first, second in figures.values())
    print(f"resonance_mismatch_pct = {mismatch:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
