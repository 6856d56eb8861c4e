import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import argparse

import numpy as np

from gincolt import measure, spice
from gincolt.loop import PUMP_EDGE, LoopSetup

ROOT = Path(__file__).resolve().parents[1]

# channel and start
N_CHANNEL = 18.37
PHASE_ERROR = 50e-12
CLOSED_TIME = 1.5e-6
FIRST_REFERENCE = 40e-9
ALIGN_EDGE = PUMP_EDGE + 1
ALIGN_TOLERANCE = 2e-12
ALIGN_PROBES = 3
SETTLE_WINDOW = 30
POWER_WINDOW = 300e-9


def oscillator_run(setup, corner, directory, vctrl, name):
    spice.run(setup.oscillator_deck(corner, vctrl), name, directory)
    wave = spice.read_wrdata(directory / "preset.txt")
    t = wave["time"]
    tank = wave["v(tank_p)"] - wave["v(tank_n)"]
    start = setup.oscillator_settle
    frequency = measure.frequency(t, tank, 0.0, start=start)
    amplitude = measure.amplitude(t, wave["v(tank_p)"], start=start)
    return frequency, amplitude


def calibrate(setup, corner, directory):
    """Preset control voltage that puts the loaded VCO of the preset band on N*fref.

    The oscillator runs with its loads at two control voltages and the same
    fixed step as the loop, so trap's frequency error is in the preset too.
    Behavioural stand-ins are fitted to these runs."""
    reference = LoopSetup(root=setup.root, corner=corner, n_value=setup.n_value)
    points = (setup.vctrl_guess - 0.05, setup.vctrl_guess + 0.05)
    runs = [oscillator_run(reference, corner, directory, vctrl, f"preset_{index}")
            for index, vctrl in enumerate(points)]
    slope = (runs[1][0] - runs[0][0]) / (points[1] - points[0])
    if slope <= 0:
        raise spice.SimulationError(f"oscillator gain is not positive: {slope:.4g} Hz/V")
    target = setup.n_value * setup.fref
    vctrl = points[0] + (target - runs[0][0]) / slope
    if not 0.40 <= vctrl <= 1.30:
        raise spice.SimulationError(f"preset band misses {target / 1e9:.4f} GHz: {vctrl:.3f} V")

    fitted = {}
    if setup.vco == "behavioural":
        amplitude = 0.5 * (runs[0][1] + runs[1][1])
        trial = dict(setup.behavioural, bvco_f0=target, bvco_v0=vctrl, bvco_kv=slope,
                     bvco_k2=0.0, bvco_amp=amplitude)
        probe = LoopSetup(root=setup.root, corner=corner, n_value=setup.n_value, vco="behavioural",
                          divider=setup.divider, behavioural=trial)
        measured = oscillator_run(probe, corner, directory, vctrl, "preset_behavioural")[0]
        # the stand-in is integrated with the same step, so scale out its own trap error
        scale = target / measured
        fitted.update(bvco_f0=target * scale, bvco_v0=vctrl, bvco_kv=slope * scale,
                      bvco_k2=0.0, bvco_amp=amplitude)
    return vctrl, slope, fitted


def edge_offset_at(wave, setup, reference_index):
    ref = measure.crossings(wave["time"], wave["v(ref)"], setup.vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], setup.vdd / 2, "rise")
    if ref.size <= reference_index:
        raise spice.SimulationError("too few reference edges in the alignment run")
    times, offsets = measure.edge_offsets(ref[reference_index:reference_index + 1], fb, 1 / setup.fref)
    if offsets.size != 1:
        raise spice.SimulationError("no feedback edge within half a period of the reference")
    return offsets[0]


def align(setup, corner, directory, vctrl):
    """Start of the reference that leaves fb PHASE_ERROR late at the first edge the pump sees.

    The oscillator and divider run the same whatever the reference's start, as long as
    each reference edge keeps its place among the divider cycles, so moving the start
    moves the offset by as much. A second probe checks that it did."""
    first_reference = FIRST_REFERENCE
    for probe in range(ALIGN_PROBES):
        deck = setup.loop_deck(corner, vctrl, first_reference,
                               first_reference + (ALIGN_EDGE + 0.5) / setup.fref)
        spice.run(deck, f"align_{probe}", directory)
        offset = edge_offset_at(spice.read_wrdata(directory / "loop.txt"), setup, ALIGN_EDGE)
        if abs(offset - PHASE_ERROR) < ALIGN_TOLERANCE:
            return first_reference
        first_reference += offset - PHASE_ERROR
    raise spice.SimulationError(f"no start within {ALIGN_TOLERANCE * 1e12:.0f} ps after {ALIGN_PROBES} probes")


def figures(wave, setup, first_reference):
    t = wave["time"]
    half = setup.vdd / 2
    ref = measure.crossings(t, wave["v(ref)"], half, "rise")
    fb = measure.crossings(t, wave["v(fb)"], half, "rise")
    ref = ref[ref > first_reference + (ALIGN_EDGE - 0.5) / setup.fref]
    paired, offsets = measure.edge_offsets(ref, fb, 1 / setup.fref)
    if offsets.size < 0.9 * ref.size:
        raise spice.SimulationError(f"{ref.size - offsets.size} reference edges have no feedback edge")
    settle = measure.settle_error(offsets, SETTLE_WINDOW)

    divider = measure.crossings(t, wave["v(div_out)"], half, "rise")
    divider = divider[divider > first_reference + ALIGN_EDGE / setup.fref]
    vco = measure.crossings(t, wave["v(tank_p)"] - wave["v(tank_n)"], 0.0, "rise")
    counts = measure.cycle_counts(divider, vco)
    swallow = (np.interp(divider[:-1], t, wave["v(s1)"]) > half) * 2 \
        + (np.interp(divider[:-1], t, wave["v(s0)"]) > half)
    errors = measure.count_errors(counts, 18 + swallow)

    stop = t[-1]
    power = measure.average_power(t, wave["i(vsupply)"], setup.vdd, stop - POWER_WINDOW, stop)
    return {
        "settle_error_ps": settle * 1e12,
        "count_errors": errors,
        "power_mw": power * 1e3,
        "final_offset_ps": float(np.mean(offsets[-SETTLE_WINDOW:])) * 1e12,
        "initial_offset_ps": float(offsets[0]) * 1e12,
        "divider_cycles": float(counts.size),
    }, offsets, paired


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", choices=["transistor", "behavioural"], default="transistor")
    parser.add_argument("--divider", choices=["transistor", "behavioural"], default="transistor")
    arguments = parser.parse_args()

    corner = spice.corner_from_environment()
    directory = corner.directory
    setup = LoopSetup(root=ROOT, corner=corner, n_value=N_CHANNEL,
                      vco=arguments.vco, divider=arguments.divider)

    vctrl, slope, fitted = calibrate(setup, corner, directory)
    setup.behavioural.update(fitted)

    first_reference = align(setup, corner, directory, vctrl)
    deck = setup.loop_deck(corner, vctrl, first_reference,
                           first_reference + ALIGN_EDGE / setup.fref + CLOSED_TIME)
    spice.run(deck, "lock", directory)
    wave = spice.read_wrdata(directory / "loop.txt")
    results, offsets, paired = figures(wave, setup, first_reference)
    np.savetxt(directory / "offsets.csv", np.column_stack([paired, offsets]),
               delimiter=",", header="t_ref_s,fb_minus_ref_s", comments="")
    decimated = slice(None, None, 50)
    np.savetxt(directory / "vctrl.csv", np.column_stack([wave["time"][decimated], wave["v(vctrl)"][decimated]]),
               delimiter=",", header="t_s,vctrl_v", comments="")

    print(f"note: preset {vctrl:.4f} V, oscillator gain {slope / 1e6:.1f} MHz/V")
    spice.print_figures(results)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
