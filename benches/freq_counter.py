import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt import measure, spice
from gincolt.measure import MeasurementError
from gincolt.spice import BENCH_INVERTER, SimulationError
import freq_counter_measure

ROOT = Path(__file__).resolve().parents[1]

BITS = 12
CYCLE = 10e-9
FIRST_EDGE = 2e-9
REF_EDGE = 300e-12
REF_OHMS = 50
AMPLITUDE = 0.5
SOURCE_OHMS = 150
MC_OHMS = 1000

# the highest tank input is set just above the prescaler's 2.2 GHz, so that
# pout runs 0.05 of a period a reference cycle ahead and the gate edges fall
# at new phases of pout; the lowest lies below the bottom of band 0 at every
# corner (1.617 GHz at ss_1v71_85c), divided by 3
HIGH = 2.21e9
LOW = 1.59e9

# Ten steps a tank cycle and twice the default reltol move the gate edges
# against pout by up to 30 ps from a run at fifty steps and the default
# tolerances, well inside the aperture, and leave the counts as they were. At
# ff the divider input's edges are so fast that ten steps a cycle end in
# rejected steps and three times the iterations, and 25 steps run faster.
STEPS_PER_CYCLE = {"ff": 25}
STEPS_DEFAULT = 10
OPTIONS = "method=trap bypass=1 reltol=2e-3 trtol=10"

# a pin edge this close to a gate edge may be counted or not
APERTURE = 100e-12
READ_DELAY = 5e-9
CLEARED_LEAD = 1e-9
HOLD_LEAD = 0.5e-9
POWER_SETTLE = 20e-9


@dataclass(frozen=True)
class Burst:
    clear: int
    gate: int
    read: int = 2


@dataclass(frozen=True)
class Run:
    tank: float
    mc: int
    preset: int
    bursts: tuple


# A carry into count11 from a clear takes 2048 pulses, 6 minutes of one core
# at ff, so each run starts from a count set by .ic a few pulses short of a
# carry into a high bit, as the loop benches start in lock. The first burst
# carries into count10 (low run) or count11 (high run), the clear after it
# clears the top bits, and the later bursts count up from 0, to 552 in the
# high run. Between them every bit is seen to rise and to fall, and the bench
# checks that. The high run's first gate holds 22 pulses with both its edges
# 250 ps or more from a pout edge at every corner, so its last pulse carries
# through every bit and settle_ns includes the whole ripple.
#
# pout moves 0.3 of its period against the reference each cycle in the low
# run and 0.05 in the high run. The clears are long enough that three gates
# rise while pout is high (about 700 and 880 ps into a 1890 ps period, 220 ps
# into a 905 ps period), where a gate that is not taken on pout would cut a
# pulse and add a count.
RUNS = {
    "low": Run(LOW, 1, 1016, (Burst(0, 2), Burst(3, 3), Burst(1, 4))),
    "high": Run(HIGH, 0, 2026, (Burst(0, 2), Burst(7, 50))),
}


def levels(bursts):
    """clear and gate asked for in every reference cycle, and the cycles of each burst"""
    clear, gate, spans = [], [], []
    for burst in bursts:
        start = len(clear)
        clear += [1] * burst.clear + [0]
        gate += [0] * (burst.clear + 1)
        clear += [0] * (burst.gate + burst.read)
        gate += [1] * burst.gate + [0] * burst.read
        spans.append((start, len(clear)))
    return clear, gate, spans


def pwl_source(name, node, values, vdd):
    """Levels that change half a cycle before the reference edge that takes them."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            change = FIRST_EDGE + (cycle - 0.5) * CYCLE
            points += [(change, values[cycle - 1]), (change + 100e-12, values[cycle])]
    pwl = " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points)
    return [f"v{name} {name}_request 0 pwl({pwl})",
            f"r{name} {name}_request {node} 1k"]


LOGIC_FLOP = """.subckt logic_flop vdd vss d clk q
xpd u d vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpc a clk u vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xnd a d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xne b a w vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc w clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpq qn b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq qn clk z vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnz z b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* output stage of a small standard cell
xout vdd vss qn q bench_inverter wn=0.65 wp=1
.ends logic_flop
"""


def preset_lines(count, vdd):
    """.ic of every q and count output, of gate and clear and of the gate's two flops."""
    nodes = [f"v(xcounter.taken)={vdd:g}", "v(xcounter.enable)=0"]
    for bit in range(BITS):
        one = count >> bit & 1
        nodes += [f"v(xcounter.q{bit})={(1 - one) * vdd:g}", f"v(count{bit})={one * vdd:g}"]
    return [".ic v(gate)=0 v(clear)=0", *(f".ic {node}" for node in nodes)]


def deck(corner, name, run):
    vdd = corner.vdd
    clear, gate, _ = levels(run.bursts)
    stop = FIRST_EDGE + len(clear) * CYCLE
    step = 1.0 / (STEPS_PER_CYCLE.get(corner.process, STEPS_DEFAULT) * run.tank)
    tank, mc = run.tank, run.mc
    counts = " ".join(f"count{bit}" for bit in reversed(range(BITS)))
    loads = [f"xlogic{bit} vdd 0 count{bit} read{bit} bench_inverter wn=0.42 wp=0.64" for bit in range(BITS)]
    vectors = ["v(pout)", "v(gate)", "v(clear)", "i(vcounter)"] + [f"v(count{bit})" for bit in range(BITS)]
    lines = [
        f"* frequency counter bench, {name} run at {corner.name}",
        corner.includes.rstrip(),
        BENCH_INVERTER,
        LOGIC_FLOP,
        f"vdd vdd 0 {vdd}",
        f"vcounter vdd_counter 0 {vdd}",
        "",
        "* tank",
        f"vp source_p 0 sin({vdd} {AMPLITUDE} {tank:g})",
        f"vn source_n 0 sin({vdd} {-AMPLITUDE} {tank:g})",
        f"rp source_p in_p {SOURCE_OHMS}",
        f"rn source_n in_n {SOURCE_OHMS}",
        "cwire_in_p in_p 0 4f",
        "cwire_in_n in_n 0 4f",
        "",
        "* divider input and prescaler, mc held",
        "xinput vdd 0 in_p in_n ck divider_input",
        "cwire_ck ck 0 1.5f",
        "xprescaler vdd 0 ck mc pout prescaler",
        f"vmc mc_source 0 {mc * vdd}",
        f"rmc mc_source mc {MC_OHMS}",
        "cwire_mc mc 0 2f",
        "* clock gates of the swallow counters and 20 um of wire, then 40 um on",
        "xcounters_load vdd 0 pout counters_spare bench_inverter wn=5 wp=8",
        "cwire_pout pout 0 6f",
        "",
        "* reference from a 50 Ohm line, pfd and sign flop loads",
        f"vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE - REF_EDGE / 2:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} "
        f"{CYCLE / 2 - REF_EDGE:.4e} {CYCLE:.4e})",
        f"rref ref_source ref_in {REF_OHMS}",
        "xref vdd 0 ref_in ref ref_buffer",
        "xpfd_load vdd 0 ref pfd_spare bench_inverter wn=1 wp=2",
        "xflop_load vdd 0 ref flop_spare bench_inverter wn=1 wp=2",
        "",
        "* gate and clear from flops of the logic on the reference",
        *pwl_source("gate", "gate_d", gate, vdd),
        *pwl_source("clear", "clear_d", clear, vdd),
        "xgate_flop vdd 0 gate_d ref gate logic_flop",
        "xclear_flop vdd 0 clear_d ref clear logic_flop",
        "",
        f"xcounter vdd_counter 0 pout gate clear {counts} freq_counter",
        "* inputs of the logic",
        *loads,
        "* count at the start",
        *preset_lines(run.preset, vdd),
        "",
        f".options {OPTIONS}",
        *spice.transient_control(step, stop, f"{name}.txt", vectors, save=True),
    ]
    return "\n".join(lines) + "\n"


def check_run(corner, name, wave, run):
    """Count errors, settling times, gates and the bits seen to rise and fall in one run."""
    vdd = corner.vdd
    time = wave["time"]
    lines = [wave[f"v(count{bit})"] for bit in range(BITS)]
    pin = measure.crossings(time, wave["v(pout)"], vdd / 2, "rise")
    rises = measure.crossings(time, wave["v(gate)"], vdd / 2, "rise")
    falls = measure.crossings(time, wave["v(gate)"], vdd / 2, "fall")
    if rises.size != len(run.bursts) or falls.size != len(run.bursts):
        raise MeasurementError(f"{name}: {rises.size} gates rose and {falls.size} fell, {len(run.bursts)} asked")
    _, _, spans = levels(run.bursts)

    errors = 0
    settles = []
    rising, falling = set(), set()
    held = run.preset
    for index, (burst, rise, fall) in enumerate(zip(run.bursts, rises, falls)):
        end = FIRST_EDGE + spans[index][1] * CYCLE - HOLD_LEAD
        if not rise < fall < fall + READ_DELAY < end:
            raise MeasurementError(f"{name}: burst {index} has its gate out of order")
        start = 0 if burst.clear else held
        if burst.clear:
            falling |= {bit for bit in range(BITS) if held >> bit & 1}
        fewest, most = freq_counter_measure.expected_range(pin, rise, fall, APERTURE)
        fewest, most = start + fewest, start + most
        before = freq_counter_measure.decode(freq_counter_measure.sample(time, lines, rise - CLEARED_LEAD), vdd)
        count = freq_counter_measure.decode(freq_counter_measure.sample(time, lines, fall + READ_DELAY), vdd)
        hold = freq_counter_measure.decode(freq_counter_measure.sample(time, lines, end), vdd)
        settles.append(freq_counter_measure.last_change(time, lines, vdd / 2, fall, end))

        errors += freq_counter_measure.count_errors([count], [(fewest, most)])
        errors += int(hold is None or hold != count)
        errors += int(before != start)
        up, down = freq_counter_measure.toggled_bits(start, fewest, BITS)
        rising |= up
        falling |= down
        held = hold if hold is not None else fewest

        phases = [(edge - pin[np.searchsorted(pin, edge) - 1]) * 1e12 for edge in (rise, fall)]
        print(f"# {name} burst {index}: before {before}, count {count}, held {hold}, expected {fewest} to {most}, "
              f"gate edges {phases[0]:.0f} and {phases[1]:.0f} ps after a pin edge", file=sys.stderr)
    return errors, settles, rising, falling, rises, falls


def main():
    corner = spice.corner_from_environment()
    errors = 0
    settles = []
    rising, falling = set(), set()
    power = None
    for name, run in RUNS.items():
        spice.run(deck(corner, name, run), name, corner.directory)
        wave = spice.read_wrdata(corner.directory / f"{name}.txt")
        wrong, settle, up, down, rises, falls = check_run(corner, name, wave, run)
        errors += wrong
        settles += settle
        rising |= up
        falling |= down
        if name == "high":
            longest = int(np.argmax(falls - rises))
            power = measure.average_power(wave["time"], wave["i(vcounter)"], corner.vdd,
                                          rises[longest] + POWER_SETTLE, falls[longest])
    every = set(range(BITS))
    if rising != every or falling != every:
        raise MeasurementError(f"the bursts never raise bits {sorted(every - rising)} "
                               f"or never drop bits {sorted(every - falling)}")

    spice.print_figures({
        "count_errors": errors,
        "settle_ns": max(settles) * 1e9,
        "power_mw": power * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"freq_counter bench: {error}", file=sys.stderr)
        sys.exit(1)
