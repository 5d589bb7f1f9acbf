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


def test_a_cosim_binary_is_named_by_a_link_in_the_run_folder(tmp_path):
    # ngspice lowercases the .model line, so the path of a checkout with capitals would not open
    folder = tmp_path / "Run"
    folder.mkdir()
    binary = tmp_path / "Build" / "x.vvp"
    lines = [f'.model m d_cosim simulation="ivlng" sim_args=["{binary}"] delay=150p', "r1 a b 1k"]
    linked = whole_circuit.link_cosim_binaries(lines, str(folder))
    assert linked == ['.model m d_cosim simulation="ivlng" sim_args=["x.vvp"] delay=150p', "r1 a b 1k"]
    assert os.readlink(folder / "x.vvp") == str(binary)
    # a second deck in the same folder keeps the link
    assert whole_circuit.link_cosim_binaries(lines, str(folder)) == linked


def test_a_cosim_binary_with_capitals_in_its_name_stops_the_bench(tmp_path):
    with pytest.raises(measure.MeasureError, match="capitals"):
        whole_circuit.link_cosim_binaries(['.model m d_cosim sim_args=["/x/Logic.vvp"]'], str(tmp_path))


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


def test_extra_lines_go_before_the_control_section(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "trimthreshold -20 threshold_lsb 0.3")
    whole_circuit.run_decks([("threshold", "benches/trim.sp", {}, [".nodeset v(xcore.pg2)=2.0"])], str(tmp_path))
    deck = (tmp_path / "threshold.sp").read_text().splitlines()
    assert deck[deck.index(".control") - 1] == ".nodeset v(xcore.pg2)=2.0"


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


def test_an_operating_point_from_the_transient_fallback_stops_the_bench(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "convert run code 29",
                 "echo 'Note: Transient op started' >&2; echo 'Note: Transient op finished successfully' >&2")
    with pytest.raises(measure.MeasureError, match="Transient op; see .*one.err"):
        whole_circuit.run_deck("one", "benches/convert.sp", {}, str(tmp_path))


def test_a_non_zero_exit_stops_the_bench(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "convert run code 29", status=1)
    with pytest.raises(measure.MeasureError, match="exit status 1"):
        whole_circuit.run_deck("one", "benches/convert.sp", {}, str(tmp_path))


def test_runs_go_side_by_side(tmp_path, monkeypatch):
    # each stand-in waits until all three have started, so runs one after another would time out
    script = ('name=$(basename "$2" .sp); touch "started_$name"; i=0\n'
              'while [ "$(ls started_* | wc -l)" -lt 3 ]; do sleep 0.05; i=$((i+1)); [ $i -gt 200 ] && exit 1; done\n'
              'echo "convert run started $(ls started_* | wc -l)"')
    fake_ngspice(tmp_path, monkeypatch, "", script)
    runs = [(f"convert_{t}", "benches/convert.sp", {"temperature": t}) for t in whole_circuit.TEMPERATURES]
    texts = whole_circuit.run_decks(runs, str(tmp_path))
    assert sorted(texts) == ["convert_-20", "convert_27", "convert_80"]
    for name, text in texts.items():
        assert "convert run started 3" in text
        assert (tmp_path / f"{name}.sp").exists() and (tmp_path / f"{name}.err").exists()
        assert f".param temperature={name.split('_')[1]}" in (tmp_path / f"{name}.sp").read_text()


def test_one_failed_run_fails_the_bench_with_its_reason(tmp_path, monkeypatch):
    script = 'case "$2" in *convert_27*) echo "doAnalyses: TRAN:  Timestep too small; time = 4.2e-07";; esac'
    fake_ngspice(tmp_path, monkeypatch, "convert run code 29", script)
    runs = [(f"convert_{t}", "benches/convert.sp", {"temperature": t}) for t in whole_circuit.TEMPERATURES]
    with pytest.raises(measure.MeasureError) as failure:
        whole_circuit.run_decks(runs, str(tmp_path))
    assert str(failure.value).startswith("convert_27: Timestep too small")
    assert "convert_27.log" in str(failure.value)
    assert "convert_-20" not in str(failure.value) and "convert_80" not in str(failure.value)


def test_every_failed_run_is_named(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "convert run code 29", 'case "$2" in *convert_27*) exit 0;; esac', status=3)
    runs = [(f"convert_{t}", "benches/convert.sp", {"temperature": t}) for t in whole_circuit.TEMPERATURES]
    with pytest.raises(measure.MeasureError) as failure:
        whole_circuit.run_decks(runs, str(tmp_path))
    assert str(failure.value).count("exit status 3") == 2
    assert str(failure.value).startswith("convert_-20: exit status 3")
    assert "; convert_80: exit status 3" in str(failure.value)
    assert "convert_27:" not in str(failure.value)


def test_a_run_that_cannot_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(OSError):
        whole_circuit.run_decks([("one", "benches/convert.sp", {})], str(tmp_path))


# FIGURES

def stand_in(monkeypatch, run):
    """Replaces the side-by-side runs by run(name, deck, params, folder) for each, recording what was asked."""
    asked = []

    def run_decks(runs, folder):
        asked.append([name for name, *_ in runs])
        return {name: run(name, deck, params, folder) for name, deck, params, *_ in runs}

    monkeypatch.setattr(whole_circuit, "run_decks", run_decks)
    monkeypatch.setattr(whole_circuit, "threshold_nodesets", lambda folder: [".nodeset v(xcore.pg2)=2.0"])
    return asked

def test_convert_keys_each_run_by_its_temperature(tmp_path, monkeypatch):
    codes = {"-20": (28, 0.3), "27": (122, -0.4), "80": (228, 0.1)}

    def run(name, deck, params, folder):
        code, error = codes[params["temperature"]]
        i_a = OFFSET + (code - error) * LSB
        values = {"i_a_low": i_a, "i_a_high": i_a, "i_b_low": OFFSET, "i_b_high": OFFSET + 255 * LSB,
                  "code": code, "valid_v": 1.2, "supply_a": -25e-6, "vdd": 3.3}
        return "".join(f"convert run {key} {value!r}\n" for key, value in values.items())

    asked = stand_in(monkeypatch, run)
    figures = whole_circuit.convert(str(tmp_path))
    assert asked == [["convert_-20", "convert_27", "convert_80"]]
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

    stand_in(monkeypatch, run)
    return whole_circuit.testmode(str(tmp_path)), forced


def test_testmode_forces_two_codes_either_side_of_the_ideal_code(tmp_path, monkeypatch):
    figures, forced = forced_runs(tmp_path, monkeypatch, (1.2, 0.0))
    assert forced == [(0x00, 0xFF), (120, 124)]
    assert figures["ideal_code"] == pytest.approx(122.6)
    assert figures["decision_step"] == 1


def test_testmode_swapped_decisions_give_a_negative_step(tmp_path, monkeypatch):
    figures, _ = forced_runs(tmp_path, monkeypatch, (0.0, 1.2))
    assert figures["decision_step"] == -1


def test_forced_mode_runs_the_end_codes_beside_the_held_code(tmp_path, monkeypatch):
    forced = []

    def run(name, deck, params, folder):
        first = sum(params[f"first_{bit}"] << bit for bit in range(8))
        second = sum(params[f"second_{bit}"] << bit for bit in range(8))
        forced.append((first, second))
        decision = 1.2 if second < 122.6 else 0.0
        return (f"testmode run i_a {OFFSET + 122.6 * LSB!r}\ntestmode run i_b_first {OFFSET + first * LSB!r}\n"
                f"testmode run i_b_second {OFFSET + second * LSB!r}\ntestmode run decision_first {decision}\n"
                f"testmode run decision_second {decision}\ntestmode run vlogic 1.2\n")

    asked = stand_in(monkeypatch, run)
    figures = whole_circuit.testmode(str(tmp_path), 0x80)
    assert asked == [["ends", "forced"]]
    assert forced == [(0x00, 0xFF), (0x80, 0x80)]
    assert figures == {"forced_code": 0x80, "decision": 0, "ideal_code": pytest.approx(122.6)}

    # the report reads the same figures back from the run's log
    report = measure.testmode_report(measure.read_raw((tmp_path / "run.log").read_text().splitlines(), "testmode"))
    assert report.splitlines()[0].split()[2] == "0x80"
    assert report.splitlines()[1].split()[1] == "0"
    assert report.splitlines()[2].split()[2] == "122.60"
    assert whole_circuit.testmode(str(tmp_path), 0x70)["decision"] == 1


# AGREEMENT
# A converter whose ideal code is 70.3 + 2 codes/C, and whose comparator decides at 0.3 LSB at -20 C and at
# 0.9 LSB at 80 C: the transistors give floor(ideal + threshold).

def agreement_run(name, deck, params, folder):
    if name == "sweep":
        lines = []
        for temperature in range(-30, 95, 10):
            i_a = OFFSET + (70.3 + 2.0 * temperature) * LSB
            lines += [f"sweep {temperature} i_a {i_a!r}", f"sweep {temperature} i_b_0 {OFFSET!r}",
                      f"sweep {temperature} i_b_1 {OFFSET + 255 * LSB!r}"]
        return "\n".join(lines) + "\n"
    if name == "threshold":
        return "trimthreshold -20 threshold_lsb 0.3\ntrimthreshold 80 threshold_lsb 0.9\n"
    temperature = float(params["temperature"])
    ideal = 70.3 + 2.0 * temperature
    threshold = 0.3 + 0.6 * (temperature + 20) / 100
    code = int(ideal + threshold)
    i_a = OFFSET + ideal * LSB
    values = {"i_a_low": i_a, "i_a_high": i_a, "i_b_low": OFFSET, "i_b_high": OFFSET + 255 * LSB,
              "code": code, "valid_v": 1.2, "supply_a": -25e-6, "vdd": 3.3}
    return "".join(f"convert run {key} {value!r}\n" for key, value in values.items())


def test_agreement_model_decides_at_the_searched_threshold(tmp_path, monkeypatch):
    asked = stand_in(monkeypatch, agreement_run)
    figures = whole_circuit.agreement(str(tmp_path))
    assert asked == [["sweep", "threshold", "convert_-20", "convert_27", "convert_80"]]
    # at 80 C the designed 0.5 LSB would give 230 against the transistors' 231
    assert (figures["code_cold"], figures["code_room"], figures["code_hot"]) == (30, 124, 231)
    assert figures["code_difference_lsb"] == 0
    log = (tmp_path / "run.log").read_text()
    assert "agreement 27 model_threshold_lsb 0.582" in log
    assert "trimthreshold 80 threshold_lsb 0.9" in log


def test_agreement_without_a_threshold_search_fails(tmp_path, monkeypatch):
    def run(name, deck, params, folder):
        return "" if name == "threshold" else agreement_run(name, deck, params, folder)

    stand_in(monkeypatch, run)
    with pytest.raises(measure.MeasureError):
        whole_circuit.agreement(str(tmp_path))
