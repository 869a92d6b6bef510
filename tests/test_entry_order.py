import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

from measure import parse_figures  # noqa: E402

MEASURE = os.path.join(HERE, "..", "benches", "entry_order.inc")
VDD = 1.8
STARTS = [100e-9, 300e-9, 500e-9]
FIGURES = ["entry_hold_ns", "entry_bias_ns", "entry_gap_ns"]

# awake level first, and the node as the bench probes it
SIGNALS = {
    "amp_en": (VDD, "AMP_EN"),
    "amp_en_full": (VDD, "AMP_EN_FULL"),
    "amp_en_b": (0.0, "AMP_EN_B"),
    "hold_on": (VDD, "HOLD_ON"),
    "bias_en_b": (0.0, "BIAS_EN_B"),
}


# linear edges, each (start, end) in ns after its entry's start, back to awake 100 ns later
def deck(entries, skip=()):
    lines = ["known sleep entries for the entry-order measure\n", f"VDD VDDA 0 {VDD}\n"]
    for signal, (awake, node) in SIGNALS.items():
        if signal in skip:
            continue
        asleep = VDD - awake
        points = [(0.0, awake)]
        for start, edges in zip(STARTS, entries):
            if signal not in edges:
                continue
            begin, end = edges[signal]
            points += [(start + begin * 1e-9, awake), (start + end * 1e-9, asleep),
                       (start + 100e-9, asleep), (start + 101e-9, awake)]
        pwl = " ".join(f"{t:.6g} {v:g}" for t, v in points)
        name = f"V{node}"
        if signal == "hold_on":
            lines.append(f".subckt probe GROUND\n{name} HOLD_ON GROUND pwl({pwl})\nR{node} HOLD_ON GROUND 1k\n.ends\n")
            lines.append("XDUT 0 probe\n")
        else:
            lines.append(f"{name} {node} 0 pwl({pwl})\nR{node} {node} 0 1k\n")
    lines.append(".control\nset num_threads=1\nset entry_starts = ( 90n 290n 490n )\n"
                 "tran 0.01n 700n 0 0.01n\n.endc\n")
    return lines


def run(lines):
    folder = tempfile.mkdtemp()
    try:
        path = os.path.join(folder, "entry.sp")
        with open(path, "w") as out:
            out.write("".join(lines) + f".include {MEASURE}\n.end\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=60)
        return result.stdout + result.stderr
    finally:
        shutil.rmtree(folder)


# the same figures from the edges: falls reach 10% at 90% of their ramp, rises 90% likewise
def expected(entries):
    hold, bias = [], []
    for edges in entries:
        def at(signal, fraction):
            begin, end = edges[signal]
            return begin + fraction * (end - begin)
        amp_end = max(at("amp_en", 0.9), at("amp_en_full", 0.9), at("amp_en_b", 0.9))
        hold.append(at("hold_on", 0.1) - amp_end)
        bias.append(at("bias_en_b", 0.1) - at("hold_on", 0.9))
    return {"entry_hold_ns": min(hold), "entry_bias_ns": min(bias), "entry_gap_ns": min(hold + bias)}


# AMP_EN, then AMP_EN_FULL, then AMP_EN_B ends the amplifier's edges; the second hold gap is least
HOLD_LEAST = [
    {"amp_en": (2, 6), "amp_en_full": (1, 3), "amp_en_b": (1, 4), "hold_on": (12, 14), "bias_en_b": (24, 26)},
    {"amp_en": (2, 4), "amp_en_full": (3, 8), "amp_en_b": (1, 4), "hold_on": (10, 12), "bias_en_b": (30, 32)},
    {"amp_en": (2, 4), "amp_en_full": (1, 3), "amp_en_b": (2, 10), "hold_on": (16, 20), "bias_en_b": (28, 29)},
]

# the same edges with the bias in the last entry close behind the hold switch
BIAS_LEAST = [dict(edges) for edges in HOLD_LEAST]
BIAS_LEAST[1]["hold_on"] = (20, 22)
BIAS_LEAST[2]["bias_en_b"] = (21, 23)


class EntryOrderTest(unittest.TestCase):
    def check(self, entries):
        want = expected(entries)
        figures = parse_figures(run(deck(entries)), FIGURES, "entry run")
        for name in FIGURES:
            self.assertAlmostEqual(figures[name], want[name], delta=0.05, msg=name)
        return figures

    def test_least_hold_gap(self):
        figures = self.check(HOLD_LEAST)
        self.assertAlmostEqual(figures["entry_gap_ns"], 10.2 - 7.5, delta=0.05)
        self.assertLess(figures["entry_hold_ns"], figures["entry_bias_ns"])

    def test_least_bias_gap(self):
        figures = self.check(BIAS_LEAST)
        self.assertAlmostEqual(figures["entry_gap_ns"], 21.2 - 19.6, delta=0.05)
        self.assertLess(figures["entry_bias_ns"], figures["entry_hold_ns"])

    def test_hold_switch_that_never_opens_fails(self):
        entries = [dict(edges) for edges in HOLD_LEAST]
        del entries[1]["hold_on"]
        with self.assertRaises(ValueError):
            parse_figures(run(deck(entries)), FIGURES, "entry run")

    def test_missing_enable_fails(self):
        with self.assertRaises(ValueError):
            parse_figures(run(deck(HOLD_LEAST, skip=("amp_en_full",))), FIGURES, "entry run")


if __name__ == "__main__":
    unittest.main()
