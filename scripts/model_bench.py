"""Model bench: block runs at the corner, the real-number model with the controller, and the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, crossings, paired_lags, read_params, read_wrdata, sample  # noqa: E402
import tune_post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = 32
RESET_CODE = 16
TUNE_CYCLES = 28
SETTLE_LIMIT_CYCLES = 28
YIELD_BAND = 0.03

# SWEEP SPREADS
# sigma of D on each side, from the dead-zone rows (40 samples at slow, 0.05 to 0.06 ns at
# each temperature end)
SIGMA_D_NS = 0.06
# sigma of the split between rising and falling crossings, from the lag_offset row (8 samples, worst 0.39 ns)
SIGMA_SHIFT_NS = 0.2
# sigma of the pair's common delay difference, chosen, since no bench isolates it
SIGMA_COMMON_NS = 0.1
SWEEP_SEED = 1

_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|Unable to find definition|Unable to open", re.M)


# DECKS

def deck_text(body_path, header, netlist, replace=()):
    """Title, the corner's header, the cells and the deck's body, with $ROOT and replaced lines filled in."""
    with open(body_path) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    for old, new in replace:
        if body.count(old) != 1:
            raise MeasureError(f"{body_path}: expected one line {old!r}")
        body = body.replace(old, new)
    return f"{lines[0]}\n{header}\n.include {netlist}\n{body}\n"


def start_deck(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    notes = open(os.path.join(folder, f"{name}.err"), "w")
    # ngspice writes its notes unbuffered to stderr and the echoed figures buffered to stdout, so
    # the two go to separate files; in one file a note can land in the middle of a figure's line.
    # ngspice reads $ROOT in the benches' own includes from the environment.
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes,
                            env={**os.environ, "ROOT": ROOT})


def finish_deck(process, folder, name):
    code = process.wait()
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    with open(os.path.join(folder, f"{name}.err")) as handle:
        notes = handle.read()
    found = _ERROR.search(text) or _ERROR.search(notes)
    if code != 0 or found:
        raise MeasureError(f"ngspice failed on {name} (exit {code}): {found.group(0) if found else ''}")
    return text


def run_deck(folder, name, text):
    return finish_deck(start_deck(folder, name, text), folder, name)


# PARSING

def parse_filter(text):
    """Anchor lags and amplitude at code 16, and the cut-off, tone phase and gain at every code."""
    anchor = re.findall(r"^anchor lag_rise_ns (\S+) lag_fall_ns (\S+) amplitude_mv (\S+)\s*$", text, re.M)
    rows = re.findall(r"^code (\d+) fc_mhz (\S+) phase_deg (\S+) gain_db (\S+)\s*$", text, re.M)
    if len(anchor) != 1:
        raise MeasureError("the filter run printed no anchor line, or more than one")
    codes = {}
    try:
        lag_rise, lag_fall, amplitude = (float(value) for value in anchor[0])
        for code, fc, phase, gain in rows:
            codes[int(code)] = (float(fc), float(phase), float(gain))
    except ValueError as error:
        raise MeasureError(f"the filter run printed a value that is not a number: {error}") from error
    if sorted(codes) != list(range(CODES)):
        raise MeasureError(f"the filter run gave {len(codes)} of {CODES} codes")
    fc, phase, gain = (np.array([codes[code][index] for code in range(CODES)]) for index in range(3))
    if not np.all(fc > 0) or not all(map(math.isfinite, (lag_rise, lag_fall, amplitude))):
        raise MeasureError("the filter run gave a cut-off or lag that is not a positive number")
    return {"lag_rise_ns": lag_rise, "lag_fall_ns": lag_fall, "amplitude_mv": amplitude,
            "fc_mhz": fc, "phase_deg": phase, "gain_db": gain}


def parse_line(text, tag, names):
    """The numbers after each name on the one line that starts with tag."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(lines) != 1:
        raise MeasureError(f"expected one line starting {tag!r}, found {len(lines)}")
    fields = dict(zip(lines[0][1::2], lines[0][2::2]))
    try:
        return {name: float(fields[name]) for name in names}
    except (KeyError, ValueError) as error:
        raise MeasureError(f"line {tag!r} lacks a number for {error}") from error


def parse_figures(text, names):
    """name = number lines, as the benches print them; each name must appear once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise MeasureError(f"expected one figure {name}, found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError as error:
            raise MeasureError(f"figure {name} is not a number") from error
    return found


# FILTER EQUATIONS

def butterworth_lag_ns(fc_mhz, ftone_hz):
    """Phase delay of the third-order Butterworth 1/((s+1)(s^2+s+1)) at the tone, in ns."""
    x = ftone_hz / (np.asarray(fc_mhz, dtype=float) * 1e6)
    phase = np.arctan(x) + np.arctan2(x, 1.0 - x * x)
    return phase / (2.0 * math.pi * ftone_hz) * 1e9


def tone_lag_ns(filter_run, ftone_hz):
    """Lag from the tone pin's edge to the output crossing at every code.

    The transient at code 16 fixes the lag there, tone path included, and the AC phase at the
    tone carries it to the other codes. Phases are unwrapped from code 16, so no step between
    neighbouring codes may pass half a turn.
    """
    phase = np.radians(filter_run["phase_deg"])
    steps = np.diff(phase)
    steps = (steps + math.pi) % (2.0 * math.pi) - math.pi
    phase = np.concatenate([[0.0], np.cumsum(steps)])
    phase -= phase[RESET_CODE]
    anchor = (filter_run["lag_rise_ns"] + filter_run["lag_fall_ns"]) / 2.0
    return anchor - phase / (2.0 * math.pi * ftone_hz) * 1e9


def model_params(filter_run, pair, deadzone, fclk_hz):
    """The model's figures: the filter by cut-off and excess lag, the pair by delays, the detector by D."""
    ftone = fclk_hz / 8.0
    lag = tone_lag_ns(filter_run, ftone)
    excess = lag - butterworth_lag_ns(filter_run["fc_mhz"], ftone)
    # The filter's own split between rising and falling crossings goes with the squaring comparator's.
    split = (filter_run["lag_rise_ns"] - filter_run["lag_fall_ns"]) / 2.0
    params = {"fclk_hz": fclk_hz}
    for code in range(CODES):
        params[f"fc_mhz_{code}"] = filter_run["fc_mhz"][code]
        params[f"excess_ns_{code}"] = excess[code]
    params["a_rise_ns"] = pair["a_rise_ns"] + split
    params["a_fall_ns"] = pair["a_fall_ns"] - split
    params["b_rise_ns"] = pair["b_rise_ns"]
    params["b_fall_ns"] = pair["b_fall_ns"]
    params["d_lead_ns"] = deadzone["d_lead_ns"]
    params["d_lag_ns"] = deadzone["d_lag_ns"]
    return params


def lag_error_ns(params, code):
    """Lag of a behind b at a code for rising and for falling crossings, as the model's equations give it."""
    ftone = params["fclk_hz"] / 8.0
    lag = butterworth_lag_ns(params[f"fc_mhz_{code}"], ftone) + params[f"excess_ns_{code}"]
    delay = 3.0 / params["fclk_hz"] * 1e9
    return (float(lag + params["a_rise_ns"] - delay - params["b_rise_ns"]),
            float(lag + params["a_fall_ns"] - delay - params["b_fall_ns"]))


def margin_ns(lags, d_lead, d_lag):
    """Smallest distance of any lag from the dead zone's edges; negative when one lies outside."""
    if not lags:
        raise MeasureError("no lag to judge")
    return min(min(d_lag - lag, d_lead + lag) for lag in lags)


def write_params(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.6f}\n")


# MODEL RUNS

def compile_model(folder):
    sources = sorted(os.path.join(ROOT, "model", name) for name in os.listdir(os.path.join(ROOT, "model"))
                     if name.endswith(".sv"))
    target = os.path.join(folder, "loop.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-s", "hustune_loop", "-o", target,
                           os.path.join(ROOT, "rtl", "hustune_ctrl.sv"), *sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"the model did not compile: {done.stderr.strip()[:400]}")
    return target


def run_model(program, params_path, cycles):
    done = subprocess.run(["vvp", "-n", program, f"+params={params_path}", f"+cycles={cycles}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"the model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return parse_figures(done.stdout, ["code_final", "done", "settle_cycles", "late_counts", "counts"])


# TRANSISTOR RUN

def polarity_lags(waves, params, start, stop):
    """Mean lag of a behind b over the b edges in [start, stop], for pol low and for pol high."""
    time = column(waves, "time")
    half = params["vdd"] / 2.0
    edges_b, lags = paired_lags(crossings(time, column(waves, "a"), half),
                                crossings(time, column(waves, "b"), half), start, stop)
    pol = sample(time, column(waves, "polarity"), edges_b) > half
    lags = lags * 1e9
    if not np.any(pol) or np.all(pol):
        raise MeasureError("the last cycles hold only one polarity")
    return float(np.mean(lags[~pol])), float(np.mean(lags[pol]))


def transistor_figures(folder):
    waves = read_wrdata(os.path.join(folder, "tune.dat"))
    params = read_params(os.path.join(folder, "tune.par"))
    figures = tune_post.figures(waves, params)
    tref = 8.0 / params["fclk"]
    end = params["t_tune_end"]
    rise, fall = polarity_lags(waves, params, end - 8 * tref, end)
    return {"code": int(figures["code_final"]), "fc_mhz": figures["fc_mhz"], "done": figures["done_tuned"],
            "settle_cycles": figures["settle_cycles"], "lag_rise_ns": rise, "lag_fall_ns": fall}


# SWEEP

def sweep_params(params, start_mhz, rng):
    """The corner's figures with the filter scaled to a start cut-off at code 16 and D and the pair drawn."""
    scale = start_mhz / params[f"fc_mhz_{RESET_CODE}"]
    drawn = dict(params)
    for code in range(CODES):
        drawn[f"fc_mhz_{code}"] = params[f"fc_mhz_{code}"] * scale
    common, shift = rng.normal(0.0, SIGMA_COMMON_NS), rng.normal(0.0, SIGMA_SHIFT_NS)
    drawn["a_rise_ns"] = params["a_rise_ns"] + common + shift
    drawn["a_fall_ns"] = params["a_fall_ns"] + common - shift
    drawn["d_lead_ns"] = max(params["d_lead_ns"] + rng.normal(0.0, SIGMA_D_NS), 0.0)
    drawn["d_lag_ns"] = max(params["d_lag_ns"] + rng.normal(0.0, SIGMA_D_NS), 0.0)
    return drawn


def settle_span(starts, holds, centre):
    """Lowest and highest start of the unbroken run of holding starts around the centre start."""
    starts = np.asarray(starts, dtype=float)
    holds = np.asarray(holds, dtype=bool)
    middle = int(np.argmin(np.abs(starts - centre)))
    if not holds[middle]:
        raise MeasureError(f"row 2 fails at the start nearest {centre:.2f} MHz")
    low = high = middle
    while low > 0 and holds[low - 1]:
        low -= 1
    while high < len(starts) - 1 and holds[high + 1]:
        high += 1
    return float(starts[low]), float(starts[high])


def run_sweep(program, params, folder, count, seed=SWEEP_SEED, cycles=36):
    rng = np.random.default_rng(seed)
    target = params["fclk_hz"] / 8e6
    rows = []
    for index, start in enumerate(np.linspace(7.0, 13.0, count)):
        drawn = sweep_params(params, start, rng)
        path = os.path.join(folder, "sweep_params.txt")
        write_params(path, drawn)
        result = run_model(program, path, cycles)
        code = int(result["code_final"])
        fc = drawn[f"fc_mhz_{code}"]
        holds = result["settle_cycles"] <= SETTLE_LIMIT_CYCLES and result["late_counts"] == 0
        rows.append({"start_mhz": start, "code": code, "fc_mhz": fc, "error_pct": 100.0 * (fc / target - 1.0),
                     "settle_cycles": result["settle_cycles"], "late_counts": int(result["late_counts"]),
                     "done": int(result["done"]), "holds": holds})
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("start_mhz,code,fc_mhz,error_pct,settle_cycles,late_counts,done\n")
        for row in rows:
            handle.write("{start_mhz:.4f},{code},{fc_mhz:.4f},{error_pct:.3f},{settle_cycles:.2f},"
                         "{late_counts},{done}\n".format(**row))
    return rows


def sweep_figures(rows, centre):
    inside = [row for row in rows if abs(row["error_pct"]) <= 100.0 * YIELD_BAND]
    low, high = settle_span([row["start_mhz"] for row in rows], [row["holds"] for row in rows], centre)
    return {"yield_pct": 100.0 * len(inside) / len(rows), "settle_span_low_mhz": low, "settle_span_high_mhz": high,
            "settle_worst_cycles": max(row["settle_cycles"] for row in rows)}


# MAIN

def bench(folder, header, netlist, fclk_hz):
    with open(header) as handle:
        header_text = handle.read()
    tune_folder = os.path.join(folder, "tune")
    tune = start_deck(tune_folder, "tune", deck_text(
        os.path.join(ROOT, "benches", "tune.sp"), header_text, netlist,
        [(".param tune_cycles=36", f".param tune_cycles={TUNE_CYCLES}"),
         (".param retune=1", ".param retune=0")]))
    try:
        filter_run = parse_filter(run_deck(folder, "filter", deck_text(
            os.path.join(ROOT, "benches", "model_filter.sp"), header_text, netlist)))
        # the pair sees the tone at the code whose cut-off lies nearest the target
        nearest = int(np.argmin(np.abs(filter_run["fc_mhz"] - fclk_hz / 8e6)))
        amplitude = filter_run["amplitude_mv"] * 10 ** ((filter_run["gain_db"][nearest]
                                                         - filter_run["gain_db"][RESET_CODE]) / 20) / 1e3
        pair = parse_line(run_deck(folder, "pair", deck_text(
            os.path.join(ROOT, "benches", "model_comp.sp"), header_text, netlist,
            [(".param amp=0.38", f".param amp={amplitude:.4f}")])),
            "pair", ["a_rise_ns", "a_fall_ns", "b_rise_ns", "b_fall_ns"])
        deadzone = parse_figures(run_deck(folder, "deadzone", deck_text(
            os.path.join(ROOT, "benches", "deadzone.sp"), header_text, netlist)), ["d_lead_ns", "d_lag_ns"])
    finally:
        finish_deck(tune, tune_folder, "tune")
    transistors = transistor_figures(tune_folder)

    params = model_params(filter_run, pair, deadzone, fclk_hz)
    params_path = os.path.join(folder, "params.txt")
    write_params(params_path, params)
    program = compile_model(folder)
    model = run_model(program, params_path, TUNE_CYCLES)
    code = int(model["code_final"])
    fc_model = params[f"fc_mhz_{code}"]
    model_rise, model_fall = lag_error_ns(params, transistors["code"])
    margin = margin_ns([transistors["lag_rise_ns"], transistors["lag_fall_ns"]],
                       params["d_lead_ns"], params["d_lag_ns"])

    rows = run_sweep(program, params, folder, 100)
    figures = {
        "code_error_steps": abs(code - transistors["code"]),
        "fc_error_pct": 100.0 * abs(fc_model - transistors["fc_mhz"]) / transistors["fc_mhz"],
        "code_model": code,
        "code_transistor": transistors["code"],
        "fc_model_mhz": fc_model,
        "fc_transistor_mhz": transistors["fc_mhz"],
        "done_model": int(model["done"]),
        "done_transistor": transistors["done"],
        "settle_model_cycles": model["settle_cycles"],
        "settle_transistor_cycles": transistors["settle_cycles"],
        "lag_rise_transistor_ns": transistors["lag_rise_ns"],
        "lag_fall_transistor_ns": transistors["lag_fall_ns"],
        "lag_rise_model_ns": model_rise,
        "lag_fall_model_ns": model_fall,
        "margin_transistor_ns": margin,
        "d_lead_ns": params["d_lead_ns"],
        "d_lag_ns": params["d_lag_ns"],
        "tone_amplitude_mv": amplitude * 1e3,
    }
    figures.update(sweep_figures(rows, params[f"fc_mhz_{RESET_CODE}"]))
    for row in rows:
        print("sweep start {start_mhz:.3f} MHz: code {code}, fc {fc_mhz:.3f} MHz ({error_pct:+.2f} %), "
              "settle {settle_cycles:.2f} cycles, late {late_counts}, done {done}".format(**row))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def long_sweep(params_path, count, folder):
    """A longer sweep on the figures that a model bench run wrote, for the datasheet."""
    params = read_params(params_path)
    program = compile_model(folder)
    rows = run_sweep(program, params, folder, count)
    for name, value in sweep_figures(rows, params[f"fc_mhz_{RESET_CODE}"]).items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", help="params.txt of a model bench run: run only a longer sweep on it")
    parser.add_argument("--starts", type=int, default=601)
    parser.add_argument("--out", default=".")
    args = parser.parse_args()
    if args.sweep:
        os.makedirs(args.out, exist_ok=True)
        long_sweep(args.sweep, args.starts, args.out)
        return
    environment = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    bench(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
          float(os.environ.get("SIGNOFF_FCLK", "80e6")))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
