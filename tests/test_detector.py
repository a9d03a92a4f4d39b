#!/usr/bin/env python3
import contextlib
import io
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tally import check, check_near, load, summary  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


detector = load("detector_bench", ROOT / "benches" / "detector.py")
common = load("common_bench", ROOT / "benches" / "common.py")


def check_fails(action, name):
    message = io.StringIO()
    try:
        with contextlib.redirect_stderr(message):
            action()
    except SystemExit as error:
        check(error.code not in (0, None) and message.getvalue().strip(), f"{name}: exit {error.code} with a message")
        return
    check(False, f"{name}: did not fail")


def clock_rows(duty, periods, skew=0.0, step=2e-12):
    """(time, ckp, ckn) of a clock with straight 40 ps edges; ckn falls skew after ckp rises."""
    period, edge = 800e-12, 40e-12

    def level(phase, high):
        phase %= period
        if phase < edge / 2:
            return 0.5 + phase / edge
        if phase < high - edge / 2:
            return 1.0
        if phase < high + edge / 2:
            return 1.0 - (phase - high + edge / 2) / edge
        if phase > period - edge / 2:
            return (phase - period + edge / 2) / edge
        return 0.0

    rows = []
    for index in range(int(periods * period / step)):
        time = index * step
        rows.append((time, 1.2 * level(time + 100e-12, duty * period),
                     1.2 * level(time + 100e-12 - duty * period - skew, (1 - duty) * period)))
    return rows


def edge_share(time):
    """Share of a straight 40 ps edge that has passed at time from its midpoint."""
    return min(1.0, max(0.0, time / 40e-12 + 0.5))


# clock shape, known answers
rows = clock_rows(0.45, 8)
waves = detector.last_periods(rows, 0.6)
check(len(waves) == detector.SHAPE_PERIODS, "four whole periods")
rise, high, rise_time, fall_time = detector.edges(waves[-1], 1, 0.6)
check_near(high * 1e12, 360, 1, "ckp high 45% of 800 ps")
check_near(rise_time * 1e12, 40, 1, "ckp edge 40 ps")
check_near(abs(rise) * 1e12, 0, 1, "ckp rises at the start of its period")
rise, high, _, _ = detector.edges(waves[-1], 2, 0.6)
check_near(rise * 1e12, 360, 1, "ckn rises as ckp falls")
check_near(high * 1e12, 440, 1, "ckn high 55%")
check_near(detector.period_duty([(row[0], row[1]) for row in rows], 0.6), 0.45, 0.002, "duty 45%")
check_near(detector.period_duty([(row[0], row[2]) for row in rows], 0.6), 0.55, 0.002, "ckn duty 55%")
pulse = detector.trapezoid(waves, 1, 1.2, 1e-9)
numbers = [float(word) for word in pulse[len("pulse("):-1].split()]
check_near(numbers[5] * 1e12, 320, 1, "pulse flat top is the high time less one edge")
check_near(numbers[2] * 1e12, 980, 1, "pulse starts half an edge before the crossing")
check_fails(lambda: detector.last_periods(rows[:300], 0.6), "too few periods")
check_fails(lambda: detector.period_duty([(row[0], 0.0) for row in rows], 0.6), "no crossing")

# a corrector still settling, its rising edge 5 ps earlier each period
pulses = [(k * 800e-12 - k * 5e-12, k * 800e-12 + 360e-12) for k in range(1, 14)]
drift = []
for index in range(int(12 * 800 / 2)):
    time = index * 2e-12
    level = max(edge_share(time - rise) - edge_share(time - fall) for rise, fall in pulses)
    drift.append((time, 1.2 * level, 1.2 * (1 - level)))
for wave, expected in zip(detector.last_periods(drift, 0.6), (400, 405, 410, 415)):
    check_near(detector.edges(wave, 1, 0.6)[1] * 1e12, expected, 2, f"drifting ckp high {expected} ps")
check_near(detector.rising_drift([(row[0], row[1]) for row in drift], 0.6) * 1e12, 20, 0.5, "rising edge drifts 20 ps over five")
later = [(k * 800e-12 + k * 3e-12, k * 800e-12 + 360e-12) for k in range(1, 14)]
late = [(index * 2e-12, max(edge_share(index * 2e-12 - rise) - edge_share(index * 2e-12 - fall) for rise, fall in later))
        for index in range(int(12 * 800 / 2))]
check_near(detector.rising_drift(late, 0.5) * 1e12, 12, 0.5, "rising edge 3 ps later each period")
check_near(detector.rising_drift([(row[0], row[1]) for row in rows], 0.6) * 1e12, 0, 0.5, "a steady clock does not drift")
check_fails(lambda: detector.rising_drift([(row[0], row[1]) for row in rows[:900]], 0.6), "too few crossings for the drift")

# comparator flip on a ramp, both directions
ramp = []
for index in range(2001):
    time = index * 0.5e-9
    strobe = 1e-9 + math.floor((time - 1e-9) / 3.2e-9) * 3.2e-9
    seen = -20e-3 + 40e-3 * strobe / 1e-6
    ramp.append((time, -20e-3 + 40e-3 * time / 1e-6, 1.2 if time >= 1.8e-9 and seen > 3e-3 else 0.0))
difference, output = detector.flip_point(ramp, 1e-9)
check_near(difference * 1e3, 3.0, 0.15, "flip at 3 mV")
check(output is True, "flips high with swap low")
falling = [(time, value, 1.2 - out) for time, value, out in ramp]
difference, output = detector.flip_point(falling, 1e-9)
check_near(difference * 1e3, 3.0, 0.15, "flip at 3 mV, the other way")
check(output is False, "flips low with swap high")
check_fails(lambda: detector.flip_point([(time, value, 0.0) for time, value, _ in ramp], 1e-9), "never flips")

# two-pole step, settling and fit
start = 1e-9
samples = [(start + k * 3.2e-9, 0.1 - 0.6 * detector.two_pole_step(k * 3.2e-9, 8e-9, 20e-9)) for k in range(90)]
tau1, tau2 = detector.fit_poles(samples, start, -0.5, 0.1)
check_near(tau1 * 1e9, 8, 0.4, "shorter pole")
check_near(tau2 * 1e9, 20, 1.0, "longer pole")
expected = max(k * 1e-11 for k in range(30000) if 0.6 * detector.two_pole_step(k * 1e-11, 8e-9, 20e-9) > 1e-3)
check_near(detector.settling_time(samples, start, 0.1) * 1e9, expected * 1e9, 3.3, "settling to 1 mV")
check_fails(lambda: detector.settling_time(samples[:30], start, 0.1), "not settled inside the window")
check_fails(lambda: detector.fit_poles(samples, start, 0.1, 0.1), "no step to fit")

# ripple against the mean over whole periods
wave = [(k * 1e-12, 0.05 + 1e-3 * math.sin(2 * math.pi * k * 1e-12 / 800e-12)) for k in range(80000)]
check_near(detector.period_mean(wave, 0.0, 40) * 1e3, 50, 0.01, "mean over whole periods")
sampled = detector.strobe_samples(wave, 200e-12)
check_near((sampled[3][1] - 0.05) * 1e3, 1.0, 0.01, "sine sampled at its peak")
check_fails(lambda: detector.period_mean(wave, 0.0, 120), "window past the end")

# waveform files the bench reads
check_fails(lambda: common.table(CASES / "duty_garbled.txt", 1), "garbled wrdata file")
check_fails(lambda: common.table(CASES / "duty_time_backwards.txt", 1), "time out of order")

sys.exit(summary())
