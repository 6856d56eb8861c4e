from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import lock
from gincolt.measure import MeasurementError

VDD = 1.8
FREF = 100e6
PERIOD = 1 / FREF
SETUP = SimpleNamespace(vdd=VDD, fref=FREF)
ROOT = Path(__file__).resolve().parents[1]


def square(t, rising, high_time):
    level = np.zeros_like(t)
    for edge in rising:
        level += np.clip((t - edge) / 20e-12 + 0.5, 0, 1) - np.clip((t - edge - high_time) / 20e-12 + 0.5, 0, 1)
    return VDD * level


def synthetic_lock(offset_of, moduli, supply_current=-20e-3, first_reference=40e-9, wrong_count_at=None):
    """A locked loop's waveforms with known edge offsets, moduli and supply current."""
    cycles = len(moduli)
    t = np.linspace(0, first_reference + (cycles + 1) * PERIOD, 400001)
    ref_edges = first_reference + PERIOD * np.arange(cycles + 1)
    fb_edges = ref_edges + np.array([offset_of(k) for k in range(cycles + 1)])

    vco_period = PERIOD / 18.37
    counts = list(moduli)
    if wrong_count_at is not None:
        counts[wrong_count_at] += 1
    divider_edges = fb_edges[0] - 300e-12 + vco_period * np.concatenate([[0], np.cumsum(counts)])
    vco_edges = np.arange(-400, int(sum(counts)) + 400) * vco_period + divider_edges[0] - 100e-12
    phase = np.interp(t, vco_edges, np.arange(vco_edges.size))
    tank = 0.5 * np.sin(2 * np.pi * phase)

    swallow = np.zeros_like(t)
    for k, modulus in enumerate(moduli):
        if modulus == 19:
            swallow[(t >= divider_edges[k] - 3e-9) & (t < divider_edges[k] + 2e-9)] = VDD
    return {
        "time": t,
        "v(ref)": square(t, ref_edges, 5e-9),
        "v(fb)": square(t, fb_edges, 4e-9),
        "v(div_out)": square(t, divider_edges, 4e-9),
        "v(tank_p)": VDD + 0.5 * tank,
        "v(tank_n)": VDD - 0.5 * tank,
        "v(s1)": np.zeros_like(t),
        "v(s0)": swallow,
        "i(vsupply)": np.full_like(t, supply_current),
    }


MODULI = [18, 18, 19, 18, 19, 18, 18, 19] * 8


def test_a_settled_loop_reads_its_offset_power_and_counts():
    wave = synthetic_lock(lambda k: 50e-12 * np.exp(-k / 3.0) + 12e-12, MODULI)
    results, offsets, paired = lock.figures(wave, SETUP, 40e-9)
    assert results["settle_error_ps"] < 0.01
    assert results["final_offset_ps"] == pytest.approx(12.0, abs=0.01)
    assert results["initial_offset_ps"] == pytest.approx(50 * np.exp(-lock.ALIGN_EDGE / 3.0) + 12, abs=0.01)
    assert results["count_errors"] == 0
    assert results["power_mw"] == pytest.approx(36.0, rel=1e-6)
    assert paired.size == offsets.size


def test_a_late_and_an_early_feedback_keep_their_signs():
    late = lock.figures(synthetic_lock(lambda k: 20e-12, MODULI), SETUP, 40e-9)[0]
    early = lock.figures(synthetic_lock(lambda k: -20e-12, MODULI), SETUP, 40e-9)[0]
    assert late["final_offset_ps"] == pytest.approx(20.0, abs=0.01)
    assert early["final_offset_ps"] == pytest.approx(-20.0, abs=0.01)


def test_a_ringing_tail_is_read_as_unsettled():
    wave = synthetic_lock(lambda k: 8e-12 * np.cos(k * 0.7), MODULI)
    # a ring of 8 ps about a mean that a part period moves reads between 8 and 16 ps
    assert 7.9 < lock.figures(wave, SETUP, 40e-9)[0]["settle_error_ps"] < 16.0


def test_a_divider_cycle_off_its_modulus_is_counted():
    wave = synthetic_lock(lambda k: 0.0, MODULI, wrong_count_at=20)
    assert lock.figures(wave, SETUP, 40e-9)[0]["count_errors"] >= 1


def test_a_missing_feedback_fails():
    wave = synthetic_lock(lambda k: 0.0, MODULI)
    wave["v(fb)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        lock.figures(wave, SETUP, 40e-9)


def test_the_lock_point_lies_where_the_pump_charge_is_zero():
    # 400 uA over three cycles: 1.2 fC a picosecond, zero at -20 ps
    late = (50e-12, 1.2e-3 * (50e-12 + 20e-12))
    early = (-50e-12, 1.2e-3 * (-50e-12 + 20e-12))
    assert lock.lock_point(late, early) == pytest.approx(-20e-12)
    assert lock.lock_point(early, late) == pytest.approx(-20e-12)


def test_one_probe_and_the_pump_current_place_the_lock_point():
    # 400 uA over three cycles, fb 30 ps late of a lock point at -20 ps, and 20 ps early of it
    assert lock.charge_lock_point(10e-12, 1.2e-3 * 30e-12, 400e-6) == pytest.approx(-20e-12)
    assert lock.charge_lock_point(-40e-12, 1.2e-3 * -20e-12, 400e-6) == pytest.approx(-20e-12)
    # half the current places it twice as far from the probe
    assert lock.charge_lock_point(10e-12, 1.2e-3 * 30e-12, 200e-6) == pytest.approx(-50e-12)


def test_a_pump_current_that_is_not_positive_cannot_place_the_lock_point():
    for current in (0.0, -400e-6, float("nan")):
        with pytest.raises(lock.spice.SimulationError):
            lock.charge_lock_point(10e-12, 36e-18, current)


def test_probes_that_cannot_place_the_lock_point_fail():
    with pytest.raises(lock.spice.SimulationError):
        lock.lock_point((50e-12, 1e-15), (50e-12, 2e-15))
    with pytest.raises(lock.spice.SimulationError):
        lock.lock_point((50e-12, 1e-15), (-50e-12, 1e-15))


def test_pump_charge_integrates_the_pump_current_in_its_window():
    t = np.linspace(0, 100e-9, 10001)
    # 400 uA pulses of 250 ps each 10 ns, up then down in turn
    current = np.zeros_like(t)
    for k in range(10):
        sign = 1 if k % 2 == 0 else -1
        current[(t >= k * 10e-9 + 1e-9) & (t < k * 10e-9 + 1.25e-9)] = sign * 400e-6
    assert lock.pump_charge(t, current, 0.5e-9, 10.5e-9) == pytest.approx(100e-15, rel=0.05)
    assert lock.pump_charge(t, current, 10.5e-9, 20.5e-9) == pytest.approx(-100e-15, rel=0.05)
    assert lock.pump_charge(t, current, 0.5e-9, 20.5e-9) == pytest.approx(0.0, abs=5e-15)


def test_pump_charge_fails_outside_its_probe():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        lock.pump_charge(t, np.zeros_like(t), 50e-9, 150e-9)
    with pytest.raises(MeasurementError):
        lock.pump_charge(t, np.zeros_like(t), 60e-9, 50e-9)
    garbled = np.zeros_like(t)
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        lock.pump_charge(t, garbled, 10e-9, 50e-9)


def test_analog_level_swaps_the_counter_beside_the_behavioural_divider(tmp_path):
    from gincolt.loop import analog_level

    real = analog_level(ROOT, False)
    assert real == [f".include {ROOT / 'spice' / 'gincolt_analog.sp'}"]
    swapped = analog_level(ROOT, True)
    instances = [line for line in swapped if line.startswith("xcount")]
    assert len(instances) == 1 and instances[0].endswith(" freq_counter_stand_in")
    assert sum(line.startswith(".subckt freq_counter_stand_in") for line in swapped) == 1
    assert not any(line.endswith(" freq_counter") for line in swapped)


@pytest.mark.parametrize("extra", ["", "xcount2 vdd vss pout g c " + " ".join(["n"] * 12) + " freq_counter\n"])
def test_analog_level_refuses_a_level_without_exactly_one_counter(tmp_path, extra):
    from gincolt.loop import analog_level
    from gincolt.spice import SimulationError

    (tmp_path / "spice").mkdir()
    text = (ROOT / "spice" / "gincolt_analog.sp").read_text()
    if not extra:
        text = "\n".join(line for line in text.splitlines() if not line.startswith("xcount"))
    else:
        text = text.replace(".ends gincolt_analog", extra + ".ends gincolt_analog")
    (tmp_path / "spice" / "gincolt_analog.sp").write_text(text)
    with pytest.raises(SimulationError):
        analog_level(tmp_path, True)


GUIDE_PRINT = """xdut.xbias.nbias = 7.4980064138e-01
xdut.xdivider.q1 = 1.7100000000e+00

vctrl = 7.5132000000e-01
xdut.xbias.xrs.rb = 9.2665716741e-02
xdut.xvco.xm1.msky130_fd_pr__nfet_01v8#dbody = 1.2e-01
vguide#branch = -3.0e-09
"""


def test_read_guide_keeps_the_nodes_inside_the_analog_level(tmp_path):
    from gincolt.loop import read_guide

    path = tmp_path / "guide.txt"
    path.write_text(GUIDE_PRINT)
    assert read_guide(path) == {"xdut.xbias.nbias": pytest.approx(0.74980064138),
                                "xdut.xdivider.q1": pytest.approx(1.71),
                                "xdut.xbias.xrs.rb": pytest.approx(0.092665716741)}


@pytest.mark.parametrize("text", [None, "", "vctrl = 0.75\n", "xdut.xbias.nbias 0.7\n",
                                  "xdut.xbias.nbias = nan\n", "xdut.xbias.nbias = 0.7V\n",
                                  GUIDE_PRINT + "xdut.xbias.pbias = \n"])
def test_read_guide_fails_a_missing_or_garbled_print(tmp_path, text):
    from gincolt.loop import read_guide
    from gincolt.spice import SimulationError

    path = tmp_path / "guide.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        read_guide(path)


def test_the_guide_halves_take_every_block_of_the_analog_level():
    from gincolt.loop import GUIDE_HALVES, keep_blocks, level_instances

    text = (ROOT / "spice" / "gincolt_analog.sp").read_text()
    instances = set(level_instances(text))
    assert len(instances) == 10 and "xvco" in instances and "xpump" in instances
    assert set().union(*GUIDE_HALVES.values()) == instances
    for blocks in GUIDE_HALVES.values():
        kept = keep_blocks(text, blocks)
        assert set(level_instances(kept)) == set(blocks)
        assert "vpump_sense" not in kept
        assert kept.count(".ends gincolt_analog") == 1


def test_only_the_sensed_copy_of_the_level_holds_the_pump_sense():
    from gincolt.loop import PUMP_SENSE, analog_level

    text = (ROOT / "spice" / "gincolt_analog.sp").read_text()
    assert "vpump_sense" not in text and "pump_out" not in text
    assert analog_level(ROOT, False) == [f".include {ROOT / 'spice' / 'gincolt_analog.sp'}"]
    for counter, flop in ((False, False), (True, True)):
        sensed = analog_level(ROOT, counter, flop_stand_in=flop, pump_sense=True)
        assert [line for line in sensed if "vpump_sense" in line] == [PUMP_SENSE]
        pumps = [line for line in sensed if line.startswith("xpump ")]
        assert len(pumps) == 1 and pumps[0].endswith(" ib_cp ib_amp pump_out charge_pump")
        assert sensed.index(PUMP_SENSE) == sensed.index(pumps[0]) + 1
        plain = analog_level(ROOT, counter, flop_stand_in=flop)
        if counter:
            assert not any("vpump_sense" in line or "pump_out" in line for line in plain)
        assert sum(line.startswith(".subckt gincolt_analog ") for line in sensed) == 1


@pytest.mark.parametrize("change", ["none", "two", "elsewhere", "taken"])
def test_the_pump_sense_refuses_a_level_without_one_pump_on_vctrl(change):
    from gincolt.loop import sense_pump
    from gincolt.spice import SimulationError

    text = (ROOT / "spice" / "gincolt_analog.sp").read_text()
    pump = next(line for line in text.splitlines() if line.startswith("xpump "))
    text = {"none": text.replace(pump + "\n", ""),
            "two": text.replace(pump, pump + "\n" + pump),
            "elsewhere": text.replace(pump, pump.replace(" vctrl charge_pump", " vout charge_pump")),
            "taken": text.replace(".ends gincolt_analog", "cpump pump_out vss 1f\n.ends gincolt_analog")}[change]
    with pytest.raises(SimulationError):
        sense_pump(text)


def test_the_probe_deck_alone_carries_the_pump_sense(tmp_path):
    from gincolt.loop import PUMP_CURRENT, PUMP_SENSE, LoopSetup

    corner = SimpleNamespace(vdd=1.8, includes=".include header.spice\n", directory=tmp_path)
    (tmp_path / "logic").mkdir()
    vvp = tmp_path / "logic" / "frac.vvp"
    vvp.write_text("")
    setup = LoopSetup(root=ROOT, corner=corner, n_value=18.37)
    setup.logic["frac"] = vvp
    sensed = setup.loop_deck(corner, 0.75, 40e-9, 120e-9, extra=(PUMP_CURRENT,))
    assert sensed.count(PUMP_SENSE) == 1 and PUMP_CURRENT in sensed and "gincolt_analog.sp" not in sensed
    for extra in ((), ("v(xdut.ib_cp)",)):
        plain = setup.loop_deck(corner, 0.75, 40e-9, 120e-9, extra=extra)
        assert "vpump_sense" not in plain and "gincolt_analog.sp" in plain


def test_the_probe_asks_for_the_sensed_deck(monkeypatch):
    asked = {}

    class Stop(Exception):
        pass

    def loop_deck(corner, vctrl, first, stop, **options):
        asked.update(options)
        return "deck"

    def run(*args, **options):
        raise Stop

    monkeypatch.setattr(lock.spice, "run", run)
    with pytest.raises(Stop):
        lock.probe(SimpleNamespace(fref=FREF, loop_deck=loop_deck), None, None, 0.75, 40e-9, "probe")
    assert asked == {"extra": (lock.PUMP_CURRENT,)}


def test_keep_blocks_refuses_a_block_the_level_lacks():
    from gincolt.loop import keep_blocks
    from gincolt.spice import SimulationError

    text = (ROOT / "spice" / "gincolt_analog.sp").read_text()
    with pytest.raises(SimulationError):
        keep_blocks(text, ("xbias", "xnokit"))


def test_guide_deck_runs_an_operating_point_and_the_loop_deck_carries_its_nodesets(tmp_path):
    from gincolt.loop import LoopSetup

    corner = SimpleNamespace(vdd=1.71, includes=".include header.spice\n", directory=tmp_path)
    (tmp_path / "logic").mkdir()
    vvp = tmp_path / "logic" / "frac.vvp"
    vvp.write_text("")
    setup = LoopSetup(root=ROOT, corner=corner, n_value=18.37, band=6, vctrl_guess=0.75)
    setup.logic["frac"] = vvp
    guide = setup.loop_deck(corner, 0.75132, 20e-9, 73e-9, blocks=("xbias", "xpump"))
    assert "\nop\n" in guide and "print all > guide.txt" in guide and "\ntran " not in guide
    assert "vguide vctrl 0 0.75132" in guide and ".ic " not in guide
    assert "\nxpump " in guide and "\nxvco " not in guide and "gincolt_analog.sp" not in guide
    setup.nodesets = {"xdut.xbias.nbias": 0.7498, "xdut.xdivider.q1": 1.71}
    deck = setup.loop_deck(corner, 0.75132, 20e-9, 73e-9)
    assert ".nodeset v(xdut.xbias.nbias)=0.7498" in deck and ".nodeset v(xdut.xdivider.q1)=1.71" in deck
    assert ".ic v(vctrl)=0.75132" in deck and "\ntran " in deck and "vguide" not in deck


def test_merge_guide_takes_each_net_from_the_half_that_drives_and_loads_it():
    from gincolt.loop import merge_guide

    text = (ROOT / "spice" / "gincolt_analog.sp").read_text()
    oscillator = {"xdut.ib_cp": 1.71, "xdut.ib_vco": 0.81, "xdut.xbias.nbias": 0.75, "xdut.xvco.tail": 0.3,
                  "xdut.xpump.out": 0.0}
    pump = {"xdut.ib_cp": 0.52, "xdut.ib_vco": 1.71, "xdut.xbias.nbias": 0.74, "xdut.xpump.out": 0.9}
    for order in (("oscillator", "pump"), ("pump", "oscillator")):
        halves = {name: {"oscillator": oscillator, "pump": pump}[name] for name in order}
        guide = merge_guide(halves, text)
        assert guide["xdut.ib_cp"] == 0.52 and guide["xdut.ib_vco"] == 0.81
        assert guide["xdut.xvco.tail"] == 0.3 and guide["xdut.xpump.out"] == 0.9
        assert guide["xdut.xbias.nbias"] == (0.75 if order[0] == "oscillator" else 0.74)
        assert len(guide) == 5


def test_analog_level_swaps_the_sign_flop_for_its_delay_stages():
    from gincolt.loop import FLOP_INPUT_STAGES, analog_level

    swapped = analog_level(ROOT, True, flop_stand_in=True)
    instances = [line for line in swapped if line.startswith("xsign")]
    assert len(instances) == 1 and instances[0].endswith(" sign_flop_stand_in")
    start = swapped.index(next(line for line in swapped if line.startswith(".subckt sign_flop_stand_in")))
    body = swapped[start + 1:swapped.index(".ends sign_flop_stand_in")]
    kept = [line.split()[0] for line in body if line.startswith("x")]
    assert sorted(kept) == sorted(FLOP_INPUT_STAGES)
    assert not any("line" in field for line in body for field in line.split()[1:])
    units = {line.split()[0]: line.split() for line in body if line.startswith("xu")}
    assert units["xu7"][1:4] == ["trim7", "fbl", "trim7"] and units["xu0"][1:4] == ["trim0", "fbl", "trim0"]
    ruon = next(line.split() for line in body if line.startswith("xruon "))
    assert ruon[1:4] == ["vss", "refl", "vss"]
    assert not any(line.startswith(".subckt sign_flop ") for line in swapped)
    whole = analog_level(ROOT, True)
    assert any(line.endswith(" sign_flop") for line in whole if line.startswith("xsign"))


def test_sign_flop_stand_in_refuses_a_flop_without_its_stages(tmp_path):
    from gincolt.loop import sign_flop_stand_in
    from gincolt.spice import SimulationError

    (tmp_path / "spice").mkdir()
    text = (ROOT / "spice" / "sign_flop.sp").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("xrap "))
    (tmp_path / "spice" / "sign_flop.sp").write_text(text)
    with pytest.raises(SimulationError, match="xrap"):
        sign_flop_stand_in(tmp_path)


def test_analog_level_refuses_two_sign_flops(tmp_path):
    from gincolt.loop import analog_level
    from gincolt.spice import SimulationError

    (tmp_path / "spice").mkdir()
    text = (ROOT / "spice" / "gincolt_analog.sp").read_text()
    extra = "xsign2 vdd vss ref fb " + " ".join(["t"] * 8) + " early2 sign_flop\n"
    (tmp_path / "spice" / "gincolt_analog.sp").write_text(text.replace(".ends gincolt_analog", extra + ".ends gincolt_analog"))
    (tmp_path / "spice" / "sign_flop.sp").write_text((ROOT / "spice" / "sign_flop.sp").read_text())
    with pytest.raises(SimulationError):
        analog_level(tmp_path, False, flop_stand_in=True)


def test_settled_cycle_is_the_first_from_which_offsets_stay_within_tolerance():
    # 200 ps decaying with 20 cycles onto -30 ps stays within 5 ps from cycle 74 and within 10 ps from 60
    offsets = -30e-12 + 200e-12 * np.exp(-np.arange(200) / 20.0)
    assert lock.settled_cycle(offsets) == 74
    assert lock.settled_cycle(offsets, tolerance=10e-12) == 60


def test_settled_cycle_takes_either_sign_of_a_late_excursion():
    for sign in (1, -1):
        offsets = np.full(120, 12e-12)
        offsets[70] += sign * 6e-12
        assert lock.settled_cycle(offsets) == 71


def test_settled_cycle_of_a_loop_that_starts_settled_is_zero():
    assert lock.settled_cycle(np.full(40, -3e-12)) == 0


def test_settled_cycle_is_none_when_the_last_window_strays():
    offsets = np.zeros(100)
    offsets[-5] = 6e-12
    assert lock.settled_cycle(offsets) is None


@pytest.mark.parametrize("offsets", [np.zeros(10), np.array([0.0] * 40 + [np.nan])])
def test_settled_cycle_fails_short_or_unfinite_offsets(offsets):
    with pytest.raises(MeasurementError):
        lock.settled_cycle(offsets)


def test_vmid_start_leaves_fb_late_of_the_reference_by_the_phase_error(monkeypatch):
    for offset in (300e-12, -700e-12):
        monkeypatch.setattr(lock, "coarse_offset", lambda *args, offset=offset: offset)
        # a later reference lowers the offset by as much, so fb must end 50 ps late
        start = lock.vmid_start(None, None, None, 0.858, phase_error=50e-12, first_reference=40e-9)
        assert start == pytest.approx(40e-9 + offset - 50e-12, abs=1e-16)


def test_the_settle_run_starts_at_vmid_and_reads_when_the_offsets_settled(monkeypatch, tmp_path, capsys):
    wave = synthetic_lock(lambda k: -10e-12 + 200e-12 * np.exp(-k / 4.0), MODULI)
    wave["v(vctrl)"] = np.full_like(wave["time"], 0.858)
    presets = []
    setup = SimpleNamespace(vdd=VDD, fref=FREF, band=4, n_value=18.37,
                            operating_point_guide=lambda corner, vctrl, directory: presets.append(vctrl),
                            loop_deck=lambda corner, vctrl, first, stop: presets.append(vctrl) or "deck")
    monkeypatch.setattr(lock, "calibrate", lambda *args: (0.7354, 55.3e6, {}))
    monkeypatch.setattr(lock.pll_blocks, "presets", lambda corner: (0.56, 0.858, 1.16))
    monkeypatch.setattr(lock, "vmid_start", lambda *args: 40e-9)
    monkeypatch.setattr(lock.spice, "run", lambda *args, **options: "")
    monkeypatch.setattr(lock.spice, "read_wrdata", lambda path: wave)
    monkeypatch.setattr(lock, "check_preset", lambda *args: None)

    lock.settle_main(setup, None, tmp_path, len(MODULI) - lock.ALIGN_EDGE)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert presets == [0.858, 0.858]
    # offsets from edge ALIGN_EDGE on: 200 exp(-k/4) falls within 5 ps at k = 15, 10 cycles after it
    assert float(printed["settled_cycle"]) == 10
    assert float(printed["settled_us"]) == pytest.approx(0.10, abs=1e-6)
    assert float(printed["settled"]) == 1
    assert float(printed["peak_offset_ps"]) == pytest.approx(-10 + 200 * np.exp(-lock.ALIGN_EDGE / 4.0), abs=0.05)
    assert (tmp_path / "offsets.csv").exists() and (tmp_path / "vctrl.csv").exists()


def test_the_settle_run_refuses_behavioural_blocks(monkeypatch):
    monkeypatch.setattr("sys.argv", ["lock.py", "--preset", "vmid", "--vco", "behavioural"])
    with pytest.raises(SystemExit):
        lock.main()
