import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from gincolt.measure import MeasurementError
from gincolt.spice import (SimulationError, corner_from_environment, print_figures, read_measures,
                           read_wrdata, run)

import dtc_measure
from model.loop import modulator

CYCLE = 10e-9
# the code moves after the slowest out edge of the drawn block (5.1 ns after in at ss, so
# 1.7 ns into the next cycle) and well inside the plate clear
CODE_TIME = 2.5e-9
CODE_EDGE = 100e-12
# bits are skewed by 10 ps, since coincident breakpoints of many sources stall ngspice
BIT_SKEW = 10e-12
CODE_RES = "1k"
# the code bus from the logic, 100 um a bit, and out's 50 um to the pfd and the sign flop
CODE_WIRE = "10f"
OUT_WIRE = "5f"
# in rises 1.6 ns after the plate clear is released
IN_TIME = 6.6e-9
IN_EDGE = 50e-12
# in falls just after the last code bit has moved, so that both events share the
# simulator's short steps
IN_HIGH = 6.1e-9
# the buffered reference rises as the cycle starts and falls halfway, so the plate clear
# spans the code change and ends 1.6 ns before in rises
REF_HIGH = 5e-9
REF_EDGE = 50e-12
VCO_PERIOD = 1.0 / 1.899e9
# the codes that the coder gives at N = 18.99, a fall of about 3 codes a cycle and a jump to the
# top every 100 cycles; 110 cycles hold two jumps
SEQUENCE_FRACTION = round(0.99 * 2 ** 16)
SEQUENCE_CYCLES = 110
BITS = 10
# a 200 ps step read code 1023 0.28 ps early at ff and code 0 on time, a bow of its own.
# At 100 ps every delay is within 0.1 ps of a run at 5 ps and reltol 1e-5.
MAX_STEP = 100e-12
OPTIONS = "reltol=1e-4 trtol=1 bypass=1"


def code_source(bit, codes, vdd):
    """PWL of one code bit: cycle k + 1 carries codes[k], cycle 0 repeats codes[0]."""
    levels = [(int(code) >> bit) & 1 for code in codes]
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = (k + 1) * CYCLE + CODE_TIME + bit * BIT_SKEW
            points.append((start, levels[k - 1] * vdd))
            points.append((start + CODE_EDGE, levels[k] * vdd))
    text = " ".join(f"{time * 1e12:.1f}p {value:g}" for time, value in points)
    return (f"vcode{bit} code_src{bit} 0 pwl({text})\nrcode{bit} code_src{bit} code{bit} {CODE_RES}\n"
            f"cwcode{bit} code{bit} 0 {CODE_WIRE}\n")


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


def deck(corner, codes, data_file):
    vdd = corner.vdd
    stop = (len(codes) + 1.5) * CYCLE
    sources = "".join(code_source(bit, codes, vdd) for bit in range(BITS))
    code_nets = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
    return f"""* dtc code-to-delay curve
{corner.includes}
vsupply vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}

* divider edge through an output stage like the counters'
vdivider divider 0 pulse(0 {vdd} {IN_TIME - 60e-12:.4e} {IN_EDGE:.3e} {IN_EDGE:.3e} {IN_HIGH - IN_EDGE:.4e} {CYCLE:.4e})
{inverter("stage1", "divider", "divider_b", 0.5, 1)}{inverter("stage2", "divider_b", "in", 1, 2)}
* buffered reference through a stage like the ref_buffer's output
vreference reference 0 pulse(0 {vdd} 0 {REF_EDGE:.3e} {REF_EDGE:.3e} {REF_HIGH - REF_EDGE:.4e} {CYCLE:.4e})
{inverter("refstage1", "reference", "reference_b", 1, 2)}{inverter("refstage2", "reference_b", "ref", 2, 4)}

{sources}
xdtc vdd_dtc 0 in ref {code_nets} out dtc
{load_lines()}.options method=trap {OPTIONS}
.control
set num_threads=1
save v(in) v(out) i(vdtc)
tran 1p {stop:.4e} 0 {MAX_STEP:.3e}
meas tran dtc_current avg i(vdtc) from={CYCLE:.4e} to={stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(in) v(out)
.endc
.end
"""


def measure_curve(corner, codes, name):
    data_file = f"{name}.dat"
    log = run(deck(corner, codes, data_file), name, corner.directory)
    waveform = read_wrdata(corner.directory / data_file)
    measures = read_measures(log)
    if "dtc_current" not in measures:
        raise SimulationError(f"{name}: the supply current was not measured")
    level = corner.vdd / 2
    starts, delays = dtc_measure.edge_delays(waveform["time"], waveform["v(in)"],
                                             waveform["v(out)"], level, 0.8 * CYCLE)
    keep = starts > CYCLE
    starts, delays = starts[keep], delays[keep]
    if delays.size != len(codes):
        raise MeasurementError(f"{delays.size} edges measured for {len(codes)} codes")
    power = -corner.vdd * measures["dtc_current"]
    return delays, power


def main(argv=None):
    parser = argparse.ArgumentParser(description="code-to-delay curve of the dtc")
    parser.add_argument("--no-sequence", action="store_true",
                        help="the staircase alone, without the N = 18.99 code sequence")
    args = parser.parse_args(argv)
    corner = corner_from_environment()
    codes = np.arange(2 ** BITS)
    delays, power = measure_curve(corner, codes, "dtc_curve")
    delays_ps = delays * 1e12

    used = dtc_measure.codes_used(delays_ps, VCO_PERIOD * 1e12)
    deviation, slope = dtc_measure.line_deviation(delays_ps[:used])

    # the same codes in the order that lock gives them, against the staircase: what a code
    # keeps of the code before it
    figures = {}
    if not args.no_sequence:
        gain_word = round(64 * VCO_PERIOD * 1e12 / slope)
        sequence = np.array([code for _, code in modulator(SEQUENCE_FRACTION, gain_word, SEQUENCE_CYCLES)])
        sequence_delays, _ = measure_curve(corner, sequence, "dtc_sequence")
        figures["sequence_difference_ps"] = dtc_measure.sequence_difference(sequence, sequence_delays * 1e12,
                                                                           delays_ps)

    curve = np.column_stack([codes, delays_ps])
    np.savetxt(corner.directory / "dtc_curve.csv", curve, delimiter=",", fmt=["%d", "%.4f"],
               header="code,delay_ps", comments="")

    print_figures({
        "span_ps": dtc_measure.span(delays_ps),
        "step_max_ps": dtc_measure.step_max(delays_ps),
        "inl_ps": float(np.max(np.abs(deviation))),
        "inl_fundamental_ps": dtc_measure.fundamental(deviation),
        "gain_ps_per_code": slope,
        "codes_used": float(used),
        "delay_code0_ps": float(delays_ps[0]),
        "power_mw": power * 1e3,
        **figures,
    })


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"dtc: {error}", file=sys.stderr)
        sys.exit(1)
