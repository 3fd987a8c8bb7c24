import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import merge_fingers  # noqa: E402


def case():
    with open(os.path.join(HERE, "cases", "fingers.spice")) as handle:
        return handle.read()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "X"}


class MergeTest(unittest.TestCase):
    def test_fingers_add_up(self):
        text, fingers, count = merge_fingers.merge(case())
        self.assertEqual((fingers, count), (5, 3))
        pmos = [words for words in devices(text).values() if "sg13_hv_pmos" in words][0]
        self.assertEqual(pmos[1:6], ["Y", "G", "VDD", "VDD", "sg13_hv_pmos"])
        # the finger drawn the other way adds its source area to the drain
        self.assertIn("w=30u", pmos)
        self.assertIn("ng=3", pmos)
        self.assertIn("ad=3p", pmos)
        self.assertIn("as=6p", pmos)
        self.assertIn("pd=12u", pmos)
        self.assertIn("ps=18u", pmos)

    def test_other_length_stays_apart(self):
        text, _, _ = merge_fingers.merge(case())
        nmos = [words for words in devices(text).values() if "sg13_hv_nmos" in words]
        self.assertEqual(sorted(words[7] for words in nmos), ["l=0.45u", "l=1u"])

    def test_capacitors(self):
        text, _, _ = merge_fingers.merge(case())
        caps = sorted(" ".join(words[1:]) for words in devices(text).values() if "cap_cmim" in words)
        self.assertEqual(caps, ["VDD VSS cap_cmim l=20u w=20u m=2", "VSS VDD cap_cmim l=20u w=20u m=1"])
        self.assertIn("C0 Y VSS 1.5e-15", text)
        self.assertIn("C1 G Y 2e-16", text)

    def test_garbled_fails(self):
        for bad in ("w=10x", "w=", "w10u"):
            text = case().replace("w=10u l=0.4u pre_layout=0\nX1", f"{bad} l=0.4u pre_layout=0\nX1", 1)
            with self.subTest(bad=bad), self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge(text)

    def test_missing_area_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(case().replace("ad=1p pd=4u ", "", 1))

    def test_no_device_fails(self):
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(".subckt empty A\nC0 A 0 1f\n.ends empty\n")


if __name__ == "__main__":
    unittest.main()
