#!/usr/bin/env python3
import contextlib
import importlib.util
import io
import pathlib
import sys
import tempfile
import warnings

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tally import check, check_near, summary  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


serialiser = load("serialiser_bench", ROOT / "benches" / "serialiser.py")
lane = load("lane_bench", ROOT / "benches" / "lane.py")

def check_fails(action, name):
    # a bench fails by exiting non-zero with a message, or by raising on a file it cannot read
    message = io.StringIO()
    try:
        with contextlib.redirect_stderr(message), warnings.catch_warnings():
            warnings.simplefilter("ignore")
            result = action()
    except SystemExit as error:
        check(error.code not in (0, None) and message.getvalue().strip(), f"{name}: exit {error.code} with a message")
        return
    except (ValueError, OSError):
        check(True, name)
        return
    check(False, f"{name} (no error, gave {result!r:.60})")


def guarded(name, body):
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            body()
    except (Exception, SystemExit) as error:
        check(False, f"{name} stopped on {type(error).__name__} '{error}'")


# prbs7

# x^7 + x^6 + 1: each bit is the xor of the bits six and seven before it. From seven ones the first six bits are
# 1 xor 1, the seventh is 0 xor 1, and so on by hand
PRBS7_START = "0000001" "00000" "11" "0000" "1" "0" "1" "000" "1111" "00" "1" "0"


def test_prbs7():
    for name, bench in (("serialiser", serialiser), ("lane", lane)):
        bits = bench.prbs7(3 * 127)
        check("".join(map(str, bits[:len(PRBS7_START)])) == PRBS7_START, f"{name} prbs7: first 32 bits from seven ones")
        check(bits[127:] == bits[:-127], f"{name} prbs7: repeats after 127 bits")
        windows = {tuple(bits[index:index + 7]) for index in range(127)}
        check(len(windows) == 127 and (0,) * 7 not in windows,
              f"{name} prbs7: 127 distinct non-zero states in a period")
        check(sum(bits[:127]) == 64, f"{name} prbs7: 64 ones in a period")
    check(serialiser.prbs7(300) == lane.prbs7(300), "serialiser and lane send the same prbs7")


# crossing times

# a trapezoid and a pulse with unequal edges, crossed at 0.3 v of 1.2 v, on ngspice's uneven time points
PIECES = [(0.0, 0.0), (1.0e-9, 0.0), (1.1e-9, 1.2), (2.0e-9, 1.2), (2.2e-9, 0.0), (3.0e-9, 0.0),
          (3.05e-9, 1.2), (3.5e-9, 1.2), (3.6e-9, 0.0), (4.0e-9, 0.0)]
LEVEL = 0.3
RISING = [1.025e-9, 3.0125e-9]
FALLING = [2.15e-9, 3.575e-9]


def check_times(found, expected, name):
    found = list(found)
    check(len(found) == len(expected), f"{name}: {len(found)} crossings, {len(expected)} expected")
    for index, (time, target) in enumerate(zip(found, expected)):
        check_near(time * 1e12, target * 1e12, 1e-3, f"{name}: crossing {index} in ps")


def test_crossings():
    time = np.array([point[0] for point in PIECES])
    value = np.array([point[1] for point in PIECES])
    check_times(serialiser.crossings(time, value, LEVEL, +1), RISING, "serialiser rising crossings")
    check_times(serialiser.crossings(time, value, LEVEL, -1), FALLING, "serialiser falling crossings")
    check_times(serialiser.crossings(time, value, LEVEL), sorted(RISING + FALLING), "serialiser crossings both ways")
    check_times(lane.rising_edges(PIECES, LEVEL), RISING, "lane rising edges")

    # samples exactly at the level, each crossing counted once
    exact = sorted(PIECES + [(crossing, LEVEL) for crossing in RISING + FALLING])
    check_times(serialiser.crossings(np.array([point[0] for point in exact]), np.array([point[1] for point in exact]),
                                     LEVEL, +1), RISING, "serialiser rising crossings with samples at the level")
    check_times(serialiser.crossings(np.array([point[0] for point in exact]), np.array([point[1] for point in exact]),
                                     LEVEL, -1), FALLING, "serialiser falling crossings with samples at the level")
    check_times(lane.rising_edges(exact, LEVEL), RISING, "lane rising edges with samples at the level")

    # the same waveform on a 1 ps grid
    grid = np.arange(4001) * 1e-12
    fine = np.interp(grid, time, value)
    check_times(serialiser.crossings(grid, fine, LEVEL, +1), RISING, "serialiser rising crossings on a 1 ps grid")
    check_times(serialiser.crossings(grid, fine, LEVEL, -1), FALLING, "serialiser falling crossings on a 1 ps grid")
    check_times(lane.rising_edges(list(zip(grid, fine)), LEVEL), RISING, "lane rising edges on a 1 ps grid")


# supply current: 3 ma with a 10 ma pulse every 800 ps (20 ps edges, 60 ps flat, so 0.8 pc a pulse), drawn from
# the supply, so negative as ngspice gives a source's current

def supply_current():
    rows = [(0.0, -3e-3)]
    for index in range(10):
        begin = 0.2e-9 + index * 0.8e-9
        rows += [(begin, -3e-3), (begin + 20e-12, -13e-3), (begin + 80e-12, -13e-3), (begin + 100e-12, -3e-3)]
    return rows + [(8.4e-9, -3e-3)]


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

    # the serialiser's power over the same current on a 1 ps grid, between samples at 1.5 and 5.5 ns
    grid = np.arange(8401) * 1e-12
    current = np.interp(grid, [row[0] for row in rows], [row[1] for row in rows])
    check_near(serialiser.supply_power(grid, current, 1.4995e-9, 5.5005e-9, 1.2) * 1e3, 1.2 * 16.0 / 4.0, 1e-9,
               "serialiser supply power in mw")
    check_near(serialiser.supply_power(grid, np.full(len(grid), -5e-3), 0.3e-9, 7.7e-9, 1.14) * 1e3, 5.7, 1e-9,
               "serialiser supply power of a constant 5 ma at 1.14 v in mw")


# the serialiser's stream: clock crossings every ui, main bits after them, post bits after main

VDD = 1.2
HALF = VDD / 2
UI = serialiser.UI
STEP = 1e-12
RAMP = 40e-12
LEAD = 14
WORDS = 20
DELAY = 37e-12
LAUNCH_TO_CAPTURE = 1.6e-9
CAPTURE_TO_MAIN = 4.4e-9
CROSSINGS = LEAD + 8 * WORDS + 16
CLOCK = 0.6e-9 + UI * np.arange(CROSSINGS)
TIME = np.arange(int(round((CLOCK[-1] + UI) / STEP)) + 1) * STEP

# start stands for the launch edge after which the bench compares; the first ui boundary is then the third
# crossing, so received bit i is main bit i + 2 and the first sent bit, main bit LEAD, is received bit LEAD - 2
START = CLOCK[2] - 100e-12
FIRST_RECEIVED = 2

STREAM = serialiser.prbs7(CROSSINGS - LEAD)
SENT = np.array(STREAM[:8 * WORDS], dtype=bool)
LAUNCHES = CLOCK[LEAD + 8 * np.arange(WORDS)] - CAPTURE_TO_MAIN - LAUNCH_TO_CAPTURE
SENT_TIME = np.repeat(LAUNCHES, 8)
CAPTURES = np.concatenate([[LAUNCHES[0] - 8 * UI], LAUNCHES]) + LAUNCH_TO_CAPTURE


def logic_wave(initial, transitions):
    """Linear ramps of RAMP centred on each (time, level) change, from level initial, on the TIME grid."""
    knots = [(TIME[0], initial)]
    level = initial
    for time, new in transitions:
        if new != level:
            knots += [(time - RAMP / 2, level), (time + RAMP / 2, new)]
            level = new
    return VDD * np.interp(TIME, [knot[0] for knot in knots], [knot[1] for knot in knots])


def stream_wave(bits, shift=0.0, extra=None):
    """Bit m of bits from clock crossing m, delayed by DELAY, shift and extra[m]."""
    extra = extra or {}
    return logic_wave(bits[0], [(CLOCK[m] + DELAY + shift + extra.get(m, 0.0), bits[m]) for m in range(1, len(bits))])


CKP = logic_wave(0, [(time, 1 - index % 2) for index, time in enumerate(CLOCK)])
CKN = logic_wave(1, [(time, index % 2) for index, time in enumerate(CLOCK)])
MAIN_BITS = [0] * LEAD + STREAM


def delayed(bits, count):
    return [0] * count + bits[:len(bits) - count]


def measure(main_bits, post_bits, post_shift=0.0, post_extra=None):
    """The serialiser bench's chain from main's and post's waveforms to its figures."""
    main = stream_wave(main_bits)
    post = stream_wave(post_bits, post_shift, post_extra)
    clock = serialiser.crossings(TIME, CKP - CKN, 0.0)
    main_edges = serialiser.crossings(TIME, main, HALF)
    post_edges = serialiser.crossings(TIME, post, HALF)
    main_edges = main_edges[main_edges > START]
    clock_to_main = serialiser.clock_to_main_delay(clock, main_edges)
    boundaries, centres = serialiser.ui_centres(clock, START, clock_to_main)
    received_main = serialiser.sample(TIME, main, centres) > HALF
    received_post = serialiser.sample(TIME, post, centres) > HALF
    errors, offset, compared = serialiser.bit_order(received_main, SENT, SENT_TIME, centres)
    positions = np.arange(max(0, offset), max(0, offset) + compared)
    return {
        "clock": clock, "clock_to_main": clock_to_main, "boundaries": boundaries, "centres": centres,
        "received_main": received_main, "errors": errors, "offset": offset, "compared": compared,
        "post_errors": serialiser.post_errors(received_post, received_main, positions),
        "post_lag": serialiser.post_lag_error(received_main, boundaries, positions, main_edges, post_edges),
        "latency": serialiser.byte_latency(positions, offset, SENT_TIME, CAPTURES, boundaries),
    }


def test_sampling():
    result = measure(MAIN_BITS, delayed(MAIN_BITS, 1))
    check_times(result["clock"], CLOCK, "crossings of ckp and ckn")
    check_near(result["clock_to_main"] * 1e12, DELAY * 1e12, 1e-3, "clock to main in ps")
    expected = CLOCK[FIRST_RECEIVED:] + DELAY
    check(len(result["boundaries"]) == len(expected), "one ui boundary for each clock crossing after start")
    check_near(np.abs(result["boundaries"] - expected).max() * 1e12, 0.0, 1e-3, "ui boundaries in ps")
    check_near(np.abs(result["centres"] - expected[:-1] - UI / 2).max() * 1e12, 0.0, 1e-3, "ui centres in ps")
    received = np.array(MAIN_BITS[FIRST_RECEIVED:FIRST_RECEIVED + len(result["centres"])], dtype=bool)
    check(np.array_equal(result["received_main"], received), "main sampled at the ui centres gives main's bits")


def test_clock_to_main():
    # delays past half a ui, unequal for rising and falling main, so the crossing before each edge must be used
    edges = np.array([CLOCK[m] + (230e-12 if m % 2 else 270e-12) for m in range(3, 43)])
    check_near(serialiser.clock_to_main_delay(CLOCK, edges) * 1e12, 250.0, 1e-6, "mean of 230 and 270 ps")
    edges = np.array([CLOCK[m] + (230e-12 if m % 3 else 270e-12) for m in range(3, 42)])
    check_near(serialiser.clock_to_main_delay(CLOCK, edges) * 1e12, (26 * 230 + 13 * 270) / 39, 1e-6,
               "mean of 26 edges at 230 ps and 13 at 270 ps")
    gap = np.delete(CLOCK, [20, 21])
    check_fails(lambda: serialiser.clock_to_main_delay(gap, edges), "main crossing more than a ui after its clock")


def test_bit_order():
    result = measure(MAIN_BITS, delayed(MAIN_BITS, 1))
    check(result["errors"] == 0, f"order errors with main right ({result['errors']})")
    check(result["offset"] == LEAD - FIRST_RECEIVED, f"offset of main against the sent bits ({result['offset']})")
    check(result["compared"] == 8 * WORDS, f"every sent bit compared ({result['compared']})")
    check_near(result["latency"] * 1e12, (CAPTURE_TO_MAIN + DELAY) * 1e12, 1e-3,
               "latency from the capturing c312p edge to b0 at main in ps")

    flipped = list(MAIN_BITS)
    flipped[LEAD + 77] ^= 1
    result = measure(flipped, delayed(flipped, 1))
    check(result["errors"] == 1, f"order errors with one bit of main flipped ({result['errors']})")
    check(result["offset"] == LEAD - FIRST_RECEIVED, "offset with one bit flipped")

    # each byte sent b7 first
    reversed_bytes = [0] * LEAD + [STREAM[8 * (m // 8) + 7 - m % 8] for m in range(8 * WORDS)] + STREAM[8 * WORDS:]
    result = measure(reversed_bytes, delayed(reversed_bytes, 1))
    check(result["errors"] >= 16, f"order errors with each byte reversed ({result['errors']})")

    centres = CLOCK[:60] + UI / 2
    check_fails(lambda: serialiser.bit_order(np.zeros(60, dtype=bool), SENT, SENT_TIME, centres),
                "fewer than 64 bits to compare")
    centres = CLOCK[:-1] + UI / 2
    received = np.zeros(len(centres), dtype=bool)
    check_fails(lambda: serialiser.bit_order(received, SENT, SENT_TIME + 80e-9, centres),
                "sent after every bit received")
    check_fails(lambda: serialiser.bit_order(received, SENT, SENT_TIME - 200e-9, centres), "received over 25 ns late")


def test_post():
    # post one ui after main at main bits LEAD + 1 onwards, as the bench compares it
    compared = range(LEAD + 1, LEAD + 8 * WORDS)
    main = MAIN_BITS
    result = measure(main, delayed(main, 1))
    check(result["post_errors"] == 0, f"post errors with post one ui late ({result['post_errors']})")
    check_near(result["post_lag"] * 1e12, 0.0, 1e-3, "post lag error with post one ui late in ps")

    late = sum(main[m - 2] != main[m - 1] for m in compared)
    result = measure(main, delayed(main, 2))
    check(result["post_errors"] == late, f"post errors with post two ui late ({result['post_errors']} of {late})")
    early = sum(main[m] != main[m - 1] for m in compared)
    result = measure(main, list(main))
    check(result["post_errors"] == early, f"post errors with post not late ({result['post_errors']} of {early})")
    check(late > 40 and early > 40, f"post error counts of a wrong post are large ({late}, {early})")

    result = measure(main, delayed(main, 1), post_shift=7e-12)
    check_near(result["post_lag"] * 1e12, 7.0, 1e-3, "post lag error with post 7 ps late throughout in ps")
    check(result["post_errors"] == 0, "post errors with post 7 ps late")

    # one transition of post late and a later one early, and the other way round; post's transition at bit m + 1
    # follows main's at bit m
    transitions = [m for m in compared if main[m] != main[m - 1]]
    first, last = transitions[5] + 1, transitions[-5] + 1
    for early_lag, late_lag in ((7e-12, -4e-12), (-4e-12, 7e-12), (-7e-12, 4e-12), (4e-12, -7e-12)):
        result = measure(main, delayed(main, 1), post_extra={first: early_lag, last: late_lag})
        check_near(result["post_lag"] * 1e12, 7.0, 1e-3,
                   f"post lag error with {early_lag * 1e12:+g} ps and then {late_lag * 1e12:+g} ps in ps")


def write_waves(path, rows, names=None, broken=None):
    names = names or ["time"] + serialiser.SIGNALS
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    if broken:
        lines[broken[0]] = broken[1]
    path.write_text("\n".join(lines) + "\n")


def test_waveform_files(folder):
    # good files first, so a refused broken file is known to be refused for its fault
    count = len(serialiser.SIGNALS)
    rows = [[index * 10e-12] + [column + index * 1e-3 for column in range(count)] for index in range(120)]
    good = folder / "waves.txt"
    write_waves(good, rows)
    time, waves = serialiser.load_waves(good)
    check(len(time) == 120, "serialiser waveform file: 120 rows read")
    check_near(time[-1] * 1e12, 1190.0, 1e-6, "serialiser waveform file: last time in ps")
    check(all(abs(waves[name][7] - (column + 7e-3)) < 1e-12 for column, name in enumerate(serialiser.SIGNALS)),
          "serialiser waveform file: every signal from its own column")

    pairs = folder / "supply.txt"
    rows = supply_current()
    pairs.write_text("".join(f" {time:.8e} {value: .8e} \n" for time, value in rows))
    check(lane.columns(pairs) == [(float(f"{t:.8e}"), float(f"{v:.8e}")) for t, v in rows], "lane file: rows read")
    check_near(lane.energy_per_bit(lane.columns(pairs), 1.2, 1.5e-9, 5.5e-9) * 1e12, 1.92, 1e-6,
               "lane file: energy per bit in pj")
    wide = folder / "two_vectors.txt"
    wide.write_text("".join(f" {t:.8e} {v: .8e} {t:.8e} {-v: .8e} \n" for t, v in rows))
    check(lane.columns(wide) == lane.columns(pairs), "lane file of two vectors: the first vector read")

    # broken serialiser files
    check_fails(lambda: serialiser.load_waves(folder / "absent.txt"), "serialiser: missing waveform file")
    check_fails(lambda: serialiser.load_waves(CASES / "bench_lane_empty.txt"), "serialiser: empty waveform file")
    check_fails(lambda: serialiser.load_waves(CASES / "bench_serialiser_header_only.txt"),
                "serialiser: waveform file with its header alone")
    rows = [[index * 10e-12] + [0.5] * count for index in range(120)]
    cases = {
        "a garbled number": (None, (60, " 6.0e-10 " + " 5.0000000O-01" * count)),
        "a short row": (None, (60, " 6.0e-10 " + " 5.0e-01" * (count - 1))),
        "a row cut after its time": (None, (120, " 1.19e-09")),
        "main and post swapped": (["time"] + [{"v(main)": "v(post)", "v(post)": "v(main)"}.get(name, name)
                                              for name in serialiser.SIGNALS], None),
        "a signal missing": (["time"] + serialiser.SIGNALS[:-1], None),
    }
    for label, (names, broken) in cases.items():
        path = folder / "broken.txt"
        write_waves(path, rows, names, broken)
        check_fails(lambda: serialiser.load_waves(path), f"serialiser: waveform file with {label}")
    path = folder / "short.txt"
    write_waves(path, rows[:99])
    check_fails(lambda: serialiser.load_waves(path), "serialiser: waveform file of 99 rows")

    # broken lane files, through the reading and the figure the bench makes of them
    check_fails(lambda: lane.columns(folder / "absent.txt"), "lane: missing waveform file")
    for name in ("empty", "one_row", "garbled", "header", "short_row"):
        path = CASES / f"bench_lane_{name}.txt"
        check_fails(lambda: lane.energy_per_bit(lane.columns(path), 1.2, 0.0, 30e-12), f"lane: energy from {path.name}")
        check_fails(lambda: lane.rising_edges(lane.columns(path), 0.6), f"lane: edges from {path.name}")


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        guarded("prbs7", test_prbs7)
        guarded("crossings", test_crossings)
        guarded("energy and power", test_energy)
        guarded("sampling at ui centres", test_sampling)
        guarded("clock to main", test_clock_to_main)
        guarded("bit order", test_bit_order)
        guarded("post", test_post)
        guarded("waveform files", lambda: test_waveform_files(folder))
    return summary()


if __name__ == "__main__":
    sys.exit(main())
