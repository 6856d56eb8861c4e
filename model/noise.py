import math
from dataclasses import dataclass

import numpy as np

from model import loop as loop_model
from model.plant import pump_duty

SOURCES = ("vco_tank", "vco_varactor", "vco_tail", "loop_filter", "pump_always_on", "pump_pulsed",
           "ref_buffer", "divider", "dtc")
BAND_LOW = 1e4
BAND_HIGH = 50e6


def phase_noise_to_jitter(l_dbc, f_out):
    """One-sided time-jitter density (s^2/Hz) of a single-sideband L(f)."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc, dtype=float) / 10.0) / (2.0 * math.pi * f_out) ** 2


def jitter_to_phase_noise(density, f_out):
    """L(f) in dBc/Hz of a one-sided time-jitter density."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return 10.0 * np.log10(0.5 * density * (2.0 * math.pi * f_out) ** 2)


def log_interpolate(grid, values, frequency):
    """Values on a log-log line between grid points, held flat past the ends."""
    grid = np.log(np.asarray(grid, dtype=float))
    values = np.asarray(values, dtype=float)
    if np.all(values > 0.0):
        return np.exp(np.interp(np.log(frequency), grid, np.log(values)))
    return np.interp(np.log(frequency), grid, values)


def integrate(frequency, density, f_low=BAND_LOW, f_high=BAND_HIGH):
    """Integral of a one-sided density over [f_low, f_high], trapezoids in f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= f_low * (1 - 1e-12)) & (frequency <= f_high * (1 + 1e-12))
    if inside.sum() < 2 or frequency[inside][0] > f_low * 1.001 or frequency[inside][-1] < f_high * 0.999:
        raise ValueError("the grid does not cover the integration band")
    f, s = frequency[inside], density[inside]
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f)))


@dataclass
class JitterEstimate:
    rms_ps: float
    sources_ps: dict
    frequency: np.ndarray
    phase_noise: dict
    total_phase_noise: np.ndarray
    bandwidth_hz: float


def jitter(params, n_value, cp_trim, band=None, f_low=BAND_LOW, f_high=BAND_HIGH, points=2001):
    """Output jitter from each block's density shaped by the loop.

    The VCO's parts are high-passed by 1/(1+L). The pump's and the loop
    filter's currents, and the edge jitter of the reference buffer, divider
    and DTC, are referred to the pfd in time and low-passed by L/(1+L). The
    reference source's own noise is left out."""
    if params.noise is None:
        raise ValueError("the parameters hold no noise densities")
    noise = params.noise
    if not noise.split:
        raise ValueError("the noise densities lack the oscillator's and the pump's split parts")
    figures = loop_model.loop_for(params, n_value, cp_trim, band)
    reference, vco = loop_model.closed_loop(figures.loop)
    f_out = n_value * params.fref
    period = 1.0 / params.fref

    frequency = np.geomspace(f_low, f_high, points)
    low_pass = loop_model.magnitude(reference, frequency) ** 2
    high_pass = loop_model.magnitude(vco, frequency) ** 2

    def grid(values):
        return log_interpolate(noise.frequency, values, frequency)

    # a current at vctrl acts as the pump's mean current, so it moves the pfd's
    # time by period/icp per amp. The pulsed part flows only while the switches
    # conduct: its white noise adds once for each pulse, by the duty, while its
    # flicker is nearly constant over a pulse, so the charge follows the duty
    # and the power its square
    current_to_time = (period / figures.icp) ** 2
    duty = pump_duty(params)
    pulsed = duty * grid(noise.pump_pulsed_white) + duty ** 2 * grid(noise.pump_pulsed_flicker)

    densities = {name: phase_noise_to_jitter(grid(getattr(noise, name)), f_out) * high_pass
                 for name in ("vco_tank", "vco_varactor", "vco_tail")}
    densities.update({
        "loop_filter": grid(noise.filter_current) * current_to_time * low_pass,
        "pump_always_on": grid(noise.pump_always_on) * current_to_time * low_pass,
        "pump_pulsed": pulsed * current_to_time * low_pass,
        "ref_buffer": grid(noise.ref_buffer_jitter) * low_pass,
        "divider": grid(noise.divider_jitter) * low_pass,
        "dtc": grid(noise.dtc_jitter) * low_pass,
    })
    variances = {name: integrate(frequency, density, f_low, f_high) for name, density in densities.items()}
    return JitterEstimate(
        rms_ps=math.sqrt(sum(variances.values())) * 1e12,
        sources_ps={name: math.sqrt(value) * 1e12 for name, value in variances.items()},
        frequency=frequency,
        phase_noise={name: jitter_to_phase_noise(density, f_out) for name, density in densities.items()},
        total_phase_noise=jitter_to_phase_noise(sum(densities.values()), f_out),
        bandwidth_hz=figures.bandwidth_hz,
    )
