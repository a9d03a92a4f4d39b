"""Pass and fail counts, the loading and failure checks, and the test signals shared by the Python test programs."""

import contextlib
import importlib.util
import io
import warnings

import numpy as np

counts = {"passed": 0, "failed": 0}


def check(condition, name):
    if condition:
        counts["passed"] += 1
        return
    counts["failed"] += 1
    print(f"failed: {name}")


def check_near(measured, expected, tolerance, name):
    check(abs(measured - expected) <= tolerance, f"{name} ({measured:.9g} against {expected:.9g})")


def summary():
    print(f"{counts['passed']} passed, {counts['failed']} failed")
    return 1 if counts["failed"] else 0


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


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


def check_prbs7(prbs7, label):
    bits = prbs7(3 * 127)
    check("".join(map(str, bits[:len(PRBS7_START)])) == PRBS7_START, f"{label}: first 32 bits from seven ones")
    check(bits[127:] == bits[:-127], f"{label}: repeats after 127 bits")
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    check(len(windows) == 127 and (0,) * 7 not in windows, f"{label}: 127 distinct non-zero states in a period")
    check(sum(bits[:127]) == 64, f"{label}: 64 ones in a period")


# crossing times

# a trapezoid and a pulse with unequal edges, crossed at 0.3 v of 1.2 v, on ngspice's uneven time points
PIECES = [(0.0, 0.0), (1.0e-9, 0.0), (1.1e-9, 1.2), (2.0e-9, 1.2), (2.2e-9, 0.0), (3.0e-9, 0.0),
          (3.05e-9, 1.2), (3.5e-9, 1.2), (3.6e-9, 0.0), (4.0e-9, 0.0)]
LEVEL = 0.3
RISING = [1.025e-9, 3.0125e-9]
FALLING = [2.15e-9, 3.575e-9]


def crossing_waves():
    """The pieces as time and value arrays, each after the words that name it in a check: as given, with a sample
    added exactly at the level at each crossing, and on a 1 ps grid."""
    time = np.array([point[0] for point in PIECES])
    value = np.array([point[1] for point in PIECES])
    exact = sorted(PIECES + [(crossing, LEVEL) for crossing in RISING + FALLING])
    grid = np.arange(4001) * 1e-12
    return [("", time, value),
            (" with samples at the level", np.array([point[0] for point in exact]),
             np.array([point[1] for point in exact])),
            (" on a 1 ps grid", grid, np.interp(grid, time, value))]


def check_times(found, expected, name):
    found = list(found)
    check(len(found) == len(expected), f"{name}: {len(found)} crossings, {len(expected)} expected")
    for index, (time, target) in enumerate(zip(found, expected)):
        check_near(time * 1e12, target * 1e12, 1e-3, f"{name}: crossing {index} in ps")


# supply current: 3 ma with a 10 ma pulse every 800 ps (20 ps edges, 60 ps flat, so 0.8 pc a pulse), drawn from
# the supply, so negative as ngspice gives a source's current

def supply_current():
    rows = [(0.0, -3e-3)]
    for index in range(10):
        begin = 0.2e-9 + index * 0.8e-9
        rows += [(begin, -3e-3), (begin + 20e-12, -13e-3), (begin + 80e-12, -13e-3), (begin + 100e-12, -3e-3)]
    return rows + [(8.4e-9, -3e-3)]
