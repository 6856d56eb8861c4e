import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt import measure, spice
from gincolt.loop import (FREF, PRESET_AMP_CODE, PRESET_BAND, STEP as OSCILLATOR_STEP, LoopSetup, build_logic,
                          check_preset, fraction_word, gain_word)

import dtc
import lock
import pll_measure

ROOT = Path(__file__).resolve().parents[1]

N_CHANNEL = 18.37
CONTROL_WINDOW = (0.40, 1.30)
BAND_SEARCH_VCTRL = 0.85
NOMINAL_GAIN = 64e6
RECALIBRATE = 0.04

# behavioural settle
SETTLE_PHASE_ERROR = 100e-12
SETTLE_CYCLES = 200
SETTLE_FIRST_REFERENCE = 20e-9
# the phase-domain vco has no waveform to follow between edges, so its runs take a
# longer maximum step; 25 ps moves an edge offset by under 1 ps against 10 ps
PHASE_STEP = 25e-12

# ten cycles on transistors; the step moves the reference from the edge after the first
# compared one, so that one edge shows both runs starting alike
STEP = 50e-12
STEP_CYCLES = 10
STEP_FIRST_REFERENCE = 20e-9
STEP_EDGE = lock.ALIGN_EDGE + 1
STEP_MARGIN = 3e-9

# dtc staircase for the gain word, with the corner's top issued code added; the fit takes the
# codes up to it
STAIRCASE_CODES = np.append(np.arange(0, 1024, 32), 1023)

# the decks' pump trim (cp_trim = 10, 400 uA)
PUMP_TRIM = 2


# measurements

def fb_displacement(reference, with_step, without_step, period):
    """fb with the step less fb without it, at every reference edge given.

    reference holds the edges of the run without the step from the step edge on. Each
    edge must have an fb edge within half a period in both runs."""
    reference = np.asarray(reference, dtype=float)
    if reference.ndim != 1 or reference.size < 2 or not np.all(np.isfinite(reference)):
        raise measure.MeasurementError("two or more finite reference edges needed")
    displaced = []
    for name, feedback in (("with the step", with_step), ("without it", without_step)):
        feedback = np.asarray(feedback, dtype=float)
        if feedback.ndim != 1 or feedback.size == 0 or not np.all(np.isfinite(feedback)):
            raise measure.MeasurementError(f"no finite fb edges {name}")
        nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
        if np.any(np.abs(nearest - reference) >= 0.5 * period):
            raise measure.MeasurementError(f"a reference edge has no fb edge {name}")
        displaced.append(nearest)
    return displaced[0] - displaced[1]


def correction_pct(displacement, step):
    """Share of the reference step that fb has followed at the last edge, with its sign."""
    displacement = np.asarray(displacement, dtype=float)
    if displacement.ndim != 1 or displacement.size == 0 or not np.all(np.isfinite(displacement)):
        raise measure.MeasurementError("no finite displacement")
    if not np.isfinite(step) or step == 0:
        raise measure.MeasurementError("the step must be finite and not zero")
    return float(100.0 * displacement[-1] / step)


def agreement_pct(measured, modelled):
    """Largest distance of the measured displacement from the model's, edge by edge,
    as a share of the model's largest displacement."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape or measured.size < 2:
        raise measure.MeasurementError("measured and modelled responses differ in length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise measure.MeasurementError("a response is not finite")
    scale = np.max(np.abs(modelled))
    if scale == 0:
        raise measure.MeasurementError("the model does not respond")
    return float(100.0 * np.max(np.abs(measured - modelled)) / scale)


def staircase_lsb(codes, delays, period):
    """Least-squares DTC gain over the codes that one VCO period uses, and one code beyond."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 3:
        raise measure.MeasurementError("three or more codes and delays needed")
    if not (np.all(np.isfinite(delays)) and np.all(np.diff(codes) > 0) and codes[0] == 0):
        raise measure.MeasurementError("codes must rise from 0 and delays be finite")
    lsb = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    for _ in range(3):
        if not lsb > 0:
            raise measure.MeasurementError("the staircase does not rise")
        last = np.searchsorted(codes, period / lsb)
        if last < 2:
            raise measure.MeasurementError("fewer than three codes within one period")
        if last >= codes.size:
            raise measure.MeasurementError("the staircase ends inside one period")
        used = slice(0, last + 1)
        lsb = float(np.polyfit(codes[used], delays[used], 1)[0])
    return lsb


def divider_errors(wave, vdd, start):
    """Divider periods after start off the modulus 18 + s taken at their first edge."""
    t = wave["time"]
    half = vdd / 2
    divider = measure.crossings(t, wave["v(div_out)"], half, "rise")
    divider = divider[divider > start]
    vco = measure.crossings(t, wave["v(tank_p)"] - wave["v(tank_n)"], 0.0, "rise")
    counts = measure.cycle_counts(divider, vco)
    if counts.size == 0:
        raise measure.MeasurementError("no whole divider period after the start")
    swallow = (np.interp(divider[:-1], t, wave["v(s1)"]) > half) * 2 \
        + (np.interp(divider[:-1], t, wave["v(s0)"]) > half)
    return measure.count_errors(counts, 18 + swallow), counts.size


# preset

def band_from_params(params, target):
    """Band whose measured curve meets target nearest the middle of the window."""
    best = None
    for index, band in enumerate(params.bands):
        vctrl = np.asarray(band.vctrl, dtype=float)
        frequency = np.asarray(band.frequency, dtype=float)
        order = np.argsort(frequency)
        if not frequency[order[0]] <= target <= frequency[order[-1]]:
            continue
        crossing = float(np.interp(target, frequency[order], vctrl[order]))
        if CONTROL_WINDOW[0] <= crossing <= CONTROL_WINDOW[1]:
            distance = abs(crossing - BAND_SEARCH_VCTRL)
            if best is None or distance < best[0]:
                best = (distance, index, crossing)
    if best is None:
        raise spice.SimulationError(f"no measured band reaches {target / 1e9:.4f} GHz in the window")
    return best[1], best[2]


def preset_guess(params, target, step=OSCILLATOR_STEP):
    """Band and control voltage at which the preset runs, on trap at a fixed step, should read target.

    The model's curves are corrected for trap's error and the preset runs are not, so
    the guess is taken where the curve gives the frequency that such a run reads as target."""
    return band_from_params(params, pll_measure.trap_corrected(target, step))


def band_from_runs(corner, directory, target):
    """Band and control voltage from oscillator runs at mid-window, two bands apart at most."""
    def frequency(band):
        setup = LoopSetup(root=ROOT, corner=corner, n_value=N_CHANNEL, band=band)
        return lock.oscillator_run(setup, corner, directory, BAND_SEARCH_VCTRL, f"band_{band}")[0]

    first = frequency(PRESET_BAND)
    neighbour = PRESET_BAND + 1 if PRESET_BAND < 7 else PRESET_BAND - 1
    step = (frequency(neighbour) - first) / (neighbour - PRESET_BAND)
    if step == 0:
        raise spice.SimulationError("adjacent bands run at one frequency")
    band = int(np.clip(PRESET_BAND + round((target - first) / step), 0, 7))
    guess = BAND_SEARCH_VCTRL + (target - first - step * (band - PRESET_BAND)) / NOMINAL_GAIN
    return band, float(np.clip(guess, CONTROL_WINDOW[0] + 0.05, CONTROL_WINDOW[1] - 0.05))


def tail_code(params):
    """Tail code where the trim from full current stops: the highest whose amplitude lies below amp_high."""
    amplitude = np.asarray(params.amplitude, dtype=float)
    if amplitude.ndim != 1 or amplitude.size < 2 or not np.all(np.isfinite(amplitude)):
        raise measure.MeasurementError("an amplitude for every tail code is needed")
    below = np.nonzero(amplitude < params.amp_high_threshold)[0]
    return int(below[-1]) if below.size else 0


# model

def model_displacement(params, n_value, gain, band, cycles, step, lead):
    """fb displacement in the edge-by-edge model for the same step, started in lock."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model.loop import plant_step_response

    offsets = plant_step_response(params, n_value, PUMP_TRIM, step=step, cycles=cycles, band=band,
                                  fraction=fraction_word(n_value), gain=gain, lead=lead)
    return np.asarray(offsets, dtype=float) + step


# runs

def measure_lsb(corner, period, params=None):
    """DTC gain for the gain word, from the model's curve of this corner where there is one."""
    if params is not None:
        delays = np.asarray(params.dtc_delay, dtype=float)
        return staircase_lsb(np.arange(delays.size), delays, period)
    timing = dtc.lock_timing(corner)
    codes = np.union1d(STAIRCASE_CODES, [timing.top])
    run = dtc.measure_curve(corner, codes, "dtc_staircase", timing)
    issued = codes <= timing.top
    return staircase_lsb(codes[issued], run.delays[issued], period)


def settle_run(setup, corner, directory, vctrl):
    first_reference, locked = lock.align(setup, corner, directory, vctrl, phase_error=SETTLE_PHASE_ERROR,
                                         checks=0, first_reference=SETTLE_FIRST_REFERENCE)
    period = 1 / setup.fref
    stop = first_reference + (lock.ALIGN_EDGE + SETTLE_CYCLES) * period + STEP_MARGIN
    spice.run(setup.loop_deck(corner, vctrl, first_reference, stop), "settle", directory)
    wave = spice.read_wrdata(directory / "loop.txt")
    check_preset(wave, vctrl, first_reference, "settle")
    t = wave["time"]
    half = setup.vdd / 2
    ref = measure.crossings(t, wave["v(ref)"], half, "rise")
    fb = measure.crossings(t, wave["v(fb)"], half, "rise")
    ref = ref[ref > first_reference + (lock.ALIGN_EDGE - 0.5) * period]
    paired, offsets = measure.edge_offsets(ref, fb, period)
    if offsets.size != ref.size:
        raise spice.SimulationError(f"settle: {ref.size - offsets.size} reference edges have no fb edge")
    np.savetxt(directory / "settle_offsets.csv", np.column_stack([paired, offsets]),
               delimiter=",", header="t_ref_s,fb_minus_ref_s", comments="")
    error = measure.settle_error(offsets, lock.SETTLE_WINDOW)
    settled = float(np.mean(offsets[-lock.SETTLE_WINDOW:]))
    return error, settled, float(offsets[0]), locked


def step_runs(setup, corner, directory, vctrl, lock_offset):
    """The ten cycles without and with the step, started with fb at lock_offset."""
    period = 1 / setup.fref

    def deck(first_reference, stop, step):
        return setup.loop_deck(corner, vctrl, first_reference, stop,
                               reference_step=(STEP_EDGE, step))

    # the whole deck's operating point fails gmin and source stepping at ss_1v71_85c and
    # ngspice's fallback drops the .ic, so its two halves' operating points guide it
    setup.operating_point_guide(corner, vctrl, directory)
    first_reference = STEP_FIRST_REFERENCE
    stop = first_reference + lock.ALIGN_EDGE * period + STEP_MARGIN
    spice.run(deck(first_reference, stop, 0.0), "step_align", directory)
    wave = spice.read_wrdata(directory / "loop.txt")
    check_preset(wave, vctrl, first_reference, "step_align")
    start = first_edge_offset(wave, setup, first_reference)
    first_reference += start - lock_offset

    stop = first_reference + (STEP_EDGE + STEP_CYCLES) * period + STEP_MARGIN
    waves = {}
    for name, step in (("steady", 0.0), ("step", STEP)):
        spice.run(deck(first_reference, stop, step), name, directory)
        waves[name] = spice.read_wrdata(directory / "loop.txt")
        check_preset(waves[name], vctrl, first_reference, name)
    return first_reference, waves


def first_edge_offset(wave, setup, first_reference):
    period = 1 / setup.fref
    half = setup.vdd / 2
    ref = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    ref = ref[ref > first_reference + (lock.ALIGN_EDGE - 0.5) * period][:1]
    _, offsets = measure.edge_offsets(ref, fb, period)
    if offsets.size != 1:
        raise spice.SimulationError("the first compared reference edge has no fb edge")
    return float(offsets[0])


def step_figures(waves, setup, first_reference):
    period = 1 / setup.fref
    half = setup.vdd / 2
    steady, stepped = waves["steady"], waves["step"]
    ref = measure.crossings(steady["time"], steady["v(ref)"], half, "rise")
    ref = ref[ref > first_reference + (STEP_EDGE - 0.5) * period][:STEP_CYCLES + 1]
    if ref.size != STEP_CYCLES + 1:
        raise spice.SimulationError(f"{ref.size} reference edges after the step, {STEP_CYCLES + 1} needed")
    fb = {name: measure.crossings(wave["time"], wave["v(fb)"], half, "rise") for name, wave in waves.items()}
    displacement = fb_displacement(ref, fb["step"], fb["steady"], period)
    start = first_reference + (lock.ALIGN_EDGE - 0.5) * period
    errors = [divider_errors(wave, setup.vdd, start) for wave in (steady, stepped)]
    first = first_edge_offset(steady, setup, first_reference)
    return displacement, sum(count for count, _ in errors), min(size for _, size in errors), first


def run(corner, params):
    """The loop bench at one corner: prints its notes and figures and returns the figures."""
    directory = Path(corner.directory)
    target = N_CHANNEL * FREF
    if params is not None:
        band, guess = preset_guess(params, target)
        amp_code = tail_code(params)
    else:
        band, guess = band_from_runs(corner, directory, target)
        amp_code = PRESET_AMP_CODE

    # preset and the phase-domain vco's tuning line from this corner's oscillator runs.
    # The frequency counter is held clear in the settle, whose divider stand-in has
    # no prescaler, and counts in the runs on transistors as it does in lock. Nothing in
    # the settle reads early, so the sign flop keeps only its delay stages there
    phase = LoopSetup(root=ROOT, corner=corner, n_value=N_CHANNEL, vco="phase", divider="phase",
                      band=band, vctrl_guess=guess, amp_code=amp_code, counting=False, max_step=PHASE_STEP,
                      flop_stand_in=True)
    vctrl, slope, fitted = lock.calibrate(phase, corner, directory)
    if abs(vctrl - guess) > RECALIBRATE:
        # the fit is a line through two runs, so take them again about the preset
        phase.vctrl_guess = vctrl
        vctrl, slope, fitted = lock.calibrate(phase, corner, directory)
    phase.behavioural.update(fitted)

    # gain word from this corner's dtc
    lsb = measure_lsb(corner, 1 / target, params)
    gain = gain_word(N_CHANNEL, lsb)
    logic_directory = directory / "logic"
    phase.logic["phase"] = build_logic(ROOT, logic_directory, N_CHANNEL, gain, divider="phase")
    transistor = LoopSetup(root=ROOT, corner=corner, n_value=N_CHANNEL, band=band, vctrl_guess=guess,
                           amp_code=amp_code, counting=True)
    transistor.logic["frac"] = build_logic(ROOT, logic_directory, N_CHANNEL, gain)

    settle, settled, initial, probed = settle_run(phase, corner, directory, vctrl)
    print(f"note: settle_error_ps from the run settle: phase-domain VCO fitted to this corner's "
          f"oscillator runs and phase-domain divider, the sign flop's delay stages alone, every other block "
          f"on the schematic, N = {N_CHANNEL}, "
          f"band {band} at {vctrl:.4f} V, tail code {amp_code}, {SETTLE_CYCLES} reference cycles "
          f"from fb {initial * 1e12:.1f} ps "
          f"against its settled {settled * 1e12:.1f} ps (probed lock point {probed * 1e12:.1f} ps)")

    spice.print_figures({"settle_error_ps": settle * 1e12})

    # a run on transistors that cannot start from its operating point gives no figures,
    # and signoff reports the three rows as not measured; the settle figure stands
    try:
        first_reference, waves = step_runs(transistor, corner, directory, vctrl, settled)
    except spice.SimulationError as error:
        print(f"loop: the runs on transistors gave no figures: {error}", file=sys.stderr)
        return {"settle_error_ps": settle * 1e12}
    displacement, errors, periods, start = step_figures(waves, transistor, first_reference)
    np.savetxt(directory / "step_displacement.csv", displacement * 1e12, delimiter=",",
               header="fb_displacement_ps", comments="")
    correction = correction_pct(displacement, STEP)
    print(f"note: count_errors and correction_pct from the runs steady and step: every block on the "
          f"schematic, started at {start * 1e12:.1f} ps (the settled offset of the run settle), gain word {gain} "
          f"from a DTC LSB of {lsb * 1e12:.4f} ps, {STEP * 1e12:.0f} ps reference step "
          f"{STEP_CYCLES} cycles before the end, {periods} divider periods checked in each run")

    figures = {"settle_error_ps": settle * 1e12, "count_errors": float(errors), "correction_pct": correction}
    spice.print_figures({name: figures[name] for name in ("count_errors", "correction_pct")})

    if params is None:
        raise spice.SimulationError("agreement_pct needs the model's parameters of this corner")
    modelled = model_displacement(params, N_CHANNEL, gain, band, STEP_CYCLES, STEP,
                                  STEP_EDGE - lock.ALIGN_EDGE)
    np.savetxt(directory / "step_model.csv", np.column_stack([displacement, modelled]) * 1e12,
               delimiter=",", header="transistor_ps,model_ps", comments="")
    figures["agreement_pct"] = agreement_pct(displacement, modelled)
    print(f"note: agreement_pct from the runs steady and step against the edge-by-edge model with "
          f"this run's parameters on the same step, model correction "
          f"{correction_pct(modelled, STEP):.1f}%")
    spice.print_figures({"agreement_pct": figures["agreement_pct"]})
    return figures


def main():
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, help="the model's parameters of this corner (JSON)")
    arguments = parser.parse_args()
    params = None
    if arguments.params is not None:
        sys.path.insert(0, str(ROOT))
        from model.params import Params
        params = Params.from_json(arguments.params)
    run(spice.corner_from_environment(), params)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, FileNotFoundError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
