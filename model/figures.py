import math
from dataclasses import dataclass, field

import numpy as np

from model import loop as loop_model
from model import spur as spur_model
from model.plant import Curve

LOCK_CHANNELS = (18.2, 18.37, 18.998, 19.0)
LOCK_SEEDS = (1, 2)
JITTER_CHANNEL = 18.37
SPUR_CHANNEL = 18.99
DRIFT = 1.01
HOLD_FRACTION = 65536 - 600
N_LOW, N_HIGH = 18.2, 19.0
WINDOW = (0.40, 1.30)

# cold starts run 40 us, and each must stay settled for 10 us after its lock time; the spur
# record is the last 20 us of a 60 us run, and the drift of the DTC's gain comes 2 us after
# lock in a run that then goes on for 100 us
COLD_CYCLES = 4000
SETTLED_AFTER = 10e-6
SPUR_CYCLES = 6000
SPUR_RECORD = 2000
DRIFT_CYCLES = 14000
DRIFT_AFTER = 200
# a band's cold start only needs to pass band search and the gain counts
BAND_CYCLES = 2000

# bandwidth sweep: lock voltage in 10 mV steps, both bands within two counts of a band switch,
# and both trims where a band's gain count lies within one count of a trim break
SWEEP_STEP = 0.010
SWITCH_COUNTS = 2
TRIM_COUNTS = 1
# gincolt_pump_trim's rule: the trim for a count difference up to each break, then the last one.
# Only the breaks are used here, to find the bands whose trim a count either way would change;
# the trim itself is the one that the logic chose in its cold start.
TRIM_RULE = ((0, 2), (19, 3), (23, 2), (30, 1), (None, 0))


class FiguresError(ValueError):
    pass


# channel lookup

def channel_band(curves, frequency, vmid):
    """Band and control voltage that put the oscillator at frequency, nearest the middle of the window.

    curves maps a band to its (vctrl, frequency) points."""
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
        raise FiguresError(f"no band reaches {frequency / 1e9:.4f} GHz")
    return best


def fraction_channel(n_value):
    """The channel that the registers can hold nearest n_value: 18 + F/65536, or integer 19."""
    if n_value >= N_HIGH:
        return N_HIGH
    return 18 + round((n_value - 18) * 65536) / 65536


def spur_frequency(n_value, fref):
    fraction = round((n_value - 18) * 65536) % 65536
    return fref * min(fraction, 65536 - fraction) / 65536


# bandwidth over the output range

def count_hz(fref):
    """VCO frequency of one count of freq_counter over 128 reference cycles with S held at 0."""
    return 2 * fref / 128


def trim_breaks():
    """(count difference at the break, trim at or below it, trim above it) for each break."""
    breaks = []
    for (limit, trim), (_, following) in zip(TRIM_RULE[1:], TRIM_RULE[2:]):
        breaks.append((limit, trim, following))
    return breaks


@dataclass
class BandRange:
    band: int
    low_hz: float
    high_hz: float
    channel: float


def band_ranges(params):
    """The frequencies that band search gives each band, widened by SWITCH_COUNTS at each band switch.

    The logic takes the band whose count at vmid is nearest the channel's, so a switch lies
    halfway between two bands' frequencies at vmid. Each range is cut to the output range and to
    what the band reaches inside the control window, and a band left with nothing is dropped."""
    curves = [Curve(band.vctrl, band.frequency) for band in params.bands]
    at_vmid = [curve(params.vmid) for curve in curves]
    order = sorted(range(len(curves)), key=lambda band: at_vmid[band])
    margin = SWITCH_COUNTS * count_hz(params.fref)
    output = (N_LOW * params.fref, N_HIGH * params.fref)
    ranges = []
    for place, band in enumerate(order):
        low = -math.inf if place == 0 else 0.5 * (at_vmid[order[place - 1]] + at_vmid[band]) - margin
        high = math.inf if place == len(order) - 1 else 0.5 * (at_vmid[band] + at_vmid[order[place + 1]]) + margin
        reach = sorted((curves[band](WINDOW[0]), curves[band](WINDOW[1])))
        low, high = max(low, output[0], reach[0]), min(high, output[1], reach[1])
        if low >= high:
            continue
        # the cold start runs on the channel in the middle of what band search alone gives the band
        core_low = max(low + (margin if low > max(output[0], reach[0]) else 0.0), output[0])
        core_high = min(high - (margin if high < min(output[1], reach[1]) else 0.0), output[1])
        channel = fraction_channel(0.5 * (core_low + core_high) / params.fref)
        ranges.append(BandRange(band, low, high, channel))
    return ranges


def trims_near(params, band, trim):
    """The trim that the logic chose and, where the band's gain count lies within TRIM_COUNTS of
    a break on that trim's side, the trim across it."""
    curve = Curve(params.bands[band].vctrl, params.bands[band].frequency)
    delta = (curve(params.vhi) - curve(params.vlo)) / count_hz(params.fref)
    trims = [trim]
    for limit, below, above in trim_breaks():
        if abs(delta - (limit + 0.5)) <= TRIM_COUNTS and trim in (below, above):
            other = above if trim == below else below
            if other not in trims:
                trims.append(other)
    return trims


@dataclass
class BandSweep:
    band: int
    trims: list
    vctrl: list
    n_values: list
    bandwidth_hz: list = field(default_factory=list)
    phase_margin_deg: list = field(default_factory=list)
    trim_of_point: list = field(default_factory=list)

    def worst(self):
        """(lowest bandwidth, highest bandwidth, lowest phase margin) with the N of each."""
        bandwidth = np.asarray(self.bandwidth_hz)
        margin = np.asarray(self.phase_margin_deg)
        low, high, least = int(np.argmin(bandwidth)), int(np.argmax(bandwidth)), int(np.argmin(margin))
        return ((bandwidth[low], self.n_values[low], self.trim_of_point[low]),
                (bandwidth[high], self.n_values[high], self.trim_of_point[high]),
                (margin[least], self.n_values[least], self.trim_of_point[least]))


def sweep_band(params, band, trims, low_hz, high_hz, step=SWEEP_STEP):
    """Bandwidth and phase margin of a band from low_hz to high_hz, in steps of lock voltage,
    with each trim given, or None where the band reaches none of it inside the window."""
    curve = Curve(params.bands[band].vctrl, params.bands[band].frequency)
    reach = sorted((curve(WINDOW[0]), curve(WINDOW[1])))
    low_hz, high_hz = max(low_hz, reach[0]), min(high_hz, reach[1])
    if low_hz >= high_hz:
        return None
    start, stop = sorted((curve.inverse(low_hz, *WINDOW), curve.inverse(high_hz, *WINDOW)))
    count = max(int(math.ceil((stop - start) / step - 1e-9)), 1)
    points = np.linspace(start, stop, count + 1)
    result = BandSweep(band, list(trims), [], [])
    for vctrl in points:
        n_value = curve(vctrl) / params.fref
        for trim in trims:
            figures = loop_model.loop_for(params, n_value, trim, band)
            result.vctrl.append(float(vctrl))
            result.n_values.append(float(n_value))
            result.trim_of_point.append(trim)
            result.bandwidth_hz.append(figures.bandwidth_hz)
            result.phase_margin_deg.append(figures.phase_margin_deg)
    return result


def band_cases(params, ranges):
    return [dict(params=params, n_value=item.channel, cycles=BAND_CYCLES, seed=1, noise=True,
                 name=f"band {item.band} at {item.channel:.5f}") for item in ranges]


def bandwidth_sweeps(params, ranges, results, note):
    """Every band's sweep, with the trim that the logic chose in the band's cold start.

    Where the cold start chose another band than expected, that band is swept over the
    same range with its own trim, and the expected band is left to the channels that
    band search gives it."""
    chosen, elsewhere = {}, []
    for item in ranges:
        status = results[f"band {item.band} at {item.channel:.5f}"]["status"]
        if status["state"] in ("off", "bias", "vco_start", "tail_trim", "band_search", "tail_again", "vco_gain"):
            raise FiguresError(f"the cold start at N = {item.channel:.5f} ended in {status['state']} "
                               f"before its pump trim was set")
        if status["band"] == item.band:
            chosen[item.band] = status["cp_trim"]
        else:
            note(f"the logic chose band {status['band']} at N = {item.channel:.5f}, where band {item.band} "
                 f"was expected, so band {status['band']} is swept over that range too")
            elsewhere.append((status["band"], status["cp_trim"], item.low_hz, item.high_hz))

    sweeps = [sweep_band(params, item.band, trims_near(params, item.band, chosen[item.band]),
                         item.low_hz, item.high_hz) for item in ranges if item.band in chosen]
    sweeps += [sweep_band(params, band, trims_near(params, band, trim), low, high)
               for band, trim, low, high in elsewhere]
    return [sweep for sweep in sweeps if sweep is not None]


# spur, gain sign and gain word

def spur_dbc(result, params, note, n_value=SPUR_CHANNEL, record=SPUR_RECORD):
    """Fractional spur at the output from the last compared edges of a run, through the open loop's gain."""
    status = result["status"]
    offsets = np.asarray(result["offset"], dtype=float)[-record:]
    if offsets.size < record or not np.all(np.isfinite(offsets)):
        raise FiguresError(f"{result['name']}: no whole record of {record} edges at its end")
    figures = loop_model.loop_for(params, n_value, status["cp_trim"], status["band"])
    frequency = spur_frequency(n_value, params.fref)
    gain = spur_gain(figures.loop, frequency)
    value = spur_model.spur_from_edge_record(offsets, params.fref, frequency, n_value * params.fref, gain)
    note(f"{result['name']}: gain word {status['gain']}, |L| {gain:.3f} at {frequency / 1e6:.4f} MHz, "
         f"spur {value:.1f} dBc from the last {record} edges")
    return value


def spur_gain(open_loop, frequency):
    """The edge error e leaves the output at -e L, so the open loop's gain carries it out."""
    return float(loop_model.magnitude(open_loop, [frequency])[0])


def best_gain_word(params, n_value):
    """Gain word of the least-squares line through the DTC codes that one VCO period spans."""
    delay = np.asarray(params.dtc_delay)
    codes = np.arange(delay.size)
    span = 1.0 / (n_value * params.fref)
    lsb = np.polyfit(codes, delay, 1)[0]
    if not lsb > 0:
        raise FiguresError(f"the DTC curve does not rise ({lsb * 1e12:.4g} ps a code)")
    used = codes <= min(delay.size - 1, span / lsb)
    return loop_model.gain_word(n_value, np.polyfit(codes[used], delay[used], 1)[0])


def gain_sign_errors(params, note):
    """Wrong-signed gain correlations at the gain loop's hold threshold, with the DTC
    long and short by the drift that the loop must remove.

    The correlation is taken over the decisions next to the accumulator's wrap, as
    gincolt_ctrl takes them on a slow residue, on the plant with its noise. The offset
    loop dithers the sign flop's trim between the two codes whose early means bracket
    zero, so each correlation is the mix of those two trims that balances early."""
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
            raise FiguresError("the sign flop's trim cannot balance early next to the wrap")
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


# the rows

def lock_cases(params):
    return [dict(params=params, n_value=n_value, cycles=COLD_CYCLES, seed=seed, noise=True,
                 name=f"cold start at {n_value}, seed {seed}")
            for n_value in LOCK_CHANNELS for seed in LOCK_SEEDS]


def spur_cases(params):
    return [dict(params=params, n_value=SPUR_CHANNEL, cycles=SPUR_CYCLES, name="spur"),
            dict(params=params, n_value=SPUR_CHANNEL, cycles=DRIFT_CYCLES, name="drift",
                 after_lock=[{"cycles": DRIFT_AFTER, "set": {"dtc_gain_scale": DRIFT}}])]


def lock_time(result, fref):
    """Lock time (us) of a cold start, or a reason why it has none."""
    value = result["lock_time_us"]
    if value is None:
        return None, f"{result['name']} never settled within 5 ps"
    length = len(result["offset"]) / fref
    if length - value * 1e-6 < SETTLED_AFTER:
        return None, (f"{result['name']} settled at {value:.2f} us, less than "
                      f"{SETTLED_AFTER * 1e6:.0f} us before the run ended")
    return value, None


@dataclass
class Rows:
    figures: dict
    problems: list
    jitter: object
    sweeps: list


def model_rows(params, build_dir, note, cosim=None, noise_model=None):
    """The model's rows from runs of the logic in Icarus around the plant, as name: values."""
    if cosim is None:
        from model import cosim
    if noise_model is None:
        from model import noise as noise_model

    ranges = band_ranges(params)
    note("band search gives " + ", ".join(
        f"band {item.band} {item.low_hz / 1e9:.4f} to {item.high_hz / 1e9:.4f} GHz" for item in ranges)
        + f", each widened by {SWITCH_COUNTS} counts at a band switch")
    cases = band_cases(params, ranges) + lock_cases(params) + spur_cases(params)
    results = {case["name"]: result for case, result in zip(cases, cosim.run(cases, build_dir))}
    note(f"logic in Icarus around the plant: {sum(case['cycles'] for case in cases)} reference cycles "
         f"at {next(iter(results.values()))['cycles_per_second']:.0f} a second")
    problems = []
    for name, result in results.items():
        status = result["status"]
        note(f"{name}: {status['state']}, locked {status['locked']}, calibration failed {status['cal_failed']}, "
             f"band {status['band']}, tail {status['amp']}, pump trim {status['cp_trim']}, "
             f"sign flop trim {status['sf_trim']}, gain word {status['gain']}, "
             f"settled after {result['lock_time_us']} us")
        if not name.startswith("band ") and not status["locked"]:
            problems.append(f"{name} did not end locked")

    figures = {}
    sweeps = bandwidth_sweeps(params, ranges, results, note)
    figures["bandwidth_mhz"], figures["phase_margin_deg"] = [], []
    for sweep in sweeps:
        (low, n_low, trim_low), (high, n_high, trim_high), (margin, n_margin, trim_margin) = sweep.worst()
        note(f"band {sweep.band}, trims {sweep.trims}: {len(sweep.vctrl)} points over {min(sweep.vctrl):.3f} to "
             f"{max(sweep.vctrl):.3f} V (N = {min(sweep.n_values):.4f} to {max(sweep.n_values):.4f}); "
             f"bandwidth {low / 1e6:.3f} MHz at N = {n_low:.4f} (trim {trim_low}) to {high / 1e6:.3f} MHz at "
             f"N = {n_high:.4f} (trim {trim_high}), phase margin {margin:.1f} deg at N = {n_margin:.4f} "
             f"(trim {trim_margin})")
        figures["bandwidth_mhz"] += [low / 1e6, high / 1e6]
        figures["phase_margin_deg"].append(margin)

    jitter_run = results[f"cold start at {JITTER_CHANNEL}, seed {LOCK_SEEDS[0]}"]["status"]
    estimate = noise_model.jitter(params, JITTER_CHANNEL, jitter_run["cp_trim"], jitter_run["band"])
    note("random jitter is an estimate from .noise at the bias points of the cycle and the oscillator's "
         "phase sensitivity, shaped by the loop; the reference source's own noise is left out")
    note("jitter by source " + ", ".join(f"{name} {value:.3f} ps" for name, value in estimate.sources_ps.items()))
    figures["jitter_rms_ps"] = [estimate.rms_ps]

    figures["frac_spur_dbc"] = [spur_dbc(results["spur"], params, note), spur_dbc(results["drift"], params, note)]
    figures["gain_sign_errors"] = [gain_sign_errors(params, note)]

    figures["lock_time_us"] = []
    for case in lock_cases(params):
        value, problem = lock_time(results[case["name"]], params.fref)
        if problem:
            problems.append(problem)
        else:
            figures["lock_time_us"].append(value)
    return Rows(figures, problems, estimate, sweeps)
