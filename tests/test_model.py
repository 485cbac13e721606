# ============================================================================
# test_model.py           tests of the model, its bench and forecasts
# ============================================================================

import json

import numpy as np
import pytest

from model import bench, forecast, sar

LSB = 0.25e-6


def ideal(**changes):
    values = dict(zt=20e3, bit_current=LSB * 2.0 ** np.arange(6))
    values.update(changes)
    return sar.Parameters(**values)


# ----------------------------------------------------------------------------
# Equations and search
# ----------------------------------------------------------------------------

def test_sensitivity_against_hand_figure():
    # 2 pA/rtHz over 1.28 MHz is 2.2627 nA rms, and 11 dB is 3.5481 in amplitude.
    assert sar.sensitivity(2e-12, 1.28e6, 11.0) == pytest.approx(8.0285e-9, rel=1e-4)


def test_sensitivity_scales_with_density_not_bandwidth_squared():
    assert sar.sensitivity(4e-12, 1.28e6, 11.0) == pytest.approx(2 * sar.sensitivity(2e-12, 1.28e6, 11.0))
    assert sar.sensitivity(2e-12, 4 * 1.28e6, 11.0) == pytest.approx(2 * sar.sensitivity(2e-12, 1.28e6, 11.0))


@pytest.mark.parametrize("iin, sign, magnitude", [
    (10e-6 + LSB / 3, 1, 40),
    (10e-6 - LSB / 3, 1, 39),
    (-10e-6 - LSB / 3, 0, 40),
    (-10e-6 + LSB / 3, 0, 39),
    (LSB / 3, 1, 0),
    (-25e-6, 0, 63),
    (25e-6, 1, 63),
])
def test_search_of_ideal_parts(iin, sign, magnitude):
    found_sign, found_magnitude = sar.search(ideal(), iin)
    assert (found_sign[0], found_magnitude[0]) == (sign, magnitude)


def test_offsets_move_the_code_in_opposite_directions():
    iin = 10e-6 + LSB / 3
    # 5 mV at the output is one LSB of current through 20 kOhm.
    ota = ideal(ota_offset=5e-3 / (1 + 20e3 / 5e3))
    comparator = ideal(cmp_offset=5e-3)
    assert sar.search(ota, iin)[1][0] == 41
    assert sar.search(comparator, iin)[1][0] == 39


def test_residual_is_the_output_after_trim():
    parameters = ideal()
    iin = 10e-6 + LSB / 3
    sign, magnitude = sar.search(parameters, iin)
    assert sar.residual(parameters, iin, sign, magnitude)[0] == pytest.approx(20e3 * LSB / 3)


def test_signed_code_counts_zero_of_either_sign_as_equal():
    assert sar.signed_code(0, 0) == sar.signed_code(1, 0) == 0
    assert sar.signed_code(0, 40) == -40
    assert sar.signed_code(1, 40) == 40


def test_noise_draws_are_repeatable_on_a_seed():
    parameters = ideal(output_noise=50e-9, noise_bandwidth=25e6)
    iin = np.linspace(-10e-6, 10e-6, 101)
    first = sar.search(parameters, iin, np.random.default_rng(3))
    second = sar.search(parameters, iin, np.random.default_rng(3))
    assert np.array_equal(first[1], second[1])


def test_drawn_parts_take_each_part_its_own_parameters():
    parameters = ideal()
    parts = {
        "ota_offset": np.zeros(2),
        "cmp_offset": np.array([0.0, 5e-3]),
        "bit_current": np.tile(parameters.bit_current, (2, 1)),
    }
    iin = np.full(2, 10e-6 + LSB / 3)
    residuals, signs, magnitudes = sar.trim_parts(parameters, parts, iin, None, noisy=False)
    assert list(magnitudes) == [40, 39]


# ----------------------------------------------------------------------------
# Forecast inputs and the case file
# ----------------------------------------------------------------------------

def test_parameters_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"zt": 2e4, "bit_current": list(LSB * 2.0 ** np.arange(6)), "ota_offset": 0,
                                "cmp_offset": 0, "output_noise": 4e-8, "noise_bandwidth": 2.5e7}))
    assert forecast.read_parameters(path).zt == 2e4


@pytest.mark.parametrize("text", ["", "{", '{"zt": 2e4}', '{"zt": 2e4, "bit_current": [1, 2]}'])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(forecast.ForecastError):
        forecast.read_parameters(path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(forecast.ForecastError):
        forecast.read_parameters(tmp_path / "none.json")


def test_sample_figures_need_every_figure(tmp_path):
    for sample, text in ((1, "cmp_offset_mv = 1.5\n"), (2, "cmp_offset_mv = -0.5\n")):
        folder = tmp_path / "spec" / "cmp" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    assert forecast.sample_figures(tmp_path, "cmp", ["cmp_offset_mv"])[:, 0].tolist() == [1.5, -0.5]
    (tmp_path / "spec" / "cmp" / "tt_sample_2" / "run.log").write_text("cmp_offset_mv = nan-ish\n")
    with pytest.raises(forecast.ForecastError):
        forecast.sample_figures(tmp_path, "cmp", ["cmp_offset_mv"])


def code_run(folder, logs):
    for name, text in logs.items():
        run = folder / "spec" / "noise_code" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
    return folder


def noise_log(density, integrated):
    return (f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nin_pa_rthz = {density}\n"
            f"in_10k_pa_rthz = 7.5\nin_40k_pa_rthz = 3.25\nin_int_na = {integrated}\n")


def test_run_figures_reads_one_log(tmp_path):
    (tmp_path / "run.log").write_text("in_int_na = 2.5\nin_pa_rthz = 2.1\n")
    assert forecast.run_figures(tmp_path, ["in_pa_rthz", "in_int_na"]) == {"in_pa_rthz": 2.1, "in_int_na": 2.5}
    with pytest.raises(forecast.ForecastError):
        forecast.run_figures(tmp_path / "none", ["in_pa_rthz"])


@pytest.mark.parametrize("name, values", [
    ("tt_magnitude_40.0_sign_1", {"magnitude": 40.0, "sign": 1.0}),
    ("tt_magnitude_0.0_sign_1.0", {"magnitude": 0.0, "sign": 1.0}),
    ("tt_magnitude_63", {"magnitude": 63.0}),
    ("ss_magnitude_40.0_sign_1", None),
    ("tt_magnitude", None),
])
def test_run_values_from_folder_names(name, values):
    assert forecast.run_values(name, "tt") == values


def test_code_runs_by_sign_and_magnitude(tmp_path):
    code_run(tmp_path, {"tt_magnitude_0.0_sign_1.0": noise_log(1.95, 2.24),
                        "tt_magnitude_40.0_sign_0": noise_log(2.14, 2.55),
                        "tt_magnitude_63.0": noise_log(2.3, 2.7),
                        "ss_magnitude_40.0_sign_1": noise_log(9, 9)})
    runs = forecast.code_runs(tmp_path)
    assert sorted(runs) == [(0, 40), (1, 0), (1, 63)]
    assert runs[(0, 40)]["in_pa_rthz"] == 2.14
    assert runs[(1, 0)]["in_int_na"] == 2.24


@pytest.mark.parametrize("text", [
    "in_pa_rthz = 2.1\nin_10k_pa_rthz = 7.5\nin_40k_pa_rthz = 3.25\n",
    noise_log(2.1, "2.5x"),
    noise_log(2.1, "nan"),
])
def test_code_runs_fail_on_a_missing_or_garbled_figure(tmp_path, text):
    code_run(tmp_path, {"tt_magnitude_0.0_sign_1": noise_log(1.95, 2.24), "tt_magnitude_40.0_sign_1": text})
    with pytest.raises(forecast.ForecastError):
        forecast.code_runs(tmp_path)


def test_code_runs_fail_without_runs(tmp_path):
    with pytest.raises(forecast.ForecastError):
        forecast.code_runs(tmp_path)
    code_run(tmp_path, {"ss_magnitude_40.0_sign_1": noise_log(2.1, 2.5)})
    with pytest.raises(forecast.ForecastError):
        forecast.code_runs(tmp_path)


def test_code_sensitivities_against_hand_figures():
    runs = {(1, 0): {"in_pa_rthz": 5.0, "in_int_na": 1.0},
            (1, 40): {"in_pa_rthz": 2.0, "in_int_na": 3.0},
            (0, 40): {"in_pa_rthz": 7.0, "in_int_na": 7.0}}
    figures = forecast.code_sensitivities(runs)
    # 2 pA/rtHz as in the hand figure above; 11 dB is 3.5481 in amplitude.
    assert figures["sensitivity_code_na_rms"] == pytest.approx(8.0285, rel=1e-4)
    assert figures["sensitivity_integrated_mid_code_na_rms"] == pytest.approx(3.5481, rel=1e-4)
    assert figures["sensitivity_integrated_code_na_rms"] == pytest.approx(10.644, rel=1e-4)


def test_code_sensitivities_need_both_codes():
    with pytest.raises(forecast.ForecastError):
        forecast.code_sensitivities({(1, 40): {"in_pa_rthz": 2.0, "in_int_na": 3.0}})
    with pytest.raises(forecast.ForecastError):
        forecast.code_sensitivities({(1, 0): {"in_pa_rthz": 2.0, "in_int_na": 3.0}})


def test_noise_record_rows_carry_the_nulled_leakage():
    figures = dict(in_pa_rthz=2.1, in_10k_pa_rthz=7.5, in_40k_pa_rthz=3.25, in_int_na=2.5)
    rows = forecast.noise_record({(1, 63): figures, (1, 0): figures, (0, 40): figures})
    assert [row[:3] for row in rows] == [[0, 40, pytest.approx(-10.0)], [1, 0, pytest.approx(0.0)],
                                         [1, 63, pytest.approx(15.75)]]
    assert rows[0][3:] == [2.1, 7.5, 3.25, 2.5]


def test_record_table_columns_line_up_with_figures():
    runs = {(1, 20): dict(in_pa_rthz=2.0, in_10k_pa_rthz=5.0, in_40k_pa_rthz=3.0, in_int_na=2.3)}
    header, row = [line.split() for line in forecast.record_table(runs).splitlines()]
    assert dict(zip(header, row)) == {"sign": "1", "magnitude": "20", "leakage_ua": "5.00",
                                      "in_pa_rthz": "2.0000", "in_10k_pa_rthz": "5.0000",
                                      "in_40k_pa_rthz": "3.0000", "in_int_na": "2.3000"}


def test_noise_record_command(tmp_path, capsys):
    run = code_run(tmp_path / "run", {"tt_magnitude_40.0_sign_1": noise_log(2.1, 2.5)})
    assert forecast.main(["--noise-record", str(run), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "noise_record.txt").read_text() == capsys.readouterr().out
    assert forecast.main(["--noise-record", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1


def test_cases_sit_a_third_of_an_lsb_from_boundaries():
    parameters = ideal()
    currents, signs, magnitudes = forecast.logic_cases(parameters)
    inside = currents[np.abs(currents) < 15.75e-6]
    distance = np.abs(inside / LSB - np.round(inside / LSB))
    assert np.allclose(distance, 1 / 3, atol=1e-6)
    assert 25e-6 in currents and -25e-6 in currents
    assert set(magnitudes.tolist()) == set(range(64))


# ----------------------------------------------------------------------------
# Tracking loop
# ----------------------------------------------------------------------------

def code_changes(signs, magnitudes, start):
    """(edge, signed code) at each change of the code of the first part."""
    codes = sar.signed_code(signs[:, 0], magnitudes[:, 0])
    changes, previous = [], start
    for edge, code in enumerate(codes):
        if code != previous:
            changes.append((edge, int(code)))
            previous = code
    return changes


def held(iin):
    return sar.ramp(iin, 0.0)


def track_high(edges):
    return np.ones(edges, dtype=int)


def test_track_steps_by_one_every_two_decisions():
    signs, magnitudes = sar.track(ideal(), 1, 0, held(10.1e-6), track_high(10 + 16 * 39 + 1))
    assert code_changes(signs, magnitudes, 0) == [(10 + 16 * step, step + 1) for step in range(40)]


@pytest.mark.parametrize("sign, iin, codes", [(1, 25e-6, [61, 62, 63]), (0, -25e-6, [-61, -62, -63])])
def test_track_holds_at_full_scale(sign, iin, codes):
    signs, magnitudes = sar.track(ideal(), sign, 60, held(iin), track_high(200))
    changes = code_changes(signs, magnitudes, sar.signed_code(sign, 60))
    assert changes == list(zip([10, 26, 42], codes))
    assert np.all(magnitudes <= 63)


@pytest.mark.parametrize("sign, iin, states", [
    (0, 0.6e-6, [(0, 2), (0, 1), (0, 0), (1, 1), (1, 2), (1, 3)]),
    (1, -0.6e-6, [(1, 2), (1, 1), (1, 0), (0, 1), (0, 2), (0, 3)]),
])
def test_track_crosses_zero_keeping_the_sign_at_zero(sign, iin, states):
    signs, magnitudes = sar.track(ideal(), sign, 3, held(iin), track_high(100))
    edges = [10 + 16 * step for step in range(len(states))]
    assert [(signs[edge, 0], magnitudes[edge, 0]) for edge in edges] == states
    assert len(code_changes(signs, magnitudes, sar.signed_code(sign, 3))) == len(states)


def test_track_low_never_steps():
    signs, magnitudes = sar.track(ideal(), 1, 0, held(10e-6), np.zeros(200, dtype=int))
    assert not np.any(magnitudes)


def test_track_low_clears_the_first_vote():
    level = track_high(40)
    level[3:6] = 0
    signs, magnitudes = sar.track(ideal(), 1, 0, held(10e-6), level)
    # The vote read on edge 2 is lost, so the next two reads (9 and 17) are needed.
    assert code_changes(signs, magnitudes, 0) == [(17, 1), (33, 2)]


def test_track_clocks_on_edge_1_and_reads_on_edge_2():
    # The leakage asks for a step up only on edges 1, 9, 17 ...
    def leakage(edge):
        return 10e-6 if edge % sar.TRACK_PERIOD == 1 else -10e-6

    signs, magnitudes = sar.track(ideal(), 1, 0, leakage, track_high(30))
    assert code_changes(signs, magnitudes, 0) == [(10, 1), (26, 2)]


# ----------------------------------------------------------------------------
# Tracking forecast
# ----------------------------------------------------------------------------

SLEW = LSB / (16 * sar.CLOCK_PERIOD)


@pytest.mark.parametrize("direction", [1, -1])
def test_slow_ramp_stays_within_the_limit(direction):
    start, end = forecast.RAMP_SPAN[::direction]
    outputs = forecast.ramp_outputs(ideal(), direction * SLEW / 3, start, end)
    assert np.max(np.abs(outputs)) <= forecast.LIMIT


@pytest.mark.parametrize("direction", [1, -1])
def test_fast_ramp_leaves_the_limit(direction):
    start, end = forecast.RAMP_SPAN[::direction]
    assert forecast.ramp_share(ideal(), direction * 1.6 * SLEW, start, end) == 0.0


@pytest.mark.parametrize("direction", [1, -1])
def test_bisection_lands_near_the_slew_of_an_ideal_part(direction):
    # Past the slew the lag grows until the end of the ramp, which allows
    # LIMIT out of zt x span.
    span = forecast.RAMP_SPAN[1] - forecast.RAMP_SPAN[0]
    steepest = direction * forecast.steepest_ramp(ideal(), direction)
    assert forecast.loop_slew(ideal()) == pytest.approx(SLEW)
    assert SLEW <= steepest <= SLEW / (1 - forecast.LIMIT / (20e3 * span))


@pytest.mark.parametrize("iin, least", [(5.3e-6, 21), (-5.3e-6, -22), (1.3e-6, 5)])
def test_ideal_part_dithers_between_adjacent_codes(iin, least):
    dither = forecast.held_dither(ideal(), iin)
    assert (dither["least"][0], dither["greatest"][0]) == (least, least + 1)
    assert dither["change_rate"][0] == pytest.approx(1 / (16 * sar.CLOCK_PERIOD))
    assert dither["peak_to_peak"][0] == pytest.approx(20e3 * LSB)


def test_track_forecast_on_nearly_ideal_parts():
    rng = np.random.default_rng(5)
    spreads = {
        "ota_offset": rng.normal(0.0, 1e-6, 20),
        "cmp_offset": rng.normal(0.0, 1e-6, 20),
        "bit_current": ideal().bit_current * (1 + rng.normal(0.0, 1e-4, (20, 1))),
    }
    figures = forecast.track_forecast(ideal(), spreads, parts=40)
    assert figures["ramp_rising_na_us"] == pytest.approx(-figures["ramp_falling_na_us"], rel=0.02)
    assert 1e3 * SLEW <= figures["ramp_rising_na_us"] <= 1.07e3 * SLEW
    assert figures["dither_p5p3ua_nominal_codes"] == "21/22"
    assert figures["dither_m10ua_fundamental_khz_median"] == pytest.approx(125.0)
    assert figures["dither_p5p3ua_pp_mv_median"] == pytest.approx(5.0, rel=1e-3)


def test_current_labels():
    assert [forecast.current_label(iin) for iin in (0.0, 5.3e-6, -10e-6)] == ["0ua", "p5p3ua", "m10ua"]


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("-3u", -3e-6), ("0", 0.0), ("1.5meg", 1.5e6), ("2e-6", 2e-6)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "ten", "10 u", "1x"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def test_expand_drops_listed_cells_and_keeps_the_rest(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt tia_dac a b\n.ends\n")
    (tmp_path / "level.spice").write_text(".subckt thule_null_blocks a\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.lib models tt\n.include cell.spice\n.include level.spice\nx1 a $ROOT\n.end\n")
    lines = bench.expand(tmp_path / "deck.sp", {"tia_dac"})
    assert ".subckt thule_null_blocks a" in lines
    assert not any("tia_dac" in line or line.startswith(".lib") for line in lines)
    assert f"x1 a {bench.ROOT}" in lines


def test_kit_cells_copies_only_cells_the_netlist_lacks(tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__buf_2 A X\nx1 A X inv\n.ends\n"
                   ".subckt sky130_fd_sc_hd__inv_1 A Y\n.ends\n")
    monkeypatch.setattr(bench, "KIT_NETLIST", kit)
    deck = ["xb1 a b sky130_fd_sc_hd__buf_2", "* sky130_fd_sc_hd__inv_1 in a comment"]
    assert bench.kit_cells(deck, set()) == [".subckt sky130_fd_sc_hd__buf_2 A X", "x1 A X inv", ".ends"]
    assert bench.kit_cells(deck, {"sky130_fd_sc_hd__buf_2"}) == []
    with pytest.raises(bench.BenchError):
        bench.kit_cells(["x1 a sky130_fd_sc_hd__nand_9"], set())


def test_expand_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.expand(tmp_path / "deck.sp", set())


def test_flat_noise_gives_its_own_bandwidth(tmp_path):
    frequency = np.logspace(3, 9, 121)
    path = tmp_path / "output_noise.txt"
    np.savetxt(path, np.column_stack([frequency, np.full(121, 40e-9), np.full(121, 2e-12)]))
    density, bandwidth = bench.output_noise(path)
    assert density == pytest.approx(40e-9)
    assert bandwidth == pytest.approx(1e9 - 1e3, rel=1e-6)


def test_rolled_off_noise_gives_a_smaller_bandwidth(tmp_path):
    frequency = np.logspace(3, 9, 601)
    path = tmp_path / "output_noise.txt"
    spectrum = 40e-9 / np.sqrt(1 + (frequency / 10e6) ** 2)
    np.savetxt(path, np.column_stack([frequency, spectrum]))
    # One pole at 10 MHz has a noise bandwidth of pi / 2 x 10 MHz.
    assert bench.output_noise(path)[1] == pytest.approx(np.pi / 2 * 10e6, rel=0.02)


@pytest.mark.parametrize("text", ["", "1 2\n", "not numbers\n"])
def test_garbled_noise_fails(tmp_path, text):
    path = tmp_path / "output_noise.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.output_noise(path)
