"""Duty-cycle corrector: ckp duty against code and input duty, its span and step, its response to code steps, and the
divider and register at code 0 with the narrowest input high phase."""

import math
import os
import pathlib
import resource
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import SharedSpice, crossings, fail, includes, simulate, table  # noqa: E402

PERIOD = 800e-12
EDGE = 40e-12
RESET_RELEASE = 2.05e-9
START_CYCLES = 6
TAIL_CYCLES = 4
MEASURE_CYCLES = 2

# The code register loads in the first cycle after the code pins change, and the code's capacitors act on the
# next edge that passes them. The chain delays an edge by one to two periods, so ckp shows a new input duty about
# three cycles after it changes, and a segment of the span sweep settles one cycle longer. A segment that steps
# the code settles one more cycle.
SETTLE_CYCLES = 5
DUTY_SETTLE_CYCLES = 4
TABLE_SETTLE_CYCLES = 5

# rst holds the code register at code 128 until RESET_RELEASE, so the first segment needs no longer settle.
FIRST_EXTRA_CYCLES = 0

# the code pins change this far into a segment, a fixed phase of the input clock
CODE_PHASE = 0.3

# 2:1 stages and the clock wire, so that ckp and ckn carry 80 ff each, or the divider and 60 ff
CLOCK_LOAD = 80e-15
DIVIDER_SIDE_LOAD = 60e-15

SPAN_LOW = [0.50 - 0.01 * step for step in range(11)]
SPAN_HIGH = [0.50 + 0.01 * step for step in range(11)]
TABLE_DUTIES = (0.42, 0.45, 0.58)
TABLE_CODES = (0, 128, 255)

# Every code from 0 to 8 crosses the carries of bits 1 to 3. The pairs across the carries of bits 4 to 7, a
# second carry of bit 6 and the top end cross every move of units from one stage of the chain to another.
STEP_DUTY = 0.50
STEP_PAIRS = ([(code, code + 1) for code in range(8)]
              + [(15, 16), (31, 32), (63, 64), (127, 128), (191, 192), (254, 255)])

# code steps across the mid-scale carry and both ends, each landing at another phase of the cycle, with a step of
# one code away from a carry and the jump from 0 to 128 whose settling the session's hold is chosen from
GLITCH_DUTY = 0.45
GLITCH_CODES = (127, 128, 129, 0, 128, 255, 0, 255)
GLITCH_PHASES = (0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)
# Each code of the glitch run is held long enough that the settle figure is read against a final divider cycle
# that ends seven or more periods after the code has settled, and is not bounded by the segment.
GLITCH_CYCLES = 12

# A code has settled at the end of the first divider cycle (DIVIDER_PERIODS periods of ckp) after the pins change
# from which the mean of ckp less ckn over a divider cycle stays within SETTLE_LEVEL of its value over the segment's
# last divider cycle; the figure counts the periods from the pins' change to the end of that cycle.
SETTLE_LEVEL = 0.25e-3

# short mode: both end codes at both ends of the specified input duty in one transient, each measured over its
# last cycles, and a power-up at code 255 with a 58% input that rst must clear
END_CASES = ((0.42, 255), (0.58, 0), (0.42, 0), (0.58, 255))
END_CYCLES = 8
POWERUP_DUTY = 0.58
POWERUP_CODE = 255
POWERUP_HOLD_CYCLES = 8
POWERUP_RESET_CYCLES = 6
POWERUP_RUN_CYCLES = 10

# code 0 case: at the narrowest high phase of ckp, code 0 with a 42% input, the divider must keep counting and the
# register must load the next code, since the logic that writes the code runs on the divider's c312p. After 8
# periods of code 128, code 0 is held 16 periods with the divider on ckp and ckn, then code 255 for 12, whose duty
# is read over its last divider cycle.
CODE0_DUTY = 0.42
CODE0_SEGMENTS = ((128, 8), (0, 16), (255, 12))

# The duty at the codes that the link model's search asks for comes from one paused transient, as the duty bench
# takes it, with the divider on ckp and ckn as in the lane. Each code is held a fixed SESSION_HOLD periods of ckp
# after its pins change, and its duty and mean of ckp less ckn are read over the last whole cycle of the divider,
# the last DIVIDER_PERIODS periods, so that the divider's four-period wobble cancels. No code waits for two
# periods to agree and none ends early. The code pins change 150 ps after a falling edge of ckp, so the register
# loads each code one period later. A code whose clocks are returned is held its periods longer, so that the
# clocks returned are all settled.
#
# SESSION_HOLD is the largest settle figure of the glitch run at ss_1v14_125c and at ss_1v14_m40c, the slowest
# corners (doc/corrector.rst): the mean of ckp less ckn over a divider cycle came within 0.25 mV of its final value
# 8 periods after the pins change for steps of one code (the carry from 127 to 128 among them) and for the jump
# from 0 to 128, and 9 periods for jumps between the end codes and mid-scale.
# With the flops clocked by ckp and ckn the jump from 255 to 0 took 10 at ss_1v14_125c; the session takes no such
# jump, since it reaches code 0 from 128 and holds codes 0 and 255 again for their clocks (doc/design_notes.rst).
#
# The session takes the duty bench's largest step of 10 ps. With the corrector before its high-phase extender, code
# 204 at ff_1v26_m40c read 4.11 and 4.23 mV of ckp less ckn in the path case at 10 ps and 3.88 mV both ways at 4 ps,
# so the step costs about 0.3 mV (0.1 ps of high time) and a tenth of a millivolt from one visit to the next.
SESSION_START = 3.2e-9
SESSION_TRANSIENT = "tran 1p 4u 0 10p"
SESSION_HOLD = 9
# ckp must run within this many periods of the session's start
SESSION_START_PERIODS = 40
DIVIDER_PERIODS = 4
SESSION_CODE_DELAY = 150e-12
sessions = {}

# path case: code 204 at a 45% input reached from 200 and from 208 in the session, along the duty bench's search
# at ff_1v26_m40c that met an irregular duty there while the open units' lower plates floated
PATH_DUTY = 0.45
PATH_TARGET = 204
PATH_CODES = (0, 128, 192, 224, 208, 200, 204, 208, 204)


def code_levels(code, vdd):
    if int(code) != code or not 0 <= code <= 255:
        fail(f"code {code} is outside 0 to 255")
    return [vdd * ((int(code) >> bit) & 1) for bit in range(8)]


def clock_cycle(start, duty, vdd):
    high = duty * PERIOD - EDGE
    rise = start + 0.1 * PERIOD
    return [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + high, vdd), (rise + 2 * EDGE + high, 0.0)]


def clock_points(vdd, segments):
    """PWL points of the input clock for segments of (input duty, cycles), 50% to 50% high time duty * PERIOD."""
    points = [(0.0, 0.0)]
    time = 0.0
    for duty, cycles in [(0.5, START_CYCLES)] + segments + [(segments[-1][0], TAIL_CYCLES)]:
        if not 0.2 <= duty <= 0.8:
            fail(f"an input duty of {duty} is outside 20 to 80%")
        for _ in range(cycles):
            points += clock_cycle(time, duty, vdd)
            time += PERIOD
    return points, time


def code_points(vdd, segments, phases):
    """PWL points of each code pin: the first code from the start, then each segment's code from its phase on."""
    previous = code_levels(segments[0][1], vdd)
    pins = [[(0.0, level)] for level in previous]
    time = START_CYCLES * PERIOD
    for index, (_, code, cycles) in enumerate(segments):
        levels = code_levels(code, vdd)
        change = time + (phases[index] if phases else CODE_PHASE) * PERIOD
        for pin, (old, new) in enumerate(zip(previous, levels)):
            pins[pin] += [(change, old), (change + EDGE, new)]
        previous = levels
        time += cycles * PERIOD
    return pins


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def deck(vdd, segments, name, divider=False, phases=None, reset=None, probes=(), step=6e-12):
    """One transient: each segment is (input duty, code, cycles). reset gives rst's PWL points, by default high
    until RESET_RELEASE. probes are further vectors to save after the bench's own, step the largest time step."""
    clock, stop = clock_points(vdd, [(duty, cycles) for duty, _, cycles in segments])
    if reset is None:
        reset = [(0.0, vdd), (RESET_RELEASE, vdd), (RESET_RELEASE + EDGE, 0.0)]
    pins = code_points(vdd, segments, phases)
    code_pins = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    load = DIVIDER_SIDE_LOAD if divider else CLOCK_LOAD
    if divider:
        loads = ["xdivider ckp ckn rst c625p c625n c312p c312n vdd 0 clk_div",
                 *[f"xload{net} {net} 0 cparasitic c=10f" for net in ("c625p", "c625n", "c312p", "c312n")]]
        saved = "v(ckp) v(ckn) v(ck_pad) v(c625p) i(vsupply) v(c312p) v(rst)"
    else:
        loads = []
        saved = "v(ckp) v(ckn) v(ck_pad) i(vsupply)"
    saved = " ".join([saved, *probes])
    return "\n".join([
        f"* corrector at {os.environ.get('SIGNOFF_CORNER', 'the given corner')}",
        *includes(stdcells=True),
        f"vsupply vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        "",
        "* bench clock through 50 ohm and the pad's 150 ff",
        f"vclock clock_source 0 {pwl(clock)}",
        "rclock clock_source ck_pad 50",
        "cclock ck_pad 0 150f",
        "",
        "* code pins and divider reset from logic cells",
        *[f"vcode{bit} code{bit}_source 0 {pwl(pins[bit])}" for bit in range(8)],
        *[f"xcode{bit} code{bit} code{bit}_source vdd_logic 0 sg13g2_buf_1" for bit in range(8)],
        f"vreset reset_source 0 {pwl(reset)}",
        "xreset rst reset_source vdd_logic 0 sg13g2_buf_1",
        "",
        "xreceiver ck_pad ck vdd 0 clk_in",
        f"xcorrector ck {code_pins} rst ckp ckn vdd 0 dcc",
        *loads,
        f"xloadp ckp 0 cparasitic c={load:.3g}",
        f"xloadn ckn 0 cparasitic c={load:.3g}",
        "",
        f".tran 1p {stop:.6e} 0 {step:.3g}",
        ".control",
        "run",
        f"wrdata {name}.txt {saved}",
        ".endc",
        ".end",
    ]) + "\n"


def cycles_in(rows, level, start, stop):
    """High and low times of each whole cycle whose rising edge lies in [start, stop); a cycle with other than
    one falling edge fails."""
    rising = crossings(rows, level, True)
    falling = crossings(rows, level, False)
    highs, lows = [], []
    for first, second in zip(rising, rising[1:]):
        if not start <= first < stop:
            continue
        between = [time for time in falling if first < time < second]
        if len(between) != 1:
            fail(f"the cycle at {first * 1e9:.3f} ns holds {len(between)} falling edges")
        highs.append(between[0] - first)
        lows.append(second - between[0])
    return highs, lows


def window_duty(rows, level, start, stop, expected, stuck=False, last=False):
    """(duty, high, low) averaged over the window's cycles; fails unless exactly expected cycles are found, or with
    last, expected or one more, of which the last expected are taken. With stuck, a waveform that stays on one side
    of level through the window gives a duty of 0 or 1."""
    highs, lows = cycles_in(rows, level, start, stop)
    if last and len(highs) == expected + 1:
        highs, lows = highs[1:], lows[1:]
    if not highs and stuck:
        inside = [value for time, value in rows if start <= time < stop]
        if inside and all(value > level for value in inside):
            return 1.0, stop - start, 0.0
        if inside and all(value < level for value in inside):
            return 0.0, 0.0, stop - start
    if len(highs) != expected:
        fail(f"{len(highs)} cycles between {start * 1e9:.3f} and {stop * 1e9:.3f} ns where {expected} were expected")
    high = sum(highs) / len(highs)
    low = sum(lows) / len(lows)
    return high / (high + low), high, low


def signal(rows, index):
    return [(row[0], row[index]) for row in rows]


def segment_ends(segments):
    time = START_CYCLES * PERIOD
    ends = []
    for _, _, cycles in segments:
        time += cycles * PERIOD
        ends.append(time)
    return ends


def sweep(run, name, vdd, segments, stuck=False):
    """Simulates segments of (input duty, code, cycles) in one transient; (duty, high, low) of ckp for each, from
    the last MEASURE_CYCLES cycles of the segment, the rows of the run and the window measured in each segment."""
    for _, _, cycles in segments:
        if cycles <= MEASURE_CYCLES:
            fail(f"a segment of {cycles} cycles leaves none to settle")
    duty, code, cycles = segments[0]
    segments = [(duty, code, cycles + FIRST_EXTRA_CYCLES)] + list(segments[1:])
    simulate(run, name, deck(vdd, segments, name))
    rows = table(pathlib.Path(run) / f"{name}.txt", 4)
    ckp = signal(rows, 1)
    # The window is a cycle longer than the cycles it takes, because the edges may still drift by a picosecond or
    # so a cycle and one may sit on the window's start.
    windows = [(end - (MEASURE_CYCLES + 1) * PERIOD, end) for end in segment_ends(segments)]
    found = [window_duty(ckp, vdd / 2, start, stop, MEASURE_CYCLES, stuck, last=True) for start, stop in windows]
    return found, rows, windows


class Session:
    """The clock receiver, the corrector and the divider in one transient of ngspice's shared library, paused
    between codes."""

    def __init__(self, run, vdd, input_duty):
        self.vdd = vdd
        high = input_duty * PERIOD - EDGE
        self.spice = SharedSpice(pathlib.Path(run) / f"corrector_session_{round(input_duty * 1000)}.log", [
            f"* corrector session at {os.environ.get('SIGNOFF_CORNER', 'the given corner')}",
            *includes(stdcells=True),
            f"vsupply vdd 0 {vdd}",
            f"vlogic vdd_logic 0 {vdd}",
            f"vclock clock_source 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {high:.6e} {PERIOD})",
            "rclock clock_source ck_pad 50",
            "cclock ck_pad 0 150f",
            *[f"vcode{bit} code{bit}_source 0 0" for bit in range(8)],
            *[f"xcode{bit} code{bit} code{bit}_source vdd_logic 0 sg13g2_buf_1" for bit in range(8)],
            "xreceiver ck_pad ck vdd 0 clk_in",
            f"vreset reset_source 0 pwl(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + EDGE} 0)",
            "xreset rst reset_source vdd_logic 0 sg13g2_buf_1",
            f"xcorrector ck {' '.join(f'code{bit}' for bit in range(7, -1, -1))} rst ckp ckn vdd 0 dcc",
            "xdivider ckp ckn rst c625p c625n c312p c312n vdd 0 clk_div",
            *[f"xload{net} {net} 0 cparasitic c=10f" for net in ("c625p", "c625n", "c312p", "c312n")],
            f"xloadp ckp 0 cparasitic c={DIVIDER_SIDE_LOAD:.3g}",
            f"xloadn ckn 0 cparasitic c={DIVIDER_SIDE_LOAD:.3g}",
        ])
        self.boundary = None

    def rows(self, since):
        plot = self.spice.plot()
        time, ckp, ckn = (self.spice.vector(f"{plot}.{name}") for name in ("time", "ckp", "ckn"))
        chosen = time >= since
        return list(zip(time[chosen], ckp[chosen], ckn[chosen]))

    def start(self):
        """The operating point at the first code and the transient up to a code boundary."""
        self.spice.command("save ckp ckn")
        self.spice.run_to(SESSION_START, SESSION_TRANSIENT)
        reached = SESSION_START
        for _ in range(SESSION_START_PERIODS):
            falling = crossings([row[:2] for row in self.rows(0.0)], self.vdd / 2, False)
            if len(falling) >= 2:
                break
            reached += PERIOD
            self.spice.run_to(reached)
        else:
            fail("ckp does not run in the corrector session")
        self.boundary = falling[-1] + SESSION_CODE_DELAY + PERIOD
        self.spice.run_to(self.boundary)

    def mean_difference(self, periods=DIVIDER_PERIODS):
        """Mean of ckp less ckn over the given whole periods before the boundary."""
        rows = self.rows(self.boundary - (periods + 0.5) * PERIOD)
        times = numpy.linspace(self.boundary - periods * PERIOD, self.boundary, 400 * periods + 1)
        difference = numpy.interp(times, [row[0] for row in rows], [row[1] - row[2] for row in rows])
        return float(numpy.mean(difference[:-1] + difference[1:]) / 2)

    def settle(self, code, hold=SESSION_HOLD):
        """Holds code for hold periods of ckp from its pins' change; ckp's duty and the mean of ckp less ckn, both
        over the last whole divider cycle."""
        if hold < DIVIDER_PERIODS:
            fail(f"a hold of {hold} periods is shorter than a divider cycle")
        for bit, level in enumerate(code_levels(code, self.vdd)):
            self.spice.command(f"alter vcode{bit} dc = {level:g}")
        if self.boundary is None:
            self.start()
        self.boundary += hold * PERIOD
        self.spice.run_to(self.boundary)
        start = self.boundary - DIVIDER_PERIODS * PERIOD
        ckp = [row[:2] for row in self.rows(start - PERIOD)]
        if not clock_runs(ckp, self.vdd / 2, start, self.boundary):
            fail(f"ckp stops or loses a pulse at code {code} in the corrector session")
        return high_share(ckp, self.vdd / 2, start, self.boundary), self.mean_difference()


def high_share(rows, level, start, stop):
    """The share of start to stop in which the (time, value) rows lie above level, between their crossings."""
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    inside = [time for time in crossings(rows, level, True) + crossings(rows, level, False) if start < time < stop]
    edges = [start, *sorted(inside), stop]
    high = sum(right - left for left, right in zip(edges, edges[1:])
               if numpy.interp((left + right) / 2, times, values) > level)
    return high / (stop - start)


def clocks_at_codes(run, vdd, input_duty, codes, periods, settled=None):
    """ckp duty as a fraction at each code in the given order, input duty held, in the run's one corrector session
    at the environment's corner, and the (time, ckp, ckn) rows of the last periods of each code. Each code is held
    SESSION_HOLD periods; with settled, only the clocks of the codes in it are returned, and only those codes are
    held the given periods longer."""
    codes = list(codes)
    if not codes:
        fail("no codes were asked for")
    key = (str(run), vdd, input_duty)
    if key not in sessions:
        sessions[key] = Session(run, vdd, input_duty)
    session = sessions[key]
    duties, clocks = {}, {}
    for code in codes:
        kept = settled is None or code in settled
        hold = SESSION_HOLD + (periods if kept else 0)
        duty, mean = session.settle(code, hold)
        duties[code] = float(duty)
        if kept:
            clocks[code] = session.rows(session.boundary - periods * PERIOD)
        print(f"corrector session: code {code}, ckp duty {duties[code] * 100:.4f}%, ckp less ckn {mean * 1e3:.3f} mV"
              f" after {hold} periods", file=sys.stderr)
    return duties, clocks


def span(low_side, high_side):
    """Lowest and highest input duty squared, each side a list of (input duty, duty at code 0, duty at code 255)
    from 50% outward; the span ends before the first input duty that code 0 and code 255 do not bracket."""
    ends = []
    for side in (low_side, high_side):
        reached = None
        for input_duty, at_zero, at_top in side:
            if not at_zero < 0.5 < at_top:
                break
            reached = input_duty
        if reached is None:
            fail("codes 0 and 255 do not bracket 50% at a 50% input")
        ends.append(reached)
    return ends


def largest_step(pairs, even_odd):
    """Largest change of even-odd between the codes of each pair, and the pair; even_odd maps code to signed
    high less low time."""
    worst = None
    for first, second in pairs:
        step = abs(even_odd[second] - even_odd[first])
        if worst is None or step > worst[0]:
            worst = (step, first, second)
    if worst is None:
        fail("no code pairs to compare")
    return worst


def monotonic(codes, duties):
    """True when duty never falls from one code to the next higher one in the list."""
    ordered = sorted(zip(codes, duties))
    return all(second[1] >= first[1] for first, second in zip(ordered, ordered[1:]))


def crossing_skew(ckp, ckn, level, start):
    """Largest distance from a ckp crossing to the nearest opposite crossing of ckn, after start."""
    worst = 0.0
    for rising in (True, False):
        mine = [time for time in crossings(ckp, level, rising) if time > start]
        theirs = crossings(ckn, level, not rising)
        if not mine or not theirs:
            fail("ckp or ckn does not cross")
        for time in mine:
            worst = max(worst, min(abs(other - time) for other in theirs))
    return worst


def complement(ckp, ckn, level, start, stop):
    """Mean delays from the ckp crossings in [start, stop) to the nearest opposite crossings of ckn, as (ckn fall
    less ckp rise, ckn rise less ckp fall). Rise less fall is ckp's low time less ckn's high time, zero when ckn is
    the exact complement of ckp."""
    delays = []
    for rising in (True, False):
        mine = [time for time in crossings(ckp, level, rising) if start <= time < stop]
        theirs = crossings(ckn, level, not rising)
        if not mine or not theirs:
            fail(f"ckp or ckn does not cross between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        found = []
        for time in mine:
            nearest = min(theirs, key=lambda other: abs(other - time))
            if abs(nearest - time) > PERIOD / 4:
                fail(f"ckn has no opposite crossing within a quarter period of ckp's at {time * 1e9:.3f} ns")
            found.append(nearest - time)
        delays.append(sum(found) / len(found))
    return delays[0], delays[1]


def worst_complement(found):
    """The (input duty, code, ckn fall less ckp rise, ckn rise less ckp fall) whose rise less fall is largest in
    magnitude."""
    if not found:
        fail("no complement was measured")
    return max(found, key=lambda item: abs(item[3] - item[2]))


def irregular(edges, period):
    """Intervals between rising edges outside half to one and a half periods: each is an edge lost or added."""
    return len([1 for first, second in zip(edges, edges[1:]) if not 0.5 * period < second - first < 1.5 * period])


def period_means(rows, edges):
    """Mean of ckp less ckn over each period between neighbouring edges."""
    times = numpy.array([row[0] for row in rows])
    difference = numpy.array([row[1] - row[2] for row in rows])
    means = []
    for first, second in zip(edges, edges[1:]):
        grid = numpy.linspace(first, second, 401)
        values = numpy.interp(grid, times, difference)
        means.append(float(numpy.mean(values[:-1] + values[1:]) / 2))
    return means


def settle_periods(rows, level, changes, ends):
    """For each code change, the periods of ckp from the pins' change to the end of the first divider cycle, a
    window of DIVIDER_PERIODS periods between falling edges of ckp sliding by one period, whose mean of ckp less ckn
    and every later window's lie within SETTLE_LEVEL of the last window's before the segment ends."""
    falling = crossings(signal(rows, 1), level, False)
    found = []
    for change, end in zip(changes, ends):
        edges = [time for time in falling if change < time <= end]
        means = period_means(rows, edges)
        windows = [sum(means[index:index + DIVIDER_PERIODS]) / DIVIDER_PERIODS
                   for index in range(len(means) - DIVIDER_PERIODS + 1)]
        if len(windows) < 2:
            fail(f"too few periods after the code change at {change * 1e9:.3f} ns")
        final = windows[-1]
        first = len(windows) - 1
        for index in range(len(windows) - 1, -1, -1):
            if abs(windows[index] - final) >= SETTLE_LEVEL:
                break
            first = index
        found.append(math.ceil((edges[first + DIVIDER_PERIODS] - change) / PERIOD - 1e-6))
    return found


def glitch_run(run, vdd):
    """Code steps across the carry and both ends at eight phases, with the divider on ckp and ckn: irregular
    divider and ckp periods, the narrowest ckp pulse after the start and the periods each step takes to settle."""
    segments = [(GLITCH_DUTY, code, GLITCH_CYCLES) for code in GLITCH_CODES]
    simulate(run, "glitch", deck(vdd, segments, "glitch", divider=True, phases=GLITCH_PHASES))
    rows = table(pathlib.Path(run) / "glitch.txt", 7)
    start = START_CYCLES * PERIOD
    level = vdd / 2
    ckp = signal(rows, 1)
    starts = [end - GLITCH_CYCLES * PERIOD for end in segment_ends(segments)]
    changes = [begin + phase * PERIOD for begin, phase in zip(starts, GLITCH_PHASES)]
    settled = settle_periods(rows, level, changes[1:], segment_ends(segments)[1:])
    for before, code, periods in zip(GLITCH_CODES, GLITCH_CODES[1:], settled):
        print(f"code step {before} to {code}: settled {periods} periods after the pins change", file=sys.stderr)
    rising = [time for time in crossings(ckp, level, True) if time > start]
    divided = [time for time in crossings(signal(rows, 4), level, True) if time > start]
    edges = sorted(rising + [time for time in crossings(ckp, level, False) if time > start])
    expected = len(segments) * GLITCH_CYCLES
    if len(rising) < expected or len(divided) < expected // 2:
        fail(f"{len(rising)} ckp and {len(divided)} divider cycles in the code-step run, {expected} expected")
    return {
        "divider_edges_missing": irregular(divided, 2 * PERIOD),
        "ckp_edges_missing": irregular(rising, PERIOD),
        "min_pulse_ps": min(second - first for first, second in zip(edges, edges[1:])) * 1e12,
        "settle_periods_max": max(settled),
    }


def divider_means(rows, level, start, stop):
    """Mean of ckp less ckn over each whole cycle of the divider, four periods of ckp between rising edges of
    c312p, that lies within [start, stop); rows are the divider run's (time, ckp, ckn, ck_pad, c625p, supply,
    c312p, rst)."""
    edges = [time for time in crossings(signal(rows, 6), level, True) if start <= time <= stop]
    return period_means(rows, edges)


def path_case(run, vdd):
    """The mean of ckp less ckn at PATH_TARGET reached from each of its neighbours in PATH_CODES, in one corrector
    session as the lane's, each code held SESSION_HOLD periods and read over its last whole divider cycle."""
    session = Session(run, vdd, PATH_DUTY)
    found, before = {}, None
    for code in PATH_CODES:
        duty, mean = session.settle(code)
        print(f"path: code {code}{'' if before is None else f' from {before}'}: ckp duty {duty * 100:.4f}%, "
              f"ckp less ckn {mean * 1e3:.3f} mV", file=sys.stderr)
        if code == PATH_TARGET:
            found[before] = mean
        before = code
    if len(found) != 2:
        fail(f"code {PATH_TARGET} is reached from {len(found)} codes, not two")
    low, high = sorted(found)
    return {
        f"path_from{low}_mv": found[low] * 1e3,
        f"path_from{high}_mv": found[high] * 1e3,
        "path_difference_mv": abs(found[high] - found[low]) * 1e3,
        "path_difference_signed_mv": (found[high] - found[low]) * 1e3,
    }


def clock_runs(rows, level, start, stop):
    """True when ckp switches through [start, stop) with one falling edge between neighbouring rising edges, every
    period within half to one and a half periods, and no longer gap at either end: no pulse lost and no stop."""
    rising = [time for time in crossings(rows, level, True) if start <= time < stop]
    falling = [time for time in crossings(rows, level, False) if start <= time < stop]
    if len(rising) < 2:
        return False
    edges = sorted([(time, True) for time in rising] + [(time, False) for time in falling])
    alternate = all(first[1] != second[1] for first, second in zip(edges, edges[1:]))
    regular = irregular(rising, PERIOD) == 0
    ends = rising[0] - start < 1.5 * PERIOD and stop - rising[-1] < 1.5 * PERIOD
    return alternate and regular and ends


def end_cases(run, vdd):
    """ckp's duty in each end case, from its last cycles, and the number of cases in which ckp stopped or lost a
    pulse after the code had loaded; the cases run in one transient."""
    segments = [(duty, code, END_CYCLES) for duty, code in END_CASES]
    simulate(run, "ends", deck(vdd, segments, "ends"))
    rows = table(pathlib.Path(run) / "ends.txt", 4)
    ckp = signal(rows, 1)
    level = vdd / 2
    duties, stopped = {}, 0
    for (duty, code, cycles), end in zip(segments, segment_ends(segments)):
        loaded = end - cycles * PERIOD + (CODE_PHASE + 2) * PERIOD
        runs = clock_runs(ckp, level, loaded, end)
        start = end - (MEASURE_CYCLES + 1) * PERIOD
        if runs:
            duties[(duty, code)], _, _ = window_duty(ckp, level, start, end, MEASURE_CYCLES, last=True)
        else:
            stopped += 1
            duties[(duty, code)] = high_share(ckp, level, start, end)
        print(f"end case: {duty * 100:.0f}% input, code {code}: ckp duty {duties[(duty, code)] * 100:.3f}%"
              f"{'' if runs else ', ckp stopped or lost a pulse'}", file=sys.stderr)
    return duties, stopped


def powerup(run, vdd):
    """Code 255 loaded from the pins with a 58% input, then rst high and low again with the pins still at 255:
    whether ckp and c312p run after rst falls, and the time from rst's fall to c312p's first edge."""
    cycles = POWERUP_HOLD_CYCLES + POWERUP_RESET_CYCLES + POWERUP_RUN_CYCLES
    rise = (START_CYCLES + POWERUP_HOLD_CYCLES) * PERIOD
    release = rise + POWERUP_RESET_CYCLES * PERIOD
    reset = [(0.0, 0.0), (rise, 0.0), (rise + EDGE, vdd), (release, vdd), (release + EDGE, 0.0)]
    segments = [(POWERUP_DUTY, POWERUP_CODE, cycles)]
    simulate(run, "powerup", deck(vdd, segments, "powerup", divider=True, reset=reset))
    rows = table(pathlib.Path(run) / "powerup.txt", 7)
    level = vdd / 2
    ckp, divided, rst = signal(rows, 1), signal(rows, 6), signal(rows, 7)
    falls = [time for time in crossings(rst, level, False) if time > rise]
    if len(falls) != 1:
        fail(f"rst falls {len(falls)} times after it rises in the power-up run")
    fall = falls[0]
    stop = rows[-1][0]
    edges = sorted(time for rising in (True, False) for time in crossings(divided, level, rising) if time > fall)
    periods = [time for time in crossings(divided, level, True) if time > fall]
    divider_runs = len(periods) >= 2 and all(3.5 * PERIOD < second - first < 4.5 * PERIOD
                                            for first, second in zip(periods, periods[1:]))
    recovered = clock_runs(ckp, level, fall, stop) and divider_runs
    for name, start, end in (("before rst", rise - (MEASURE_CYCLES + 1) * PERIOD, rise),
                             ("while rst is high", release - (MEASURE_CYCLES + 1) * PERIOD, release),
                             ("after rst", stop - (MEASURE_CYCLES + 2) * PERIOD, stop - PERIOD)):
        print(f"power-up: ckp duty {high_share(ckp, level, start, end) * 100:.3f}% {name}", file=sys.stderr)
    if not edges:
        return recovered, None
    return recovered, edges[0] - fall


def divider_gaps(rising, start, stop):
    """Periods of c312p, from its rising edges, outside 3.5 to 4.5 periods of ckp in [start, stop), a gap of 4.5
    periods or more at either end counted as one more: each is a count of the divider lost or stopped."""
    edges = [time for time in rising if start <= time < stop]
    if not edges:
        return 1
    gaps = len([1 for first, second in zip(edges, edges[1:]) if not 3.5 * PERIOD < second - first < 4.5 * PERIOD])
    return gaps + (edges[0] - start >= 4.5 * PERIOD) + (stop - edges[-1] >= 4.5 * PERIOD)


def code0_case(run, vdd):
    """Codes 128, 0 and 255 in turn at a 42% input with the divider on ckp and ckn: the divider's lost counts from
    code 0's pins to the end, and ckp's duty over the last divider cycle of code 0 and of code 255."""
    segments = [(CODE0_DUTY, code, cycles) for code, cycles in CODE0_SEGMENTS]
    simulate(run, "code0", deck(vdd, segments, "code0", divider=True))
    rows = table(pathlib.Path(run) / "code0.txt", 7)
    level = vdd / 2
    ckp = signal(rows, 1)
    ends = segment_ends(segments)
    change = ends[0] + CODE_PHASE * PERIOD
    rising = crossings(signal(rows, 6), level, True)
    figures = {"divider_gaps": divider_gaps(rising, change, ends[-1])}
    for (_, code, _), end in zip(segments[1:], ends[1:]):
        start = end - DIVIDER_PERIODS * PERIOD
        figures[f"duty_code{code}_pct"] = high_share(ckp, level, start, end) * 100
        print(f"code 0 case: code {code} at {CODE0_DUTY * 100:.0f}% input: ckp duty "
              f"{figures[f'duty_code{code}_pct']:.3f}%, {len([t for t in rising if start <= t < end])} c312p edges "
              f"in its last {DIVIDER_PERIODS} periods", file=sys.stderr)
    return figures


def short_mode(run, vdd):
    """The figures of the short mode: the end cases and the power-up."""
    duties, stopped = end_cases(run, vdd)
    recovered, delay = powerup(run, vdd)
    figures = {
        "duty_code255_in42_pct": duties[(0.42, 255)] * 100,
        "duty_code0_in58_pct": duties[(0.58, 0)] * 100,
        "stopped_runs": stopped,
        "powerup_recovered": 1 if recovered else 0,
    }
    if delay is None:
        print("corrector: c312p has no edge after rst falls", file=sys.stderr)
        figures["powerup_clk312_ns"] = float("nan")
    else:
        figures["powerup_clk312_ns"] = delay * 1e9
    return figures


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    arguments = sys.argv[1:]
    modes = {"--ends": short_mode, "--path": path_case, "--code0": code0_case}
    if len(arguments) > 1 or arguments and arguments[0] not in modes:
        fail(f"unknown arguments {' '.join(arguments)}, the only ones are {', '.join(modes)}")
    if arguments:
        figures = modes[arguments[0]](run, vdd)
        # the short mode's and code 0 case's decks run as child processes, the path case's session in this one
        figures["cpu_s"] = sum(resource.getrusage(who).ru_utime
                               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    figures = {}

    # span at codes 0 and 255
    low_segments = [(duty, 255, DUTY_SETTLE_CYCLES + MEASURE_CYCLES) for duty in SPAN_LOW]
    high_segments = [(duty, 0, DUTY_SETTLE_CYCLES + MEASURE_CYCLES) for duty in SPAN_HIGH]
    at_top, _, _ = sweep(run, "span_top", vdd, low_segments, stuck=True)
    at_zero, _, _ = sweep(run, "span_zero", vdd, high_segments, stuck=True)
    middle_zero = at_zero[0][0]
    middle_top = at_top[0][0]
    low, high = span([(duty, middle_zero, found[0]) for duty, found in zip(SPAN_LOW, at_top)],
                     [(duty, found[0], middle_top) for duty, found in zip(SPAN_HIGH, at_zero)])
    figures["span_low_pct"] = low * 100
    figures["span_high_pct"] = high * 100

    # duty table, power and crossings
    segments = [(duty, code, TABLE_SETTLE_CYCLES + MEASURE_CYCLES) for duty in TABLE_DUTIES for code in TABLE_CODES]
    found, rows, windows = sweep(run, "table", vdd, segments)
    for (duty, code, _), (measured, _, _) in zip(segments, found):
        figures[f"duty_in{round(duty * 100)}_code{code}_pct"] = measured * 100
    start = START_CYCLES * PERIOD
    current = [row[4] for row in rows if row[0] >= start]
    figures["power_mw"] = -sum(current) / len(current) * vdd * 1e3
    figures["crossing_skew_ps"] = crossing_skew(signal(rows, 1), signal(rows, 2), vdd / 2, start) * 1e12

    # complement of ckp and ckn at each input duty and code of the table
    found = [(duty, code, *complement(signal(rows, 1), signal(rows, 2), vdd / 2, begin, end))
             for (duty, code, _), (begin, end) in zip(segments, windows)]
    duty, code, falling, rising = worst_complement(found)
    figures["complement_skew_ps"] = abs(rising - falling) * 1e12
    figures["complement_skew_signed_ps"] = (rising - falling) * 1e12
    figures["complement_ckn_fall_after_ckp_rise_ps"] = falling * 1e12
    figures["complement_ckn_rise_after_ckp_fall_ps"] = rising * 1e12
    figures["complement_worst_input_pct"] = duty * 100
    figures["complement_worst_code"] = code

    # step over code pairs at 50% input
    codes = sorted({code for pair in STEP_PAIRS for code in pair})
    segments = [(STEP_DUTY, code, (SETTLE_CYCLES if code - before == 1 else TABLE_SETTLE_CYCLES) + MEASURE_CYCLES)
                for before, code in zip([-1] + codes, codes)]
    found, _, _ = sweep(run, "step", vdd, segments)
    even_odd = {code: high - low for code, (_, high, low) in zip(codes, found)}
    step, first, second = largest_step(STEP_PAIRS, even_odd)
    figures["step_max_ps"] = step * 1e12
    figures["step_max_code"] = first
    figures["monotonic"] = 1 if monotonic(codes, [duty for duty, _, _ in found]) else 0
    figures["duty_in50_code0_pct"] = found[codes.index(0)][0] * 100
    figures["duty_in50_code255_pct"] = found[codes.index(255)][0] * 100

    # code steps with the divider
    figures.update(glitch_run(run, vdd))

    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
