"""SNDR of the loop model against input level, with the block parameters of one corner.

AC analyses of the two integrators in place give the loop filter's coefficients, the OTAs' lag
and gain, and a transient of the clock, a quantizer and its DAC gives the excess loop delay. The
first integrator's input-referred noise comes from .noise, and enters the model as a seeded
sequence, so every noise figure here is an estimate. Run by signoff as a command bench: it reads
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import integrator_noise, loop_filter, trim  # noqa: E402
from benches.ngspice import BenchError, ngspice  # noqa: E402
from benches.resonance import integrator1_resonance, integrator2_resonance  # noqa: E402
from measure.edges import loop_delay, read_wrdata  # noqa: E402
from measure.spectrum import MeasurementError, level_figures  # noqa: E402
from model.ctsd import TS, sndr_curve  # noqa: E402

# levels in 3 dB steps from just below the noise floor (about -79 dBFS) and 1 dB steps near
# overload; 32500 samples hold 375 periods of the 150 kHz tone
LEVELS_DBFS = np.concatenate([np.arange(-81.0, -12.0, 3.0), np.arange(-12.0, 0.5, 1.0)])
RECORD = 32500
SEEDS = (1, 2)
# records from different starting states at each level and seed, doubled at most twice
STARTS = 8
DOUBLINGS = 2
SEED_SPREAD_DB = 0.5

DELAY_BODY = """
.param ts={1/13e6}
vsupply vdd 0 {vdd}
vrefp_source refp 0 {vdd/2+0.5}
rrefp refp vrefp 20
vrefn_source refn 0 {vdd/2-0.5}
rrefn refn vrefn 20
vmid mid 0 {vdd/2}

* clock at 50 % duty with sharp edges, as in the modulator bench
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {ts/2-0.2n} {ts})
rclock clock_source clk_in 50
xclock clk_in clk clk_b vdd 0 clock
cw_clk clk 0 20f
cw_clk_b clk_b 0 15f

* 100 mv decisions of alternating sign, the input stepping while the clock is low
vinp inp_source 0 pulse({vdd/2-0.05} {vdd/2+0.05} {0.75*ts} 1n 1n {ts-1n} {2*ts})
vinn inn_source 0 pulse({vdd/2+0.05} {vdd/2-0.05} {0.75*ts} 1n 1n {ts-1n} {2*ts})
rinp inp_source inp 10k
rinn inn_source inn 10k
rtest_bit test_bit 0 1k
rtest_sel test_sel 0 1k
xquant inp inn clk clk_b test_bit test_sel dout d d_b vdd 0 quantizer
cw_d d 0 5f
cw_d_b d_b 0 5f

* dac into r_dac at a virtual ground
xdac d d_b vrefp vrefn outp outn vdd 0 feedback_dac
cw_outp outp 0 10f
cw_outn outn 0 10f
xrdac_p outp mid 0 sky130_fd_pr__res_high_po w=0.35 l=462.8
xrdac_n outn mid 0 sky130_fd_pr__res_high_po w=0.35 l=462.8

.control
save v(clk_in) v(outp) v(outn)
tran 0.5n 0.9231u
let dac = v(outp) - v(outn)
wrdata delay.txt v(clk_in) dac
.endc
"""
DELAY_START = 4 * TS


def excess_delay(folder, vdd):
    ngspice(folder, "delay", DELAY_BODY)
    try:
        time, (clock, dac) = read_wrdata(folder / "delay.txt", 2)
        return loop_delay(time, clock, dac, vdd, DELAY_START)
    except MeasurementError as error:
        raise BenchError(str(error)) from None


def corner_loop(folder, vdd):
    """The loop model at this corner's block parameters: the fitted loop filter, with the excess
    loop delay of the quantizer and DAC. Returns the fit and the rising and falling delays."""
    delay, rise, fall = excess_delay(folder, vdd)
    fitted = loop_filter.fit(loop_filter.run(folder, vdd), delay)
    return fitted, rise, fall


def trimmed_loop(folder, vdd, delay):
    """The loop model at the code that the logic's law gives from integrator1's resonance, each
    count taken from an AC resonance as the test mode would count it. Runs in its own folder."""
    trimmed = folder / "trimmed"
    trimmed.mkdir(exist_ok=True)
    count0, code, last, failed = trim.sequence(lambda code: trim.count_of(integrator1_resonance(trimmed, vdd, code)))
    resonances = (integrator1_resonance(trimmed, vdd, code), integrator2_resonance(trimmed, vdd, code))
    fitted = loop_filter.fit(loop_filter.run(trimmed, vdd, code), delay)
    return fitted, (count0, code, last, failed), resonances


def level_sweep(loop, white, flicker, folder):
    """SNDR against level at two seeds, from more starting states at each level until the seeds
    agree on the peak and the dynamic range. Returns the figures of each seed."""
    starts = STARTS
    for _ in range(DOUBLINGS + 1):
        curves = [sndr_curve(loop, LEVELS_DBFS, RECORD, seed, white, flicker, starts=starts) for seed in SEEDS]
        try:
            figures = [level_figures(LEVELS_DBFS, curve) for curve in curves]
        except MeasurementError as error:
            raise BenchError(str(error)) from None
        spread = max(abs(figures[0].peak_sndr_db - figures[1].peak_sndr_db), abs(figures[0].dr_db - figures[1].dr_db))
        if spread < SEED_SPREAD_DB:
            break
        starts *= 2
    else:
        raise BenchError(f"the two seeds differ by {spread:.2f} dB even with {starts // 2} records at each level")

    with open(folder / "sndr_vs_level.csv", "w") as table:
        table.write("level_dbfs," + ",".join(f"sndr_db_seed_{seed}" for seed in SEEDS) + "\n")
        for level, *values in zip(LEVELS_DBFS, *curves):
            table.write(f"{level:g}," + ",".join(f"{value:.3f}" for value in values) + "\n")
    return figures, starts, spread


def show_loop(fitted, rise, fall):
    loop = fitted.loop
    wc2, loss1, loss2 = loop.second_rates
    print(f"ota_dc_gain_db = {fitted.ota_dc_gain_db:.2f}")
    print(f"ota_ugf_mhz = {fitted.ota_ugf_hz / 1e6:.2f}")
    print(f"a1_ts = {loop.a1 * TS:.5f}")
    print(f"dac_gain = {loop.dac_gain:.5f}")
    print(f"a2_ts = {loop.a2 * TS:.5f}")
    print(f"k1 = {loop.k1:.5f}")
    print(f"kd = {loop.kd:.5f}")
    print(f"g_ts = {loop.g * TS:.6f}")
    print(f"compensation = {loop.c:.4f}")
    print(f"resonance1_khz = {loop.wc / (2e3 * np.pi):.3f}")
    print(f"resonance2_khz = {wc2 / (2e3 * np.pi):.3f}")
    print(f"loss1_krad_s = {loss1 / 1e3:.3f}")
    print(f"loss2_krad_s = {loss2 / 1e3:.3f}")
    print(f"cross1_pct = {loop.cross1 * 100:.3f}")
    print(f"lag1_ns = {loop.lag1 * 1e9:.3f}")
    print(f"lag2_ns = {loop.lag2 * 1e9:.3f}")
    print(f"eld_ts = {loop.delay / TS:.4f}")
    print(f"eld_rise_fall_ps = {(rise - fall) * 1e12:.1f}")
    print(f"fit_error_pct = {fitted.error * 100:.2f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        fitted, rise, fall = corner_loop(folder, vdd)
        show_loop(fitted, rise, fall)
        loop_filter.check(fitted)

        freqs, psd = integrator_noise.input_noise(folder)
        white, flicker = integrator_noise.fit_noise(freqs, psd)
        thermal_dbfs, flicker_dbfs = integrator_noise.band_noise_dbfs(white, flicker)
        print(f"white_nv_rthz = {np.sqrt(white) * 1e9:.2f}")
        print(f"thermal_dbfs = {thermal_dbfs:.2f}")
        print(f"flicker_dbfs = {flicker_dbfs:.2f}")
        print("note: the noise figures and every figure of the model below are estimates, with the .noise spectrum as a seeded sequence")

        figures, starts, spread = level_sweep(fitted.loop, white, flicker, folder)

        trimmed, (count0, code, last, failed), resonances = trimmed_loop(folder, vdd, fitted.loop.delay)
        loop_filter.check(trimmed)
        trimmed_figures, trimmed_starts, trimmed_spread = level_sweep(trimmed.loop, white, flicker, folder / "trimmed")
    except (BenchError, MeasurementError) as error:
        print(f"error: {error}")
        return 1
    for seed, figure in zip(SEEDS, figures):
        print(f"sndr_peak_db_seed_{seed} = {figure.peak_sndr_db:.2f}")
        print(f"dr_db_seed_{seed} = {figure.dr_db:.2f}")
    print(f"records_per_level = {starts}")
    print(f"seed_spread_db = {spread:.2f}")
    print(f"peak_level_dbfs = {figures[0].peak_level_dbfs:g}")
    print(f"sndr_peak_db = {(figures[0].peak_sndr_db + figures[1].peak_sndr_db) / 2:.2f}")
    print(f"dr_db = {(figures[0].dr_db + figures[1].dr_db) / 2:.2f}")
    print(f"trim_count0 = {count0}")
    print(f"trim_code = {code}")
    print(f"trim_last_count = {last}")
    print(f"trim_failed = {int(failed)}")
    print(f"trimmed_resonance1_khz = {resonances[0] / 1e3:.3f}")
    print(f"trimmed_resonance2_khz = {resonances[1] / 1e3:.3f}")
    print(f"trimmed_fit_error_pct = {trimmed.error * 100:.2f}")
    print(f"trimmed_records_per_level = {trimmed_starts}")
    print(f"trimmed_seed_spread_db = {trimmed_spread:.2f}")
    print(f"sndr_peak_trimmed_db = {(trimmed_figures[0].peak_sndr_db + trimmed_figures[1].peak_sndr_db) / 2:.2f}")
    print(f"dr_trimmed_db = {(trimmed_figures[0].dr_db + trimmed_figures[1].dr_db) / 2:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
