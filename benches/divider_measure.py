import numpy as np

from gincolt.measure import MeasurementError


def latency(chain):
    """Delay from the first stage's edge to every edge of the last stage.

    chain lists the edge times of each stage along a path, first stage first.
    Each output edge is traced back through the latest edge of every earlier
    stage, so every hop must be shorter than that stage's period."""
    if len(chain) < 2:
        raise MeasurementError("a chain needs two or more stages")
    stages = [np.asarray(edges, dtype=float) for edges in chain]
    if any(edges.ndim != 1 or edges.size == 0 for edges in stages):
        raise MeasurementError("every stage needs edges")
    if any(np.any(np.diff(edges) <= 0) for edges in stages):
        raise MeasurementError("edge times must increase")
    delays = []
    for edge in stages[-1]:
        time = edge
        for earlier in reversed(stages[:-1]):
            index = np.searchsorted(earlier, time, side="right") - 1
            if index < 0:
                break
            time = earlier[index]
        else:
            delays.append(edge - time)
    if not delays:
        raise MeasurementError("no output edge has a cause in every stage")
    return np.asarray(delays)


def phasor(t, v, frequency, start, stop):
    """Complex amplitude of v at frequency, over the whole periods in [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasurementError("time and value must be equal finite arrays")
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    periods = np.floor((stop - start) * frequency)
    if periods < 1 or start < t[0] or stop > t[-1]:
        raise MeasurementError("window must hold a whole period inside the waveform")
    end = start + periods / frequency
    grid = np.linspace(start, end, int(periods) * 64 + 1)
    sample = np.interp(grid, t, v)
    turn = np.exp(-2j * np.pi * frequency * grid)
    return 2.0 * np.trapezoid(sample * turn, grid) / (end - start)


def input_capacitance(t, v, current, frequency, start, stop):
    """Capacitance of a node from its voltage and the current flowing into it."""
    voltage = phasor(t, v, frequency, start, stop)
    if abs(voltage) == 0:
        raise MeasurementError("no drive at the frequency")
    admittance = phasor(t, current, frequency, start, stop) / voltage
    return float(admittance.imag / (2 * np.pi * frequency))


def modulus_errors(counts, moduli):
    """Divider periods whose count differs from the modulus, missing ones included."""
    counts = np.asarray(counts)
    moduli = np.asarray(moduli)
    if moduli.ndim != 1 or moduli.size == 0:
        raise MeasurementError("no moduli to compare")
    if counts.ndim != 1:
        raise MeasurementError("counts must be one-dimensional")
    common = min(counts.size, moduli.size)
    wrong = int(np.count_nonzero(counts[:common] != moduli[:common]))
    return wrong + abs(counts.size - moduli.size)


def change_leads(changes, edges):
    """Time from each change of an input to the first edge after it."""
    changes = np.asarray(changes, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if changes.ndim != 1 or edges.ndim != 1 or changes.size == 0 or edges.size == 0:
        raise MeasurementError("changes and edges must be non-empty one-dimensional arrays")
    if not (np.all(np.isfinite(changes)) and np.all(np.isfinite(edges))):
        raise MeasurementError("changes and edges must be finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times must increase")
    index = np.searchsorted(edges, changes, side="right")
    if np.any(index == edges.size):
        raise MeasurementError("a change has no edge after it")
    return edges[index] - changes


def placement_error(measured, planned):
    """Largest distance of a change's measured time ahead of its edge from the time it was planned with."""
    measured = np.asarray(measured, dtype=float)
    planned = np.asarray(planned, dtype=float)
    if measured.ndim != 1 or measured.size == 0:
        raise MeasurementError("no measured leads")
    if measured.shape != planned.shape:
        raise MeasurementError(f"{measured.size} changes measured, {planned.size} planned")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(planned))):
        raise MeasurementError("leads must be finite")
    return float(np.max(np.abs(measured - planned)))
