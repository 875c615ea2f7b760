import tomllib

from benches.crossed import CORNERS, corner_toml, figures, rows, table, verdicts

OUTPUT = """quantizer ss_hot_rc_low: eld_ts=0.509, eld_min_ts=0.0712, decisions_ok=1
row late, missed on the schematic: 0.509 Ts (at most 0.17) at ss_hot_rc_low
row early, missed on the schematic: 0.0712 Ts (at least 0.08) at ss_hot_rc_low
row decisions, met on the schematic: 1 (at least 1) at ss_hot_rc_low
"""


def test_summary_line_is_read():
    found = figures(OUTPUT, "quantizer", "ss_hot_rc_low")
    assert found == {"eld_ts": 0.509, "eld_min_ts": 0.0712, "decisions_ok": 1.0}
    assert figures(OUTPUT, "quantizer", "ff_hot_low_vdd") == {}
    assert figures(OUTPUT, "ota_gain", "ss_hot_rc_low") == {}


def test_rows_come_from_the_configuration_and_its_limits():
    names = {row["name"] for row in rows()}
    assert {"excess_loop_delay_late", "ota_dc_gain", "bias_startup", "test_mode_if_error"} <= names


def test_corners_are_valid_toml_and_cross_the_locked_ones():
    for corner in CORNERS:
        assert tomllib.loads(corner_toml(corner))["corner"][0] == corner
    settings = {(corner["process"], corner["vdd"], corner["temp"]) for corner in CORNERS}
    assert settings == {("ss", 1.62, 125), ("ff", 1.98, -40), ("ff", 1.62, 125), ("ss", 1.98, -40)}


def test_verdicts_are_signoffs_own():
    said = verdicts(OUTPUT)
    assert said["late"].startswith("missed") and said["decisions"].startswith("met")
    assert verdicts("quantizer tt: eld_ts=0.5\n") == {}


def test_a_row_that_signoff_missed_is_marked_at_its_crossing_only():
    spec_rows = [{"name": "late", "figure": "quantizer.eld_ts", "max": 0.17},
                 {"name": "early", "figure": "quantizer.eld_min_ts", "min": 0.08},
                 {"name": "decisions", "figure": "quantizer.decisions_ok", "min": 1}]
    corners = ["ss_hot_rc_low", "ff_hot_low_vdd"]
    results = {("quantizer", "ss_hot_rc_low"): figures(OUTPUT, "quantizer", "ss_hot_rc_low"),
               ("quantizer", "ff_hot_low_vdd"): {"eld_ts": 0.12, "eld_min_ts": 0.11, "decisions_ok": 1.0}}
    judged = {("quantizer", "ss_hot_rc_low"): verdicts(OUTPUT),
              ("quantizer", "ff_hot_low_vdd"): {"late": "met on the schematic", "early": "met on the schematic"}}
    text, misses = table(results, judged, ["quantizer"], corners, spec_rows)
    assert len(misses) == 2
    assert any("eld_ts = 0.509 at ss_hot_rc_low misses late" in miss for miss in misses)
    assert any("eld_min_ts = 0.0712 at ss_hot_rc_low misses early" in miss for miss in misses)
    assert "**0.509 (misses)**" in text and "| 0.12 |" in text


def test_a_run_without_figures_is_a_miss():
    results = {("ota_gain", "ss_hot_rc_low"): {}}
    _, misses = table(results, {}, ["ota_gain"], ["ss_hot_rc_low"], [])
    assert misses and "no figures" in misses[0]
