# ============================================================================
# forecast.py             yield, sensitivity and records of the model
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import bench, sar

SEED = 20261220
PARTS = 10_000
LIMIT = 25e-3
CURRENT_RANGE = 10e-6
CHANNEL_BANDWIDTH = 1.28e6
SNR_DB = 11.0
CODE_MAGNITUDE = 40
DECK_SIGN = 1
NOISE_FIGURES = ["in_pa_rthz", "in_10k_pa_rthz", "in_40k_pa_rthz", "in_int_na"]


class ForecastError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_parameters(path):
    """Parameters that the model bench wrote at one corner."""
    try:
        data = json.loads(Path(path).read_text())
        parameters = sar.Parameters(
            zt=float(data["zt"]),
            bit_current=np.array([float(value) for value in data["bit_current"]]),
            ota_offset=float(data["ota_offset"]),
            cmp_offset=float(data["cmp_offset"]),
            output_noise=float(data["output_noise"]),
            noise_bandwidth=float(data["noise_bandwidth"]),
        )
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ForecastError(f"{path}: {error}") from None
    if parameters.bit_current.shape != (sar.BITS,) or parameters.zt <= 0:
        raise ForecastError(f"{path}: needs six bit currents and a positive zt")
    return parameters


def run_figures(folder, names):
    """The figures of one run of a deck, from its run.log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise ForecastError(f"{log}: not found")
    try:
        return bench.read_figures(log.read_text(errors="replace"), names, log)
    except bench.BenchError as error:
        raise ForecastError(str(error)) from None


def sample_figures(run_folder, bench_name, names):
    """One row of figures for each mismatch sample of a signoff sim run."""
    samples = sorted(Path(run_folder, "spec", bench_name).glob("*_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not samples:
        raise ForecastError(f"{run_folder}: no mismatch samples of {bench_name}")

    rows = []
    for sample in samples:
        found = run_figures(sample, names)
        rows.append([found[name] for name in names])
    return np.array(rows)


def run_values(name, corner):
    """Parameters in a run folder's name (tt_magnitude_40.0_sign_1), or None
    for a folder of another corner."""
    if not name.startswith(corner + "_"):
        return None
    values, words = {}, []
    for token in name[len(corner) + 1:].split("_"):
        try:
            values["_".join(words)] = float(token)
            words = []
        except ValueError:
            words.append(token)
    if words or "" in values:
        return None
    return values


def code_runs(run_folder, corner="tt"):
    """Noise figures of every noise_code run at one corner, keyed by sign and
    magnitude."""
    folder = Path(run_folder, "spec", "noise_code")
    if not folder.is_dir():
        raise ForecastError(f"{folder}: not found")

    runs = {}
    for run in sorted(folder.iterdir()):
        values = run_values(run.name, corner)
        if not run.is_dir() or not values or "magnitude" not in values:
            continue
        # A run without sign in its folder name has the deck's own.
        key = (int(values.get("sign", DECK_SIGN)), int(values["magnitude"]))
        figures = run_figures(run, NOISE_FIGURES)
        unusable = [name for name, value in figures.items() if not np.isfinite(value)]
        if unusable:
            raise ForecastError(f"{run / 'run.log'}: {', '.join(unusable)} not finite")
        runs[key] = figures
    if not runs:
        raise ForecastError(f"{folder}: no runs at {corner}")
    return runs


def mismatch_spreads(ota_run, cmp_run, dac_run, nominal):
    bits = [f"bit{bit}_lsb" for bit in range(sar.BITS)]
    output_offset = 1e-3 * sample_figures(ota_run, "ota_mm", ["out_offset_mv"])[:, 0]
    return {
        "ota_offset": output_offset / nominal.offset_gain,
        "cmp_offset": 1e-3 * sample_figures(cmp_run, "cmp", ["cmp_offset_mv"])[:, 0],
        "bit_current": sar.LSB * sample_figures(dac_run, "dac_mm", bits),
    }


# ----------------------------------------------------------------------------
# Forecasts
# ----------------------------------------------------------------------------

def trim_yield(nominal, spreads, parts=PARTS, seed=SEED):
    """Share of parts within the limit after trim, each at its own leakage."""
    rng = np.random.default_rng(seed)
    drawn = sar.draw_parts(spreads, parts, rng)
    iin = rng.uniform(-CURRENT_RANGE, CURRENT_RANGE, parts)
    residuals, signs, magnitudes = sar.trim_parts(nominal, drawn, iin, rng)
    return {
        "parts": parts,
        "seed": seed,
        "within_limit_pct": 100.0 * np.mean(np.abs(residuals) <= LIMIT),
        "residual_worst_mv": 1e3 * np.max(np.abs(residuals)),
        "residual_p99_mv": 1e3 * np.percentile(np.abs(residuals), 99),
        "residual_sigma_mv": 1e3 * np.std(residuals),
        "magnitude_largest": int(np.max(magnitudes)),
        "full_scale_parts": int(np.sum(magnitudes == sar.FULL_MAGNITUDE)),
    }


def fixed_current(nominal, spreads, iin, parts=PARTS, seed=SEED):
    """Spread of residual and code over drawn parts at one leakage."""
    rng = np.random.default_rng(seed)
    drawn = sar.draw_parts(spreads, parts, rng)
    residuals, signs, magnitudes = sar.trim_parts(nominal, drawn, np.full(parts, iin), rng)
    codes = sar.signed_code(signs, magnitudes)
    return residuals, codes


def code_sensitivities(runs, magnitude=CODE_MAGNITUDE, sign=1):
    """Sensitivity at the calibrated code from the 500 kHz density, and at
    mid-code and the calibrated code from the noise integrated over the band."""
    def figures(wanted):
        if (sign, wanted) not in runs:
            raise ForecastError(f"no noise_code run at sign {sign}, magnitude {wanted}")
        return runs[(sign, wanted)]

    snr = 10 ** (SNR_DB / 20)
    density = 1e-12 * figures(magnitude)["in_pa_rthz"]
    return {
        "code_magnitude": magnitude,
        "sensitivity_code_na_rms": 1e9 * sar.sensitivity(density, CHANNEL_BANDWIDTH, SNR_DB),
        "sensitivity_integrated_mid_code_na_rms": snr * figures(0)["in_int_na"],
        "sensitivity_integrated_code_na_rms": snr * figures(magnitude)["in_int_na"],
    }


def sweep(nominal, points=6601):
    """Residual and code without mismatch or noise over the whole range."""
    reach = np.sum(nominal.bit_current) + 2 * sar.LSB
    iin = np.linspace(-reach, reach, points)
    sign, magnitude = sar.search(nominal, iin)
    return iin, sar.residual(nominal, iin, sign, magnitude), sar.signed_code(sign, magnitude)


# ----------------------------------------------------------------------------
# Test cases of the logic bench
# ----------------------------------------------------------------------------

def logic_cases(nominal):
    """A third of an LSB either side of every code boundary, both full-scale
    ends, and currents past them, with the model's final codes."""
    lsb = nominal.bit_current[0]
    shift = (nominal.cmp_offset - nominal.offset_gain * nominal.ota_offset) / nominal.zt
    currents = []
    for sign in (0, 1):
        for magnitude in range(sar.FULL_MAGNITUDE + 1):
            boundary = float(sar.dac_current(nominal, sign, magnitude)) + shift
            currents += [boundary - lsb / 3, boundary + lsb / 3]
    full_scale = float(np.sum(nominal.bit_current))
    currents += [-full_scale - 4 * lsb, full_scale + 4 * lsb, -25e-6, 25e-6]
    currents = np.unique(np.round(np.array(currents), 15))
    sign, magnitude = sar.search(nominal, currents)
    return currents, sign, magnitude


# Tracking cases: slopes in A/s, ramps from the far side of zero so that each
# crosses it, run on until the code has sat at full scale for 8 decisions.
TRACK_SLOPES = [10e-3, 40e-3, 100e-3]
TRACK_START = 3e-6
TRACK_DRIFTS = [2e-3, -2e-3]
TRACK_DRIFT_EDGES = 4000
TRACK_TOGGLE_LENGTHS = [1, 3, 9]
TRACK_TOGGLE_FROM = 24
TRACK_TOGGLE_EDGES = 160
TRACK_HELD = [0.0, 5.3e-6, -5.3e-6]
TRACK_HELD_EDGES = 400


def track_case(nominal, iin, slope, edges, low_edge=-1, low_edges=0, en_drop=-1):
    """One tracking case: the search at iin, then the loop with track high
    except the low_edges edges after low_edge, the leakage ramping from done.
    The code changes are listed up to en_drop, when the bench drops en."""
    sign, magnitude = sar.search(nominal, iin)
    level = np.ones(edges, dtype=int)
    if low_edge >= 0:
        level[low_edge + 1:low_edge + 1 + low_edges] = 0
    signs, magnitudes = sar.track(nominal, sign, magnitude, sar.ramp(iin, slope), level)
    codes = sar.signed_code(signs[:, 0], magnitudes[:, 0])
    last = edges if en_drop < 0 else en_drop + 1
    previous = int(sar.signed_code(sign, magnitude)[0])
    steps = []
    for edge in range(last):
        if codes[edge] != previous:
            steps.append((edge, int(codes[edge])))
            previous = int(codes[edge])
    return {"iin": iin, "slope": slope, "edges": edges, "low_edge": low_edge,
            "low_edges": low_edges, "en_drop": en_drop, "sign": int(sign[0]),
            "magnitude": int(magnitude[0]), "steps": steps}


def saturation_edges(nominal, iin, slope):
    """Edges from done until the loop has held full scale for 8 decisions."""
    edges = 256
    while edges < 200_000:
        case = track_case(nominal, iin, slope, edges)
        if case["steps"] and abs(case["steps"][-1][1]) == sar.FULL_MAGNITUDE:
            held = edges - 1 - case["steps"][-1][0]
            if held >= 8 * sar.TRACK_PERIOD:
                return edges
        edges *= 2
    raise ForecastError(f"a ramp of {slope} A/s from {iin} A never reaches full scale")


def logic_track_cases(nominal):
    """Ramps of both signs across zero to full scale, slow drifts about zero,
    track dropped at every phase of the 8-clock cycle for 1, 3 and 9 edges,
    and en dropped at every phase, each with the model's code changes."""
    cases = []
    for slope in TRACK_SLOPES:
        for direction in (1, -1):
            iin = -direction * TRACK_START
            edges = saturation_edges(nominal, iin, direction * slope)
            cases.append(track_case(nominal, iin, direction * slope, edges))
    for slope in TRACK_DRIFTS:
        cases.append(track_case(nominal, 0.0, slope, TRACK_DRIFT_EDGES))
    for length in TRACK_TOGGLE_LENGTHS:
        for phase in range(sar.TRACK_PERIOD):
            cases.append(track_case(nominal, 2e-6, TRACK_SLOPES[-1], TRACK_TOGGLE_EDGES,
                                    low_edge=TRACK_TOGGLE_FROM + phase, low_edges=length))
    for phase in range(sar.TRACK_PERIOD):
        iin = TRACK_HELD[1 + phase % 2]
        cases.append(track_case(nominal, iin, 0.0, TRACK_TOGGLE_EDGES,
                                en_drop=TRACK_TOGGLE_FROM + phase))
    for iin in TRACK_HELD:
        cases.append(track_case(nominal, iin, 0.0, TRACK_HELD_EDGES))
    return cases


def write_cases(path, nominal, source):
    currents, signs, magnitudes = logic_cases(nominal)
    lines = [
        "# Generated by python/model/forecast.py (make cases); do not edit.",
        f"# Parameters from {source}",
        f"zt          {nominal.zt:.6e}",
        f"offset      {nominal.offset_gain * nominal.ota_offset:.6e}",
        f"cmp_offset  {nominal.cmp_offset:.6e}",
        *(f"bit {bit}  {current:.6e}" for bit, current in enumerate(nominal.bit_current)),
        "# case  iin (A)  sign  magnitude",
        *(f"case  {current: .6e}  {sign}  {magnitude}"
          for current, sign, magnitude in zip(currents, signs, magnitudes)),
        "# track  iin (A)  slope (A/s)  edges  low_edge  low_edges  en_drop  sign  magnitude",
        "# step   edge  signed code, each change of the code after done (edge 0)",
    ]
    tracks = logic_track_cases(nominal)
    for case in tracks:
        lines.append(f"track  {case['iin']: .6e}  {case['slope']: .6e}  {case['edges']}  "
                     f"{case['low_edge']}  {case['low_edges']}  {case['en_drop']}  "
                     f"{case['sign']}  {case['magnitude']}")
        lines += [f"step   {edge}  {code}" for edge, code in case["steps"]]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(currents), len(tracks)


# ----------------------------------------------------------------------------
# Tracking loop under mismatch and noise
# ----------------------------------------------------------------------------

TRACK_PARTS = 2000
RAMP_SPAN = (-10e-6, 10e-6)
RAMP_SHARE = 0.99
RAMP_STEPS = 12
HELD_CURRENTS = [0.0, 5.3e-6, -5.3e-6, 10e-6, -10e-6]
DITHER_SETTLE = 256
DITHER_EDGES = 2048


def loop_slew(parameters):
    """Steepest ramp that each part follows, one mean step of its DAC every
    two decisions, A/s."""
    step = np.sum(parameters.bit_current, axis=-1) / sar.FULL_MAGNITUDE
    return step / (2 * sar.TRACK_PERIOD * sar.CLOCK_PERIOD)


def ramp_outputs(parameters, slope, start, end, rng=None):
    """Output of every part at every edge of a ramp from start to end (A),
    with the code that the search finds at start."""
    edges = int(np.ceil((end - start) / (slope * sar.CLOCK_PERIOD))) + 1
    sign, magnitude = sar.search(parameters, np.full(parameters.bit_current.shape[:-1], start), rng)
    leakage = sar.ramp(start, slope)
    signs, magnitudes = sar.track(parameters, sign, magnitude, leakage, np.ones(edges, dtype=int), rng=rng)
    return sar.edge_outputs(parameters, leakage(np.arange(edges)), signs, magnitudes)


def ramp_share(parameters, slope, start, end, rng=None):
    """Share of parts whose output stays within LIMIT on every edge."""
    outputs = ramp_outputs(parameters, slope, start, end, rng)
    return float(np.mean(np.all(np.abs(outputs) <= LIMIT, axis=0)))


def steepest_ramp(parameters, direction, noise_seed=None, steps=RAMP_STEPS, share=RAMP_SHARE):
    """Steepest slope (A/s, of the sign of direction) across RAMP_SPAN that
    share of the parts follow, by bisection between a quarter and twice the
    loop's slew.

    Every trial slope draws the same noise from noise_seed, so that the share
    changes with the slope alone. With noise_seed None the comparator is
    noiseless.
    """
    start, end = RAMP_SPAN if direction > 0 else RAMP_SPAN[::-1]
    slew = float(np.median(loop_slew(parameters)))

    def passes(slope):
        rng = None if noise_seed is None else np.random.default_rng(noise_seed)
        return ramp_share(parameters, direction * slope, start, end, rng) >= share

    low, high = slew / 4, 2 * slew
    if not passes(low):
        raise ForecastError(f"fewer than {100 * share:g}% of parts follow {1e3 * low:.4g} nA/us")
    if passes(high):
        raise ForecastError(f"{100 * share:g}% of parts follow {1e3 * high:.4g} nA/us")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return direction * low


def held_dither(parameters, iin, rng=None, settle=DITHER_SETTLE, edges=DITHER_EDGES):
    """Least and greatest code, output peak-to-peak (V) and code changes a
    second of every part with the leakage held at iin, over the edges after
    settle."""
    sign, magnitude = sar.search(parameters, np.full(parameters.bit_current.shape[:-1], iin), rng)
    level = np.ones(settle + edges + 1, dtype=int)
    signs, magnitudes = sar.track(parameters, sign, magnitude, sar.ramp(iin, 0.0), level, rng=rng)
    signs, magnitudes = signs[settle:], magnitudes[settle:]

    codes = sar.signed_code(signs, magnitudes)
    outputs = sar.edge_outputs(parameters, np.full(len(codes), iin), signs, magnitudes)
    changes = np.sum(np.diff(codes, axis=0) != 0, axis=0)
    return {
        "least": codes.min(axis=0),
        "greatest": codes.max(axis=0),
        "peak_to_peak": outputs.max(axis=0) - outputs.min(axis=0),
        "change_rate": changes / (edges * sar.CLOCK_PERIOD),
    }


def current_label(iin):
    """-5.3e-6 as m5p3ua, for figure names."""
    text = f"{abs(iin) * 1e6:g}".replace(".", "p")
    return ("m" if iin < 0 else "p" if iin > 0 else "") + text + "ua"


def track_forecast(nominal, spreads, parts=TRACK_PARTS, seed=SEED):
    """Steepest ramp of each sign and dither at held leakages over drawn
    parts, with the comparator noise on every decision."""
    rng = np.random.default_rng(seed)
    drawn = sar.drawn_parameters(nominal, sar.draw_parts(spreads, parts, rng))
    noise_seed = int(rng.integers(2**63))

    figures = {
        "track_parts": parts,
        "seed": seed,
        "loop_slew_na_us": 1e3 * float(loop_slew(nominal)),
        "loop_slew_na_us_p1": 1e3 * float(np.percentile(loop_slew(drawn), 1)),
        "loop_slew_na_us_median": 1e3 * float(np.median(loop_slew(drawn))),
        "loop_slew_na_us_p99": 1e3 * float(np.percentile(loop_slew(drawn), 99)),
        "ramp_limit_mv": 1e3 * LIMIT,
        "ramp_span_ua": 1e6 * (RAMP_SPAN[1] - RAMP_SPAN[0]),
        "ramp_share_pct": 100 * RAMP_SHARE,
        "ramp_bisection_steps": RAMP_STEPS,
        "ramp_rising_na_us": 1e3 * steepest_ramp(drawn, 1, noise_seed),
        "ramp_falling_na_us": 1e3 * steepest_ramp(drawn, -1, noise_seed),
        "dither_settle_edges": DITHER_SETTLE,
        "dither_edges": DITHER_EDGES,
    }

    for iin in HELD_CURRENTS:
        name = "dither_" + current_label(iin)
        typical = held_dither(nominal, iin)
        dither = held_dither(drawn, iin, rng)
        two_codes = (dither["greatest"] - dither["least"] == 1) & (dither["change_rate"] > 0)
        pp = 1e3 * dither["peak_to_peak"]
        rate = 1e-3 * dither["change_rate"]
        figures |= {
            f"{name}_nominal_codes": f"{int(typical['least'][0])}/{int(typical['greatest'][0])}",
            f"{name}_two_codes_pct": 100 * float(np.mean(two_codes)),
            f"{name}_code_least": int(np.min(dither["least"])),
            f"{name}_code_greatest": int(np.max(dither["greatest"])),
            f"{name}_pp_mv_median": float(np.median(pp)),
            f"{name}_pp_mv_p1": float(np.percentile(pp, 1)),
            f"{name}_pp_mv_p99": float(np.percentile(pp, 99)),
            f"{name}_change_rate_khz_median": float(np.median(rate)),
            f"{name}_change_rate_khz_p1": float(np.percentile(rate, 1)),
            f"{name}_change_rate_khz_p99": float(np.percentile(rate, 99)),
            f"{name}_fundamental_khz_median": float(np.median(rate)) / 2,
        }
    return figures


# ----------------------------------------------------------------------------
# Noise record against the code
# ----------------------------------------------------------------------------

def noise_record(runs):
    """Sign, magnitude, nulled leakage (uA) and the noise figures, a row a run."""
    return [[sign, magnitude, 1e6 * float(sar.signed_code(sign, magnitude)) * sar.LSB,
             *(figures[name] for name in NOISE_FIGURES)]
            for (sign, magnitude), figures in sorted(runs.items())]


def record_table(runs):
    columns = ["sign", "magnitude", "leakage_ua", *NOISE_FIGURES]
    cells = [[str(row[0]), str(row[1]), f"{row[2]:.2f}", *(f"{value:.4f}" for value in row[3:])]
             for row in noise_record(runs)]
    widths = [max(len(text) for text in column) for column in zip(columns, *cells)]
    return "\n".join("  ".join(text.rjust(width) for text, width in zip(line, widths))
                     for line in [columns, *cells]) + "\n"


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def print_figures(figures, out=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.forecast")
    parser.add_argument("--parameters", help="parameters.json of a model run")
    parser.add_argument("--ota", help="signoff sim run of ota_mm with mismatch samples")
    parser.add_argument("--cmp", help="signoff sim run of cmp with mismatch samples")
    parser.add_argument("--dac", help="signoff sim run of dac_mm with mismatch samples")
    parser.add_argument("--cal", help="signoff sim run of cal with mismatch samples")
    parser.add_argument("--noise-code", help="signoff sim run of noise_code at tt, magnitudes 0 and 40")
    parser.add_argument("--noise-record", help="tabulate this signoff sim run of noise_code at tt")
    parser.add_argument("--cases", help="write the logic bench's case file here")
    parser.add_argument("--track", action="store_true", help="forecast the tracking loop's ramps and dither")
    parser.add_argument("--out", required=True, help="folder for the figures and records")
    arguments = parser.parse_args(argv)

    try:
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)

        if arguments.noise_record:
            table = record_table(code_runs(arguments.noise_record))
            (out / "noise_record.txt").write_text(table)
            print(table, end="")
            return 0

        if not arguments.parameters:
            raise ForecastError("the forecasts need --parameters")
        nominal = read_parameters(arguments.parameters)

        if arguments.cases:
            count, tracks = write_cases(arguments.cases, nominal, "the model bench at tt, no mismatch")
            print(f"cases = {count}")
            print(f"track_cases = {tracks}")
            return 0

        if not (arguments.ota and arguments.cmp and arguments.dac):
            raise ForecastError("the forecasts need the ota_mm, cmp and dac_mm runs")
        spreads = mismatch_spreads(arguments.ota, arguments.cmp, arguments.dac, nominal)
        code = code_sensitivities(code_runs(arguments.noise_code)) if arguments.noise_code else {}

        if arguments.cal:
            return compare_cal(nominal, spreads, arguments.cal, out)

        if arguments.track:
            figures = track_forecast(nominal, spreads)
            with open(out / "track_forecast.txt", "w") as report:
                print_figures(figures, report)
            print_figures(figures)
            return 0

        input_noise = nominal.output_noise / nominal.zt
        figures = {
            "zt_ohm": nominal.zt,
            "input_noise_pa_rthz": 1e12 * input_noise,
            "comparator_noise_uv": 1e6 * nominal.comparator_noise,
            "ota_offset_sigma_mv": 1e3 * np.std(spreads["ota_offset"], ddof=1),
            "cmp_offset_sigma_mv": 1e3 * np.std(spreads["cmp_offset"], ddof=1),
            "samples": len(spreads["cmp_offset"]),
            **trim_yield(nominal, spreads),
            "sensitivity_na_rms": 1e9 * sar.sensitivity(input_noise, CHANNEL_BANDWIDTH, SNR_DB),
            **code,
        }
        with open(out / "forecast.txt", "w") as report:
            print_figures(figures, report)
        print_figures(figures)

        iin, residual, code = sweep(nominal)
        np.savetxt(out / "sweep.csv", np.column_stack([iin, residual, code]), delimiter=",",
                   header="iin_a,residual_v,code", comments="", fmt=["%.6e", "%.6e", "%d"])
        print(f"sweep_residual_worst_mv = {1e3 * np.max(np.abs(residual[np.abs(iin) <= 15.5e-6])):.6g}")
    except ForecastError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def compare_cal(nominal, spreads, cal_run, out):
    """Whole-circuit calibrations under mismatch beside the model's spread."""
    measured = sample_figures(cal_run, "cal", ["offset_after_mv", "code_sign", "code_magnitude"])
    codes = sar.signed_code(np.round(measured[:, 1]).astype(int), np.round(measured[:, 2]).astype(int))
    iin = 10e-6
    residuals, model_codes = fixed_current(nominal, spreads, iin)
    figures = {
        "cal_samples": len(measured),
        "cal_residual_mean_mv": float(np.mean(measured[:, 0])),
        "cal_residual_sigma_mv": float(np.std(measured[:, 0], ddof=1)),
        "cal_residual_worst_mv": float(np.max(np.abs(measured[:, 0]))),
        "cal_code_least": int(np.min(codes)),
        "cal_code_greatest": int(np.max(codes)),
        "model_residual_mean_mv": 1e3 * float(np.mean(residuals)),
        "model_residual_sigma_mv": 1e3 * float(np.std(residuals)),
        "model_residual_worst_mv": 1e3 * float(np.max(np.abs(residuals))),
        "model_code_p1": int(np.percentile(model_codes, 1)),
        "model_code_p99": int(np.percentile(model_codes, 99)),
    }
    with open(out / "cal_mismatch.txt", "w") as report:
        print_figures(figures, report)
        for index, row in enumerate(measured):
            print(f"# sample {index + 1}: offset_after_mv {row[0]:.3f}, code {codes[index]}", file=report)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
