import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gopeli import model

CASES = Path(__file__).resolve().parent / "cases" / "model"

WHITE = 20e-9
CORNER = 1e3


def lowpass(frequency):
    return WHITE / np.sqrt(1.0 + (frequency / CORNER) ** 2)


def write_noise(path, frequency, density):
    lines = [" frequency        inoise_spectrum  onoise_spectrum"]
    lines += [f" {f:.10e}  {d:.10e}  {d * 1.905:.10e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


# integrator known answers


def test_lowpass_over_the_whole_band():
    frequency = np.logspace(-3, 9, 241)
    rms = model.integrate_density(frequency, lowpass(frequency), (1e-3, 1e9))
    assert rms == pytest.approx(0.793e-6, rel=2e-3)


def test_lowpass_over_the_audio_to_megahertz_band():
    frequency = np.logspace(0, 8, 161)
    rms = model.integrate_density(frequency, lowpass(frequency), (1e3, 1e6))
    assert rms == pytest.approx(0.560e-6, rel=2e-3)


def test_flat_density_catches_the_upper_edge():
    frequency = np.logspace(2, 7, 101)
    flat = np.full_like(frequency, WHITE)
    assert model.integrate_density(frequency, flat, (1e3, 1e6)) == pytest.approx(19.99e-6, rel=1e-3)
    assert model.integrate_density(frequency, flat, (1e3, 1e5)) == pytest.approx(6.29e-6, rel=1e-3)


def test_band_edges_between_points():
    frequency = np.logspace(2, 7, 11)
    flat = np.full_like(frequency, WHITE)
    assert model.integrate_density(frequency, flat, (2e3, 7e5)) == pytest.approx(WHITE * math.sqrt(698e3), rel=1e-9)


@pytest.mark.parametrize("band", [(1e6, 1e3), (1e3, 1e3), (-1.0, 1e6)])
def test_reversed_or_empty_band_fails(band):
    frequency = np.logspace(2, 7, 51)
    with pytest.raises(model.ModelError, match="band"):
        model.integrate_density(frequency, lowpass(frequency), band)


@pytest.mark.parametrize("band", [(1e3, 1e8), (10.0, 1e6), (1e8, 1e9)])
def test_band_outside_the_data_fails(band):
    frequency = np.logspace(2, 7, 51)
    with pytest.raises(model.ModelError, match="outside the data"):
        model.integrate_density(frequency, lowpass(frequency), band)
    with pytest.raises(model.ModelError, match="outside the data"):
        model.fit_noise(frequency, lowpass(frequency), band)


# fit


def test_fit_recovers_flicker_and_white():
    frequency = np.logspace(3, 6, 61)
    flicker, white = 4.6e-7, 8.0e-9
    density = np.sqrt(flicker**2 / frequency + white**2)
    fit = model.fit_noise(frequency, density, (1e3, 1e6))
    assert fit.flicker == pytest.approx(flicker, rel=1e-3)
    assert fit.white == pytest.approx(white, rel=1e-3)
    assert fit.corner_hz() == pytest.approx(flicker**2 / white**2, rel=1e-2)
    expected = math.sqrt(flicker**2 * math.log(1e3) + white**2 * 999e3)
    assert model.integrate_fit(fit) == pytest.approx(expected, rel=1e-3)


def test_fit_ignores_points_outside_its_band():
    frequency = np.logspace(2, 8, 121)
    density = np.sqrt(1e-13 / frequency + 64e-18)
    density = np.where(frequency > 1e6, density * 3.0, density)
    fit = model.fit_noise(frequency, density, (1e3, 1e6))
    assert fit.white == pytest.approx(8e-9, rel=1e-3)


def test_fit_of_white_noise_has_no_flicker():
    frequency = np.logspace(3, 6, 31)
    fit = model.fit_noise(frequency, np.full_like(frequency, WHITE), (1e3, 1e6))
    assert fit.flicker == pytest.approx(0.0, abs=1e-12)
    assert fit.white == pytest.approx(WHITE, rel=1e-6)


def test_fit_needs_points_in_its_band():
    frequency = np.array([1e3, 1e6])
    with pytest.raises(model.ModelError, match="need 3"):
        model.fit_noise(frequency, np.full(2, WHITE), (1e3, 1e6))


# dynamic range


def test_dynamic_range_uses_output_full_scale():
    noise = 10.4e-6
    dr = model.dynamic_range_db(noise)
    assert dr == pytest.approx(20 * math.log10(0.3712 / noise), abs=0.01)
    assert dr - 20 * math.log10(0.3536 / noise) == pytest.approx(0.42, abs=0.01)


def test_dynamic_range_falls_with_noise_and_gain():
    assert model.dynamic_range_db(20e-6) == pytest.approx(model.dynamic_range_db(10e-6) - 6.02, abs=0.01)
    assert model.dynamic_range_db(10e-6, gain=2 * model.SOURCE_GAIN) < model.dynamic_range_db(10e-6)
    with pytest.raises(model.ModelError):
        model.dynamic_range_db(0.0)


# distortion


def one_pole_loop(gbw):
    frequency = np.logspace(3, 8, 101)
    return model.LoopGain(frequency, model.BETA * gbw / frequency)


def test_loop_gain_reads_back_its_gbw():
    loop = one_pole_loop(40e6)
    assert loop.gbw() == pytest.approx(40e6, rel=1e-6)
    assert loop.at(2e5) == pytest.approx(model.BETA * 200.0, rel=1e-6)
    with pytest.raises(model.ModelError):
        loop.at(1e9)


def test_pair_term_grows_as_frequency_cubed():
    loop = one_pole_loop(26e6)
    distortion = model.Distortion(loop, veff=0.118, reference_frequency=1e5, reference_amplitude=1.0,
                                  hd2_reference=0.0, hd3_reference=1e-5)
    vid = 1.0 * 1e6 / 26e6
    expected = (vid / 0.118) ** 2 / 32 * 1e6 / (model.BETA * 26e6)
    assert distortion.pair_hd3(1e6, 1.0) == pytest.approx(expected, rel=1e-6)
    assert distortion.pair_hd3(1e6, 1.0) / distortion.pair_hd3(1e5, 1.0) == pytest.approx(1000.0, rel=1e-6)


def test_output_and_second_order_terms_scale_with_amplitude_and_loop():
    loop = one_pole_loop(50e6)
    distortion = model.Distortion(loop, veff=0.1, reference_frequency=1e5, reference_amplitude=1.0,
                                  hd2_reference=1e-5, hd3_reference=1e-4)
    hd2, output_hd3, _ = distortion.terms(1e5, 1.0)
    assert hd2 == pytest.approx(1e-5, rel=1e-6)
    assert output_hd3 == pytest.approx(1e-4 - distortion.pair_hd3(1e5, 1.0), rel=1e-6)
    hd2_high, output_high, _ = distortion.terms(1e6, 0.5)
    assert hd2_high == pytest.approx(hd2 * 0.5 * 10.0, rel=1e-6)
    assert output_high == pytest.approx(output_hd3 * 0.25 * 10.0, rel=1e-6)
    assert model.dbc(distortion.thd(1e5, 1.0)) == pytest.approx(
        20 * math.log10(math.sqrt(1e-10 + 1e-8)), abs=0.01)


# files


def test_density_file_round_trip(tmp_path):
    frequency = np.logspace(3, 6, 61)
    density = np.sqrt(2e-13 / frequency + 81e-18)
    path = write_noise(tmp_path / "noise.txt", frequency, density)
    read_frequency, read_density = model.read_density(path)
    assert np.allclose(read_frequency, frequency, rtol=1e-9)
    assert np.allclose(read_density, density, rtol=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.read_density(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_density(CASES / "garbled_noise.txt")


def test_file_without_the_density_column_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 1e-8\n 1e6 1e-8\n")
    with pytest.raises(model.ModelError, match="no column"):
        model.read_density(path)


def run(*args):
    return subprocess.run([sys.executable, "-m", "gopeli.model", *args], capture_output=True, text=True)


def test_command_integrates_a_file(tmp_path):
    frequency = np.logspace(2, 7, 101)
    path = write_noise(tmp_path / "flat.txt", frequency, np.full_like(frequency, WHITE))
    result = run("integrate", str(path), "--band", "1e3", "1e5")
    assert result.returncode == 0, result.stderr
    assert "table_uv = 6.29" in result.stdout
    assert "fit_uv = 6.29" in result.stdout


@pytest.mark.parametrize("band", [("1e6", "1e3"), ("1e3", "1e9")])
def test_command_fails_on_a_wrong_band(tmp_path, band):
    frequency = np.logspace(2, 7, 101)
    path = write_noise(tmp_path / "flat.txt", frequency, np.full_like(frequency, WHITE))
    result = run("integrate", str(path), "--band", *band)
    assert result.returncode == 1
    assert "band" in result.stderr


def test_command_fails_on_missing_and_garbled_files(tmp_path):
    assert run("integrate", str(tmp_path / "absent.txt")).returncode == 1
    assert run("integrate", str(CASES / "garbled_noise.txt")).returncode == 1


def test_bench_outside_signoff_fails(monkeypatch):
    result = subprocess.run([sys.executable, "-m", "gopeli.model", "bench"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


# netlist and ngspice output

NETLIST = """.subckt gopeli_core VIP VIN VOP VON AVDD AVSS
xota VIP VIN VOP VON AVDD AVSS gopeli_ota
X7 TAIL VIP F1 AVDD sg13_hv_pmos w=50u l=0.8u
.ends
.subckt gopeli_ota INP INN OUTP OUTN VDD VSS
XM1 F1 INP TAIL VDD sg13_hv_pmos w=6000u l=0.8u ng=120
XM2 F2 INN TAIL VDD sg13_hv_pmos w=6000u l=0.8u ng=120
XM3 F1 BIAS VSS VSS sg13_hv_nmos w=10u l=1u
.ends
"""


def test_pair_found_through_the_hierarchy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = model.pair_devices(model.read_netlist(path))
    assert devices == ["n.xdut.xcore.xota.xm1.nsg13_hv_pmos", "n.xdut.xcore.x7.nsg13_hv_pmos"]
    assert model.pair_devices(model.read_netlist(path), gate="vin") == ["n.xdut.xcore.xota.xm2.nsg13_hv_pmos"]


def test_missing_core_or_pair_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("gopeli_core", "other_core"))
    with pytest.raises(model.ModelError, match="no subcircuit gopeli_core"):
        model.pair_devices(model.read_netlist(path))
    path.write_text(NETLIST)
    with pytest.raises(model.ModelError, match="has its gate"):
        model.pair_devices(model.read_netlist(path), gate="vocm")


def test_echoed_figure_must_appear_once():
    assert model.echoed("model_gain = 1.9046\n", "model_gain", "noise") == pytest.approx(1.9046)
    with pytest.raises(model.ModelError, match="0 times"):
        model.echoed("other = 1\n", "model_gain", "noise")
    with pytest.raises(model.ModelError, match="2 times"):
        model.echoed("model_gain = 1\nmodel_gain = 2\n", "model_gain", "noise")
    with pytest.raises(model.ModelError, match="not a number"):
        model.echoed("model_gain = nan-ish\n", "model_gain", "noise")
