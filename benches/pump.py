import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt.measure import MeasurementError, crossings, frequency, gain
from gincolt.spice import SimulationError, corner_from_environment, print_figures, read_wrdata, run
from pump_measure import (charge_per_cycle, pulse_widths, sample, spur_dbc, tone_amplitude,
                          worst_mismatch_pct, zero_charge_offset)

ROOT = Path(__file__).resolve().parents[1]
F_REF = 100e6
PERIOD = 1.0 / F_REF
FIRST_EDGE = 2e-9
CYCLES = 6
OFFSETS_PS = (-40.0, 40.0)
WINDOW = (0.40, 1.30)
VCTRL_START = 0.85

# the zero-charge point depends on the ratio of C1 to C2 alone, and both are cap_mim_m3_1
C1 = 135e-12
C2 = 8.5e-12

# vco gain at the middle band, both runs on one fixed step of 1/50 of a 1.86 GHz period
VCO_BAND = 4
VCO_POINTS = (0.80, 0.90)
VCO_STEP = 1 / (50 * 1.86e9)
VCO_SETTLE = 14e-9
VCO_WINDOW = 12e-9


def circuit(corner):
    return f"""{corner.includes}
.param off=0
.options method=trap
vdd vdd 0 {{vdd}}

* bias block, its unused outputs into the diodes of their consumers
xbias vdd 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xdvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ref through the reference buffer from a 50 Ohm source with 300 ps edges
vref refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE - 150e-12} 300p 300p {PERIOD / 2 - 300e-12} {PERIOD})
rref refsrc refin 50
xrefbuf vdd 0 refin ref ref_buffer

* fb through an inverter pair, as the delay line drives it
vfb fbsrc 0 pulse(0 {{vdd}} {{{FIRST_EDGE - 150e-12}+off}} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
xfbn1 fbmid fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1 fbmid fbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2 fb fbmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbp2 fb fbmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase detector, pump at trim 01 and filter with no hold
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vdd 0 vdd ib_cp ib_amp vctrl charge_pump
xlf vdd vctrl 0 vlo vmid vhi 0 0 loop_filter
.ic v(vctrl)={VCTRL_START} v(xlf.vint)={VCTRL_START}
"""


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
xvco vdd 0 vctrl band2 band1 band0 ib_vco ib_buf vdd tank_p tank_n lo_p lo_n vco
* divider input and lo load as the vco bench takes them
c_divider_p tank_p 0 20f
c_divider_n tank_n 0 20f
c_lo_p lo_p 0 150f
c_lo_n lo_n 0 150f
.ic v(tank_p)={vdd + 0.1} v(tank_n)={vdd - 0.1}
""" + control_block("\n".join(control) + "\n")


def transient(offset_ps, name):
    stop = FIRST_EDGE + CYCLES * PERIOD + 1e-9
    return f"""alterparam off={offset_ps * 1e-12}
reset
tran 1p {stop} 0 5p
wrdata {name}.dat v(ref) v(fb) v(up) v(dn) v(vctrl) v(xlf.vint)
"""


def control_block(body):
    return f""".control
set wr_singlescale
set wr_vecnames
{body}.endc
"""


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
vupdc updc 0 0
vupbdc upbdc 0 {{vdd}}
vdndc dndc 0 0
vdnbdc dnbdc 0 {{vdd}}
vforce force 0 {VCTRL_START}
xcp vdd 0 updc upbdc dndc dnbdc vdd 0 vdd ib_cp ib_amp force charge_pump
""" + control_block(body)


def offsets_deck(corner):
    body = "".join(transient(offset, f"offset{index}") for index, offset in enumerate(OFFSETS_PS))
    return circuit(corner) + control_block(body)


def lock_deck(corner, offset_ps):
    return circuit(corner) + control_block(transient(offset_ps, "lock"))


def edge_times(wave, vdd):
    """Reference and feedback edges at the phase detector's inputs, first to last cycle."""
    level = 0.5 * vdd
    ref = crossings(wave["time"], wave["v(ref)"], level, "rise")
    fb = crossings(wave["time"], wave["v(fb)"], level, "rise")
    if ref.size < CYCLES or fb.size < CYCLES:
        raise MeasurementError(f"{ref.size} ref and {fb.size} fb edges, {CYCLES} needed")
    return ref[:CYCLES], fb[:CYCLES]


def offset_and_charge(wave, vdd):
    ref, fb = edge_times(wave, vdd)
    offset = float(np.mean(fb - ref))
    # sample each cycle 1 ns before its ref edge, past the first cycle's start-up
    times = ref[1:] - 1e-9
    charge = charge_per_cycle(wave["time"], wave["v(vctrl)"], wave["v(xlf.vint)"], C2, C1, times)
    return offset, charge


def main():
    corner = corner_from_environment()
    folder = corner.directory
    figures = {}

    run(currents_deck(corner), "pump_currents", folder)
    up = read_wrdata(folder / "up.dat")
    dn = read_wrdata(folder / "dn.dat")
    vctrl = up["v-sweep"]
    up_ua = 1e6 * up["i(vforce)"]
    dn_ua = 1e6 * dn["-i(vforce)"]
    figures["up_ua"] = float(sample(vctrl, up_ua, VCTRL_START)[0])
    figures["dn_ua"] = float(sample(vctrl, dn_ua, VCTRL_START)[0])
    figures["mismatch_pct"] = worst_mismatch_pct(up_ua, dn_ua)

    run(offsets_deck(corner), "pump_offsets", folder)
    offsets, charges = [], []
    for index in range(len(OFFSETS_PS)):
        offset, charge = offset_and_charge(read_wrdata(folder / f"offset{index}.dat"), corner.vdd)
        offsets.append(offset)
        charges.append(charge)
    source_offsets = np.asarray(OFFSETS_PS) * 1e-12
    # the source offset that lands the measured edge offset on the zero-charge point
    zero = zero_charge_offset(offsets, charges, PERIOD / 4)
    shift = float(np.mean(np.asarray(offsets) - source_offsets))

    run(lock_deck(corner, (zero - shift) * 1e12), "pump_lock", folder)
    lock = read_wrdata(folder / "lock.dat")
    offset, charge = offset_and_charge(lock, corner.vdd)
    # pair the lock run with a run whose charge has the other sign, the nearer one if both have
    other = [index for index in range(len(charges)) if np.sign(charges[index]) != np.sign(charge)] or range(len(charges))
    partner = min(other, key=lambda index: abs(offsets[index] - offset))
    # sign: positive when the fb edge comes after the ref edge
    figures["static_phase_error_ps"] = 1e12 * zero_charge_offset(
        [offsets[partner], offset], [charges[partner], charge], 20e-12)

    ref, _ = edge_times(lock, corner.vdd)
    level = 0.5 * corner.vdd
    up_widths = pulse_widths(lock["time"], lock["v(up)"], level, ref[1] - 1e-9)
    dn_widths = pulse_widths(lock["time"], lock["v(dn)"], level, ref[1] - 1e-9)
    figures["reset_delay_ps"] = 1e12 * float(np.mean(np.minimum(up_widths[:4], dn_widths[:4])))

    ripple = tone_amplitude(lock["time"], lock["v(vctrl)"], F_REF, ref[1] - 1e-9, CYCLES - 2)
    figures["vctrl_ripple_mv"] = 1e3 * ripple

    run(vco_deck(corner), "pump_vco", folder)
    frequencies = []
    for index in range(len(VCO_POINTS)):
        wave = read_wrdata(folder / f"vco{index}.dat")
        frequencies.append(frequency(wave["time"], wave["v(tank_p)"] - wave["v(tank_n)"], 0.0))
    kvco = gain(VCO_POINTS, frequencies)
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["ref_spur_dbc"] = spur_dbc(kvco, ripple, F_REF)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
