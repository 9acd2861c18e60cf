# ---------------------------------------------------------------------------
# test_noise.py  Known-answer tests of the noise estimates
# ---------------------------------------------------------------------------

import math

import pytest

from swecal import noise
from swecal.waveform import MeasureError


def log_grid(low, high, per_decade=200):
    decades = math.log10(high / low)
    count = int(decades * per_decade)
    return [low * 10 ** (decades * index / count) for index in range(count + 1)]


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    path.write_text(text + "\n")


# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------

def test_white_density_integrates_over_its_band():
    frequencies = log_grid(1.0, 1e6)
    densities = [10e-9] * len(frequencies)
    assert noise.integrate(frequencies, densities) == pytest.approx((10e-9) ** 2 * (1e6 - 1), rel=1e-9)


def test_integrator_window_gives_half_over_period_for_white_noise():
    period = 800e-9
    frequencies = log_grid(1.0, 1e10, per_decade=400)
    densities = [10e-9] * len(frequencies)
    mean_square = noise.integrate(frequencies, densities, noise.integrator_window(period))
    assert mean_square == pytest.approx((10e-9) ** 2 / (2 * period), rel=0.01)


def test_density_is_interpolated_on_log_scales():
    frequencies = [1e5, 1e7]
    densities = [100e-9, 1e-9]
    assert noise.density_at(frequencies, densities, 1e6) == pytest.approx(10e-9, rel=1e-9)


def test_density_outside_the_record_fails():
    with pytest.raises(MeasureError, match="no noise density"):
        noise.density_at([1e3, 1e4], [1e-9, 1e-9], 1e6)


def test_sampled_noise_of_two_picofarads():
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12)
    assert noise.sampled_kt_over_c(27.0, 2e-12) == pytest.approx(expected, rel=1e-12)
    assert noise.sampled_kt_over_c(27.0, 2e-12) * 1e6 == pytest.approx(64.37, abs=0.01)


def test_short_or_falling_spectrum_fails():
    with pytest.raises(MeasureError, match="too short"):
        noise.integrate([1.0], [1e-9])
    with pytest.raises(MeasureError, match="do not rise"):
        noise.integrate([2.0, 1.0], [1e-9, 1e-9])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def test_bench_reduction_of_white_spectra(tmp_path):
    frequencies = log_grid(1.0, 1e10, per_decade=100)
    write_table(tmp_path / "noise_calibrate.dat", {
        "frequency": frequencies,
        "inoise_spectrum": [10e-9] * len(frequencies),
        "onoise_spectrum": [1e-5] * len(frequencies),
    })
    amplify = [20e-9 if frequency < 1e8 else 0.0 for frequency in frequencies]
    write_table(tmp_path / "noise_amplify.dat", {"frequency": frequencies, "onoise_spectrum": amplify})

    figures = noise.noise(tmp_path, 27.0)
    assert figures["ota_density_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["decision_noise_uv"] == pytest.approx(10e-3 / math.sqrt(2 * 800e-9), rel=0.02)
    assert figures["amplify_noise_uv"] == pytest.approx(20e-3 * math.sqrt(1e8) / 2, rel=0.02)
    assert figures["stage_noise_uv"] == pytest.approx(math.hypot(figures["amplify_noise_uv"],
                                                                 figures["sampled_noise_uv"]), rel=1e-9)


def test_bench_without_records_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        noise.noise(tmp_path, 27.0)
