import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import argparse
import os
import re
import shutil
import subprocess
import time

import numpy as np

from model import cosim
from model.params import Params
from model.registers import (CHANNEL_FRAC, CHANNEL_INT, ERROR_CLEAR, MODE, OVERRIDE_BAND, OVERRIDE_GAIN,
                             OVERRIDE_HOLD, OVERRIDE_TRIM, STATUS)
from model.plant import Curve

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
COLD_START_CHANNELS = (18.2, 18.37, 18.6, 18.99, 18.993, 18.998, 18.999, 19.0)
COLD_START_CYCLES = 3500
SEARCH_CYCLES = 900
EDGE_MARGIN = 2.5e6
LOCK_LIMIT_US = 30.0
CLOSED_COUNT = 1152
GAIN_TOLERANCE = 0.01
SETTLED_GAIN = 0.005
UNREACHABLE_SCALE = 0.45
GAIN_ERROR_START = 1.10
GAIN_START = 18000
HOLD_THRESHOLD = 600
THRESHOLD_CYCLES = 3000
DRIFT = 1.01
DRIFT_AFTER = 200
DRIFT_RESIDUE = 0.004
MANUAL_GAIN_ERROR = 0.03
CODE_TOP = 1023
GAIN_FIT_ROUNDS = 20
WINDOW_CYCLES = 131
RELOCK_CHANNEL = 18.2
KICK_HZ = 30e6
KICK_AFTER = 200
KICK_CYCLES = 40
RELOCK_CYCLES = 7000
CHATTER_FROM = 90
CHATTER_TO = 200
TAIL_STEP_CYCLES = 20
TAIL_DECISIONS = 4
HELD_COUNTS = (1150, 1154)
HELD_AFTER = 200
HELD_COLD_CYCLES = 2800
WIDE_BURSTS = (7, 8)
WIDE_AFTER = 200
FALLING_SCALE = 0.45
SIGN_CHANNELS = (18.5, 18.37)
SIGN_SCALES = (1.02, 0.98)



def parameter_sets(folder=ROOT / "tests" / "cases"):
    """The sets that the model bench measured at each corner."""
    return {corner: Params.from_json(folder / f"model_params_{corner}.json") for corner in CORNERS}


# expected answers from the parameters

def vmid_frequencies(params, offset=0.0):
    return [Curve(band.vctrl, band.frequency)(params.vmid) + offset for band in params.bands]


def nearest_bands(params, target, offset=0.0, tie_hz=3.2e6):
    """Bands whose vmid frequency is nearest target; two when they lie within the
    resolution of two counts of each other."""
    distance = [abs(f - target) for f in vmid_frequencies(params, offset)]
    best = min(distance)
    return {band for band, value in enumerate(distance) if value - best < tie_hz}


def used_codes(gain):
    """Codes 0 to the highest one that a residue can reach with the gain word."""
    return min(int(65535 * gain) >> 22, CODE_TOP) + 1


def dtc_lsb(params, n_value, scale=1.0):
    """Slope of the line fitted to the DTC's delays over the codes that the channel uses.

    The codes reach about Tvco/LSB, so the fit and its range are iterated together.
    A line over all 1024 codes misses a bowed curve by up to 1% there."""
    delays = np.asarray(params.dtc_delay, dtype=float) * scale
    if delays.shape != (CODE_TOP + 1,) or not np.all(np.isfinite(delays)):
        raise ValueError("the DTC's delays must be 1024 finite values")
    codes = np.arange(CODE_TOP + 1)
    period = 1.0 / (n_value * params.fref)
    count = CODE_TOP + 1
    for _ in range(GAIN_FIT_ROUNDS):
        slope = np.polyfit(codes[:count], delays[:count], 1)[0]
        if slope <= 0.0:
            raise ValueError("the DTC's delay does not rise with its code")
        wanted = used_codes(64.0 * period / slope)
        if wanted == count:
            break
        count = wanted
    return slope


def ideal_gain(params, n_value, scale=1.0):
    return 64.0 / (n_value * params.fref) / dtc_lsb(params, n_value, scale)


def channel_frac(n_value):
    return 0 if n_value >= 19.0 else int(round((n_value - 18.0) * 65536))


def held(n_value):
    frac = channel_frac(n_value)
    return n_value < 19.0 and min(frac, 65536 - frac) < 600


# checks, each returning a list of the reasons that it failed

def check_locked(result, restarts_allowed=False):
    status, reasons = result["status"], []
    if not status["locked"] or status["state"] != "lock":
        reasons.append(f"not locked at the end (state {status['state']})")
    if not restarts_allowed and status["restarts"]:
        reasons.append(f"{status['restarts']} restarts of band search")
    return reasons


def check_cold_start(result, params, n_value, scale=1.0, since=0, restarts_allowed=False):
    status = result["status"]
    reasons = check_locked(result, restarts_allowed)
    if status["cal_failed"]:
        reasons.append("calibration failed")
    if result["lock_time_us"] is None:
        reasons.append("offset never settled within 5 ps")
    elif result["lock_time_us"] - since / params.fref * 1e6 > LOCK_LIMIT_US:
        reasons.append(f"lock time {result['lock_time_us']:.2f} us")
    bands = nearest_bands(params, n_value * params.fref)
    if status["band"] not in bands:
        reasons.append(f"band {status['band']}, nearest {sorted(bands)}")
    if n_value < 19.0:
        ideal = ideal_gain(params, n_value, scale)
        if abs(status["gain"] / ideal - 1) > GAIN_TOLERANCE:
            reasons.append(f"G {status['gain']} against {ideal:.0f}")
    return reasons


def lock_index(result):
    """First cycle in lock with both loops trained, where events after lock count from."""
    locked = np.nonzero(np.asarray(result["locked"]) & np.asarray(result["trained"]))[0]
    return int(locked[0]) if len(locked) else None


def first_index(flags, since=0):
    found = np.nonzero(np.asarray(flags)[since:])[0]
    return int(found[0]) + since if len(found) else None


def check_lock_flag(result, integer=False):
    """locked rises with the first window that shows lock after the loop closes, ahead of
    the trained loops on a fractional channel, and stays high through a clean start."""
    first_locked = first_index(result["locked"])
    first_trained = first_index(result["trained"])
    if first_locked is None or first_trained is None:
        return ["locked or trained never rose"]
    reasons = []
    if first_locked > first_trained or (not integer and first_locked == first_trained):
        reasons.append(f"locked rose at cycle {first_locked}, the loops trained at {first_trained}")
    if not np.all(result["locked"][first_locked:]):
        reasons.append("locked fell during a clean start")
    return reasons


def check_products(result):
    """Every edge of the run: the code is the residue times the gain word, over 2^22."""
    checks = result.get("product_checks", 0)
    if not checks:
        return ["no code was checked against acc·G"]
    count = result.get("product_error_count")
    if count is None:
        return ["the code check left no count"]
    if count:
        cycle, code, expected, residue, gain = result["product_errors"][0]
        return [f"{count} of {checks} codes differ from acc·G/2^22, first at cycle {cycle} "
                f"(code {code}, {residue}·{gain} gives {expected})"]
    return []


class Bench:
    def __init__(self, sets):
        self.sets = sets
        self.cases = []
        self.checks = []

    def add(self, case, check):
        # the plant's own noise with a fixed seed, so that the sign decisions dither as on silicon
        case.setdefault("noise", True)
        case.setdefault("seed", 1)
        self.cases.append(case)
        self.checks.append(lambda result, check=check: check(result) + check_products(result))

    def cold_starts(self):
        for corner, params in self.sets.items():
            for n_value in COLD_START_CHANNELS:
                def check(result, params=params, n_value=n_value):
                    return (check_cold_start(result, params, n_value) +
                            check_lock_flag(result, integer=n_value >= 19.0))

                self.add({"name": f"cold_start_{corner}_{n_value}", "params": params, "n_value": n_value,
                          "cycles": COLD_START_CYCLES}, check)

    def band_edges(self):
        """Targets just either side of the point between adjacent bands, moved onto
        N = 18.6 by a frequency offset of the curves."""
        n_value = 18.6
        for corner, params in self.sets.items():
            target = n_value * params.fref
            centres = vmid_frequencies(params)
            for band in range(len(centres) - 1):
                middle = 0.5 * (centres[band] + centres[band + 1])
                for side, expected in ((-1, band), (+1, band + 1)):
                    offset = target - (middle + side * EDGE_MARGIN)
                    self.add({"name": f"band_edge_{corner}_{band}{'-+'[side > 0]}", "params": params,
                              "n_value": n_value, "cycles": SEARCH_CYCLES,
                              "initial": {"frequency_offset_hz": offset}},
                             lambda result, expected=expected: self.check_search(result, expected))

            # end bands at their own centres and beyond them
            for band, beyond in ((0, -20e6), (7, 20e6)):
                for extra in (0.0, beyond):
                    offset = target - (centres[band] + extra)
                    self.add({"name": f"end_band_{corner}_{band}{'_beyond' if extra else ''}",
                              "params": params, "n_value": n_value, "cycles": SEARCH_CYCLES,
                              "initial": {"frequency_offset_hz": offset}},
                             lambda result, band=band: self.check_search(result, band))

    @staticmethod
    def check_search(result, expected):
        states = result["state"]
        done = np.nonzero(states > 4)[0]
        if not len(done):
            return ["band search never ended"]
        band = int(result["band"][-1])
        return [] if band == expected else [f"band {band}, expected {expected}"]

    def closed_count(self):
        params = self.sets["tt"]

        def check(result):
            reasons = check_locked(result)
            in_lock = result["state"] == 11
            counts = result["last_count"][in_lock]
            windows = np.unique(counts)
            if len(counts) < 1000:
                reasons.append("too short in lock")
            if np.any(np.abs(windows - CLOSED_COUNT) > 1):
                reasons.append(f"closed-loop counts {windows.tolist()}")
            return reasons

        self.add({"name": "closed_count_tt_18.6", "params": params, "n_value": 18.6,
                  "cycles": COLD_START_CYCLES}, check)

    def unreachable_gain(self):
        params = self.sets["tt"]
        for n_value in (18.37, 18.99, 18.993):
            def check(result):
                status = result["status"]
                reasons = check_locked(result)
                if not status["cal_failed"]:
                    reasons.append("calibration failure not reported")
                if status["lock_lost"]:
                    reasons.append("lock reported lost")
                # a channel trained at its training fraction is moved with G scaled from the end
                if result["gain"].max() != 0xFFFF:
                    reasons.append(f"G never reached its end (highest {result['gain'].max()})")
                return reasons

            self.add({"name": f"unreachable_gain_tt_{n_value}", "params": params, "n_value": n_value,
                      "cycles": COLD_START_CYCLES, "initial": {"dtc_gain_scale": UNREACHABLE_SCALE}}, check)

    def slow_residue(self):
        cases = [("ff", 18.999, 1.0), ("tt", 18.9945, None)]
        for corner, n_value, scale in cases:
            params = self.sets[corner]
            if scale is None:
                # G_START then lies 10% below the word that the DTC needs
                scale = ideal_gain(params, n_value) / (GAIN_ERROR_START * GAIN_START)

            def check(result, params=params, n_value=n_value, scale=scale):
                reasons = check_cold_start(result, params, n_value, scale)
                gain = result["gain"][result["state"] >= 9]
                if len(gain) and (gain.max() >= 0xFFFF or gain.min() <= 0):
                    reasons.append("G ran to an end")
                tail = result["gain"][-1000:]
                if tail.max() - tail.min() > SETTLED_GAIN * tail.mean():
                    reasons.append(f"G still moving: {tail.min()} to {tail.max()}")
                return reasons

            self.add({"name": f"slow_residue_{corner}_{n_value}", "params": params, "n_value": n_value,
                      "cycles": COLD_START_CYCLES + 500, "initial": {"dtc_gain_scale": scale}}, check)

    def hold_threshold(self):
        """A 1% step of the DTC's gain 2 us after lock, either way, at min(F, 65536 - F) = 600,
        the slowest residue that trains in place, and one step at 599, where G is held."""
        for corner, params in self.sets.items():
            for distance, scale in ((HOLD_THRESHOLD, DRIFT), (HOLD_THRESHOLD, 1 / DRIFT), (HOLD_THRESHOLD - 1, DRIFT)):
                n_value = 19.0 - distance / 65536

                def check(result, params=params, n_value=n_value, scale=scale, held_word=distance < HOLD_THRESHOLD):
                    reasons = check_locked(result)
                    first = lock_index(result)
                    if first is None:
                        return reasons + ["never locked"]
                    gain = result["gain"]
                    before = int(gain[first + DRIFT_AFTER - 4])
                    after = int(gain[-1])
                    if held_word:
                        if (gain[first:] != before).any():
                            reasons.append(f"G moved from {before} to {after} on a held channel")
                        return reasons

                    # the word in place is still settling 2 us after lock, so the wanted word
                    # comes from the stepped curve and not from G before the step
                    wanted = ideal_gain(params, n_value, scale)
                    if abs(after / wanted - 1) > DRIFT_RESIDUE:
                        reasons.append(f"G {after} after the step, {wanted:.0f} wanted (G {before} before it)")
                    return reasons

                side = "held" if distance < HOLD_THRESHOLD else ("up" if scale > 1 else "down")
                self.add({"name": f"hold_threshold_{corner}_{distance}_{side}", "params": params,
                          "n_value": n_value, "cycles": COLD_START_CYCLES + THRESHOLD_CYCLES,
                          "after_lock": [{"cycles": DRIFT_AFTER, "set": {"dtc_gain_scale": scale}}]}, check)

            # mode 2 trains in place from the override word at the coarsest step
            n_value = 19.0 - HOLD_THRESHOLD / 65536
            ideal = ideal_gain(params, n_value)
            band = min(nearest_bands(params, n_value * params.fref))
            for error in (-MANUAL_GAIN_ERROR, MANUAL_GAIN_ERROR):
                start = int(round(ideal * (1 + error)))
                setup = [[OVERRIDE_BAND, band], [OVERRIDE_TRIM, (128 << 8) | 2], [OVERRIDE_GAIN, start],
                         [OVERRIDE_HOLD, 0]]

                def check_manual(result, ideal=ideal, start=start):
                    status = result["status"]
                    reasons = []
                    if not status["locked"] or status["state"] != "manual":
                        reasons.append(f"not locked in mode 2 (state {status['state']})")
                    gain = result["gain"][result["state"] == 12]
                    if len(gain) and (gain.max() >= 0xFFFF or gain.min() <= 0):
                        reasons.append("G ran to an end")
                    if abs(status["gain"] / ideal - 1) > GAIN_TOLERANCE:
                        reasons.append(f"G {status['gain']} against {ideal:.0f} from {start}")
                    return reasons

                self.add({"name": f"hold_threshold_{corner}_{HOLD_THRESHOLD}_manual_{'low' if error < 0 else 'high'}",
                          "params": params, "n_value": n_value, "mode": 2, "cycles": THRESHOLD_CYCLES,
                          "setup": setup}, check_manual)

    def trim_end(self):
        params = self.sets["tt"]
        shift = params.sign_flop_threshold[0] - 10e-12 - params.static_error

        def check(result):
            reasons = check_locked(result)
            if not result["status"]["cal_failed"]:
                reasons.append("calibration failure not reported")
            if result["status"]["sf_trim"] != 0:
                reasons.append(f"trim {result['status']['sf_trim']}, not at its end")
            return reasons

        self.add({"name": "trim_end_tt_18.37", "params": params, "n_value": 18.37,
                  "cycles": COLD_START_CYCLES, "initial": {"static_error_shift_s": shift}}, check)

    def rising_swing(self):
        for corner, params in self.sets.items():
            scale = 1.15

            def check(result, params=params, scale=scale):
                reasons = check_locked(result)
                first = lock_index(result)
                if first is None:
                    return reasons
                before, after = int(result["amp"][first]), int(result["amp"][-1])
                swing = params.amplitude[after] * scale
                if params.amplitude[before] * scale > params.amp_high_threshold and after >= before:
                    reasons.append(f"tail stayed at {after}")
                if swing > params.amp_high_threshold:
                    reasons.append(f"swing {swing:.3f} V left above the threshold at tail {after}")
                return reasons

            self.add({"name": f"rising_swing_{corner}_18.6", "params": params, "n_value": 18.6,
                      "cycles": COLD_START_CYCLES,
                      "after_lock": [{"cycles": 100, "set": {"amplitude_scale": scale}}]}, check)

    def unreachable_curve(self):
        params = self.sets["tt"]
        n_value = 18.2
        target = n_value * params.fref

        # every band 1 MHz above the target with vctrl at its lower rail
        lowest = min(Curve(band.vctrl, band.frequency)(0.40) for band in params.bands)
        offset = target + 1e6 - lowest

        def check_cold(result):
            status = result["status"]
            reasons = []
            if not status["lock_lost"] or status["restarts"] < 1:
                reasons.append("loss of lock not reported")
            if result["locked"].any():
                reasons.append("lock reported on a curve that cannot reach")
            return reasons

        self.add({"name": "unreachable_curve_tt_18.2", "params": params, "n_value": n_value,
                  "cycles": COLD_START_CYCLES, "initial": {"frequency_offset_hz": offset}}, check_cold)

        # the same 1 MHz shortfall in the locked band after lock
        bands = sorted(nearest_bands(params, target))
        curve = params.bands[bands[0]]
        shift = target + 1e6 - Curve(curve.vctrl, curve.frequency)(0.40)

        def check_drift(result):
            status = result["status"]
            first = lock_index(result)
            reasons = []
            if first is None:
                return ["never locked"]
            if not status["lock_lost"] or status["restarts"] < 1:
                reasons.append("loss of lock not reported")
            if result["locked"][first:].all():
                reasons.append("locked never fell")
            return reasons

        self.add({"name": "unreachable_drift_tt_18.2", "params": params, "n_value": n_value,
                  "cycles": COLD_START_CYCLES + 1500,
                  "after_lock": [{"cycles": 100, "set": {"frequency_offset_hz": shift}}]}, check_drift)

    def relock(self):
        """A 40-cycle frequency kick after lock that slips the phase: one loss of lock, then
        a search whose every count is new, ending in the nearest band."""
        for corner, params in self.sets.items():
            def check(result, params=params):
                first = lock_index(result)
                if first is None:
                    return ["never locked"]
                status = result["status"]
                kick = first + KICK_AFTER
                reasons = check_cold_start(result, params, RELOCK_CHANNEL, since=kick, restarts_allowed=True)
                if not status["lock_lost"] or status["restarts"] != 1:
                    reasons.append(f"{status['restarts']} restarts, one loss of lock wanted")
                if result["locked"][kick:].all():
                    reasons.append("locked never fell")
                return reasons

            self.add({"name": f"relock_{corner}_{RELOCK_CHANNEL}", "params": params, "n_value": RELOCK_CHANNEL,
                      "cycles": RELOCK_CYCLES,
                      "after_lock": [{"cycles": KICK_AFTER, "set": {"frequency_offset_hz": KICK_HZ}},
                                     {"cycles": KICK_AFTER + KICK_CYCLES, "set": {"frequency_offset_hz": 0.0}}]},
                     check)

    def amp_chatter(self):
        """amp_high toggling at random times off the clock through the first tail trim. Each
        tail decision must follow amp_high as it stood two edges before, and the sequencer
        must go on to lock."""
        n_value = 18.37
        for corner, params in self.sets.items():
            def check(result, params=params):
                reasons = check_cold_start(result, params, n_value)
                probes = result["probes"]
                state, timer, edge = probes["state_now"], probes["timer"], probes["amp_high_edge"]
                amp = result["amp"]
                decisions = wrong = 0
                for cycle in range(1, len(state) - 1):
                    if state[cycle] not in (3, 5) or timer[cycle] != 0 or np.isnan(edge[cycle - 1]):
                        continue
                    decisions += 1
                    stepped = amp[cycle + 1] == amp[cycle] - 1
                    if stepped != (edge[cycle - 1] == 1 and amp[cycle] != 0):
                        wrong += 1
                if decisions < 2:
                    reasons.append(f"{decisions} tail decisions under chatter")
                if wrong:
                    reasons.append(f"{wrong} of {decisions} tail decisions did not follow amp_high two edges back")
                trimming = int(np.sum(state == 3))
                if trimming > TAIL_DECISIONS * TAIL_STEP_CYCLES + 2:
                    reasons.append(f"tail trim held for {trimming} cycles")
                return reasons

            self.add({"name": f"amp_high_chatter_{corner}_{n_value}", "params": params, "n_value": n_value,
                      "cycles": COLD_START_CYCLES, "probes": True,
                      "events": [{"at": CHATTER_FROM, "set": {"amp_high_chatter": True}},
                                 {"at": CHATTER_TO, "set": {"amp_high_chatter": False}}]}, check)

    def held_counts(self):
        """The closed-loop count held two off 1152 from the closing of the loop (no lock) and
        after lock (loss of lock)."""
        n_value = 18.37
        for corner, params in self.sets.items():
            for held in HELD_COUNTS:
                def check_cold(result, held=held):
                    reasons = []
                    if result["locked"].any():
                        reasons.append(f"lock reported with the count at {held}")
                    if result["status"]["restarts"] < 1:
                        reasons.append("acquisition never gave up")
                    return reasons

                self.add({"name": f"count_{held}_cold_{corner}_{n_value}", "params": params, "n_value": n_value,
                          "cycles": HELD_COLD_CYCLES, "initial": {"count_hold": held}}, check_cold)

                def check_after(result, held=held):
                    first = lock_index(result)
                    if first is None:
                        return ["never locked"]
                    start = first + HELD_AFTER
                    status = result["status"]
                    reasons = []
                    if not status["lock_lost"] or status["restarts"] < 1:
                        reasons.append("loss of lock not reported")
                    fall = first_index(result["locked"] == 0, start)
                    if fall is None or fall - start > 2 * WINDOW_CYCLES:
                        reasons.append(f"locked did not fall within two windows of the count at {held}")
                    elif result["locked"][fall:].any():
                        reasons.append(f"lock reported again with the count at {held}")
                    return reasons

                self.add({"name": f"count_{held}_after_lock_{corner}_{n_value}", "params": params,
                          "n_value": n_value, "cycles": COLD_START_CYCLES + 500,
                          "after_lock": [{"cycles": HELD_AFTER, "set": {"count_hold": held}}]}, check_after)

    def wide_windows(self):
        """7 wide cycles in one window after lock keep lock, 8 lose it."""
        n_value = 18.37
        for corner, params in self.sets.items():
            for cycles in WIDE_BURSTS:
                def check(result, cycles=cycles):
                    first = lock_index(result)
                    if first is None:
                        return ["never locked"]
                    status = result["status"]
                    start = first + WIDE_AFTER
                    if cycles < 8:
                        reasons = check_locked(result)
                        if status["lock_lost"]:
                            reasons.append(f"lock lost on {cycles} wide cycles")
                        if not result["locked"][first:].all():
                            reasons.append(f"locked fell on {cycles} wide cycles")
                        return reasons
                    reasons = []
                    if not status["lock_lost"] or status["restarts"] < 1:
                        reasons.append(f"loss of lock not reported on {cycles} wide cycles")
                    fall = first_index(result["locked"] == 0, start)
                    if fall is None or fall - start > 2 * WINDOW_CYCLES:
                        reasons.append("locked did not fall within two windows")
                    return reasons

                self.add({"name": f"wide_{cycles}_cycles_{corner}_{n_value}", "params": params, "n_value": n_value,
                          "cycles": COLD_START_CYCLES + 500,
                          "after_lock": [{"cycles": WIDE_AFTER, "set": {"wide_burst": cycles}}]}, check)

    def falling_swing(self):
        for corner, params in self.sets.items():
            scale = FALLING_SCALE

            def check(result, params=params, scale=scale):
                reasons = check_locked(result)
                first = lock_index(result)
                if first is None:
                    return reasons + ["never locked"]
                before, after = int(result["amp"][first]), int(result["amp"][-1])
                swing = params.amplitude[after] * scale
                if params.amplitude[before] * scale < params.amp_low_threshold and after <= before:
                    reasons.append(f"tail stayed at {after}")
                if swing < params.amp_low_threshold and after != 3:
                    reasons.append(f"swing {swing:.3f} V left below the threshold at tail {after}")
                if swing > params.amp_high_threshold:
                    reasons.append(f"swing {swing:.3f} V above the upper threshold at tail {after}")
                return reasons

            self.add({"name": f"falling_swing_{corner}_18.6", "params": params, "n_value": 18.6,
                      "cycles": COLD_START_CYCLES,
                      "after_lock": [{"cycles": 100, "set": {"amplitude_scale": scale}}]}, check)

    def gain_sign(self):
        """A DTC 2% long or short at F = 32768 and N = 18.37, where a decision taken one edge
        late reverses the lag-one correlation: G must still reach the word that the DTC needs."""
        for corner, params in self.sets.items():
            for n_value in SIGN_CHANNELS:
                for scale in SIGN_SCALES:
                    self.add({"name": f"gain_sign_{corner}_{n_value}_dtc_{'long' if scale > 1 else 'short'}",
                              "params": params, "n_value": n_value, "cycles": COLD_START_CYCLES,
                              "initial": {"dtc_gain_scale": scale}},
                             lambda result, params=params, n_value=n_value, scale=scale:
                             check_cold_start(result, params, n_value, scale))

    def register_writes(self):
        params = self.sets["tt"]
        bad = [(STATUS, 0x1234), (0x0C, 1), (0x1F, 0xFFFF), (MODE, 3), (MODE, 0xFFFF),
               (CHANNEL_FRAC, 1000), (CHANNEL_INT, 18), (CHANNEL_INT, 19), (CHANNEL_INT, 20),
               (CHANNEL_INT, 18 + 0x100)]
        start = 2800
        writes = [[start + 10 * index, address, data] for index, (address, data) in enumerate(bad)]

        def check(result, cleared):
            status = result["status"]
            reasons = check_locked(result)
            registers = result["registers"]
            if status["write_refused"] == cleared:
                reasons.append("refusal flag " + ("left set" if cleared else "not set"))
            if registers[CHANNEL_INT] != 18 or registers[MODE] != 1:
                reasons.append(f"channel {registers[CHANNEL_INT]} or mode {registers[MODE]} changed")
            if status["lock_lost"]:
                reasons.append("lock lost after a refused write")
            after = result["locked"][start:]
            if not after.all():
                reasons.append("locked fell after the writes")
            return reasons

        for cleared in (False, True):
            extra = [[start + 200, ERROR_CLEAR, 0]] if cleared else []
            self.add({"name": f"register_refusals{'_cleared' if cleared else ''}_tt_18.37", "params": params,
                      "n_value": 18.37, "cycles": COLD_START_CYCLES, "writes": writes + extra},
                     lambda result, cleared=cleared: check(result, cleared))

        # mode 2 runs on the override words with no search
        band = min(nearest_bands(params, 18.37 * params.fref))
        gain = int(round(ideal_gain(params, 18.37)))
        setup = [[OVERRIDE_BAND, band], [OVERRIDE_TRIM, (128 << 8) | (1 << 2) | 2], [OVERRIDE_GAIN, gain],
                 [OVERRIDE_HOLD, 0]]

        def check_manual(result):
            status = result["status"]
            reasons = []
            if not status["locked"] or status["state"] != "manual":
                reasons.append(f"not locked in mode 2 (state {status['state']})")
            if status["band"] != band or status["amp"] != 2 or status["cp_trim"] != 1:
                reasons.append(f"band {status['band']}, tail {status['amp']} or pump trim {status['cp_trim']} "
                               "not the override")
            if (result["state"] == 4).any():
                reasons.append("band search ran in mode 2")
            if abs(status["gain"] / gain - 1) > GAIN_TOLERANCE:
                reasons.append(f"G {status['gain']} against {gain}")
            return reasons

        self.add({"name": "overrides_tt_18.37", "params": params, "n_value": 18.37, "mode": 2,
                  "cycles": 1500, "setup": setup}, check_manual)

        # an accepted channel write while locked searches again and locks on the new channel
        def check_move(result):
            reasons = check_cold_start(result, params, 18.6, since=start)
            if result["status"]["lock_lost"]:
                reasons.append("a channel write counted as loss of lock")
            if not (result["state"][start:] == 4).any():
                reasons.append("band search did not run again")
            return reasons

        self.add({"name": "channel_write_tt_18.37_to_18.6", "params": params, "n_value": 18.37,
                  "cycles": start + COLD_START_CYCLES,
                  "writes": [[start, CHANNEL_FRAC, channel_frac(18.6)], [start + 1, CHANNEL_INT, 18]]},
                 check_move)


def reset_test(build_dir, defines=()):
    """The Icarus reset test: returns (unknown outputs, failures, log)."""
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise RuntimeError(f"{name} is not on PATH")
    build_dir.mkdir(parents=True, exist_ok=True)
    target = build_dir / "tb_ctrl_reset.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *[f"-D{name}" for name in defines],
                               "-s", "tb_ctrl_reset", "-o", str(target),
                               *sources, str(ROOT / "tests" / "cases" / "rtl" / "tb_ctrl_reset.sv")],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise RuntimeError("reset test does not compile:\n" + compiled.stdout + compiled.stderr)
    ran = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=300)
    log = ran.stdout + ran.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)\s*$", log, re.MULTILINE))
    if ran.returncode or "unknown_outputs" not in figures or "failures" not in figures:
        raise RuntimeError("reset test did not finish:\n" + log)
    return int(figures["unknown_outputs"]), int(figures["failures"]), log


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench of gincolt_ctrl around the plant")
    parser.add_argument("--only", help="run the cases whose name contains one of these comma-separated texts")
    args = parser.parse_args(argv)

    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    directory.mkdir(parents=True, exist_ok=True)

    unknown, reset_failures, _ = reset_test(directory / "reset")
    print(f"{'PASS' if unknown == 0 and reset_failures == 0 else 'FAIL'} reset_test: "
          f"{unknown} unknown outputs, {reset_failures} failures")

    bench = Bench(parameter_sets())
    for builder in (bench.cold_starts, bench.band_edges, bench.closed_count, bench.unreachable_gain,
                    bench.slow_residue, bench.hold_threshold, bench.trim_end, bench.rising_swing, bench.unreachable_curve,
                    bench.register_writes, bench.relock, bench.amp_chatter, bench.held_counts, bench.wide_windows,
                    bench.falling_swing, bench.gain_sign):
        builder()
    chosen = [(case, check) for case, check in zip(bench.cases, bench.checks)
              if not args.only or any(text in case["name"] for text in args.only.split(","))]

    started = time.perf_counter()
    results = cosim.run([case for case, _ in chosen], directory / "cosim")
    elapsed = time.perf_counter() - started

    passed = int(unknown == 0 and reset_failures == 0)
    failed = 1 - passed
    for (case, check), result in zip(chosen, results):
        reasons = check(result)
        lock = result["lock_time_us"]
        detail = f"lock {lock:.2f} us" if lock is not None else "no settled lock"
        if reasons:
            failed += 1
            print(f"FAIL {case['name']}: {'; '.join(reasons)} ({detail})")
        else:
            passed += 1
            print(f"PASS {case['name']}: {detail}, band {result['status']['band']}, G {result['status']['gain']}")

    cycles = sum(case["cycles"] for case, _ in chosen)
    print(f"{passed} passed, {failed} failed")
    print(f"co-simulation speed: {cycles / elapsed:.0f} reference cycles a second "
          f"({cycles} cycles in {elapsed:.1f} s)")
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
