import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt.measure import MeasurementError
from gincolt.spice import SimulationError, corner_from_environment, print_figures

import pll_blocks
import pll_measure
import pll_noise

ROOT = Path(__file__).resolve().parents[1]

# GINCOLT_SAVE_PARAMS=1 signoff sim signoff/gincolt.toml model --corner tt_1v80_27c writes
# tests/cases/model_params_tt.json, and likewise at ss_1v71_85c and ff_1v89_m40c
SAVE_PARAMS = "GINCOLT_SAVE_PARAMS"

BANDWIDTH_CHANNELS = (18.2, 18.37, 18.6, 18.99, 19.0)
LOCK_CHANNELS = (18.2, 18.37, 18.998, 19.0)
JITTER_CHANNEL = 18.37
SPUR_CHANNEL = 18.99
DRIFT = 1.01
HOLD_FRACTION = 65536 - 600

# cold starts run 40 us; the spur record is the last 20 us of a 60 us run, and the drift
# of the DTC's gain comes 2 us after lock in a run that then goes on for 100 us
COLD_CYCLES = 4000
SPUR_CYCLES = 6000
SPUR_RECORD = 2000
DRIFT_CYCLES = 14000
DRIFT_AFTER = 200


class Notes:
    def __init__(self):
        self.start = time.monotonic()

    def __call__(self, text):
        print(f"# {text}", flush=True)

    def elapsed(self):
        return time.monotonic() - self.start


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, timeout=10)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown commit"
    return result.stdout.strip() or "unknown commit"


def measure_params(corner, note, noise=True):
    """Every block's parameters at the corner, as the model takes them."""
    from model.params import NoiseDensities, Params, TuningCurve

    vlo, vmid, vhi = pll_blocks.presets(corner)
    note(f"presets {vlo:.4f}, {vmid:.4f}, {vhi:.4f} V")

    amplitude = pll_blocks.amplitudes(corner, vmid)
    note("tank amplitude per tail code " + ", ".join(f"{value:.3f}" for value in amplitude) + " V")
    amp_high, amp_low = pll_blocks.amp_detect_thresholds(corner)
    code = pll_measure.regulated_code(amplitude, amp_high)
    note(f"amplitude detector: high above {amp_high:.3f} V, low below {amp_low:.3f} V; "
         f"the tail settles at code {code}, where the oscillator runs are made")

    curves, in_use = pll_blocks.tuning(corner, vlo, vhi, code)
    for band in range(pll_blocks.BANDS):
        vctrl, frequency = curves[band]
        note(f"band {band}: {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz over "
             f"{vctrl[0]:.2f} to {vctrl[-1]:.2f} V" + (", whole window" if band in in_use else ""))

    band, vctrl = channel_band(curves, JITTER_CHANNEL * pll_blocks.FREF, vmid)
    load, slow, share, lag = pll_blocks.vco_load(corner, band, vctrl, code)
    note(f"vco load on vctrl at N = {JITTER_CHANNEL} (band {band}, {vctrl:.3f} V): {load * 1e12:.3f} pF at the "
         f"reference rate and {slow * 1e12:.3f} pF more through the varactor bias; {share:.3f} of a step "
         f"reaches the varactors at once and the rest follows in {lag * 1e9:.1f} ns")

    up, down = pll_blocks.pump_currents(corner)
    note("pump up " + ", ".join(f"{value * 1e6:.1f}" for value in up) + " uA, down "
         + ", ".join(f"{value * 1e6:.1f}" for value in down) + " uA, trims 0 to 3")
    reference, fb_driver = pll_blocks.edge_delays(corner)
    static, reset = pll_blocks.static_error(corner, reference, fb_driver)
    window = pll_blocks.pfd_window(corner)
    note(f"static error {static * 1e12:.2f} ps, reset delay {reset * 1e12:.1f} ps, window {window * 1e12:.0f} ps")

    r1, c1, c2 = pll_blocks.filter_values(corner)
    note(f"filter R1 {r1:.1f} Ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")

    dtc_delay, dtc_zero, residual = pll_blocks.dtc_delays(corner)
    note(f"dtc: code 0 at {dtc_zero * 1e12:.1f} ps, span {dtc_delay[-1] * 1e12:.1f} ps, "
         f"fit residual {residual * 1e12:.3f} ps rms")
    divider = pll_blocks.divider_delay(corner)
    note(f"divider {divider * 1e12:.1f} ps (modulo a VCO period), reference buffer {reference * 1e12:.1f} ps")

    thresholds = pll_blocks.sign_flop_thresholds(corner)
    note(f"sign flop threshold {thresholds[0] * 1e12:.1f} ps at trim 0, "
         f"{thresholds[len(thresholds) // 2] * 1e12:.1f} ps at the centre, {thresholds[-1] * 1e12:.1f} ps at the top")

    densities = None
    if noise:
        densities = measure_noise(corner, note, curves, vmid, amplitude[code], code)

    params = Params(
        corner=corner.name,
        run=f"benches/pll.py model at {corner.name}, commit {commit()}",
        fref=pll_blocks.FREF, vdd=corner.vdd,
        bands=[TuningCurve(vctrl=list(map(float, curves[band][0])), frequency=list(map(float, curves[band][1])))
               for band in range(pll_blocks.BANDS)],
        amplitude=[float(value) for value in amplitude],
        amp_high_threshold=amp_high, amp_low_threshold=amp_low,
        pump_up=up, pump_down=down, static_error=static,
        pfd_reset_delay=reset, pfd_window=window,
        r1=r1, c1=c1, c2=c2, vlo=vlo, vmid=vmid, vhi=vhi,
        dtc_delay=[float(value) for value in dtc_delay],
        divider_delay=divider + dtc_zero, ref_buffer_delay=reference,
        sign_flop_threshold=[float(value) for value in thresholds],
        vco_load=load, vco_load_slow=slow, vco_fast_share=share, vco_lag=lag,
        noise=densities and NoiseDensities(**densities),
    )
    return params


def channel_band(curves, frequency, vmid):
    """Band and control voltage that put the oscillator at frequency, nearest the middle of the window."""
    best = None
    for band, (vctrl, frequencies) in curves.items():
        order = np.argsort(frequencies)
        f = np.asarray(frequencies)[order]
        if not f[0] <= frequency <= f[-1]:
            continue
        crossing = float(np.interp(frequency, f, np.asarray(vctrl)[order]))
        if best is None or abs(crossing - vmid) < abs(best[1] - vmid):
            best = (band, crossing)
    if best is None:
        raise MeasurementError(f"no band reaches {frequency / 1e9:.4f} GHz")
    return best


def measure_noise(corner, note, curves, vmid, amplitude, code):
    frequency = JITTER_CHANNEL * pll_blocks.FREF
    band, vctrl = channel_band(curves, frequency, vmid)
    parts, working = pll_noise.vco_phase_noise(corner, band, vctrl, code, 1 / frequency)

    def _at(density, decade):
        return float(np.sqrt(np.interp(decade, np.log10(pll_noise.GRID), density))) * 1e12

    total = 10 * np.log10(sum(10 ** (value / 10) for value in parts.values()))
    at_offset = {name: np.interp(6, np.log10(pll_noise.GRID), value) for name, value in parts.items()}
    gains = working["gains"]
    note(f"vco phase noise at {frequency / 1e9:.3f} GHz (band {band}, {vctrl:.3f} V): "
         f"{np.interp(6, np.log10(pll_noise.GRID), total):.1f} dBc/Hz at 1 MHz, of which "
         + ", ".join(f"{name} {value:.1f}" for name, value in at_offset.items())
         + f"; sensitivity {np.min(working['sensitivity']):.3g} to {np.max(working['sensitivity']):.3g} rad/C "
         f"from {working['phase'].size} kicks")
    note("varactor gates " + ", ".join(f"{net} {gain / 1e6:+.2f} MHz/V" for net, gain in gains.items())
         + f" each; tail {working['tail_gain'] / 1e9:+.3f} MHz/mA measured against "
         f"{working['tail_isf_gain'] / 1e9:.3f} from the impulse sensitivity function alone, whose "
         f"{100 * working['tail_share']:.1f}% share of the tank's white term is left out; tail current noise "
         f"{np.sqrt(working['tail_density'][0]) * 1e9:.2f} nA/rtHz at 1 kHz and "
         f"{np.sqrt(np.interp(6, np.log10(pll_noise.GRID), working['tail_density'])) * 1e9:.2f} at 1 MHz")
    pump = pll_noise.pump_noise(corner, vctrl)
    loop_filter = pll_noise.filter_noise(corner, vctrl)
    note(f"pump output noise at 1 kHz and 1 MHz (pA/rtHz): switches open "
         f"{_at(pump['always_on'], 3):.2f} and {_at(pump['always_on'], 6):.2f}, pulsed white "
         f"{_at(pump['pulsed_white'], 3):.2f} and {_at(pump['pulsed_white'], 6):.2f}, pulsed flicker "
         f"{_at(pump['pulsed_flicker'], 3):.2f} and {_at(pump['pulsed_flicker'], 6):.2f}; loop filter "
         f"{_at(loop_filter, 3):.2f} and {_at(loop_filter, 6):.2f}, at {vctrl:.3f} V")
    jitters = {
        "ref_buffer": pll_noise.ref_buffer_jitter(corner),
        "divider": pll_noise.divider_jitter(corner, amplitude, frequency),
        "dtc": pll_noise.dtc_jitter(corner),
    }
    note("edge jitter " + ", ".join(f"{name} {value * 1e15:.1f} fs" for name, value in jitters.items())
         + " rms, white, from .noise at the switching point")
    flat = {f"{name}_jitter": [pll_measure.timing_density(value, pll_blocks.FREF)] * pll_noise.GRID.size
            for name, value in jitters.items()}

    def listed(values):
        return [float(value) for value in values]

    return dict(frequency=listed(pll_noise.GRID), vco_phase_noise=listed(total),
                pump_current=listed(pump["closed"]), **flat,
                **{name: listed(value) for name, value in parts.items()},
                pump_always_on=listed(pump["always_on"]), pump_pulsed_white=listed(pump["pulsed_white"]),
                pump_pulsed_flicker=listed(pump["pulsed_flicker"]), filter_current=listed(loop_filter))


def save_params(params, corner, note, cases):
    path = corner.directory / "model_params.json"
    params.to_json(path)
    note(f"parameters written to {path}")
    if cases and os.environ.get(SAVE_PARAMS):
        case = ROOT / "tests" / "cases" / f"model_params_{corner.process}.json"
        params.to_json(case)
        note(f"parameters written to {case.relative_to(ROOT)}")


def spur_frequency(n_value, fref):
    fraction = round((n_value - 18) * 65536) % 65536
    return fref * min(fraction, 65536 - fraction) / 65536


def cold_start_cases(params):
    cases = [dict(params=params, n_value=n_value, cycles=COLD_CYCLES, name=f"cold start at {n_value}")
             for n_value in sorted(set(BANDWIDTH_CHANNELS) | set(LOCK_CHANNELS))]
    cases.append(dict(params=params, n_value=SPUR_CHANNEL, cycles=SPUR_CYCLES, name="spur"))
    cases.append(dict(params=params, n_value=SPUR_CHANNEL, cycles=DRIFT_CYCLES, name="drift",
                      after_lock=[{"cycles": DRIFT_AFTER, "set": {"dtc_gain_scale": DRIFT}}]))
    return cases


def spur_dbc(result, params, note):
    """Fractional spur at the output from the last compared edges of a run, through the open loop's gain."""
    from model import loop as loop_model
    from model import spur as spur_model

    status = result["status"]
    offsets = np.asarray(result["offset"], dtype=float)[-SPUR_RECORD:]
    if offsets.size < SPUR_RECORD or not np.all(np.isfinite(offsets)):
        raise MeasurementError(f"{result['name']}: no whole record of {SPUR_RECORD} edges at its end")
    figures = loop_model.loop_for(params, SPUR_CHANNEL, status["cp_trim"], status["band"])
    frequency = spur_frequency(SPUR_CHANNEL, params.fref)
    # the edge error e leaves the output at -e L, so the open loop's gain carries it out
    gain = float(loop_model.magnitude(figures.loop, [frequency])[0])
    value = spur_model.spur_from_edge_record(offsets, params.fref, frequency, SPUR_CHANNEL * params.fref, gain)
    note(f"{result['name']}: gain word {status['gain']}, |L| {gain:.3f} at {frequency / 1e6:.4f} MHz, "
         f"spur {value:.1f} dBc from the last {SPUR_RECORD} edges")
    return value


def best_gain_word(params, n_value):
    """Gain word of the least-squares line through the DTC codes that one VCO period spans."""
    from model import loop as loop_model

    delay = np.asarray(params.dtc_delay)
    codes = np.arange(delay.size)
    span = 1.0 / (n_value * params.fref)
    lsb = np.polyfit(codes, delay, 1)[0]
    if not lsb > 0:
        raise MeasurementError(f"the DTC curve does not rise ({lsb * 1e12:.4g} ps a code)")
    used = codes <= min(delay.size - 1, span / lsb)
    return loop_model.gain_word(n_value, np.polyfit(codes[used], delay[used], 1)[0])


def gain_sign_errors(params, note):
    """Wrong-signed gain correlations at the gain loop's hold threshold, with the DTC
    long and short by the drift that the loop must remove.

    The correlation is taken over the decisions next to the accumulator's wrap, as
    gincolt_ctrl takes them on a slow residue, on the plant with its noise. The offset
    loop dithers the sign flop's trim between the two codes whose early means bracket
    zero, so each correlation is the mix of those two trims that balances early."""
    from model import loop as loop_model

    n_value = 18 + HOLD_FRACTION / 65536
    gain = best_gain_word(params, n_value)

    def correlation(scale, trim):
        return loop_model.edge_correlation(params, HOLD_FRACTION, gain, scale, trim, noise=True)

    thresholds = np.asarray(params.sign_flop_threshold)
    trim = int(np.argmin(np.abs(thresholds - params.static_error)))
    mean = correlation(1.0, trim)[1]
    # early is asserted while fb leads the threshold, and a higher trim moves the threshold later
    direction = -1 if mean > 0 else 1
    for _ in range(len(thresholds)):
        following = trim + direction
        if not 0 <= following < len(thresholds):
            raise MeasurementError("the sign flop's trim cannot balance early next to the wrap")
        next_mean = correlation(1.0, following)[1]
        if np.sign(next_mean) != np.sign(mean):
            break
        trim, mean = following, next_mean
    weight = next_mean / (next_mean - mean)
    note(f"early balanced next to the wrap between sign flop trims {trim} and {following} "
         f"({weight:.2f} of the first)")

    errors = 0
    for scale, sign in ((DRIFT, -1.0), (2.0 - DRIFT, 1.0)):
        value = weight * correlation(scale, trim)[0] + (1 - weight) * correlation(scale, following)[0]
        note(f"gain correlation at F = {HOLD_FRACTION} with the DTC scaled by {scale:.2f}: {value:+.3f}")
        errors += int(np.sign(value) != sign)
    return errors


def model_rows(corner, params, note):
    """The model's rows from runs of the logic in Icarus around the plant."""
    try:
        from model import cosim
    except ImportError as error:
        raise SimulationError(f"model/cosim.py is not in the tree ({error})") from error
    from model import loop as loop_model
    from model import noise as noise_model

    cases = cold_start_cases(params)
    results = {case["name"]: result for case, result in zip(cases, cosim.run(cases, corner.directory / "cosim"))}
    note(f"logic in Icarus around the plant: {sum(case['cycles'] for case in cases)} reference cycles "
         f"at {next(iter(results.values()))['cycles_per_second']:.0f} a second")
    missing = []
    for name, result in results.items():
        status = result["status"]
        note(f"{name}: {status['state']}, locked {status['locked']}, calibration failed {status['cal_failed']}, "
             f"band {status['band']}, tail {status['amp']}, pump trim {status['cp_trim']}, "
             f"sign flop trim {status['sf_trim']}, gain word {status['gain']}, "
             f"settled after {result['lock_time_us']} us")
        if not status["locked"]:
            missing.append(f"{name} did not end locked")

    bandwidths, margins = [], []
    for n_value in BANDWIDTH_CHANNELS:
        status = results[f"cold start at {n_value}"]["status"]
        figures = loop_model.loop_for(params, n_value, status["cp_trim"], status["band"])
        note(f"N = {n_value}: band {figures.band} at {figures.vctrl:.3f} V, Kvco {figures.kvco / 1e6:.1f} MHz/V, "
             f"Icp {figures.icp * 1e6:.1f} uA at trim {status['cp_trim']}")
        bandwidths.append(figures.bandwidth_hz / 1e6)
        margins.append(figures.phase_margin_deg)
    print_rows("bandwidth_mhz", bandwidths)
    print_rows("phase_margin_deg", margins)

    status = results[f"cold start at {JITTER_CHANNEL}"]["status"]
    estimate = noise_model.jitter(params, JITTER_CHANNEL, status["cp_trim"], status["band"])
    note("random jitter is an estimate from .noise at the bias points of the cycle and the oscillator's "
         "phase sensitivity, shaped by the loop; the reference source's own noise is left out")
    note("jitter by source " + ", ".join(f"{name} {value:.3f} ps" for name, value in estimate.sources_ps.items()))
    write_phase_noise(corner, estimate)
    print_rows("jitter_rms_ps", [estimate.rms_ps])

    spurs = [spur_dbc(results["spur"], params, note), spur_dbc(results["drift"], params, note)]
    print_rows("frac_spur_dbc", spurs)
    print_rows("gain_sign_errors", [gain_sign_errors(params, note)])

    times = []
    for n_value in LOCK_CHANNELS:
        value = results[f"cold start at {n_value}"]["lock_time_us"]
        if value is None:
            missing.append(f"the cold start at {n_value} never settled within 5 ps")
        else:
            times.append(value)
    print_rows("lock_time_us", times)
    if missing:
        raise SimulationError("; ".join(missing))


def print_rows(name, values):
    for value in values:
        print_figures({name: value})


def write_phase_noise(corner, estimate):
    names = list(estimate.phase_noise)
    table = np.column_stack([estimate.frequency] + [estimate.phase_noise[name] for name in names])
    np.savetxt(corner.directory / "phase_noise_by_source.csv", table, delimiter=",",
               header=",".join(["frequency_hz"] + [f"{name}_dbc_per_hz" for name in names]), comments="")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        print("usage: pll.py model|loop", file=sys.stderr)
        return 2
    mode = sys.argv[1]
    corner = corner_from_environment()
    if mode == "loop":
        try:
            import loop_bench
        except ImportError as error:
            raise SimulationError(f"benches/loop_bench.py is not in the tree ({error})") from error
    note = Notes()
    params = measure_params(corner, note, noise=mode == "model")
    note(f"block measurements took {note.elapsed() / 60:.2f} minutes")
    # the loop mode leaves out the noise runs, so only the model mode writes the sets
    save_params(params, corner, note, cases=mode == "model")
    if mode == "model":
        model_rows(corner, params, note)
    else:
        loop_bench.run(corner, params)
    note(f"{mode} bench took {note.elapsed() / 60:.2f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, MeasurementError, ValueError, FileNotFoundError) as error:
        print(f"pll: {error}", file=sys.stderr)
        sys.exit(1)
