import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

LSB = 3.32e-9


# IDEAL CODE

def test_ideal_code_uses_256_over_255_of_the_end_codes():
    # a DAC of exactly 256 LSB full scale: code 0xFF sits 255 LSB above code 0x00
    offset = 1.594e-6
    i_b_high = offset + 255 * LSB
    assert measure.full_scale(offset, i_b_high) == pytest.approx(256 * LSB)
    # an input 230.0 LSB above the offset is code 230.0, not 230.9 as the 255/256 slip gives
    assert measure.ideal_code(offset + 230.0 * LSB, offset, i_b_high) == pytest.approx(230.0, abs=1e-9)
    assert measure.ideal_code(offset + 28.0 * LSB, offset, i_b_high) == pytest.approx(28.0, abs=1e-9)


def test_ideal_code_scales_with_the_offset_and_full_scale():
    assert measure.ideal_code(2.0e-6, 1.0e-6, 1.0e-6 + 255 * 4e-9) == pytest.approx(250.0)
    assert measure.ideal_code(1.0e-6, 1.0e-6, 3.0e-6) == pytest.approx(0.0)


def test_full_scale_refuses_a_dac_that_does_not_rise():
    with pytest.raises(measure.MeasureError):
        measure.full_scale(2.0e-6, 1.0e-6)


# CONVERT

def convert_lines(codes, errors=(0.0, 0.0, 0.0), supply=-25e-6):
    lines = []
    offset = 1.594e-6
    for (key, code), error in zip(codes.items(), errors):
        i_a = offset + (code - error) * LSB
        for name, value in (("i_a_low", i_a), ("i_a_high", i_a), ("i_b_low", offset),
                            ("i_b_high", offset + 255 * LSB), ("code", code), ("valid_v", 1.2),
                            ("supply_a", supply), ("vdd", 3.3)):
            lines.append(f"convert {key} {name} {value!r}")
    return lines


def test_convert_figures_known_codes():
    lines = convert_lines({"-20": 28, "27": 122, "80": 228}, errors=(0.3, -0.4, 0.1))
    figures = measure.convert_figures(measure.read_raw(lines, "convert"))
    assert figures["code_cold"] == 28
    assert figures["code_span"] == 200
    assert figures["ideal_room"] == pytest.approx(122.4)
    assert figures["code_error_lsb"] == pytest.approx(0.4)
    assert figures["analog_power_uw"] == pytest.approx(82.5)


@pytest.mark.parametrize("errors", [(1.5, 0.2, -0.1), (0.2, -0.1, -1.5), (-0.1, 1.5, 0.2)])
def test_convert_worst_error_in_any_position(errors):
    lines = convert_lines({"-20": 28, "27": 122, "80": 228}, errors=errors)
    figures = measure.convert_figures(measure.read_raw(lines, "convert"))
    assert figures["code_error_lsb"] == pytest.approx(1.5)


def test_convert_missing_temperature_fails():
    lines = convert_lines({"-20": 28, "27": 122})
    with pytest.raises(measure.MeasureError):
        measure.convert_figures(measure.read_raw(lines, "convert"))


def test_convert_current_of_the_wrong_sign_fails():
    lines = [line.replace("i_a_low ", "i_a_low -") for line in convert_lines({"-20": 28, "27": 122, "80": 228})]
    with pytest.raises(measure.MeasureError):
        measure.convert_figures(measure.read_raw(lines, "convert"))


@pytest.mark.parametrize("line", ["convert 27 code", "convert 27 code twelve", "convert 27 code nan"])
def test_garbled_line_fails(line):
    with pytest.raises(measure.MeasureError):
        measure.read_raw([line], "convert")


def test_convert_code_read_without_valid_fails():
    lines = [line.replace("valid_v 1.2", "valid_v 0.0") for line in convert_lines({"-20": 28, "27": 122, "80": 228})]
    with pytest.raises(measure.MeasureError):
        measure.convert_figures(measure.read_raw(lines, "convert"))


# TESTMODE

def forced_code_lines(ideal, below, above, decisions=(1.2, 0.0)):
    offset = 1.594e-6
    return [f"testmode run i_a {offset + ideal * LSB!r}", f"testmode run i_b_low {offset!r}",
            f"testmode run i_b_high {offset + 255 * LSB!r}", f"testmode run code_below {below}",
            f"testmode run code_above {above}", "testmode run vlogic 1.2",
            f"testmode run decision_below {decisions[0]}", f"testmode run decision_above {decisions[1]}"]


def test_testmode_step_of_a_working_comparator():
    figures = measure.testmode_figures(measure.read_raw(forced_code_lines(122.4, 120, 124), "testmode"))
    assert figures["decision_step"] == 1


def test_testmode_swapped_decisions_give_a_negative_step():
    lines = forced_code_lines(122.4, 120, 124, decisions=(0.0, 1.2))
    assert measure.testmode_figures(measure.read_raw(lines, "testmode"))["decision_step"] == -1


def test_testmode_codes_that_miss_the_ideal_fail():
    with pytest.raises(measure.MeasureError):
        measure.testmode_figures(measure.read_raw(forced_code_lines(122.4, 121, 125), "testmode"))


def forced_lines(code=0x80, ideal=122.6, decision=0.0):
    """A forced-code run as whole_circuit.py logs it: the end codes, then the code held twice."""
    offset = 1.594e-6
    lines = [f"testmode forced code {code}"]
    for name, value in (("i_a", offset + ideal * LSB), ("i_b_first", offset), ("i_b_second", offset + 255 * LSB),
                        ("decision_first", 1.2), ("decision_second", 0.0), ("vlogic", 1.2)):
        lines.append(f"testmode ends {name} {value!r}")
    for name, value in (("i_a", offset + ideal * LSB), ("i_b_first", offset + code * LSB),
                        ("i_b_second", offset + code * LSB), ("decision_first", decision),
                        ("decision_second", decision), ("vlogic", 1.2)):
        lines.append(f"testmode forced {name} {value!r}")
    return lines


def forced_report(lines):
    return measure.testmode_report(measure.read_raw(lines, "testmode")).splitlines()


def test_forced_code_report_below_the_ideal_code():
    report = forced_report(forced_lines(0x70, 122.6, 1.2))
    assert report[0].split()[2:] == ["0x70", "(112)"]
    assert report[1].split()[1:4] == ["1", "(I_PTAT", "above"]
    assert float(report[2].split()[2]) == pytest.approx(122.6, abs=0.005)


def test_forced_code_report_above_the_ideal_code():
    report = forced_report(forced_lines(0x80, 61.3, 0.0))
    assert report[0].split()[2:] == ["0x80", "(128)"]
    assert report[1].split()[1:4] == ["0", "(I_PTAT", "below"]
    assert float(report[2].split()[2]) == pytest.approx(61.3, abs=0.005)


@pytest.mark.parametrize("voltage,level", [(0.02, 0), (1.19, 1)])
def test_decision_levels(voltage, level):
    assert measure.logic_level(voltage, 1.2) == level


@pytest.mark.parametrize("voltage", [0.6, 0.3, 0.9, -0.5, 1.5])
def test_decision_between_the_levels_fails(voltage):
    with pytest.raises(measure.MeasureError, match="not a logic level"):
        measure.logic_level(voltage, 1.2)


@pytest.mark.parametrize("dropped,message", [("testmode forced decision_second", "no decision"),
                                             ("testmode forced ", "no decision"),
                                             ("testmode ends ", "no ideal code"),
                                             ("testmode ends i_b_second", "i_b_second"),
                                             ("testmode forced code", "code")])
def test_forced_code_report_with_a_missing_value_fails(dropped, message):
    lines = [line for line in forced_lines() if not line.startswith(dropped)]
    with pytest.raises(measure.MeasureError, match=message):
        forced_report(lines)


@pytest.mark.parametrize("code", ["256", "127.5"])
def test_forced_code_that_is_no_8_bit_code_fails(code):
    lines = [f"testmode forced code {code}" if line.startswith("testmode forced code") else line
             for line in forced_lines()]
    with pytest.raises(measure.MeasureError, match="8-bit"):
        forced_report(lines)


def test_forced_code_report_of_a_real_run():
    with open(os.path.join(CASES, "testmode_forced_run.log")) as log:
        report = forced_report(log.readlines())
    assert report[0].split()[2] == "0x80"
    assert report[1].split()[1] == "0"
    # 255*(2.00124 - 1.60654)/(2.45196 - 1.60654), since I_FS is 256/255 of the end codes' span
    assert float(report[2].split()[2]) == pytest.approx(119.05, abs=0.005)


# TRIM

CASES = os.path.join(os.path.dirname(__file__), "cases")
THRESHOLDS = {-20.0: 0.5, 80.0: 0.5}


# Where the trim deck reads bits 0 to 6 alone and code 127: halfway between grid points, twice
BIT_READINGS = [(bit, -17.5 + 5 * bit) for bit in range(8)] + [(bit, 42.5 + 5 * bit) for bit in range(8)]


def reading_name(bit):
    return "i_b_127" if bit == 7 else f"i_b_bit{bit}"


def trim_lines(msb_weight=128.0, slope=2.0, offset_code=68.0, curvature=0.0):
    """Codes rise slope codes per C from offset_code at 0 C; the MSB weight may be off."""
    lines = []
    i_b_zero = 1.594e-6
    for temperature in range(-20, 85, 5):
        ideal = offset_code + slope * temperature + curvature * (temperature - 30) ** 2
        i_a = i_b_zero + ideal * LSB
        lines.append(f"trim {temperature} i_a {i_a!r}")
        lines.append(f"trim {temperature} i_b_0 {i_b_zero!r}")
        total = msb_weight + 127.0
        lines.append(f"trim {temperature} i_b_255 {i_b_zero + total * LSB!r}")
        # core 1.0 uA reference, dacref a quarter of it
        lines.append(f"trim {temperature} i_ptat {-i_a!r}")
        lines.append(f"trim {temperature} i_ref {-1.0e-6!r}")
        lines.append(f"trim {temperature} i_dacref {0.25e-6!r}")
    for bit, temperature in BIT_READINGS:
        weight = 127.0 if bit == 7 else float(1 << bit)
        lines.append(f"trim {temperature} {reading_name(bit)} {i_b_zero + weight * LSB!r}")
    return lines


def trim_table(**shape):
    return measure.grid_table(measure.read_raw(trim_lines(**shape), "trim"))


def test_sar_code_rounds_with_ideal_weights():
    weights = [(1 << bit) * LSB for bit in range(8)]
    for value in (0.2, 27.6, 127.7, 128.2, 254.4):
        assert measure.sar_code(value * LSB, 0.0, weights, LSB) == math.floor(value + 0.5)


def test_sar_code_follows_the_threshold_in_sign():
    # a higher threshold favours A, so the code rises
    weights = [(1 << bit) * LSB for bit in range(8)]
    assert measure.sar_code(27.6 * LSB, 0.0, weights, LSB, 1.5) == 29
    assert measure.sar_code(27.6 * LSB, 0.0, weights, LSB, -0.5) == 27
    assert measure.sar_code(27.6 * LSB, 0.0, weights, LSB, 0.3) == 27


def test_sar_code_clips_at_both_ends():
    weights = [(1 << bit) * LSB for bit in range(8)]
    assert measure.sar_code(-5 * LSB, 0.0, weights, LSB) == 0
    assert measure.sar_code(300 * LSB, 0.0, weights, LSB) == 255


def test_trim_of_a_linear_converter_leaves_nothing():
    assert measure.trim_figures(trim_table(), THRESHOLDS)["error_c"] == pytest.approx(0.0, abs=1e-6)


def test_trim_sees_a_light_msb():
    # 3 % light MSB: codes 125 to 127 go missing near 30 C
    assert measure.trim_figures(trim_table(msb_weight=124.2), THRESHOLDS)["error_c"] > 0.5


def test_trim_sees_clipping():
    # the cold end falls below code 0
    assert measure.trim_figures(trim_table(offset_code=30.0), THRESHOLDS)["error_c"] > 4.0


def test_trim_sees_clipping_caused_by_the_offset():
    # ideal code 2 at -20 C: clean with the nominal threshold, clipped by a -4 LSB offset
    table = trim_table(offset_code=42.0)
    assert measure.trim_figures(table, THRESHOLDS)["error_c"] < 0.3
    figures = measure.trim_figures(table, {-20.0: -3.5, 80.0: -3.5})
    assert figures["code_min"] == 0
    assert figures["spread_code_cold"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["error_c"] > 0.9


def test_trim_residual_of_a_curved_converter_in_degrees():
    # 0.001 code/C^2 bow about 30 C, trimmed at 0 and 60 C: worst residual at -20 C
    error = measure.trim_figures(trim_table(curvature=0.001), THRESHOLDS)["error_c"]
    assert error == pytest.approx(0.001 * (20 * 80) / 2.0, rel=0.05)


def test_trim_points_must_differ():
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_table(), THRESHOLDS, 30.0, 30.0)


def test_spread_codes_carry_the_offset_with_its_sign():
    # ideal 28 at -20 C and 228 at 80 C; threshold +1.7 LSB cold and -0.7 LSB hot
    figures = measure.trim_figures(trim_table(), {-20.0: 1.7, 80.0: -0.7})
    assert figures["offset_cold_lsb"] == pytest.approx(1.2)
    assert figures["offset_hot_lsb"] == pytest.approx(-1.2)
    assert figures["spread_code_cold"] == pytest.approx(29.2, abs=1e-6)
    assert figures["spread_code_hot"] == pytest.approx(226.8, abs=1e-6)


@pytest.mark.parametrize("thresholds", [{-20.0: 0.2, 80.0: 1.2}, {80.0: 1.2, -20.0: 0.2}])
def test_threshold_interpolates_between_the_searched_temperatures(thresholds):
    assert measure.interpolate_threshold(thresholds, 30.0) == pytest.approx(0.7)
    assert measure.interpolate_threshold(thresholds, -20.0) == pytest.approx(0.2)
    assert measure.interpolate_threshold(thresholds, 80.0) == pytest.approx(1.2)


def test_threshold_interpolates_over_three_temperatures():
    thresholds = {30.0: 1.0, -20.0: 0.0, 80.0: 0.0}
    assert measure.interpolate_threshold(thresholds, 5.0) == pytest.approx(0.5)
    assert measure.interpolate_threshold(thresholds, 70.0) == pytest.approx(0.2)


@pytest.mark.parametrize("thresholds", [{-20.0: 0.5}, {0.0: 0.5, 80.0: 0.5}, {-20.0: 0.5, 60.0: 0.5}])
def test_threshold_that_does_not_cover_the_sweep_fails(thresholds):
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_table(), thresholds)


def test_block_ratios_known_answer():
    ratios = measure.block_ratios(trim_table(), "-20")
    i_b_zero = 1.594e-6
    i_a = i_b_zero + 28.0 * LSB
    assert ratios["core"] == pytest.approx(i_a / 1.0e-6)
    assert ratios["dacref"] == pytest.approx(0.25)
    assert ratios["offset"] == pytest.approx(i_b_zero / 0.25e-6)
    assert ratios["full_scale"] == pytest.approx(256 * LSB / 0.25e-6)


def test_block_ratio_of_a_current_in_the_wrong_direction_fails():
    lines = [line.replace("i_dacref 2.5e-07", "i_dacref -2.5e-07") for line in trim_lines()]
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(measure.read_raw(lines, "trim"), THRESHOLDS)


def test_trim_without_a_port_current_fails():
    lines = [line for line in trim_lines() if not line.startswith("trim 80 i_ptat")]
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(measure.read_raw(lines, "trim"), THRESHOLDS)


# BIT WEIGHTS ON THE GRID

def growing_lines(bit_share_drift=0.0):
    """A DAC whose span grows 0.1 % per C from 256 LSB at 0 C; bit 5's share drifts by bit_share_drift per C."""
    lines = []
    for temperature in range(-20, 85, 5):
        span = 255 * LSB * (1 + 0.001 * temperature)
        lines += [f"trim {temperature} i_b_0 {1.6e-6!r}", f"trim {temperature} i_b_255 {1.6e-6 + span!r}"]
    for bit, temperature in BIT_READINGS:
        share = (127 if bit == 7 else 1 << bit) / 255 + (bit_share_drift * temperature if bit == 5 else 0.0)
        span = 255 * LSB * (1 + 0.001 * temperature)
        lines.append(f"trim {temperature} {reading_name(bit)} {1.6e-6 + share * span!r}")
    return lines


def test_grid_table_scales_each_bit_with_the_span():
    grid = measure.grid_table(measure.read_raw(growing_lines(), "trim"))
    assert sorted(float(key) for key in grid) == [float(t) for t in range(-20, 85, 5)]
    for temperature in (-20, 35, 80):
        span = 255 * LSB * (1 + 0.001 * temperature)
        weight = grid[str(temperature)]["i_b_bit7"] - 1.6e-6
        assert weight == pytest.approx(128 / 255 * span, rel=1e-9)


def test_grid_table_follows_a_drifting_share_beyond_its_readings():
    # bit 5 read at 7.5 and 67.5 C; its share at 80 C lies on the line through them
    grid = measure.grid_table(measure.read_raw(growing_lines(bit_share_drift=1e-5), "trim"))
    span = 255 * LSB * 1.08
    assert grid["80"]["i_b_bit5"] - 1.6e-6 == pytest.approx((32 / 255 + 80e-5) * span, rel=1e-9)


def test_grid_table_gives_bit_7_what_code_127_leaves():
    lines = [line for line in growing_lines() if " i_b_127 " not in line]
    lines += [f"trim {t} i_b_127 {1.6e-6 + 126.5 / 255 * 255 * LSB * (1 + 0.001 * t)!r}" for t in (17.5, 77.5)]
    grid = measure.grid_table(measure.read_raw(lines, "trim"))
    span = 255 * LSB * 0.98
    assert grid["-20"]["i_b_bit7"] - 1.6e-6 == pytest.approx(128.5 / 255 * span, rel=1e-9)


def test_grid_table_does_not_depend_on_the_order_of_the_lines():
    lines = growing_lines(bit_share_drift=1e-5)
    forward = measure.grid_table(measure.read_raw(lines, "trim"))
    backward = measure.grid_table(measure.read_raw(list(reversed(lines)), "trim"))
    assert forward == backward


def test_grid_table_refuses_a_bit_without_grid_points_beside_it():
    lines = [line for line in growing_lines() if not line.startswith("trim 70 ")]
    with pytest.raises(measure.MeasureError, match="i_b_bit5 at 67.5 C has no grid point"):
        measure.grid_table(measure.read_raw(lines, "trim"))


@pytest.mark.parametrize("name", ["i_b_bit3", "i_b_127"])
def test_grid_table_refuses_a_reading_never_made(name):
    lines = [line for line in growing_lines() if f" {name} " not in line]
    with pytest.raises(measure.MeasureError, match=f"never reads {name}"):
        measure.grid_table(measure.read_raw(lines, "trim"))


def test_grid_table_refuses_bit_7_alone():
    lines = growing_lines() + [f"trim 17.5 i_b_bit7 {1.6e-6 + 128 * LSB!r}"]
    with pytest.raises(measure.MeasureError, match="i_b_bit7 at 17.5 C is not a reading"):
        measure.grid_table(measure.read_raw(lines, "trim"))


def test_grid_table_refuses_a_bit_read_on_the_grid():
    lines = growing_lines() + [f"trim 10 i_b_bit2 {1.6e-6 + 4 * LSB!r}"]
    with pytest.raises(measure.MeasureError, match="i_b_bit2 at 10 C is not a reading"):
        measure.grid_table(measure.read_raw(lines, "trim"))


def run_trim(tmp_path, lines):
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, os.path.join(os.path.dirname(measure.__file__), "measure.py"),
                           "trim", str(log)], capture_output=True, text=True)


GRID = ["trimpoints grid first 0", "trimpoints grid second 60"]


def test_command_line_trim_prints_the_spread_codes(tmp_path):
    result = run_trim(tmp_path, GRID + trim_lines() + ["trimthreshold -20 threshold_lsb 1.5",
                                                       "trimthreshold 80 threshold_lsb 0.5"])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["spread_code_cold"]) == pytest.approx(29.0, abs=1e-4)
    assert float(figures["offset_cold_lsb"]) == pytest.approx(1.0, abs=1e-4)
    assert float(figures["spread_code_hot"]) == pytest.approx(228.0, abs=1e-4)


def test_command_line_trim_without_a_threshold_fails(tmp_path):
    result = run_trim(tmp_path, GRID + trim_lines()
                      + ["threshold search at -20 C found no change of decision"])
    assert result.returncode != 0
    assert "threshold" in result.stderr


@pytest.mark.parametrize("line", ["trimthreshold -20 threshold_lsb", "trimthreshold -20 threshold_lsb nan",
                                  "trimthreshold -20 threshold_lsb 0.5x"])
def test_command_line_trim_with_a_garbled_threshold_fails(tmp_path, line):
    result = run_trim(tmp_path, GRID + trim_lines() + [line, "trimthreshold 80 threshold_lsb 0.5"])
    assert result.returncode != 0


def test_command_line_trim_from_the_transient_fallback_fails(tmp_path):
    result = run_trim(tmp_path, GRID + ["Note: Transient op started"] + trim_lines() + SEARCHES)
    assert result.returncode != 0
    assert "transient fallback" in result.stderr


# OPERATING POINT

def run_operating_point(tmp_path, lines):
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, os.path.join(os.path.dirname(measure.__file__), "measure.py"),
                           "operating-point", str(log)], capture_output=True, text=True)


def test_operating_point_from_gmin_stepping_passes(tmp_path):
    result = run_operating_point(tmp_path, ["Note: Starting dynamic gmin stepping",
                                            "Note: Dynamic gmin stepping completed", "settle_residue_lsb = 0.07"])
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_operating_point_from_the_transient_fallback_fails(tmp_path):
    result = run_operating_point(tmp_path, ["Warning: source stepping failed", "Note: Transient op started",
                                            "Note: Transient op finished successfully"])
    assert result.returncode != 0
    assert "transient fallback" in result.stderr


# TRIM TABLE

SEARCHES = ["trimthreshold -20 threshold_lsb 0.5", "trimthreshold 80 threshold_lsb 0.5"]


def trim_table_rows(lines):
    """The table's rows as (temperature, code, reading, error), and its closing line."""
    report = measure.trim_table(lines).splitlines()
    rows = [row.split() for row in report[2:-1]]
    return [(float(r[0]), int(r[2]), float(r[3]), float(r[5])) for r in rows], report[-1]


def test_trim_table_of_a_curved_converter():
    # 0.001 code/C^2 bow about 30 C at 2 codes/C, trimmed at 0 and 60 C: 1.6 codes, so 0.8 C high at -20 C
    rows, worst = trim_table_rows(GRID + trim_lines(curvature=0.001) + SEARCHES)
    assert [row[0] for row in rows] == [float(t) for t in range(-20, 85, 5)]
    assert rows[0][2:] == (pytest.approx(-19.2, abs=0.011), pytest.approx(0.8, abs=0.011))
    assert rows[4][3] == 0.0 and rows[16][3] == 0.0
    # ideal code 88.4 at 10 C, 0.5 code below the line through the trim points
    assert rows[6] == (10.0, 88, pytest.approx(9.75, abs=0.011), pytest.approx(-0.25, abs=0.011))
    # the bow is as large at 80 C as at -20 C
    assert worst.split()[3:6] == ["+0.80", "C", "at"] and worst.split()[6] in ("-20", "80")


def test_trim_table_error_carries_its_sign():
    rows, worst = trim_table_rows(GRID + trim_lines(curvature=-0.001) + SEARCHES)
    assert rows[0][2:] == (pytest.approx(-20.8, abs=0.011), pytest.approx(-0.8, abs=0.011))
    assert worst.startswith("worst residual error -0.80 C")


@pytest.mark.parametrize("offset_code,where", [(30.0, "-20"), (100.0, "80")])
def test_trim_table_names_the_worst_end(offset_code, where):
    # clipped at code 0 when cold, then at code 255 when hot
    rows, worst = trim_table_rows(GRID + trim_lines(offset_code=offset_code) + SEARCHES)
    errors = [abs(row[3]) for row in rows]
    assert worst.split()[6] == where
    assert abs(float(worst.split()[3])) == max(errors)
    assert max(errors) > 2.0


def test_trim_table_at_other_trim_points():
    lines = ["trimpoints grid first 10", "trimpoints grid second 40"] + trim_lines(curvature=0.0012) + SEARCHES
    report = measure.trim_table(lines).splitlines()
    assert report[0].startswith("two-point trim at 10 and 40 C")
    # a bow of 0.0012*(t-30)^2 codes leaves 1.988 codes/C between 10 and 40 C, so code 231 at 80 C reads
    # 10 + 142.52/1.988 = 81.69 C
    assert report[-2].split()[2:] == ["231", "81.69", "C", "+1.69", "C"]
    assert report[-1].split()[3:] == ["+1.69", "C", "at", "80", "C"]


def test_trim_table_of_a_real_run_agrees_with_the_trim_figures():
    with open(os.path.join(CASES, "trim_tt_run.log")) as log:
        lines = log.readlines()
    rows, worst = trim_table_rows(lines)
    assert len(rows) == 21
    assert (rows[0][1], rows[-1][1]) == (25, 225)
    figures = measure.trim_figures(*measure.trim_run(lines))
    assert abs(float(worst.split()[3])) == pytest.approx(figures["error_c"], abs=0.005)


@pytest.mark.parametrize("dropped", ["trim 35 ", "trim 80 i_a", "trimpoints grid second", "trimthreshold"])
def test_trim_table_with_a_missing_input_fails(dropped):
    lines = [line for line in GRID + trim_lines() + SEARCHES if not line.startswith(dropped)]
    with pytest.raises(measure.MeasureError):
        measure.trim_table(lines)


def test_trim_table_with_a_garbled_line_fails():
    lines = GRID + trim_lines() + SEARCHES + ["trim 35 i_a 1.7e-06 A"]
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.trim_table(lines)


def run_measure(*arguments):
    return subprocess.run([sys.executable, os.path.join(os.path.dirname(measure.__file__), "measure.py"),
                           *arguments], capture_output=True, text=True)


def signoff_folder(tmp_path, bench, case):
    """A signoff sim output folder that holds one run.log of bench."""
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    with open(os.path.join(CASES, case)) as source:
        (folder / "run.log").write_text(source.read())
    return tmp_path


def test_command_line_trim_table(tmp_path):
    result = run_measure("trim-table", str(signoff_folder(tmp_path, "trim", "trim_tt_run.log")))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 24
    assert lines[-1].startswith("worst residual error")


def test_command_line_testmode_report(tmp_path):
    result = run_measure("testmode-report", str(signoff_folder(tmp_path, "testmode", "testmode_forced_run.log")))
    assert result.returncode == 0, result.stderr
    assert [line.split()[0] for line in result.stdout.splitlines()] == ["forced", "decision", "ideal"]


@pytest.mark.parametrize("command,bench", [("trim-table", "trim"), ("testmode-report", "testmode")])
def test_command_line_report_of_a_folder_without_a_run_fails(tmp_path, command, bench):
    result = run_measure(command, str(tmp_path))
    assert result.returncode != 0
    assert f"0 {bench} run.log" in result.stderr


def test_command_line_trim_table_of_two_runs_fails(tmp_path):
    signoff_folder(tmp_path / "one", "trim", "trim_tt_run.log")
    signoff_folder(tmp_path / "two", "trim", "trim_tt_run.log")
    result = run_measure("trim-table", str(tmp_path))
    assert result.returncode != 0
    assert "2 trim run.log" in result.stderr


def test_command_line_testmode_report_of_an_unforced_run_fails(tmp_path):
    folder = tmp_path / "spec" / "testmode" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(forced_code_lines(122.4, 120, 124)) + "\n")
    result = run_measure("testmode-report", str(tmp_path))
    assert result.returncode != 0
    assert "no decision" in result.stderr


# MAKE ARGUMENTS

@pytest.mark.parametrize("text,code", [("0x80", 128), ("0", 0), ("255", 255), ("0xff", 255)])
def test_codes_accepted(text, code):
    assert measure.parse_code(text) == code


@pytest.mark.parametrize("text", ["0x1FF", "-1", "256", "eighty"])
def test_codes_refused(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_code(text)


@pytest.mark.parametrize("first,second", [("0", "0"), ("0", "62"), ("-25", "60"), ("zero", "60")])
def test_trim_points_refused(first, second):
    with pytest.raises(measure.MeasureError):
        measure.parse_trim_points(first, second)


def test_command_line_fails_on_an_empty_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("no figures here\n")
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(measure.__file__), "measure.py"),
                             "convert", str(log)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no convert lines" in result.stderr


def test_command_line_fails_on_a_missing_log(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(measure.__file__), "measure.py"),
                             "trim", str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert result.returncode != 0


# FOLLOWING A RUN

def writer_command(folder, groups, status=0):
    """A stand-in for signoff that writes the convert lines of one temperature at a time."""
    script = (f"import os, sys, time\n"
              f"path = os.path.join({str(folder)!r}, 'spec', 'convert', 'tt', 'run.log')\n"
              f"os.makedirs(os.path.dirname(path), exist_ok=True)\n"
              f"for group in {groups!r}:\n"
              f"    open(path, 'a').write(''.join(line + '\\n' for line in group))\n"
              f"    time.sleep(0.3)\n"
              f"sys.exit({status})\n")
    return [sys.executable, "-c", script]


def follow_lines(codes, errors=(0.0, 0.0, 0.0)):
    lines = convert_lines(codes, errors)
    return [[line for line in lines if line.split()[1] == key] for key in codes]


def test_follow_prints_each_temperature_as_it_ends(tmp_path, capsys):
    groups = follow_lines({"-20": 28, "27": 122, "80": 228}, errors=(0.3, -0.4, 0.1))
    measure.follow(str(tmp_path), writer_command(tmp_path, groups), poll=0.05)
    rows = capsys.readouterr().out.splitlines()
    assert len(rows) == 4
    assert rows[1].split() == ["-20", "C", "28", "27.70", "0.30"]
    assert rows[2].split() == ["27", "C", "122", "122.40", "-0.40"]
    assert rows[3].split()[:3] == ["80", "C", "228"]


def test_follow_fails_when_the_run_fails(tmp_path):
    groups = follow_lines({"-20": 28, "27": 122, "80": 228})
    with pytest.raises(measure.MeasureError):
        measure.follow(str(tmp_path), writer_command(tmp_path, groups, status=1), poll=0.05)


def test_follow_fails_on_a_missing_temperature(tmp_path):
    groups = follow_lines({"-20": 28, "27": 122})
    with pytest.raises(measure.MeasureError):
        measure.follow(str(tmp_path), writer_command(tmp_path, groups), poll=0.05)


# AGREEMENT

def test_agreement_takes_the_worst_difference_in_either_direction():
    transistors = {-20.0: 29, 27.0: 123, 80.0: 229}
    figures = measure.agreement_figures(transistors, {-20.0: 30, 27.0: 123, 80.0: 227})
    assert figures["code_difference_lsb"] == 2
    assert figures["difference_cold_lsb"] == 1
    assert figures["difference_hot_lsb"] == -2
    figures = measure.agreement_figures(transistors, {-20.0: 26, 27.0: 123, 80.0: 230})
    assert figures["code_difference_lsb"] == 3


def test_agreement_fails_on_a_missing_temperature():
    with pytest.raises(measure.MeasureError):
        measure.agreement_figures({-20.0: 29, 27.0: 123}, {-20.0: 29, 27.0: 123, 80.0: 229})
    with pytest.raises(measure.MeasureError):
        measure.agreement_figures({-20.0: 29, 27.0: 123}, {-20.0: 29, 27.0: 123})
