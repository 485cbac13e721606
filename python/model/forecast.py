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


def write_cases(path, nominal, source):
    currents, signs, magnitudes = logic_cases(nominal)
    lines = [
        "# Generated by python/model/forecast.py (make cases); do not edit.",
        f"# Parameters from {source}",
        f"zt          {nominal.zt:.6e}",
        f"offset      {nominal.offset_gain * nominal.ota_offset:.6e}",
        f"cmp_offset  {nominal.cmp_offset:.6e}",
        *(f"bit {bit}  {current:.6e}" for bit, current in enumerate(nominal.bit_current)),
        *(f"case  {current: .6e}  {sign}  {magnitude}"
          for current, sign, magnitude in zip(currents, signs, magnitudes)),
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(currents)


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
            count = write_cases(arguments.cases, nominal, "the model bench at tt, no mismatch")
            print(f"cases = {count}")
            return 0

        if not (arguments.ota and arguments.cmp and arguments.dac):
            raise ForecastError("the forecasts need the ota_mm, cmp and dac_mm runs")
        spreads = mismatch_spreads(arguments.ota, arguments.cmp, arguments.dac, nominal)
        code = code_sensitivities(code_runs(arguments.noise_code)) if arguments.noise_code else {}

        if arguments.cal:
            return compare_cal(nominal, spreads, arguments.cal, out)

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
