# Noise figure estimate tests
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_figure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def good_vectors():
    return noise_figure.read_vectors((CASES / "noise_state_good.txt").read_text())


def test_drops_only_core_nfet_flicker():
    # 50 nV total less two 30 nV core terms leaves sqrt(7) * 10 nV
    density, count = noise_figure.output_density(good_vectors())
    assert count == 2
    assert density == pytest.approx(26.458e-9, rel=1e-4)


def test_known_noise_figure():
    # 7e-16 V^2/Hz over a gain of 2 and 4kT0 * 100 ohm is 20.385 dB
    density, _ = noise_figure.output_density(good_vectors())
    static, dsb = noise_figure.noise_figure([density, density], [2.0, 2.0])
    assert static == pytest.approx(20.385, abs=0.01)
    assert dsb - static == pytest.approx(0.912, abs=0.001)


def test_gain_factor_of_two_moves_six_db():
    low, _ = noise_figure.noise_figure([30e-9, 30e-9], [1.0, 1.0])
    high, _ = noise_figure.noise_figure([30e-9, 30e-9], [2.0, 2.0])
    assert low - high == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_unequal_states_in_both_orders():
    first = noise_figure.noise_figure([20e-9, 40e-9], [1.0, 3.0])
    second = noise_figure.noise_figure([40e-9, 20e-9], [3.0, 1.0])
    assert first == pytest.approx(second)
    assert first[0] == pytest.approx(10 * math.log10(1e-15 / 4 / 1.60155e-18), abs=0.001)


def test_reads_gains_once_each():
    gains = noise_figure.read_gains("gain_first = 2.5\nother = 1\ngain_second = 2.75\n")
    assert gains == {"first": 2.5, "second": 2.75}


@pytest.mark.parametrize("text", [
    "gain_first = 2.5\n",
    "gain_first = 2.5\ngain_second = 2.5\ngain_second = 2.6\n",
    "gain_first = 2.5\ngain_second = -2.5\n",
    "gain_first = 2.5\ngain_second = 2.x5\n",
])
def test_bad_gains_fail(text):
    with pytest.raises(noise_figure.NoiseError):
        noise_figure.read_gains(text)


def test_garbled_print_fails():
    with pytest.raises(noise_figure.NoiseError):
        noise_figure.read_vectors((CASES / "noise_state_garbled.txt").read_text())


def test_missing_total_fails():
    vectors = noise_figure.read_vectors((CASES / "noise_state_no_total.txt").read_text())
    with pytest.raises(noise_figure.NoiseError):
        noise_figure.output_density(vectors)


def test_no_flicker_terms_fails():
    with pytest.raises(noise_figure.NoiseError):
        noise_figure.output_density({"onoise_spectrum": 5e-8})


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_figure.main() == 1
    (tmp_path / "run.log").write_text("gain_first = 2\ngain_second = 2\n")
    assert noise_figure.main() == 1
