import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from gincolt.measure import MeasurementError, crossings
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


def circuit(corner):
    return f"""{corner.includes}
.param off=0
.options method=trap
vdd vdd 0 {{vdd}}

* bias currents from bench sources until the bias block is in the tree
iref vdd iref 20u
iamp vdd ibamp 20u
irefdc vdd irefdc 20u
iampdc vdd ibampdc 20u

* pump alone at a forced control voltage
vupdc updc 0 0
vupbdc upbdc 0 {{vdd}}
vdndc dndc 0 0
vdnbdc dnbdc 0 {{vdd}}
vforce force 0 {VCTRL_START}
xcpdc vdd 0 updc upbdc dndc dnbdc vdd 0 vdd irefdc ibampdc force charge_pump

* ref from a 50 Ohm source with 300 ps edges
vref refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE - 150e-12} 300p 300p {PERIOD / 2 - 300e-12} {PERIOD})
rref refsrc ref 50

* fb through an inverter pair, as the delay line drives it
vfb fbsrc 0 pulse(0 {{vdd}} {{{FIRST_EDGE - 150e-12}+off}} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
xfbn1 fbmid fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp1 fbmid fbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn2 fb fbmid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbp2 fb fbmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase detector, pump at trim 01 and filter with no hold
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vdd 0 vdd iref ibamp vctrl charge_pump
vlo vlo 0 0.55
vmid vmid 0 0.85
vhi vhi 0 1.15
xlf vdd vctrl 0 vlo vmid vhi 0 0 loop_filter
.ic v(vctrl)={VCTRL_START} v(xlf.vint)={VCTRL_START}
"""


def transient(offset_ps, name):
    stop = FIRST_EDGE + CYCLES * PERIOD + 1e-9
    return f"""alterparam off={offset_ps * 1e-12}
reset
tran 1p {stop} 0 5p
wrdata {name}.dat v(ref) v(fb) v(up) v(dn) v(vctrl) v(xlf.vint)
"""


def control(body):
    return f""".control
set wr_singlescale
set wr_vecnames
{body}.endc
"""


def currents_deck(corner):
    sweep = f"dc vforce {WINDOW[0]} {WINDOW[1] + 1e-6} 0.05\n"
    body = ("alter vupdc = {vdd}\nalter vupbdc = 0\n".replace("{vdd}", str(corner.vdd))
            + sweep + "wrdata up.dat i(vforce)\n"
            + f"alter vupdc = 0\nalter vupbdc = {corner.vdd}\nalter vdndc = {corner.vdd}\nalter vdnbdc = 0\n"
            + sweep + "wrdata dn.dat -i(vforce)\n")
    for index, offset in enumerate(OFFSETS_PS):
        body += transient(offset, f"offset{index}")
    return circuit(corner) + control(body)


def lock_deck(corner, offset_ps):
    return circuit(corner) + control(transient(offset_ps, "lock"))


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

    run(currents_deck(corner), "pump_offsets", folder)
    up = read_wrdata(folder / "up.dat")
    dn = read_wrdata(folder / "dn.dat")
    vctrl = up["v-sweep"] if "v-sweep" in up else up[next(iter(up))]
    up_ua = 1e6 * up["i(vforce)"]
    dn_ua = 1e6 * dn["-i(vforce)"]
    figures["up_ua"] = float(sample(vctrl, up_ua, VCTRL_START)[0])
    figures["dn_ua"] = float(sample(vctrl, dn_ua, VCTRL_START)[0])
    figures["mismatch_pct"] = worst_mismatch_pct(up_ua, dn_ua)

    offsets, charges = [], []
    for index in range(len(OFFSETS_PS)):
        offset, charge = offset_and_charge(read_wrdata(folder / f"offset{index}.dat"), corner.vdd)
        offsets.append(offset)
        charges.append(charge)
    source_offsets = np.asarray(OFFSETS_PS) * 1e-12
    # the source offset that lands the measured edge offset on the zero-charge point
    zero = zero_charge_offset(offsets, charges)
    shift = float(np.mean(np.asarray(offsets) - source_offsets))

    run(lock_deck(corner, (zero - shift) * 1e12), "pump_lock", folder)
    lock = read_wrdata(folder / "lock.dat")
    offset, charge = offset_and_charge(lock, corner.vdd)
    offsets.append(offset)
    charges.append(charge)
    # sign: positive when the fb edge comes after the ref edge
    figures["static_phase_error_ps"] = 1e12 * zero_charge_offset(offsets, charges)

    ref, _ = edge_times(lock, corner.vdd)
    level = 0.5 * corner.vdd
    up_widths = pulse_widths(lock["time"], lock["v(up)"], level, ref[1] - 1e-9)
    dn_widths = pulse_widths(lock["time"], lock["v(dn)"], level, ref[1] - 1e-9)
    figures["reset_delay_ps"] = 1e12 * float(np.mean(np.minimum(up_widths[:4], dn_widths[:4])))

    ripple = tone_amplitude(lock["time"], lock["v(vctrl)"], F_REF, ref[1] - 1e-9, CYCLES - 2)
    figures["vctrl_ripple_mv"] = 1e3 * ripple

    kvco_path = ROOT / "spice" / "vco.sp"
    if not kvco_path.exists():
        print_figures(figures)
        raise SimulationError("spice/vco.sp is not in the tree, so ref_spur_dbc has no VCO gain")
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
