import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt.measure import MeasurementError
from gincolt.spice import (BENCH_INVERTER, SimulationError, corner_from_environment, print_figures,
                           read_wrdata, run)
from pump_measure import control_voltage, cycle_offsets, pump_charges, zero_charge_offset

F_REF = 100e6
PERIOD = 1.0 / F_REF
FIRST_EDGE = 4e-9
WINDOW = (0.40, 1.30)
OPTIONS = "reltol=1e-4"
MAX_STEP = "50p"

# ref from the crystal oscillator line, fb from the divider's output stage
REF_EDGE = 60e-12
DIVIDER_EDGE = 60e-12
# in falls 2 ns after ref, as the DTC bench times it
IN_FALL = 2e-9

# the first cycle starts the pump from rest and a step of the offset settles within one cycle,
# so each offset is held for two cycles and the second is read
FIRST_CYCLES = 2
SECOND_CYCLES = 2
READ_CYCLES = 1
SPAN = 30e-12
LEAD = 1e-9
# a zero this far beyond the pair is run again, centred on it
REACH = 15e-12
RUNS = 3

# divider source to fb at the pfd minus ref source to ref at the pfd, at code 0, by process
PATH_DELAY = {"tt": 2.330e-9, "ss": 3.127e-9, "ff": 1.684e-9}
# first centre of the pair, near the zero-charge offset of the mean sample, by process and vctrl
PLACEMENT_VCTRL = (0.45, 0.85, 1.25)
PLACEMENT = {"tt": (6e-12, -9e-12, -15e-12), "ss": (11e-12, -6e-12, -14e-12),
             "ff": (2e-12, -14e-12, -20e-12)}

# code lines from the logic, 100 um a bit, out's 50 um to the pfd and the sign flop, and the
# logic's clock pin on ref
CODE_RES = "1k"
CODE_WIRE = "10f"
FB_WIRE = "5f"
CLOCK_PIN = "3f"
# sign flop at its centre trim
SIGN_TRIM = 128
PUMP_CODE = 2


def pump_code(environ=None):
    """The pump trim code that signoff asks for in SIGNOFF_CP_CODE, or code 10."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_CP_CODE")
    if text is None:
        return PUMP_CODE
    try:
        code = int(float(text))
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_CP_CODE is not a code: {text!r}") from error
    if code != float(text) or not 0 <= code <= 3:
        raise MeasurementError(f"SIGNOFF_CP_CODE {text} is not a pump code from 0 to 3")
    return code


def divider_source(edges, vdd):
    """PWL of the divider edge ahead of the two stages, one pulse an edge."""
    points = ["0 0"]
    for edge, fall in edges:
        points += [f"{edge - DIVIDER_EDGE / 2:.6g} 0", f"{edge + DIVIDER_EDGE / 2:.6g} {vdd}",
                   f"{fall - DIVIDER_EDGE / 2:.6g} {vdd}", f"{fall + DIVIDER_EDGE / 2:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, vctrl, code, edges, data, stop):
    vdd = corner.vdd
    trims = [f"{vdd if (SIGN_TRIM >> bit) & 1 else 0}" for bit in range(8)]
    sign_trims = "".join(f"vsign{bit} sign{bit} 0 {trims[bit]}\n" for bit in range(8))
    codes = "".join(f"rcode{bit} code{bit} 0 {CODE_RES}\nccode{bit} code{bit} 0 {CODE_WIRE}\n" for bit in range(10))
    code_nets = " ".join(f"code{bit}" for bit in reversed(range(10)))
    sign_nets = " ".join(f"sign{bit}" for bit in reversed(range(8)))
    vectors = "v(ref) v(fb) i(vhold)"
    return f"""* static phase error with fb from the dtc
{corner.includes}{BENCH_INVERTER}
.options method=trap gminsteps=0 {OPTIONS}
vdd vdd 0 {vdd}

* bias, its unused outputs into the diodes of their consumers
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xddet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ref through the reference buffer from a 50 Ohm line
vref refsrc 0 pulse(0 {vdd} {FIRST_EDGE - REF_EDGE / 2:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} {PERIOD / 2 - REF_EDGE:.6g} {PERIOD:.6g})
rref refsrc refin 50
xrefbuf vdd 0 refin ref ref_buffer
cclock ref 0 {CLOCK_PIN}

* divider edge through copies of the counters' buffer and output stage
vdiv divsrc 0 {divider_source(edges, vdd)}
xbuffer vdd 0 divsrc divb bench_inverter wn=0.5 wp=1
xdriver vdd 0 divb in bench_inverter wn=1.5 wp=3

* dtc at code 0 from the logic's code lines
{codes}xdtc vdd 0 in ref {code_nets} fb dtc
cwire fb 0 {FB_WIRE}

* sign flop at its centre trim
{sign_trims}xsign vdd 0 ref fb {sign_nets} early sign_flop

* phase detector with the logic's input on wide, and the pump into a held vctrl
xpfd vdd 0 ref fb up upb dn dnb wide pfd
xwiden widebar wide 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xwidep widebar wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtrim1 trim1 0 {vdd * (code >> 1)}
vtrim0 trim0 0 {vdd * (code & 1)}
xcp vdd 0 up upb dn dnb vdd trim1 trim0 ib_cp ib_amp vctrl charge_pump
vhold vctrl 0 {vctrl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 1p {stop:.6g} 0 {MAX_STEP}
wrdata {data} {vectors}
.endc
.end
"""


def schedule(process, pair):
    """fb edge of every cycle (source time, in's fall) and the cycles read at each offset of the pair."""
    path = PATH_DELAY[process]
    per_cycle = [pair[0]] * FIRST_CYCLES + [pair[1]] * SECOND_CYCLES
    edges = []
    for cycle, offset in enumerate(per_cycle):
        ref = FIRST_EDGE + cycle * PERIOD
        edges.append((ref + offset - path, ref + IN_FALL))
    groups = [list(range(FIRST_CYCLES - READ_CYCLES, FIRST_CYCLES)),
              list(range(len(per_cycle) - READ_CYCLES, len(per_cycle)))]
    return edges, groups


def static_error(corner, vctrl, code, folder, prefix="static"):
    """fb minus ref at the pfd's pins where the pump's net charge a cycle is zero."""
    centre = float(np.interp(vctrl, PLACEMENT_VCTRL, PLACEMENT[corner.process]))
    level = 0.5 * corner.vdd
    for index in range(RUNS):
        edges, groups = schedule(corner.process, (centre - SPAN / 2, centre + SPAN / 2))
        cycles = len(edges)
        stop = FIRST_EDGE + cycles * PERIOD - LEAD + 0.2e-9
        name = f"{prefix}{index}"
        run(deck(corner, vctrl, code, edges, f"{name}.dat", stop), f"static_phase_{name}", folder)
        wave = read_wrdata(folder / f"{name}.dat")
        measured, ref_edges = cycle_offsets(wave["time"], wave["v(ref)"], wave["v(fb)"], level, cycles, PERIOD)
        charges = pump_charges(wave["time"], wave["i(vhold)"], ref_edges - LEAD, ref_edges + PERIOD - LEAD)
        offsets = np.array([measured[group].mean() for group in groups])
        means = np.array([charges[group].mean() for group in groups])
        for offset, charge in zip(offsets, means):
            print(f"# run {index}: offset {offset * 1e12:.2f} ps, charge {charge * 1e15:.3f} fC")
        zero = zero_charge_offset(offsets, means, PERIOD / 2)
        if offsets.min() - REACH <= zero <= offsets.max() + REACH:
            return zero
        centre += zero - offsets.mean()
    raise MeasurementError(f"no zero-charge offset within {REACH * 1e12:g} ps of a pair after {RUNS} runs")


def main():
    corner = corner_from_environment()
    vctrl = control_voltage(WINDOW)
    if vctrl is None:
        raise MeasurementError("SIGNOFF_VCTRL is not set, and every row of this bench names its control voltage")
    code = pump_code()
    zero = static_error(corner, vctrl, code, corner.directory)
    print_figures({"static_phase_error_ps": 1e12 * zero})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"static_phase: {error}", file=sys.stderr)
        sys.exit(1)
