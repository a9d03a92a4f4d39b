#!/usr/bin/env python3
import contextlib
import io
import pathlib
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tally import (LEVEL, RISING, check, check_fails, check_near, check_prbs7, check_times,  # noqa: E402
                   crossing_waves, guarded, load, summary, supply_current)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


lane = load("lane_bench", ROOT / "benches" / "lane.py")
common = load("common_bench", ROOT / "benches" / "common.py")


# prbs7

def test_prbs7():
    check_prbs7(lane.prbs7, "lane prbs7")
    check(lane.prbs7(300) == common.prbs7(300), "lane prbs7: the sequence of benches/common.py")


# crossing times

def test_crossings():
    for words, time, value in crossing_waves():
        check_times(lane.rising_edges(list(zip(time, value)), LEVEL), RISING, f"lane rising edges{words}")


def test_energy():
    rows = supply_current()

    # 1.5 to 5.5 ns cuts the flat 3 ma segments from 1.1 to 1.8 ns and from 5.1 to 5.8 ns; it holds 12 pc of the
    # base current and five whole pulses, 4 pc, over 10 bits
    check_near(lane.energy_per_bit(rows, 1.2, 1.5e-9, 5.5e-9) * 1e12, 1.2 * 16.0 / 10, 1e-9,
               "energy per bit over 10 bits in pj")

    # 1.5 to 5.05 ns stops on the flat top of the pulse at 5.0 ns: 10.65 pc of base, four pulses, and 0.1 pc of the
    # rising edge with 0.3 pc of the top, over 8.875 bits
    check_near(lane.energy_per_bit(rows, 1.2, 1.5e-9, 5.05e-9) * 1e12, 1.2 * 14.25 / 8.875, 1e-9,
               "energy per bit to the middle of a pulse in pj")

    # a constant current gives its power times the unit interval, at any window
    constant = [(0.0, -5e-3), (1e-9, -5e-3), (9e-9, -5e-3)]
    check_near(lane.energy_per_bit(constant, 1.2, 0.3e-9, 7.7e-9) * 1e12, 1.2 * 5e-3 * 400e-12 * 1e12, 1e-9,
               "energy per bit of a constant 5 ma in pj")


def test_waveform_files(folder):
    # good files first, so a refused broken file is known to be refused for its fault
    pairs = folder / "supply.txt"
    rows = supply_current()
    pairs.write_text("".join(f" {time:.8e} {value: .8e} \n" for time, value in rows))
    check(lane.columns(pairs) == [(float(f"{t:.8e}"), float(f"{v:.8e}")) for t, v in rows], "lane file: rows read")
    check_near(lane.energy_per_bit(lane.columns(pairs), 1.2, 1.5e-9, 5.5e-9) * 1e12, 1.92, 1e-6,
               "lane file: energy per bit in pj")
    wide = folder / "two_vectors.txt"
    wide.write_text("".join(f" {t:.8e} {v: .8e} {t:.8e} {-v: .8e} \n" for t, v in rows))
    check_fails(lambda: lane.columns(wide), "lane file of two vectors where one is expected")

    # broken lane files, through the reading and the figure the bench makes of them
    check_fails(lambda: lane.columns(folder / "absent.txt"), "lane: missing waveform file")
    for name in ("empty", "one_row", "garbled", "header", "short_row"):
        path = CASES / f"bench_lane_{name}.txt"
        check_fails(lambda: lane.energy_per_bit(lane.columns(path), 1.2, 0.0, 30e-12), f"lane: energy from {path.name}")
        check_fails(lambda: lane.rising_edges(lane.columns(path), 0.6), f"lane: edges from {path.name}")


# the lane's start: the clock path's initial transient solution as ngspice prints it, and the driver's op

INITIAL_SOLUTION = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xlane.main                         1.69291e-09
xlane.xclocking.xdivider.quarter         1.1999
vlane#branch                      -0.000410537


No. of Data Rows : 856
"""


def test_lane_start(folder):
    found = lane.initial_solution(INITIAL_SOLUTION)
    check(found == {"vdd": 1.2, "xlane.main": 1.69291e-09, "xlane.xclocking.xdivider.quarter": 1.1999},
          f"lane initial solution: nodes read, branch left out ({found})")
    check_fails(lambda: lane.initial_solution(INITIAL_SOLUTION.replace("1.1999", "1.1.999")),
                "lane initial solution with a garbled voltage")
    check_fails(lambda: lane.initial_solution(INITIAL_SOLUTION.replace("1.1999", "nan")),
                "lane initial solution with a voltage that is not finite")
    check_fails(lambda: lane.initial_solution(INITIAL_SOLUTION.replace("Initial Transient", "Final")),
                "lane log without an initial solution")

    printed = folder / "settled.txt"
    printed.write_text("farp_core = 5.6686164637e-01\nn.xlane.xp0.nsg13_lv_pmos#gp = 1.2e+00\n"
                       "l.xline.ln0s1#branch = 8.0e-04\nxlane.xdriver.ct = 6.0e-01\n")
    check(lane.solution(printed) == {"farp_core": 0.56686164637, "xlane.xdriver.ct": 0.6},
          "lane operating point: node voltages read, device nodes and branches left out")
    printed.write_text("farp_core = 5.6686164637e-01\nxlane.xdriver.ct = O.6\n")
    check_fails(lambda: lane.solution(printed), "lane operating point with a garbled voltage")


# the bytes at the 8:4 inputs: low until the first launch, then one ramp for each change, LAUNCH_DELAY after each
# rising edge of c312p from the first one after reset

def test_lane_bytes():
    bytes_sent = [[0] * 5 + [1, 0, 0], [1] + [0] * 7, [1] + [0] * 6 + [1], [0] * 8]
    first = 6e-9
    changes = lane.byte_changes(bytes_sent, first)
    check(len(changes) == 4, "lane byte changes: one for each byte")
    check_near(changes[0] * 1e12, (first + lane.LAUNCH_DELAY) * 1e12, 1e-6, "lane byte changes: the first in ps")
    check_near(changes[2] * 1e12, (first + 2 * lane.WORD_PERIOD + lane.LAUNCH_DELAY) * 1e12, 1e-6,
               "lane byte changes: the third in ps")
    lines = lane.data_sources(bytes_sent, first, 1.2)

    def ramps(bit):
        source = next(line for line in lines if line.startswith(f"vbyte{bit} "))
        words = source.split("pwl(")[1].rstrip(")").split()
        return [(float(time), float(value)) for time, value in zip(words[0::2], words[1::2])]

    expected = {0: [(0.0, 0), (changes[1], 0), (changes[1] + lane.EDGE, 1.2), (changes[3], 1.2),
                    (changes[3] + lane.EDGE, 0)],
                5: [(0.0, 0), (changes[0], 0), (changes[0] + lane.EDGE, 1.2), (changes[1], 1.2),
                    (changes[1] + lane.EDGE, 0)]}
    for bit, points in expected.items():
        found = ramps(bit)
        check(len(found) == len(points) and all(abs(a[0] - b[0]) < 1e-13 and a[1] == b[1]
                                                for a, b in zip(found, points)),
              f"lane b{bit} source: low, then a ramp at each of its changes ({found})")
    check(next(line for line in lines if line.startswith("vbyte3 ")) == "vbyte3 byte3 0 0",
          "lane b3 source: a bit that never changes is a constant")
    check(sum(line.startswith("xbuffer") and "sg13g2_buf_1" in line for line in lines) == 8,
          "lane byte sources: each through a kit buffer")


# the model's codes and the logic's bytes are used only when asked for, and fail plainly when missing

def test_lane_inputs(folder):
    ffe, dcc, bytes_sent, trained = lane.lane_inputs(folder, "tt", 1.2, 4, None)
    check((ffe, dcc, trained) == (lane.FFE_CODE, lane.DCC_CODE, None), "lane without the model: the fixed codes")
    check([bit for byte in bytes_sent for bit in byte] == lane.prbs7(32), "lane without the model: prbs7 bytes")

    saved = lane.MODEL, lane.LOGIC_BYTES
    try:
        lane.MODEL = folder / "absent_model.py"
        check_fails(lane.load_model, "lane with the model asked for and no model bench")
        script = folder / "logic_bytes"
        script.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt $1 ]; do echo 10000001; i=$((i+1)); done\n")
        script.chmod(0o755)
        lane.LOGIC_BYTES = script
        check(lane.logic_bytes(3) == [[1, 0, 0, 0, 0, 0, 0, 1]] * 3, "lane: the logic's bytes read, b0 first")
        script.write_text("#!/bin/sh\necho 1000000\necho 10000001\n")
        check_fails(lambda: lane.logic_bytes(2), "lane: a byte of seven bits from the logic")
        lane.LOGIC_BYTES = folder / "absent_logic_bytes"
        check_fails(lambda: lane.logic_bytes(2), "lane: the logic's bytes asked for and not built")

        class Trained:
            def __init__(self, codes):
                self.codes = codes

            def train(self, run, corner, vdd, estimate=True):
                if estimate:
                    estimated.append(corner)
                return self.codes

        lane.LOGIC_BYTES = script
        script.write_text("#!/bin/sh\ni=0\nwhile [ $i -lt $1 ]; do echo 01000000; i=$((i+1)); done\n")
        estimated = []
        ffe, dcc, bytes_sent, _ = lane.lane_inputs(folder, "tt", 1.2, 2, Trained({"ffe_code": 12, "dcc_code": 131}))
        check((ffe, dcc, bytes_sent) == (12, 131, [[0, 1, 0, 0, 0, 0, 0, 0]] * 2),
              "lane with the model: its codes and the logic's bytes")
        check(estimated == ["tt"], "lane: the model trained with the 18 dB estimate, whose row reads the lane")
        ffe, dcc, _, trained = lane.lane_inputs(folder, "tt", 1.2, 2, Trained({"bias_timeout": 1, "ffe_code": 0,
                                                                               "dcc_code": 128}))
        check((ffe, dcc, trained["bias_timeout"]) == (None, None, 1),
              "lane with a training that ends in the bias time-out: no codes, the figures kept")
        check_fails(lambda: lane.lane_inputs(folder, "tt", 1.2, 2, Trained({"ffe_code": 12})),
                    "lane with a model that gives no corrector code")
        check_fails(lambda: lane.lane_inputs(folder, "tt", 1.2, 2, Trained({"ffe_code": 40, "dcc_code": 131})),
                    "lane with a de-emphasis code past 31")
    finally:
        lane.MODEL, lane.LOGIC_BYTES = saved


# even-odd and pulse width at the pad from nrz crossings

def nrz_wave(bits, even_odd, high_low, origin=0.7e-9, ui=400e-12, step=5e-12):
    """A waveform of bits whose crossings are moved by the given even less odd and high less low UI, as a wave
    through zero with 20 ps edges."""
    boundaries = []
    for index, (before, bit) in enumerate(zip(bits, bits[1:]), start=1):
        if bit != before:
            parity = 1 if index % 2 else -1
            direction = 1 if bit == 0 else -1
            boundaries.append((origin + index * ui + parity * even_odd / 4 + direction * high_low / 4, bit))
    rows, level, time = [], 0.2 if bits[0] else -0.2, 0.0
    stop = origin + len(bits) * ui
    pending = list(boundaries)
    while time < stop:
        while pending and time >= pending[0][0] + 10e-12:
            level = 0.2 if pending.pop(0)[1] else -0.2
        if pending and abs(time - pending[0][0]) < 10e-12:
            target = 0.2 if pending[0][1] else -0.2
            value = -target + 2 * target * (time - pending[0][0] + 10e-12) / 20e-12
        else:
            value = level
        rows.append((time, value))
        time += step
    return rows


def test_pad_timing():
    bits = lane.prbs7(127)
    for even_odd, high_low in ((6e-12, -2.5e-12), (-2.5e-12, 6e-12), (0.0, 0.0)):
        found = common.unit_interval_errors(nrz_wave(bits, even_odd, high_low), 400e-12, 0.7e-9, 1e-9, 50e-9)
        check_near(found["even_odd"] * 1e12, even_odd * 1e12, 0.05,
                   f"pad even-odd of {even_odd * 1e12:g} ps beside high less low of {high_low * 1e12:g} ps")
        check_near(found["high_low"] * 1e12, high_low * 1e12, 0.05,
                   f"pad high less low of {high_low * 1e12:g} ps beside even-odd of {even_odd * 1e12:g} ps")
    shifted = common.unit_interval_errors(nrz_wave(bits, 6e-12, 0.0), 400e-12, 0.3e-9, 1e-9, 50e-9)
    check_near(shifted["even_odd"] * 1e12, -6.0, 0.05, "pad even-odd with the origin one UI earlier: sign swapped")
    check_fails(lambda: common.unit_interval_errors(nrz_wave([0, 1] * 2, 0.0, 0.0), 400e-12, 0.7e-9, 0.0, 5e-9),
                "pad timing with too few crossings")
    check_fails(lambda: common.unit_interval_errors(nrz_wave([0, 0, 1, 1] * 20, 0.0, 0.0), 400e-12, 0.7e-9, 0.0,
                                                    40e-9),
                "pad timing whose crossings all have one parity")
    wave = nrz_wave(bits, 0.0, 0.0)
    wave = [(time, -value if 20e-9 < time < 20.2e-9 else value) for time, value in wave]
    check_fails(lambda: common.unit_interval_errors(wave, 400e-12, 0.7e-9, 1e-9, 50e-9),
                "pad timing with stray crossings off the unit interval grid")


def test_block_energies():
    rows = [(0.0, -1e-3, -2e-3, 0.0, -5e-3, 0.0, 0.0, 0.0), (10e-9, -1e-3, -2e-3, 0.0, -5e-3, 0.0, 0.0, 0.0)]
    found = lane.block_energies(rows, 1.2, 1e-9, 9e-9)
    check(list(found) == lane.BLOCK_SUPPLIES, "block energies in the order of the supplies")
    check_near(found["corrector"] * 1e12, 1.2 * 2e-3 * 400e-12 * 1e12, 1e-9, "corrector energy per bit in pj")
    check_near(found["select"] * 1e12, 1.2 * 5e-3 * 400e-12 * 1e12, 1e-9, "select energy per bit in pj")
    check_fails(lambda: lane.block_energies([row[:4] for row in rows], 1.2, 1e-9, 9e-9),
                "block energies from a file with too few currents")


def test_cpu_seconds():
    # a child that spins for 0.3 CPU s of its own counts once it has been waited for, and a phase prints its share
    spin = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3:\n    pass\n"
    before = common.cpu_seconds()
    printed = io.StringIO()
    with contextlib.redirect_stderr(printed):
        with common.phase("spin"):
            subprocess.run([sys.executable, "-c", spin], check=True)
    used = common.cpu_seconds() - before
    check(0.3 <= used < 2.0, f"cpu seconds: a child that spins 0.3 CPU s counts ({used:.2f} s)")
    found = re.fullmatch(r"phase spin: ([0-9.]+) CPU s\n", printed.getvalue())
    check(found is not None, f"phase: one line in its own form ({printed.getvalue().strip()!r})")
    if found:
        check(0.3 <= float(found.group(1)) <= used + 0.05, f"phase: the spin's CPU seconds ({found.group(1)})")


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        guarded("prbs7", test_prbs7)
        guarded("crossings", test_crossings)
        guarded("energy", test_energy)
        guarded("waveform files", lambda: test_waveform_files(folder))
        guarded("lane start", lambda: test_lane_start(folder))
        guarded("lane bytes", test_lane_bytes)
        guarded("lane inputs", lambda: test_lane_inputs(folder))
        guarded("pad timing", test_pad_timing)
        guarded("block energies", test_block_energies)
        guarded("cpu seconds", test_cpu_seconds)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
