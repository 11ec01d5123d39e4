import numpy as np
import pytest

from gopeli import model, plot_model


def write_model_folder(folder, white=8e-9, flicker=4.6e-7):
    folder.mkdir(parents=True)
    frequency = np.logspace(3, 6, 61)
    density = np.sqrt(flicker**2 / frequency + white**2)
    lines = [" frequency inoise_spectrum onoise_spectrum"]
    lines += [f" {f:.8e} {d:.8e} {d * 1.9:.8e}" for f, d in zip(frequency, density)]
    (folder / "noise_1v5.txt").write_text("\n".join(lines) + "\n")
    (folder / "fit.csv").write_text(
        ",".join(plot_model.FIT_FIELDS) + "\n"
        f"1.00,{flicker:.6e},{white:.6e},8.1,8.2,93.2\n"
        f"1.50,{flicker:.6e},{white:.6e},8.1,8.2,93.2\n")
    return folder


def write_compare_folder(folder):
    folder.mkdir(parents=True)
    rows = [",".join(model.COMPARE_FIELDS)]
    rows.append("tt,200000,1.0,-84.0,-169,-84.0,-83.9,-173,-84.0,-90,-133,90,1560,1550")
    rows.append("tt,1e+06,1.0,-72.6,-136,-72.7,-71.4,-159,-70.1,-90,-84,90,1610,1660")
    rows.append("tt,1e+06,0.5,-86.6,-145,-86.6,-85.0,-165,-84.0,-90,-96,90,169,174")
    rows.append("tt,200000,0.5,-97.7,-194,-97.7,-97.9,-179,-97.9,-90,-145,90,163,162")
    (folder / "compare.csv").write_text("\n".join(rows) + "\n")
    (folder / "cells.spice").write_text("* gopeli_core, extracted by Magic\n.subckt gopeli_core A B\n.ends\n")
    curves = [",".join(plot_model.CURVE_FIELDS)]
    for frequency in np.logspace(np.log10(2e4), 6, 5):
        curves.append(f"frequency,{frequency:.6g},1,{-100 + 10 * np.log10(frequency / 2e4):.2f}")
    for frequency in model.THD_FREQUENCIES:
        for amplitude in (0.25, 0.5, 1.0):
            curves.append(f"amplitude,{frequency:g},{amplitude},{-90 + 40 * np.log10(amplitude):.2f}")
    (folder / "curves.csv").write_text("\n".join(curves) + "\n")
    return folder


def test_noise_plot_is_written(tmp_path):
    folder = write_model_folder(tmp_path / "tt")
    output = tmp_path / "noise.png"
    assert plot_model.main(["noise", str(folder), "--out", str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_distortion_plot_is_written(tmp_path):
    folder = write_compare_folder(tmp_path / "ss_hot")
    output = tmp_path / "thd.png"
    assert plot_model.main(["distortion", str(folder), "--out", str(output)]) == 0
    assert output.stat().st_size > 1000


def test_missing_fit_fails(tmp_path, capsys):
    folder = write_model_folder(tmp_path / "tt")
    (folder / "fit.csv").unlink()
    assert plot_model.main(["noise", str(folder), "--out", str(tmp_path / "noise.png")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_fit_without_the_common_mode_fails(tmp_path, capsys):
    folder = write_model_folder(tmp_path / "tt")
    text = (folder / "fit.csv").read_text().replace("1.50,", "1.80,")
    (folder / "fit.csv").write_text(text)
    assert plot_model.main(["noise", str(folder), "--out", str(tmp_path / "noise.png")]) == 1
    assert "no single fit" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["tt,200000,1.0,-84.0,-169",
                                 "tt,200000,1.0,x84.0,-169,-84.0,-83.9,-173,-84.0,-90,-133,90,1560,1550"])
def test_garbled_compare_fails(tmp_path, capsys, bad):
    folder = write_compare_folder(tmp_path / "tt")
    text = (folder / "compare.csv").read_text().splitlines()
    text[1] = bad
    (folder / "compare.csv").write_text("\n".join(text) + "\n")
    assert plot_model.main(["distortion", str(folder), "--out", str(tmp_path / "thd.png")]) == 1
    assert "line 2" in capsys.readouterr().err


def test_record_writes_errors_and_judges_the_points(tmp_path, capsys):
    folder = write_compare_folder(tmp_path / "tt")
    assert model.main(["record", str(folder)]) == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "+1.2" in text and "+0.1" in text and "-0.2" in text
    assert "The 4 points at 200 kHz and 1 MHz at full and half scale lie within 2 dB" in text
    assert "largest error is +1.6 dB (tt, 1 MHz, 0.50 V peak)" in text
    assert "as extracted from its layout" in text
    assert "signoff sim compare/gopeli_compare.toml compare" in text


def test_record_fails_beyond_two_decibels(tmp_path, capsys):
    folder = write_compare_folder(tmp_path / "tt")
    text = (folder / "compare.csv").read_text().replace("-72.7,-71.4,", "-72.7,-70.5,")
    (folder / "compare.csv").write_text(text)
    assert model.main(["record", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "do not all lie within 2 dB" in " ".join(captured.out.split())
    assert "+2.1 dB from the transistors" in captured.err


def test_record_needs_the_run_netlist(tmp_path, capsys):
    folder = write_compare_folder(tmp_path / "tt")
    (folder / "cells.spice").unlink()
    assert model.main(["record", str(folder)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_pair_constant_fit_finds_a_planted_value():
    rows = []
    for pair_at_constant in (-90.0, -96.0):
        pair_planted = 10 ** (pair_at_constant / 20) * model.PAIR_CONSTANT / 20.0
        output = 10 ** (-75 / 20)
        rows.append({"model_hd2_dbc": -200.0, "model_output_hd3_dbc": -75.0, "model_output_deg": -95.0,
                     "model_pair_hd3_dbc": pair_at_constant, "model_pair_deg": 85.0,
                     "tran_thd_dbc": model.dbc(output - pair_planted)})
    constant, error = model.fit_pair_constant(rows)
    assert constant == pytest.approx(20.0, abs=0.2)
    assert error == pytest.approx(0.0, abs=0.05)
