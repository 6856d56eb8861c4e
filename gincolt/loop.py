import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gincolt.spice import BENCH_INVERTER, SimulationError
from gincolt.spice import run as run_deck

FREF = 100e6
STEP = 10e-12
LOGIC_DELAY = 1.5e-9
LOGIC_OUTPUTS = ["s1", "s0"] + [f"code{bit}" for bit in range(9, -1, -1)]
SAVED = ["v(ref)", "v(fb)", "v(div_out)", "v(tank_p)", "v(tank_n)", "v(s1)", "v(s0)",
         "v(vctrl)", "i(vsupply)"]

# the modulator runs from the third reference edge (two-edge reset release),
# so the pump starts after edge PUMP_EDGE, once its codes reach the divider
PUMP_EDGE = 4

# phase-domain divider: bus width, the start of the reference grid's ramps and the
# place of the edge on each (edges 2 ns ahead of a reference that starts at 20 ns, about
# the dtc's delay, and clear of the ramp's end and of the bus's change 4.5 ns after
# the reference edge), the pulse's length in vco cycles and the time constant of its edges
PHASE_BUS_WIDTH = 20
PHASE_BUS_BITS = [f"r{bit}" for bit in range(PHASE_BUS_WIDTH - 1, -1, -1)]
PHASE_GRID_START = 5e-9
PHASE_EDGE = 3e-9
PHASE_PULSE = 8
PHASE_EDGE_WIDTH = 10e-12

# the vctrl preset's gate opens this long after the start, and a run whose vctrl
# lies further than PRESET_TOLERANCE from its preset at its first reference edge is refused
PRESET_OPEN = 0.4e-9
PRESET_TOLERANCE = 10e-3

# the analog level's two halves whose operating points, each found on its own, guide
# the whole deck's by .nodeset: the whole fails gmin and source stepping at ss_1v71_85c,
# where ngspice's fallback, a transient operating point, drops every .ic
# (doc/notes/loop-bench-operating-point.md); both halves carry the bias
GUIDE_HALVES = {"oscillator": ("xbias", "xvco", "xdivider", "xdtc", "xsign", "xcount"),
                "pump": ("xbias", "xref", "xpfd", "xpump", "xfilter")}

# the sign flop's stand-in: the instances kept from spice/sign_flop.sp, and the levels
# that the always-on and always-off unit lines of the ref path rest at
FLOP_INPUT_STAGES = ("xfan", "xfar", "xfap", "xfbn", "xfbp", "xran", "xrar", "xrap", "xruon", "xruoff",
                     "xrbn", "xrbp") + tuple(f"xu{bit}" for bit in range(8))
FLOP_UNIT_LINES = {"lineon": "vss", "lineoff": "vdd"}

# the pump's output current, integrated for the charge it delivers; only a deck that saves
# it holds the source
PUMP_CURRENT = "i(v.xdut.vpump_sense)"
PUMP_SENSE = "vpump_sense pump_out vctrl 0"

# preset of the typical band plan for N = 18.37, read off the vco bench
PRESET_BAND = 4
PRESET_VCTRL = 0.60
# the vco's tail code where the trim from full current settles at typical
PRESET_AMP_CODE = 1


def channel_name(n_value):
    return f"{n_value:.2f}".replace(".", "p")


def fraction_word(n_value):
    word = int(round((n_value - 18) * 65536))
    if not 0 <= word <= 65535:
        raise ValueError(f"N = {n_value} has no 16-bit fraction")
    return word


def gain_word(n_value, lsb, fref=FREF):
    """G = 64*Tvco/LSB, the coder's code = acc*G/2**22 for a residue of acc/65536 periods."""
    if not lsb > 0:
        raise ValueError(f"DTC LSB must be positive, not {lsb}")
    word = int(round(64 / (n_value * fref * lsb)))
    if not 0 < word <= 65535:
        raise ValueError(f"gain word {word} for an LSB of {lsb * 1e12:.4f} ps is not a 16-bit word")
    return word


# the logic's top and its stand-in sources for each divider level
LOGIC_TOPS = {
    "transistor": ("gincolt_frac_cosim", "frac", ()),
    "behavioural": ("loop_behavioural_cosim", "loop_behavioural",
                    ("divider_behavioural.sv", "loop_behavioural_cosim.sv")),
    "phase": ("loop_phase_cosim", "loop_phase", ("divider_phase.sv", "loop_phase_cosim.sv")),
}


def build_logic(root, directory, n_value, gain, divider="transistor"):
    """Compile the fractional path for one channel and gain word with Icarus, with the
    divider level's stand-in where the divider is not on transistors.

    Returns the .vvp under a lower-case name, since ngspice lowers sim_args."""
    root = Path(root)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    if divider not in LOGIC_TOPS:
        raise ValueError(f"no logic for a {divider} divider")
    top, prefix, stand_in = LOGIC_TOPS[divider]
    sources = sorted((root / "rtl").glob("*.sv")) + sorted((root / "benches" / "cosim").glob("*.sv"))
    sources += [root / "benches" / "behavioural" / name for name in stand_in]
    target = directory / f"{prefix}_{channel_name(n_value)}_g{gain}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top,
               "-P", f"{top}.FRAC={fraction_word(n_value)}", "-P", f"{top}.GAIN={gain}",
               "-P", f"{top}.INTEGER_MODE=0", "-o", str(target)] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"iverilog failed for {target.name}: {result.stderr.strip()}")
    return target


def reference_source(first_reference, period, stop, vdd, step_edge=None, step=0.0, edge=300e-12):
    """PWL of the crystal oscillator's cmos output, every edge from step_edge on moved by step."""
    high = period / 2 - edge
    points = [(0.0, 0.0)]
    k = 0
    while True:
        start = first_reference + k * period
        if step_edge is not None and k >= step_edge:
            start += step
        if start > stop:
            break
        points += [(start, 0.0), (start + edge, vdd), (start + edge + high, vdd),
                   (start + 2 * edge + high, 0.0)]
        k += 1
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vref ref_source 0 pwl({text})"


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def logic_lines(vvp, vdd, divider="transistor"):
    """The modulator and coder as RTL through d_cosim on Icarus.

    With the behavioural divider its counter runs in the same Icarus run,
    clocked by the sharpened tank edge on pout, and arms the retimer on div_gate.
    With the phase-domain divider the same run drives the edge residue's bus."""
    inputs = ["ref", "rst_n"] + (["pout"] if divider == "behavioural" else [])
    outputs = list(LOGIC_OUTPUTS)
    if divider == "behavioural":
        outputs.append("div_gate")
    elif divider == "phase":
        outputs += PHASE_BUS_BITS
    digital_in = " ".join(f"{name}_d" for name in inputs)
    digital_out = " ".join(f"{name}_d" for name in outputs)
    driven = " ".join(f"{name}_logic" for name in outputs)
    lines = [
        f"alogic_in [{' '.join(inputs)}] [{digital_in}] logic_in",
        f".model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f"alogic [{digital_in}] [{digital_out}] logic_rtl",
        f'.model logic_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY}',
        f"alogic_out [{digital_out}] [{driven}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)",
        "* output resistance of the logic's drivers",
    ]
    lines += [f"rlogic_{name} {name}_logic {name} 500" for name in outputs]
    return lines


def behavioural_divider(vdd):
    """Stand-in for the divider level: it only sharpens the tank edge onto pout.

    Its counter runs in the logic's Icarus run (logic_lines), and retimer() makes div_out."""
    return "\n".join([
        ".subckt divider vdd vss in_p in_n s1 s0 div_out pout",
        f"bsharp sharp_drive vss v = {vdd / 2}*(1+tanh(40*v(in_p,in_n)))",
        "rsharp sharp_drive pout 1k",
        "csharp pout vss 4f",
        "cin_p in_p vss 20f",
        "cin_n in_n vss 20f",
        "cs1 s1 vss 2f",
        "cs0 s0 vss 2f",
        ".ends divider",
    ])


def retimer(vdd):
    """div_out of the behavioural divider, taken from the tank crossing itself.

    The counter raises div_gate half a vco period before the edge that ends each
    cycle, and the latch rises at that crossing. An edge taken from the counter
    would carry up to one time step of jitter from the adc_bridge on pout."""
    arm = f"0.5*(1+tanh(20*(v(div_gate)-{vdd / 2})))"
    edge = "0.5*(1+tanh(40*v(tank_p,tank_n)))"
    return [
        "* retimer latch, set at the tank crossing while armed, cleared with the gate",
        "cgate div_gate 0 2f",
        f"blatch 0 latch i = 2m*({arm}*{edge}*(1-v(latch)/{vdd}) - (1-{arm})*v(latch)/{vdd})",
        "clatch latch 0 10f",
        "* output stage like the dtc bench's, so that the dtc sees the edge it was measured with",
    ] + output_stage()


def output_stage():
    """The dtc bench's two inverters from the stand-in's latch to div_out."""
    return [
        BENCH_INVERTER.rstrip(),
        "xstage1 vdd 0 latch latch_b bench_inverter wn=0.5 wp=1",
        "xstage2 vdd 0 latch_b div_out bench_inverter wn=1 wp=2",
    ]


def phase_divider():
    """Stand-in for the divider level beside the phase-domain vco: its loads, and pout at rest.

    div_out comes from phase_edges() outside the analog level."""
    return "\n".join([
        ".subckt divider vdd vss in_p in_n s1 s0 div_out pout",
        "rpout pout vss 10k",
        "cin_p in_p vss 20f",
        "cin_n in_n vss 20f",
        "cs1 s1 vss 2f",
        "cs0 s0 vss 2f",
        ".ends divider",
    ])


def phase_edges(vdd, fraction, fref, vco):
    """div_out of the phase-domain vco and divider.

    The vco's phase runs f_n*t + theta, with f_n = (18 + fraction/65536)*fref and
    theta the integral of f(vctrl) - f_n, so the divider edge that ends M vco cycles,
    M = k*N + R, falls at k/fref + (R - theta)/f_n. A sawtooth of 1 V/ns on the
    reference grid carries k/fref, the logic's bus carries R, and the pulse is high
    for PHASE_PULSE vco cycles from the edge. Only theta is integrated, so its size
    stays a few cycles and the edge keeps its accuracy over any run."""
    f_n = (18 + fraction / 65536) * fref
    f0, v0, kv, k2 = (vco[name] for name in ("pvco_f0", "pvco_v0", "pvco_kv", "pvco_k2"))
    period_ns = 1e9 / fref
    ramp = period_ns - 1e-3
    weights = " + ".join(f"{2 ** bit}*v({name})" for bit, name in
                         zip(range(PHASE_BUS_WIDTH - 1, -1, -1), PHASE_BUS_BITS))
    delay = f"((v(residue) - v(theta))*{1e9 / f_n:.12g})"
    place = f"(v(grid) - {PHASE_EDGE * 1e9:g} - {delay})"
    high = PHASE_PULSE * 1e9 / f_n
    width = PHASE_EDGE_WIDTH * 1e9
    rise = f"(1 + tanh({place}/{width:g}))"
    fall = f"(1 + tanh(({high:.6f} - {place})/{width:g}))"
    return [
        "* vco phase beyond f_n*t, in cycles; the integral starts with the transient, so the",
        "* operating point puts theta at zero whichever way ngspice reaches it",
        f"btheta 0 theta i = (time > 0)*1e-9*({f0:.10g} + {kv:.10g}*(v(vctrl) - {v0:.9g}) "
        f"+ {k2:.10g}*(v(vctrl) - {v0:.9g})**2 - {f_n:.10g})",
        "ctheta theta 0 1n",
        "rtheta theta 0 1e12",
        "* edge residue from the logic's bus, in vco cycles",
        f"bresidue residue 0 v = ({weights})/{vdd:g}/65536 - {2 ** (PHASE_BUS_WIDTH - 1) / 65536:g}",
        "* reference grid, 1 V/ns from the start of each ramp",
        f"vgrid grid 0 pulse(0 {ramp:.6f} {PHASE_GRID_START:.6e} {ramp * 1e-9:.9e} 1p 0 {1 / fref:.6e})",
        "* divider pulse, then the dtc bench's output stage",
        f"bpulse pulse 0 v = {vdd:g}*0.25*{rise}*{fall}",
        "rpulse pulse latch 1k",
        "clatch latch 0 10f",
    ] + output_stage()


def preset_gate(vdd, vctrl):
    """vctrl preset through a transmission gate that opens before the first edge.

    An .ic on vctrl is lost wherever ngspice falls back to a transient operating point,
    as the full decks do at some corners, and the loop then starts far from its preset."""
    return [
        "* vctrl preset through a transmission gate that opens before the first edge",
        f"vpreset preset 0 {vctrl:.5f}",
        f"vpreset_hold preset_hold 0 pwl(0 {vdd} {PRESET_OPEN - 100e-12:.3e} {vdd} {PRESET_OPEN:.3e} 0)",
        f"vpreset_holdb preset_holdb 0 pwl(0 0 {PRESET_OPEN - 100e-12:.3e} 0 {PRESET_OPEN:.3e} {vdd})",
        "xpreset_n preset preset_hold vctrl 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xpreset_p preset preset_holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 "
        "ps=16.58",
    ]


def check_preset(wave, vctrl, at, name, tolerance=PRESET_TOLERANCE):
    """Fail a run whose vctrl did not start at its preset.

    ngspice drops every .ic when it falls back to a transient operating point, and
    the loop then starts tens of MHz from its channel."""
    start = float(np.interp(at, wave["time"], wave["v(vctrl)"]))
    if not abs(start - vctrl) <= tolerance:
        raise SimulationError(f"{name}: vctrl was {start:.4f} V at {at * 1e9:.1f} ns against its preset "
                              f"{vctrl:.4f} V, so the run did not start from its operating point")
    return start


def counter_stand_in():
    """Stand-in for freq_counter beside the behavioural divider, whose pout runs at the
    vco's rate, which the counter never sees: its load on pout and the logic's lines,
    and its outputs held low."""
    counts = " ".join(f"count{bit}" for bit in range(11, -1, -1))
    lines = [f".subckt freq_counter_stand_in vdd vss pin gate clear {counts}",
             "* the first stage and the gate's sampling flops on pin",
             "cpin pin vss 5f", "cgate gate vss 2f", "cclear clear vss 2f"]
    lines += [f"rcount{bit} count{bit} vss 10k" for bit in range(11, -1, -1)]
    lines.append(".ends freq_counter_stand_in")
    return lines


def sign_flop_stand_in(root):
    """Stand-in for the sign flop where nothing reads early: its fb and ref delay stages
    as drawn, with the trim units' lines on their static levels, and early held low.

    Each unit line is driven to its own trim bit by two inverters, so the units sit on
    the trim net itself. The sense amplifier and latch go, and with them about three
    quarters of the block's devices."""
    path = Path(root) / "spice" / "sign_flop.sp"
    text = path.read_text()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in FLOP_INPUT_STAGES:
            line = re.sub(r"\bline(\d)\b", r"trim\1", line)
            lines.append(re.sub(r"\blineo(n|ff)\b", lambda match: FLOP_UNIT_LINES[match.group(0)], line))
    missing = set(FLOP_INPUT_STAGES) - {line.split()[0] for line in lines}
    if missing:
        raise SimulationError(f"{path}: no instance {', '.join(sorted(missing))} for the sign flop's stand-in")
    header = re.search(r"^\.subckt sign_flop (.*)$", text, flags=re.M)
    if header is None:
        raise SimulationError(f"{path}: no .subckt sign_flop")
    return ([f".subckt sign_flop_stand_in {header.group(1)}", "* delay stages on fb and ref as drawn"]
            + lines + ["rearly early vss 10k", "cearly early vss 10f", ".ends sign_flop_stand_in"])


def swap_instance(text, cell, stand_in, path):
    text, swaps = re.subn(rf"^(x\S+ .*) {cell}$", rf"\1 {stand_in}", text, flags=re.M)
    if swaps != 1:
        raise SimulationError(f"{path}: {swaps} {cell} instances, one expected")
    return text


def sense_pump(text, path="the analog level"):
    """The analog level's text with the pump driving pump_out and a zero-volt source from
    there to vctrl, whose current PUMP_CURRENT reads."""
    pumps = re.findall(r"^xpump .*$", text, flags=re.M)
    if len(pumps) != 1:
        raise SimulationError(f"{path}: {len(pumps)} xpump instances, one expected")
    if not pumps[0].endswith(" vctrl charge_pump"):
        raise SimulationError(f"{path}: xpump does not drive vctrl ({pumps[0]})")
    if re.search(r"\bpump_out\b", text):
        raise SimulationError(f"{path}: the level already has a net pump_out")
    sensed = pumps[0].removesuffix(" vctrl charge_pump") + " pump_out charge_pump"
    return text.replace(pumps[0], f"{sensed}\n{PUMP_SENSE}")


def analog_level(root, behavioural_counter, blocks=None, flop_stand_in=False, pump_sense=False):
    """The analog level as spice/gincolt_analog.sp holds it, or with the counter's or the
    sign flop's stand-in, or with only the instances named in blocks, or with the sense
    source on the pump's output (sense_pump)."""
    path = Path(root) / "spice" / "gincolt_analog.sp"
    if not behavioural_counter and not flop_stand_in and blocks is None and not pump_sense:
        return [f".include {path}"]
    text = path.read_text()
    if pump_sense:
        text = sense_pump(text, path)
    stand_ins = []
    if behavioural_counter:
        text = swap_instance(text, "freq_counter", "freq_counter_stand_in", path)
        stand_ins += counter_stand_in()
    if flop_stand_in:
        text = swap_instance(text, "sign_flop", "sign_flop_stand_in", path)
        stand_ins += sign_flop_stand_in(root)
    if blocks is not None:
        text = keep_blocks(text, blocks, path)
    return stand_ins + text.splitlines()


def level_instances(text):
    """The analog level's instances (x lines) with the nets each one connects."""
    return {fields[0]: fields[1:-1] for fields in (line.split() for line in text.splitlines()
                                                    if re.match(r"x\S+ ", line))}


def keep_blocks(text, blocks, path="the analog level"):
    """The analog level's text with only the instances named in blocks (voltage sources stay)."""
    missing = set(blocks) - set(level_instances(text))
    if missing:
        raise SimulationError(f"{path}: no instance {', '.join(sorted(missing))}")
    lines = [line for line in text.splitlines()
             if not re.match(r"x\S+ ", line) or line.split()[0] in blocks]
    return "\n".join(lines) + "\n"


def read_guide(path):
    """The node voltages inside the analog level (under xdut) of an `op` run's `print all`,
    for .nodeset: its ports, which the bench drives or presets by .ic, are top-level
    nodes and are left out, as are a device's own internal nodes (named with #)."""
    guide = {}
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing: the operating point run wrote nothing")
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match is None:
            raise SimulationError(f"{path}: unparsed line {line!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError as error:
            raise SimulationError(f"{path}: {name} has no number ({value!r})") from error
        if not np.isfinite(value):
            raise SimulationError(f"{path}: {name} is {value}")
        if "#" in name or not name.startswith("xdut."):
            continue
        guide[name] = value
    if not guide:
        raise SimulationError(f"{path}: no node under xdut")
    return guide


def merge_guide(halves, text, plan=None):
    """One .nodeset value a node from the halves' operating points.

    A node inside a block (xdut.xvco.…) takes the value of the first half that holds the
    block; a net of the analog level (xdut.ib_cp) that of the half holding every block on it,
    since in the other half it is left open, as ib_cp is beside the oscillator."""
    plan = GUIDE_HALVES if plan is None else plan
    nets = {}
    for instance, connected in level_instances(text).items():
        for net in connected:
            nets.setdefault(net, set()).add(instance)
    guide = {}
    for name, values in halves.items():
        for node, value in values.items():
            path = node.split(".")[1:]
            owners = {path[0]} if len(path) > 1 else nets.get(path[0], set())
            if not owners or not owners <= set(plan[name]):
                continue
            guide.setdefault(node, value)
    return guide


@dataclass
class LoopSetup:
    root: Path
    corner: object
    n_value: float
    vco: str = "transistor"
    divider: str = "transistor"
    band: int = PRESET_BAND
    vctrl_guess: float = PRESET_VCTRL
    oscillator_settle: float = 20e-9
    oscillator_stop: float = 60e-9
    behavioural: dict = field(default_factory=dict)
    logic: dict = field(default_factory=dict)
    max_step: float = STEP
    amp_code: int = PRESET_AMP_CODE
    counting: bool = True
    nodesets: dict = field(default_factory=dict)
    flop_stand_in: bool = False

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def fref(self):
        return FREF

    @property
    def logic_vvp(self):
        if "frac" in self.logic:
            return self.logic["frac"]
        return self.root / "build" / "lock" / f"frac_{channel_name(self.n_value)}.vvp"

    @property
    def loop_behavioural_vvp(self):
        if "behavioural" in self.logic:
            return self.logic["behavioural"]
        return self.root / "build" / "lock" / f"loop_behavioural_{channel_name(self.n_value)}.vvp"

    @property
    def loop_phase_vvp(self):
        if "phase" not in self.logic:
            raise SimulationError("the phase-domain loop needs its logic built for the run")
        return self.logic["phase"]

    def _require(self, path):
        if not Path(path).exists():
            raise FileNotFoundError(f"{path} is missing: run make build first")
        return path

    def _local_copy(self, path):
        # ngspice lowers the case of sim_args, so the run folder holds the
        # logic under a bare lower-case name
        local = Path(self.corner.directory) / Path(path).name.lower()
        shutil.copyfile(self._require(path), local)
        return local.name

    def _levels(self):
        lines = []
        if self.vco == "behavioural":
            lines.append(f".include {self.root}/benches/behavioural/vco_behavioural.sp")
            for name, value in self.behavioural.items():
                lines.append(f".param {name}={value:.9g}")
        elif self.vco == "phase":
            lines.append(f".include {self.root}/benches/behavioural/vco_phase.sp")
        else:
            lines.append(f".include {self.root}/spice/vco.sp")
        if self.divider == "behavioural":
            lines.append(behavioural_divider(self.vdd))
        elif self.divider == "phase":
            lines.append(phase_divider())
        else:
            lines.append(f".include {self.root}/spice/divider.sp")
        return lines

    def _statics(self):
        vdd = self.vdd
        lines = [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}"]
        for index, bit in zip((2, 1, 0), bits(self.band, 3)):
            lines.append(f"vband{index} band{index} 0 {vdd * bit}")
        lines += [f"vcp_trim1 cp_trim1 0 {vdd}", "vcp_trim0 cp_trim0 0 0",
                  "vhold1 hold1 0 0", "vhold0 hold0 0 0"]
        for index, bit in zip(range(7, -1, -1), bits(128, 8)):
            lines.append(f"vsf_trim{index} sf_trim{index} 0 {vdd * bit}")
        for index, bit in zip((1, 0), bits(self.amp_code, 2)):
            lines.append(f"vamp{index} amp{index} 0 {vdd * bit}")
        if self.counting:
            lines += ["* the counter counts, as it does in lock for the lock detector",
                      f"vfc_gate fc_gate 0 {vdd}", "vfc_clear fc_clear 0 0"]
        else:
            lines += ["* the counter is held clear", "vfc_gate fc_gate 0 0", f"vfc_clear fc_clear 0 {vdd}"]
        return lines

    def oscillator_deck(self, corner, vctrl):
        vdd = self.vdd
        lines = [f"oscillator preset at {vctrl:.4f} V", corner.includes.rstrip()]
        lines += self._levels()
        lines += self._statics()
        lines += [
            f"vctrl vctrl 0 {vctrl}",
            "vs1 s1 0 0", "vs0 s0 0 0",
            "xbias vdd 0 en ib_cp ib_vco ib_buf ib_amp ib_det vlo vmid vhi bias",
            "xvco vdd 0 vctrl band2 band1 band0 amp1 amp0 ib_vco ib_buf ib_det en tank_p tank_n lo_p lo_n "
            "amp_high amp_low vco",
            "clo_p lo_p 0 150f", "clo_n lo_n 0 150f", "camp_high amp_high 0 2f", "camp_low amp_low 0 2f",
            "xdivider vdd 0 tank_p tank_n s1 s0 div_out pout divider",
            "xdtc vdd 0 div_out 0 0 0 0 0 0 0 0 0 0 0 fb dtc",
            f".ic v(tank_p)={vdd + 0.2} v(tank_n)={vdd - 0.2}",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran {self.max_step} {self.oscillator_stop} 0 {self.max_step}",
            "wrdata preset.txt v(tank_p) v(tank_n)",
            ".endc", ".end", "",
        ]
        return "\n".join(lines)

    def loop_deck(self, corner, vctrl, first_reference, stop, extra=(), reference_step=None, blocks=None):
        """The closed loop's transient, or with blocks the operating point of those
        blocks alone at the preset, written by `print all` to guide.txt. A deck that saves
        PUMP_CURRENT holds its own copy of the analog level with the pump's sense source."""
        pump_sense = PUMP_CURRENT in extra
        vdd = self.vdd
        period = 1 / self.fref
        pump_start = first_reference + PUMP_EDGE * period + 1e-9
        lines = [f"closed loop at N = {self.n_value}", corner.includes.rstrip()]
        lines += self._levels()
        lines += analog_level(self.root, self.divider != "transistor", blocks, self.flop_stand_in, pump_sense)
        lines += self._statics()
        ports = " ".join(["vdd", "0", "ref_in", "en", "cp_en", "band2", "band1", "band0", "amp1", "amp0",
                          "cp_trim1", "cp_trim0", "hold1", "hold0"] + LOGIC_OUTPUTS
                         + [f"sf_trim{index}" for index in range(7, -1, -1)]
                         + ["fc_gate", "fc_clear", "ref", "early", "wide", "amp_high", "amp_low"]
                         + [f"count{index}" for index in range(11, -1, -1)]
                         + ["vctrl", "lo_p", "lo_n", "div_out", "fb", "pout", "tank_p", "tank_n"])
        if reference_step is None:
            source = f"vref ref_source 0 pulse(0 {vdd} {first_reference:.6e} 300p 300p {period / 2 - 300e-12:.6e} {period:.6e})"
        else:
            step_edge, step = reference_step
            source = reference_source(first_reference, period, stop, vdd, step_edge, step)
        lines += [
            "* crystal oscillator's cmos output through 50 ohm",
            source,
            "rref ref_source ref_in 50",
            "* the modulator is out of reset from the start, the pump starts once its codes act",
            f"vcp_en cp_en 0 pwl(0 0 {pump_start:.6e} 0 {pump_start + 0.1e-9:.6e} {vdd})",
            f"vrst rst_n 0 {vdd}",
            f"xdut {ports} gincolt_analog",
            "clo_p lo_p 0 150f", "clo_n lo_n 0 150f",
            "* logic inputs on the analog outputs",
            "cearly early 0 2f", "cwide wide 0 2f", "camp_high amp_high 0 2f", "camp_low amp_low 0 2f",
        ]
        lines += [f"ccount{index} count{index} 0 2f" for index in range(11, -1, -1)]
        if self.divider == "behavioural":
            lines += logic_lines(self._local_copy(self.loop_behavioural_vvp), vdd, divider="behavioural")
            lines += retimer(vdd)
        elif self.divider == "phase":
            if self.vco != "phase":
                raise SimulationError("the phase-domain divider needs the phase-domain vco")
            lines += logic_lines(self._local_copy(self.loop_phase_vvp), vdd, divider="phase")
            lines += phase_edges(vdd, fraction_word(self.n_value), self.fref, self.behavioural)
        else:
            lines += logic_lines(self._local_copy(self.logic_vvp), vdd)
        if blocks is not None:
            return "\n".join(lines + [
                "* vctrl at its preset; the removed blocks' nodes reach ground through rshunt",
                f"vguide vctrl 0 {vctrl:.5f}",
                ".option rshunt=1e12",
                ".control", "set num_threads=1", "op", "print all > guide.txt", ".endc", ".end", ""])
        if self.vco == "phase":
            # the phase-domain deck falls back to a transient operating point at some
            # corners, so its preset is held by a gate rather than an .ic
            lines += preset_gate(vdd, vctrl)
        else:
            # a gate holding vctrl stalls the transient operating point of the transistor
            # vco's deck, so its preset stays an .ic, which check_preset confirms; the
            # halves' operating points guide the deck's own (operating_point_guide)
            lines.append(f".ic v(vctrl)={vctrl:.5f} v(tank_p)={vdd + 0.2} v(tank_n)={vdd - 0.2}")
            lines += [f".nodeset v({name})={value:.6g}" for name, value in self.nodesets.items()]
        lines += [
            ".save " + " ".join(SAVED + list(extra)),
            # klu runs this deck about 12% faster than the default solver
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu",
            f"tran {self.max_step} {stop:.6e} 0 {self.max_step}",
            "wrdata loop.txt " + " ".join(SAVED + list(extra)),
            ".endc", ".end", "",
        ]
        return "\n".join(lines)

    def operating_point_guide(self, corner, vctrl, directory):
        """The operating points of the analog level's two halves (GUIDE_HALVES), each on its
        own at the preset, kept as the .nodeset of the decks on transistors that follow."""
        halves = {}
        for name, blocks in GUIDE_HALVES.items():
            output = Path(directory) / "guide.txt"
            output.unlink(missing_ok=True)
            run_deck(self.loop_deck(corner, vctrl, 20e-9, 100e-9, blocks=blocks), f"guide_{name}", directory)
            halves[name] = read_guide(output)
        text = (Path(self.root) / "spice" / "gincolt_analog.sp").read_text()
        self.nodesets = merge_guide(halves, text)
        return self.nodesets
