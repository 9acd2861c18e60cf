# ---------------------------------------------------------------------------
# noise.py  Noise estimates of the stage from .noise spectra
# ---------------------------------------------------------------------------

import math
from pathlib import Path

from swecal.waveform import MeasureError, read_table

BOLTZMANN       = 1.380649e-23
STAGE_GAIN      = 2.0
SAMPLING_CAP    = 2.0e-12
INTEGRATE_TIME  = 800e-9
DENSITY_AT      = 1e6


# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------

def integrate(frequencies, densities, weight=lambda frequency: 1.0):
    """Mean square of a noise density in V/sqrt(Hz), weighted by a power transfer."""
    if len(frequencies) < 2:
        raise MeasureError("noise spectrum too short to integrate")
    total = 0.0
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if not high > low:
            raise MeasureError("noise spectrum frequencies do not rise")
        before = densities[index - 1] ** 2 * weight(low)
        after = densities[index] ** 2 * weight(high)
        total += 0.5 * (before + after) * (high - low)
    return total


def density_at(frequencies, densities, frequency):
    """Noise density at a frequency, interpolated on log scales."""
    points = list(zip(frequencies, densities))
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(low_value) + share * (math.log(high_value) - math.log(low_value)))
    raise MeasureError(f"no noise density at {frequency:g} Hz in the record")


def integrator_window(period):
    """Power transfer of an ideal integration over period, normalised to 1 at DC."""
    def weight(frequency):
        angle = math.pi * frequency * period
        return 1.0 if angle == 0 else (math.sin(angle) / angle) ** 2
    return weight


def sampled_kt_over_c(temperature, capacitance):
    """Differential kT/C noise voltage sampled on capacitance per side."""
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def noise(directory, temperature):
    calibrate = read_table(Path(directory) / "noise_calibrate.dat",
                           ["frequency", "inoise_spectrum", "onoise_spectrum"])
    amplify = read_table(Path(directory) / "noise_amplify.dat", ["frequency", "onoise_spectrum"])

    # Calibration decision, OTA input-referred, over the integration window
    decision = math.sqrt(integrate(calibrate["frequency"], calibrate["inoise_spectrum"],
                                   integrator_window(INTEGRATE_TIME)))
    density = density_at(calibrate["frequency"], calibrate["inoise_spectrum"], DENSITY_AT)

    # Amplify phase at the stage input, with the sampled kT/C of Cs and Cf
    amplify_input = math.sqrt(integrate(amplify["frequency"], amplify["onoise_spectrum"])) / STAGE_GAIN
    sampled = sampled_kt_over_c(temperature, SAMPLING_CAP)
    stage = math.hypot(amplify_input, sampled)

    return {
        "ota_density_nv": density * 1e9,
        "decision_noise_uv": decision * 1e6,
        "amplify_noise_uv": amplify_input * 1e6,
        "sampled_noise_uv": sampled * 1e6,
        "stage_noise_uv": stage * 1e6,
    }
