import pytest

from benches import modulator
from benches.modulator import BenchError, measured, transient_body


def measures_log(power="4.213000e+00", swing_y1="5.120000e-01", swing_y2="6.030000e-01"):
    lines = ["supply_avg          =  -2.100000e-03 from=  4.000000e-05 to=  2.000000e-04"]
    for name, text in (("power_mw", power), ("swing_y1_v", swing_y1), ("swing_y2_v", swing_y2)):
        if text is not None:
            lines.append(f"{name} = {text}")
    return "\n".join(lines)


def test_measures_read_by_name():
    assert measured(measures_log()) == {"power_mw": 4.213, "swing_y1_v": 0.512, "swing_y2_v": 0.603}


@pytest.mark.parametrize("log", [measures_log(power="0.000000e+00"), measures_log(swing_y2="0.00000e+00"),
                                 measures_log(swing_y1="-1.0e-01"), measures_log(power=None),
                                 measures_log(power="nan")])
def test_zero_negative_or_missing_measure_fails(log):
    with pytest.raises(BenchError):
        measured(log)


def test_measures_run_after_the_whole_transient():
    body = transient_body(["meas tran code find v(trim0) at=$&record_to"]).splitlines()
    last_resume = max(k for k, line in enumerate(body) if line == "resume")
    assert not any(line.lower().startswith(".meas") for line in body)
    for name in ("meas tran supply_avg ", "meas tran y2q_min ", "let power_mw ", "print swing_y2_v",
                 "meas tran code "):
        assert min(k for k, line in enumerate(body) if line.startswith(name)) > last_resume
    assert body.index("wrdata bits.txt v(dout_i) v(dout_q)") > last_resume


def test_meas_line_in_the_deck_fails(tmp_path, monkeypatch):
    deck = tmp_path / "modulator.sp"
    text = modulator.DECK.read_text().replace(".option klu", ".meas tran early avg v(y1i)\n.option klu")
    deck.write_text(text)
    monkeypatch.setattr(modulator, "DECK", deck)
    with pytest.raises(BenchError):
        transient_body()


def test_measure_window_away_from_the_record_fails(tmp_path, monkeypatch):
    deck = tmp_path / "modulator.sp"
    text = modulator.DECK.read_text().replace(f"record_from={{{modulator.SETTLE}*ts}}", "record_from={520*ts}")
    deck.write_text(text)
    monkeypatch.setattr(modulator, "DECK", deck)
    with pytest.raises(BenchError):
        modulator.transient_body()
