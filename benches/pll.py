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
import static_phase

from model import figures
from model.figures import channel_band

ROOT = Path(__file__).resolve().parents[1]

# GINCOLT_SAVE_PARAMS=1 signoff sim signoff/gincolt.toml model --corner tt_1v80_27c writes
# tests/cases/model_params_tt.json, and likewise at ss_1v71_85c and ff_1v89_m40c
SAVE_PARAMS = "GINCOLT_SAVE_PARAMS"

JITTER_CHANNEL = figures.JITTER_CHANNEL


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


def measure_params(corner, note, noise=True, pump_trims=tuple(range(pll_blocks.PUMP_TRIMS)), channel=None,
                   comparisons=True):
    """Every block's parameters at the corner, as the model takes them, the pump's charge gain
    at the trims given. With a channel frequency only the bands that reach it get a whole curve.
    Without comparisons the pfd's window and the sign flop's thresholds are left unmeasured."""
    from model.params import NoiseDensities, Params, TuningCurve

    vlo, vmid, vhi = pll_blocks.presets(corner)
    note(f"presets {vlo:.4f}, {vmid:.4f}, {vhi:.4f} V")

    amplitude = pll_blocks.amplitudes(corner, vmid)
    note("tank amplitude per tail code " + ", ".join(f"{value:.3f}" for value in amplitude) + " V")
    amp_high, amp_low = pll_blocks.amp_detect_thresholds(corner)
    code = pll_measure.regulated_code(amplitude, amp_high)
    note(f"amplitude detector: high above {amp_high:.3f} V, low below {amp_low:.3f} V; "
         f"the tail settles at code {code}, where the oscillator runs are made")

    curves, in_use = pll_blocks.tuning(corner, vlo, vhi, code, channel)
    for band in range(pll_blocks.BANDS):
        vctrl, frequency = curves[band]
        note(f"band {band}: {frequency[0] / 1e9:.4f} to {frequency[-1] / 1e9:.4f} GHz over "
             f"{vctrl[0]:.2f} to {vctrl[-1]:.2f} V" + (", whole window" if band in in_use else ""))

    band, vctrl = channel_band(curves, JITTER_CHANNEL * pll_blocks.FREF, vmid)
    load, slow, share, lag = pll_blocks.vco_load(corner, band, vctrl, code)
    note(f"vco load on vctrl at N = {JITTER_CHANNEL} (band {band}, {vctrl:.3f} V, a step of "
         f"{pll_blocks.LOAD_STEP * 1e3:.0f} mV with the tank running): {load * 1e12:.3f} pF at once and "
         f"{slow * 1e12:.3f} pF more through the varactor bias; {share:.3f} of the tuning follows at once "
         f"and the rest in {lag * 1e9:.1f} ns")

    up, down = pll_blocks.pump_currents(corner)
    note("pump up " + ", ".join(f"{value * 1e6:.1f}" for value in up) + " uA, down "
         + ", ".join(f"{value * 1e6:.1f}" for value in down) + " uA, trims 0 to 3, DC at 0.85 V")
    r1, c1, c2 = pll_blocks.filter_values(corner)
    note(f"filter R1 {r1:.1f} Ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    hold = pll_blocks.hold_resistance(corner, (vlo, vmid, vhi))
    note(f"hold path {hold:.1f} Ohm from the top of C1 to the preset, the largest of the three")

    reference, fb_driver = pll_blocks.edge_delays(corner)
    gains, charge_zero, reset = pll_blocks.pump_charge(corner, reference, fb_driver, c1, c2, pump_trims)
    # the lock point, with fb from the drawn DTC and ref loaded as at the top level; the charge
    # runs' ideal edges serve for the charge gain and the reset delay
    static = static_phase.static_error(corner, pll_blocks.PUMP_VCTRL, pll_blocks.PUMP_NOMINAL, corner.directory,
                                       prefix="dtc_static")
    note("pump charge gain per trim over " + ", ".join(f"{v:.3f}" for v in pll_blocks.CHARGE_VCTRL) + " V: "
         + "; ".join(f"trim {trim} " + ", ".join(f"{value * 1e6:.1f}" for value in row) + " uA"
                     for trim, row in enumerate(gains) if row is not None))
    window = pll_blocks.pfd_window(corner) if comparisons else None
    note(f"static error {static * 1e12:.2f} ps with fb from the DTC ({charge_zero * 1e12:.2f} ps on the charge runs), "
         f"reset delay {reset * 1e12:.1f} ps"
         + (f", window {window * 1e12:.0f} ps" if comparisons else ""))

    dtc_delay, dtc_zero, residual, dtc_top = pll_blocks.dtc_delays(corner)
    note(f"dtc: code 0 at {dtc_zero * 1e12:.1f} ps, span {dtc_delay[-1] * 1e12:.1f} ps, "
         f"fit residual {residual * 1e12:.3f} ps rms over codes 0 to {dtc_top}, the ones issued")
    divider = pll_blocks.divider_delay(corner)
    note(f"divider {divider * 1e12:.1f} ps (modulo a VCO period), reference buffer {reference * 1e12:.1f} ps")

    thresholds = None
    if comparisons:
        thresholds = [float(value) for value in pll_blocks.sign_flop_thresholds(corner)]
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
        pump_up=up, pump_down=down, pump_charge_vctrl=list(pll_blocks.CHARGE_VCTRL), pump_charge_gain=gains,
        static_error=static, pfd_reset_delay=reset, pfd_window=window,
        r1=r1, c1=c1, c2=c2, hold_resistance=hold, vlo=vlo, vmid=vmid, vhi=vhi,
        dtc_delay=[float(value) for value in dtc_delay],
        divider_delay=divider + dtc_zero, ref_buffer_delay=reference,
        sign_flop_threshold=thresholds,
        vco_load=load, vco_load_slow=slow, vco_fast_share=share, vco_lag=lag,
        noise=densities and NoiseDensities(**densities),
    )
    return params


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


def model_rows(corner, params, note):
    """The model's rows from the measured parameters, printed."""
    rows = figures.model_rows(params, corner.directory / "cosim", note)
    write_phase_noise(corner, rows.jitter)
    for name, values in rows.figures.items():
        print_rows(name, values)
    if rows.problems:
        raise SimulationError("; ".join(rows.problems))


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
    # the loop bench's model runs at the decks' own pump trim alone
    trims = tuple(range(pll_blocks.PUMP_TRIMS)) if mode == "model" else (loop_bench.PUMP_TRIM,)
    # the loop bench runs one channel, so it takes whole curves of the bands that reach it alone
    channel = None if mode == "model" else loop_bench.N_CHANNEL * pll_blocks.FREF
    # nor does it read the early and wide outputs, so it leaves out their comparisons
    params = measure_params(corner, note, noise=mode == "model", pump_trims=trims, channel=channel,
                            comparisons=mode == "model")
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
