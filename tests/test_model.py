import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise  # noqa: E402
import measure  # noqa: E402
from test_whole_circuit import fake_ngspice  # noqa: E402

TABLE = os.path.join(ROOT, "tests", "cases", "model_table_linear.txt")


def sweep_table(i_a, i_b_0, i_b_1):
    return {"27": {"i_a": i_a, "i_b_0": i_b_0, "i_b_1": i_b_1},
            "-20": {"i_a": i_a * 0.9, "i_b_0": i_b_0, "i_b_1": i_b_1}}


def test_sweep_rows_take_full_scale_as_256_of_255_steps():
    rows = characterise.sweep_rows(sweep_table(2.0e-6, 1.59e-6, 1.59e-6 + 255 * 3.3e-9))
    assert [row[0] for row in rows] == [-20.0, 27.0]
    temperature, i_ptat, i_off, i_fs = rows[1]
    assert (i_ptat, i_off) == (2.0e-6, 1.59e-6)
    assert i_fs == pytest.approx(256 * 3.3e-9)


def test_sweep_rows_fail_on_a_missing_current():
    table = sweep_table(2.0e-6, 1.59e-6, 2.4e-6)
    del table["27"]["i_b_1"]
    with pytest.raises(measure.MeasureError):
        characterise.sweep_rows(table)


def test_sweep_rows_fail_on_a_current_of_the_wrong_sign():
    table = sweep_table(2.0e-6, 1.59e-6, 2.4e-6)
    table["27"]["i_a"] = -2.0e-6
    with pytest.raises(measure.MeasureError):
        characterise.sweep_rows(table)


# SWEEP THROUGH NGSPICE

SWEEP_LOG = ("sweep -30 i_b_0 1.6e-06\nsweep -30 i_a 1.8e-06\nsweep 90 i_b_0 1.6e-06\nsweep 90 i_a 2.2e-06\n"
             "sweep -30 i_b_1 2.4e-06\nsweep 90 i_b_1 2.4e-06")


def fake_sweep(tmp_path, monkeypatch, log):
    fake_ngspice(tmp_path, monkeypatch, log, script="echo 'Note: Starting dynamic gmin stepping' >&2")


def test_sweep_reads_its_rows_from_stdout(tmp_path, monkeypatch):
    fake_sweep(tmp_path, monkeypatch, SWEEP_LOG)
    rows = characterise.sweep(str(tmp_path))
    assert [row[:3] for row in rows] == [(-30.0, 1.8e-06, 1.6e-06), (90.0, 2.2e-06, 1.6e-06)]
    assert rows[0][3] == pytest.approx(0.8e-06 * 256 / 255)


@pytest.mark.parametrize("log", [SWEEP_LOG.replace("sweep 90 i_a 2.2e-06", "sweep 90 i_a"),
                                 SWEEP_LOG.replace("sweep 90 i_a 2.2e-06", "sweep 90 i_a 2.2e-06Note: gmin"),
                                 SWEEP_LOG.replace("sweep 90 i_a 2.2e-06\n", "")])
def test_a_garbled_or_missing_sweep_line_fails(tmp_path, monkeypatch, log):
    fake_sweep(tmp_path, monkeypatch, log)
    with pytest.raises(measure.MeasureError):
        characterise.sweep(str(tmp_path))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return characterise.compile_model(str(tmp_path_factory.mktemp("model")))


def test_model_converts_to_the_rounded_ideal_code(binary):
    # 256 (2.0 - 1.59) / 0.85 = 123.48 at 27 C; the half-LSB threshold rounds it to 123
    assert characterise.model_codes(binary, TABLE, 27, 3) == [123, 123, 123]
    # 80 C lies 53/67 of the way to 94 C: ideal 256 (2.3553 - 1.59) / 0.85 = 230.5, just below the rounding
    assert characterise.model_codes(binary, TABLE, 80, 2) == [230, 230]


def test_model_threshold_moves_the_code(binary):
    assert characterise.model_codes(binary, TABLE, 27, 2, threshold=1.6) == [125, 125]
    assert characterise.model_codes(binary, TABLE, 27, 2, threshold=-0.6) == [122, 122]


def test_model_clips_at_the_ends(binary):
    assert characterise.model_codes(binary, TABLE, -34, 1, threshold=-1.0) == [0]
    assert characterise.model_codes(binary, TABLE, 94, 1, threshold=40.0) == [255]


def test_model_noise_spreads_the_code(binary):
    codes = characterise.model_codes(binary, TABLE, 27, 400, white=1.2, seed=3)
    mean = sum(codes) / len(codes)
    sigma = (sum((c - mean) ** 2 for c in codes) / len(codes)) ** 0.5
    assert 123.0 < mean < 124.0
    assert 0.8 < sigma < 1.5


def test_model_fails_without_its_table(binary, tmp_path):
    with pytest.raises(measure.MeasureError):
        characterise.model_codes(binary, str(tmp_path / "missing.txt"), 27, 1)
