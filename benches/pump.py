import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt.measure import MeasurementError, crossings, frequency
from gincolt.spice import SimulationError, corner_from_environment, print_figures, read_wrdata, run
import static_phase
from pump_measure import (control_voltage, largest_gain, loop_margins, open_loop_pump, pulse_widths, recovery_time,
                          sample, spur_dbc, static_cycles, tone_amplitude, window_edge, window_mismatch_pct,
                          zero_charge_offset)

ROOT = Path(__file__).resolve().parents[1]
F_REF = 100e6
PERIOD = 1.0 / F_REF
FIRST_EDGE = 1e-9
PRESET_OPEN = 0.4e-9
CYCLES = 4
# the pulse decks step by the truncation error at a tenth of the default reltol, which follows
# each edge closely and strides between them; in a sampled run at ff the static error came within
# 0.01 ps of a 1 ps fixed step, where a 10 ps fixed step was 0.9 ps off, in 40% less time
PULSE_STEP = "50p"
PULSE_OPTIONS = "reltol=1e-4"
WINDOW = (0.40, 1.30)
VCTRL_NOMINAL = 0.85
VCTRL_TOLERANCE = 0.01

# the fb source is delayed by this much so that its edge reaches the detector near ref's at typical
FB_DELAY = 158e-12

# the static phase error is judged with fb from the drawn DTC (static_phase.py); the runs below
# only place this deck's own lock point, for its pulse, ripple and recovery decks, with fb from an
# inverter pair. Each is a warm-up and a measured cycle at either end of a pair of fb delays
STATIC_SPAN = 16e-12
STATIC_REACH = 4e-12
STATIC_RUNS = 3
STATIC_LEAD = 1e-9
# first pair's centre beyond FB_DELAY, by process and by vctrl, where the mean sample locks
STATIC_PLACEMENT = {"tt": -2e-12, "ss": 14e-12, "ff": -20e-12}
STATIC_PLACEMENT_VCTRL = ((0.45, 0.85, 1.25), (10e-12, 0.0, -3e-12))

# nominal values serve, because the zero-charge point depends on the ratio of C1 to C2 alone: both are
# cap_mim_m3_1 cells of nearly one size (75 of 29.85 um and 4 of 29 um), so a corner scales them together
C1 = 135e-12
C2 = 6.8e-12

# window search over the edge offset at the detector, to about 16 ps
WINDOW_SEARCH = (0.2e-9, 2.2e-9)
WINDOW_EDGE = 2.5e-9
WINDOW_STEPS = 7
WINDOW_READ = 3.5e-9

# largest vco gain, all runs on one fixed step of 1/50 of a 1.86 GHz period
# the top band of each half of the bank is the steepest everywhere in the window (77.5 MHz/V in band 3 and
# 76.1 in band 7 at typical, against 66.8 in band 4), and its hump lies between 0.65 and 1.05 V
VCO_BANDS = (3, 7)
VCO_POINTS = (0.75, 0.90, 1.05)
VCO_STEP = 1 / (50 * 1.86e9)
VCO_SETTLE = 14e-9
VCO_WINDOW = 12e-9
SPUR_VCTRL = (0.45, 0.85, 1.25)

TRIMS = ((0, 0), (0, 1), (1, 0), (1, 1))
NOMINAL_TRIM = (1, 0)
OVERDRIVE = 1.5

# replica loop, broken by a series source between the replica node and the transconductor's gates
LOOP_VCTRL = (0.40, 0.85, 1.30)
LOOP_SWEEP = "dec 20 10 1e9"

# recovery runs, with the detector idle except in the enable run
# 1 mV at the replica node moves the trim by about 0.5 to 1.5% of the down current at typical
RECOVERY_TOLERANCE = 1e-3
RECOVERY_HOLD = 40e-9
RECOVERY_EVENT = 60e-9
RECOVERY_STOP = 660e-9
# the detector's pulses make the enable run the slow one, and the mirrors stay biased through it
ENABLE_STOP = 360e-9
RECOVERY_STEP = "100p"


def trim_levels(trim, vdd):
    return f"{vdd * trim[0]:.6g}", f"{vdd * trim[1]:.6g}"


def circuit(corner, vctrl, first_edge, fb_source=None, ref_source=None, controls=None, extra="", offset=0.0):
    """The detector, pump and filter deck, its default fb source delayed by offset; controls gives the pump's en,
    trim1 and trim0 and the filter's hold1 and hold0 as source values, and the preset gate's own hold and holdb."""
    if fb_source is None:
        fb_source = f"pulse(0 {{vdd}} {{{first_edge - 150e-12}+off}} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})"
    if ref_source is None:
        ref_source = f"pulse(0 {{vdd}} {first_edge - 150e-12} 300p 300p {PERIOD / 2 - 300e-12} {PERIOD})"
    sources = {"en": "{vdd}", "trim1": "{vdd}", "trim0": "0", "hold1": "0", "hold0": "0",
               "hold": f"pwl(0 {{vdd}} {PRESET_OPEN - 100e-12} {{vdd}} {PRESET_OPEN} 0)",
               "holdb": f"pwl(0 0 {PRESET_OPEN - 100e-12} 0 {PRESET_OPEN} {{vdd}})"}
    sources.update(controls or {})
    return f"""{corner.includes}
.param off={offset:.6g}
* gmin stepping fails in many runs of these decks and costs about a second, so source stepping is tried first
.options method=trap gminsteps=0
vdd vdd 0 {{vdd}}

* bias block, its unused outputs into the diodes of their consumers
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xddet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ref through the reference buffer from a 50 Ohm source with 300 ps edges
vref refsrc 0 {ref_source}
rref refsrc refin 50
xrefbuf vdd 0 refin ref ref_buffer

* fb through an inverter pair, as the delay line drives it
vfb fbsrc 0 {fb_source}
xfbn1 fbmid fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1 fbmid fbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2 fb fbmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbp2 fb fbmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase detector with the logic's input on wide, pump at trim 10 and filter with no hold unless asked
xpfd vdd 0 ref fb up upb dn dnb wide pfd
xwiden widebar wide 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xwidep widebar wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ven en 0 {sources["en"]}
vtrim1 trim1 0 {sources["trim1"]}
vtrim0 trim0 0 {sources["trim0"]}
vhold1 hold1 0 {sources["hold1"]}
vhold0 hold0 0 {sources["hold0"]}
xcp vdd 0 up upb dn dnb en trim1 trim0 ib_cp ib_amp vctrl charge_pump
xlf vdd vctrl 0 vlo vmid vhi hold1 hold0 loop_filter

* vctrl preset through a transmission gate that opens before the first edge
* an .ic on the floating filter nodes was lost in some slow-corner samples, where ngspice fell back to source stepping
vpreset preset 0 {vctrl}
vhold hold 0 {sources["hold"]}
vholdb holdb 0 {sources["holdb"]}
xpresetn preset hold vctrl 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpresetp preset holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
{extra}"""


def control_block(body):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}.endc
"""


def transient_deck(corner, vctrl, first_edge, offset, name, stop, step):
    body = f"""option {PULSE_OPTIONS}
tran 1p {stop:.6g} 0 {step}
wrdata {name}.dat v(ref) v(fb) v(up) v(dn) v(wide) v(vctrl) v(xlf.vint)
"""
    return circuit(corner, vctrl, first_edge, offset=offset) + control_block(body)


def static_deck(corner, vctrl, delays, name, stop):
    """One fb edge a cycle, each cycle's edge at its own delay."""
    points = ["0 0"]
    for cycle, delay in enumerate(delays):
        rise = FIRST_EDGE - 150e-12 + cycle * PERIOD + delay
        points += [f"{rise:.6g} 0", f"{rise + 100e-12:.6g} {{vdd}}", f"{rise + PERIOD / 2:.6g} {{vdd}}",
                   f"{rise + PERIOD / 2 + 100e-12:.6g} 0"]
    vectors = "v(ref) v(fb) v(vctrl) v(xlf.vint)"
    body = f"""save {vectors}
option {PULSE_OPTIONS}
tran 1p {stop:.6g} 0 {PULSE_STEP}
wrdata {name}.dat {vectors}
"""
    return circuit(corner, vctrl, FIRST_EDGE, "pwl(" + " ".join(points) + ")") + control_block(body)


def currents_deck(corner):
    """Idle supply at vctrl 0.85 V, and up and down currents over the window and up to the overdrive, at every trim."""
    sweep = f"dc vforce {WINDOW[0]} {OVERDRIVE + 1e-6} 0.05\n"
    body = ""
    for trim in TRIMS:
        name = f"{trim[0]}{trim[1]}"
        levels = trim_levels(trim, corner.vdd)
        body += (f"alter vtrim1 = {levels[0]}\nalter vtrim0 = {levels[1]}\n"
                 f"alter vupdc = 0\nalter vupbdc = {corner.vdd}\nalter vdndc = 0\nalter vdnbdc = {corner.vdd}\n"
                 f"op\nlet supply{name} = -i(vddcp)\nprint supply{name}\n"
                 + f"alter vupdc = {corner.vdd}\nalter vupbdc = 0\n"
                 + sweep + f"wrdata up{name}.dat i(vforce)\n"
                 + f"alter vupdc = 0\nalter vupbdc = {corner.vdd}\nalter vdndc = {corner.vdd}\nalter vdnbdc = 0\n"
                 + sweep + f"wrdata dn{name}.dat -i(vforce)\n")
    return f"""{corner.includes}
vdd vdd 0 {{vdd}}
vddcp vddcp 0 {{vdd}}
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xddet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vupdc updc 0 0
vupbdc upbdc 0 {{vdd}}
vdndc dndc 0 0
vdnbdc dnbdc 0 {{vdd}}
vtrim1 trim1 0 {{vdd}}
vtrim0 trim0 0 0
vforce force 0 {VCTRL_NOMINAL}
xcp vddcp 0 updc upbdc dndc dnbdc vdd trim1 trim0 ib_cp ib_amp force charge_pump
""" + control_block(body)


def loop_deck(corner):
    body = ""
    for trim in TRIMS:
        levels = trim_levels(trim, corner.vdd)
        body += f"alter vtrim1 = {levels[0]}\nalter vtrim0 = {levels[1]}\n"
        for index, vctrl in enumerate(LOOP_VCTRL):
            body += (f"alter vforce = {vctrl}\nac {LOOP_SWEEP}\nlet loop = -v(xcp.rmid)/v(xcp.rsense)\n"
                     f"let loop_re = real(loop)\nlet loop_im = imag(loop)\n"
                     f"wrdata loop{trim[0]}{trim[1]}_{index}.dat loop_re loop_im\n")
    return f"""{corner.includes}{open_loop_pump(corner.netlist)}
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xddet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vtrim1 trim1 0 {{vdd}}
vtrim0 trim0 0 0
vforce force 0 {VCTRL_NOMINAL}
xcp vdd 0 0 vdd 0 vdd vdd trim1 trim0 ib_cp ib_amp force charge_pump_open
""" + control_block(body)


def vco_deck(corner):
    vdd = corner.vdd
    control = []
    for band in VCO_BANDS:
        bits = [(band >> k) & 1 for k in (2, 1, 0)]
        control += [f"alter vband2 dc = {vdd * bits[0]}", f"alter vband1 dc = {vdd * bits[1]}",
                    f"alter vband0 dc = {vdd * bits[2]}"]
        for index, vctrl in enumerate(VCO_POINTS):
            control += [f"alter vvctrl dc = {vctrl}",
                        f"tran {VCO_STEP:.6g} {VCO_SETTLE + VCO_WINDOW:.6g} {VCO_SETTLE:.6g} {VCO_STEP:.6g}",
                        f"wrdata vco{band}_{index}.dat v(tank_p) v(tank_n)", "destroy all"]
    return f"""{corner.includes}.include {ROOT / 'spice' / 'vco.sp'}
.options method=trap
vdd vdd 0 {vdd}
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvctrl vctrl 0 {VCO_POINTS[0]}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xvco vdd 0 vctrl band2 band1 band0 vdd vdd ib_vco ib_buf ib_det vdd tank_p tank_n lo_p lo_n amp_high amp_low vco
* divider input and lo load as the vco bench takes them
c_divider_p tank_p 0 20f
c_divider_n tank_n 0 20f
c_lo_p lo_p 0 150f
c_lo_n lo_n 0 150f
.ic v(tank_p)={vdd + 0.1} v(tank_n)={vdd - 0.1}
""" + control_block("\n".join(control) + "\n")


def recovery_deck(corner, name, vctrl, controls, stop, fb_source=None, ref_source=None, extra=""):
    body = f"""save v(vctrl) v(xcp.rmid)
tran 1p {stop:.6g} 0 {RECOVERY_STEP}
wrdata {name}.dat v(vctrl) v(xcp.rmid)
"""
    return circuit(corner, vctrl, FIRST_EDGE, fb_source, ref_source, controls, extra) + control_block(body)


def step_source(before, after, time):
    """A level that moves from before to after in 100 ps at time."""
    return f"pwl(0 {before} {time - 100e-12:.6g} {before} {time:.6g} {after})"


def recovery(corner, folder, name, vctrl, controls, fb_source=None, ref_source=None, extra="", stop=RECOVERY_STOP):
    """Time from RECOVERY_EVENT until the replica node is back at its settled distance from vctrl.

    The distance is read once a cycle, STATIC_LEAD before each ref edge, where the detector's pulses of
    a run in lock have spread from C2 into C1."""
    run(recovery_deck(corner, name, vctrl, controls, stop, fb_source, ref_source, extra), f"pump_{name}", folder)
    wave = read_wrdata(folder / f"{name}.dat")
    strobes = np.arange(FIRST_EDGE - STATIC_LEAD, stop, PERIOD)
    error = sample(wave["time"], wave["v(xcp.rmid)"] - wave["v(vctrl)"], strobes)
    return recovery_time(strobes, error, RECOVERY_EVENT, RECOVERY_TOLERANCE, RECOVERY_HOLD), wave


def recoveries(corner, folder, lock_delay):
    """The replica loop's recovery from an overdrive, from en rising and from a trim step.

    The overdrive holds vctrl at 1.5 V through an ideal switch while the filter's own hold keeps C1 at vhi,
    with the detector idle and the pump enabled. Both let go together, and vctrl falls back through R1.
    en rises with the detector in lock. The trim steps between 00 and 11 both ways with vctrl held by the
    filter's preset at vmid (the bench's own gate stays open), so the pump is disabled, as it must be while
    hold is not 00."""
    vdd = corner.vdd
    idle = "0"
    figures = {}

    release_low = step_source(f"{vdd}", "0", RECOVERY_EVENT)
    release_high = step_source("0", f"{vdd}", RECOVERY_EVENT)
    controls = {"hold1": release_low, "hold0": release_low, "hold": "0", "holdb": f"{vdd}"}
    force = f"""vforce force 0 {OVERDRIVE}
vforcegate forcegate 0 {release_low}
sforce force vctrl forcegate 0 force_switch
.model force_switch sw(vt={0.5 * vdd} vh=0 ron=1 roff=1e12)
"""
    time, wave = recovery(corner, folder, "overdrive", OVERDRIVE, controls, idle, idle, force)
    settled = float(wave["v(vctrl)"][-1])
    if settled > WINDOW[1]:
        raise MeasurementError(f"vctrl stays at {settled:.3f} V after the overdrive")
    figures["overdrive_recovery_ns"] = 1e9 * time

    lock = f"pulse(0 {{vdd}} {FIRST_EDGE - 150e-12 + lock_delay:.6g} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})"
    time, _ = recovery(corner, folder, "enable", VCTRL_NOMINAL, {"en": release_high}, lock, None,
                       stop=ENABLE_STOP)
    figures["enable_recovery_ns"] = 1e9 * time

    held = {"en": "0", "hold1": f"{vdd}", "hold0": "0", "hold": "0", "holdb": f"{vdd}"}
    times = []
    for before, after in ((TRIMS[0], TRIMS[-1]), (TRIMS[-1], TRIMS[0])):
        controls = dict(held)
        for bit, key in enumerate(("trim1", "trim0")):
            controls[key] = step_source(f"{vdd * before[bit]}", f"{vdd * after[bit]}", RECOVERY_EVENT)
        name = f"trim{before[0]}{before[1]}to{after[0]}{after[1]}"
        time, _ = recovery(corner, folder, name, VCTRL_NOMINAL, controls, idle, idle)
        times.append(time)
    figures["trim_recovery_ns"] = 1e9 * max(times)
    return figures


def edge_times(wave, vdd, count):
    """Reference and feedback edges at the phase detector's inputs, the first count of each."""
    level = 0.5 * vdd
    ref = crossings(wave["time"], wave["v(ref)"], level, "rise")
    fb = crossings(wave["time"], wave["v(fb)"], level, "rise")
    if ref.size < count or fb.size < count:
        raise MeasurementError(f"{ref.size} ref and {fb.size} fb edges, {count} needed")
    return ref[:count], fb[:count]


def first_placement(process, vctrl):
    """fb source delay for the centre of the first pair of a static error run."""
    points, shifts = STATIC_PLACEMENT_VCTRL
    return FB_DELAY + STATIC_PLACEMENT.get(process, 0.0) + float(np.interp(vctrl, points, shifts))


def static_error(corner, vctrl, folder):
    """Edge offset (fb minus ref) at zero net charge a cycle on this deck, and the fb source delay that gives it.

    Each run holds the fb delay for two cycles at each end of a pair, and the second cycle of each is
    measured. The pump keeps some memory of its last cycle's charge (the replica amplifier follows the
    step on vctrl), so a measured cycle must follow one at its own delay. A zero that lies farther from
    the pair than STATIC_REACH is run again with a pair centred on it."""
    stop = FIRST_EDGE + 4 * PERIOD - STATIC_LEAD + 0.5e-9
    centre = first_placement(corner.process, vctrl)
    for index in range(STATIC_RUNS):
        pair = (centre - STATIC_SPAN / 2, centre + STATIC_SPAN / 2)
        name = f"static{index}"
        delays = [pair[0], pair[0], pair[1], pair[1]]
        run(static_deck(corner, vctrl, delays, name, stop), f"pump_{name}", folder)
        wave = read_wrdata(folder / f"{name}.dat")

        start = float(sample(wave["time"], wave["v(vctrl)"], FIRST_EDGE)[0])
        if abs(start - vctrl) > VCTRL_TOLERANCE:
            raise MeasurementError(f"vctrl starts at {start:.3f} V, not at {vctrl} V")
        offsets, charges = static_cycles(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(vctrl)"],
                                         wave["v(xlf.vint)"], 0.5 * corner.vdd, C2, C1, PERIOD, STATIC_LEAD,
                                         len(delays))
        offsets, charges = offsets[1::2], charges[1::2]
        zero = zero_charge_offset(offsets, charges, 10 * STATIC_SPAN)
        centre = pair[0] + zero - offsets[0]
        if offsets.min() - STATIC_REACH <= zero <= offsets.max() + STATIC_REACH:
            return zero, centre
    raise MeasurementError(f"no zero-charge point within {STATIC_REACH * 1e12:g} ps of a pair after {STATIC_RUNS} runs")


def window_width(corner, folder, side):
    """Edge offset beyond which wide is asserted, with ref leading (side up) or fb leading (side dn)."""
    stop = WINDOW_EDGE + WINDOW_SEARCH[1] + WINDOW_READ
    low, high = WINDOW_SEARCH
    level = 0.5 * corner.vdd
    offsets, states = [], []
    for index in range(WINDOW_STEPS):
        lag = 0.5 * (low + high)
        delay = FB_DELAY + (lag if side == "up" else -lag)
        name = f"window_{side}{index}"
        run(transient_deck(corner, VCTRL_NOMINAL, WINDOW_EDGE, delay, name, stop, PULSE_STEP), f"pump_{name}", folder)
        wave = read_wrdata(folder / f"{name}.dat")
        ref, fb = edge_times(wave, corner.vdd, 1)
        offset = float(fb[0] - ref[0]) if side == "up" else float(ref[0] - fb[0])
        wide = float(wave["v(wide)"][-1])
        if abs(wide - level) < 0.3 * corner.vdd:
            raise MeasurementError(f"wide rests at {wide:.3f} V, neither low nor high")
        offsets.append(offset)
        states.append(wide > level)
        if wide > level:
            high = lag
        else:
            low = lag
    return window_edge(offsets, states)


def currents(corner, folder):
    """Up and down currents over the window and beyond it, and the idle supply, at every trim."""
    log = run(currents_deck(corner), "pump_currents", folder)
    sweeps = {}
    for trim in TRIMS:
        name = f"{trim[0]}{trim[1]}"
        up = read_wrdata(folder / f"up{name}.dat")
        dn = read_wrdata(folder / f"dn{name}.dat")
        found = re.search(rf"^supply{name}\s*=\s*(\S+)", log, re.M)
        if found is None:
            raise MeasurementError(f"no supply current at trim {name} in the log")
        sweeps[trim] = (up["v-sweep"], 1e6 * up["i(vforce)"], 1e6 * dn["-i(vforce)"], 1e3 * float(found.group(1)))
    return sweeps


def replica_loop(corner, folder):
    """DC gain and phase margin of the replica loop at each trim and control voltage."""
    run(loop_deck(corner), "pump_loop", folder)
    margins = {}
    for trim in TRIMS:
        for index, vctrl in enumerate(LOOP_VCTRL):
            wave = read_wrdata(folder / f"loop{trim[0]}{trim[1]}_{index}.dat")
            margins[trim, vctrl] = loop_margins(wave["frequency"], wave["loop_re"] + 1j * wave["loop_im"])
    return margins


def nominal(corner, folder):
    figures = {}

    sweeps = currents(corner, folder)
    vctrl, up_ua, dn_ua, _ = sweeps[NOMINAL_TRIM]
    figures["up_ua"] = float(sample(vctrl, up_ua, VCTRL_NOMINAL)[0])
    figures["dn_ua"] = float(sample(vctrl, dn_ua, VCTRL_NOMINAL)[0])
    mismatches = {trim: window_mismatch_pct(*sweeps[trim][:3], WINDOW) for trim in TRIMS}
    figures["mismatch_pct"] = max(mismatches.values())
    # the bounded trim leaves the down current near 85% above the up source's compliance
    figures["overdrive_dn_pct"] = min(100 * float(sample(v, dn, OVERDRIVE)[0] / sample(v, dn, VCTRL_NOMINAL)[0])
                                      for v, _, dn, _ in sweeps.values())
    figures["supply_ma"] = max(supply for _, _, _, supply in sweeps.values())

    margins = replica_loop(corner, folder)
    figures["replica_gain_db"] = min(gain_db for gain_db, _, _ in margins.values())
    figures["replica_margin_deg"] = min(margin for _, _, margin in margins.values())

    # sign: positive when the fb edge comes after the ref edge
    figures["static_phase_error_ps"] = 1e12 * dtc_static_error(corner, VCTRL_NOMINAL, folder)
    ripples = []
    for vctrl in SPUR_VCTRL:
        zero, delay = static_error(corner, vctrl, folder)
        if vctrl == VCTRL_NOMINAL:
            lock_delay = delay

        # the pulse widths bend where ref and fb swap order, so they are read from a run at the lock point
        stop = FIRST_EDGE + (CYCLES - 1) * PERIOD + 0.5e-9
        name = f"lock{SPUR_VCTRL.index(vctrl)}"
        run(transient_deck(corner, vctrl, FIRST_EDGE, delay, name, stop, PULSE_STEP), f"pump_{name}", folder)
        lock = read_wrdata(folder / f"{name}.dat")
        ref, _ = edge_times(lock, corner.vdd, CYCLES)
        ripples.append(tone_amplitude(lock["time"], lock["v(vctrl)"], F_REF, ref[1] - 1e-9, CYCLES - 2))
        if vctrl == VCTRL_NOMINAL:
            level = 0.5 * corner.vdd
            up_widths = pulse_widths(lock["time"], lock["v(up)"], level, ref[1] - 1e-9)
            dn_widths = pulse_widths(lock["time"], lock["v(dn)"], level, ref[1] - 1e-9)
            count = CYCLES - 1
            figures["reset_delay_ps"] = 1e12 * float(np.mean(np.minimum(up_widths[:count], dn_widths[:count])))
    figures["vctrl_ripple_mv"] = 1e3 * max(ripples)

    figures.update(recoveries(corner, folder, lock_delay))

    widths = [window_width(corner, folder, side) for side in ("up", "dn")]

    run(vco_deck(corner), "pump_vco", folder)
    gains = []
    for band in VCO_BANDS:
        frequencies = []
        for index in range(len(VCO_POINTS)):
            wave = read_wrdata(folder / f"vco{band}_{index}.dat")
            frequencies.append(frequency(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], 0.0))
        gains.append(largest_gain(VCO_POINTS, frequencies))
    kvco = max(gains)
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["ref_spur_dbc"] = max(spur_dbc(kvco, ripple, F_REF) for ripple in ripples)
    print_figures(figures)
    # both sides are judged, so each is printed under the one name
    for width in widths:
        print_figures({"window_ns": 1e9 * width})
    for (trim, vctrl), (gain_db, crossover, margin) in sorted(margins.items()):
        print(f"# replica loop, trim {trim[0]}{trim[1]}, vctrl {vctrl:.2f} V: {gain_db:.1f} dB, "
              f"{crossover / 1e6:.2f} MHz, {margin:.1f} deg")
    for trim, mismatch in mismatches.items():
        print(f"# mismatch at trim {trim[0]}{trim[1]}: {mismatch:.2f}%")


def dtc_static_error(corner, vctrl, folder):
    """Static phase error at pump code 10 with fb from the drawn DTC and ref loaded as at the top level."""
    return static_phase.static_error(corner, vctrl, static_phase.PUMP_CODE, folder, prefix="dtc_static")


def main():
    corner = corner_from_environment()
    vctrl = control_voltage(WINDOW)
    if vctrl is None:
        nominal(corner, corner.directory)
    else:
        print_figures({"static_phase_error_ps": 1e12 * dtc_static_error(corner, vctrl, corner.directory)})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
