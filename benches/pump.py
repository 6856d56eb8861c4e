import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt.measure import MeasurementError, crossings, frequency, gain
from gincolt.spice import SimulationError, corner_from_environment, print_figures, read_wrdata, run
from pump_measure import (control_voltage, pulse_widths, sample, spur_dbc, static_cycles, tone_amplitude,
                          window_edge, worst_mismatch_pct, zero_charge_offset)

ROOT = Path(__file__).resolve().parents[1]
F_REF = 100e6
PERIOD = 1.0 / F_REF
FIRST_EDGE = 1e-9
PRESET_OPEN = 0.4e-9
CYCLES = 4
# a 10 ps step moves the static error by under 1 ps against 5 ps and halves the run
MAX_STEP = "10p"
WINDOW = (0.40, 1.30)
VCTRL_NOMINAL = 0.85
VCTRL_TOLERANCE = 0.01

# the fb source is delayed by this much so that its edge reaches the detector near ref's at typical
FB_DELAY = 158e-12

# static error runs, each a warm-up and a measured cycle at either end of a pair of fb delays
STATIC_SPAN = 16e-12
STATIC_REACH = 4e-12
STATIC_RUNS = 3
STATIC_LEAD = 1e-9
# first pair's centre beyond FB_DELAY, by process and by vctrl, where the mean sample locks
STATIC_PLACEMENT = {"tt": -2e-12, "ss": 14e-12, "ff": -20e-12}
STATIC_PLACEMENT_VCTRL = ((0.45, 0.85, 1.25), (10e-12, 0.0, -3e-12))

# the zero-charge point depends on the ratio of C1 to C2 alone, and both are cap_mim_m3_1
C1 = 135e-12
C2 = 6.8e-12

# window search over the edge offset at the detector, to about 16 ps
WINDOW_SEARCH = (0.2e-9, 2.2e-9)
WINDOW_EDGE = 2.5e-9
WINDOW_STEPS = 7
WINDOW_READ = 3.5e-9

# vco gain at the middle band, both runs on one fixed step of 1/50 of a 1.86 GHz period
VCO_BAND = 4
VCO_POINTS = (0.80, 0.90)
VCO_STEP = 1 / (50 * 1.86e9)
VCO_SETTLE = 14e-9
VCO_WINDOW = 12e-9


def circuit(corner, vctrl, first_edge, fb_source=None):
    if fb_source is None:
        fb_source = f"pulse(0 {{vdd}} {{{first_edge - 150e-12}+off}} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})"
    return f"""{corner.includes}
.param off=0
* gmin stepping fails in many runs of these decks and costs about a second, so source stepping is tried first
.options method=trap gminsteps=0
vdd vdd 0 {{vdd}}

* bias block, its unused outputs into the diodes of their consumers
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xddet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ref through the reference buffer from a 50 Ohm source with 300 ps edges
vref refsrc 0 pulse(0 {{vdd}} {first_edge - 150e-12} 300p 300p {PERIOD / 2 - 300e-12} {PERIOD})
rref refsrc refin 50
xrefbuf vdd 0 refin ref ref_buffer

* fb through an inverter pair, as the delay line drives it
vfb fbsrc 0 {fb_source}
xfbn1 fbmid fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1 fbmid fbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2 fb fbmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbp2 fb fbmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase detector with the logic's input on wide, pump at trim 01 and filter with no hold
xpfd vdd 0 ref fb up upb dn dnb wide pfd
xwiden widebar wide 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xwidep widebar wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp vdd 0 up upb dn dnb vdd 0 vdd ib_cp ib_amp vctrl charge_pump
xlf vdd vctrl 0 vlo vmid vhi 0 0 loop_filter

* vctrl preset through a transmission gate that opens before the first edge
* an .ic on the floating filter nodes was lost in some slow-corner samples, where ngspice fell back to source stepping
vpreset preset 0 {vctrl}
vhold hold 0 pwl(0 {{vdd}} {PRESET_OPEN - 100e-12} {{vdd}} {PRESET_OPEN} 0)
vholdb holdb 0 pwl(0 0 {PRESET_OPEN - 100e-12} 0 {PRESET_OPEN} {{vdd}})
xpresetn preset hold vctrl 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpresetp preset holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
"""


def control_block(body):
    return f""".control
set wr_singlescale
set wr_vecnames
{body}.endc
"""


def transient_deck(corner, vctrl, first_edge, offset, name, stop, step):
    body = f"""alterparam off={offset:.6g}
reset
tran 1p {stop:.6g} 0 {step}
wrdata {name}.dat v(ref) v(fb) v(up) v(dn) v(wide) v(vctrl) v(xlf.vint)
"""
    return circuit(corner, vctrl, first_edge) + control_block(body)


def static_deck(corner, vctrl, delays, name, stop):
    """One fb edge a cycle, each cycle's edge at its own delay."""
    points = ["0 0"]
    for cycle, delay in enumerate(delays):
        rise = FIRST_EDGE - 150e-12 + cycle * PERIOD + delay
        points += [f"{rise:.6g} 0", f"{rise + 100e-12:.6g} {{vdd}}", f"{rise + PERIOD / 2:.6g} {{vdd}}",
                   f"{rise + PERIOD / 2 + 100e-12:.6g} 0"]
    vectors = "v(ref) v(fb) v(vctrl) v(xlf.vint)"
    body = f"""save {vectors}
tran 1p {stop:.6g} 0 {MAX_STEP}
wrdata {name}.dat {vectors}
"""
    return circuit(corner, vctrl, FIRST_EDGE, "pwl(" + " ".join(points) + ")") + control_block(body)


def currents_deck(corner):
    sweep = f"dc vforce {WINDOW[0]} {WINDOW[1] + 1e-6} 0.05\n"
    body = (f"alter vupdc = {corner.vdd}\nalter vupbdc = 0\n"
            + sweep + "wrdata up.dat i(vforce)\n"
            + f"alter vupdc = 0\nalter vupbdc = {corner.vdd}\nalter vdndc = {corner.vdd}\nalter vdnbdc = 0\n"
            + sweep + "wrdata dn.dat -i(vforce)\n")
    return f"""{corner.includes}
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xddet ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vupdc updc 0 0
vupbdc upbdc 0 {{vdd}}
vdndc dndc 0 0
vdnbdc dnbdc 0 {{vdd}}
vforce force 0 {VCTRL_NOMINAL}
xcp vdd 0 updc upbdc dndc dnbdc vdd 0 vdd ib_cp ib_amp force charge_pump
""" + control_block(body)


def vco_deck(corner):
    vdd = corner.vdd
    bits = [(VCO_BAND >> k) & 1 for k in (2, 1, 0)]
    control = []
    for index, vctrl in enumerate(VCO_POINTS):
        control += [f"alter vvctrl dc = {vctrl}",
                    f"tran {VCO_STEP:.6g} {VCO_SETTLE + VCO_WINDOW:.6g} {VCO_SETTLE:.6g} {VCO_STEP:.6g}",
                    f"wrdata vco{index}.dat v(tank_p) v(tank_n)", "destroy all"]
    return f"""{corner.includes}.include {ROOT / 'spice' / 'vco.sp'}
.options method=trap
vdd vdd 0 {vdd}
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvctrl vctrl 0 {VCO_POINTS[0]}
vband2 band2 0 {vdd * bits[0]}
vband1 band1 0 {vdd * bits[1]}
vband0 band0 0 {vdd * bits[2]}
xvco vdd 0 vctrl band2 band1 band0 vdd vdd ib_vco ib_buf ib_det vdd tank_p tank_n lo_p lo_n amp_high amp_low vco
* divider input and lo load as the vco bench takes them
c_divider_p tank_p 0 20f
c_divider_n tank_n 0 20f
c_lo_p lo_p 0 150f
c_lo_n lo_n 0 150f
.ic v(tank_p)={vdd + 0.1} v(tank_n)={vdd - 0.1}
""" + control_block("\n".join(control) + "\n")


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
    """Edge offset (fb minus ref) at zero net charge a cycle, and the fb source delay that gives it.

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
        run(transient_deck(corner, VCTRL_NOMINAL, WINDOW_EDGE, delay, name, stop, MAX_STEP), f"pump_{name}", folder)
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


def nominal(corner, folder):
    figures = {}

    run(currents_deck(corner), "pump_currents", folder)
    up = read_wrdata(folder / "up.dat")
    dn = read_wrdata(folder / "dn.dat")
    vctrl = up["v-sweep"]
    up_ua = 1e6 * up["i(vforce)"]
    dn_ua = 1e6 * dn["-i(vforce)"]
    figures["up_ua"] = float(sample(vctrl, up_ua, VCTRL_NOMINAL)[0])
    figures["dn_ua"] = float(sample(vctrl, dn_ua, VCTRL_NOMINAL)[0])
    figures["mismatch_pct"] = worst_mismatch_pct(up_ua, dn_ua)

    # sign: positive when the fb edge comes after the ref edge
    zero, delay = static_error(corner, VCTRL_NOMINAL, folder)
    figures["static_phase_error_ps"] = 1e12 * zero

    # the pulse widths bend where ref and fb swap order, so they are read from a run at the lock point
    stop = FIRST_EDGE + (CYCLES - 1) * PERIOD + 0.5e-9
    run(transient_deck(corner, VCTRL_NOMINAL, FIRST_EDGE, delay, "lock", stop, MAX_STEP), "pump_lock", folder)
    lock = read_wrdata(folder / "lock.dat")

    ref, _ = edge_times(lock, corner.vdd, CYCLES)
    level = 0.5 * corner.vdd
    up_widths = pulse_widths(lock["time"], lock["v(up)"], level, ref[1] - 1e-9)
    dn_widths = pulse_widths(lock["time"], lock["v(dn)"], level, ref[1] - 1e-9)
    count = CYCLES - 1
    figures["reset_delay_ps"] = 1e12 * float(np.mean(np.minimum(up_widths[:count], dn_widths[:count])))
    ripple = tone_amplitude(lock["time"], lock["v(vctrl)"], F_REF, ref[1] - 1e-9, CYCLES - 2)
    figures["vctrl_ripple_mv"] = 1e3 * ripple

    widths = [window_width(corner, folder, side) for side in ("up", "dn")]

    run(vco_deck(corner), "pump_vco", folder)
    frequencies = []
    for index in range(len(VCO_POINTS)):
        wave = read_wrdata(folder / f"vco{index}.dat")
        frequencies.append(frequency(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], 0.0))
    kvco = gain(VCO_POINTS, frequencies)
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["ref_spur_dbc"] = spur_dbc(kvco, ripple, F_REF)
    print_figures(figures)
    # both sides are judged, so each is printed under the one name
    for width in widths:
        print_figures({"window_ns": 1e9 * width})


def main():
    corner = corner_from_environment()
    vctrl = control_voltage(WINDOW)
    if vctrl is None:
        nominal(corner, corner.directory)
    else:
        zero, _ = static_error(corner, vctrl, corner.directory)
        print_figures({"static_phase_error_ps": 1e12 * zero})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
