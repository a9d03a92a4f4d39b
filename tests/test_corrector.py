#!/usr/bin/env python3
import contextlib
import io
import os
import pathlib
import sys
import tempfile

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tally import check, check_near, check_fails, load, summary  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 800e-12


corrector = load("corrector_bench", ROOT / "benches" / "corrector.py")


def waveform(name):
    return corrector.table(CASES / name, 1)


# duty and even-odd of a known clock

# corrector_duty40.txt is a 1.2 V clock of 800 ps with a 320 ps high time between half-swing points, its rising
# half-swing points at 100 ps plus whole periods
def test_known_duty():
    rows = waveform("corrector_duty40.txt")
    duty, high, low = corrector.window_duty(rows, 0.6, 0.0, 4 * PERIOD, 4)
    check_near(duty, 0.40, 1e-4, "duty of the 40% case")
    check_near(high - low, -160e-12, 0.1e-12, "even-odd of the 40% case is high less low, negative")
    rows = waveform("corrector_duty60.txt")
    duty, high, low = corrector.window_duty(rows, 0.6, 0.0, 4 * PERIOD, 4)
    check_near(duty, 0.60, 1e-4, "duty of the 60% case")
    check_near(high - low, 160e-12, 0.1e-12, "even-odd of the 60% case is positive")


def test_cycle_count():
    rows = waveform("corrector_duty40.txt")
    check_fails(lambda: corrector.window_duty(rows, 0.6, 0.0, 4 * PERIOD, 3), "a window with a cycle too many")
    check_fails(lambda: corrector.window_duty(rows, 0.6, 0.0, 4 * PERIOD, 5), "a window with a cycle too few")
    duty, high, _ = corrector.window_duty(rows, 0.6, 0.0, 4 * PERIOD, 3, last=True)
    check_near(high, 320e-12, 0.1e-12, "the last three of four cycles")
    check_fails(lambda: corrector.window_duty(rows, 0.6, 0.0, 4 * PERIOD, 2, last=True), "two cycles too many")


def test_stuck():
    rows = [(time * 1e-12, 1.2) for time in range(0, 4000, 10)]
    check(corrector.window_duty(rows, 0.6, 0.0, 3e-9, 2, stuck=True)[0] == 1.0, "a clock stuck high is 100%")
    rows = [(time * 1e-12, 0.0) for time in range(0, 4000, 10)]
    check(corrector.window_duty(rows, 0.6, 0.0, 3e-9, 2, stuck=True)[0] == 0.0, "a clock stuck low is 0%")
    check_fails(lambda: corrector.window_duty(rows, 0.6, 0.0, 3e-9, 2), "a stuck clock where none is allowed")


def test_garbled():
    rows = waveform("corrector_runt.txt")
    check_fails(lambda: corrector.window_duty(rows, 0.6, 0.0, 5 * PERIOD, 5), "a runt pulse inside a cycle")
    check_fails(lambda: waveform("corrector_garbled.txt"), "a garbled waveform file")
    check_fails(lambda: waveform("corrector_missing.txt"), "a missing waveform file")


# figures over codes and input duties

def test_largest_step():
    even_odd = {0: -300e-12, 1: -297e-12, 2: -292e-12, 3: -291e-12}
    step, first, second = corrector.largest_step([(0, 1), (1, 2), (2, 3)], even_odd)
    check_near(step, 5e-12, 1e-16, "largest step")
    check((first, second) == (1, 2), "the pair of the largest step")
    step, first, _ = corrector.largest_step([(2, 3), (1, 2), (0, 1)], even_odd)
    check(first == 1, "the largest step in the other order")
    falling = {0: 10e-12, 1: 6e-12, 2: 4e-12}
    check_near(corrector.largest_step([(0, 1), (1, 2)], falling)[0], 4e-12, 1e-16, "a step of falling even-odd")
    check_fails(lambda: corrector.largest_step([], even_odd), "no pairs")


def test_step_pairs():
    check(all(second == first + 1 for first, second in corrector.STEP_PAIRS), "every step pair is two neighbours")
    for bit in range(1, 8):
        crossed = [first for first, second in corrector.STEP_PAIRS if (first ^ second).bit_length() - 1 == bit]
        check(bool(crossed), f"a step pair crosses the carry into bit {bit}")


def test_span():
    low_side = [(0.50, 0.30, 0.70), (0.49, 0.30, 0.60), (0.48, 0.30, 0.49), (0.47, 0.30, 0.55)]
    high_side = [(0.50, 0.30, 0.70), (0.51, 0.45, 0.70), (0.52, 0.51, 0.70)]
    check(corrector.span(low_side, high_side) == [0.49, 0.51], "span ends before the first miss")
    check(corrector.span(high_side, low_side) == [0.51, 0.49], "span with the sides swapped")
    check_fails(lambda: corrector.span([(0.50, 0.55, 0.70)], high_side), "no bracket at 50%")


def test_monotonic():
    check(corrector.monotonic([0, 1, 2], [0.30, 0.31, 0.33]), "rising duty is monotonic")
    check(not corrector.monotonic([0, 1, 2], [0.30, 0.32, 0.31]), "a falling step is caught")
    check(not corrector.monotonic([2, 1, 0], [0.33, 0.34, 0.30]), "a falling step is caught in the other order")


def test_crossing_skew():
    ckp = waveform("corrector_duty40.txt")
    late = waveform("corrector_duty40_late.txt")
    ckn = [(time, 1.2 - value) for time, value in late]
    check_near(corrector.crossing_skew(ckp, ckn, 0.6, 0.0), 12e-12, 0.1e-12, "skew of a ckn 12 ps early")
    check_near(corrector.crossing_skew(ckn, ckp, 0.6, 0.0), 12e-12, 0.1e-12, "skew in the other order")


def two_clocks(path, ckn_falls, ckn_rises, stop_after=None):
    """ckp rising at 100 ps and falling at 420 ps of each 800 ps period with 30 ps ramps, and ckn falling and rising
    at the given offsets from ckp's rise and fall, held low after its fall past stop_after, written as the bench's
    two-clock wrdata rows on a 5 ps grid."""
    def levels(edges, first):
        times, values, value = [0.0], [first], first
        for centre in sorted(edges):
            times += [centre - 15e-12, centre + 15e-12]
            values += [value, 1.2 - value]
            value = 1.2 - value
        return times, values

    periods = [k * PERIOD for k in range(4)]
    ckp_edges = [start + offset for start in periods for offset in (100e-12, 420e-12)]
    ckn_edges = [start + offset for start in periods for offset in (100e-12 + ckn_falls, 420e-12 + ckn_rises)]
    if stop_after is not None:
        ckn_edges = [edge for edge in ckn_edges if edge <= stop_after]
    grid = numpy.arange(641) * 5e-12
    ckp = numpy.interp(grid, *levels(ckp_edges, 0.0))
    ckn = numpy.interp(grid, *levels(ckn_edges, 1.2))
    path.write_text("".join(f" {t:.6e}  {p:.6e}  {t:.6e}  {n:.6e}\n" for t, p, n in zip(grid, ckp, ckn)))
    return path


def test_complement():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        rows = corrector.table(two_clocks(folder / "early.txt", -15e-12, 3e-12), 2)
        ckp, ckn = corrector.signal(rows, 1), corrector.signal(rows, 2)
        falling, rising = corrector.complement(ckp, ckn, 0.6, 0.0, 4 * PERIOD)
        check_near(falling, -15e-12, 0.05e-12, "ckn falls 15 ps before ckp rises")
        check_near(rising, 3e-12, 0.05e-12, "ckn rises 3 ps after ckp falls")
        check_near(rising - falling, 18e-12, 0.1e-12, "complement skew of an early ckn fall is positive")
        rows = corrector.table(two_clocks(folder / "late.txt", 3e-12, -15e-12), 2)
        falling, rising = corrector.complement(corrector.signal(rows, 1), corrector.signal(rows, 2), 0.6, 0.0,
                                               4 * PERIOD)
        check_near(rising - falling, -18e-12, 0.1e-12, "complement skew of a late ckn fall is negative")
        rows = corrector.table(two_clocks(folder / "stuck.txt", -15e-12, 3e-12, stop_after=900e-12), 2)
        stuck = corrector.signal(rows, 2)
        check_fails(lambda: corrector.complement(ckp, stuck, 0.6, 0.0, 4 * PERIOD), "a ckn that stops switching")
        check_fails(lambda: corrector.complement(ckp, ckp, 0.6, 0.0, 4 * PERIOD), "a ckn in phase with ckp")
    check_fails(lambda: corrector.table(CASES / "corrector_garbled.txt", 2), "a garbled two-clock file")


def test_worst_complement():
    found = [(0.42, 0, -10e-12, -7e-12), (0.58, 255, 1e-12, -3e-12), (0.45, 128, 0.0, 2e-12)]
    check(corrector.worst_complement(found)[:2] == (0.58, 255), "a negative skew of 4 ps beats 3 and 2 ps")
    check(corrector.worst_complement(found[::-1])[:2] == (0.58, 255), "the same worst in the other order")
    found = [(0.42, 0, -10e-12, -5e-12), (0.45, 128, 1e-12, -3e-12)]
    check(corrector.worst_complement(found)[:2] == (0.42, 0), "a positive skew of 5 ps beats a negative one of 4")
    check(corrector.worst_complement(found[::-1])[:2] == (0.42, 0), "the positive worst in the other order")
    check_fails(lambda: corrector.worst_complement([]), "no complement measured")


def test_irregular():
    edges = [index * PERIOD for index in range(6)]
    check(corrector.irregular(edges, PERIOD) == 0, "regular edges")
    check(corrector.irregular(edges[:3] + edges[4:], PERIOD) == 1, "a lost edge")
    check(corrector.irregular(sorted(edges + [2.2 * PERIOD]), PERIOD) == 1, "an added edge leaves a short interval")
    check(corrector.irregular([0.0, 2 * PERIOD, 4 * PERIOD], 2 * PERIOD) == 0, "divided edges at twice the period")


def test_stimulus():
    points, stop = corrector.clock_points(1.2, [(0.42, 2)])
    check_near(stop, (corrector.START_CYCLES + 2 + corrector.TAIL_CYCLES) * PERIOD, 1e-15, "clock length")
    half = corrector.crossings(points, 0.6, True)
    fall = corrector.crossings(points, 0.6, False)
    index = corrector.START_CYCLES
    check_near(fall[index] - half[index], 0.42 * PERIOD, 1e-15, "42% input high time between half-swing points")
    pins = corrector.code_points(1.2, [(0.5, 1, 5), (0.5, 128, 5)], None)
    check(pins[0][0][1] == 1.2 and pins[7][0][1] == 0.0, "code 1 at the start, bit 0 high")
    check(pins[0][-1][1] == 0.0 and pins[7][-1][1] == 1.2, "code 128 after the step, bit 7 high")
    check_fails(lambda: corrector.code_levels(256, 1.2), "a code above 255")


def step_clock(highs, stop_after=None):
    """(time, ckp, ckn) rows of an 800 ps clock falling at 500 ps of each period, rising the given high times
    before, with 30 ps ramps on a 5 ps grid, ckp held low from stop_after on. The falling edges stay put, so each
    period between them holds one high time."""
    grid = numpy.arange(len(highs) * 160) * 5e-12
    periods = (grid // PERIOD).astype(int)
    phase = grid - periods * PERIOD
    high = numpy.array(highs)[periods]
    ckp = 1.2 * numpy.clip((phase - (500e-12 - high) + 15e-12) / 30e-12, 0, 1) * numpy.clip(
        (500e-12 + 15e-12 - phase) / 30e-12, 0, 1)
    if stop_after is not None:
        ckp[grid > stop_after] = 0.0
    return [(time, value, 1.2 - value) for time, value in zip(grid, ckp)]


def test_settle_periods():
    # The high time steps by 10 ps over three periods after the pins change at 3.3 periods; a picosecond of high
    # time is 3 mV of mean, so 0.25 mV is 0.083 ps. The divider cycles are four periods between falling edges,
    # which lie at 500 ps of each period, the first 0.325 periods after the change.
    highs = [320e-12] * 4 + [326e-12, 329e-12] + [330e-12] * 10
    found = corrector.settle_periods(step_clock(highs), 0.6, [3.3 * PERIOD], [16 * PERIOD])
    # the cycle holding 329 ps is 0.75 mV short, the next is the first within; it ends 6.325 periods on
    check(found == [7], f"settle: the first whole cycle at the final duty ends 7 periods after the change ({found})")
    found = corrector.settle_periods(step_clock([320e-12] * 16), 0.6, [3.3 * PERIOD], [16 * PERIOD])
    check(found == [5], f"settle: a code that moves nothing settles with its first whole cycle ({found})")
    highs = [320e-12] * 4 + [326e-12, 329e-12, 329.6e-12] + [330e-12] * 9
    found = corrector.settle_periods(step_clock(highs), 0.6, [3.3 * PERIOD], [16 * PERIOD])
    check(found == [8], f"settle: 0.4 ps short in one period keeps its cycle out, 0.3 mV of mean ({found})")
    highs = [320e-12] * 4 + [326e-12, 329e-12, 329.7e-12] + [330e-12] * 9
    found = corrector.settle_periods(step_clock(highs), 0.6, [3.3 * PERIOD], [16 * PERIOD])
    check(found == [7], f"settle: 0.3 ps short in one period is 0.225 mV over the cycle, within ({found})")
    highs = [320e-12, 322e-12] * 8
    found = corrector.settle_periods(step_clock(highs), 0.6, [3.3 * PERIOD], [16 * PERIOD])
    check(found == [5], f"settle: a two-period wobble of 2 ps cancels over a divider cycle ({found})")
    check_fails(lambda: corrector.settle_periods(step_clock([320e-12] * 12), 0.6, [10.5 * PERIOD], [12 * PERIOD]),
                "settle: too few periods after the change")
    means = corrector.period_means(step_clock([400e-12] * 4), [500e-12 + k * PERIOD for k in range(4)])
    check(all(abs(mean) < 1e-3 for mean in means), f"settle: a 50% clock has a mean of zero ({means})")


def test_clock_runs():
    ckp = [(time, value) for time, value, _ in step_clock([320e-12] * 10)]
    check(corrector.clock_runs(ckp, 0.6, 1e-9, 7e-9), "runs: a regular clock")
    stopped = [(time, value) for time, value, _ in step_clock([320e-12] * 10, stop_after=4e-9)]
    check(not corrector.clock_runs(stopped, 0.6, 1e-9, 7e-9), "runs: a clock that stops")
    lost = [(time, 0.0 if 3.2e-9 < time < 4e-9 else value) for time, value in ckp]
    check(not corrector.clock_runs(lost, 0.6, 1e-9, 7e-9), "runs: a lost pulse")


def test_divider_gaps():
    divided = 4 * PERIOD
    edges = [1e-9 + index * divided for index in range(8)]
    check(corrector.divider_gaps(edges, 0.5e-9, 1e-9 + 7.5 * divided) == 0, "divider gaps: a divider that runs")
    check(corrector.divider_gaps(edges[:3] + edges[5:], 0.5e-9, 1e-9 + 7.5 * divided) == 1,
          "divider gaps: two counts lost make one long period")
    check(corrector.divider_gaps(edges[:3], 0.5e-9, 1e-9 + 7.5 * divided) == 1,
          "divider gaps: a divider that stops leaves a gap at the end")
    check(corrector.divider_gaps(edges[4:], 0.5e-9, 1e-9 + 7.5 * divided) == 1,
          "divider gaps: a divider that starts late leaves a gap at the start")
    check(corrector.divider_gaps([], 0.5e-9, 1e-9 + 7.5 * divided) == 1, "divider gaps: no edge at all")
    check(corrector.divider_gaps(sorted(edges + [1e-9 + 2.5 * divided]), 0.5e-9, 1e-9 + 7.5 * divided) == 2,
          "divider gaps: an added edge splits a period in two short ones")


class SettlingClock:
    """Stands in for the corrector in ngspice's shared library: ckp of 800 ps whose high time moves from its value
    at the last code towards 320 ps plus 0.5 ps a code with a time constant tau, a period after the pins change,
    and ckn its complement, on a 5 ps grid. still makes the high time 320 and 322 ps in turn, and stopped holds ckp
    low."""

    def __init__(self, log_path, lines, still=False, stopped=False, tau=0.2e-9):
        self.still, self.stopped, self.tau = still, stopped, tau
        self.lines = lines
        self.pins = [0.0] * 8
        self.code, self.loaded, self.start_high, self.high = 0, 0.0, 320e-12, 320e-12
        self.time = numpy.array([0.0])
        self.ckp, self.ckn = numpy.array([0.0]), numpy.array([1.2])
        self.alters = []

    def command(self, text):
        words = text.split()
        if words[0] == "alter":
            self.pins[int(words[1][len("vcode"):])] = float(words[-1])
            self.alters.append(self.time[-1])

    def high_time(self, start):
        if self.still:
            return 320e-12 + (2e-12 if round(start / PERIOD) % 2 else 0.0)
        if start < self.loaded:
            return self.start_high
        target = 320e-12 + 0.5e-12 * self.code
        return target + (self.start_high - target) * numpy.exp(-(start - self.loaded) / self.tau)

    def run_to(self, time, start=None):
        code = sum(1 << bit for bit, level in enumerate(self.pins) if level > 0.6)
        if code != self.code:
            self.start_high = self.high_time(self.time[-1])
            self.code, self.loaded = code, self.time[-1] + PERIOD
        grid = numpy.arange(self.time[-1] + 5e-12, time + 2.5e-12, 5e-12)
        phase = grid % PERIOD
        starts = grid - phase
        highs = numpy.array([self.high_time(start) for start in starts])
        rise = numpy.clip((phase - 85e-12) / 30e-12, 0, 1)
        ramp = rise * numpy.clip((100e-12 + highs + 15e-12 - phase) / 30e-12, 0, 1)
        ckp = 0 * ramp if self.stopped else 1.2 * ramp
        self.time = numpy.concatenate([self.time, grid])
        self.ckp, self.ckn = numpy.concatenate([self.ckp, ckp]), numpy.concatenate([self.ckn, 1.2 - ckp])

    def vector(self, name):
        return {"time": self.time, "ckp": self.ckp, "ckn": self.ckn}[name.split(".")[-1]]

    def plot(self):
        return "tran1"


def test_high_share():
    wave = [(0.0, 0.0), (1.0, 0.0), (1.2, 1.0), (3.0, 1.0), (3.2, 0.0), (5.0, 0.0), (5.2, 1.0), (6.0, 1.0)]
    check_near(corrector.high_share(wave, 0.5, 0.0, 4.0), 0.5, 1e-9, "share above half: one pulse in the window")
    check_near(corrector.high_share(wave, 0.5, 2.0, 6.0), 0.5, 1e-9, "share above half: the window starts high")


def test_session():
    saved = corrector.SharedSpice
    os.environ.setdefault("SIGNOFF_HEADER", "header.spice")
    os.environ.setdefault("SIGNOFF_NETLIST", "cells.spice")
    hold = corrector.SESSION_HOLD
    try:
        with tempfile.TemporaryDirectory() as folder:
            corrector.SharedSpice = SettlingClock
            corrector.sessions.clear()
            duties, clocks = corrector.clocks_at_codes(folder, 1.2, 0.45, [160, 40], 7)
            check_near(duties[160], (320e-12 + 80e-12) / PERIOD, 1e-4, "session: duty at code 160")
            check_near(duties[40], (320e-12 + 20e-12) / PERIOD, 1e-4, "session: duty at code 40 after a step down")
            check(len(clocks[40]) > 6 * PERIOD / 5e-12 and clocks[40][-1][0] - clocks[40][0][0] < 7 * PERIOD,
                  "session: the last seven periods of clocks")
            session = corrector.sessions[(str(folder), 1.2, 0.45)]
            before = session.boundary
            found, _ = corrector.clocks_at_codes(folder, 1.2, 0.45, [100], 7)
            check_near(found[100], (320e-12 + 50e-12) / PERIOD, 1e-4, "session: a later call goes on in the same run")
            check(len(corrector.sessions) == 1, "session: one run for every call at one corner and input duty")
            check_near(session.boundary - before, (hold + 7) * PERIOD, 1e-15,
                       "session: a code whose clocks are returned is held its periods longer")

            # every code is held a fixed count of periods, whether or not it has settled
            corrector.sessions.clear()
            corrector.SharedSpice = lambda log_path, lines: SettlingClock(log_path, lines, tau=20e-9)
            slow, clocks = corrector.clocks_at_codes(folder, 1.2, 0.45, [160, 40], 7, settled=(160,))
            session = corrector.sessions[(str(folder), 1.2, 0.45)]
            check(set(clocks) == {160}, "session: clocks of the settled codes only")
            check(slow[160] < 0.49, f"session: a slow code is read where it is after its hold ({slow[160]:.4f})")
            check_near(session.spice.time[-1] - session.spice.alters[-1], hold * PERIOD, 3e-12,
                       "session: a code whose clocks are not returned is held the fixed count, no longer")
            check_fails(lambda: session.settle(40, corrector.DIVIDER_PERIODS - 1),
                        "session: a hold shorter than a divider cycle")

            # a wobble of two periods cancels over a divider cycle
            corrector.sessions.clear()
            corrector.SharedSpice = lambda log_path, lines: SettlingClock(log_path, lines, still=True)
            found, _ = corrector.clocks_at_codes(folder, 1.2, 0.45, [160], 7)
            check_near(found[160], 321e-12 / PERIOD, 1e-4, "session: the mean of 320 and 322 ps over four periods")
            corrector.sessions.clear()
            corrector.SharedSpice = lambda log_path, lines: SettlingClock(log_path, lines, stopped=True)
            check_fails(lambda: corrector.clocks_at_codes(folder, 1.2, 0.45, [160], 7), "session: ckp that never runs")
            check_fails(lambda: corrector.clocks_at_codes(folder, 1.2, 0.45, [], 7), "session: no codes")
    finally:
        corrector.SharedSpice = saved
        corrector.sessions.clear()


for test in (test_session, test_high_share, test_known_duty, test_cycle_count, test_stuck, test_garbled,
             test_largest_step, test_step_pairs, test_span, test_monotonic, test_crossing_skew, test_complement,
             test_worst_complement, test_irregular, test_stimulus, test_settle_periods, test_clock_runs,
             test_divider_gaps):
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            test()
    except (Exception, SystemExit) as error:
        check(False, f"{test.__name__} stopped on {type(error).__name__} '{error}'")

sys.exit(summary())
