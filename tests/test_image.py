"""Image rejection of the core bench."""

import numpy as np
import pytest

from coign import image
from coign.waveform import WaveformError


def write_run(path, image_share):
    time = np.arange(0, 650.05e-9, 0.1e-9)
    phase = 2 * np.pi * image.IF_FREQUENCY * time
    wanted = 0.1 * np.exp(1j * phase)
    unwanted = 0.1 * image_share * np.exp(-1j * (phase + 0.7))
    signal = wanted + unwanted
    np.savetxt(path / "image_run.txt", np.column_stack([time, signal.real, time, signal.imag]))


@pytest.mark.parametrize("share", [0.01, 0.001])
def test_known_image(tmp_path, capsys, share):
    print(f"image at {share} of the wanted sideband")
    write_run(tmp_path, share)
    image.main(str(tmp_path))
    out = capsys.readouterr().out
    assert f"image_rejection_db = {-20 * np.log10(share):.2f}" in out


def test_swapped_quadrature_reads_as_image(tmp_path, capsys):
    write_run(tmp_path, 0.01)
    data = np.loadtxt(tmp_path / "image_run.txt")
    data[:, 3] = -data[:, 3]
    np.savetxt(tmp_path / "image_run.txt", data)
    image.main(str(tmp_path))
    assert "image_rejection_db = -40.00" in capsys.readouterr().out


def test_missing_run_fails(tmp_path):
    with pytest.raises(WaveformError):
        image.main(str(tmp_path))
