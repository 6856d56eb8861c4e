import sys
import time

from model import loop
from model.params import Params, nominal
from model.plant import CTRL_DEFAULTS, Plant


def plant_speed(params, cycles=20000, fraction=24248):
    """Reference cycles a second of CPU time, locked at N = 18 + fraction/65536."""
    n_value = 18 + fraction / 65536
    plant = Plant(params, n_value)
    band, _ = plant.start_in_lock()
    ctrl = dict(CTRL_DEFAULTS, bias_en=1, vco_en=1, cp_en=1, band=band)
    sequence = loop.modulator(fraction, loop.gain_word(n_value, 1e-12), cycles)
    start = time.process_time()
    for swallow, code in sequence:
        plant.step(dict(ctrl, s=swallow, code=code))
    return cycles / (time.process_time() - start)


if __name__ == "__main__":
    params = Params.from_json(sys.argv[1]) if len(sys.argv) > 1 else nominal()
    print(f"plant_cycles_per_second = {plant_speed(params):.0f}")
