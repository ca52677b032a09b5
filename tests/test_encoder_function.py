"""Encoder function and vector tests"""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import write_encoder_vectors  # noqa: E402
from moucam.encoder import priority  # noqa: E402

ALL = 0xFFFF


def matching(*words):
    """Return MM with the given words matched and every other word mismatched."""
    mm = ALL
    for word in words:
        mm &= ~(1 << word)
    return mm


class Priority(unittest.TestCase):
    def test_no_hit(self):
        print("\nencoder function: no hit", file=sys.stderr)
        self.assertEqual(priority(ALL), (False, 0, False))

    def test_single_hits(self):
        print("encoder function: every single hit", file=sys.stderr)
        for word in range(16):
            self.assertEqual(priority(matching(word)), (True, word, False), word)

    def test_lower_word_wins_in_either_order(self):
        print("encoder function: words 3 and 9 matching, in either bit order", file=sys.stderr)
        self.assertEqual(priority(matching(3, 9)), (True, 3, True))
        self.assertEqual(priority(matching(9, 3)), (True, 3, True))
        self.assertEqual(priority(0b1111_1101_1111_0111), (True, 3, True))
        self.assertEqual(priority(matching(9, 15)), (True, 9, True))
        self.assertEqual(priority(matching(0, 15)), (True, 0, True))

    def test_all_hits(self):
        print("encoder function: all sixteen words matching", file=sys.stderr)
        self.assertEqual(priority(0), (True, 0, True))

    def test_bad_values(self):
        print("encoder function: values that are not a 16-bit int", file=sys.stderr)
        for value in (-1, 65536, True, False, 3.0, "7", None, [0]):
            with self.assertRaises(ValueError, msg=repr(value)):
                priority(value)


class Vectors(unittest.TestCase):
    def test_patterns(self):
        print("encoder vectors: the set of patterns", file=sys.stderr)
        patterns = write_encoder_vectors.patterns()
        self.assertEqual(len(patterns), 16 + 1 + 120 + 1 + write_encoder_vectors.RANDOM_PATTERNS)
        self.assertEqual(patterns[:16], [matching(word) for word in range(16)])
        self.assertEqual(patterns[16], ALL)
        self.assertIn(matching(3, 9), patterns)
        self.assertIn(matching(14, 15), patterns)
        self.assertEqual(patterns[137], 0)
        self.assertEqual(patterns, write_encoder_vectors.patterns())

    def test_lines_carry_the_answers(self):
        print("encoder vectors: known lines", file=sys.stderr)
        lines = write_encoder_vectors.vector_text().splitlines()
        vectors = [line for line in lines if not line.startswith("//")]
        self.assertEqual(vectors[3], "fff7_1_0_3")
        self.assertEqual(vectors[16], "ffff_0_0_0")
        self.assertIn("fdf7_1_1_3", vectors)
        self.assertEqual(vectors[137], "0000_1_1_0")
        self.assertIn(write_encoder_vectors.COMMAND, lines[0])

    def test_committed_file_is_current(self):
        print("encoder vectors: the committed file equals a fresh generation", file=sys.stderr)
        path = os.path.join(ROOT, write_encoder_vectors.OUTPUT)
        with open(path, encoding="utf-8") as handle:
            committed = handle.read()
        self.assertEqual(committed, write_encoder_vectors.vector_text(),
                         "run python3 scripts/write_encoder_vectors.py and commit the file")


if __name__ == "__main__":
    unittest.main()
