import math

import numpy as np


def spur_from_edge_error(amplitude, f_out, gain=1.0):
    """Sideband (dBc) of an edge-error fundamental of peak amplitude (s).

    The output's time follows the edge error through the closed loop's
    gain at the spur's offset, and a phase tone of peak theta puts theta/2
    into each sideband."""
    if amplitude <= 0.0:
        raise ValueError("the edge-error fundamental must be positive")
    return 20.0 * math.log10(math.pi * f_out * amplitude * gain)


def tone_amplitude(record, sample_rate, frequency):
    """Peak amplitude of the tone at exactly frequency, by a Hann-windowed DFT.

    The record's mean is removed first. The frequency need not fall on a
    bin, and the record should hold several of its periods."""
    record = np.asarray(record, dtype=float)
    if record.size < 8 or not np.all(np.isfinite(record)):
        raise ValueError("the record is too short or holds a gap")
    if not 0.0 < frequency < 0.5 * sample_rate:
        raise ValueError("the tone lies outside the record's band")
    periods = record.size * frequency / sample_rate
    if periods < 3.0:
        raise ValueError(f"the record holds only {periods:.1f} periods of the tone")
    index = np.arange(record.size)
    window = np.hanning(record.size)
    carrier = np.exp(-2j * math.pi * frequency / sample_rate * index)
    return 2.0 * abs(np.sum(window * (record - record.mean()) * carrier)) / np.sum(window)


def spur_from_edge_record(offsets, fref, f_spur, f_out, gain):
    """Spur from the compared edges' offsets (s), one a reference cycle."""
    return spur_from_edge_error(tone_amplitude(offsets, fref, f_spur), f_out, gain)


def spur_from_phase_record(phase, sample_rate, f_spur):
    """Spur from the output's phase (rad), sampled at sample_rate."""
    theta = tone_amplitude(phase, sample_rate, f_spur)
    if theta <= 0.0:
        raise ValueError("no tone at the spur's frequency")
    return 20.0 * math.log10(theta / 2.0)
