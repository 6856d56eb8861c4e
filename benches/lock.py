import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import argparse

import numpy as np

from gincolt import measure, spice
from gincolt.loop import PUMP_CURRENT, PUMP_EDGE, LoopSetup, check_preset

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pll_blocks

ROOT = Path(__file__).resolve().parents[1]

# channel and start
N_CHANNEL = 18.37
PHASE_ERROR = 50e-12
# reference cycles after the start; the recorded long run (make lock-long) takes 150
CLOSED_CYCLES = 120
FIRST_REFERENCE = 40e-9
ALIGN_EDGE = PUMP_EDGE + 1
ALIGN_TOLERANCE = 2e-12
ALIGN_PROBES = 0
CHARGE_CYCLES = 3
# the decks' pump trim (cp_trim = 10)
PUMP_TRIM = 2
SETTLE_WINDOW = 30
SETTLE_TOLERANCE = 5e-12
POWER_WINDOW = 300e-9
# the main runs' guard against a hung ngspice, far above the 8 to 11 s that a cycle takes;
# the run itself is set by its count of cycles
SECONDS_PER_CYCLE_GUARD = 60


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
    reference = LoopSetup(root=setup.root, corner=corner, n_value=setup.n_value, band=setup.band,
                          amp_code=setup.amp_code)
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
    if setup.vco == "phase":
        # the phase-domain vco runs exactly at its tuning line, so it needs no run of its own
        fitted.update(pvco_f0=target, pvco_v0=vctrl, pvco_kv=slope, pvco_k2=0.0)
    elif setup.vco == "behavioural":
        amplitude = 0.5 * (runs[0][1] + runs[1][1])
        trial = dict(setup.behavioural, bvco_f0=target, bvco_v0=vctrl, bvco_kv=slope,
                     bvco_k2=0.0, bvco_amp=amplitude)
        probe = LoopSetup(root=setup.root, corner=corner, n_value=setup.n_value, vco="behavioural",
                          divider=setup.divider, band=setup.band, behavioural=trial, max_step=setup.max_step,
                          amp_code=setup.amp_code)
        measured = oscillator_run(probe, corner, directory, vctrl, "preset_behavioural")[0]
        # the stand-in is integrated with the same step, so scale out its own trap error
        scale = target / measured
        fitted.update(bvco_f0=target * scale, bvco_v0=vctrl, bvco_kv=slope * scale,
                      bvco_k2=0.0, bvco_amp=amplitude)
    return vctrl, slope, fitted


def coarse_offset(setup, corner, directory, vctrl, first_reference, name):
    """Edge offset at the first compared edge alone, from a run that stops half a cycle later."""
    period = 1 / setup.fref
    deck = setup.loop_deck(corner, vctrl, first_reference, first_reference + (ALIGN_EDGE + 0.5) * period)
    spice.run(deck, name, directory)
    wave = spice.read_wrdata(directory / "loop.txt")
    check_preset(wave, vctrl, first_reference, name)
    ref = measure.crossings(wave["time"], wave["v(ref)"], setup.vdd / 2, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], setup.vdd / 2, "rise")
    if ref.size <= ALIGN_EDGE:
        raise spice.SimulationError(f"{name}: too few reference edges")
    _, offsets = measure.edge_offsets(ref[ALIGN_EDGE:ALIGN_EDGE + 1], fb, period)
    if offsets.size != 1:
        raise spice.SimulationError(f"{name}: the first compared reference edge has no feedback edge")
    return float(offsets[0])


def probe(setup, corner, directory, vctrl, first_reference, name):
    """Edge offset at the first compared edge, and the mean offset and pump charge
    over the first CHARGE_CYCLES cycles with the pump on."""
    period = 1 / setup.fref
    deck = setup.loop_deck(corner, vctrl, first_reference,
                           first_reference + (ALIGN_EDGE + CHARGE_CYCLES) * period,
                           extra=(PUMP_CURRENT,))
    spice.run(deck, name, directory)
    wave = spice.read_wrdata(directory / "loop.txt")
    check_preset(wave, vctrl, first_reference, name)
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], setup.vdd / 2, "rise")
    fb = measure.crossings(t, wave["v(fb)"], setup.vdd / 2, "rise")
    compared = ref[ALIGN_EDGE:ALIGN_EDGE + CHARGE_CYCLES]
    if compared.size != CHARGE_CYCLES:
        raise spice.SimulationError(f"{name}: too few reference edges")
    _, offsets = measure.edge_offsets(compared, fb, period)
    if offsets.size != CHARGE_CYCLES:
        raise spice.SimulationError(f"{name}: a compared reference edge has no feedback edge")
    before = first_reference + PUMP_EDGE * period + 0.5e-9
    after = compared[-1] + 0.5 * period
    return offsets[0], float(np.mean(offsets)), pump_charge(t, wave[PUMP_CURRENT], before, after)


def pump_charge(t, current, start, stop):
    """Charge that the pump delivers into vctrl between start and stop.

    The varactor takes charge of its own from vctrl while the tank settles, so the
    pump's own current is integrated rather than the filter's voltages."""
    t, current = measure._waveform(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasurementError("the charge window lies outside the probe")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]])
    return float(np.trapezoid(values, times))


def lock_point(first, second):
    """Mean edge offset at which the pump delivers no charge, from two probes."""
    (offset_a, charge_a), (offset_b, charge_b) = first, second
    if charge_a == charge_b or offset_a == offset_b:
        raise spice.SimulationError("the two probes cannot place the lock point")
    return offset_a - charge_a * (offset_b - offset_a) / (charge_b - charge_a)


def charge_lock_point(mean, charge, current, cycles=CHARGE_CYCLES):
    """Mean edge offset at which the pump delivers no charge, from one probe and the pump's
    current: a late fb lengthens the up pulse, so each second of offset is current*cycles
    of charge into vctrl."""
    if not current > 0:
        raise spice.SimulationError(f"a pump current of {current} A cannot place the lock point")
    return mean - charge / (current * cycles)


def align(setup, corner, directory, vctrl, phase_error=PHASE_ERROR, checks=ALIGN_PROBES,
          first_reference=FIRST_REFERENCE, pump_current=None):
    """Start of the reference that leaves fb phase_error late of the loop's lock point
    at the first edge the pump sees.

    The oscillator and divider run the same whatever the reference's start, as long as
    each reference edge keeps its place among the divider cycles, so moving the start
    moves the offset by as much. A first run, short of the pump's cycles, finds fb's
    place. Given the pump's current, one probe with fb on the reference then places the
    lock point from its charge (no net charge from the pump); otherwise two probes at
    phase_error either side place it. The pump's charge is linear in the offset only
    near lock, so no probe is weighed far from it. Check probes, when asked for, confirm
    the start."""
    # a later start moves every reference edge, and so lowers the offset, by as much
    def moved(start, offset, goal):
        return start + offset - goal

    offset = coarse_offset(setup, corner, directory, vctrl, first_reference, "align_coarse")
    if pump_current is not None:
        first_reference = moved(first_reference, offset, 0.0)
        offset, mean, charge = probe(setup, corner, directory, vctrl, first_reference, "align_zero")
        locked = charge_lock_point(mean, charge, pump_current)
    else:
        points = []
        for side, goal in (("late", phase_error), ("early", -phase_error)):
            first_reference = moved(first_reference, offset, goal)
            offset, mean, charge = probe(setup, corner, directory, vctrl, first_reference, f"align_{side}")
            points.append((mean, charge))
        locked = lock_point(*points)
    target = locked + phase_error
    first_reference = moved(first_reference, offset, target)

    for index in range(checks):
        offset, _, _ = probe(setup, corner, directory, vctrl, first_reference, f"align_check_{index}")
        if abs(offset - target) < ALIGN_TOLERANCE:
            return first_reference, locked
        first_reference = moved(first_reference, offset, target)
    if checks == 0:
        return first_reference, locked
    raise spice.SimulationError(f"no start within {ALIGN_TOLERANCE * 1e12:.0f} ps after {checks} checks")


def settled_cycle(offsets, tolerance=SETTLE_TOLERANCE, window=SETTLE_WINDOW):
    """First compared cycle from which every offset stays within tolerance of the mean of
    the last window, or None when the last window itself strays from it."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < window:
        raise measure.MeasurementError(f"{offsets.size} offsets, a window of {window} asked")
    if not np.all(np.isfinite(offsets)):
        raise measure.MeasurementError("offsets are not finite")
    outside = np.abs(offsets - offsets[-window:].mean()) > tolerance
    if outside[-window:].any():
        return None
    indices = np.nonzero(outside)[0]
    return int(indices[-1]) + 1 if indices.size else 0


def vmid_start(setup, corner, directory, vctrl, phase_error=PHASE_ERROR, first_reference=FIRST_REFERENCE):
    """Start of the reference that leaves fb phase_error late of the reference at the first
    compared edge, with vctrl preset off lock. The VCO then runs off N*fref, so the pump's
    charge cannot place a lock point and the short run that finds fb's place is all."""
    offset = coarse_offset(setup, corner, directory, vctrl, first_reference, "align_coarse")
    return first_reference + offset - phase_error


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


def step(text):
    print(f"# {text}", flush=True)


def save_traces(directory, wave, offsets, paired):
    np.savetxt(directory / "offsets.csv", np.column_stack([paired, offsets]),
               delimiter=",", header="t_ref_s,fb_minus_ref_s", comments="")
    decimated = slice(None, None, 50)
    np.savetxt(directory / "vctrl.csv", np.column_stack([wave["time"][decimated], wave["v(vctrl)"][decimated]]),
               delimiter=",", header="t_s,vctrl_v", comments="")


def settle_main(setup, corner, directory, cycles):
    """The loop from band 4 with vctrl preset at the bias block's vmid, off the lock point
    that calibrate finds, for cycles reference cycles."""
    step(f"presets: oscillator runs of band {setup.band} at two control voltages, and the bias block's vmid")
    locked_vctrl, slope, _ = calibrate(setup, corner, directory)
    vctrl = pll_blocks.presets(corner)[1]
    step(f"lock point {locked_vctrl:.4f} V, oscillator gain {slope / 1e6:.1f} MHz/V, preset at vmid {vctrl:.4f} V, "
         f"about {(vctrl - locked_vctrl) * slope / 1e6:.1f} MHz off {setup.n_value * setup.fref / 1e9:.4f} GHz")

    step("operating points of the analog level's two halves, as .nodeset of the runs on transistors")
    setup.operating_point_guide(corner, vctrl, directory)

    step("alignment: a short run places fb")
    first_reference = vmid_start(setup, corner, directory, vctrl)
    step(f"main run: {cycles} reference cycles after the first compared edge, {ALIGN_EDGE + cycles} in all")
    deck = setup.loop_deck(corner, vctrl, first_reference, first_reference + (ALIGN_EDGE + cycles) / setup.fref)
    spice.run(deck, "settle", directory, timeout=SECONDS_PER_CYCLE_GUARD * (ALIGN_EDGE + cycles), echo="progress:")
    wave = spice.read_wrdata(directory / "loop.txt")
    check_preset(wave, vctrl, first_reference, "settle")
    results, offsets, paired = figures(wave, setup, first_reference)
    save_traces(directory, wave, offsets, paired)

    settled = settled_cycle(offsets)
    results["settled"] = float(results["settle_error_ps"] <= SETTLE_TOLERANCE * 1e12 and results["count_errors"] == 0)
    if settled is not None:
        results["settled_cycle"] = float(settled)
        results["settled_us"] = (paired[settled] - paired[0]) * 1e6
    results["offset_cycles"] = float(offsets.size)
    results["peak_offset_ps"] = float(offsets[np.argmax(np.abs(offsets))]) * 1e12
    print(f"note: lock point {locked_vctrl:.4f} V ({slope / 1e6:.1f} MHz/V), preset at vmid {vctrl:.4f} V, "
          f"first compared edge {results['initial_offset_ps']:.1f} ps, {cycles} reference cycles; "
          + ("the offsets never stayed within "
             if settled is None else f"the offsets stayed from cycle {settled} on within ")
          + f"{SETTLE_TOLERANCE * 1e12:.0f} ps of the mean of the last {SETTLE_WINDOW}")
    spice.print_figures(results)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", choices=["transistor", "behavioural"], default="transistor")
    parser.add_argument("--divider", choices=["transistor", "behavioural"], default="transistor")
    parser.add_argument("--cycles", type=int, default=CLOSED_CYCLES)
    parser.add_argument("--preset", choices=["lock", "vmid"], default="lock")
    arguments = parser.parse_args()
    if arguments.preset == "vmid" and (arguments.vco, arguments.divider) != ("transistor", "transistor"):
        parser.error("--preset vmid runs every block on transistors")
    if arguments.cycles < 2 * SETTLE_WINDOW:
        parser.error(f"--cycles must be {2 * SETTLE_WINDOW} or more")

    corner = spice.corner_from_environment()
    directory = corner.directory
    setup = LoopSetup(root=ROOT, corner=corner, n_value=N_CHANNEL,
                      vco=arguments.vco, divider=arguments.divider)
    if arguments.preset == "vmid":
        settle_main(setup, corner, directory, arguments.cycles)
        return

    step(f"presets: oscillator runs of band {setup.band} at two control voltages")
    vctrl, slope, fitted = calibrate(setup, corner, directory)
    setup.behavioural.update(fitted)
    step(f"preset {vctrl:.4f} V, oscillator gain {slope / 1e6:.1f} MHz/V")

    if arguments.vco == "transistor" and arguments.divider == "transistor":
        # the whole deck reaches its operating point only by source stepping, in each of its
        # three runs, so the two halves' operating points, found once, guide it instead
        step("operating points of the analog level's two halves, as .nodeset of the runs on transistors")
        setup.operating_point_guide(corner, vctrl, directory)

    # the decks' pump trim is 10; its mean current weighs the probe's charge
    up, down = pll_blocks.pump_currents(corner)
    current = 0.5 * (up[PUMP_TRIM] + down[PUMP_TRIM])
    step("alignment: a short run places fb, a probe places the lock point")
    first_reference, locked = align(setup, corner, directory, vctrl, pump_current=current)
    step(f"main run: {arguments.cycles} reference cycles after the first compared edge, "
         f"{ALIGN_EDGE + arguments.cycles} in all")
    deck = setup.loop_deck(corner, vctrl, first_reference,
                           first_reference + (ALIGN_EDGE + arguments.cycles) / setup.fref)
    spice.run(deck, "lock", directory, timeout=SECONDS_PER_CYCLE_GUARD * (ALIGN_EDGE + arguments.cycles),
              echo="progress:")
    wave = spice.read_wrdata(directory / "loop.txt")
    check_preset(wave, vctrl, first_reference, "lock")
    results, offsets, paired = figures(wave, setup, first_reference)
    save_traces(directory, wave, offsets, paired)

    print(f"note: preset {vctrl:.4f} V, oscillator gain {slope / 1e6:.1f} MHz/V, "
          f"lock point {locked * 1e12:.1f} ps from the pump's charge in one probe and its "
          f"{current * 1e6:.1f} uA, first compared edge "
          f"{results['initial_offset_ps'] - locked * 1e12:.1f} ps late of it, {arguments.cycles} reference cycles")
    spice.print_figures(results)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"lock: {error}", file=sys.stderr)
        sys.exit(1)
