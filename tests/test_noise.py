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


COMPARATOR = """.subckt current_comparator avdd vss dvdd a b phi cascode_gate decision
Xcas_a ca cascode_gate a a sg13_hv_pmos w=8u l=2u ng=4
Xreset_p na rstb nb avdd sg13_hv_pmos w=1u l=0.45u
Xreset_n na rst nb vss sg13_hv_nmos w=1u l=0.45u
Xin_an ca phi2 na vss sg13_hv_nmos w=1u l=0.45u
Xnlatch_a na nb sa vss sg13_hv_nmos w=16u l=1u ng=8 ; degenerated
Xnlatch_b nb na sb vss sg13_hv_nmos w=16u l=1u ng=8
XRsa sa vss vss rppd w=0.5u l=40u b=11
Xplatch_a pa pb avdd avdd sg13_hv_pmos w=2u l=2u
Xplatch_b pb pa avdd avdd sg13_hv_pmos w=2u l=2u
.ends
"""


def test_reset_switch_and_latch_are_found_by_their_nets():
    reset, latch = noise.comparator_devices(COMPARATOR)
    assert reset == ["n.xcomparator.xreset_p.nsg13_hv_pmos", "n.xcomparator.xreset_n.nsg13_hv_nmos"]
    assert latch == ["n.xcomparator.xnlatch_a.nsg13_hv_nmos", "n.xcomparator.xnlatch_b.nsg13_hv_nmos"]


@pytest.mark.parametrize("old, new", [("Xreset_n na rst nb", "Xreset_n na rst c"),
                                      ("Xnlatch_b nb na sb vss", "Xnlatch_b nb na sb sb"),
                                      ("Xnlatch_b nb na", "Xnlatch_b nb pa")])
def test_a_comparator_without_its_reset_switch_or_latch_pair_fails(old, new):
    with pytest.raises(noise.NoiseError):
        noise.comparator_devices(COMPARATOR.replace(old, new))


def test_the_old_p_latch_alone_is_no_latch_pair():
    old = COMPARATOR.replace("Xnlatch_a na nb", "Xnlatch_a qa qb").replace("Xnlatch_b nb na", "Xnlatch_b qb qa")
    with pytest.raises(noise.NoiseError):
        noise.comparator_devices(old)


# LATCH

def test_degenerated_conductance_of_known_numbers():
    # (40u - 1u) / (1 + 51u * 100k) = 39u / 6.1
    assert noise.degenerated_conductance(40e-6, 1e-6, 10e-6, 100e3) == pytest.approx(6.3934e-6, rel=1e-4)
    assert noise.degenerated_conductance(40e-6, 1e-6, 10e-6, 0.0) == pytest.approx(39e-6)


def test_degenerated_conductance_of_a_device_that_is_off_fails():
    with pytest.raises(noise.NoiseError):
        noise.degenerated_conductance(0.0, 1e-9, 0.0, 250e3)


ADMITTANCE_HZ = [1e5 * 10 ** (exponent / 10) for exponent in range(0, 41)]  # 100 kHz to 1 GHz, as the deck


def test_latch_values_read_at_one_megahertz():
    caps = [33e-15 * (1 + f / 1e9) for f in ADMITTANCE_HZ]
    conductances = [3e-6 * (1 + f / 2e8) for f in ADMITTANCE_HZ]
    node_cap, conductance = noise.latch_values(ADMITTANCE_HZ, caps, conductances, "room")
    assert node_cap == pytest.approx(33.033e-15, rel=1e-4)
    assert conductance == pytest.approx(3.015e-6, rel=1e-4)


@pytest.mark.parametrize("caps, conductances", [([33e-15] * 41, [-3e-6] * 41),
                                                ([33e-15 * (1 + f / 1e7) for f in ADMITTANCE_HZ], [3e-6] * 41),
                                                ([33e-15] * 41, [3e-6 * (1 + f / 2e7) for f in ADMITTANCE_HZ])])
def test_a_latch_that_does_not_regenerate_or_is_no_plain_capacitance_fails(caps, conductances):
    with pytest.raises(noise.NoiseError):
        noise.latch_values(ADMITTANCE_HZ, caps, conductances, "room")


def fake_ngspice(tmp_path, monkeypatch, log, files, errors=""):
    folder = tmp_path / "bin"
    folder.mkdir()
    writes = "".join(f"cat > {name} <<'END'\n{text}END\n" for name, text in files.items())
    tool = folder / "ngspice"
    tool.write_text(f"#!/bin/sh\n{writes}cat <<'END'\n{log}\nEND\ncat >&2 <<'END'\n{errors}\nEND\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    # the path in temperature has a case of its own in test_two_pass; here it stands in with one node
    monkeypatch.setattr(noise.two_pass, "path_nodesets", lambda *args, **kwargs: [".nodeset v(xcore.pg2)=2"])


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


def test_klu_or_an_error_on_stderr_fails(tmp_path, monkeypatch):
    thermal = math.sqrt(4 * noise.BOLTZMANN * 300.15 / 330e3)
    for index, errors in enumerate(("Using KLU as Direct Linear Solver", "Error: no such vector resistance")):
        folder = tmp_path / str(index)
        folder.mkdir()
        fake_ngspice(folder, monkeypatch, "Using SPARSE 1.3\nrppd op resistance 330000",
                     {"rppd.txt": rppd_spectrum(thermal)}, errors)
        with pytest.raises(noise.NoiseError, match="rppd.err"):
            noise.rppd_check(str(folder), 27.0)


def test_the_bench_outside_signoff_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        noise.main(["noise.py"])
    assert "SIGNOFF_DIR" in str(stop.value)


@pytest.mark.parametrize("text", ["0", "-4", "thirty", "3.5", ""])
def test_a_bad_number_of_conversions_fails(text):
    with pytest.raises(noise.NoiseError):
        noise.parse_count(text)


# DECISION NOISE

LATCH_LOG = ("Using SPARSE 1.3\nnoise op window 2.5e-08\nnoise op latch_gm 4e-05\nnoise op latch_gds 1e-06\n"
             "noise op latch_gmb 1e-05\nnoise op latch_degeneration 100000")
SWEEP_ROWS = [(-30.0, 2.0e-6, 1.6e-6, 0.8192e-6), (90.0, 2.0e-6, 1.6e-6, 0.8192e-6)]  # code 125, LSB 3.2 nA


def decision_files(conductance=6.4e-6):
    admittance = "".join(f" {f:.6e} 33e-15 {conductance:.6e}\n" for f in ADMITTANCE_HZ)
    # Half of the output noise is the reset switch's, so I_A - I_B keeps 4 * 0.5 of the probe's PSD.
    spectrum = "".join(f" {f:.6e} 1e-12 1e-06 {math.sqrt(0.5) * 1e-6:.9e}\n" for f in FREQUENCIES)
    return {"admittance.txt": f" frequency node_cap latch_g\n{admittance}",
            "spectrum.txt": f" frequency inoise_spectrum onoise_spectrum reset_switch\n{spectrum}"}


def run_decision(tmp_path, monkeypatch, log=LATCH_LOG, files=None):
    fake_ngspice(tmp_path, monkeypatch, log, decision_files() if files is None else files)
    return noise.decision_noise(str(tmp_path), SWEEP_ROWS, "room", 27.0, ["n.xcomparator.xreset_p.nsg13_hv_pmos",
                                "n.xcomparator.xreset_n.nsg13_hv_nmos"], ["n.xcomparator.xnlatch_a.nsg13_hv_nmos",
                                "n.xcomparator.xnlatch_b.nsg13_hv_nmos"])


def test_decision_noise_of_known_numbers(tmp_path, monkeypatch):
    figures = run_decision(tmp_path, monkeypatch)
    tau, window, lsb = 33e-15 / 6.4e-6, 25e-9, 3.2e-9
    keep = math.exp(-window / tau)
    white = 2e-24 * (1 + keep) / (4 * tau * (1 - keep))
    ktc = 6.4e-6 * math.sqrt(2 * noise.BOLTZMANN * 300.15 / 33e-15) / (1 - keep)
    assert figures["code_room"] == 125
    assert figures["tau_ns_room"] == pytest.approx(5.15625, rel=1e-4)
    assert figures["latch_g_op_us_room"] == pytest.approx(6.3934, rel=1e-4)
    assert figures["current_lsb_room"] == pytest.approx(math.sqrt(white) / lsb, rel=0.01)
    assert figures["ktc_lsb_room"] == pytest.approx(ktc / lsb, rel=1e-3)
    assert figures["white_lsb_room"] == pytest.approx(math.sqrt(white + ktc * ktc) / lsb, rel=0.01)
    assert figures["slow_lsb_room"] == pytest.approx(math.sqrt(2e-24 * noise.SPLIT_HZ) / lsb, rel=0.01)
    assert (tmp_path / "spectrum_room.txt").exists() and (tmp_path / "admittance_room.txt").exists()
    deck = (tmp_path / "noise_room.sp").read_text().splitlines()
    assert deck.index(".nodeset v(xcore.pg2)=2") == deck.index(".control") - 1


def test_an_admittance_that_disagrees_with_the_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(noise.NoiseError):
        run_decision(tmp_path, monkeypatch, files=decision_files(conductance=3.2e-6))


def test_an_admittance_file_without_its_conductance_fails(tmp_path, monkeypatch):
    files = decision_files()
    files["admittance.txt"] = "".join(line.rsplit(None, 1)[0] + "\n" for line in files["admittance.txt"].splitlines())
    with pytest.raises(noise.NoiseError):
        run_decision(tmp_path, monkeypatch, files=files)


def test_a_missing_latch_value_fails(tmp_path, monkeypatch):
    with pytest.raises(noise.measure.MeasureError):
        run_decision(tmp_path, monkeypatch, log=LATCH_LOG.replace("latch_gmb", "latch_gmbs"))
