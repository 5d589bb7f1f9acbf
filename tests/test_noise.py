import math
import os
import random
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

FREQUENCIES = [10 ** (exponent / 10) for exponent in range(0, 101)]  # 1 Hz to 10 GHz, as the deck


# INTEGRATION

def test_flat_psd_through_the_window_gives_its_noise_bandwidth():
    tau, window, level = 7e-9, 25e-9, 1e-25
    keep = math.exp(-window / tau)
    total = noise.integrate(FREQUENCIES, [level] * len(FREQUENCIES), 1.0, 1e10,
                            lambda f: noise.window_weight(f, tau, window))
    # Parseval: half the integral of w(s)^2 = exp(-2s/tau)/(tau(1-keep))^2 over the window
    assert total == pytest.approx(level * (1 + keep) / (4 * tau * (1 - keep)), rel=0.01)


def test_one_pole_psd_integrates_to_pi_over_two_times_its_pole():
    pole, level = 1e6, 2e-24
    psd = [level / (1 + (f / pole) ** 2) for f in FREQUENCIES]
    assert noise.integrate(FREQUENCIES, psd, 1.0, 1e10) == pytest.approx(level * pole * math.pi / 2, rel=0.01)


def test_one_pole_through_a_long_window_adds_the_two_poles():
    pole, tau, level = 3e6, 5e-9, 1e-24
    latch_pole = 1 / (2 * math.pi * tau)
    psd = [level / (1 + (f / pole) ** 2) for f in FREQUENCIES]
    total = noise.integrate(FREQUENCIES, psd, 1.0, 1e10, lambda f: noise.window_weight(f, tau, 50 * tau))
    assert total == pytest.approx(level * math.pi / 2 * pole * latch_pole / (pole + latch_pole), rel=0.01)


def test_a_band_takes_only_its_own_part():
    level = 1e-24
    flat = [level] * len(FREQUENCIES)
    assert noise.integrate(FREQUENCIES, flat, 1.0, noise.SPLIT_HZ) == pytest.approx(level * (noise.SPLIT_HZ - 1))


def test_the_window_passes_a_constant_current_whole():
    assert noise.window_weight(0.0, 7e-9, 25e-9) == pytest.approx(1.0)


@pytest.mark.parametrize("psd", [[1e-24, -1e-24, 1e-24], [1e-24, float("nan"), 1e-24], [1e-24, 1e-24]])
def test_a_bad_spectrum_fails(psd):
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 10.0, 100.0], psd, 1.0, 100.0)


def test_a_band_outside_the_simulated_one_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate([1.0, 10.0, 100.0], [1e-24] * 3, 1.0, 1e3)


# KT/C

def test_ktc_current_of_known_numbers():
    # 4 uS * sqrt(2 * 1.380649e-23 * 300 / 25 fF) = 2.3026 nA once the window is long
    assert noise.ktc_current(25e-15, 4e-6, 6.25e-9, 1e-6, 300.0) == pytest.approx(2.3026e-9, rel=1e-4)
    assert noise.ktc_current(25e-15, 4e-6, 6.25e-9, 6.25e-9, 300.0) == pytest.approx(2.3026e-9 / (1 - math.exp(-1)),
                                                                                   rel=1e-4)


@pytest.mark.parametrize("node_cap, conductance", [(0.0, 4e-6), (25e-15, -1e-6)])
def test_ktc_without_a_capacitance_or_a_regenerating_latch_fails(node_cap, conductance):
    with pytest.raises(noise.NoiseError):
        noise.ktc_current(node_cap, conductance, 6e-9, 25e-9, 300.0)


# RESOLUTION

def test_resolution_of_blocks_that_alternate_by_one_code():
    codes = []
    for block in range(10):
        codes += [100 + block % 2] * 32
    # deviations of +-0.5 code, ten blocks and nine degrees of freedom, 2 codes a K
    assert noise.resolution([(codes, 2.0)], 32) == pytest.approx(math.sqrt(10 * 0.25 / 9) / 2)
    assert noise.resolution([(codes, 2.0)], 1) == pytest.approx(math.sqrt(320 * 0.25 / 319) / 2)


def test_resolution_pools_temperatures_and_averages_white_noise():
    draw = random.Random(5)
    runs = [([120 + draw.gauss(0, 2.0) for _ in range(400 * 32)], 2.0),
            ([40 + draw.gauss(0, 2.0) for _ in range(400 * 32)], 2.0)]
    assert noise.resolution(runs, 1) == pytest.approx(1.0, rel=0.02)
    assert noise.resolution(runs, 32) == pytest.approx(1.0 / math.sqrt(32), rel=0.08)


def test_resolution_fails_on_too_few_codes_or_a_falling_code():
    with pytest.raises(noise.NoiseError):
        noise.resolution([([100] * 40, 2.0)], 32)
    with pytest.raises(noise.NoiseError):
        noise.resolution([([100] * 64, -2.0)], 32)


# INPUTS

def test_columns_of_a_wrdata_file(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency inoise_spectrum\n 1.0e+00 2.0e-12\n 1.0e+01 3.0e-12\n")
    assert noise.read_columns(str(path), ["inoise_spectrum"]) == [[1.0, 10.0], [2.0e-12, 3.0e-12]]


@pytest.mark.parametrize("text", [" frequency inoise_spectrum\n 1.0e+00 2.0e-12\n 1.0e+01\n",
                                  " frequency inoise_spectrum\n 1.0e+00 2.0e-12\n 1.0e+01 nan\n",
                                  " frequency inoise_spectrum\n 1.0e+00 2.0e-12\n 1.0e+01 x\n",
                                  " frequency\n 1.0e+00\n 1.0e+01\n"])
def test_a_garbled_wrdata_file_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(str(path), ["inoise_spectrum"])


def test_a_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_columns(str(tmp_path / "spectrum.txt"), ["inoise_spectrum"])


COMPARATOR = """.subckt current_comparator avdd vss dvdd a b phi bias decision
Xreset_p a rstb b avdd sg13_hv_pmos w=1u l=0.45u
Xreset_n a rst b vss sg13_hv_nmos w=1u l=0.45u
Xplatch_a pa pb avdd avdd sg13_hv_pmos w=1u l=4u ; long
Xplatch_b pb pa avdd avdd sg13_hv_pmos w=1u l=4u
.ends
"""


def test_reset_switch_and_latch_are_found_by_their_nets():
    reset, latch = noise.comparator_devices(COMPARATOR)
    assert reset == ["n.xcomparator.xreset_p.nsg13_hv_pmos", "n.xcomparator.xreset_n.nsg13_hv_nmos"]
    assert latch == ["n.xcomparator.xplatch_a.nsg13_hv_pmos", "n.xcomparator.xplatch_b.nsg13_hv_pmos"]


def test_a_comparator_without_its_reset_switch_fails():
    with pytest.raises(noise.NoiseError):
        noise.comparator_devices(COMPARATOR.replace("Xreset_n a rst b", "Xreset_n a rst c"))


def fake_ngspice(tmp_path, monkeypatch, log, files):
    folder = tmp_path / "bin"
    folder.mkdir()
    writes = "".join(f"cat > {name} <<'END'\n{text}END\n" for name, text in files.items())
    tool = folder / "ngspice"
    tool.write_text(f"#!/bin/sh\n{writes}cat <<'END'\n{log}\nEND\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def rppd_spectrum(current):
    return f" frequency inoise_spectrum\n 1e4 {current:.6e}\n 1e6 {current:.6e}\n"


def test_rppd_with_its_thermal_noise_passes(tmp_path, monkeypatch):
    thermal = math.sqrt(4 * noise.BOLTZMANN * 300.15 / 330e3)
    fake_ngspice(tmp_path, monkeypatch, "Using SPARSE 1.3\nrppd op resistance 330000",
                 {"rppd.txt": rppd_spectrum(thermal)})
    assert noise.rppd_check(str(tmp_path), 27.0) == pytest.approx(1.0, rel=1e-4)


def test_a_silent_rppd_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Using SPARSE 1.3\nrppd op resistance 330000",
                 {"rppd.txt": rppd_spectrum(1e-18)})
    with pytest.raises(noise.NoiseError):
        noise.rppd_check(str(tmp_path), 27.0)


def test_a_run_on_klu_fails(tmp_path, monkeypatch):
    thermal = math.sqrt(4 * noise.BOLTZMANN * 300.15 / 330e3)
    fake_ngspice(tmp_path, monkeypatch, "Using KLU as Direct Linear Solver\nrppd op resistance 330000",
                 {"rppd.txt": rppd_spectrum(thermal)})
    with pytest.raises(noise.NoiseError):
        noise.rppd_check(str(tmp_path), 27.0)


def test_the_bench_outside_signoff_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        noise.main(["noise.py"])
    assert "SIGNOFF_DIR" in str(stop.value)


@pytest.mark.parametrize("text", ["0", "-4", "thirty", "3.5", ""])
def test_a_bad_number_of_conversions_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.parse_count(text)
