#!/usr/bin/env python3
"""Dummy gate loads of the ring parent (vco): each untapped stage carries two c2c input devices a side."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import size_c2c

UNTAPPED_STAGES = 5


def sizes():
    pair = dict(size_c2c.sizes())["Ninp"]
    return [(f"Ndummy{stage}{side}{copy}", pair)
            for stage in range(1, UNTAPPED_STAGES + 1) for side in "pn" for copy in (1, 2)]


if __name__ == "__main__":
    for device, nfin in sizes():
        print(f"vco {device} nfin={nfin}")
