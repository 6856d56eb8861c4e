import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from gincolt.measure import MeasurementError, crossings
from gincolt.spice import (SimulationError, corner_from_environment, print_figures, read_measures,
                           read_wrdata, run)

import dtc_measure
from model.loop import modulator

CYCLE = 10e-9
BITS = 10
# codes reach the ports by 2.0 ns. Bits are skewed by 10 ps, since coincident breakpoints of
# many sources stall ngspice
CODE_END = 2.0e-9
CODE_EDGE = 100e-12
BIT_SKEW = 10e-12
CODE_START = CODE_END - CODE_EDGE - (BITS - 1) * BIT_SKEW
CODE_RES = "1k"
# the code bus from the logic, 100 um a bit, and out's 50 um to the pfd and the sign flop
CODE_WIRE = "10f"
OUT_WIRE = "5f"
# ref at the port falls 5.2 ns after it rises, the 52% duty that the ref_buffer row allows
REF_HIGH = 5.2e-9
REF_EDGE = 50e-12
IN_EDGE = 50e-12
# out rises 40 ps before the next ref edge, the earliest lock point that the static phase error rows allow
FB_TIME = CYCLE - 40e-12
# codes the coder never issues at the corner fire as in lock while that leaves 0.5 ns after
# the clear's release, and 0.5 ns after it beyond. A jump to the release's timing at the top
# issued code would read 2 ps into that code's step, since a ramp started 0.5 ns after the
# release still carries part of the release's kick.
LATE_FIRE = 0.5e-9
# in falls just after the next code has moved, so that both events share the simulator's
# short steps, and never less than 0.3 ns after out
IN_FALL = CODE_END + 50e-12
OUT_HOLD = 0.3e-9
# the coder's largest code is one VCO period at the slowest output frequency. The trained
# gain word is raised by 2%, since the gain loop dithers about its trained value and the
# pre-run reads the slope from a few codes fired late, not from the lock-timed staircase.
SLOWEST_PERIOD = 1.0 / 1.82e9
GAIN_MARGIN = 0.02
# pre-run: a few codes on a long cycle, fired well after the latest release of a drawn block
# and with out before the next code change
PRE_RUN_CODES = np.unique(np.round(np.linspace(0, 2 ** BITS - 1, 14)).astype(int))
PRE_RUN_CYCLE = 15e-9
PRE_RUN_FIRE = 8e-9
PRE_RUN_RELEASE_MARGIN = 0.3e-9
# in's crossing may miss its time by the pre-run's fit and the stages' spread
IN_TOLERANCE = 10e-12
VCO_PERIOD = 1.0 / 1.899e9
# the codes that the coder gives at N = 18.99, a fall of about 3 codes a cycle and a jump to the
# top every 100 cycles; 110 cycles hold two jumps
SEQUENCE_FRACTION = round(0.99 * 2 ** 16)
SEQUENCE_CYCLES = 110
# a 200 ps step read code 1023 0.28 ps early at ff and code 0 on time, a bow of its own.
# At 100 ps every delay is within 0.1 ps of a run at 5 ps and reltol 1e-5.
MAX_STEP = 100e-12
OPTIONS = "reltol=1e-4 trtol=1 bypass=1"

# a staircase may run as parts side by side, each part from two codes ahead of its own so that
# its first code follows the same two codes as in one long run
CHUNK_LEAD = 2

# switch-gate nets of the block and its plate clear
LINE_NETS = [f"xdtc.bit{bit}" for bit in range(7)] + [f"xdtc.seg{segment}" for segment in range(1, 8)]
CLEAR_NET = "xdtc.clear"
LINE_BAND = 35e-3
RELEASE_LEVEL = 0.1


@dataclass(frozen=True)
class LockTiming:
    """Where in and ref are placed in a cycle, from the pre-run."""
    in_rise_lead: float
    in_fall_lead: float
    ref_rise_lead: float
    ref_fall_lead: float
    codes: np.ndarray
    delays: np.ndarray
    release: float
    top: int
    lsb: float

    def delay(self, code):
        return float(np.interp(code, self.codes, self.delays))

    def fire(self, code):
        if code <= self.top:
            return FB_TIME - self.delay(code)
        return max(FB_TIME - self.delay(code), self.release + LATE_FIRE)


def code_source(bit, codes, vdd, cycle=CYCLE):
    """PWL of one code bit: cycle k + 1 carries codes[k], cycle 0 repeats codes[0]."""
    levels = [(int(code) >> bit) & 1 for code in codes]
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = (k + 1) * cycle + CODE_START + bit * BIT_SKEW
            points.append((start, levels[k - 1] * vdd))
            points.append((start + CODE_EDGE, levels[k] * vdd))
    text = " ".join(f"{time * 1e12:.1f}p {value:g}" for time, value in points)
    return (f"vcode{bit} code_src{bit} 0 pwl({text})\nrcode{bit} code_src{bit} code{bit} {CODE_RES}\n"
            f"cwcode{bit} code{bit} 0 {CODE_WIRE}\n")


def in_source(rises, falls, vdd, rise_lead, fall_lead):
    """PWL of the divider edge whose crossings at the in port come at rises and falls."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        for time, low, high in ((rise - rise_lead, 0.0, vdd), (fall - fall_lead, vdd, 0.0)):
            start = time - IN_EDGE / 2
            if start <= points[-1][0]:
                raise MeasurementError(f"in's edges at {time:.4g} s overlap the one before")
            points += [(start, low), (start + IN_EDGE, high)]
    text = " ".join(f"{time * 1e12:.1f}p {value:g}" for time, value in points)
    return f"vdivider divider 0 pwl({text})\n"


def inverter(name, a, y, wn, wp):
    """Kit devices only, since the drawn DTC's configuration allows no other own cell."""
    return (f"x{name}n {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29 * wn:.4g} "
            f"as={0.29 * wn:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}\n"
            f"x{name}p {y} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29 * wp:.4g} "
            f"as={0.29 * wp:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}\n")


def load_lines():
    """The fb inputs of the sign flop and the pfd."""
    return ("* the sign flop's fb input is an inverter of 2 um and 4 um. The whole flop would double\n"
            "* the run time, and in its place every code's delay moves by the same 0.5 ps.\n"
            + inverter("flopinput", "out", "flop_fbl", 2, 4)
            + f"cflopinput flop_fbl 0 20f\n* pfd fb input and the wire\ncpfd out 0 10f\ncwout out 0 {OUT_WIRE}\n")


def vectors(nets):
    return ["v(in)", "v(out)", "v(ref)"] + [f"v({net})" for net in nets]


def deck(corner, codes, fires, falls, data_file, cycle=CYCLE, ref_leads=(0.0, 0.0), in_leads=(0.0, 0.0),
         nets=(), power_window=None):
    """Cycle k + 1 carries codes[k] with in at fires[k] and its fall at falls[k], both from the
    cycle's ref edge at the port; cycle 0 is a warm-up on codes[0]. The supply current is averaged
    from cycle 1 to the end unless power_window gives other bounds."""
    vdd = corner.vdd
    stop = (len(codes) + 1.5) * cycle
    power_from, power_to = power_window or (cycle, stop)
    sources = "".join(code_source(bit, codes, vdd, cycle) for bit in range(BITS))
    code_nets = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
    starts = [0.0] + [(k + 1) * cycle for k in range(len(codes))]
    rises = [start + fire for start, fire in zip(starts, [fires[0]] + list(fires))]
    downs = [start + fall for start, fall in zip(starts, [falls[0]] + list(falls))]
    rise_lead, fall_lead = ref_leads
    ref_delay = cycle - rise_lead - REF_EDGE / 2
    ref_width = REF_HIGH - REF_EDGE - fall_lead + rise_lead
    saved = " ".join(vectors(nets))
    return f"""* dtc code-to-delay curve
{corner.includes}
vsupply vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* divider edge through an output stage like the counters'
{in_source(rises, downs, vdd, *in_leads)}{inverter("stage1", "divider", "divider_b", 0.5, 1)}{inverter("stage2", "divider_b", "in", 1, 2)}
* buffered reference through a stage like the ref_buffer's output
vreference reference 0 pulse(0 {vdd} {ref_delay:.5e} {REF_EDGE:.3e} {REF_EDGE:.3e} {ref_width:.5e} {cycle:.4e})
{inverter("refstage1", "reference", "reference_b", 1, 2)}{inverter("refstage2", "reference_b", "ref", 2, 4)}

{sources}
xdtc vdd_dtc 0 in ref {code_nets} out dtc
{load_lines()}.options method=trap {OPTIONS}
.control
set num_threads=1
save {saved} i(vdtc)
tran 1p {stop:.4e} 0 {MAX_STEP:.3e}
meas tran dtc_current avg i(vdtc) from={power_from:.4e} to={power_to:.4e}
set wr_singlescale
set wr_vecnames
wrdata {data_file} {saved}
rusage all
.endc
.end
"""


def check_nets(netlist, nets):
    """Every saved net inside the block must be a net of its subcircuit, or the bench stops."""
    text = Path(netlist).read_text()
    block = re.search(r"^\s*\.subckt\s+dtc\b(.*?)^\s*\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise SimulationError(f"{netlist}: no subcircuit dtc")
    names = set(block.group(1).lower().split())
    missing = [net for net in nets if net.startswith("xdtc.") and net[5:].lower() not in names]
    if missing:
        raise SimulationError(f"{netlist}: the dtc has no net " + ", ".join(missing))


@dataclass
class CurveRun:
    delays: np.ndarray
    power: float
    waveform: dict
    starts: np.ndarray
    stops: np.ndarray
    in_times: np.ndarray
    # a staircase run in parts keeps each part's run and which of its cycles are its own
    parts: list = field(default_factory=list)

    @property
    def in_edges(self):
        return self.in_times - self.starts


def simulate(corner, codes, fires, falls, name, cycle=CYCLE, ref_leads=(0.0, 0.0), in_leads=(0.0, 0.0),
             nets=(), power_window=None):
    if nets:
        check_nets(corner.netlist, nets)
    data_file = f"{name}.dat"
    log = run(deck(corner, codes, fires, falls, data_file, cycle, ref_leads, in_leads, nets, power_window), name,
              corner.directory)
    waveform = read_wrdata(corner.directory / data_file)
    missing = [vector for vector in vectors(nets) if vector not in waveform]
    if missing:
        raise SimulationError(f"{name}: no vector " + ", ".join(missing))
    measures = read_measures(log)
    if "dtc_current" not in measures:
        raise SimulationError(f"{name}: the supply current was not measured")
    t = waveform["time"]
    level = corner.vdd / 2
    in_times, delays = dtc_measure.edge_delays(t, waveform["v(in)"], waveform["v(out)"], level, 0.8 * cycle)
    keep = in_times > cycle
    in_times, delays = in_times[keep], delays[keep]
    if delays.size != len(codes):
        raise MeasurementError(f"{name}: {delays.size} edges measured for {len(codes)} codes")
    edges = crossings(t, waveform["v(ref)"], level, "rise")
    edges = edges[edges > 0.5 * cycle]
    if edges.size < len(codes) + 1:
        raise MeasurementError(f"{name}: {edges.size} ref edges for {len(codes)} cycles")
    starts, stops = edges[:len(codes)], edges[1:len(codes) + 1]
    if not (np.all(in_times > starts) and np.all(in_times < stops)):
        raise MeasurementError(f"{name}: an in edge lies outside its cycle")
    power = -corner.vdd * measures["dtc_current"]
    return CurveRun(delays, power, waveform, starts, stops, in_times)


def lock_timing(corner, name="dtc_pre_run"):
    """Stage delays, a coarse curve and the clear's release from a few codes fired late."""
    codes = np.concatenate([[PRE_RUN_CODES[0]], PRE_RUN_CODES])
    fires = np.full(codes.size, PRE_RUN_FIRE)
    falls = np.full(codes.size, PRE_RUN_CYCLE + IN_FALL)
    pre = simulate(corner, codes, fires, falls, name, cycle=PRE_RUN_CYCLE, nets=[CLEAR_NET])
    t, level, vdd = pre.waveform["time"], corner.vdd / 2, corner.vdd

    # every source edge is centred on its planned time, so each edge's distance from that time is its stage's delay
    cycles = PRE_RUN_CYCLE * np.arange(1, codes.size + 1)
    ref_rise_lead = float(np.mean(pre.starts - cycles))
    ref_falls = crossings(t, pre.waveform["v(ref)"], level, "fall")
    ref_falls = ref_falls[ref_falls > pre.starts[0]][:codes.size]
    in_falls = crossings(t, pre.waveform["v(in)"], level, "fall")
    if ref_falls.size != codes.size or in_falls.size != codes.size + 1:
        raise MeasurementError(f"{name}: ref or in does not fall once a cycle")
    ref_fall_lead = float(np.mean(ref_falls - cycles - REF_HIGH))
    in_rise_lead = float(np.mean(pre.in_times - cycles - PRE_RUN_FIRE))
    planned = PRE_RUN_CYCLE * np.arange(codes.size + 1) + PRE_RUN_CYCLE + IN_FALL
    in_fall_lead = float(np.mean(in_falls - planned))
    for lead in (in_rise_lead, in_fall_lead, ref_rise_lead, ref_fall_lead):
        if not 0 < lead < 1e-9:
            raise MeasurementError(f"{name}: a stage delay of {lead:.4g} s")

    releases = dtc_measure.release_times(t, pre.waveform[f"v({CLEAR_NET})"], pre.starts, pre.stops,
                                         RELEASE_LEVEL * vdd)
    release = float(np.max(releases))
    if release + PRE_RUN_RELEASE_MARGIN > float(np.min(pre.in_edges)):
        raise MeasurementError(f"{name}: the clear is released {release * 1e9:.2f} ns after ref, "
                               f"too late for the pre-run's in")

    # the warm-up cycle's code is measured again after it
    measured_codes, delays = codes[1:], pre.delays[1:]
    top, lsb = dtc_measure.coder_top(measured_codes, delays, SLOWEST_PERIOD, GAIN_MARGIN)
    return LockTiming(in_rise_lead, in_fall_lead, ref_rise_lead, ref_fall_lead, measured_codes, delays,
                      release, top, lsb)


def chunk_bounds(count, chunks, lead=CHUNK_LEAD):
    """(first, start, stop) of each part of a staircase of count codes: the part simulates
    codes[first:stop] and keeps codes[start:stop]."""
    if count < 1 or chunks < 1 or lead < 0:
        raise MeasurementError("a staircase needs a code, and a split at least one part")
    chunks = min(chunks, count)
    edges = [round(count * k / chunks) for k in range(chunks + 1)]
    return [(max(start - lead, 0), start, stop) for start, stop in zip(edges[:-1], edges[1:])]


def measure_curve(corner, codes, name, timing, lines=False, chunks=1, parallel=None):
    """Delays of codes in the lock timing that a pre-run gave, from one run or from chunks parts,
    of which parallel run at a time (all of them unless given)."""
    codes = np.asarray(codes)
    fires = np.array([timing.fire(int(code)) for code in codes])
    outs = fires + np.array([timing.delay(int(code)) for code in codes])
    falls = np.maximum(CYCLE + IN_FALL, outs + OUT_HOLD)
    nets = [CLEAR_NET] + LINE_NETS if lines else ()
    bounds = chunk_bounds(len(codes), chunks)

    def part(index):
        first, start, stop = bounds[index]
        own_from = (start - first + 1) * CYCLE
        own_to = (stop - first + 1.5 if stop == len(codes) else stop - first + 1) * CYCLE
        return simulate(corner, codes[first:stop], fires[first:stop], falls[first:stop],
                        name if len(bounds) == 1 else f"{name}_{index + 1}",
                        ref_leads=(timing.ref_rise_lead, timing.ref_fall_lead),
                        in_leads=(timing.in_rise_lead, timing.in_fall_lead), nets=nets,
                        power_window=None if len(bounds) == 1 else (own_from, own_to))

    if len(bounds) == 1:
        curve = part(0)
    else:
        with ThreadPoolExecutor(max_workers=parallel or len(bounds)) as pool:
            runs = list(pool.map(part, range(len(bounds))))
        curve = join_parts(runs, bounds, len(codes))

    # in and ref where they were placed
    misplaced = np.max(np.abs(curve.in_edges - fires))
    if misplaced > IN_TOLERANCE:
        raise MeasurementError(f"{name}: in rises {misplaced * 1e12:.1f} ps from its place")
    if np.max(np.abs(curve.starts - CYCLE * np.arange(1, len(codes) + 1))) > IN_TOLERANCE:
        raise MeasurementError(f"{name}: ref rises away from the cycle's start")
    return curve


def join_parts(runs, bounds, count):
    """One staircase from its parts, in the time of a single run; the power is weighted by the
    time over which each part measured it."""
    if len(runs) != len(bounds) or bounds[0][1] != 0 or bounds[-1][2] != count:
        raise MeasurementError("the parts do not cover the staircase")
    pieces = {key: [] for key in ("delays", "starts", "stops", "in_times")}
    energy = duration = 0.0
    parts = []
    for part, (first, start, stop) in zip(runs, bounds):
        own = slice(start - first, stop - first)
        shift = first * CYCLE
        pieces["delays"].append(part.delays[own])
        pieces["starts"].append(part.starts[own] + shift)
        pieces["stops"].append(part.stops[own] + shift)
        pieces["in_times"].append(part.in_times[own] + shift)
        span = (stop - start + (0.5 if stop == count else 0.0)) * CYCLE
        energy += part.power * span
        duration += span
        parts.append((part, np.arange(first, stop) >= start))
    joined = {key: np.concatenate(values) for key, values in pieces.items()}
    if joined["delays"].size != count or np.any(np.diff(joined["starts"]) <= 0):
        raise MeasurementError("the parts of the staircase overlap or leave a gap")
    return CurveRun(joined["delays"], energy / duration, {}, joined["starts"], joined["stops"],
                    joined["in_times"], parts)


def cycle_times(run, keep, vdd):
    """Clear release, latest line settling and in edge of the kept cycles of one run."""
    starts, stops, in_edges = run.starts[keep], run.stops[keep], run.in_edges[keep]
    t = run.waveform["time"]
    clear = run.waveform[f"v({CLEAR_NET})"]
    releases = dtc_measure.release_times(t, clear, starts, stops, RELEASE_LEVEL * vdd)
    falls = dtc_measure.fall_starts(t, clear, starts, stops, 1 - RELEASE_LEVEL, 3 * RELEASE_LEVEL * vdd)
    settles = np.full(starts.size, np.nan)
    for net in LINE_NETS:
        line = dtc_measure.line_settling(t, run.waveform[f"v({net})"], starts, stops, falls, vdd, LINE_BAND)
        settles = np.fmax(settles, line)
    return releases, settles, in_edges


def cycle_margins(curve, codes, timing, vdd):
    """The cycle's budget over the codes that the coder issues, each cycle from its own ref edge."""
    issued = np.asarray(codes) <= timing.top
    if curve.parts:
        position = 0
        times = []
        for part, own in curve.parts:
            part_issued = np.zeros(own.size, dtype=bool)
            part_issued[own] = issued[position:position + np.count_nonzero(own)]
            position += np.count_nonzero(own)
            if np.any(part_issued):
                times.append(cycle_times(part, part_issued, vdd))
        releases, settles, in_edges = (np.concatenate(values) for values in zip(*times))
    else:
        releases, settles, in_edges = cycle_times(curve, issued, vdd)
    if not np.any(np.isfinite(settles)):
        raise MeasurementError("no code line moved over the issued codes")
    return {
        "line_settle_ns": float(np.nanmax(settles)) * 1e9,
        "release_ns": float(np.max(releases)) * 1e9,
        "line_margin_ns": dtc_measure.cycle_margin(releases, settles) * 1e9,
        "in_margin_ns": dtc_measure.cycle_margin(in_edges, releases) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="code-to-delay curve of the dtc")
    parser.add_argument("--no-sequence", action="store_true",
                        help="the staircase alone, without the N = 18.99 code sequence")
    parser.add_argument("--chunks", type=int, default=1, help="parts of the staircase, each its own ngspice run")
    parser.add_argument("--parallel", type=int, default=None,
                        help="parts run at a time (all of them by default)")
    args = parser.parse_args(argv)
    corner = corner_from_environment()
    started = time.monotonic()
    timing = lock_timing(corner)
    print(f"note: pre-run at {corner.name}: {timing.lsb * 1e12:.3f} ps a code, codes 0 to {timing.top} issued, "
          f"clear released {timing.release * 1e9:.3f} ns after ref, in stages {timing.in_rise_lead * 1e12:.1f} ps, "
          f"ref stages {timing.ref_rise_lead * 1e12:.1f} ps")
    codes = np.arange(2 ** BITS)
    curve = measure_curve(corner, codes, "dtc_curve", timing, lines=True, chunks=args.chunks,
                          parallel=args.parallel)
    delays_ps = curve.delays * 1e12
    margins = cycle_margins(curve, codes, timing, corner.vdd)
    curve.waveform, curve.parts = {}, []

    used = dtc_measure.codes_used(delays_ps, VCO_PERIOD * 1e12)
    if used > timing.top + 1:
        raise MeasurementError(f"N = 18.99 uses {used} codes, beyond the {timing.top + 1} issued")
    deviation, slope = dtc_measure.line_deviation(delays_ps[:used])

    # the same codes in the order that lock gives them, against the staircase: what a code
    # keeps of the code before it
    figures = {}
    if not args.no_sequence:
        gain_word = round(64 * VCO_PERIOD * 1e12 / slope)
        sequence = np.array([code for _, code in modulator(SEQUENCE_FRACTION, gain_word, SEQUENCE_CYCLES)])
        if sequence.max() > timing.top:
            raise MeasurementError(f"the N = 18.99 sequence reaches code {sequence.max()}, beyond {timing.top}")
        run_sequence = measure_curve(corner, sequence, "dtc_sequence", timing, chunks=args.chunks,
                                     parallel=args.parallel)
        figures["sequence_difference_ps"] = dtc_measure.sequence_difference(sequence, run_sequence.delays * 1e12,
                                                                           delays_ps)

    table = np.column_stack([codes, delays_ps, curve.in_edges * 1e9])
    np.savetxt(corner.directory / "dtc_curve.csv", table, delimiter=",", fmt=["%d", "%.4f", "%.4f"],
               header="code,delay_ps,in_ns", comments="")

    print(f"note: dtc bench at {corner.name} took {time.monotonic() - started:.0f} s")
    print_figures({
        "span_ps": dtc_measure.span(delays_ps),
        "step_max_ps": dtc_measure.step_max(delays_ps),
        "inl_ps": float(np.max(np.abs(deviation))),
        "inl_fundamental_ps": dtc_measure.fundamental(deviation),
        "gain_ps_per_code": slope,
        "codes_used": float(used),
        "codes_issued": float(timing.top + 1),
        "delay_code0_ps": float(delays_ps[0]),
        "power_mw": curve.power * 1e3,
        **margins,
        **figures,
    })


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"dtc: {error}", file=sys.stderr)
        sys.exit(1)
