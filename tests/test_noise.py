import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k

from lepstep import MeasurementError
from lepstep.noise import T0, noise_figure_curve_db, noise_figure_db
from lepstep.readers import check_log

CASES = Path(__file__).parent / "cases"


def run_pad(folder, loss_db, temp_c):
    deck = (CASES / "pad_noise.sp").read_text()
    deck, loss_count = re.subn(r"(?m)^\.param loss_db=.*$", f".param loss_db={loss_db}", deck)
    deck, temp_count = re.subn(r"(?m)^\.temp .*$", f".temp {temp_c}", deck)
    assert loss_count == 1 and temp_count == 1
    (folder / "pad_noise.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "pad_noise.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    assert result.returncode == 0
    check_log(folder / "run.log")
    return noise_figure_db(folder / "noise_high.txt", temp_c, 50.0)


def pad_figure_db(loss_db, temp_c):
    loss = 10 ** (loss_db / 10)
    return 10 * np.log10(1 + (loss - 1) * (temp_c + 273.15) / T0)


def write_density(path, rows):
    path.write_text(" frequency       inoise_spectrum\n" + "".join(f" {f:.8e}  {vn:.8e}\n" for f, vn in rows))
    return path


# ngspice runs

def test_pad_6db_at_290k(tmp_path):
    assert run_pad(tmp_path, 6, 16.85) == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("temp_c", [-40, 85])
def test_pad_6db_over_temperature(tmp_path, temp_c):
    assert run_pad(tmp_path, 6, temp_c) == pytest.approx(pad_figure_db(6, temp_c), abs=0.1)


def test_pad_10db_at_290k(tmp_path):
    assert run_pad(tmp_path, 10, 16.85) == pytest.approx(10.0, abs=0.1)


# known densities

def test_known_density(tmp_path):
    # vn**2 = 2 * 4kT0R at T0 gives F = 2
    vn = np.sqrt(2 * 4 * k * T0 * 50)
    data = write_density(tmp_path / "noise_high.txt", [(28e9, vn)])
    assert noise_figure_db(data, T0 - 273.15, 50.0) == pytest.approx(10 * np.log10(2), abs=1e-4)


def test_density_picked_at_28ghz(tmp_path):
    vn = np.sqrt(4 * 4 * k * T0 * 50)
    data = write_density(tmp_path / "noise_high.txt", [(27e9, vn / 2), (28e9, vn), (29e9, vn / 2)])
    assert noise_figure_db(data, T0 - 273.15, 50.0) == pytest.approx(10 * np.log10(4), abs=1e-4)


def test_density_below_source_noise(tmp_path):
    vn = 0.9 * np.sqrt(4 * k * T0 * 50)
    data = write_density(tmp_path / "noise_high.txt", [(28e9, vn)])
    with pytest.raises(MeasurementError, match="below"):
        noise_figure_db(data, T0 - 273.15, 50.0)


def test_no_row_at_28ghz(tmp_path):
    vn = np.sqrt(2 * 4 * k * T0 * 50)
    data = write_density(tmp_path / "noise_high.txt", [(27e9, vn), (29e9, vn)])
    with pytest.raises(MeasurementError, match="no noise density"):
        noise_figure_db(data, T0 - 273.15, 50.0)


def test_missing_density_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        noise_figure_db(tmp_path / "noise_high.txt", 27.0, 50.0)


def write_spectrum(path, frequencies, densities):
    lines = [" frequency inoise_spectrum"] + [f" {f:.10e} {v:.10e}" for f, v in zip(frequencies, densities)]
    path.write_text("\n".join(lines) + "\n")


def test_noise_figure_curve_of_a_flat_3_db_source(tmp_path):
    # at 290 K a density of twice the source's own power is 3.01 dB at every point
    frequencies = np.linspace(24e9, 32e9, 5)
    write_spectrum(tmp_path / "sweep.txt", frequencies, np.full(5, np.sqrt(2 * 4 * k * T0 * 50)))
    f, nf = noise_figure_curve_db(tmp_path / "sweep.txt", T0 - 273.15)
    assert f == pytest.approx(frequencies)
    assert nf == pytest.approx(np.full(5, 10 * np.log10(2)), abs=1e-6)


def test_noise_figure_curve_refuses_a_density_below_the_source(tmp_path):
    densities = np.full(5, np.sqrt(2 * 4 * k * T0 * 50))
    densities[2] = np.sqrt(0.5 * 4 * k * T0 * 50)
    write_spectrum(tmp_path / "sweep.txt", np.linspace(24e9, 32e9, 5), densities)
    with pytest.raises(MeasurementError):
        noise_figure_curve_db(tmp_path / "sweep.txt", T0 - 273.15)


def test_noise_figure_curve_refuses_a_short_sweep(tmp_path):
    write_spectrum(tmp_path / "sweep.txt", np.linspace(26e9, 32e9, 5), np.full(5, np.sqrt(2 * 4 * k * T0 * 50)))
    with pytest.raises(MeasurementError):
        noise_figure_curve_db(tmp_path / "sweep.txt", T0 - 273.15)
