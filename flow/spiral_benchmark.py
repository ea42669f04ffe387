# ============================================================================
# spiral_benchmark.py         time of the spiral model on 1000 geometries
# ============================================================================
# A report for the tiling search, not a test: the time depends on the machine.

import itertools
import random
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lcosc.spiral.model import Spiral, evaluate, read_stack
from lcosc.spiral.netlist import extracted

COUNT = 1000


def geometries():
    """COUNT geometries over every option of the model."""
    grid = itertools.product(("octagon", "square"), (1, 2, 3, 4, 5), (4.0, 6.0, 8.0, 10.0, 12.0),
                             (2.1, 2.5, 3.0, 4.0, 5.0), (80.0, 100.0, 120.0, 140.0),
                             ("single", "parallel"), ("inductor3", "inductor2"), (False, True))
    spirals = [Spiral(shape, turns, width, space, inner, scheme, device=device, shield=shield)
               for shape, turns, width, space, inner, scheme, device, shield in grid]
    return random.Random(1).sample(spirals, COUNT)


def timed(work, spirals):
    start = time.perf_counter()
    for spiral in spirals:
        work(spiral)
    return time.perf_counter() - start


def main():
    stack = read_stack()
    spirals = geometries()
    passes = {
        "evaluate (L, Rs, C, Q at 2.44 GHz)": lambda s: evaluate(s, stack),
        "evaluate at -40, 27 and 125 C":      lambda s: [evaluate(s, stack, temp=t) for t in (-40, 27, 125)],
        "extracted netlist text":             lambda s: extracted("cell", s, stack),
    }
    print(f"spiral model on {len(spirals)} geometries")
    for label, work in passes.items():
        seconds = timed(work, spirals)
        print(f"  {label:36s} {seconds * 1e3:8.1f} ms   {seconds / len(spirals) * 1e6:7.1f} us each")


if __name__ == "__main__":
    main()
