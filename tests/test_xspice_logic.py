"""The search logic's XSPICE gates (make xlogic) against the search as the RTL states it.

ngspice runs the gates on a random UP sequence (fixed seed) with two resets, UP settling 2 ns
before each READY edge, and every code after a READY edge must equal the code of a plain model
of rtl/zcs_search.sv."""

import os
import random
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
GATES = os.path.join(HERE, "..", "build", "xspice", "zcs_search.cir")

PERIOD = 10e-6
EDGES = 80
RESETS = (0, 41)  # edges before which RSTN is pulsed low


def reference(ups):
    """Codes after each edge: code 32 after reset, six bit decisions, then one step an edge."""
    codes = []
    code, trial = 32, 32
    for edge, up in enumerate(ups):
        if edge in RESETS:
            code, trial = 32, 32
        if trial:
            code = (code if up else code & ~trial) | (trial >> 1)
            trial >>= 1
        elif up:
            code = min(code + 1, 63)
        else:
            code = max(code - 1, 0)
        codes.append(code)
    return codes


def deck(ups):
    # UP settles 2 ns before READY rises, closer than the comparator gives it (about 4 ns);
    # UP steps in 10 ps and RSTN in 10 ns, so that neither input ramps between edges
    up_points, rstn_points, previous = ["0 0"], ["0 0"], 0
    for edge, up in enumerate(ups):
        start = edge * PERIOD
        up_points.append(f"{start + 4.99799e-6:.9g} {previous} {start + 4.998e-6:.9g} {up}")
        previous = up
        if edge in RESETS:
            rstn_points.append(f"{start + 1.98e-6:.9g} 1 {start + 1.99e-6:.9g} 0 {start + 2.2e-6:.9g} 0 "
                               f"{start + 2.21e-6:.9g} 1")
        else:
            rstn_points.append(f"{start + 1.99e-6:.9g} 1")
    samples = "\n".join(f"meas tran c{edge} find code at={edge * PERIOD + 9e-6:.9g}" for edge in range(len(ups)))
    return f"""search logic gates
.include {GATES}
vr r 0 pulse(0 1 5u 10n 10n 2u {PERIOD})
vu u 0 pwl({' '.join(up_points)})
vn n 0 pwl({' '.join(rstn_points)})
ain [r u n] [rb ub nb] bin
.model bin adc_bridge in_low=0.5 in_high=0.5
x1 rb ub nb d0 d1 d2 d3 d4 d5 zcs_search_gates
aout [d0 d1 d2 d3 d4 d5] [a0 a1 a2 a3 a4 a5] bout
.model bout dac_bridge out_low=0 out_high=1
.control
tran 0.1u {len(ups) * PERIOD}
let code = v(a0)+2*v(a1)+4*v(a2)+8*v(a3)+16*v(a4)+32*v(a5)
{samples}
.endc
.end
"""


class XspiceLogicTest(unittest.TestCase):
    def test_gates_follow_the_rtl(self):
        self.assertTrue(os.path.exists(GATES), "run make xlogic first")
        rng = random.Random(7)
        # runs of equal UP, so that the tracking reaches both ends as well
        ups = []
        while len(ups) < EDGES:
            ups += [rng.randint(0, 1)] * rng.randint(1, 12)
        ups = ups[:EDGES]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "logic.sp")
            with open(path, "w") as handle:
                handle.write(deck(ups))
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        codes = {}
        for line in result.stdout.splitlines():
            fields = line.split()
            if len(fields) >= 3 and fields[0].startswith("c") and fields[0][1:].isdigit() and fields[1] == "=":
                codes[int(fields[0][1:])] = round(float(fields[2]))
        self.assertEqual(len(codes), EDGES, result.stdout[-2000:] + result.stderr[-2000:])
        self.assertEqual([codes[edge] for edge in range(EDGES)], reference(ups))
        self.assertIn(63, codes.values())


if __name__ == "__main__":
    unittest.main()
