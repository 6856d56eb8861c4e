import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import re

import numpy as np

from gincolt import measure
from gincolt.spice import BENCH_INVERTER, SimulationError, corner_from_environment, print_figures, read_measures, read_wrdata, run
from vco_measure import (amplitude_law, core_conductance, crossing_voltage, device_stress, envelope_at,
                         first_crossing, half_circuit_resistance, logic_level, lock_step, next_code, rule_code,
                         saturation_margin, slopes, start_code, start_guess, startup_factor, startup_gain,
                         subcircuit_devices, worst_stress)

ROOT = Path(__file__).resolve().parents[1]

BANDS = range(8)
VCTRL = [round(0.4 + 0.1 * k, 2) for k in range(10)]
# one fixed step for every run: 1/50 of a 1.86 GHz period, the centre of the output range
STEP = 1 / (50 * 1.86e9)
SETTLE = 10e-9
WINDOW = 4e-9
N = 0.5
C_RATIO = 1.0
AMPLITUDE_BAND = 4
AMPLITUDE_CURRENTS = [100e-6, 80e-6, 60e-6]
NOMINAL_CURRENT = 100e-6
STARTUP_POINTS = [(0, 0.4), (0, 1.3), (7, 0.4), (7, 1.3)]
FACTOR_POINT = (4, 0.8)
TARGET_GHZ = 1.837
PREFIX = "xvco.xcore."
DEVICE = ".msky130_fd_pr__nfet_01v8"
TRIM_POINTS = [(band, vctrl) for band in BANDS for vctrl in (0.4, 1.3)]
# trim runs need crests, not frequency: 35 steps a cycle read a crest within 0.4%
TRIM_STEP = 1 / (35 * 1.86e9)
TRIM_SETTLE = 17e-9
TRIM_WINDOW = 3e-9
# a larger kick leaves the ac-coupled varactor gates off their bias for over 100 ns, which moves their stress
TRIM_KICK = 0.02
CODE_POINT = (4, 0.8)
# bottom, centre and top of the band plan
DETECT_FREQUENCIES = [1.70e9, 1.86e9, 2.02e9]
DETECT_RAMP = (0.15, 0.75)
DETECT_TIME = 150e-9
# the run ends once the ramp passes 0.66 V, clear of the highest upper threshold that the rows allow
DETECT_END = 0.66
# source impedance of the tank seen from the detector, about Rp
DETECT_SOURCE = 150


def bits(band):
    return [(band >> k) & 1 for k in (2, 1, 0)]


def testbench(corner, title, body, control):
    vdd = corner.vdd
    return f"""* {title}
{corner.includes}.include {ROOT / 'spice' / 'vco.sp'}
{BENCH_INVERTER}.options method=trap klu

* supplies and bias; iib_vco draws current off the bias block's output for the amplitude law
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 en ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
iib_vco ib_vco 0 0
xpump_reference ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_reference ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ven en 0 {vdd}
vvctrl vctrl 0 0.8
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vamp1 amp1_source 0 {vdd}
vamp0 amp0_source 0 {vdd}
ramp1 amp1_source amp1 1k
ramp0 amp0_source amp0 1k

xvco vdd 0 vctrl band2 band1 band0 amp1 amp0 ib_vco ib_buf ib_det en tank_p tank_n lo_p lo_n amp_high amp_low vco
* detector outputs into logic inputs
xhigh_load vdd 0 amp_high high_load bench_inverter
xlow_load vdd 0 amp_low low_load bench_inverter
* divider input on the tank, the prescaler's clock input estimated at 6 fF
xdivider_input vdd 0 tank_p tank_n ck divider_input
c_ck ck 0 6f
c_lo_p lo_p 0 150f
c_lo_n lo_n 0 150f
{body}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def select(band, vctrl, vdd, current=None, conventional=False, code=3):
    lines = [f"alter vband{2 - k} dc = {vdd * bit}" for k, bit in enumerate(bits(band))]
    lines += [f"alter vamp1 dc = {vdd * (code >> 1)}", f"alter vamp0 dc = {vdd * (code & 1)}"]
    lines.append(f"alter vvctrl dc = {vctrl}")
    if current is not None:
        lines.append(f"alter iib_vco dc = {NOMINAL_CURRENT - current}")
        if conventional:
            lines.append(f"alter iib_conv_vco dc = {current}")
    return lines


def tuning_run(corner, points, name="tuning"):
    vdd = corner.vdd
    kick = f".ic v(tank_p)={vdd + 0.1} v(tank_n)={vdd - 0.1}"
    control = [f"save v(tank_p) v(tank_n) i(vdd) v({PREFIX}tail)"]
    names = []
    for index, (band, vctrl, current) in enumerate(points):
        names.append(f"{name}_{index:03d}.txt")
        control += select(band, vctrl, vdd, current)
        control += [f"tran {STEP:.6g} {SETTLE + WINDOW:.6g} {SETTLE:.6g} {STEP:.6g}",
                    f"wrdata {names[-1]} v(tank_p) v(tank_n) i(vdd) v({PREFIX}tail)",
                    "destroy all"]
    run(testbench(corner, "vco tuning curves", kick, "\n".join(control)), name, corner.directory)
    results = []
    for (band, vctrl, current), file in zip(points, names):
        data = read_wrdata(corner.directory / file)
        t = data["time"]
        diff = data["v(tank_p)"] - data["v(tank_n)"]
        results.append(dict(
            band=band, vctrl=vctrl, current=current,
            f=measure.frequency(t, diff, 0.0),
            amplitude=measure.amplitude(t, data["v(tank_p)"]),
            power=measure.average_power(t, data["i(vdd)"], vdd, t[0], t[-1]),
            tail_min=float(data[f"v({PREFIX}tail)"].min()),
            gate_drain=float(data["v(tank_p)"].max()) - vdd,
        ))
    return results


def op_values(prefix, log, index):
    values = read_measures(log)
    out = {}
    for key in ("gm1", "gm3", "id1", "vth1", "vdsat0", "zon_re", "zon_im", "zoff_re", "zoff_im"):
        name = f"{prefix}{key}_{index}"
        if name not in values:
            raise SimulationError(f"small-signal run gave no {name}")
        out[key] = values[name]
    return out


def conventional_core(netlist):
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt vco_core .*?^\.ends vco_core", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError("no vco_core in the netlist")
    core = match.group(0)
    core = core.replace(".subckt vco_core vdd", ".subckt vco_core_conv boost_gate vdd", 1)
    core = core.replace(".ends vco_core", ".ends vco_core_conv")
    # the boosting pair keeps its bias but its gates go to ac ground: the plain GS-Colpitts of eq. (2)
    core, count = re.subn(r"^(xm[34] \S+ )tank_[np] ", r"\1boost_gate ", core, flags=re.M)
    if count != 2:
        raise SimulationError("boosting pair not found in vco_core")
    vco = (ROOT / "spice" / "vco.sp").read_text()
    vco = vco.replace(".subckt vco ", ".subckt vco_conv boost_gate ", 1).replace(".ends vco", ".ends vco_conv")
    vco = vco.replace(" vco_core\n", " vco_core_conv\n").replace("xcore vdd", "xcore boost_gate vdd")
    return core + "\n" + vco


def small_signal_run(corner, tuning, points, name="smallsignal"):
    vdd = corner.vdd
    frequency = {(r["band"], round(r["vctrl"], 3), r["current"]): r["f"] for r in tuning}
    body = f"""iac tank_n tank_p dc 0 ac 1
{conventional_core(corner.netlist)}
vboost boost_gate 0 {vdd}
iib_conv_vco vdd_bias conv_ib_vco 100u
iib_conv_buf vdd_bias conv_ib_buf 50u
iib_conv_det vdd_bias conv_ib_det 50u
xconv boost_gate vdd 0 vctrl band2 band1 band0 amp1 amp0 conv_ib_vco conv_ib_buf conv_ib_det en conv_p conv_n conv_lo_p conv_lo_n conv_high conv_low vco_conv
xconv_divider_input vdd 0 conv_p conv_n conv_ck divider_input
c_conv_ck conv_ck 0 6f
c_conv_lo_p conv_lo_p 0 150f
c_conv_lo_n conv_lo_n 0 150f
iac_conv conv_n conv_p dc 0 ac 1
"""
    control = []
    for index, (band, vctrl, current) in enumerate(points):
        f = frequency[(band, round(vctrl, 3), current)]
        control += select(band, vctrl, vdd, current, conventional=True)
        for prefix, node_p, node_n, core in (("b", "tank_p", "tank_n", "xvco.xcore."), ("c", "conv_p", "conv_n", "xconv.xcore.")):
            control += [
                "alter ven dc = 0", f"ac lin 1 {f:.6g} {f:.6g}",
                f"let zoff = v({node_p}) - v({node_n})",
                "let zoffr = real(zoff)", f"echo {prefix}zoff_re_{index} = $&zoffr",
                "let zoffi = imag(zoff)", f"echo {prefix}zoff_im_{index} = $&zoffi",
                "destroy all",
                f"alter ven dc = {vdd}", "op",
                f"let gm1 = @m.{core}xm1{DEVICE}[gm]", f"echo {prefix}gm1_{index} = $&gm1",
                f"let gm3 = @m.{core}xm3{DEVICE}[gm]", f"echo {prefix}gm3_{index} = $&gm3",
                f"let id1 = @m.{core}xm1{DEVICE}[id]", f"echo {prefix}id1_{index} = $&id1",
                f"let vdsat0 = @m.{core}xm0{DEVICE}[vdsat]", f"echo {prefix}vdsat0_{index} = $&vdsat0",
                f"let vth1 = @m.{core}xm1{DEVICE}[vth]", f"echo {prefix}vth1_{index} = $&vth1",
                "destroy all",
                f"ac lin 1 {f:.6g} {f:.6g}",
                f"let zon = v({node_p}) - v({node_n})",
                "let zonr = real(zon)", f"echo {prefix}zon_re_{index} = $&zonr",
                "let zoni = imag(zon)", f"echo {prefix}zon_im_{index} = $&zoni",
                "destroy all",
            ]
    log = run(testbench(corner, "vco small-signal tank and core", body, "\n".join(control)), name, corner.directory)
    results = []
    for index, point in enumerate(points):
        boosted = op_values("b", log, index)
        plain = op_values("c", log, index)
        results.append((point, boosted, plain))
    return results


def core_nets(corner):
    """Bench nets of every vco_core MOSFET terminal, and the vth vector of each device."""
    ports, devices = subcircuit_devices(Path(corner.netlist).read_text(), "vco_core")
    instance = re.search(r"^xcore\s+(.*)\s+vco_core\s*$", (ROOT / "spice" / "vco.sp").read_text(), re.M)
    if not instance or len(instance.group(1).split()) != len(ports):
        raise SimulationError("vco.sp has no vco_core instance that fits its ports")
    outer = {port: ("0" if net == "vss" else net) for port, net in zip(ports, instance.group(1).split())}

    def net(node):
        return outer.get(node, PREFIX + node)

    table = []
    for name, drain, gate, source, body, kind in devices:
        model = f"@m.{PREFIX}{name}.msky130_fd_pr__{kind}fet_01v8[vth]"
        table.append((name, [net(node) for node in (drain, gate, source, body)], model, kind))
    return table


def trim_runs(corner, points, name, table):
    """Oscillate at each (band, vctrl, code) and read amp_detect, amplitude and core stress."""
    vdd = corner.vdd
    nets = sorted({n for _, terminals, _, _ in table for n in terminals if n != "0"})
    vectors = " ".join(f"v({n})" for n in nets)
    models = " ".join(model for _, _, model, _ in table)
    control = [f"save {vectors} v(amp_high) v(amp_low) i(vdd) {models}"]
    files = []
    for index, (band, vctrl, code) in enumerate(points):
        files.append(f"{name}_{index:03d}.txt")
        control += select(band, vctrl, vdd, code=code)
        control += [f"tran {TRIM_STEP:.6g} {TRIM_SETTLE + TRIM_WINDOW:.6g} {TRIM_SETTLE:.6g} {TRIM_STEP:.6g}",
                    f"wrdata {files[-1]} {vectors} v(amp_high) v(amp_low) i(vdd) {models}",
                    "destroy all"]
    kick = f".ic v(tank_p)={vdd + TRIM_KICK} v(tank_n)={vdd - TRIM_KICK}"
    run(testbench(corner, "vco tail trim", kick, "\n".join(control)), name, corner.directory)
    results = []
    for (band, vctrl, code), file in zip(points, files):
        data = read_wrdata(corner.directory / file)
        stresses, margin = {}, None
        for device, terminals, model, kind in table:
            waves = [data[f"v({n})"] if n != "0" else np.zeros_like(data["time"]) for n in terminals]
            if model not in data:
                raise SimulationError(f"{file}: no {model}")
            stresses[device] = device_stress(*waves, data[model], kind)
            if device in ("xm1", "xm2"):
                value = saturation_margin(waves[0], waves[1], data[model])
                margin = value if margin is None else min(margin, value)
        if margin is None:
            raise SimulationError("no M1 or M2 in vco_core")
        t = data["time"]
        results.append(dict(
            band=band, vctrl=vctrl, code=code,
            high=logic_level(data["v(amp_high)"], vdd), low=logic_level(data["v(amp_low)"], vdd),
            amplitude=measure.amplitude(t, data["v(tank_p)"]),
            stress=worst_stress(stresses), devices=stresses, margin=margin,
            power=measure.average_power(t, data["i(vdd)"], vdd, t[0], t[-1]),
            f=measure.frequency(t, data["v(tank_p)"] - data["v(tank_n)"], 0.0),
        ))
    return results


def trim_sweep(corner, guesses):
    """Find the code that the logic's start-up rule leaves on amp_detect's own outputs, then
    take one lock step where low is asserted.

    Each point's search starts at its guessed code rather than at 3, which gives the same code
    because amp_high cannot fall as the tail grows, and runs fewer codes."""
    table = core_nets(corner)
    done = {}

    def high_at(point):
        return {code: done[point + (code,)]["high"] for code in range(4) if point + (code,) in done}

    pending = {point: next_code({}, guesses[point]) for point in TRIM_POINTS}
    step = 0
    while pending:
        for r in trim_runs(corner, [point + (code,) for point, code in pending.items()], f"trim_{step}", table):
            done[(r["band"], r["vctrl"], r["code"])] = r
        following = {point: next_code(high_at(point), guesses[point]) for point in pending}
        pending = {point: code for point, code in following.items() if code is not None}
        step += 1

    visited = {}
    for point in TRIM_POINTS:
        final = rule_code(high_at(point))
        result = done[point + (final,)]
        codes_in_lock = [final]
        after = lock_step(final, result["high"], result["low"])
        if after != final:
            codes_in_lock.append(after)
            if point + (after,) not in done:
                extra = trim_runs(corner, [point + (after,)], f"trim_lock_{len(visited)}", table)
                done[point + (after,)] = extra[0]
        visited[point] = [done[point + (code,)] for code in codes_in_lock]
    return visited


def detector_run(corner):
    """Thresholds of amp_detect as tank amplitude, from a ramped differential sine at each frequency."""
    vdd = corner.vdd
    start, stop = DETECT_RAMP
    rate = (stop - start) / DETECT_TIME
    end = (DETECT_END - start) / rate
    control, files = [], []
    for index, f in enumerate(DETECT_FREQUENCIES):
        files.append(f"detect_{index}.txt")
        # the deck starts at the first frequency, and each reset expands the netlist again
        if index:
            control += [f"alterparam frequency = {f:.6g}", "reset"]
        control += [f"tran {1 / (50 * f):.6g} {end:.6g} 0 {1 / (50 * f):.6g}",
                    f"wrdata {files[-1]} v(tank_p) v(tank_n) v(high) v(low)",
                    "destroy all"]
    deck = f"""* amp_detect thresholds
{corner.includes}{BENCH_INVERTER}
.param frequency = {DETECT_FREQUENCIES[0]:.6g}
.options method=trap klu
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias 0 vdd ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias
xpump_reference ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_reference ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvco_reference ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuf_reference ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tank stand-in: a differential sine about vdd whose amplitude ramps, through about Rp
bsource_p source_p 0 v = {vdd} + ({start} + {rate:.6g} * time) * sin(2 * pi * frequency * time)
bsource_n source_n 0 v = {vdd} - ({start} + {rate:.6g} * time) * sin(2 * pi * frequency * time)
rsource_p source_p tank_p {DETECT_SOURCE}
rsource_n source_n tank_n {DETECT_SOURCE}

xdetect vdd 0 tank_p tank_n ib_det high low amp_detect
c_tank_p tank_p 0 5f
c_tank_n tank_n 0 5f
c_ib_det ib_det 0 10f
c_high high 0 10f
c_low low 0 10f
xhigh_load vdd 0 high high_load bench_inverter
xlow_load vdd 0 low low_load bench_inverter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc
.end
"""
    run(deck, "detect", corner.directory)
    thresholds = []
    for f, file in zip(DETECT_FREQUENCIES, files):
        data = read_wrdata(corner.directory / file)
        t = data["time"]
        rise = first_crossing(t, data["v(high)"], vdd / 2, "rise")
        fall = first_crossing(t, data["v(low)"], vdd / 2, "fall")
        thresholds.append((f, envelope_at(t, data["v(tank_p)"], vdd, rise),
                           envelope_at(t, data["v(tank_p)"], vdd, fall)))
    return thresholds


def impedance(values, state):
    return complex(values[f"z{state}_re"], values[f"z{state}_im"])


def main():
    corner = corner_from_environment()
    tuning = tuning_run(corner, [(band, vctrl, NOMINAL_CURRENT) for band in BANDS for vctrl in VCTRL])
    curves = [r for r in tuning if r["current"] == 100e-6 and r["vctrl"] in VCTRL and r["band"] in BANDS]
    curves = [r for r in curves if (r["band"], r["vctrl"]) in {(b, v) for b in BANDS for v in VCTRL}]
    rows = {}
    for r in curves:
        rows.setdefault(r["band"], []).append(r)

    with open(corner.directory / "tuning.csv", "w") as handle:
        handle.write("band,vctrl_v,f_ghz\n")
        for band in BANDS:
            for r in rows[band]:
                handle.write(f"{band},{r['vctrl']:.3f},{r['f'] / 1e9:.6f}\n")

    bands, gains, presets = [], [], {}
    for band in BANDS:
        v = np.array([r["vctrl"] for r in rows[band]])
        f = np.array([r["f"] for r in rows[band]]) / 1e9
        bands.append((f.min(), f.max()))
        gains.extend(slopes(v, f) * 1e3)
        presets[band] = crossing_voltage(v, f, TARGET_GHZ)

    points = [(band, vctrl, NOMINAL_CURRENT) for band, vctrl in STARTUP_POINTS]
    points += [FACTOR_POINT + (NOMINAL_CURRENT,), (AMPLITUDE_BAND, 0.8, NOMINAL_CURRENT)]
    small = small_signal_run(corner, tuning, points)

    # start-up: bound of the loop gain with every load on the tank, and the ac loop gain beside it
    bound, measured = [], []
    for (band, vctrl, current), boosted, _ in small[:len(STARTUP_POINTS)]:
        rp = half_circuit_resistance(impedance(boosted, "off"))
        bound.append(startup_gain(N, boosted["gm1"], boosted["gm3"], C_RATIO, rp))
        g_core = core_conductance(impedance(boosted, "on"), impedance(boosted, "off"))
        measured.append(-2 * g_core * rp)

    # eq. (1): differential conductance of the core over the single-ended one of the plain GS-Colpitts
    _, boosted, plain = small[len(STARTUP_POINTS)]
    g_boosted = core_conductance(impedance(boosted, "on"), impedance(boosted, "off"))
    g_plain = core_conductance(impedance(plain, "on"), impedance(plain, "off"))
    factor_measured = g_boosted / (2 * g_plain)
    factor_formula = startup_factor(boosted["gm1"], boosted["gm3"], C_RATIO)

    # eq. (7) at the highest current that keeps the tail saturated through the cycle; the lower
    # currents are run only when a higher one leaves the tail unsaturated
    amplitude_error = None
    for current in AMPLITUDE_CURRENTS:
        band, vctrl = AMPLITUDE_BAND, 0.8
        if current == NOMINAL_CURRENT:
            r = next(x for x in tuning if x["band"] == band and x["vctrl"] == vctrl and x["current"] == current)
            boosted = small[-1][1]
        else:
            label = f"{current * 1e6:.0f}ua"
            r = tuning_run(corner, [(band, vctrl, current)], f"tuning_{label}")[0]
            boosted = small_signal_run(corner, [r], [(band, vctrl, current)], f"smallsignal_{label}")[0][1]
        if r["tail_min"] < boosted["vdsat0"]:
            continue
        rp = half_circuit_resistance(impedance(boosted, "off"))
        expected = amplitude_law(N, boosted["id1"], rp)
        amplitude_error = measure.error_pct(r["amplitude"], expected)
        print(f"# amplitude law at ib_vco {current * 1e6:.0f} uA: {r['amplitude']:.3f} V against {expected:.3f} V, Rp {rp:.1f} Ohm")
        break
    if amplitude_error is None:
        raise SimulationError("no amplitude point in the current-limited region")

    power_full = [r["power"] for r in curves if r["band"] == AMPLITUDE_BAND and r["vctrl"] == 0.8][0]
    for band in BANDS:
        preset = presets[band]
        print(f"# band {band}: {bands[band][0]:.4f} to {bands[band][1]:.4f} GHz, vctrl at {TARGET_GHZ} GHz: "
              + ("none" if preset is None else f"{preset:.3f} V"))
    # m1 leaves saturation where its gate rises more than a threshold above its drain at vdd
    worst = max(r["gate_drain"] for r in curves)
    print(f"# m1 peak gate-drain {worst:.3f} V against its idle threshold {small[0][1]['vth1']:.3f} V")
    print(f"# startup factor measured {factor_measured:.3f}, formula {factor_formula:.3f}")

    # tail codes at one point and the detector's thresholds, which also guess where each trim search starts
    codes = trim_runs(corner, [CODE_POINT + (code,) for code in range(4)], "codes", core_nets(corner))
    thresholds = detector_run(corner)
    ratios = [r["amplitude"] for r in codes]
    upper = min(high for _, high, _ in thresholds)
    swing = {(r["band"], r["vctrl"]): r["amplitude"] for r in curves}
    guesses = {point: start_guess(swing[point], ratios, upper) for point in TRIM_POINTS}

    # tail trim by the logic's rule on amp_detect's own outputs, every band at both window ends
    visited = trim_sweep(corner, guesses)
    runs = [r for results in visited.values() for r in results]
    for (band, vctrl), results in sorted(visited.items()):
        path = " then ".join(f"{r['code']} ({r['amplitude']:.3f} V{', high' if r['high'] else ''}{', low' if r['low'] else ''})"
                             for r in results)
        print(f"# trim band {band} vctrl {vctrl:.2f}: amp {path}")
    stress = {}
    for key in ("vgs", "vgd", "vds", "vgb"):
        worst = max(runs, key=lambda r: r["stress"][key][0])
        stress[key] = worst["stress"][key][0]
        print(f"# largest {key} {stress[key]:.3f} V on {worst['stress'][key][1]}, band {worst['band']}, "
              f"vctrl {worst['vctrl']:.2f}, amp {worst['code']}")
    devices = {}
    for r in runs:
        for device, values in r["devices"].items():
            devices[device] = max(devices.get(device, 0.0), values["vgb"])
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:4]
    print("# largest vgb by device: " + ", ".join(f"{device} {value:.3f} V" for device, value in ranked))
    cycling = sum(1 for results in visited.values() if len(results) > 1)

    trimmed = codes[start_code(lambda code: codes[code]["high"])]
    print(f"# band {CODE_POINT[0]} at {CODE_POINT[1]} V, amp 0 to 3: "
          + ", ".join(f"{r['f'] / 1e9:.4f}" for r in codes) + " GHz")
    print(f"# power {power_full * 1e3:.2f} mW at amp 3, {trimmed['power'] * 1e3:.2f} mW at amp {trimmed['code']} "
          f"chosen by the trim in band {CODE_POINT[0]} at {CODE_POINT[1]} V")
    for f, high, low in thresholds:
        print(f"# amp_detect at {f / 1e9:.2f} GHz: high above {high:.3f} V, low below {low:.3f} V")
        print(f"amp_threshold_high_v = {high:.6g}")
        print(f"amp_threshold_low_v = {low:.6g}")
        print(f"amp_threshold_ratio = {high / low:.6g}")
    highs = [high for _, high, _ in thresholds]
    lows = [low for _, _, low in thresholds]

    print_figures({
        "vgs_max_v": stress["vgs"],
        "vgd_max_v": stress["vgd"],
        "vds_max_v": stress["vds"],
        "vgb_depleted_max_v": stress["vgb"],
        "m1_saturation_margin_v": min(r["margin"] for r in runs),
        "trim_cycling_points": cycling,
        "amplitude_trimmed_min_v": min(r["amplitude"] for r in runs),
        "amplitude_trimmed_max_v": max(r["amplitude"] for r in runs),
        "amp_threshold_high_spread_mv": (max(highs) - min(highs)) * 1e3,
        "amp_threshold_low_spread_mv": (max(lows) - min(lows)) * 1e3,
    })
    print_figures({f"amplitude_code{r['code']}_v": r["amplitude"] for r in codes})

    print_figures({
        "f_low_ghz": min(lo for lo, _ in bands),
        "f_high_ghz": max(hi for _, hi in bands),
        "overlap_pct": measure.band_overlap_pct(bands),
        "amplitude_law_error_pct": amplitude_error,
        "startup_factor_error_pct": measure.error_pct(factor_measured, factor_formula),
        "startup_gain": min(bound),
        "startup_gain_ac": min(measured),
        "kvco_min_mhz_per_v": min(gains),
        "kvco_max_mhz_per_v": max(gains),
        "power_mw": trimmed["power"] * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasurementError) as error:
        print(f"vco bench: {error}", file=sys.stderr)
        sys.exit(1)
