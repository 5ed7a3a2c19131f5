import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
from measure import MeasureError  # noqa: E402
import model_bench  # noqa: E402


def filter_log(lag_rise=40.0, lag_fall=40.0, phases=None, codes=range(32)):
    lines = [f"anchor lag_rise_ns {lag_rise} lag_fall_ns {lag_fall} amplitude_mv 380"]
    for code in codes:
        phase = -135.0 if phases is None else phases[code]
        lines.append(f"code {code} fc_mhz {12.0 - 0.1 * code} phase_deg {phase} gain_db -3")
    return "\n".join(lines) + "\n"


# BUTTERWORTH PHASE

def test_lag_at_cutoff_is_135_degrees():
    # 135 degrees of a 10 MHz tone is 37.5 ns
    assert model_bench.butterworth_lag_ns(10.0, 10e6) == pytest.approx(37.5, abs=1e-9)


def test_lag_below_and_above_cutoff():
    # x = 0.5: atan(0.5) + atan2(0.5, 0.75) = 60.26 degrees; x = 2: 63.43 + 146.31 = 209.74 degrees
    assert model_bench.butterworth_lag_ns(20.0, 10e6) == pytest.approx(60.255 / 360 * 100, abs=1e-3)
    assert model_bench.butterworth_lag_ns(5.0, 10e6) == pytest.approx(209.744 / 360 * 100, abs=1e-3)


# FILTER FIGURES

def test_tone_lag_follows_the_phase_from_code_16():
    phases = [-100.0 - 2.0 * code for code in range(32)]
    run = model_bench.parse_filter(filter_log(lag_rise=41.0, lag_fall=39.0, phases=phases))
    lag = model_bench.tone_lag_ns(run, 10e6)
    assert lag[16] == pytest.approx(40.0)
    # two degrees more lag a code at 10 MHz is 0.5556 ns a code
    assert lag[20] - lag[16] == pytest.approx(4 * 2.0 / 360 * 100)
    assert lag[0] < lag[16]


def test_tone_lag_unwraps_across_180_degrees():
    phases = [((-170.0 - 1.0 * code + 180.0) % 360.0) - 180.0 for code in range(32)]
    run = model_bench.parse_filter(filter_log(phases=phases))
    lag = model_bench.tone_lag_ns(run, 10e6)
    assert np.all(np.diff(lag) > 0)
    assert lag[31] - lag[0] == pytest.approx(31.0 / 360 * 100)


def test_params_give_the_measured_lag_back():
    phases = [-120.0 - 1.5 * code for code in range(32)]
    run = model_bench.parse_filter(filter_log(lag_rise=44.0, lag_fall=43.0, phases=phases))
    pair = {"a_rise_ns": 3.0, "a_fall_ns": 3.2, "b_rise_ns": 4.0, "b_fall_ns": 4.1}
    params = model_bench.model_params(run, pair, {"d_lead_ns": 0.9, "d_lag_ns": 1.0}, 80e6)
    rise, fall = model_bench.lag_error_ns(params, 16)
    # rising: 44.0 + 3.0 - 37.5 - 4.0, falling: 43.0 + 3.2 - 37.5 - 4.1
    assert rise == pytest.approx(5.5)
    assert fall == pytest.approx(4.6)


def test_filter_log_with_a_missing_code_fails():
    with pytest.raises(MeasureError):
        model_bench.parse_filter(filter_log(codes=range(31)))


def test_filter_log_without_anchor_fails():
    with pytest.raises(MeasureError):
        model_bench.parse_filter(filter_log().split("\n", 1)[1])


def test_garbled_number_fails():
    with pytest.raises(MeasureError):
        model_bench.parse_filter(filter_log().replace("fc_mhz 12.0", "fc_mhz 1x.0"))
    with pytest.raises(MeasureError):
        model_bench.parse_line("pair a_rise_ns 1.0 a_fall_ns nan? b_rise_ns 2\n", "pair", ["a_fall_ns"])
    with pytest.raises(MeasureError):
        model_bench.parse_figures("d_lead_ns = 1.0\n", ["d_lead_ns", "d_lag_ns"])


# DECKS

SOURCE_STEPPING_DECK = """diode from a resistor
v1 a 0 1
r1 a b 1k
d1 b 0 dmod
.model dmod d
.options noopiter gminsteps=0
.control
op
let vb = v(b)
echo "code 7 fc_mhz $&vb"
{extra}
.endc
.end
"""


def test_deck_notes_stay_out_of_the_figures(tmp_path):
    text = model_bench.run_deck(str(tmp_path), "notes", SOURCE_STEPPING_DECK.format(extra=""))
    assert "source stepping" not in text
    assert "source stepping" in (tmp_path / "notes.err").read_text()
    line = [row for row in text.splitlines() if row.startswith("code 7 fc_mhz ")]
    assert len(line) == 1
    # a diode from 1 V through 1 kOhm sits near 0.63 V
    assert 0.5 < float(line[0].split()[-1]) < 0.75


def test_deck_error_on_stderr_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.run_deck(str(tmp_path), "broken", SOURCE_STEPPING_DECK.format(extra="let x = v(nosuchnode)"))


# MARGIN

def test_margin_picks_the_worst_in_either_order():
    assert model_bench.margin_ns([0.2, -0.5], 0.8, 0.9) == pytest.approx(0.3)
    assert model_bench.margin_ns([-0.5, 0.2], 0.8, 0.9) == pytest.approx(0.3)
    # outside on the lagging side
    assert model_bench.margin_ns([1.2, 0.0], 0.8, 0.9) == pytest.approx(-0.3)
    with pytest.raises(MeasureError):
        model_bench.margin_ns([], 0.8, 0.9)


# SWEEP

def test_settle_span_stops_at_the_first_miss_each_side():
    starts = [7.0, 7.5, 8.0, 9.0, 10.0, 11.0, 12.0, 12.5]
    holds = [False, True, True, True, True, True, False, True]
    assert model_bench.settle_span(starts, holds, 9.4) == (7.5, 11.0)
    assert model_bench.settle_span(starts[::-1], holds[::-1], 9.4) == (11.0, 7.5)


def test_settle_span_fails_when_the_centre_misses():
    with pytest.raises(MeasureError):
        model_bench.settle_span([8.0, 9.0, 10.0], [True, False, True], 9.1)


def test_sweep_scales_the_cutoff_to_the_start():
    params = {f"fc_mhz_{code}": 12.0 - 0.1 * code for code in range(32)}
    params.update({"a_rise_ns": 3.0, "a_fall_ns": 3.0, "d_lead_ns": 0.9, "d_lag_ns": 0.9})
    drawn = model_bench.sweep_params(params, 7.0, np.random.default_rng(1))
    assert drawn["fc_mhz_16"] == pytest.approx(7.0)
    assert drawn["fc_mhz_0"] == pytest.approx(12.0 * 7.0 / 10.4)
    # the offset moves the two crossings apart by twice the shift, around the common move
    common = (drawn["a_rise_ns"] + drawn["a_fall_ns"]) / 2 - 3.0
    assert abs(drawn["a_rise_ns"] - drawn["a_fall_ns"]) > 0
    assert math.isfinite(common)
