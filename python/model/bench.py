# ============================================================================
# bench.py                model against transistors at one test current
# ============================================================================

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import sar

ROOT = Path.cwd()
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)", re.IGNORECASE)
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Each parameter comes from its own short block deck. The cal deck is the
# one that the calibration rows run, so the transistor code is the same.
DECKS = {
    "amp": ("benches/model_amp.sp", ["zt_ohm"]),
    "dac": ("benches/dac_mm.sp", [f"bit{bit}_lsb" for bit in range(sar.BITS)]),
    "ota": ("benches/ota_mm.sp", ["out_offset_mv"]),
    "cmp": ("benches/cmp.sp", ["cmp_offset_mv"]),
    "cal": ("benches/cal.sp", ["code_sign", "code_magnitude", "offset_after_mv"]),
}

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class BenchError(Exception):
    pass


def spice_number(text):
    """10u, -3u, 0, 1.5meg as floats."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\s*", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


# ----------------------------------------------------------------------------
# Decks through the sign-off header and netlist
# ----------------------------------------------------------------------------

def subcircuits(path):
    return {match.group(1).lower() for line in Path(path).read_text().splitlines()
            if (match := SUBCKT.match(line))}


def expand(path, listed):
    """Deck lines with includes inlined, less every file that defines a cell
    of the sign-off netlist (its own copy would shadow the listed one)."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.lstrip().lower().startswith(".lib"):
            continue
        match = INCLUDE.match(line)
        if match:
            included = (Path(path).parent / match.group(1).strip("'\"")).resolve()
            if not included.is_file():
                raise BenchError(f"{path}: include {included} not found")
            if subcircuits(included) & listed:
                continue
            lines += expand(included, listed)
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def kit_cells(lines, listed):
    """Subcircuits of the standard cells that the deck places and the sign-off
    netlist does not hold (a listed kit cell comes extracted from there)."""
    wanted = {match.lower() for line in lines if not line.lstrip().startswith("*")
              for match in KIT_CELL.findall(line)} - {name.lower() for name in listed}
    if not wanted:
        return []
    if not KIT_NETLIST.is_file():
        raise BenchError(f"{KIT_NETLIST}: not found")
    found, keep = [], False
    for line in KIT_NETLIST.read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            keep = match.group(1).lower() in wanted
            wanted.discard(match.group(1).lower())
        if keep:
            found.append(line)
            keep = not line.strip().lower().startswith(".ends")
    if wanted:
        raise BenchError(f"no {', '.join(sorted(wanted))} in {KIT_NETLIST}")
    return found


def write_deck(source, folder, header, netlist):
    """The deck with the corner's header and cells last, so that their
    parameters take the place of the deck's own."""
    listed = subcircuits(netlist)
    lines = expand(ROOT / source, listed)
    end = max((index for index, line in enumerate(lines) if line.strip().lower() == ".end"),
              default=len(lines))
    lines[end:end] = kit_cells(lines, listed) + [f".include {header}", f".include {netlist}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(name, folder, header, netlist):
    source, expected = DECKS[name]
    deck = write_deck(source, folder / name, header, netlist)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {deck.parent}/run.log")

    return read_figures(result.stdout, expected, deck.parent / "run.log")


def read_figures(text, names, source):
    """The printed "name = number" lines of the names asked for, every one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

NOISE_FREQUENCY = 500e3


def output_noise(path):
    """Density at 500 kHz, and the bandwidth that gives the rms of the whole
    spectrum at that density."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: no noise spectrum")
    frequency, spectrum = data[:, 0], data[:, 1]
    if not frequency[0] < NOISE_FREQUENCY < frequency[-1]:
        raise BenchError(f"{path}: 500 kHz is outside the sweep")
    density = float(np.exp(np.interp(np.log(NOISE_FREQUENCY), np.log(frequency), np.log(spectrum))))
    return density, float(np.trapezoid(spectrum**2, frequency) / density**2)


def parameters(folder, header, netlist):
    amp = run_deck("amp", folder, header, netlist)
    dac = run_deck("dac", folder, header, netlist)
    ota = run_deck("ota", folder, header, netlist)
    cmp = run_deck("cmp", folder, header, netlist)

    zt = amp["zt_ohm"]
    density, bandwidth = output_noise(folder / "amp" / "output_noise.txt")
    return sar.Parameters(
        zt=zt,
        bit_current=np.array([sar.LSB * dac[f"bit{bit}_lsb"] for bit in range(sar.BITS)]),
        ota_offset=1e-3 * ota["out_offset_mv"] / (1 + zt / sar.MIXER_RESISTANCE),
        cmp_offset=1e-3 * cmp["cmp_offset_mv"],
        output_noise=density,
        noise_bandwidth=bandwidth,
    )


# ----------------------------------------------------------------------------
# Agreement at one test current
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        iin = spice_number(os.environ["SIGNOFF_IIN"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 2

    # The calibration needs none of the block decks' figures, so it runs
    # beside them on a second core, which takes a minute off every run.
    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            calibration = pool.submit(run_deck, "cal", folder, header, netlist)
            model = parameters(folder, header, netlist)

            # ngspice's transient is noiseless, so the model decides without vn.
            model_sign, model_magnitude = sar.search(model, iin)
            model_code = int(sar.signed_code(model_sign, model_magnitude)[0])

            cal = calibration.result()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    transistor_code = int(sar.signed_code(round(cal["code_sign"]), round(cal["code_magnitude"])))
    (folder / "parameters.json").write_text(json.dumps({
        "zt": model.zt,
        "bit_current": model.bit_current.tolist(),
        "ota_offset": model.ota_offset,
        "cmp_offset": model.cmp_offset,
        "output_noise": model.output_noise,
        "noise_bandwidth": model.noise_bandwidth,
    }, indent=2) + "\n")

    figures = {
        "zt_ohm": model.zt,
        **{f"bit{bit}_na": 1e9 * model.bit_current[bit] for bit in range(sar.BITS)},
        "ota_offset_mv": 1e3 * model.ota_offset,
        "cmp_offset_mv": 1e3 * model.cmp_offset,
        "output_noise_nv_rthz": 1e9 * model.output_noise,
        "noise_bandwidth_mhz": 1e-6 * model.noise_bandwidth,
        "comparator_noise_uv": 1e6 * model.comparator_noise,
        "model_sign": int(model_sign[0]),
        "model_magnitude": int(model_magnitude[0]),
        "transistor_sign": round(cal["code_sign"]),
        "transistor_magnitude": round(cal["code_magnitude"]),
        "model_code": model_code,
        "transistor_code": transistor_code,
        "transistor_offset_mv": cal["offset_after_mv"],
        "code_error_lsb": model_code - transistor_code,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
