"""Figures of the tune bench from the waveforms and schedule that its deck writes."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, changes, column, crossings, cutoff, phasors,  # noqa: E402
                     read_params, read_wrdata, sample, word, worst_lag)

SETTLE_LIMIT_CYCLES = 28
QUIET_CYCLES = 8
LAG_LIMIT_NS = 1.2


def figures(waves, params):
    if params.get("retune") not in (0.0, 1.0):
        raise MeasureError(f"the schedule's retune is {params.get('retune')}, not 0 or 1")
    if params["retune"] and params["t_end"] <= params["t_retune"]:
        raise MeasureError("the schedule ends before the re-tune frame")
    time = column(waves, "time")
    fclk = params["fclk"]
    tref = 8.0 / fclk
    half = params["vdd"] / 2.0
    bits = [column(waves, f"code{bit}") for bit in range(5)]
    done = column(waves, "done")

    # CODE HISTORY
    # sampled mid-period so that bits of one update never read as two changes
    start, tune_end = params["t_rst"], params["t_tune_end"]
    ticks = np.arange(start + 0.5 / fclk, params["t_end"], 1.0 / fclk)
    history = changes(ticks, word(time, bits, ticks, half))
    tuning = [change for change in history if change[0] <= tune_end]
    settle = (tuning[-1][0] - start) / tref if tuning else 0.0
    late_from = start + SETTLE_LIMIT_CYCLES * tref
    late = [change for change in tuning if late_from < change[0] <= late_from + QUIET_CYCLES * tref]
    held = not [change for change in tuning if change[0] > tune_end - QUIET_CYCLES * tref]
    code_final = int(word(time, bits, [tune_end], half)[0])
    done_tuned = bool(sample(time, done, tune_end)[0] > half)

    # LAG BETWEEN THE SQUARED OUTPUT AND THE REFERENCE
    edges_a = crossings(time, column(waves, "a"), half)
    edges_b = crossings(time, column(waves, "b"), half)
    lag = worst_lag(edges_a, edges_b, tune_end - QUIET_CYCLES * tref, tune_end)

    # CUT-OFF FROM THE MULTI-TONE
    tones = sorted(value for name, value in params.items() if name.startswith("tone"))
    if len(tones) < 3:
        raise MeasureError("the schedule lists fewer than three tones")
    vin = column(waves, "vinp") - column(waves, "vinn")
    vout = column(waves, "voutp") - column(waves, "voutn")
    window = (params["t_mt0"], params["t_mt1"])
    gain = np.abs(phasors(time, vout, tones, *window) / phasors(time, vin, tones, *window))
    gains_db = 20.0 * np.log10(gain / gain[0])
    fc, extrapolated = cutoff(tones[1:], gains_db[1:])
    target = fclk / 8.0

    found = {
        "fc_mhz": fc / 1e6,
        "fc_err_pct": 100.0 * abs(fc - target) / target,
        "fc_extrapolated": int(extrapolated),
        "settle_cycles": settle,
        "late_counts": len(late),
        "code_final": code_final,
        "counts": len(tuning),
        "lag_ns": lag * 1e9,
        "done_tuned": int(done_tuned),
        "dc_gain_db": 20.0 * math.log10(gain[0]),
    }
    # A run without the re-tune frame ends with the multitone window, so it says nothing of the
    # re-tune or of the lock, which needs both frames.
    if params["retune"]:
        retune = [change for change in history if change[0] > params["t_retune"]]
        done_retuned = bool(sample(time, done, params["t_end"])[0] > half)
        found["locked"] = int(done_tuned and held and abs(lag) <= LAG_LIMIT_NS * 1e-9 and not retune
                              and done_retuned)
        found["retune_counts"] = len(retune)
        found["done_retuned"] = int(done_retuned)
    return found


def main(folder):
    waves = read_wrdata(os.path.join(folder, "tune.dat"))
    params = read_params(os.path.join(folder, "tune.par"))
    for name, value in figures(waves, params).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, KeyError) as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
