#!/usr/bin/env python3
import pathlib
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tally import (FALLING, LEVEL, RISING, check, check_fails, check_near, check_prbs7,  # noqa: E402
                   check_times, crossing_waves, guarded, load, summary, supply_current)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


serialiser = load("serialiser_bench", ROOT / "benches" / "serialiser.py")


# prbs7

def test_prbs7():
    check_prbs7(serialiser.prbs7, "prbs7")


# crossing times

def test_crossings():
    waves = crossing_waves()
    for words, time, value in waves:
        check_times(serialiser.edges(time, value, LEVEL, +1), RISING, f"rising crossings{words}")
        check_times(serialiser.edges(time, value, LEVEL, -1), FALLING, f"falling crossings{words}")
    _, time, value = waves[0]
    check_times(serialiser.edges(time, value, LEVEL), sorted(RISING + FALLING), "crossings both ways in order")


def test_power():
    # 1.5 to 5.5 ns holds 12 pc of the base current and five whole pulses, 4 pc, over 4 ns
    rows = supply_current()
    grid = np.arange(8401) * 1e-12
    current = np.interp(grid, [row[0] for row in rows], [row[1] for row in rows])
    check_near(serialiser.supply_power(grid, current, 1.4995e-9, 5.5005e-9, 1.2) * 1e3, 1.2 * 16.0 / 4.0, 1e-9,
               "serialiser supply power in mw")
    check_near(serialiser.supply_power(grid, np.full(len(grid), -5e-3), 0.3e-9, 7.7e-9, 1.14) * 1e3, 5.7, 1e-9,
               "serialiser supply power of a constant 5 ma at 1.14 v in mw")


# clock duty, from the row's parameter and from the crossings

def test_duty():
    check_near(serialiser.clock_duty({}), 0.5, 0, "duty with no SIGNOFF_DUTY")
    check_near(serialiser.clock_duty({"SIGNOFF_DUTY": "0.42"}), 0.42, 0, "duty from SIGNOFF_DUTY 0.42")
    check_near(serialiser.clock_duty({"SIGNOFF_DUTY": "0.58"}), 0.58, 0, "duty from SIGNOFF_DUTY 0.58")
    for text in ("", "forty", "0.9", "42"):
        check_fails(lambda: serialiser.clock_duty({"SIGNOFF_DUTY": text}), f"duty from SIGNOFF_DUTY {text!r}")

    # a clock whose high phase is 336 ps of 800, then one whose high phase is 464 ps
    for high, expected in ((336e-12, 0.42), (464e-12, 0.58)):
        rising = 0.1e-9 + 0.8e-9 * np.arange(20)
        check_near(serialiser.measured_duty(rising, rising + high), expected, 1e-9, f"measured duty of {expected}")
        falling = np.concatenate([[rising[0] + high - 0.8e-9], rising + high])
        check_near(serialiser.measured_duty(rising, falling), expected, 1e-9,
                   f"measured duty of {expected} with a falling crossing before the first rising one")
    check_fails(lambda: serialiser.measured_duty(np.array([0.1e-9, 0.9e-9]), np.array([0.5e-9])),
                "measured duty from two rising crossings")


# launch and capture pairing: every crossing against the edge that launched it, then the next capture edge

PERIOD = 800e-12
RISES = 0.2e-9 + PERIOD * np.arange(12)
FALLS = RISES + 0.42 * PERIOD
DIVIDER = 433e-12
POINT = -145e-12


def test_slacks():
    # a 2:1 input launched through the divider on rise k, 580 ps after it and so 220 ps before rise k + 1
    c625 = RISES + DIVIDER
    data = RISES[2:6] + 580e-12
    launch = serialiser.launching(serialiser.launching(data, c625), RISES)
    check(np.allclose(launch, RISES[2:6]), "2:1 input paired with the rising edge that clocked the divider")
    check_near(np.min(serialiser.setup_slack(data, launch, RISES, POINT)) * 1e12, 220 - 145, 1e-6,
               "setup slack of a 2:1 input 220 ps before its capture edge in ps")
    check_near(np.min(serialiser.hold_slack(data, launch, POINT)) * 1e12, 580 + 145, 1e-6,
               "hold slack of a 2:1 input 580 ps after its launch edge, point 145 ps before the edge, in ps")

    # the same input 10 ps after its capture edge, one crossing early and one late
    late = np.array([RISES[3] + 580e-12, RISES[5] + 10e-12])
    launch = serialiser.launching(serialiser.launching(late, c625), RISES)
    check(np.allclose(launch, [RISES[3], RISES[4]]), "late 2:1 input paired with its own launch edge")
    slack = serialiser.setup_slack(late, launch, RISES, POINT)
    check_near(slack[1] * 1e12, -10 - 145, 1e-6, "setup slack of a crossing 10 ps after its capture edge in ps")
    check_near(np.min(slack) * 1e12, -155, 1e-6, "worst setup slack is the late crossing's")
    check_near(np.min(serialiser.setup_slack(late[::-1], launch[::-1], RISES, POINT)) * 1e12, -155, 1e-6,
               "worst setup slack with the late crossing first")

    # a retimer output launched on a rising edge and selected on the next falling edge (336 ps later)
    retimed = np.array([RISES[4] + 150e-12, RISES[6] + 0.42 * PERIOD + 10e-12])
    launch = serialiser.launching(retimed, RISES)
    check(np.allclose(launch, [RISES[4], RISES[6]]), "retimer outputs paired with their rising edges")
    slack = serialiser.setup_slack(retimed, launch, FALLS, -70e-12)
    check_near(slack[0] * 1e12, 336 - 150 - 70, 1e-6, "post setup slack of a retimer output 186 ps early in ps")
    check_near(slack[1] * 1e12, -10 - 70, 1e-6, "post setup slack of a retimer output 10 ps late in ps")

    # an odd latch output launched on a falling edge, against the next rising edge and for hold at its own edge
    odd = np.array([FALLS[3] + 170e-12, FALLS[7] + 470e-12])
    launch = serialiser.launching(odd, FALLS)
    check(np.allclose(launch, [FALLS[3], FALLS[7]]), "odd latch outputs paired with their falling edges")
    slack = serialiser.setup_slack(odd, launch, RISES, -70e-12)
    check_near(slack[0] * 1e12, 464 - 170 - 70, 1e-6, "odd mux slack 294 ps before the rising edge in ps")
    check_near(slack[1] * 1e12, 464 - 470 - 70, 1e-6, "odd mux slack of a crossing 6 ps after the rising edge in ps")
    check_near(np.min(serialiser.hold_slack(odd, launch, -105e-12)) * 1e12, 170 + 105, 1e-6,
               "retimer hold slack against the odd latch in ps")
    check_near(np.min(serialiser.hold_slack(odd, launch, 20e-12)) * 1e12, 170 - 20, 1e-6,
               "retimer hold slack with a point 20 ps after the edge in ps")

    check_fails(lambda: serialiser.launching(np.array([0.1e-9]), RISES), "a crossing before the first edge")
    check_fails(lambda: serialiser.following(np.array([RISES[-1] + 1e-12]), RISES), "a crossing after the last edge")
    check_fails(lambda: serialiser.launching(np.array([]), RISES), "no crossing to pair")


# the bisection for sampling points

def test_bisect():
    thresholds = {("flop", True): -131.3e-12, ("flop", False): -159.9e-12, ("mux", True): 12.5e-12}
    ranges = {("flop", True): (-300e-12, 100e-12), ("flop", False): (-300e-12, 100e-12), ("mux", True): (-200e-12, 100e-12)}
    shift = 7e-12
    calls = []

    def decide(points):
        calls.append(dict(points))
        return {key: (point <= thresholds[key], point + shift) for key, point in points.items()}

    steps = 9
    found = serialiser.bisect(decide, {key: low for key, (low, _) in ranges.items()},
                              {key: high for key, (_, high) in ranges.items()}, steps)
    check(len(calls) == steps + 2, f"one simulation for all keys at each step ({len(calls)})")
    for key, threshold in thresholds.items():
        resolution = (ranges[key][1] - ranges[key][0]) / 2 ** steps
        check(threshold + shift - resolution <= found[key] <= threshold + shift,
              f"sampling point of {key} within one step below its threshold ({found[key] * 1e12:.2f} ps)")

    # unequal thresholds in the other order
    thresholds[("flop", True)], thresholds[("flop", False)] = thresholds[("flop", False)], thresholds[("flop", True)]
    found = serialiser.bisect(decide, {key: low for key, (low, _) in ranges.items()},
                              {key: high for key, (_, high) in ranges.items()}, steps)
    check(found[("flop", True)] < found[("flop", False)], "sampling points follow their keys when swapped")

    check_fails(lambda: serialiser.bisect(decide, {("mux", True): 20e-12}, {("mux", True): 100e-12}, 4),
                "a sweep whose early point is not taken")
    check_fails(lambda: serialiser.bisect(decide, {("mux", True): -200e-12}, {("mux", True): 0.0}, 4),
                "a sweep whose late point is taken")


MEASURES = """
rise_edge           =  1.173224e-09
fall_edge           =  1.511293e-09
flop_rise_data      =  1.0e-09
flop_rise_value     =  1.10e+00
flop_fall_data      =  1.05e-09
flop_fall_value     =  1.12e+00
mux_rise_data       =  1.40e-09
mux_rise_output     =  1.600e-09
"""


def test_sample_results():
    keys = {("flop", True): 0.0, ("flop", False): 0.0, ("mux", True): 0.0}
    results, delays = serialiser.sample_results(MEASURES, keys, 1.2)
    check(results[("flop", True)][0], "flip-flop that reads high after rising data took it")
    check(not results[("flop", False)][0], "flip-flop that reads high after falling data did not take it")
    check_near(results[("flop", True)][1] * 1e12, (1.0e-9 - 1.173224e-9) * 1e12, 1e-6,
               "flip-flop data offset from the rising crossing in ps")
    check_near(results[("mux", True)][1] * 1e12, (1.40e-9 - 1.511293e-9) * 1e12, 1e-6,
               "mux data offset from the falling crossing in ps")
    check_near(delays[("mux", True)] * 1e12, (1.6e-9 - 1.511293e-9) * 1e12, 1e-6, "mux output delay in ps")
    check(results[("mux", True)][0], "mux with no reference takes its own delay")
    base = delays[("mux", True)]
    within, _ = serialiser.sample_results(MEASURES, keys, 1.2, {("mux", True): base - 9e-12})
    beyond, _ = serialiser.sample_results(MEASURES, keys, 1.2, {("mux", True): base - 11e-12})
    check(within[("mux", True)][0], "mux pushed out 9 ps took its data")
    check(not beyond[("mux", True)][0], "mux pushed out 11 ps did not take its data")
    check_fails(lambda: serialiser.sample_results(MEASURES.replace("flop_fall_value", "flop_fall_lost"), keys, 1.2),
                "a missing measure")
    check_fails(lambda: serialiser.sample_results(MEASURES.replace("1.10e+00", "failed"), keys, 1.2),
                "a failed measure")


# the serialiser's stream: clock crossings, main bits after them, post bits after main; the high phase is
# HIGH of each 800 ps period, so the crossings are unequally spaced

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


def clock_times(high):
    return 0.6e-9 + np.array([(index // 2) * 2 * UI + (index % 2) * high for index in range(CROSSINGS)])


class Stream:
    def __init__(self, high=UI):
        self.clock = clock_times(high)
        self.time = np.arange(int(round((self.clock[-1] + UI) / STEP)) + 1) * STEP
        # start stands for the launch edge after which the bench compares; the first ui boundary is then the
        # third crossing, so received bit i is main bit i + 2 and the first sent bit, main bit LEAD, is received
        # bit LEAD - 2
        self.start = self.clock[2] - 100e-12
        self.launches = self.clock[LEAD + 8 * np.arange(WORDS)] - CAPTURE_TO_MAIN - LAUNCH_TO_CAPTURE
        self.sent_time = np.repeat(self.launches, 8)
        self.captures = np.concatenate([[self.launches[0] - 8 * UI], self.launches]) + LAUNCH_TO_CAPTURE

    def wave(self, initial, transitions):
        """Linear ramps of RAMP centred on each (time, level) change, from level initial."""
        knots = [(self.time[0], initial)]
        level = initial
        for time, new in transitions:
            if new != level:
                knots += [(time - RAMP / 2, level), (time + RAMP / 2, new)]
                level = new
        return VDD * np.interp(self.time, [knot[0] for knot in knots], [knot[1] for knot in knots])

    def stream(self, bits, shift=0.0, extra=None):
        """Bit m of bits from clock crossing m, delayed by DELAY, shift and extra[m]."""
        extra = extra or {}
        return self.wave(bits[0], [(self.clock[m] + DELAY + shift + extra.get(m, 0.0), bits[m])
                                   for m in range(1, len(bits))])

    def clocks(self):
        ckp = self.wave(0, [(time, 1 - index % 2) for index, time in enumerate(self.clock)])
        ckn = self.wave(1, [(time, index % 2) for index, time in enumerate(self.clock)])
        return ckp, ckn


FIRST_RECEIVED = 2
STREAM = serialiser.prbs7(CROSSINGS - LEAD)
SENT = np.array(STREAM[:8 * WORDS], dtype=bool)
MAIN_BITS = [0] * LEAD + STREAM


def delayed(bits, count):
    return [0] * count + bits[:len(bits) - count]


def measure(main_bits, post_bits, post_shift=0.0, post_extra=None, high=UI):
    """The serialiser bench's chain from main's and post's waveforms to its figures."""
    run = Stream(high)
    ckp, ckn = run.clocks()
    main = run.stream(main_bits)
    post = run.stream(post_bits, post_shift, post_extra)
    clock = serialiser.edges(run.time, ckp - ckn, 0.0)
    main_edges = serialiser.edges(run.time, main, HALF)
    post_edges = serialiser.edges(run.time, post, HALF)
    main_edges = main_edges[main_edges > run.start]
    clock_to_main = serialiser.clock_to_main_delay(clock, main_edges)
    boundaries, centres = serialiser.ui_centres(clock, run.start, clock_to_main)
    received_main = np.interp(centres, run.time, main) > HALF
    received_post = np.interp(centres, run.time, post) > HALF
    errors, offset, compared = serialiser.bit_order(received_main, SENT, run.sent_time, centres)
    positions = np.arange(max(0, offset), max(0, offset) + compared)
    return {
        "run": run, "clock": clock, "clock_to_main": clock_to_main, "boundaries": boundaries, "centres": centres,
        "received_main": received_main, "errors": errors, "offset": offset, "compared": compared,
        "post_errors": serialiser.post_errors(received_post, received_main, positions),
        "post_lag": serialiser.post_lag_error(received_main, boundaries, positions, main_edges, post_edges),
        "latency": serialiser.byte_latency(positions, offset, run.sent_time, run.captures, boundaries),
    }


def test_sampling():
    for high in (UI, 0.42 * 2 * UI, 0.58 * 2 * UI):
        label = f"high phase {high * 1e12:.0f} ps"
        result = measure(MAIN_BITS, delayed(MAIN_BITS, 1), high=high)
        run = result["run"]
        check_times(result["clock"], run.clock, f"crossings of ckp and ckn, {label}")
        check_near(result["clock_to_main"] * 1e12, DELAY * 1e12, 1e-3, f"clock to main in ps, {label}")
        expected = run.clock[FIRST_RECEIVED:] + DELAY
        check(len(result["boundaries"]) == len(expected), f"one ui boundary for each clock crossing after start, {label}")
        check_near(np.abs(result["boundaries"] - expected).max() * 1e12, 0.0, 1e-3, f"ui boundaries in ps, {label}")
        check_near(np.abs(result["centres"] - 0.5 * (expected[:-1] + expected[1:])).max() * 1e12, 0.0, 1e-3,
                   f"ui centres in ps, {label}")
        received = np.array(MAIN_BITS[FIRST_RECEIVED:FIRST_RECEIVED + len(result["centres"])], dtype=bool)
        check(np.array_equal(result["received_main"], received), f"main sampled at the ui centres gives main's bits, {label}")


def test_clock_to_main():
    # delays past half a ui, unequal for rising and falling main, so the crossing before each edge must be used
    clock = clock_times(UI)
    edges = np.array([clock[m] + (230e-12 if m % 2 else 270e-12) for m in range(3, 43)])
    check_near(serialiser.clock_to_main_delay(clock, edges) * 1e12, 250.0, 1e-6, "mean of 230 and 270 ps")
    edges = np.array([clock[m] + (230e-12 if m % 3 else 270e-12) for m in range(3, 42)])
    check_near(serialiser.clock_to_main_delay(clock, edges) * 1e12, (26 * 230 + 13 * 270) / 39, 1e-6,
               "mean of 26 edges at 230 ps and 13 at 270 ps")
    gap = np.delete(clock, [20, 21])
    check_fails(lambda: serialiser.clock_to_main_delay(gap, edges), "main crossing more than a ui after its clock")

    # at 42% duty the short half is 336 ps: a delay of 350 ps reaches past the next crossing
    clock = clock_times(0.42 * 2 * UI)
    edges = np.array([clock[m] + 350e-12 for m in range(3, 43)])
    check_fails(lambda: serialiser.clock_to_main_delay(clock, edges), "main crossing past the short half period")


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

    run = Stream()
    centres = run.clock[:60] + UI / 2
    check_fails(lambda: serialiser.bit_order(np.zeros(60, dtype=bool), SENT, run.sent_time, centres),
                "fewer than 64 bits to compare")
    centres = run.clock[:-1] + UI / 2
    received = np.zeros(len(centres), dtype=bool)
    check_fails(lambda: serialiser.bit_order(received, SENT, run.sent_time + 80e-9, centres),
                "sent after every bit received")
    check_fails(lambda: serialiser.bit_order(received, SENT, run.sent_time - 200e-9, centres),
                "received over 25 ns late")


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

    # at 42% and 58% duty post's copy starts at main's next crossing, 336 or 464 ps after main's, and that is no
    # error; main plus 400 ps would be 64 ps off
    for duty in (0.42, 0.58):
        result = measure(main, delayed(main, 1), high=duty * 2 * UI)
        check(result["post_errors"] == 0, f"post errors at {duty:.0%} duty ({result['post_errors']})")
        check_near(result["post_lag"] * 1e12, 0.0, 1e-3, f"post lag error at {duty:.0%} duty in ps")
        result = measure(main, delayed(main, 1), post_shift=-5e-12, high=duty * 2 * UI)
        check_near(result["post_lag"] * 1e12, -5.0, 1e-3, f"post 5 ps early at {duty:.0%} duty, signed, in ps")

    # one transition of post late and a later one early, and the other way round; post's transition at bit m + 1
    # follows main's at bit m
    transitions = [m for m in compared if main[m] != main[m - 1]]
    first, last = transitions[5] + 1, transitions[-5] + 1
    for early_lag, late_lag in ((7e-12, -4e-12), (-4e-12, 7e-12), (-7e-12, 4e-12), (4e-12, -7e-12)):
        result = measure(main, delayed(main, 1), post_extra={first: early_lag, last: late_lag})
        worst = early_lag if abs(early_lag) > abs(late_lag) else late_lag
        check_near(result["post_lag"] * 1e12, worst * 1e12, 1e-3,
                   f"post lag error with {early_lag * 1e12:+g} ps and then {late_lag * 1e12:+g} ps, signed, in ps")


# crossings away from every ui boundary: a runt gives two, a late or early edge one

def test_stray_edges():
    boundaries = 0.6e-9 + UI * np.arange(40)
    limit = serialiser.STRAY_LIMIT
    check_near(limit * 1e12, 100.0, 1e-9, "stray limit of a quarter ui in ps")
    clean = boundaries[5:30:3] + 37e-12
    check(serialiser.stray_edges(clean, boundaries, limit) == 0, "no stray edge 37 ps after the boundaries")
    runt = np.sort(np.concatenate([clean, [boundaries[10] + 200e-12, boundaries[10] + 260e-12]]))
    check(serialiser.stray_edges(runt, boundaries, limit) == 2, "a runt mid-ui gives two stray edges")
    for shift, count in ((120e-12, 1), (90e-12, 0), (-120e-12, 1), (-90e-12, 0), (290e-12, 1), (310e-12, 0)):
        edges = np.sort(np.concatenate([clean, [boundaries[20] + shift]]))
        check(serialiser.stray_edges(edges, boundaries, limit) == count,
              f"an edge {shift * 1e12:+.0f} ps from a boundary gives {count} stray edges")
    check(serialiser.stray_edges(np.array([boundaries[0] - 150e-12]), boundaries, limit) == 1,
          "an edge 150 ps before the first boundary is stray")
    check(serialiser.stray_edges(np.array([boundaries[-1] + 150e-12]), boundaries, limit) == 1,
          "an edge 150 ps after the last boundary is stray")
    check_fails(lambda: serialiser.stray_edges(clean, boundaries[:1], limit), "one boundary alone")


# waveform files as ngspice's wrdata writes them: the time before every value

def write_waves(path, rows, broken=None):
    lines = [" " + " ".join(f"{row[0]: .8e} {value: .8e}" for value in row[1:]) for row in rows]
    if broken:
        lines[broken[0]] = broken[1]
    path.write_text("\n".join(lines) + "\n")


def test_waveform_files(folder):
    count = len(serialiser.SIGNALS)
    rows = [[index * 10e-12] + [column + index * 1e-3 for column in range(count)] for index in range(120)]
    good = folder / "waves.txt"
    write_waves(good, rows)
    time, waves = serialiser.load_waves(good)
    check(len(time) == 120, "waveform file: 120 rows read")
    check_near(time[-1] * 1e12, 1190.0, 1e-6, "waveform file: last time in ps")
    check(all(abs(waves[name][7] - (column + 7e-3)) < 1e-12 for column, name in enumerate(serialiser.SIGNALS)),
          "waveform file: every signal from its own column")

    check_fails(lambda: serialiser.load_waves(folder / "absent.txt"), "missing waveform file")
    check_fails(lambda: serialiser.load_waves(CASES / "bench_lane_empty.txt"), "empty waveform file")
    check_fails(lambda: serialiser.load_waves(CASES / "bench_serialiser_header_only.txt"),
                "waveform file with a header alone")
    rows = [[index * 10e-12] + [0.5] * count for index in range(120)]
    pair = " 6.0e-10  5.0e-01"
    cases = {
        "a garbled number": (60, " 6.0e-10  5.0000000O-01" + pair * (count - 1)),
        "a short row": (60, pair * (count - 1)),
        "a row cut after its time": (119, " 1.19e-09"),
        "a time out of order": (60, " 1.0e-10  5.0e-01" * count),
        "a non-finite value": (60, " 6.0e-10  nan" + pair * (count - 1)),
    }
    for label, broken in cases.items():
        path = folder / "broken.txt"
        write_waves(path, rows, broken)
        check_fails(lambda: serialiser.load_waves(path), f"waveform file with {label}")
    path = folder / "short.txt"
    write_waves(path, rows[:99])
    check_fails(lambda: serialiser.load_waves(path), "waveform file of 99 rows")


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        guarded("prbs7", test_prbs7)
        guarded("crossings", test_crossings)
        guarded("power", test_power)
        guarded("duty", test_duty)
        guarded("slacks", test_slacks)
        guarded("bisection", test_bisect)
        guarded("sampling results", test_sample_results)
        guarded("sampling at ui centres", test_sampling)
        guarded("clock to main", test_clock_to_main)
        guarded("bit order", test_bit_order)
        guarded("post", test_post)
        guarded("stray edges", test_stray_edges)
        guarded("waveform files", lambda: test_waveform_files(folder))
    return summary()


if __name__ == "__main__":
    sys.exit(main())
