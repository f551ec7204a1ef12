import numpy as np
import pytest

from model import measure, netlist
from model.runs import read_trace

LSB = measure.LSB


def test_ideal_codes_known_levels():
    volts = [-0.5, -0.5 + 1.5 * LSB, 0.0, 0.5 - 0.5 * LSB, 0.7, -0.9]
    assert list(measure.ideal_codes(volts)) == [0, 1, 128, 255, 255, 0]


def test_ideal_codes_scale_matters():
    # a full scale read as 2 V would put 0.25 V at code 160, not 192
    assert measure.ideal_codes([0.25])[0] == 192


def test_code_error_picks_largest_either_order():
    assert measure.code_error_lsb([5, 1, 3], [1, 2, 3]) == 4
    assert measure.code_error_lsb([1, 5, 3], [2, 1, 3]) == 4
    assert measure.code_error_lsb([0, 3], [4, 2]) == 4
    assert measure.code_error_lsb([3, 0], [2, 4]) == 4


@pytest.mark.parametrize("codes, ideal", [([], []), ([1, np.nan], [1, 2]), ([1, 2, 3], [1, 2])])
def test_code_error_refuses_bad_input(codes, ideal):
    with pytest.raises(ValueError):
        measure.code_error_lsb(codes, ideal)


def test_crossings_by_edge():
    time = np.linspace(0, 10, 11)
    rising = measure.crossings(time, time, 2.5, "rise")
    falling = measure.crossings(time, 10 - time, 2.5, "fall")
    assert rising == pytest.approx([2.5])
    assert falling == pytest.approx([7.5])
    assert measure.crossings(time, time, 2.5, "fall").size == 0
    with pytest.raises(ValueError):
        measure.crossings(time, time, 2.5, "both")


def test_power_sums_delivered_power():
    assert measure.average_power_mw({"vdd": (1.8, -2e-3)}) == pytest.approx(3.6)
    # a level that takes current back lowers the total
    assert measure.average_power_mw({"vdd": (1.8, -2e-3), "vrefn": (0.4, 1e-3)}) == pytest.approx(3.2)
    with pytest.raises(ValueError):
        measure.average_power_mw({})
    with pytest.raises(ValueError):
        measure.average_power_mw({"vdd": (1.8, float("nan"))})


def test_sndr_of_sine_with_known_spur():
    n = np.arange(64)
    signal = np.sin(2 * np.pi * 31 * n / 64) + 0.01 * np.sin(2 * np.pi * 7 * n / 64 + 0.3)
    assert measure.sndr_db(signal, 31) == pytest.approx(40.0, abs=1e-6)
    signal = np.sin(2 * np.pi * 31 * n / 64) + 0.02 * np.sin(2 * np.pi * 7 * n / 64 + 0.3)
    assert measure.sndr_db(signal, 31) == pytest.approx(33.98, abs=0.01)
    with pytest.raises(ValueError):
        measure.sndr_db(signal, 40)


def _linear_stage(levels, gain=1.93, offset=0.004):
    vref = 0.5
    digits = np.where(levels > vref / 4, 1, np.where(levels < -vref / 4, -1, 0))
    return digits, gain * (levels - digits * vref / 2) + offset


def test_fit_error_zero_for_linear_stage():
    vref, gain, offset = 0.5, 1.93, 0.004
    levels = np.linspace(-vref, vref, 65)
    digits, residues = _linear_stage(levels, gain, offset)
    points = [gain * vref / 2 + offset, gain * vref / 4 + offset, -gain * vref / 4 + offset]
    assert measure.two_segment_fit_error(levels, digits, residues, *points) == pytest.approx(0, abs=1e-9)


def _shifted_stage(shifts, gain=1.93):
    """A linear stage's 65 levels with some residues moved, and its exact points a, b, c."""
    vref = 0.5
    levels = np.linspace(-vref, vref, 65)
    digits, residues = _linear_stage(levels, gain, 0.0)
    for index, shift in shifts.items():
        residues[index] += shift
    return levels, digits, residues, [gain * vref / 2, gain * vref / 4, -gain * vref / 4]


@pytest.mark.parametrize("index, shift", [(40, 0.01), (40, -0.01), (20, 0.01)])
def test_fit_error_of_known_residue_shift(index, shift):
    levels, digits, residues, points = _shifted_stage({index: shift})
    expected = abs(shift) / 1.93 / LSB
    assert measure.two_segment_fit_error(levels, digits, residues, *points) == pytest.approx(expected, rel=1e-6)


def test_fit_error_refuses_bad_points_and_lengths():
    levels = np.linspace(-0.5, 0.5, 5)
    digits, residues = _linear_stage(levels)
    with pytest.raises(ValueError):
        measure.two_segment_fit_error(levels, digits, residues, 0.1, 0.2, -0.2)
    with pytest.raises(ValueError):
        measure.two_segment_fit_error(levels[:-1], digits, residues, 0.48, 0.24, -0.24)


@pytest.mark.parametrize("index, shift", [(44, 0.01), (44, -0.01), (10, 0.01), (10, -0.01)])
def test_fit_errors_keep_their_sign(index, shift):
    levels, digits, residues, points = _shifted_stage({index: shift})
    errors = measure.two_segment_fit_errors(levels, digits, residues, *points)
    assert errors[index] == pytest.approx(shift / 1.93 / LSB, rel=1e-6)
    assert np.delete(errors, index) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.01, -0.02), (-0.02, 0.01)])
def test_fit_error_picks_largest_either_order(first, second):
    levels, digits, residues, points = _shifted_stage({20: first, 44: second})
    expected = 0.02 / 1.93 / LSB
    assert measure.two_segment_fit_error(levels, digits, residues, *points) == pytest.approx(expected, rel=1e-6)


WINDOW = np.arange(116, 140.125, 0.25) * 1e-3


def test_digit_step_in_each_window():
    upper = measure.digit_step(WINDOW, np.where(WINDOW > 0.1283, 1, 0), 0, 1, 4e-3)
    assert upper == pytest.approx(0.128375, abs=1e-9)
    lower = measure.digit_step(-WINDOW, np.where(-WINDOW < -0.1302, -1, 0), -1, 0, 4e-3)
    assert lower == pytest.approx(-0.130125, abs=1e-9)
    # the same window given in falling order
    digits = np.where(WINDOW > 0.1283, 1, 0)
    assert measure.digit_step(WINDOW[::-1], digits[::-1], 0, 1, 4e-3) == upper


def test_digit_step_through_a_mixed_region():
    digits = np.where(WINDOW > 0.1283, 1, 0)
    digits[np.isclose(WINDOW, 0.1285)] = 0
    digits[np.isclose(WINDOW, 0.128)] = 1
    assert measure.digit_step(WINDOW, digits, 0, 1, 4e-3) == pytest.approx(0.12825, abs=1e-9)


@pytest.mark.parametrize("levels, digits, below, above", [
    (WINDOW, np.where(WINDOW > 0.137, 1, 0), 0, 1),
    (WINDOW, np.where(WINDOW > 0.119, 1, 0), 0, 1),
    (WINDOW, np.zeros(WINDOW.size), 0, 1),
    (WINDOW, np.where(WINDOW > 0.1283, 1, -1), 0, 1),
    (WINDOW, np.where(WINDOW > 0.1283, 1, 0), 1, 0),
    (WINDOW[:-1], np.where(WINDOW > 0.1283, 1, 0), 0, 1),
    (np.where(WINDOW > 0.13, np.nan, WINDOW), np.where(WINDOW > 0.1283, 1, 0), 0, 1),
    ([], [], 0, 1),
])
def test_digit_step_refuses_a_window_that_shows_no_clear_step(levels, digits, below, above):
    with pytest.raises(ValueError):
        measure.digit_step(levels, digits, below, above, 4e-3)


def test_noise_root_sum_square():
    assert measure.noise_uv({"a": 30.0, "b": 40.0}) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        measure.noise_uv({"a": -1.0})
    with pytest.raises(ValueError):
        measure.noise_uv({})


def test_mos_count_of_nested_netlist():
    assert netlist.mos_count("tests/cases/two_level.sp") == 5


def test_mos_count_refuses_unknown_subcircuit(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nx1 a b missing_cell\n.end\n")
    with pytest.raises(ValueError):
        netlist.mos_count(deck)


def test_trace_refuses_garbled_line(tmp_path):
    trace = tmp_path / "codes.txt"
    trace.write_text("word 12.0 128 1 0\nword 20.0 12x\n")
    with pytest.raises(ValueError):
        read_trace(trace)


def test_trace_reads_point_sets(tmp_path):
    trace = tmp_path / "codes.txt"
    trace.write_text("word 12.0 128 1 0\npoints 2 40.0 250 123 -124\npoints 1 56.0 -3 7 -5\n"
                     "digits 64.0 1 0 -1 0 1 1 2 0\n")
    words, cals, points, digits = read_trace(trace)
    assert words.shape == (1, 4) and cals.shape == (0, 5)
    assert points.tolist() == [[2, 40.0, 250, 123, -124], [1, 56.0, -3, 7, -5]]
    assert digits.tolist() == [[64.0, 1, 0, -1, 0, 1, 1, 2, 0]]
    trace.write_text("word 12.0 128 1 0\npoints 3 40.0 250 123 -124\n")
    with pytest.raises(ValueError):
        read_trace(trace)


def test_aperture_delay_recovers_known_delay():
    time = np.linspace(0, 600e-9, 60001)
    volts = 0.445 * np.sin(2 * np.pi * 59.5703125e6 * time)
    instants = 20e-9 + 8e-9 * np.arange(60)
    codes = measure.ideal_codes(np.interp(instants - 137e-12, time, volts))
    delay = measure.aperture_delay(time, volts, instants, codes)
    assert abs(delay - 137e-12) < 15e-12
    # a delay of the other sign is outside the search and ends at its edge, not at -137 ps
    codes = measure.ideal_codes(np.interp(instants + 137e-12, time, volts))
    assert measure.aperture_delay(time, volts, instants, codes) < 15e-12


def test_mismatch_table_reads_samples_in_order(tmp_path):
    from model import mismatch_table
    for number, error in ((2, 1.0), (10, 2.0), (1, 0.0)):
        folder = tmp_path / "spec" / "converter" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        figures = {name: 0 for name in mismatch_table.COLUMNS}
        figures["code_error_lsb"] = error
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    rows = mismatch_table.table(tmp_path).splitlines()[2:]
    assert [row.split("|")[1].strip() for row in rows] == ["1", "2", "10"]
    assert [row.split("|")[2].strip() for row in rows] == ["0", "1", "2"]


def test_mismatch_table_refuses_unfinished_sample(tmp_path):
    from model import mismatch_table
    (tmp_path / "spec" / "converter" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(ValueError):
        mismatch_table.table(tmp_path)


def test_decision_thresholds_of_a_staircase():
    levels = np.linspace(-0.5, 0.5, 65)
    digits = np.where(levels > 0.13, 1, np.where(levels < -0.12, -1, 0))
    lower, upper = measure.decision_thresholds(levels, digits)
    assert abs(lower + 0.1172) < 1e-3 and abs(upper - 0.1328) < 1e-3
    # the same staircase given in falling order
    assert measure.decision_thresholds(levels[::-1], digits[::-1]) == (lower, upper)


def test_decision_thresholds_refuse_missing_step():
    levels = np.linspace(-0.5, 0.5, 65)
    with pytest.raises(ValueError):
        measure.decision_thresholds(levels, np.where(levels > 0.13, 1, 0))
    with pytest.raises(ValueError):
        measure.decision_thresholds(levels, np.zeros(64))


def _residue_run(folder, level_set, upper=0.1283, lower=-0.1302, steered_digit=0, cycles_short=0):
    """Waves and log of a residue bench run on a linear stage of gain 1.93 with the given thresholds."""
    from model import residue_levels as bench
    supply, gain = 1.7, 1.93
    levels = bench.LEVEL_SETS[level_set]
    inputs = np.concatenate([np.zeros(len(bench.POINT_CYCLES)), levels, np.zeros(3)])
    digits = np.where(inputs > upper, 1, np.where(inputs < lower, -1, 0))
    residues = gain * (inputs - digits * 0.25)
    residues[:3] = [gain * 0.25, gain * 0.125, -gain * 0.125]
    digits[:3] = [0, steered_digit, 0]
    end = bench.EDGE_0 + (len(inputs) - 1 - cycles_short) * bench.PERIOD
    time = np.arange(0, end, 0.1e-9)
    phase = (time - bench.EDGE_0) % bench.PERIOD
    held = np.clip(np.floor((time - bench.EDGE_0 + 1e-9) / bench.PERIOD).astype(int), 0, None)
    passed = np.clip(np.floor((time - bench.EDGE_0 + 4e-9) / bench.PERIOD).astype(int) - 1, 0, None)
    columns = {
        "v(inp)": 0.9 + inputs[held] / 2, "v(inn)": 0.9 - inputs[held] / 2,
        "v(o1p)": 1.25 + residues[passed] / 2, "v(o1n)": 1.25 - residues[passed] / 2,
        "v(c1u)": supply * (digits[passed] == 1), "v(c1d)": supply * (digits[passed] == -1),
        "v(ph1e)": supply * ((phase > 0.5e-9) & (phase < 3.95e-9)),
        "v(ph2e)": supply * ((phase > 4.45e-9) | (phase < 0.15e-9)),
    }
    table = np.column_stack([time, *columns.values()])
    np.savetxt(folder / "waves.txt", table, header=" ".join(["time", *columns]), comments="")
    (folder / "run.log").write_text(f"supply = {supply}\n")


def _figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.mark.parametrize("levels, up, down, counts", [
    ("window", 128.375, -130.125, (47, 40)),
    ("staircase", 132.81, -132.81, None),
])
def test_residue_post_finds_both_steps(tmp_path, capsys, levels, up, down, counts):
    from model import residue_post
    _residue_run(tmp_path, levels)
    assert residue_post.main(tmp_path, levels) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["fit_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["threshold_up_mv"] == pytest.approx(up, abs=0.01)
    assert figures["threshold_down_mv"] == pytest.approx(down, abs=0.01)
    if counts:
        assert (figures["codes_up"], figures["codes_down"]) == counts


@pytest.mark.parametrize("settings", [
    {"upper": 0.150},
    {"upper": 0.137},
    {"lower": -0.119},
    {"steered_digit": 1},
    {"cycles_short": 2},
])
def test_residue_post_window_refuses_a_run_that_cannot_be_judged(tmp_path, settings):
    from model import residue_post
    _residue_run(tmp_path, "window", **settings)
    with pytest.raises(ValueError):
        residue_post.main(tmp_path, "window")
