import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from gincolt.measure import MeasurementError, crossings
from gincolt.spice import (BENCH_INVERTER, SimulationError, corner_from_environment, print_figures,
                           read_measures, read_wrdata, run)

import dtc_measure

# early = 1 means that the rising edge of fb reached the flop before that of ref.
# Offsets are fb minus ref at the flop's pins, at VDD/2.

CYCLE = 10e-9
REF_TIME = 5e-9
EDGE = 50e-12
# the trim of a cycle is set 1.5 ns after the ref edge of the cycle before, as the logic sets it
TRIM_TIME = REF_TIME + 1.5e-9 - CYCLE
TRIM_EDGE = 100e-12
# bits change 10 ps apart, since coincident breakpoints of many sources stall ngspice
BIT_SKEW = 10e-12
SAMPLE_DELAY = 3e-9
BITS = 8
CENTRE = 128
# a tight truncation tolerance resolves the edges, so the step between them can be long
MAX_STEP = 50e-12
OPTIONS = "reltol=1e-4 trtol=1"
# the trim sweep times a lone edge, whose delay wanders by 0.05 ps from cycle to cycle
# at reltol 1e-4
SWEEP_OPTIONS = "reltol=1e-5 trtol=1"
# its tighter reltol resolves the edges, so the sweep's step between them can be four times as long
SWEEP_STEP = 200e-12
SHIFTS = (12.3e-15, 37.1e-15, 61.7e-15)
CHECK_OFFSETS = [-20, 20, -5, 5, -2, 2, 2, -2, 5, -5, 20, -20]
# the centre offset row spans 20 ps either side, so 40 ps is ample for a first look
COARSE_REACH = 40e-12
COARSE_STEP = 4e-12
# a timed fb edge sits 2 ns ahead of the slot of ref, where it sat clear of the sense
# amplifier's kick while ref still ran beside it
SWEEP_OFFSET = -2e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e12:.2f}p {value:g}" for time, value in points) + ")"


def edge_source(name, node, times, vdd):
    """Rising edges at times, falling half a cycle later."""
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time, 0.0), (time + EDGE, vdd), (time + CYCLE / 2, vdd), (time + CYCLE / 2 + EDGE, 0.0)]
    return f"v{name} {node} 0 {pwl(points)}\n"


def trim_sources(trims, vdd):
    text = ""
    for bit in range(BITS):
        levels = [(int(trim) >> bit) & 1 for trim in trims]
        points = [(0.0, levels[0] * vdd)]
        for k in range(1, len(levels)):
            if levels[k] != levels[k - 1]:
                start = k * CYCLE + TRIM_TIME + bit * BIT_SKEW
                points += [(start, levels[k - 1] * vdd), (start + TRIM_EDGE, levels[k] * vdd)]
        text += f"vtrim{bit} trim_src{bit} 0 {pwl(points)}\nrtrim{bit} trim_src{bit} trim{bit} 1k\n"
    return text


def deck(corner, offsets, trims, data_file, shift=0.0, options=OPTIONS, lone=0, max_step=MAX_STEP):
    """Cycle k has fb offset by offsets[k] from ref and the trim trims[k].

    The first lone cycles have fb alone, with ref held low."""
    vdd = corner.vdd
    cycles = len(offsets)
    stop = (cycles + 1) * CYCLE
    ref_times = [k * CYCLE + REF_TIME for k in range(cycles)]
    fb_times = [time + offset + shift for time, offset in zip(ref_times, offsets)]
    ref_times = ref_times[lone:]
    trim_nets = " ".join(f"trim{bit}" for bit in reversed(range(BITS)))
    return f"""* sign flop decisions
{corner.includes}
{BENCH_INVERTER}
vsupply vdd 0 {vdd}
vflop vdd_flop 0 {vdd}

* ref and fb through two inverters each
{edge_source("refsrc", "ref_src", ref_times, vdd)}xref1 vdd 0 ref_src ref_b bench_inverter wn=1 wp=2
xref2 vdd 0 ref_b ref bench_inverter wn=2 wp=4
{edge_source("fbsrc", "fb_src", fb_times, vdd)}xfb1 vdd 0 fb_src fb_b bench_inverter wn=1 wp=2
xfb2 vdd 0 fb_b fb bench_inverter wn=2 wp=4

{trim_sources(trims, vdd)}
xflop vdd_flop 0 ref fb {trim_nets} early sign_flop
* flip-flop input of the logic
cearly early 0 2f

.options method=trap {options}
.control
set num_threads=1
save v(ref) v(fb) v(early) v(xflop.fbd) i(vflop)
tran 1p {stop:.4e} 0 {max_step:.3e}
meas tran flop_current avg i(vflop) from={CYCLE:.4e} to={stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(ref) v(fb) v(early) v(xflop.fbd)
.endc
.end
"""


def simulate(corner, offsets, trims, name, options=OPTIONS, lone=0, max_step=MAX_STEP):
    """One run, repeated with fb moved by a few femtoseconds if ngspice stalls on a breakpoint.

    In its HSPICE mode ngspice can stall where fb and ref have breakpoints a few
    picoseconds apart. The offsets are measured at the pins, so the shift does not
    enter any figure."""
    data_file = f"{name}.dat"
    for shift in SHIFTS:
        try:
            log = run(deck(corner, offsets, trims, data_file, shift, options, lone, max_step), name,
                      corner.directory)
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() and "exited" not in str(error):
                raise
            failure = error
    else:
        raise failure
    measures = read_measures(log)
    if "flop_current" not in measures:
        raise SimulationError(f"{name}: the supply current was not measured")
    return read_wrdata(corner.directory / data_file), -corner.vdd * measures["flop_current"]


def pin_offsets(waveform, level, cycles):
    t = waveform["time"]
    ref = crossings(t, waveform["v(ref)"], level, "rise")
    fb = crossings(t, waveform["v(fb)"], level, "rise")
    if ref.size != cycles or fb.size != cycles:
        raise MeasurementError(f"{ref.size} ref and {fb.size} fb edges for {cycles} cycles")
    return ref, fb - ref


def decisions(corner, offsets, trim, name):
    offsets = list(offsets)
    waveform, power = simulate(corner, offsets, [trim] * len(offsets), name)
    level = corner.vdd / 2
    ref, measured = pin_offsets(waveform, level, len(offsets))
    early = dtc_measure.levels_at(waveform["time"], waveform["v(early)"], ref + SAMPLE_DELAY, level)
    return measured, early, power


def lone_delays(waveform, level, cycles):
    """Delay from fb to fbd in each cycle of a run in which ref never rises."""
    t = waveform["time"]
    if crossings(t, waveform["v(ref)"], level, "rise").size:
        raise MeasurementError("ref rose in a run of lone fb edges")
    starts, delays = dtc_measure.edge_delays(t, waveform["v(fb)"], waveform["v(xflop.fbd)"], level, CYCLE / 2)
    if starts.size != cycles:
        raise MeasurementError(f"{starts.size} fb edges for {cycles} cycles")
    return delays


def trim_sweep(corner):
    """Delay from the fb pin to the sense amplifier input at every trim code, with fb alone,
    then a coarse threshold at the centre trim in a run of its own."""
    trims = [0] + list(range(2 ** BITS))
    # ref stays low while the delays are timed, since its edges cost more time steps
    # than the edge being timed and cannot move it
    waveform, _ = simulate(corner, [SWEEP_OFFSET] * len(trims), trims, "trim_sweep", SWEEP_OPTIONS,
                           len(trims), SWEEP_STEP)
    delays = lone_delays(waveform, corner.vdd / 2, len(trims))

    coarse = np.arange(-COARSE_REACH, COARSE_REACH + 1e-15, COARSE_STEP)
    measured, early, _ = decisions(corner, coarse, CENTRE, "coarse")
    rough = dtc_measure.decision_threshold(measured, early)
    skew = float(np.mean(measured - coarse))
    return delays[1:], rough, skew


def fine_sweeps(corner, guesses, skew):
    """Fine sweeps about the guessed threshold of each trim, one run for all of them."""
    offsets, trims, groups = [], [], []
    for trim, (guess, half_width, step) in guesses.items():
        sweep = guess - skew + np.arange(-half_width, half_width + 1e-15, step)
        groups.append((trim, len(offsets), len(offsets) + sweep.size))
        offsets += list(sweep)
        trims += [trim] * sweep.size
    waveform, _ = simulate(corner, offsets, trims, "fine")
    level = corner.vdd / 2
    ref, measured = pin_offsets(waveform, level, len(offsets))
    early = dtc_measure.levels_at(waveform["time"], waveform["v(early)"], ref + SAMPLE_DELAY, level)
    thresholds = {trim: dtc_measure.decision_threshold(measured[start:stop], early[start:stop])
                  for trim, start, stop in groups}
    return thresholds


def main():
    corner = corner_from_environment()

    delays, rough, skew = trim_sweep(corner)
    ends = {trim: rough + delays[CENTRE] - delays[trim] for trim in (0, 2 ** BITS - 1)}
    guesses = {CENTRE: (rough, 6e-12, 0.5e-12)}
    guesses.update({trim: (guess, 10e-12, 1e-12) for trim, guess in ends.items()})
    thresholds = fine_sweeps(corner, guesses, skew)
    centre = thresholds[CENTRE]

    sources = [centre + offset * 1e-12 - skew for offset in CHECK_OFFSETS]
    measured, early, power = decisions(corner, sources, CENTRE, "check")
    relative = (measured - centre) * 1e12
    errors = dtc_measure.wrong_decisions(relative, early, 5.0)
    errors_2ps = dtc_measure.wrong_decisions(relative, early, 1.5) - errors

    delays_ps = delays * 1e12
    print_figures({
        "errors": float(errors),
        "errors_2ps": float(errors_2ps),
        "offset_ps": centre * 1e12,
        "reach_low_ps": -thresholds[0] * 1e12,
        "reach_high_ps": thresholds[2 ** BITS - 1] * 1e12,
        "trim_step_max_ps": dtc_measure.step_max(delays_ps),
        "trim_reversals": float(dtc_measure.reversals(-delays_ps)),
        "trim_lsb_ps": -dtc_measure.span(delays_ps) / (delays_ps.size - 1),
        "power_mw": power * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"sign_flop: {error}", file=sys.stderr)
        sys.exit(1)
