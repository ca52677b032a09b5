#!/usr/bin/env python3
"""Encoder test vectors"""

import argparse
import itertools
import os
import random
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from moucam.encoder import WORDS, priority  # noqa: E402

OUTPUT = os.path.join("tests", "cases", "encoder_vectors.txt")
COMMAND = "python3 scripts/write_encoder_vectors.py"
SEED = 2718
RANDOM_PATTERNS = 256
ALL_MISMATCHED = (1 << WORDS) - 1


def patterns():
    """Return the MM patterns in bench order."""
    chosen = [ALL_MISMATCHED ^ (1 << word) for word in range(WORDS)]
    chosen.append(ALL_MISMATCHED)
    for low, high in itertools.combinations(range(WORDS), 2):
        chosen.append(ALL_MISMATCHED ^ (1 << low) ^ (1 << high))
    chosen.append(0)
    draw = random.Random(SEED)
    chosen.extend(draw.getrandbits(WORDS) for _ in range(RANDOM_PATTERNS))
    return chosen


def vector_text():
    """Return the vector file, one MM_HIT_MULTI_ADDR hex word a line."""
    lines = [
        f"// written by {COMMAND}",
        "// MM, HIT, MULTI_HIT and ADDR of each search, from moucam.encoder.priority",
        f"// single hits, no hit, every pair, all sixteen, then {RANDOM_PATTERNS} patterns from seed {SEED}",
    ]
    for mm in patterns():
        hit, address, multi_hit = priority(mm)
        lines.append(f"{mm:04x}_{int(hit):x}_{int(multi_hit):x}_{address:x}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=os.path.join(ROOT, OUTPUT))
    arguments = parser.parse_args()

    # write the file
    text = vector_text()
    with open(arguments.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    count = sum(1 for line in text.splitlines() if not line.startswith("//"))
    print(f"write_encoder_vectors: wrote {count} vectors to {arguments.output}")


if __name__ == "__main__":
    main()
