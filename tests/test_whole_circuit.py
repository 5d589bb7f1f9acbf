import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import whole_circuit  # noqa: E402

LSB = 3.32e-9
OFFSET = 1.594e-6


# DECKS

def test_includes_are_read_in_with_root_set(tmp_path, monkeypatch):
    monkeypatch.setattr(whole_circuit, "ROOT", str(tmp_path))
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text("xa a b inner\n.include inner.spice\n")
    (tmp_path / "cells" / "inner.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/x.vvp"]\n')
    (tmp_path / "deck.sp").write_text("* title\n.include $ROOT/cells/top.spice\n.end\n")
    lines = whole_circuit.project_lines(str(tmp_path / "deck.sp"))
    assert lines == ["* title", "xa a b inner", f'.model m d_cosim sim_args=["{tmp_path}/build/x.vvp"]', ".end"]


def fake_ngspice(tmp_path, monkeypatch, text, script="", status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "ngspice"
    tool.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\n{script}\nexit {status}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_a_clean_run_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "convert run code 29")
    text = whole_circuit.run_deck("one", "benches/convert.sp", {"temperature": "-20"}, str(tmp_path))
    assert "convert run code 29" in text
    deck = (tmp_path / "one.sp").read_text().splitlines()
    assert deck[1:4] == [".include header.spice", ".include cells.spice", ".param temperature=-20"]


def test_a_note_on_stderr_stays_out_of_an_echoed_line(tmp_path, monkeypatch):
    # the note arrives while the echoed line is half written
    note = "printf 'sweep 27 i_a '; echo 'Note: Starting dynamic gmin stepping' >&2; printf '1.23e-06\\n'"
    fake_ngspice(tmp_path, monkeypatch, "Using SPARSE 1.3", note)
    text = whole_circuit.run_deck("one", "benches/sweep.sp", {}, str(tmp_path))
    assert measure.read_raw(text.splitlines(), "sweep") == {"27": {"i_a": 1.23e-06}}
    assert "dynamic gmin stepping" in (tmp_path / "one.err").read_text()


@pytest.mark.parametrize("text", ["doAnalyses: TRAN:  Timestep too small; time = 4.2e-07",
                                  "Error: measure  ia  find : no such vector",
                                  " meas tran ia find v(x) at=1u failed!"])
def test_a_failed_run_stops_the_bench(tmp_path, monkeypatch, text):
    fake_ngspice(tmp_path, monkeypatch, text)
    with pytest.raises(measure.MeasureError):
        whole_circuit.run_deck("one", "benches/convert.sp", {}, str(tmp_path))


def test_an_error_on_stderr_stops_the_bench(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "convert run code 29", "echo 'Error: no such vector ia' >&2")
    with pytest.raises(measure.MeasureError, match="one.err"):
        whole_circuit.run_deck("one", "benches/convert.sp", {}, str(tmp_path))


def test_a_non_zero_exit_stops_the_bench(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "convert run code 29", status=1)
    with pytest.raises(measure.MeasureError, match="exit status 1"):
        whole_circuit.run_deck("one", "benches/convert.sp", {}, str(tmp_path))


# FIGURES

def test_convert_keys_each_run_by_its_temperature(tmp_path, monkeypatch):
    codes = {"-20": (28, 0.3), "27": (122, -0.4), "80": (228, 0.1)}

    def run(name, deck, params, folder):
        code, error = codes[params["temperature"]]
        i_a = OFFSET + (code - error) * LSB
        values = {"i_a_low": i_a, "i_a_high": i_a, "i_b_low": OFFSET, "i_b_high": OFFSET + 255 * LSB,
                  "code": code, "valid_v": 1.2, "supply_a": -25e-6, "vdd": 3.3}
        return "".join(f"convert run {key} {value!r}\n" for key, value in values.items())

    monkeypatch.setattr(whole_circuit, "run_deck", run)
    figures = whole_circuit.convert(str(tmp_path))
    assert figures["code_cold"] == 28 and figures["code_hot"] == 228
    assert figures["error_room_lsb"] == pytest.approx(-0.4)
    assert figures["code_error_lsb"] == pytest.approx(0.4)
    assert "convert 80 code 228" in (tmp_path / "run.log").read_text()


def forced_runs(tmp_path, monkeypatch, decisions):
    forced = []

    def run(name, deck, params, folder):
        first = sum(params[f"first_{bit}"] << bit for bit in range(8))
        second = sum(params[f"second_{bit}"] << bit for bit in range(8))
        forced.append((first, second))
        i_b = {code: OFFSET + code * LSB for code in (first, second)}
        return (f"testmode run i_a {OFFSET + 122.6 * LSB!r}\ntestmode run i_b_first {i_b[first]!r}\n"
                f"testmode run i_b_second {i_b[second]!r}\ntestmode run decision_first {decisions[0]}\n"
                f"testmode run decision_second {decisions[1]}\ntestmode run vlogic 1.2\n")

    monkeypatch.setattr(whole_circuit, "run_deck", run)
    return whole_circuit.testmode(str(tmp_path)), forced


def test_testmode_forces_two_codes_either_side_of_the_ideal_code(tmp_path, monkeypatch):
    figures, forced = forced_runs(tmp_path, monkeypatch, (1.2, 0.0))
    assert forced == [(0x00, 0xFF), (120, 124)]
    assert figures["ideal_code"] == pytest.approx(122.6)
    assert figures["decision_step"] == 1


def test_testmode_swapped_decisions_give_a_negative_step(tmp_path, monkeypatch):
    figures, _ = forced_runs(tmp_path, monkeypatch, (0.0, 1.2))
    assert figures["decision_step"] == -1
