import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import measure  # noqa: E402
import tune_post  # noqa: E402


def butterworth3(freq, fc):
    s = 1j * freq / fc
    return 1.0 / ((s + 1.0) * (s * s + s + 1.0))


# CUT-OFF

def test_cutoff_of_a_known_butterworth():
    freqs = np.array([0.9, 1.0, 1.1]) * 10e6
    for fc in (9.7e6, 10.3e6, 10.04e6):
        gains = 20 * np.log10(np.abs(butterworth3(freqs, fc)))
        found, extrapolated = measure.cutoff(freqs, gains)
        assert not extrapolated
        assert found == pytest.approx(fc, rel=1e-6)


def test_cutoff_beyond_the_points_is_flagged():
    freqs = np.array([0.9, 1.0, 1.1]) * 10e6
    low = measure.cutoff(freqs, 20 * np.log10(np.abs(butterworth3(freqs, 8.9e6))))
    high = measure.cutoff(freqs, 20 * np.log10(np.abs(butterworth3(freqs, 11.3e6))))
    assert low[1] and high[1]
    assert low[0] == pytest.approx(8.9e6, rel=1e-6)
    assert high[0] == pytest.approx(11.3e6, rel=1e-6)


def test_cutoff_of_a_second_order_section_is_close():
    freqs = np.array([0.9, 1.0, 1.1]) * 10e6
    damping, f0 = 1.35, 9.8e6
    s = 1j * freqs / f0
    gains = 20 * np.log10(np.abs(1 / (s * s + damping * s + 1)))
    half = 1 - damping ** 2 / 2
    exact = f0 * math.sqrt(half + math.sqrt(half ** 2 + 1))
    found, extrapolated = measure.cutoff(freqs, gains)
    assert not extrapolated
    assert found == pytest.approx(exact, rel=3e-3)


def test_cutoff_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.cutoff([10e6], [-3.0])
    with pytest.raises(measure.MeasureError):
        measure.cutoff([10e6, 9e6], [-2.0, -4.0])
    with pytest.raises(measure.MeasureError):
        measure.cutoff([9e6, 10e6], [-1.0, -1.0])
    with pytest.raises(measure.MeasureError):
        measure.cutoff([9e6, 10e6], [-4.0, -2.0])


# PHASORS AND EDGES

def test_phasor_amplitude_and_sign_of_phase():
    time = np.linspace(0, 2e-6, 40001)
    wave = 0.3 * np.cos(2 * math.pi * 5e6 * time - 0.7) + 0.1 * np.cos(2 * math.pi * 10e6 * time)
    found = measure.phasors(time, wave, [5e6, 10e6], 0.2e-6, 1.8e-6)
    assert abs(found[0]) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(found[0]) == pytest.approx(-0.7, abs=1e-3)
    assert abs(found[1]) == pytest.approx(0.1, rel=1e-3)


def test_phasor_window_outside_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.phasors(time, time, [1e6], 0.5e-6, 1.5e-6)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 100e-9, 10001)
    wave = 0.6 + 0.6 * np.sin(2 * math.pi * 10e6 * time)
    rising = measure.crossings(time, wave, 0.6 + 0.3, rising=True)
    falling = measure.crossings(time, wave, 0.6 + 0.3, rising=False)
    assert rising[0] == pytest.approx(math.asin(0.5) / (2 * math.pi * 10e6), abs=1e-11)
    assert falling[0] == pytest.approx((math.pi - math.asin(0.5)) / (2 * math.pi * 10e6), abs=1e-11)


def test_worst_lag_keeps_sign_in_both_orders():
    edges_b = np.array([100e-9, 200e-9])
    late_then_early = np.array([100.5e-9, 199.1e-9])
    early_then_late = np.array([99.1e-9, 200.5e-9])
    assert measure.worst_lag(late_then_early, edges_b, 0, 1e-6) == pytest.approx(-0.9e-9)
    assert measure.worst_lag(early_then_late, edges_b, 0, 1e-6) == pytest.approx(-0.9e-9)
    assert measure.worst_lag(np.array([101.2e-9, 199.5e-9]), edges_b, 0, 1e-6) == pytest.approx(1.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.worst_lag(late_then_early, edges_b, 300e-9, 400e-9)


def test_word_and_changes():
    time = np.array([0.0, 1.0, 1.001, 2.0, 2.001, 3.0])
    bit0 = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    bit1 = np.array([1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    ticks = np.array([0.5, 1.5, 2.5])
    codes = measure.word(time, [bit0, bit1], ticks, 0.6)
    assert list(codes) == [2, 3, 2]
    assert measure.changes(ticks, codes) == [(1.5, 2, 3), (2.5, 3, 2)]


# FILES

def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time a\n0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time a b\n0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short)
    params = tmp_path / "tune.par"
    params.write_text("fclk 8e7 extra\n")
    with pytest.raises(measure.MeasureError):
        measure.read_params(params)


# WHOLE TUNE MEASUREMENT ON A MADE-UP RUN

def made_up_run(fc=10.2e6, lag=0.4e-9, last_change_cycle=12.0, late_change=False, retune_change=False):
    fclk, vdd = 80e6, 1.2
    tref = 8 / fclk
    params = {"fclk": fclk, "vdd": vdd, "t_rst": 0.5e-6, "t_tune_end": 0.5e-6 + 48 * tref,
              "t_mt0": 6.0e-6, "t_mt1": 7.0e-6, "t_retune": 8.6e-6, "t_end": 9.6e-6, "retune": 1.0}
    tones = np.array([0.1, 0.9, 1.0, 1.1]) * fclk / 8
    params.update({f"tone{index}": value for index, value in enumerate(tones)})
    time = np.arange(0, 9.6e-6 + 1e-12, 0.25e-9)

    steps = [(params["t_rst"] + cycle * tref, code) for cycle, code in
             ((2.0, 17), (4.0, 18), (last_change_cycle, 19))]
    if late_change:
        steps.append((params["t_rst"] + 30.0 * tref, 20))
    if retune_change:
        steps.append((9.0e-6, 21))
    code = np.full(len(time), 16)
    for when, value in steps:
        code[time >= when] = value
    waves = {"time": time}
    for bit in range(5):
        waves[f"code{bit}"] = vdd * ((code >> bit) & 1)
    waves["done"] = vdd * (((time > params["t_rst"] + 40 * tref) & (time < params["t_retune"] + 50e-9))
                           | (time > params["t_retune"] + 600e-9))

    phase_b = 2 * math.pi * (fclk / 8) * time
    waves["b"] = vdd / 2 * (1 + np.tanh(40 * np.sin(phase_b)))
    waves["a"] = vdd / 2 * (1 + np.tanh(40 * np.sin(phase_b - 2 * math.pi * (fclk / 8) * lag)))

    vin = sum(0.05 * np.cos(2 * math.pi * f * time) for f in tones)
    vout = sum(0.05 * abs(butterworth3(f, fc)) * np.cos(2 * math.pi * f * time + np.angle(butterworth3(f, fc)))
               for f in tones)
    waves.update(vinp=0.45 + vin / 2, vinn=0.45 - vin / 2, voutp=0.45 + vout / 2, voutn=0.45 - vout / 2)
    return waves, params


def test_tune_figures_of_a_good_run():
    found = tune_post.figures(*made_up_run())
    assert found["fc_mhz"] == pytest.approx(10.2, rel=3e-3)
    assert found["fc_err_pct"] == pytest.approx(2.0, abs=0.1)
    assert found["settle_cycles"] == pytest.approx(12.0, abs=0.2)
    assert found["late_counts"] == 0
    assert found["code_final"] == 19
    assert found["lag_ns"] == pytest.approx(0.4, abs=0.02)
    assert found["locked"] == 1


def test_tune_figures_catch_each_failure():
    assert tune_post.figures(*made_up_run(lag=1.5e-9))["locked"] == 0
    assert tune_post.figures(*made_up_run(lag=-1.5e-9))["lag_ns"] == pytest.approx(-1.5, abs=0.02)
    late = tune_post.figures(*made_up_run(late_change=True))
    assert late["late_counts"] == 1 and late["settle_cycles"] == pytest.approx(30.0, abs=0.2)
    assert tune_post.figures(*made_up_run(last_change_cycle=44.0))["locked"] == 0
    retuned = tune_post.figures(*made_up_run(retune_change=True))
    assert retuned["retune_counts"] == 1 and retuned["locked"] == 0
    assert tune_post.figures(*made_up_run(fc=9.4e6))["fc_mhz"] == pytest.approx(9.4, rel=0.01)


def test_tune_figures_without_the_retune_frame():
    waves, params = made_up_run(retune_change=True)
    params.update(retune=0.0, t_end=params["t_mt1"])
    found = tune_post.figures(waves, params)
    assert found["fc_mhz"] == pytest.approx(10.2, rel=3e-3)
    assert found["code_final"] == 19 and found["done_tuned"] == 1
    # the code change at 9 us lies past the end, and no lock is claimed without the re-tune frame
    assert "locked" not in found and "retune_counts" not in found and "done_retuned" not in found


def test_tune_figures_need_a_clear_schedule():
    for retune in (None, 2.0, 0.5):
        waves, params = made_up_run()
        if retune is None:
            del params["retune"]
        else:
            params["retune"] = retune
        with pytest.raises(measure.MeasureError):
            tune_post.figures(waves, params)
    waves, params = made_up_run()
    params["t_end"] = params["t_retune"]
    with pytest.raises(measure.MeasureError):
        tune_post.figures(waves, params)


def test_tune_figures_need_every_vector():
    waves, params = made_up_run()
    del waves["a"]
    with pytest.raises(measure.MeasureError):
        tune_post.figures(waves, params)
