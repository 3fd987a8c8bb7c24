"""Every node that the hold deck sets with .ic exists in the cell that it names.

ngspice stops the whole deck on an .ic of a node that is not in the circuit, as it did once the
sequencer lost two inverters that the hold deck still named."""

import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import hold  # noqa: E402

CELLS = {"xseq": "mb_seq", "xhead": "mb_header", "xlatch": "mb_latch6"}


class HoldNodesTest(unittest.TestCase):
    def test_internal_nodes_exist(self):
        for node in hold.SEARCHING:
            if "." not in node:
                continue
            instance, name = node.split(".", 1)
            self.assertIn(instance, CELLS, node)
            with open(os.path.join(ROOT, "cells", CELLS[instance] + ".sp")) as handle:
                text = handle.read().lower()
            self.assertRegex(text, r"(^|\s)" + re.escape(name.lower()) + r"(\s|$)", node)


if __name__ == "__main__":
    unittest.main()
