import bisect
import math
import random

import numpy as np

LOGIC_DELAY = 1.5e-9
TAKE_LEAD_CYCLES = 4
COUNTER_MASK = 0xFFF

CTRL_DEFAULTS = {
    "bias_en": 0, "vco_en": 0, "cp_en": 0, "hold": 0, "band": 0, "amp": 3,
    "cp_trim": 2, "sf_trim": 128, "fc_gate": 0, "fc_clear": 0, "s": 0, "code": 0,
}


class Curve:
    """Piecewise-linear tuning curve, extended along its end slopes."""

    def __init__(self, x, y):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]
        self.slopes = [(y1 - y0) / (x1 - x0) for x0, x1, y0, y1 in zip(self.x, self.x[1:], self.y, self.y[1:])]
        self.last = len(self.x) - 2

    def __call__(self, value):
        index = self._index(value)
        return self.y[index] + self.slopes[index] * (value - self.x[index])

    def slope(self, value):
        return self.slopes[self._index(value)]

    def _index(self, value):
        index = bisect.bisect_right(self.x, value) - 1
        if index < 0:
            return 0
        return self.last if index > self.last else index

    def inverse(self, target, low, high):
        """Control voltage in [low, high] whose frequency is nearest target."""
        f_low, f_high = self(low), self(high)
        if (target - f_low) * (target - f_high) > 0:
            return low if abs(target - f_low) < abs(target - f_high) else high
        for _ in range(80):
            middle = 0.5 * (low + high)
            if (self(middle) - target) * (f_low - target) > 0:
                low, f_low = middle, self(middle)
            else:
                high = middle
        return 0.5 * (low + high)


class Filter:
    """R1-C1 || C2 with the VCO's load on vctrl and the hold switch on the top plate of C1.

    The load is a capacitance that vctrl charges at once and a further one
    that it charges through the varactor bias, with the lag of the VCO's
    tuning. State is vctrl on C2, the top of C1 and, with a lag, the lagging
    share of the tuning voltage. Each mode is solved in its eigenbasis, so a
    segment of constant pump current is exact."""

    def __init__(self, r1, c1, c2, r_hold, load=None):
        load = load or VcoLoad()
        self.c1, self.c2 = c1, c2
        self.node = c2 + load.fast
        self.tuning = load.tuning_weights()
        self.size = len(self.tuning)
        self.modes = {hold: self._mode(r1, c1, c2, load, 1.0 / r_hold if hold else 0.0)
                      for hold in (False, True)}
        self.share, self.rest = self.tuning[0], self.tuning[-1]
        if self.size == 3:
            self.tune, self.span = self._tune_lagged, self._span_lagged
        else:
            self.tune, self.span = self._tune_bare, self._span_bare

    @staticmethod
    def matrix(r1, c1, c2, load, conductance):
        node = c2 + load.fast
        if load.lag > 0.0:
            slow = load.slow / load.lag
            return np.array([[-(1.0 / r1 + slow) / node, 1.0 / (r1 * node), slow / node],
                             [1.0 / (r1 * c1), -(1.0 / r1 + conductance) / c1, 0.0],
                             [1.0 / load.lag, 0.0, -1.0 / load.lag]])
        return np.array([[-1.0 / (r1 * node), 1.0 / (r1 * node)],
                         [1.0 / (r1 * c1), -(1.0 / r1 + conductance) / c1]])

    @classmethod
    def _mode(cls, r1, c1, c2, load, conductance):
        rates, vectors = np.linalg.eig(cls.matrix(r1, c1, c2, load, conductance))
        # a passive RC network has real rates
        rates, vectors = np.real(rates), np.real(vectors)
        inverse = np.linalg.inv(vectors)
        return (tuple(float(rate) for rate in rates), _rows(vectors), _rows(inverse), conductance)

    def segment(self, state, current, hold, preset):
        """Coefficients of one segment of constant inputs."""
        rates, vectors, inverse, conductance = self.modes[hold]
        if self.size == 3:
            s0, s1, s2 = state
            z = [row[0] * s0 + row[1] * s1 + row[2] * s2 for row in inverse]
        else:
            s0, s1 = state
            z = [row[0] * s0 + row[1] * s1 for row in inverse]

        # drive on vctrl and, while held, on the top of C1
        d0 = current / self.node
        if hold:
            d1 = conductance * preset / self.c1
            c = [row[0] * d0 + row[1] * d1 for row in inverse]
        elif d0 != 0.0:
            c = [row[0] * d0 for row in inverse]
        else:
            c = [0.0] * self.size
        return (rates, vectors, z, c)

    def evolve(self, segment, h):
        """(state, integral of the tuning voltage) after h seconds."""
        state, _, area = self.span(segment, h)
        return state, area

    # Each sum keeps the term order of the matrix product that it unrolls, and only terms that
    # are exactly zero are left out. The noise is drawn along the trace, so a change of rounding
    # would change the whole run.
    def _span_lagged(self, segment, h):
        """(state, tuning voltage, its integral) h seconds into a segment of the three-state network."""
        (r0, r1, r2), vectors, (z0, z1, z2), (c0, c1, c2) = segment
        p0, q0 = _phi(r0, h)
        p1, q1 = _phi(r1, h)
        p2, q2 = _phi(r2, h)

        # modes, then back to the nodes
        y0 = z0 * (1.0 + r0 * p0) + c0 * p0
        y1 = z1 * (1.0 + r1 * p1) + c1 * p1
        y2 = z2 * (1.0 + r2 * p2) + c2 * p2
        a0 = z0 * p0 + c0 * q0
        a1 = z1 * p1 + c1 * q1
        a2 = z2 * p2 + c2 * q2
        (u0, v0, w0), (u1, v1, w1), (u2, v2, w2) = vectors
        state = [u0 * y0 + v0 * y1 + w0 * y2, u1 * y0 + v1 * y1 + w1 * y2, u2 * y0 + v2 * y1 + w2 * y2]
        area = self.share * (u0 * a0 + v0 * a1 + w0 * a2) + self.rest * (u2 * a0 + v2 * a1 + w2 * a2)
        return state, self._tune_lagged(state), area

    def _span_bare(self, segment, h):
        """(state, tuning voltage, its integral) h seconds into a segment of the bare filter."""
        (r0, r1), ((u0, v0), (u1, v1)), (z0, z1), (c0, c1) = segment
        p0, q0 = _phi(r0, h)
        p1, q1 = _phi(r1, h)
        y0 = z0 * (1.0 + r0 * p0) + c0 * p0
        y1 = z1 * (1.0 + r1 * p1) + c1 * p1
        state = [u0 * y0 + v0 * y1, u1 * y0 + v1 * y1]
        return state, state[0], u0 * (z0 * p0 + c0 * q0) + v0 * (z1 * p1 + c1 * q1)

    # the top of C1 does not tune
    def _tune_lagged(self, state):
        return self.share * state[0] + self.rest * state[2]

    def _tune_bare(self, state):
        return state[0]


class VcoLoad:
    """The VCO's small-signal load on vctrl and the lag of its tuning.

    fast is charged at once and slow through the varactor bias with time
    constant lag; share of a vctrl step reaches the varactors at once and the
    rest follows with lag."""

    def __init__(self, fast=0.0, slow=0.0, share=1.0, lag=0.0):
        self.fast, self.slow, self.share, self.lag = float(fast), float(slow), float(share), float(lag)

    @classmethod
    def from_params(cls, params):
        return cls(params.vco_load, params.vco_load_slow, params.vco_fast_share, params.vco_lag)

    def tuning_weights(self):
        if self.lag > 0.0:
            return (self.share, 0.0, 1.0 - self.share)
        return (1.0, 0.0)


def _rows(matrix):
    return tuple(tuple(float(value) for value in row) for row in matrix)


def _phi(rate, h):
    """(exp(rate h) - 1)/rate and its integral over [0, h], safe at rate 0."""
    x = rate * h
    if abs(x) < 1e-5:
        return h * (1.0 + x / 2.0 + x * x / 6.0), h * h * (0.5 + x / 6.0 + x * x / 24.0)
    p1 = math.expm1(x) / rate
    return p1, (p1 - h) / rate


def pout_offsets(swallow):
    """VCO cycles from the divider edge to each prescaler edge of its cycle."""
    periods = [2, 2 + (swallow >= 1), 2 + (swallow >= 2), 2, 2, 2, 2, 2, 2]
    offsets, total = [], 0
    for period in periods:
        offsets.append(total)
        total += period
    return offsets


POUT_OFFSETS = [pout_offsets(swallow) for swallow in range(3)]


class Plant:
    """Edge-by-edge model of the analog loop around gincolt_ctrl.

    step() takes the outputs that gincolt_ctrl sets just after reference
    edge k and runs the loop to just after edge k+1. It returns the inputs
    that the logic samples at edge k+1 (early, wide, amp_high, amp_low,
    count), where early and wide judge the comparison at edge k. The same
    dict holds that comparison's record: edge (k), offset (fb minus ref in
    seconds, nan with no fb within half a period), and at the end of the
    step vctrl, the VCO frequency and the output phase in radians against
    channel_n times the reference.

    The test hooks below are read as the loop runs, so a value set between
    two steps acts from the next one. A plant built with compare=False
    skips the comparisons with the pfd's window and the sign flop's
    thresholds (early and wide are None where fb is near ref), and so runs
    on a set that lacks them."""

    def __init__(self, params, channel_n, seed=1, noise=False, compare=True):
        self.params = params
        self.compare = compare
        self.channel_n = float(channel_n)
        self.period = 1.0 / params.fref
        self.curves = [Curve(band.vctrl, band.frequency) for band in params.bands]
        self.filter = Filter(params.r1, params.c1, params.c2, params.hold_resistance,
                             VcoLoad.from_params(params))
        self.presets = {1: params.vlo, 2: params.vmid, 3: params.vhi}

        # test hooks
        self.dtc_gain_scale = 1.0
        self.amplitude_scale = 1.0
        self.frequency_offset_hz = 0.0
        self.static_error_shift_s = 0.0
        self.reference_shift_s = 0.0
        self.vctrl_min = 0.40
        self.vctrl_max = 1.30

        self.random = random.Random(seed)
        self.noise = noise
        if noise:
            self._noise_setup()

        self.edge = 0
        self.ref_times = {0: params.ref_buffer_delay}
        self.time = self.ref_times[0] + LOGIC_DELAY
        self.state = [self.vctrl_min] * self.filter.size
        self.phase = 0.0
        self.target = 18.0
        self.cycle_start = 0.0
        self.cycle_offsets = POUT_OFFSETS[0]
        self.pout_base = 0
        self.up = self.down = False
        self.reset_at = None
        self.pfd_fb = []
        self.fb_edges = []
        self.counter = 0
        self.active = dict(CTRL_DEFAULTS)
        self.previous = dict(CTRL_DEFAULTS)
        self.start_time = self.time

    @property
    def v2(self):
        return self.state[0]

    @property
    def v1(self):
        return self.state[1]

    @property
    def tuning(self):
        return self.filter.tune(self.state)

    # set-up

    def start_in_lock(self, band=None, offset=0.0):
        """Place the loop in lock on channel_n before the first step.

        vctrl is set where the band's curve gives N·fref, and the first fb
        edge lands offset after the pump's lock point, given code 0 for it
        (a modulator that leaves reset at edge 0 issues exactly that)."""
        target = self.channel_n * self.params.fref - self.frequency_offset_hz
        if band is None:
            band = min(range(len(self.curves)), key=lambda index: abs(
                self.curves[index].inverse(target, self.vctrl_min, self.vctrl_max) - self.params.vmid))
        vctrl = self.curves[band].inverse(target, self.vctrl_min, self.vctrl_max)
        self.state = [vctrl] * self.filter.size
        frequency = self._frequency(band, vctrl)

        lock_point = self.params.static_error + self.static_error_shift_s
        self.ref_times[1] = self.period + self.params.ref_buffer_delay + self.reference_shift_s
        crossing = self.ref_times[1] + lock_point + offset - self.params.divider_delay
        self.target = 18.0
        self.phase = self.target - (crossing - self.time) * frequency
        self.cycle_start = self.phase - 18.0
        self.active.update(bias_en=1, vco_en=1, band=band)
        self.previous = dict(self.active)
        return band, vctrl

    # one reference cycle

    def step(self, ctrl):
        p = self.params
        self.previous = self.active
        self.active = dict(self.previous)
        self.active.update(ctrl)
        ctrl = self.active

        k = self.edge
        start = self.time
        if k + 1 not in self.ref_times:
            self.ref_times[k + 1] = (k + 1) * self.period + p.ref_buffer_delay + self.reference_shift_s
        reference = self.ref_times[k + 1]
        end = reference + LOGIC_DELAY

        powered = bool(ctrl["bias_en"])
        self.pump_on = powered and bool(ctrl["cp_en"])
        trim = int(ctrl["cp_trim"]) & 3
        # a short pulse delivers more charge than the DC current would, so the pulse's
        # charge gain at this vctrl scales both currents and their DC ratio keeps the null
        scale = 2.0 * p.pump_gain(trim, self.v2) / (p.pump_up[trim] + p.pump_down[trim])
        self.i_up, self.i_down = p.pump_up[trim] * scale, p.pump_down[trim] * scale
        self.pump_shift = self._pump_shift()
        self.hold = int(ctrl["hold"]) & 3 if powered else 0
        self.vco_on = powered and bool(ctrl["vco_en"])
        self.band = int(ctrl["band"]) & 7

        if ctrl["fc_clear"]:
            self.counter = 0
        pulses_before = self._pulses(self.phase)

        t = start
        ref_pending = True
        while True:
            events = [(end, "end")]
            if ref_pending:
                events.append((reference, "ref"))
            if self.reset_at is not None:
                events.append((self.reset_at, "reset"))
            if self.pfd_fb:
                events.append((self.pfd_fb[0], "fb"))
            when, kind = min(events)
            when = max(when, t)

            segment = self._segment()
            span = None
            if self.vco_on:
                h, span = self._crossing(segment, when - t)
                if h is not None:
                    self._advance(segment, h)
                    t += h
                    self._divider_edge(t)
                    continue
            self._advance(segment, when - t, span)
            t = when

            if kind == "end":
                break
            if kind == "ref":
                ref_pending = False
                self.up = True
            elif kind == "fb":
                self.pfd_fb.pop(0)
                self.down = True
            else:
                self.up = self.down = False
                self.reset_at = None
            if self.up and self.down and self.reset_at is None:
                self.reset_at = t + p.pfd_reset_delay

        if ctrl["fc_gate"] and not ctrl["fc_clear"]:
            self.counter = (self.counter + self._pulses(self.phase) - pulses_before) & COUNTER_MASK

        self.time = end
        self.edge = k + 1
        return self._outputs(k)

    # comparison and outputs

    def _outputs(self, k):
        p = self.params
        reference = self.ref_times.pop(k)
        half = 0.5 * self.period
        nearby = [edge for edge in self.fb_edges if abs(edge - reference) < half]
        self.fb_edges = [edge for edge in self.fb_edges if edge > reference + half - self.period]

        compared = self.previous
        if nearby:
            offset = min(nearby, key=lambda edge: abs(edge - reference)) - reference
            early = wide = None
            if self.compare:
                threshold = p.sign_flop_threshold[int(compared["sf_trim"]) & 255]
                early = int(offset < threshold and bool(compared["bias_en"]))
                wide = int(abs(offset) > p.pfd_window)
        else:
            offset = math.nan
            early = 0
            wide = 1

        ctrl = self.active
        amplitude = 0.0
        if ctrl["bias_en"] and ctrl["vco_en"]:
            amplitude = p.amplitude[int(ctrl["amp"]) & 3] * self.amplitude_scale
        frequency = self._frequency(self.band, self.tuning) if self.vco_on else 0.0
        return {
            "early": early,
            "wide": wide,
            "amp_high": int(amplitude > p.amp_high_threshold),
            "amp_low": int(amplitude < p.amp_low_threshold),
            "count": self.counter,
            "edge": k,
            "offset": offset,
            "vctrl": self.v2,
            "frequency": frequency,
            "phase": 2.0 * math.pi * (self.phase - self.channel_n * p.fref * (self.time - self.start_time)),
        }

    # loop pieces

    def _pump_shift(self):
        """Shift of the pump's view of fb that puts its null at the static error.

        Unequal up and down currents move the null by themselves, by the
        reset delay times their ratio less one, and only the rest is shifted."""
        tr = self.params.pfd_reset_delay
        if self.i_up <= self.i_down:
            null = tr * (self.i_down - self.i_up) / self.i_up
        else:
            null = -tr * (self.i_up - self.i_down) / self.i_down
        return self.params.static_error + self.static_error_shift_s - null

    def _frequency(self, band, vctrl):
        if vctrl < self.vctrl_min:
            vctrl = self.vctrl_min
        if vctrl > self.vctrl_max:
            vctrl = self.vctrl_max
        return self.curves[band](vctrl) + self.frequency_offset_hz

    def _segment(self):
        """Filter coefficients from the present state, with the tuning voltage and VCO frequency there."""
        current = 0.0
        if self.pump_on:
            current = (self.i_up if self.up else 0.0) - (self.i_down if self.down else 0.0)
        preset = self.presets.get(self.hold, 0.0)
        start = self.filter.tune(self.state)
        coefficients = self.filter.segment(self.state, current, self.hold != 0, preset)
        return coefficients, start, self._frequency(self.band, start)

    def _phase_gain(self, segment, h):
        """(VCO cycles over h, state and frequency after it), exact for a tuning curve straight between the ends."""
        coefficients, start, f_start = segment
        state, end, area = self.filter.span(coefficients, h)
        f_end = self._frequency(self.band, end)
        dv = end - start
        if abs(dv) > 1e-12:
            slope = (f_end - f_start) / dv
        else:
            inside = self.vctrl_min < start < self.vctrl_max
            slope = self.curves[self.band].slope(start) if inside else 0.0
        return max(f_start, 0.0) * h + slope * (area - start * h), state, f_end

    def _crossing(self, segment, horizon):
        """(time to the next divider edge, or None past horizon, and the phase gain over horizon if it was found)."""
        need = self.target - self.phase
        if need <= 0.0:
            return 0.0, None
        span = self._phase_gain(segment, horizon)
        if span[0] < need:
            return None, span
        _, _, f_start = segment
        low, high = 0.0, horizon
        h = min(need / max(f_start, 1.0), horizon)
        for _ in range(40):
            gain, _, rate = self._phase_gain(segment, h)
            error = gain - need
            if error > 0.0:
                high = h
            else:
                low = h
            step = error / rate if rate > 0.0 else 0.0
            h_next = h - step
            if not low <= h_next <= high:
                h_next = 0.5 * (low + high)
            if abs(h_next - h) < 1e-18:
                return h_next, None
            h = h_next
        return h, None

    def _advance(self, segment, h, span=None):
        if h <= 0.0:
            return
        gain, state, frequency = span or self._phase_gain(segment, h)
        if self.vco_on:
            self.phase += gain
            if self.noise:
                self.phase += self.random.gauss(0.0, math.sqrt(self.vco_diffusion * h)) * frequency
        if self.noise and self.pump_on:
            density = self.pump_steady_noise + (self.pump_pulsed_noise if (self.up or self.down) else 0.0)
            state[0] += self.random.gauss(0.0, math.sqrt(0.5 * density * h)) / self.filter.node
        state[0] = min(max(state[0], self.vctrl_min), self.vctrl_max)
        self.state = state

    def _ctrl_at(self, time):
        return self.active if time >= self.time else self.previous

    def _divider_edge(self, crossing):
        p = self.params
        frequency = self._frequency(self.band, self.tuning)
        ctrl = self._ctrl_at(crossing - TAKE_LEAD_CYCLES / max(frequency, 1.0))
        swallow = min(int(ctrl["s"]) & 3, 2)
        code = int(ctrl["code"]) & 1023

        fb = crossing + p.divider_delay + p.dtc_delay[code] * self.dtc_gain_scale
        if self.noise:
            fb += self.random.gauss(0.0, self.edge_jitter)
        self.fb_edges.append(fb)
        bisect.insort(self.pfd_fb, fb - self.pump_shift)

        self.pout_base += len(self.cycle_offsets)
        self.cycle_start = self.target
        self.cycle_offsets = POUT_OFFSETS[swallow]
        self.target += 18 + swallow

    def _pulses(self, phase):
        done = phase - self.cycle_start
        return self.pout_base + bisect.bisect_right(self.cycle_offsets, done + 1e-9)

    def _noise_setup(self):
        """White FM of the VCO, white edge jitter and the pump's current noise, from the densities.

        The VCO's diffusion constant comes from L(f) at 1 MHz, taken to fall
        at 20 dB a decade there, and its flicker region is left out. Each
        edge density and each part of the pump's noise is taken as white at
        its median over the grid. The pump's pulsed white part flows while a
        switch conducts, so it is drawn in the pulses alone. Its always-on
        part is drawn all the time, and so is its pulsed flicker, which is
        nearly constant over a pulse and so enters with the square of the
        duty, as in the jitter estimate."""
        p = self.params
        if p.noise is None:
            raise ValueError("noise was asked for but the parameters hold no densities")
        if not p.noise.split:
            raise ValueError("noise was asked for but the densities lack the pump's split parts")
        grid = [math.log(f) for f in p.noise.frequency]
        at_1mhz = _interpolate(grid, p.noise.vco_phase_noise, math.log(1e6))
        f_vco = self.channel_n * p.fref
        self.vco_diffusion = 10.0 ** (at_1mhz / 10.0) * 1e12 / f_vco ** 2
        self.pump_pulsed_noise = _median(p.noise.pump_pulsed_white)
        self.pump_steady_noise = (_median(p.noise.pump_always_on) +
                                  pump_duty(p) ** 2 * _median(p.noise.pump_pulsed_flicker))
        white = sum(_median(getattr(p.noise, name))
                    for name in ("ref_buffer_jitter", "divider_jitter", "dtc_jitter"))
        self.edge_jitter = math.sqrt(white * 0.5 * p.fref)


def pump_duty(params):
    """Share of the reference period in which the pump's switches conduct in lock."""
    return (params.pfd_reset_delay + abs(params.static_error)) * params.fref


def _interpolate(x, y, value):
    index = min(max(bisect.bisect_right(x, value) - 1, 0), len(x) - 2)
    return y[index] + (y[index + 1] - y[index]) * (value - x[index]) / (x[index + 1] - x[index])


def _median(values):
    ordered = sorted(values)
    return ordered[len(ordered) // 2]
