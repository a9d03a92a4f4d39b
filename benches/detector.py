"""Duty detector: the filter's step response, settling and ripple at the strobe phase, and the comparator's offset in each order."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import fail, includes, simulate, table, crossings  # noqa: E402

PERIOD = 800e-12
EDGE = 40e-12
STROBE_PERIOD = 4 * PERIOD
STROBE_DELAY = 1e-9
STROBE_PHASE = 200e-12
STEP_CODES = (0, 255)
CLOCK_STOP = 14.4e-9

# The code flops start from whatever state the operating point gives them, so a code may load only at the first
# edges, and the corrector then settles over about 20 periods at ss; such a run is repeated twice as long.
CLOCK_DRIFT = 2e-12
REPLAY_POINTS = 400
SHAPE_PERIODS = 4
REPLAY_START = 0.5e-9
REPLAY_STOP = 300e-9
# The replay's largest steps, the next taken when ngspice stops with a time step too small: at ss_1v14_125c the
# pulse sources of code 0's clocks from the corrector session stopped a 0.2 ns run at 10.44 ns on ckp, where a
# 0.1 ns run went through (design notes, Detector replay stopped on a clock edge).
REPLAY_STEPS = (0.2e-9, 0.1e-9)
SETTLE_BAND = 1e-3
MIN_STEP = 0.1
FINAL_STROBES = 10
RAMP_SPAN = 40e-3

# The ramp rises 0.5 mV a strobe, and holds its end for RAMP_TAIL while the averages, which trail it by the
# filter's 25 to 32 ns, reach the span's end.
RAMP_STOP = 0.25e-6
RAMP_TAIL = 40e-9

# A 0.2 ns step moved the flip by 0.2 mV in both orders (by 1.1 mV with gear integration, which
# also loses kickback charge). At 0.1 ns a ramp at ff stopped with a time step too small on ckp while the latch
# resolved a flip right at a strobe, which a 0.05 ns step gets through.
RAMP_STEP = 0.05e-9
LEVELS = ["ip/clocking.sp"]

# a 100 ps time step put the corrector's current-starved ramps up to 18 ps off, so the clock path runs at 10 ps

# clock path loads as in the lane: both 2:1 stages, the divider inside clocking, the detector and wires
CLOCK_PATH = [
    "xclocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n vdd vdd vdd 0 clocking",
    "xdetector ckp ckn swap strobe det_out vdd 0 duty_detector",
    "xmain even odd ckp ckn main main_odd vdd 0 latch_mux drive=3",
    "xpost main_odd even ckp ckn post post_unused vdd 0 latch_mux drive=3",
    "xwirep ckp 0 cparasitic c=6f",
    "xwiren ckn 0 cparasitic c=6f",
]


def input_duty():
    return float(os.environ.get("SIGNOFF_DUTY", "0.45"))


def clock_deck(vdd, code, duty, stop=CLOCK_STOP):
    high = duty * PERIOD - EDGE
    lines = [f"* clock path at code {code}", *includes(), *[f'.include "{pathlib.Path.cwd() / level}"' for level in LEVELS]]
    lines += [
        f"vsupply vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {high:.5e} {PERIOD})",
        "rclock clock_source ck_pad 50",
        "cclock ck_pad 0 150f",
        "vreset reset_source 0 0",
        "rreset reset_source rst 1k",
        "vswap swap_source 0 0",
        "rswap swap_source swap 1k",
        "vstrobe strobe_source 0 0",
        "rstrobe strobe_source strobe 1k",
        f"veven even_source 0 {vdd}",
        "reven even_source even 1k",
        "vodd odd_source 0 0",
        "rodd odd_source odd 1k",
    ]
    for bit in range(8):
        lines += [f"vcode{bit} code{bit}_source 0 {vdd * ((code >> bit) & 1):g}", f"rcode{bit} code{bit}_source code{bit} 1k"]
    lines += [
        *CLOCK_PATH,
        ".control",
        f"tran 10p {stop:.4e}",
        "wrdata clock.txt v(ckp) v(ckn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def last_periods(rows, level, count=SHAPE_PERIODS, period=PERIOD, points=REPLAY_POINTS):
    """The last count whole periods of (time, ckp, ckn) rows on a uniform grid, timed from a rising crossing of ckp.

    Each period starts a quarter period before its crossing, where no clock edge lies. A corrector that is still
    settling moves its edges a few ps a period, and a period cut at the crossing itself then wraps with a step
    that reads as an edge.
    """
    rising = crossings([(row[0], row[1]) for row in rows], level, True)
    lead = period / 4
    starts = [time for time in rising if time - lead >= rows[0][0] and time - lead + period <= rows[-1][0]][-count:]
    if len(starts) < count:
        fail("the clock path gave too few whole periods of ckp")
    waves = []
    for start in starts:
        wave = []
        index = 0
        for step in range(points):
            time = start - lead + period * step / points
            while rows[index + 1][0] < time:
                index += 1
            (t0, *a), (t1, *b) = rows[index], rows[index + 1]
            share = (time - t0) / (t1 - t0)
            wave.append((period * step / points - lead, *[x + (y - x) * share for x, y in zip(a, b)]))
        waves.append(wave)
    return waves


def rising_drift(rows, level, count=SHAPE_PERIODS + 1, period=PERIOD):
    """Spread of the last count rising crossings of the (time, value) rows about a grid of whole periods."""
    rising = crossings(rows, level, True)[-count:]
    if len(rising) < count:
        fail("too few rising crossings to see the clock settle")
    phases = [time - rising[0] - index * period for index, time in enumerate(rising)]
    return max(phases) - min(phases)


def period_duty(rows, level):
    """Mean duty of the (time, value) rows over whole periods from rising crossing to rising crossing."""
    rising = crossings(rows, level, True)
    falling = crossings(rows, level, False)
    if len(rising) < 2:
        fail("fewer than two rising crossings, no duty")
    high = 0.0
    for start, end in zip(rising, rising[1:]):
        fall = [time for time in falling if start < time < end]
        if len(fall) != 1:
            fail("a period without exactly one falling crossing")
        high += fall[0] - start
    return high / (rising[-1] - rising[0])


def edges(wave, column, level, period=PERIOD):
    """Rising and falling crossings of one column of a one-period wave and its 20 to 80% rise and fall times."""
    low, high = min(row[column] for row in wave), max(row[column] for row in wave)
    rows = [(row[0] + shift * period, row[column]) for shift in (-1, 0, 1) for row in wave]

    def first(threshold, rising, after):
        found = [time for time in crossings(rows, threshold, rising) if time >= after]
        if not found:
            fail("a clock edge is missing from the period")
        return found[0]

    rise = first(level, True, -period / 8)
    fall = first(level, False, rise)
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    rise_time = (first(upper, True, rise - period / 4) - first(lower, True, rise - period / 4)) / 0.6
    fall_time = (first(lower, False, fall - period / 4) - first(upper, False, fall - period / 4)) / 0.6
    return rise, fall - rise, rise_time, fall_time


def trapezoid(waves, column, vdd, start, period=PERIOD):
    """A pulse source with the column's mean crossings and edge rates over the waves, repeating from start on."""
    found = [edges(wave, column, vdd / 2) for wave in waves]
    if max(item[0] for item in found) - min(item[0] for item in found) > period / 2:
        fail("the clock's rising crossing wanders by more than half a period")
    rise, high, rise_time, fall_time = [sum(item[k] for item in found) / len(found) for k in range(4)]
    if not (0 < rise_time < period / 4 and 0 < fall_time < period / 4 and high > (rise_time + fall_time) / 2):
        fail("a clock edge is too slow for the period")
    flat = high - (rise_time + fall_time) / 2
    return f"pulse(0 {vdd} {start + rise - rise_time / 2:.6e} {rise_time:.6e} {fall_time:.6e} {flat:.6e} {period:.6e})"


def strobe_source(vdd, delay=STROBE_DELAY):
    high = STROBE_PERIOD / 2 - 50e-12
    return [f"vstrobe strobe_source 0 pulse(0 {vdd} {delay:.6e} 50p 50p {high:.6e} {STROBE_PERIOD:.6e})",
            "rstrobe strobe_source strobe 50"]


def replay_deck(vdd, start_waves, final_waves, step=REPLAY_STEPS[0]):
    """The detector alone, its filter settled at the means of one clock waveform, then fed the other one."""
    lines = ["* detector filter step", *includes(), f"vsupply vdd 0 {vdd}"]
    means = [[sum(row[column] for wave in waves for row in wave) / sum(len(wave) for wave in waves) for column in (1, 2)]
             for waves in (start_waves, final_waves)]

    # a corrector that has lost control gives the same clocks at both codes, so the filter then
    # starts from the final difference negated
    if abs((means[1][0] - means[1][1]) - (means[0][0] - means[0][1])) < MIN_STEP:
        means[0] = means[1][::-1]
    for column, pin in ((1, "ckp"), (2, "ckn")):
        level = means[0][column - 1]
        lines += [f"v{pin} {pin}_source 0 {trapezoid(final_waves, column, vdd, REPLAY_START)}",
                  f"r{pin} {pin}_source {pin} 50",
                  f".ic v(xdetector.avg{pin[2]}1)={level:.6g} v(xdetector.avg{pin[2]})={level:.6g}"]
    lines += [
        "vswap swap 0 0",
        *strobe_source(vdd, REPLAY_START + STROBE_PHASE),
        "xdetector ckp ckn swap strobe det_out vdd 0 duty_detector",
        ".control",
        f"tran {step:.4e} {REPLAY_STOP:.4e}",
        "wrdata filter.txt v(xdetector.inp)-v(xdetector.inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_deck(vdd, swap):
    middle = vdd / 2
    lines = [f"* comparator offset, swap {swap}", *includes(), f"vsupply vdd 0 {vdd}"]
    lines += [
        f"vckp ckp_source 0 pwl(0 {middle - RAMP_SPAN / 4:.6g} {RAMP_STOP:.4e} {middle + RAMP_SPAN / 4:.6g})",
        "rckp ckp_source ckp 50",
        f"vckn ckn_source 0 pwl(0 {middle + RAMP_SPAN / 4:.6g} {RAMP_STOP:.4e} {middle - RAMP_SPAN / 4:.6g})",
        "rckn ckn_source ckn 50",
        f"vswap swap_source 0 {vdd * swap:g}",
        "rswap swap_source swap 1k",
        *strobe_source(vdd),
        "xdetector ckp ckn swap strobe det_out vdd 0 duty_detector",
        ".control",
        f"tran {RAMP_STEP:.4e} {RAMP_STOP + RAMP_TAIL:.4e}",
        "wrdata ramp.txt v(xdetector.avgp)-v(xdetector.avgn) v(det_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def value_at(rows, time, column=1):
    """Linear interpolation of one column of time-ordered rows."""
    low, high = 0, len(rows) - 1
    if not rows[0][0] <= time <= rows[-1][0]:
        fail(f"no sample at {time * 1e9:.3f} ns")
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    (t0, *a), (t1, *b) = rows[low], rows[high]
    return a[column - 1] + (b[column - 1] - a[column - 1]) * (time - t0) / (t1 - t0)


def period_mean(rows, start, count, period=PERIOD, samples=64):
    """Mean of the (time, value) rows over count whole periods from start."""
    span = count * period
    if start + span > rows[-1][0]:
        fail("the transient ends before the averaging window")
    points = samples * count
    return sum(value_at(rows, start + span * (index + 0.5) / points) for index in range(points)) / points


def strobe_samples(rows, first, period=STROBE_PERIOD):
    """(time, value) of the (time, value) rows at each strobe from first on."""
    found = []
    time = first
    while time <= rows[-1][0]:
        found.append((time, value_at(rows, time)))
        time += period
    if len(found) < 2 * FINAL_STROBES:
        fail("too few strobes in the transient")
    return found


def settling_time(samples, start, final, band=SETTLE_BAND):
    """Time from start until every later sample stays within band of final."""
    outside = [time for time, value in samples if abs(value - final) > band]
    if not outside:
        return 0.0
    if outside[-1] >= samples[-FINAL_STROBES][0]:
        fail("the filter did not settle inside the transient")
    later = [time for time, _ in samples if time > outside[-1]]
    return later[0] - start


def two_pole_step(time, tau1, tau2):
    """Share of a unit step left after time, for two real poles."""
    if abs(tau1 - tau2) < 1e-15:
        return math.exp(-time / tau1) * (1 + time / tau1)
    return (tau1 * math.exp(-time / tau1) - tau2 * math.exp(-time / tau2)) / (tau1 - tau2)


def fit_poles(samples, start, initial, final):
    """The two time constants (shorter first) whose step response best fits the samples, by a grid search."""
    if abs(final - initial) < 10e-3:
        fail("the two codes give no step to fit")
    points = [(time - start, (value - final) / (initial - final)) for time, value in samples if time > start]
    best = None
    grid = [0.5e-9 * 1.04 ** index for index in range(110)]
    for first, tau1 in enumerate(grid):
        for tau2 in grid[first:]:
            error = sum((share - two_pole_step(time, tau1, tau2)) ** 2 for time, share in points)
            if best is None or error < best[0]:
                best = (error, tau1, tau2)
    return best[1], best[2]


def flip_point(rows, first_strobe, strobe_period=STROBE_PERIOD):
    """The averaged difference at the first strobe whose decision differs from the one before; rows are (time, difference, det_out)."""
    level = max(row[2] for row in rows) / 2
    decisions = []
    time = first_strobe
    while time + strobe_period / 2 <= rows[-1][0]:
        output = value_at(rows, time + strobe_period / 2, 2)
        decisions.append((time, value_at(rows, time, 1), output > level))
        time += strobe_period
    if len(decisions) < 3:
        fail("too few strobes in the ramp")
    for before, after in zip(decisions, decisions[1:]):
        if after[2] != before[2]:
            return (before[1] + after[1]) / 2, after[2]
    fail("det_out never flipped inside the ramp")


def settled(rows, vdd):
    """Whether (time, ckp, ckn) rows hold enough periods of ckp and drift by no more than CLOCK_DRIFT."""
    ckp = [(row[0], row[1]) for row in rows]
    return len(crossings(ckp, vdd / 2, True)) > SHAPE_PERIODS + 1 and rising_drift(ckp, vdd / 2) <= CLOCK_DRIFT


def characterise(run, vdd, clocks=None):
    """The detector's figures. clocks may give (time, ckp, ckn) rows at the two step codes from another run of
    the same bench, and a code whose rows are missing or still drift gets a clock path run of its own."""
    run = pathlib.Path(run)
    duty = input_duty()

    # clock path at the two codes
    waves, duties = [], []
    for index, code in enumerate(STEP_CODES):
        rows = clocks[index] if clocks else None
        if not rows or not settled(rows, vdd):
            for stop in (CLOCK_STOP, 2 * CLOCK_STOP):
                simulate(run, f"clock_{code}", clock_deck(vdd, code, duty, stop))
                (run / f"clock_{code}.txt").write_text((run / "clock.txt").read_text())
                rows = table(run / f"clock_{code}.txt", 2)
                drift = rising_drift([(row[0], row[1]) for row in rows], vdd / 2)
                if drift <= CLOCK_DRIFT:
                    break
            else:
                fail(f"ckp at code {code} still drifts by {drift * 1e12:.1f} ps over its last periods")
        waves.append(last_periods(rows, vdd / 2))
        tail = [(row[0], row[1]) for row in rows if row[0] >= rows[-1][0] - (SHAPE_PERIODS + 1) * PERIOD]
        duties.append(period_duty(tail, vdd / 2))

    # filter steps both ways, read at each strobe
    start = REPLAY_START
    first = start + STROBE_PHASE
    settling, taus, ripples = [], [], []
    for name, (before, after) in (("up", waves), ("down", waves[::-1])):
        for step in REPLAY_STEPS:
            last = step == REPLAY_STEPS[-1]
            if simulate(run, f"filter_{name}", replay_deck(vdd, before, after, step),
                        None if last else "Timestep too small") is not None:
                break
            print(f"detector: filter_{name} stopped with a time step too small at a {step * 1e9:g} ns largest step",
                  file=sys.stderr)
        rows = table(run / "filter.txt", 1)
        (run / f"filter_{name}.txt").write_text((run / "filter.txt").read_text())
        samples = strobe_samples(rows, first)
        initial = value_at(rows, REPLAY_START / 2)
        final = sum(value for _, value in samples[-FINAL_STROBES:]) / FINAL_STROBES
        settling.append(settling_time(samples, start, final))
        taus.append(fit_poles(samples, start, initial, final))
        window = samples[-FINAL_STROBES][0] - STROBE_PHASE
        ripples.append(final - period_mean(rows, window, int((samples[-1][0] - window) / PERIOD)))

    # comparator offset in each order
    offsets = []
    for swap in (0, 1):
        simulate(run, f"ramp_{swap}", ramp_deck(vdd, swap))
        rows = table(run / "ramp.txt", 2)
        (run / f"ramp_{swap}.txt").write_text((run / "ramp.txt").read_text())
        difference, output = flip_point(rows, STROBE_DELAY + 25e-12)
        if output != (swap == 0):
            fail(f"det_out flipped the wrong way with swap {swap}")
        offsets.append(difference)

    ripple = max(ripples, key=abs)
    return {
        "tau1_ns": sum(tau[0] for tau in taus) / 2 * 1e9,
        "tau2_ns": sum(tau[1] for tau in taus) / 2 * 1e9,
        "settling_ns": max(settling) * 1e9,
        "ripple_mv": ripple * 1e3,
        "offset_mv_swap0": offsets[0] * 1e3,
        "offset_mv_swap1": offsets[1] * 1e3,
        "ckp_duty_low_code_pct": duties[0] * 100,
        "ckp_duty_high_code_pct": duties[1] * 100,
    }


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        fail("SIGNOFF_DIR is not set")
    figures = characterise(run, float(os.environ["SIGNOFF_VDD"]))
    figures["ripple_abs_mv"] = abs(figures["ripple_mv"])
    for name in ("tau1_ns", "tau2_ns", "settling_ns", "ripple_mv", "ripple_abs_mv", "offset_mv_swap0", "offset_mv_swap1",
                 "ckp_duty_low_code_pct", "ckp_duty_high_code_pct"):
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    main()
