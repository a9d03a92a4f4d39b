"""Link model: the driver's edge responses, corrector, detector and start-up at the corner, then training on the
Verilated logic and the 1e-12 estimate over the 18 dB line."""

import argparse
import bisect
import importlib
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import ROOT, crossings, fail, includes, prbs7, simulate, table  # noqa: E402

UI = 400e-12
EDGE = 40e-12
INPUT_DUTY = 0.45
UNITS = 31
LINK = ROOT / "build/model/link"

# segments 1, 2, 4 and 8 on the post-cursor and 16 on main, so one run gives both taps' edges
PROBE_CODE = 15
MAIN_UNITS = UNITS - PROBE_CODE
POST_UNITS = PROBE_CODE

# edge run: main rises, falls, then post rises and falls, EDGE_SPACING apart
EDGE_START = 1e-9
EDGE_SPACING = 4e-9
RESPONSE_LEAD = 0.2e-9
RESPONSE_STEP = 4e-12
RESPONSE_LENGTH = 48e-9
TAIL_STOP = 60e-9
TAIL_SOURCE = 50

# PRBS7 run for the driver's gain under sustained switching
ACTIVITY_BITS = 100
ACTIVITY_SKIP = 30

# The corrector's table starts from both ends and the codes that the search strobes first while code 128 gives
# less than 50% from the 45% input, and grows by the codes that the search strobes. Code 64, where the search
# would go instead, is left out and added like any other code if the search asks for it.
CORRECTOR_START = (0, 128, 160, 176, 192, 255)
CORRECTOR_ROUNDS = 8

# figures of the prediction, as the lane bench measures its own eye
PREDICT_SKIP = 24
PREDICT_LATENCY_UI = 64

# Stand-ins for block simulations whose bench function does not exist yet, or that --provisional names while
# developing; every use is printed. The path after the detector has no simulation of its own yet.
PROVISIONAL = {
    "detector": {"tau1_ns": 8.0, "tau2_ns": 8.0, "ripple_mv": 0.3, "offset_mv_swap0": 3.0, "offset_mv_swap1": -2.0},
    "startup_s": 1.5e-6,
    "corrector_duty_code0": 0.30,
    "corrector_duty_code255": 0.70,
    "path_even_odd_s": 0.0,
}

made = {}


def line_delay(line):
    """The delay section of a generated line, read from its netlist's own comment."""
    text = (ROOT / "channel" / f"{line}.sp").read_text()
    found = re.search(r"delay section: .*?([0-9.]+) ns in all", text)
    if not found:
        fail(f"channel/{line}.sp does not state its delay")
    return float(found.group(1)) * 1e-9


def pwl(times, vdd):
    """A source from low that toggles at each of times with EDGE ramps."""
    points = [(0.0, 0.0)]
    level = 0
    for time in times:
        points.append((time, level * vdd))
        level = 1 - level
        points.append((time + EDGE, level * vdd))
    return " ".join(f"{time:.5e} {value:g}" for time, value in points)


def toggles(bits, start):
    """Times at which a stream of bits from start, one UI each, changes, with every earlier bit low."""
    return [start + index * UI - EDGE / 2 for index, (before, bit) in enumerate(zip([0] + bits, bits)) if bit != before]


def driver_deck(corner, vdd, line, name, main_times, post_times, stop):
    selects = [vdd if (PROBE_CODE >> bit) & 1 else 0 for bit in range(5)]
    return "\n".join([
        f"* driver through {line} at {corner}",
        *includes(["ip/driver.sp", f"channel/{line}.sp"], stdcells=True),
        "",
        f"vlane vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        f"vfar vdd_far 0 {vdd}",
        "",
        "* main and post from kit buffers on their own supply",
        f"vmainsource main_source 0 pwl({pwl(main_times, vdd)})",
        f"vpostsource post_source 0 pwl({pwl(post_times, vdd)})",
        "xmainbuffer main main_source vdd_logic 0 sg13g2_buf_4",
        "xpostbuffer post post_source vdd_logic 0 sg13g2_buf_4",
        "xenable en vdd_logic vdd_logic 0 sg13g2_buf_1",
        *[f"vsel{bit} sel{bit} 0 {level:g}" for bit, level in enumerate(selects)],
        "",
        "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd 0 driver",
        f"xline padp padn farp farn {line}",
        "xfarp farp farp_core vdd_far 0 pad",
        "xfarn farn farn_core vdd_far 0 pad",
        "rterm farp_core farn_core 100",
        "",
        ".control",
        f"tran 1p {stop:.5e} 0 10p",
        f"wrdata {name}.txt v(farp_core)-v(farn_core) v(main) v(post) v(bias_ok)",
        ".endc",
        ".end",
    ]) + "\n"


def tail_deck(corner, vdd, line):
    high, low = 0.5 * vdd + 0.1, 0.5 * vdd - 0.1
    return "\n".join([
        f"* step through {line} alone at {corner}, for the edge responses' slow tail",
        *includes([f"channel/{line}.sp"]),
        f"vfar vdd_far 0 {vdd}",
        f"vp source_p 0 pwl(0 {low} {EDGE_START} {low} {EDGE_START + EDGE:.4e} {high})",
        f"vn source_n 0 pwl(0 {high} {EDGE_START} {high} {EDGE_START + EDGE:.4e} {low})",
        f"rp source_p padp {TAIL_SOURCE}",
        f"rn source_n padn {TAIL_SOURCE}",
        f"xline padp padn farp farn {line}",
        "xfarp farp farp_core vdd_far 0 pad",
        "xfarn farn farn_core vdd_far 0 pad",
        "rterm farp_core farn_core 100",
        ".control",
        f"tran 5p {TAIL_STOP:.4e} 0 20p",
        f"wrdata tail_{line}.txt v(farp_core)-v(farn_core)",
        ".endc",
        ".end",
    ]) + "\n"


class Curve:
    """(time, value) rows, linear between them and held beyond both ends."""

    def __init__(self, rows):
        self.times = [row[0] for row in rows]
        self.values = [row[1] for row in rows]

    def at(self, time):
        index = bisect.bisect_right(self.times, time)
        if index == 0:
            return self.values[0]
        if index == len(self.times):
            return self.values[-1]
        t0, t1 = self.times[index - 1], self.times[index]
        v0, v1 = self.values[index - 1], self.values[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def normalised_tail(rows):
    """The line's step response from 0 before its edge to 1 at its end, and the time at which it reaches half."""
    before = rows[0][1]
    final = rows[-1][1]
    if abs(final - before) < 1e-3:
        fail("the line's step response does not move")
    curve = Curve([(time - EDGE_START, (value - before) / (final - before)) for time, value in rows])
    half = crossings(list(zip(curve.times, curve.values)), 0.5, True)
    if not half:
        fail("the line's step response never reaches half its final value")
    return curve, half[0]


def tail_shift(window, tail, tail_half):
    """Time from the line's step to an edge response's, by their half-way points. The response's final value is
    not known inside its window, so it is estimated from the tail and the half-way point found again."""
    end_time, end_value = window[-1]
    final = end_value
    for _ in range(8):
        half = crossings(window, 0.5 * final, end_value > 0)
        if not half:
            fail("an edge response never reaches half its final value inside its window")
        shift = half[0] - tail_half
        final = end_value / tail.at(end_time - shift)
    return shift


def natural_final(window, tail, tail_half):
    """An edge response's value at RESPONSE_LENGTH, its window's last value scaled along the line's tail."""
    shift = tail_shift(window, tail, tail_half)
    return window[-1][1] * tail.at(RESPONSE_LENGTH - shift) / tail.at(window[-1][0] - shift)


def extended(window, tail, tail_half, final):
    """An edge response known up to the end of its window, carried on from its last value to final along the
    line's own slow tail."""
    times = [RESPONSE_STEP * index - RESPONSE_LEAD for index in range(round((RESPONSE_LENGTH + RESPONSE_LEAD) / RESPONSE_STEP) + 1)]
    end_time, end_value = window[-1]
    shift = tail_shift(window, tail, tail_half)
    reached, last = tail.at(end_time - shift), tail.at(times[-1] - shift)
    if last - reached < 1e-6:
        fail("the line's tail does not rise after an edge response's window")
    curve = Curve(window)
    return [curve.at(time) if time <= end_time
            else end_value + (final - end_value) * (tail.at(time - shift) - reached) / (last - reached)
            for time in times], times


def input_crossings(rows, column, vdd):
    """Rising and falling crossings of half the supply by one input column of a driver run."""
    signal = [(row[0], row[column]) for row in rows]
    return crossings(signal, vdd / 2, True), crossings(signal, vdd / 2, False)


def driver_responses(run, corner, vdd, line):
    """Per-unit far-end edge responses of main and post, rising and falling, on a grid of RESPONSE_STEP from
    -RESPONSE_LEAD, with the levels of a unit whose data is low."""
    delay = line_delay(line)
    stop = EDGE_START + 3 * EDGE_SPACING + delay + EDGE_SPACING
    main_times = [EDGE_START, EDGE_START + EDGE_SPACING]
    post_times = [EDGE_START + 2 * EDGE_SPACING, EDGE_START + 3 * EDGE_SPACING]
    simulate(run, f"edges_{line}", driver_deck(corner, vdd, line, f"edges_{line}", main_times, post_times, stop))
    simulate(run, f"tail_{line}", tail_deck(corner, vdd, line))
    rows = table(run / f"edges_{line}.txt", 4)
    tail, tail_half = normalised_tail(table(run / f"tail_{line}.txt", 1))

    main_rise, main_fall = input_crossings(rows, 2, vdd)
    post_rise, post_fall = input_crossings(rows, 3, vdd)
    edges = [("main_rise", main_rise, MAIN_UNITS), ("main_fall", main_fall, MAIN_UNITS),
             ("post_rise", post_rise, POST_UNITS), ("post_fall", post_fall, POST_UNITS)]
    for name, found, _ in edges:
        if len(found) != 1:
            fail(f"{name.replace('_', ' ')} crossed half the supply {len(found)} times in the edge run, once expected")
    times = [found[0] for _, found, _ in edges]
    if any(later - earlier < 0.9 * EDGE_SPACING for earlier, later in zip(times, times[1:])):
        fail("the edges of the edge run are out of order or too close")

    # Each edge's window ends where the next edge reaches the far end, and the earlier edges' responses are taken
    # off. Every response then ends on one common unit step, so that a rise and a fall cancel exactly; otherwise
    # their difference builds up over a long run.
    far = Curve([(row[0], row[1]) for row in rows])
    start_level = far.at(times[0] - RESPONSE_LEAD)
    signs = {"main_rise": 1, "main_fall": -1, "post_rise": -1, "post_fall": 1}
    responses = {}
    done = []
    for index, (name, _, units) in enumerate(edges):
        edge = times[index]
        end = (times[index + 1] + delay) if index + 1 < len(times) else rows[-1][0]
        window = []
        for point in range(round((end - edge + RESPONSE_LEAD) / RESPONSE_STEP) + 1):
            time = edge - RESPONSE_LEAD + point * RESPONSE_STEP
            earlier = sum(curve.at(time - when) for curve, when in done)
            window.append((time - edge, far.at(time) - start_level - earlier))
        if index == 0:
            step = natural_final(window, tail, tail_half) / units
        values, grid = extended(window, tail, tail_half, signs[name] * step * units)
        done.append((Curve(list(zip(grid, values))), edge))
        responses[name] = [value / units for value in values]

    # levels with the data low: each unit's offset less or plus half its step
    offset = (start_level + 0.5 * step * (MAIN_UNITS - POST_UNITS)) / UNITS
    responses["grid"] = grid
    responses["main_low"] = offset - 0.5 * step
    responses["post_low"] = offset + 0.5 * step
    responses["far_step_mv"] = 1e3 * step * UNITS
    responses["bias_ok_low"] = min(row[4] for row in rows) < vdd / 2
    return responses


def superposed(responses, times, main_edges, post_edges):
    """The far end at times from per-unit responses and the driver's input crossings, every earlier bit low."""
    grid = numpy.array(responses["grid"])
    far = numpy.full(len(times), MAIN_UNITS * responses["main_low"] + POST_UNITS * responses["post_low"])
    for name, found, units in (("main_rise", main_edges[0], MAIN_UNITS), ("main_fall", main_edges[1], MAIN_UNITS),
                               ("post_rise", post_edges[0], POST_UNITS), ("post_fall", post_edges[1], POST_UNITS)):
        values = numpy.array(responses[name])
        for edge in found:
            far += units * numpy.interp(times - edge, grid, values, left=0.0, right=values[-1])
    return far


def activity(run, corner, vdd, responses):
    """Gain and offset that bring the superposed edge responses onto the driver's far end under PRBS7, the fit's
    figures, and whether bias_ok fell below half the supply in the run.

    The replica's levels sag under sustained switching, which edges 4 ns apart do not show. A run of PRBS7 at the
    probe code is fitted, after its first ACTIVITY_SKIP bits, by the superposition scaled and shifted."""
    line = "line_14db"
    bits = prbs7(ACTIVITY_BITS)
    stop = EDGE_START + ACTIVITY_BITS * UI + line_delay(line) + UI
    simulate(run, "activity", driver_deck(corner, vdd, line, "activity", toggles(bits, EDGE_START),
                                          toggles([0] + bits, EDGE_START), stop))
    rows = table(run / "activity.txt", 4)
    main_edges = input_crossings(rows, 2, vdd)
    post_edges = input_crossings(rows, 3, vdd)
    changes = len(toggles(bits, EDGE_START))
    if len(main_edges[0]) + len(main_edges[1]) != changes or len(post_edges[0]) + len(post_edges[1]) != changes:
        fail(f"the PRBS run's inputs do not cross half the supply {changes} times each")

    times = numpy.array([row[0] for row in rows])
    chosen = times > EDGE_START + ACTIVITY_SKIP * UI + line_delay(line)
    measured = numpy.array([row[1] for row in rows])[chosen]
    model = superposed(responses, times[chosen], main_edges, post_edges)
    if len(measured) < 100:
        fail("the PRBS run leaves too few points to fit")
    (gain, offset), *_ = numpy.linalg.lstsq(numpy.vstack([model, numpy.ones_like(model)]).T, measured, rcond=None)
    before = float(numpy.sqrt(numpy.mean((measured - model) ** 2)))
    after = float(numpy.sqrt(numpy.mean((measured - gain * model - offset) ** 2)))
    figures = {"activity_gain": gain, "activity_offset_mv": 1e3 * offset, "activity_rms_before_mv": 1e3 * before,
               "activity_rms_after_mv": 1e3 * after}
    return float(gain), float(offset), figures, min(row[4] for row in rows) < vdd / 2


def bias_ok_notes(low_runs, delay):
    """Notes for the driver runs in which bias_ok stayed low, given the start-up run's delay (None where bias_ok
    never rises). A low bias_ok agrees with a start-up that never raises it, and the logic's time-out then reports
    it in training; after a start-up that raises it, a low bias_ok in a driver run fails."""
    if low_runs and delay is not None:
        fail(f"bias_ok is low during the {low_runs[0]}, though the start-up run raises it "
             f"{delay * 1e6:.3f} us after en")
    return [f"bias_ok: low during the {name}, as in the start-up run, in which it never rises" for name in low_runs]


def write_responses(path, responses, gain, offset):
    """The responses scaled by gain, and the levels by gain and shifted by offset shared among the units."""
    names = ("main_rise", "main_fall", "post_rise", "post_fall")
    lines = [f"units {UNITS}",
             f"main_low_v {gain * responses['main_low'] + offset / UNITS:.6e}",
             f"post_low_v {gain * responses['post_low'] + offset / UNITS:.6e}",
             "time " + " ".join(names)]
    for index, time in enumerate(responses["grid"]):
        lines.append(f"{time:.5e} " + " ".join(f"{gain * responses[name][index]:.6e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def block_parameters(run, vdd, provisional):
    """The detector's and the start-up's figures from their benches' functions, or the provisional ones; returns
    them and adds the names of the provisional ones to provisional."""
    detector, delay = PROVISIONAL["detector"], PROVISIONAL["startup_s"]
    try:
        if "detector" not in provisional:
            detector = importlib.import_module("detector").characterise(run, vdd)
    except ModuleNotFoundError:
        provisional.append("detector")
    try:
        if "startup" not in provisional:
            delay = importlib.import_module("nearend").startup(run, vdd)
    except ModuleNotFoundError:
        provisional.append("startup")
    provisional.append("path_even_odd")
    return detector, delay, PROVISIONAL["path_even_odd_s"]


def write_parameters(path, vdd, corrector, detector, delay, path_even_odd):
    codes = sorted(corrector)
    for lower, upper in zip(codes, codes[1:]):
        if corrector[upper] <= corrector[lower]:
            fail(f"the corrector's duty falls from {corrector[lower]:.4f} at code {lower} to {corrector[upper]:.4f} at "
                 f"code {upper}, and the model needs a duty that rises with code")
    lines = [
        f"vdd_v {vdd}",
        f"input_duty {INPUT_DUTY}",
        "corrector_codes " + " ".join(str(code) for code in codes),
        "corrector_duties " + " ".join(f"{corrector[code]:.6f}" for code in codes),
        f"detector_tau1_s {detector['tau1_ns'] * 1e-9:.6e}",
        f"detector_tau2_s {detector['tau2_ns'] * 1e-9:.6e}",
        f"detector_ripple_v {detector['ripple_mv'] * 1e-3:.6e}",
        f"detector_offset_swap0_v {detector['offset_mv_swap0'] * 1e-3:.6e}",
        f"detector_offset_swap1_v {detector['offset_mv_swap1'] * 1e-3:.6e}",
        # a negative delay is a bias_ok that never rises
        f"startup_delay_s {-1 if delay is None else delay:.6e}",
        f"path_even_odd_s {path_even_odd:.6e}",
    ]
    path.write_text("\n".join(lines) + "\n")


def link(run, name, arguments):
    """Runs the link model; returns its figures and its other lines, and fails on any error or unread line."""
    done = subprocess.run([str(LINK), *arguments], capture_output=True, text=True)
    (run / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        fail(f"the link model failed: {done.stderr.strip()}")
    figures, notes = {}, []
    for line in done.stdout.strip().split("\n"):
        words = line.split(" = ")
        if len(words) == 2:
            try:
                figures[words[0]] = float(words[1])
            except ValueError:
                fail(f"the link model printed an unreadable figure: {line}")
            if not math.isfinite(figures[words[0]]):
                fail(f"the link model printed a figure that is not finite: {line}")
        elif ": " in line or line.endswith(":"):
            notes.append(line)
        else:
            fail(f"the link model printed an unreadable line: {line}")
    return figures, notes


def strobed_codes(notes):
    for note in notes:
        if note.startswith("strobed codes:"):
            return [int(word) for word in note.split(":", 1)[1].split()]
    fail("the link model did not list the codes that the search strobed")


def corrector_measure(provisional):
    """A function (run, vdd, input duty, codes) -> {code: ckp duty}: one transient of the corrector over the codes
    in falling order, or the provisional line. At ss, code 128 read from 44.44 to 45.01% depending on the code
    before it, because a long step has not settled within the corrector's count of cycles. Going down from 255,
    codes 128 to 192, where the search starts, each follow a step of at most 64 codes, and the codes near 50% that
    later runs add follow steps of a few codes."""
    def provisional_duties(run, vdd, input_duty, codes):
        low, high = PROVISIONAL["corrector_duty_code0"], PROVISIONAL["corrector_duty_code255"]
        return {code: low + (high - low) * code / 255 for code in codes}

    if "corrector" in provisional:
        return provisional_duties
    try:
        duty_at_codes = importlib.import_module("corrector").duty_at_codes
    except ModuleNotFoundError:
        provisional.append("corrector")
        return provisional_duties
    return lambda run, vdd, input_duty, codes: duty_at_codes(run, vdd, input_duty, sorted(codes, reverse=True))


def searched(run, vdd, table_now, detector, delay, path_even_odd, name):
    """The codes that the search strobes on this table, and the code that it applies."""
    parameters = run / f"{name}.txt"
    write_parameters(parameters, vdd, table_now, detector, delay, path_even_odd)
    figures, notes = link(run, name, ["calibrate", "--parameters", str(parameters)])
    return set(strobed_codes(notes)), int(figures["dcc_code"])


def corrector_table(run, vdd, detector, delay, path_even_odd, provisional):
    """ckp duty at CORRECTOR_START and at every code that the search strobes or applies, from the corrector's
    own simulation; the search is run again on the grown table until it asks for no new code. Returns the table,
    its parameter file, the function that measured it and the number of corrector runs."""
    measure = corrector_measure(provisional)

    def measured(codes):
        found = measure(run, vdd, INPUT_DUTY, codes)
        if set(found) != set(codes):
            fail(f"the corrector run gave the duty at codes {sorted(found)}, not at {sorted(codes)}")
        return found

    table_now = measured(set(CORRECTOR_START))
    for runs in range(1, CORRECTOR_ROUNDS + 1):
        strobed, applied = searched(run, vdd, table_now, detector, delay, path_even_odd, "calibrate")
        missing = (strobed | {applied}) - set(table_now)
        if not missing:
            write_parameters(run / "parameters.txt", vdd, table_now, detector, delay, path_even_odd)
            return table_now, run / "parameters.txt", measure, runs
        # on a table that is still coarse near 50% the search may end a code off, so the neighbours go too
        missing |= {code for code in (applied - 1, applied + 1) if 0 <= code <= 255} - set(table_now)
        table_now.update(measured(missing))
    fail(f"the search still asked for new corrector codes after {CORRECTOR_ROUNDS} corrector runs")


def parameters_made(run, corner, vdd, provisional=()):
    """Every block simulation of the model at this corner, made once for each run folder and process."""
    key = (str(run), corner, vdd)
    if key not in made:
        provisional = list(provisional)
        driver = driver_responses(run, corner, vdd, "line_14db")
        driver_18db = driver_responses(run, corner, vdd, "line_18db")
        gain, offset, fit, activity_low = activity(run, corner, vdd, driver)
        responses = write_responses(run / "responses_line_14db.txt", driver, gain, offset)
        shifted = offset * driver_18db["far_step_mv"] / driver["far_step_mv"]
        responses_18db = write_responses(run / "responses_line_18db.txt", driver_18db, gain, shifted)
        detector, delay, path_even_odd = block_parameters(run, vdd, provisional)
        low_runs = [name for name, low in (("edge run through line_14db", driver["bias_ok_low"]),
                                           ("edge run through line_18db", driver_18db["bias_ok_low"]),
                                           ("PRBS run", activity_low)) if low]
        notes = bias_ok_notes(low_runs, delay)
        corrector, parameters, measure, runs = corrector_table(run, vdd, detector, delay, path_even_odd, provisional)
        made[key] = {
            "parameters": parameters, "responses": responses, "responses_18db": responses_18db,
            "driver": driver, "driver_18db": driver_18db, "activity": fit, "detector": detector, "startup_s": delay,
            "path_even_odd_s": path_even_odd, "corrector": corrector, "measure": measure, "corrector_runs": runs,
            "provisional": provisional, "notes": notes,
        }
    return made[key]


def train(run, corner, vdd, provisional=()):
    """Training and the estimate on the model; the figures of the link model with ffe_code and dcc_code."""
    run = pathlib.Path(run)
    found = parameters_made(run, corner, vdd, provisional)
    figures, notes = link(run, "train", ["train", "--parameters", str(found["parameters"]),
                                         "--responses", str(found["responses"]),
                                         "--responses-18db", str(found["responses_18db"])])
    for name in ("training_failures", "ffe_code", "dcc_code", "eye_height_mv", "eye_width_ui", "bits_per_cpu_s",
                 "eye_height_1e12_mv", "rj_ps", "noise_mv"):
        if name not in figures:
            fail(f"the link model did not print {name}")
    result = dict(figures)
    result["ffe_code"] = int(figures["ffe_code"])
    result["dcc_code"] = int(figures["dcc_code"])
    result["notes"] = notes
    return result


def predict(run, corner, vdd, bits, ffe_code, dcc_code, first, skip=PREDICT_SKIP, max_latency_ui=PREDICT_LATENCY_UI):
    """The model's far-end eye on exactly these bits, bit k leaving the near end at first + k * UI."""
    run = pathlib.Path(run)
    found = parameters_made(run, corner, vdd)
    if any(bit not in (0, 1) for bit in bits) or not bits:
        fail("the bits to predict must be a list of 0 and 1")
    if not 0 <= dcc_code <= 255:
        fail(f"corrector code {dcc_code} is outside 0 to 255")
    if dcc_code not in found["corrector"]:
        found["corrector"].update(found["measure"](run, vdd, INPUT_DUTY, [dcc_code]))
        write_parameters(found["parameters"], vdd, found["corrector"], found["detector"], found["startup_s"],
                         found["path_even_odd_s"])
    (run / "predict_bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    figures, _ = link(run, "predict", ["predict", "--parameters", str(found["parameters"]),
                                       "--responses", str(found["responses"]), "--bits", str(run / "predict_bits.txt"),
                                       "--ffe", str(ffe_code), "--dcc", str(dcc_code), "--first", repr(first),
                                       "--skip", str(skip), "--max-latency-ui", str(max_latency_ui)])
    for name in ("eye_height_mv", "eye_width_ui", "bits_compared"):
        if name not in figures:
            fail(f"the link model's prediction did not print {name}")
    return {"height_mv": figures["eye_height_mv"], "width_ui": figures["eye_width_ui"],
            "bit_errors": int(figures["bit_errors"]), "bits_compared": int(figures["bits_compared"])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--provisional", action="append", default=[], choices=("detector", "startup", "corrector"),
                        help="use the provisional parameters of this block instead of its simulation")
    arguments = parser.parse_args()
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    if not LINK.exists():
        fail(f"{LINK} is not built")
    train(run, corner, vdd, arguments.provisional)
    found = made[(str(run), corner, vdd)]

    print((run / "train.log").read_text().rstrip())
    print(f"assumption: every bridge unit has the same far-end edge response, taken from code {PROBE_CODE} "
          f"({MAIN_UNITS} units on main, {POST_UNITS} on the post-cursor) and scaled by the units on each tap")
    print("assumption: rising and falling edges kept apart, each edge placed at main's own edge time, the post "
          "copy of a bit at main's next edge; gain and offset under PRBS7 fitted from a driver run")
    for note in found["notes"]:
        print(note)
    for name in found["provisional"]:
        print(f"provisional: the {name.replace('_', ' ')} parameters are the model's own, not from a simulation")
    print(f"provisional_parameters = {len(found['provisional'])}")
    print(f"corrector_codes = {len(found['corrector'])}")
    print(f"corrector_runs = {found['corrector_runs']}")
    print(f"far_step_mv = {found['driver']['far_step_mv']:.3f}")
    for name, value in found["activity"].items():
        print(f"{name} = {value:.4f}")
    print(f"far_step_18db_mv = {found['driver_18db']['far_step_mv']:.3f}")
    print(f"startup_us = {-1 if found['startup_s'] is None else found['startup_s'] * 1e6:.4f}")
    for name in ("tau1_ns", "tau2_ns", "ripple_mv", "offset_mv_swap0", "offset_mv_swap1"):
        print(f"detector_{name} = {found['detector'][name]:.4f}")
    used = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"bench_cpu_s = {used:.1f}")


if __name__ == "__main__":
    main()
