import math
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.registers import (CHANNEL_FRAC, CHANNEL_INT, ERROR_CLEAR, MODE, OVERRIDE_BAND,  # noqa: E402
                             OVERRIDE_GAIN, OVERRIDE_HOLD, OVERRIDE_TRIM, STATUS)

STATE_BAND_SEARCH = 4
STATE_TAIL_AGAIN = 5
# charge a pulse delivers against the pump's DC current
CHARGE_RATIO = 1.17


def nearest_trim(delta):
    """Pump trim whose charge gain times the gain read from delta counts is nearest
    400 uA x 64 MHz/V by ratio."""
    if delta <= 0:
        return 2
    gain = delta / 0.64 / 0.6
    ratios = [abs(math.log(CHARGE_RATIO * (240 + 80 * code) * gain / (400 * 64))) for code in range(4)]
    return min(range(4), key=lambda code: ratios[code])


async def start_clock(dut, reset=None):
    cocotb.start_soon(Clock(dut.clk_ref, 10, unit="ns").start())
    if reset is not None:
        getattr(dut, reset).value = 0
        for _ in range(2):
            await FallingEdge(dut.clk_ref)
        getattr(dut, reset).value = 1
        await FallingEdge(dut.clk_ref)


# pump trim

@cocotb.test()
async def pump_trim_rule(dut):
    for delta in range(-5, 90):
        dut.count_low.value = 400
        dut.count_high.value = 400 + delta
        await Timer(1, unit="ns")
        assert int(dut.cp_trim.value) == nearest_trim(delta), f"delta {delta}"


# gain loop

COARSE_START_SHIFT = 10
FINE_SHIFT = 4


def walk(start, moves, shift=COARSE_START_SHIFT, slow=False, before=None):
    """G after each of moves (+1 up, -1 down) at a fixed shift, with the step scaled by G
    above the fine step, and unscaled but four times as far on a slow residue. The loop
    registers its step, so the scale is the word from one decision further back."""
    word = start << 3
    scale = word if before is None else before << 3
    gains = []
    for move in moves:
        step = 1 << shift
        if shift > FINE_SHIFT and not slow:
            step = max(step, scale >> (17 - shift))
        scale = word
        if slow:
            step <<= 2
        word = min(max(word + move * step, 0), (1 << 19) - 1)
        gains.append(word >> 3)
    return gains


async def gain_run(dut, pattern, start=30000, fine=False, slow=False):
    """Drives (residue, early) pairs at the loop's ports one clock apart, as the
    modulator and the sign flop present them, and returns G after each decision, which
    the loop applies one edge after it is taken."""
    dut.load.value = 1
    dut.load_value.value = start
    dut.load_fine.value = int(fine)
    dut.background.value = 0
    dut.slow_residue.value = int(slow)
    dut.enable.value = 0
    dut.early.value = 0
    dut.residue.value = 0x8000
    await FallingEdge(dut.clk_ref)
    dut.load.value = 0
    dut.enable.value = 1
    gains = []
    for residue, early in pattern:
        dut.residue.value = residue
        dut.early.value = early
        await FallingEdge(dut.clk_ref)
        gains.append(int(dut.gain.value))
    dut.enable.value = 0
    dut.residue.value = 0x8000
    await FallingEdge(dut.clk_ref)
    gains.append(int(dut.gain.value))
    return gains[1:]


@cocotb.test()
async def gain_loop_sign_and_pipeline(dut):
    await start_clock(dut, "rst_sync_n")
    residues = [0xC000, 0x4000] * 20

    # early follows the residue of the edge before: a gain that is too small
    aligned = [(residue, int(previous >= 0x8000)) for residue, previous in zip(residues, [0x8000] + residues)]
    gains = await gain_run(dut, aligned)
    assert gains[-1] == walk(30000, [1] * (len(residues) - 1))[-1], gains[:4]

    # the same decisions one edge late read the opposite sign
    late = [(residue, int(residue >= 0x8000)) for residue in residues]
    gains = await gain_run(dut, late)
    assert gains[-1] == walk(30000, [-1] * (len(residues) - 1))[-1], gains[:4]

    # a residue at its middle carries no sign
    gains = await gain_run(dut, [(0x8000, 1)] * 10)
    assert gains[-1] == 30000

    # a fine load steps by 2
    gains = await gain_run(dut, aligned[:11], fine=True)
    assert gains[-1] == 30000 + 2 * 10
    assert int(dut.fine.value) == 1


def aligned(residues, too_small):
    """(residue, early) pairs with early judging the residue of the edge before."""
    previous = [0x8000] + residues
    return [(residue, int((last >= 0x8000) == too_small)) for residue, last in zip(residues, previous)]


@cocotb.test()
async def gain_loop_edge_rule(dut):
    await start_clock(dut, "rst_sync_n")
    outer = [0xF000, 0x0800] * 10
    inner = [0xC000, 0x4000] * 10

    # on a slow residue at the fine step, an edge next to the wrap steps by 4 x 2 units
    gains = await gain_run(dut, aligned(outer, True), fine=True, slow=True)
    assert gains[-1] == 30000 + 8 * (len(outer) - 1), gains[:4]
    gains = await gain_run(dut, aligned(outer, False), fine=True, slow=True)
    assert gains[-1] == 30000 - 8 * (len(outer) - 1), gains[:4]

    # the same edges one edge late read the opposite sign
    late = [(residue, int(residue >= 0x8000)) for residue in outer]
    gains = await gain_run(dut, late, fine=True, slow=True)
    assert gains[-1] == 30000 - 8 * (len(outer) - 1), gains[:4]

    # residues away from the wrap carry no decision there, but do on a fast residue
    gains = await gain_run(dut, aligned(inner, True), fine=True, slow=True)
    assert gains[-1] == 30000
    assert int(dut.edge_decision.value) == 0
    gains = await gain_run(dut, aligned(inner, True), fine=True, slow=False)
    assert gains[-1] == 30000 + 2 * (len(inner) - 1)

    # only one side of the wrap: decisions alternate with gaps, and each one counts
    mixed = [0xF000, 0x4000, 0x0800, 0xC000] * 5
    gains = await gain_run(dut, aligned(mixed, False), fine=True, slow=True)
    assert gains[-1] == 30000 - 8 * 10, gains[:6]

    # the coarse step as well, four times as far an edge
    gains = await gain_run(dut, aligned(outer, False), slow=True)
    assert gains[-1] == walk(30000, [-1] * (len(outer) - 1), slow=True)[-1], gains[:4]
    gains = await gain_run(dut, aligned(inner, False), slow=True)
    assert gains[-1] == 30000

def decided(residues, moves):
    """(residue, early) pairs whose decisions are moves, each judging the residue before."""
    previous = [0x8000] + residues
    return [(residue, int((last >= 0x8000) == (move > 0))) for residue, last, move in zip(residues, previous, moves)]


@cocotb.test()
async def gain_loop_coarse_step(dut):
    await start_clock(dut, "rst_sync_n")
    residues = [0xC000, 0x4000] * 5

    # below 16384 the coarse step is 128 units, above it grows with G; the fine step does not
    for start in (10000, 30000, 60000):
        gains = await gain_run(dut, aligned(residues, True), start=start)
        assert gains[1:] == walk(start, [1] * (len(residues) - 1)), (start, gains)
    assert walk(10000, [1])[0] == 10128 and walk(60000, [1])[0] == 60468
    gains = await gain_run(dut, aligned(residues, True), start=60000, fine=True)
    assert gains[-1] == 60000 + 2 * (len(residues) - 1), gains

    # a window whose net is under an eighth of its decisions halves a coarse step, and one
    # with a clear net keeps it
    mixed = [0xC000, 0x4000] * 18
    for moves, shift in (([0, 1, 1] + [-1, 1] * 16 + [1], COARSE_START_SHIFT - 1),
                         ([0] + [1] * 35, COARSE_START_SHIFT)):
        pattern = decided(mixed, moves) + aligned(residues, True)[2:10]
        gains = await gain_run(dut, pattern, start=30000)
        expected = walk(gains[-5], [1] * 4, shift=shift, before=gains[-6])[-1]
        assert abs(gains[-1] - expected) <= 1, (shift, gains[-5:], expected)


@cocotb.test()
async def gain_loop_ends(dut):
    await start_clock(dut, "rst_sync_n")
    up = [(0xC000 if index % 2 else 0x4000, 0 if index % 2 else 1) for index in range(12)]
    gains = await gain_run(dut, up, start=65300)
    assert gains[-1] == 0xFFFF
    assert int(dut.at_end.value) == 1

    # past the end the word stays there, however the decisions turn, until the next load
    turned = up + [(0xC000 if index % 2 else 0x4000, 1 if index % 2 else 0) for index in range(6)]
    gains = await gain_run(dut, turned, start=65300)
    assert gains[-6:] == [0xFFFF] * 6, gains
    gains = await gain_run(dut, turned[:4], start=30000)
    assert gains[-1] == walk(30000, [1] * 3)[-1], gains
    assert int(dut.at_end.value) == 0

    down = [(0xC000 if index % 2 else 0x4000, 1 if index % 2 else 0) for index in range(12)]
    gains = await gain_run(dut, down, start=300)
    assert gains[-1] == 0
    assert int(dut.at_end.value) == 1


# offset loop

@cocotb.test()
async def offset_loop_direction_and_ends(dut):
    await start_clock(dut, "rst_sync_n")
    dut.stage_limit.value = 2
    dut.take.value = 1
    for early, end in ((1, 0), (0, 255)):
        dut.load.value = 1
        dut.load_value.value = 128
        dut.enable.value = 0
        await FallingEdge(dut.clk_ref)
        dut.load.value = 0
        dut.enable.value = 1
        dut.early.value = early

        # early too often lowers the threshold, by 8 codes a window of 8 at first, one
        # edge after the window's last decision
        for _ in range(8):
            await FallingEdge(dut.clk_ref)
        assert int(dut.trim.value) == 128
        await FallingEdge(dut.clk_ref)
        assert int(dut.trim.value) == (120 if early else 136)
        for _ in range(400):
            await FallingEdge(dut.clk_ref)
        assert int(dut.trim.value) == end
        assert int(dut.at_end.value) == 1
        assert int(dut.converged.value) == 0

    # decisions count only while take is high, so a window of 8 takes 16 edges at half
    dut.load.value = 1
    dut.load_value.value = 128
    dut.enable.value = 0
    await FallingEdge(dut.clk_ref)
    dut.load.value = 0
    dut.enable.value = 1
    dut.early.value = 1
    dut.take.value = 0
    for _ in range(40):
        await FallingEdge(dut.clk_ref)
    assert int(dut.trim.value) == 128
    for index in range(15):
        dut.take.value = index % 2
        await FallingEdge(dut.clk_ref)
    assert int(dut.trim.value) == 128
    dut.take.value = 1
    await FallingEdge(dut.clk_ref)
    dut.take.value = 0
    await FallingEdge(dut.clk_ref)
    assert int(dut.trim.value) == 120


# gain scaling of a channel moved from its training fraction

@cocotb.test()
async def gain_scale_known_answers(dut):
    await start_clock(dut, "rst_sync_n")
    cases = [(33740, 63488, 65470), (21768, 63488, 65405), (49500, 63488, 64881), (65535, 65000, 63488)]
    for gain, train, own in cases:
        numerator = 18 * 65536 + train
        denominator = 18 * 65536 + own
        dut.gain_in.value = gain
        dut.numerator.value = numerator
        dut.denominator.value = denominator
        dut.start.value = 1
        await FallingEdge(dut.clk_ref)
        dut.start.value = 0
        for _ in range(120):
            await FallingEdge(dut.clk_ref)
            if int(dut.done.value):
                break
        assert int(dut.done.value) == 1
        exact = (2 * gain * numerator + denominator) // (2 * denominator)
        assert int(dut.overflow.value) == int(exact > 0xFFFF)
        assert int(dut.gain_out.value) == min(exact, 0xFFFF), (gain, train, own)


# gincolt_ctrl: registers and band choice

async def ctrl_reset(dut):
    dut.reg_write.value = 0
    dut.reg_addr.value = STATUS
    dut.reg_wdata.value = 0
    for name in ("early", "wide", "amp_high", "amp_low", "count"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk_ref)


async def write(dut, address, data):
    dut.reg_write.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    await FallingEdge(dut.clk_ref)
    dut.reg_write.value = 0


async def read(dut, address):
    dut.reg_addr.value = address
    await Timer(1, unit="ns")
    return int(dut.reg_rdata.value)


@cocotb.test()
async def register_refusals(dut):
    await start_clock(dut)
    await ctrl_reset(dut)
    await write(dut, CHANNEL_FRAC, 24248)
    await write(dut, CHANNEL_INT, 18)
    await write(dut, OVERRIDE_GAIN, 31000)
    assert await read(dut, STATUS) >> 6 & 1 == 0
    before = [await read(dut, address) for address in range(12)]

    refused = [(STATUS, 1), (0x0B, 1), (0x0C, 5), (0x1F, 0xFFFF), (MODE, 3), (MODE, 0x8001),
               (CHANNEL_INT, 20), (CHANNEL_INT, 18 + 0x20), (CHANNEL_INT, 19)]
    for address, data in refused:
        await write(dut, address, data)
        assert await read(dut, STATUS) >> 6 & 1 == 1, (address, data)
        after = [await read(dut, number) for number in range(12)]
        assert [after[number] for number in range(8)] == [before[number] for number in range(8)], (address, data)
        await write(dut, ERROR_CLEAR, 0)
        assert await read(dut, STATUS) >> 6 & 1 == 0

    # a fraction below N = 18.2 is refused when the integer part commits it
    await write(dut, CHANNEL_FRAC, 13106)
    await write(dut, CHANNEL_INT, 18)
    assert await read(dut, STATUS) >> 6 & 1 == 1
    assert int(dut.channel_frac.value) == 24248
    await write(dut, ERROR_CLEAR, 0)

    # the channel ends are taken
    await write(dut, CHANNEL_FRAC, 13107)
    await write(dut, CHANNEL_INT, 18)
    assert int(dut.channel_frac.value) == 13107
    await write(dut, CHANNEL_FRAC, 0)
    await write(dut, CHANNEL_INT, 19)
    assert await read(dut, CHANNEL_INT) == 19
    assert int(dut.channel_integer.value) == 1
    assert await read(dut, STATUS) >> 6 & 1 == 0


@cocotb.test()
async def hold_rule(dut):
    await start_clock(dut)
    await ctrl_reset(dut)
    for frac, held, slow in ((64936, 0, 1), (64937, 1, 1), (63488, 0, 0), (63487, 0, 0), (65535, 1, 1),
                             (39322, 0, 0)):
        await write(dut, CHANNEL_FRAC, frac)
        await write(dut, CHANNEL_INT, 18)
        await Timer(1, unit="ns")
        assert int(dut.held_channel.value) == held, frac
        assert int(dut.slow_channel.value) == slow, frac
    await write(dut, CHANNEL_FRAC, 0)
    await write(dut, CHANNEL_INT, 19)
    await Timer(1, unit="ns")
    assert int(dut.held_channel.value) == 0 and int(dut.slow_channel.value) == 0


async def search(dut, counts, n_value):
    """Band search against a table of counts at vmid, one a band; returns the chosen
    band and the bands that were counted."""
    await ctrl_reset(dut)
    frac = int(round((n_value - 18) * 65536))
    await write(dut, CHANNEL_FRAC, frac)
    await write(dut, CHANNEL_INT, 18)
    await write(dut, MODE, 1)
    counted = []
    gate = 0
    for _ in range(2000):
        band = int(dut.band.value)
        dut.count.value = counts[band]
        if gate and not int(dut.fc_gate.value):
            counted.append(band)
        gate = int(dut.fc_gate.value)
        state = await read(dut, STATUS) & 0xF
        if state == STATE_TAIL_AGAIN:
            return int(dut.band.value), counted
        await FallingEdge(dut.clk_ref)
    raise AssertionError("band search never ended")


@cocotb.test()
async def band_choice(dut):
    await start_clock(dut)
    # counts at vmid in steps of about 23 counts (37.5 MHz), band 0 lowest
    counts = [1088 + 23 * band for band in range(8)]
    for n_value in (18.2, 18.37, 18.6, 18.99, 19.0 - 1 / 65536):
        target = 64 * n_value
        chosen, counted = await search(dut, counts, n_value)
        best = min(range(8), key=lambda band: abs(counts[band] - target))
        assert chosen == best, (n_value, chosen, counted)
        assert counted[0] == 4 and len(counted) in (3, 4)

    # a target beside band 0 needs the fourth count, and band 0 is chosen
    low = [1165 + 23 * band for band in range(8)]
    chosen, counted = await search(dut, low, 18.2)
    assert counted == [4, 2, 1, 0] and chosen == 0

    # and band 7 is measured by the third step
    high = [1000 + 23 * band for band in range(8)]
    chosen, counted = await search(dut, high, 18.999)
    assert counted == [4, 6, 7] and chosen == 7

    # every count is kept: the second count is nearest although the search goes on past it
    uneven = [1100, 1120, 1140, 1160, 1175, 1177, 1200, 1230]
    chosen, counted = await search(dut, uneven, 18.34)
    assert counted == [4, 2, 3] and chosen == 4, (chosen, counted)



@cocotb.test()
async def mode_writes(dut):
    await start_clock(dut)
    await ctrl_reset(dut)
    assert await read(dut, STATUS) & 0xF == 0
    assert int(dut.bias_en.value) == 0 and int(dut.vco_en.value) == 0

    # a run starts with the bias alone, then the oscillator at full tail on vmid
    await write(dut, MODE, 1)
    await FallingEdge(dut.clk_ref)
    assert await read(dut, STATUS) & 0xF == 1
    assert int(dut.bias_en.value) == 1 and int(dut.vco_en.value) == 0
    for _ in range(40):
        await FallingEdge(dut.clk_ref)
    assert await read(dut, STATUS) & 0xF == 2
    assert int(dut.vco_en.value) == 1 and int(dut.amp.value) == 3 and int(dut.hold.value) == 2

    # off from anywhere
    await write(dut, MODE, 0)
    await FallingEdge(dut.clk_ref)
    assert await read(dut, STATUS) & 0xF == 0
    assert int(dut.bias_en.value) == 0 and int(dut.vco_en.value) == 0 and int(dut.cp_en.value) == 0
    assert int(dut.fc_gate.value) == 0 and int(dut.s.value) == 0 and int(dut.code.value) == 0

    # mode 2 runs on the override words, with the loop open while a preset is held
    await write(dut, OVERRIDE_BAND, 6)
    await write(dut, OVERRIDE_TRIM, (77 << 8) | (3 << 2) | 1)
    await write(dut, OVERRIDE_GAIN, 31000)
    await write(dut, OVERRIDE_HOLD, 0b1111)
    await write(dut, MODE, 2)
    for _ in range(110):
        await FallingEdge(dut.clk_ref)
    assert await read(dut, STATUS) & 0xF == 12
    assert int(dut.band.value) == 6 and int(dut.amp.value) == 1 and int(dut.cp_trim.value) == 3
    assert int(dut.sf_trim.value) == 77 and await read(dut, 0x0A) == 31000
    assert int(dut.hold.value) == 3 and int(dut.cp_en.value) == 0 and int(dut.s.value) == 0

    # released, with both loops held: the pump runs and the words stay
    await write(dut, OVERRIDE_HOLD, 0b1100)
    for _ in range(50):
        dut.early.value = 1
        await FallingEdge(dut.clk_ref)
    assert int(dut.hold.value) == 0 and int(dut.cp_en.value) == 1
    assert int(dut.sf_trim.value) == 77 and await read(dut, 0x0A) == 31000

    # a trim write reloads the word in mode 2
    await write(dut, OVERRIDE_TRIM, (90 << 8) | (3 << 2) | 1)
    for _ in range(3):
        await FallingEdge(dut.clk_ref)
    assert int(dut.sf_trim.value) == 90
