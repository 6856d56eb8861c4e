import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt import measure, spice
from gincolt.measure import MeasurementError
from gincolt.spice import SimulationError
import divider_measure

ROOT = Path(__file__).resolve().parents[1]

FREQUENCIES = (1.82e9, 1.90e9, 2.20e9)
AMPLITUDE = 0.5
SOURCE_OHMS = 150
STEPS_PER_CYCLE = 50
BASE = 18

# every transition of s appears once in the cycle, each frequency starts elsewhere in it
PATTERN = (0, 1, 2, 0, 2, 1, 0, 0, 1, 1, 2, 2)
START = {1.82e9: 0, 1.90e9: 1, 2.20e9: 2}

# second pass, every change of s once and no holds
CHANGES = (0, 1, 2, 0, 2, 1)

# s changes this long before the divider edge that starts its period, in the first
# pass as early as a late div_out leaves it and in the second down to the shortest
# time ahead that the DTC's delay leaves the logic at ss
LEADS = ((8.0e-9, 7.0e-9, 6.1e-9), (4.7e-9, 4.2e-9, 3.7e-9))
S_EDGE = 100e-12
S_OHMS = 1000

# the s pin's RC moves a lead by about 12 ps
LEAD_TOLERANCE = 0.1e-9

DTC_LOAD = "15f"
COUNTER_LOAD = "5f"
# the first pass needs only the second divider edge, near 8 ns at every corner, or near 18 ns
# if the start made no edge of its own
FIRST_WINDOW = 20e-9

# margin above the band, s held at 2 so that both prescaler paths run
SWEEP = (2.6e9, 3.0e9)
SWEEP_COUNT = 2
SWEEP_PERIODS = 3


def schedule(frequency):
    start = START[frequency]
    rotated = PATTERN[start:] + PATTERN[:start]
    entry = CHANGES.index(rotated[0])
    second = CHANGES[entry:] + CHANGES[:entry]
    return list(rotated) + list(second) + [second[0]]


def lead(period):
    group = LEADS[0] if period <= len(PATTERN) else LEADS[1]
    return group[period % len(group)]


def bits(count):
    return (1 if count == 2 else 0, 1 if count == 1 else 0)


def predicted_edges(first_edge, frequency, counts):
    cycles = np.concatenate([[0], np.cumsum([BASE + count for count in counts])])
    return first_edge + cycles / frequency


def changes(counts, edges):
    """(period, centre, new level) of every change of s1 and of s0"""
    planned = {}
    for bit, name in enumerate(("s1", "s0")):
        level = bits(counts[0])[bit]
        planned[name] = []
        for period in range(1, len(counts)):
            new = bits(counts[period])[bit]
            if new != level:
                planned[name].append((period, edges[period] - lead(period), new))
            level = new
    return planned


def s_sources(index, counts, edges, vdd):
    """pwl lines for s1 and s0, each change centred its lead before its edge"""
    lines = []
    for name, planned in changes(counts, edges).items():
        level = bits(counts[0])[0 if name == "s1" else 1]
        points = [(0.0, level)]
        for _, centre, new in planned:
            points += [(centre - S_EDGE / 2, level), (centre + S_EDGE / 2, new)]
            level = new
        pwl = " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points)
        lines.append(f"v{name}_{index} {name}_drive{index} 0 pwl({pwl})")
        lines.append(f"r{name}_{index} {name}_drive{index} {name}_{index} {S_OHMS}")
    return lines


def deck(corner, plans, stop, name):
    vdd = corner.vdd
    lines = [f"* divider bench {name} at {corner.name}", corner.includes.rstrip(),
             f".include {ROOT / 'spice' / 'divider.sp'}", ""]
    vectors = []
    for index, (frequency, counts, edges) in enumerate(plans):
        lines += [
            f"vdd{index} vdd{index} 0 {vdd}",
            f"vp{index} src_p{index} 0 sin({vdd} {AMPLITUDE} {frequency:g})",
            f"vn{index} src_n{index} 0 sin({vdd} {-AMPLITUDE} {frequency:g})",
            f"rp{index} src_p{index} in_p{index} {SOURCE_OHMS}",
            f"rn{index} src_n{index} in_n{index} {SOURCE_OHMS}",
        ]
        lines += s_sources(index, counts, edges, vdd)
        lines += [
            f"xdiv{index} vdd{index} 0 in_p{index} in_n{index} s1_{index} s0_{index} "
            f"div{index} pout{index} divider",
            f"cdtc{index} div{index} 0 {DTC_LOAD}",
            f"ccount{index} pout{index} 0 {COUNTER_LOAD}",
            "",
        ]
        vectors += [f"v(src_p{index})", f"v(in_p{index})", f"v(src_n{index})", f"v(in_n{index})",
                    f"v(xdiv{index}.ck)", f"v(pout{index})", f"v(div{index})",
                    f"v(xdiv{index}.xcounters.count5_n)", f"v(s1_{index})", f"v(s0_{index})",
                    f"i(vdd{index})"]
    step = 1.0 / (STEPS_PER_CYCLE * max(frequency for frequency, _, _ in plans))
    lines += [
        ".options method=trap",
        *spice.transient_control(step, stop, f"{name}.txt", vectors),
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, plans, stop, name):
    spice.run(deck(corner, plans, stop, name), name, corner.directory)
    return spice.read_wrdata(corner.directory / f"{name}.txt")


def sweep(corner):
    """frequencies of SWEEP that count right, in order, up to the first that does not"""
    vdd = corner.vdd
    plans = [(frequency, [SWEEP_COUNT], [0.0]) for frequency in SWEEP]
    stop = FIRST_WINDOW + max(SWEEP_PERIODS * (BASE + SWEEP_COUNT) / frequency for frequency in SWEEP)
    wave = simulate(corner, plans, stop, "divider_sweep")
    passed = []
    for index, frequency in enumerate(SWEEP):
        inputs = measure.crossings(wave["time"], wave[f"v(in_p{index})"], vdd)
        divided = measure.crossings(wave["time"], wave[f"v(div{index})"], vdd / 2)
        # the first period is cut short by the start
        found = measure.cycle_counts(divided, inputs)[1:] if divided.size > 2 else np.array([])
        moduli = np.full(SWEEP_PERIODS, BASE + SWEEP_COUNT)
        print(f"# {frequency / 1e9:.2f} GHz counts {' '.join(str(n) for n in found)}", file=sys.stderr)
        if found.size < SWEEP_PERIODS or divider_measure.modulus_errors(found[:SWEEP_PERIODS], moduli):
            break
        passed.append(frequency)
    return passed


def main():
    corner = spice.corner_from_environment()
    vdd = corner.vdd

    # first pass, s held at its first value, finds the second divider edge, since
    # the period that ends at the first one is cut short by the start
    held = [(frequency, schedule(frequency)[:1], [0.0]) for frequency in FREQUENCIES]
    first = simulate(corner, held, FIRST_WINDOW, "divider_first")
    plans = []
    for index, frequency in enumerate(FREQUENCIES):
        edges = measure.crossings(first["time"], first[f"v(div{index})"], vdd / 2)
        if edges.size < 2:
            raise MeasurementError(f"{edges.size} divider edges at {frequency / 1e9:.2f} GHz, two needed")
        counts = schedule(frequency)
        plans.append((frequency, counts, predicted_edges(edges[1], frequency, counts)))
    stop = max(edges[-1] for _, _, edges in plans) + 1e-9

    wave = simulate(corner, plans, stop, "divider")
    time = wave["time"]
    errors = 0
    spreads, leads, s_leads = [], [], []
    for index, (frequency, counts, edges) in enumerate(plans):
        inputs = measure.crossings(time, wave[f"v(in_p{index})"], vdd)
        clocks = measure.crossings(time, wave[f"v(xdiv{index}.ck)"], vdd / 2)
        prescaled = measure.crossings(time, wave[f"v(pout{index})"], vdd / 2)
        divided = measure.crossings(time, wave[f"v(div{index})"], vdd / 2)
        divided = divided[(divided > edges[0] - 0.5 / frequency) & (divided < edges[-1] + 0.5 / frequency)]
        if divided.size == 0 or abs(divided[0] - edges[0]) > 0.25 / frequency:
            raise MeasurementError(f"first divider edge at {frequency / 1e9:.2f} GHz moved between passes")
        taken = measure.crossings(time, wave[f"v(xdiv{index}.xcounters.count5_n)"], vdd / 2)
        moduli = np.array([BASE + count for count in counts])
        found = measure.cycle_counts(divided, inputs)
        wrong = divider_measure.modulus_errors(found, moduli)
        errors += wrong

        common = min(found.size, moduli.size)
        wrong_periods = [period for period in range(common) if found[period] != moduli[period]]
        if common < moduli.size:
            wrong_periods.append(common)

        # every change of s sits at its planned lead before the real div_out edge, up to
        # the first wrong period, after which the edges have moved
        last = wrong_periods[0] if wrong_periods else len(counts)
        window = []
        for name, placed in changes(counts, edges).items():
            node = wave[f"v({name}_{index})"]
            moved = np.sort(np.concatenate([measure.crossings(time, node, vdd / 2, edge)
                                            for edge in ("rise", "fall")]))
            if moved.size != len(placed):
                raise MeasurementError(f"{moved.size} changes of {name} at {frequency / 1e9:.2f} GHz, "
                                       f"{len(placed)} placed")
            kept = [number for number, (period, _, _) in enumerate(placed) if period <= last]
            if kept:
                measured = divider_measure.change_leads(moved[kept], divided)
                planned = [lead(placed[number][0]) for number in kept]
                if divider_measure.placement_error(measured, planned) > LEAD_TOLERANCE:
                    raise MeasurementError(f"{name} off its planned leads at {frequency / 1e9:.2f} GHz")
                s_leads.append(measured)
            window += [period for period, _, _ in placed if lead(period) in LEADS[1]]
        window = set(window)
        wrong_in_window = len(window.intersection(wrong_periods))
        delays = divider_measure.latency([inputs, clocks, prescaled, divided])
        if delays.size < 3:
            raise MeasurementError(f"{delays.size} delays at {frequency / 1e9:.2f} GHz")
        # the first edge ends a period cut short by the start
        spreads.append(np.ptp(delays[1:]))
        leads.append(divider_measure.latency([taken, divided]))
        print(f"# {frequency / 1e9:.2f} GHz counts {' '.join(str(n) for n in found)}, "
              f"delay {delays.mean() * 1e12:.1f} ps, {wrong_in_window} of {len(window)} "
              f"periods wrong with s inside {min(LEADS[1]) * 1e9:.1f} to {max(LEADS[1]) * 1e9:.1f} ns",
              file=sys.stderr)
        if frequency == 1.90e9:
            delay = delays.mean()
            power = measure.average_power(time, wave[f"i(vdd{index})"], vdd, divided[0], divided[-1])
            capacitance = []
            for side in ("p", "n"):
                current = (wave[f"v(src_{side}{index})"] - wave[f"v(in_{side}{index})"]) / SOURCE_OHMS
                capacitance.append(divider_measure.input_capacitance(
                    time, wave[f"v(in_{side}{index})"], current, frequency, divided[0], divided[-1]))
    leads = np.concatenate(leads)
    if not s_leads:
        raise MeasurementError("no change of s before the first wrong period")
    s_leads = np.concatenate(s_leads)

    fastest = 0.0
    if errors == 0:
        fastest = max([max(FREQUENCIES)] + sweep(corner))

    spice.print_figures({
        "count_errors": errors,
        "delay_ps": delay * 1e12,
        "delay_spread_ps": max(spreads) * 1e12,
        "take_lead_min_ns": leads.min() * 1e9,
        "take_lead_max_ns": leads.max() * 1e9,
        "s_lead_min_ns": s_leads.min() * 1e9,
        "s_lead_max_ns": s_leads.max() * 1e9,
        "f_max_ok_ghz": fastest / 1e9,
        "power_mw": power * 1e3,
        "input_cap_ff": max(capacitance) * 1e15,
        "input_cap_mismatch_ff": abs(capacitance[0] - capacitance[1]) * 1e15,
    })


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"divider bench: {error}", file=sys.stderr)
        sys.exit(1)
