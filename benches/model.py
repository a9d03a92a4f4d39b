"""Link model for the lane bench: the driver's edge responses, corrector, detector and start-up at the corner,
then training on the Verilated logic and the 1e-12 estimate over the 18 dB line."""

import bisect
import importlib
import math
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import (LINE_GMIN, ROOT, cpu_seconds, crossings, driver_settled, fail, includes,  # noqa: E402
                    nodeset_lines, phase, prbs7, simulate, solution, table)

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

# The edge runs' largest step is 10 ps, since the responses' timing sets the model's eye. The PRBS run gives only a
# gain and an offset, and at 20 ps they moved from 0.9112 and -4.108 mV to 0.9108 and -4.158 mV at tt, the trained
# eye from 69.429 to 69.397 mV and the estimate from 31.541 to 31.524 mV with the same codes, for 16 CPU s against 24.
EDGE_RUN_STEP = "10p"
ACTIVITY_STEP = "20p"

# The corrector's table starts from both ends and the codes that the search strobes first while code 128 gives
# less than 50% from the 45% input, and grows by the codes that the search strobes. Code 64, where the search
# would go instead, is left out and added like any other code if the search asks for it.
CORRECTOR_START = (0, 128, 160, 176, 192, 255)
CORRECTOR_ROUNDS = 8

# The detector's filter steps run between the clocks of codes 0 and 255, taken from the last periods of those
# codes in the corrector's session. The session ends a code once two periods agree, after 5 or 6 periods at tt,
# and the register loads a code one period after its pins change, so the last CLOCK_PERIODS periods reached back
# into the code before; the detector then found them unsettled and ran a clock path of its own at each code, 34
# of the model's 176 CPU s at tt. Each of the two codes is therefore held a second time, at least the session's
# least count of periods, and its clocks are taken from there; its duty stays the first hold's.
CLOCK_PERIODS = 7
CLOCK_CODES = (0, 255)

# path after the detector: ckp and ckn at exactly 50% into the 2:1 stages, the driver at code 0, the line and the
# far end; a 1010 stream from STREAM_START, its other polarity from SWAP_TIME, each measured over PATH_PERIODS
# periods from its window's start, before the line's reflection of the stream's start comes back
PATH_CODE = 0
STREAM_START = 2.4e-9
FIRST_WINDOW = 8.0e-9
SWAP_TIME = 13.2e-9
SECOND_WINDOW = 19.2e-9
PATH_PERIODS = 6

# the training's figures that the sign-off's rows read under these names
ROW_FIGURES = ("training_failures", "eye_height_1e12_mv", "rj_ps", "noise_mv")

# figures of the prediction, as the lane bench measures its own eye
PREDICT_SKIP = 24
PREDICT_LATENCY_UI = 64

# Stand-ins for block simulations whose bench function does not exist yet, or that --provisional names while
# developing, or that a bias_ok that never rises leaves unused; every use is printed.
PROVISIONAL = {
    "detector": {"tau1_ns": 8.0, "tau2_ns": 8.0, "ripple_mv": 0.3, "offset_mv_swap0": 3.0, "offset_mv_swap1": -2.0},
    "startup_s": 1.5e-6,
    "corrector_duty_code0": 0.30,
    "corrector_duty_code255": 0.70,
}

# with a bias_ok that never rises the logic applies its reset code and never strobes the detector; the table
# needs one more code to span
NO_BIAS_CORRECTOR_CODES = (128, 255)

made = {}
settled_probe = {}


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


def probe_hints(run, vdd):
    """Nodesets for the driver runs at the probe code, from the driver settled once a run folder with the data low."""
    key = (str(run), vdd)
    if key not in settled_probe:
        settled_probe[key] = nodeset_lines(driver_settled(run, "driver_probe_settled", vdd, 0.0, 0.0, PROBE_CODE))
    return settled_probe[key]


def driver_deck(corner, vdd, line, name, main_times, post_times, stop, hints, step=EDGE_RUN_STEP):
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
        "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vdd vdd 0 driver",
        f"xline padp padn farp farn {line}",
        "xfarp farp farp_core vdd_far 0 pad",
        "xfarn farn farn_core vdd_far 0 pad",
        "rterm farp_core farn_core 100",
        *hints,
        "",
        ".control",
        f"option gmin={LINE_GMIN:g}",
        f"tran 1p {stop:.5e} 0 {step}",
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
    simulate(run, f"edges_{line}", driver_deck(corner, vdd, line, f"edges_{line}", main_times, post_times, stop,
                                                     probe_hints(run, vdd)))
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
                                          toggles([0] + bits, EDGE_START), stop, probe_hints(run, vdd),
                                          ACTIVITY_STEP))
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


def startup_delay(run, vdd, provisional):
    """The start-up delay from the nearend bench's function with the line stood in, or the provisional one, whose
    name then goes into provisional; None where bias_ok never rises."""
    try:
        if "startup" not in provisional:
            return importlib.import_module("nearend").startup(run, vdd, stand_in=True)
    except ModuleNotFoundError:
        provisional.append("startup")
    return PROVISIONAL["startup_s"]


def detector_parameters(run, vdd, provisional, delay, clocks):
    """The detector's figures from its bench's function, on clocks of the corrector's own run where they are
    given, or the provisional ones, whose name then goes into provisional; returns them with notes."""
    if delay is None and "detector" not in provisional:
        provisional.append("detector")
        return PROVISIONAL["detector"], ["detector: not simulated, because bias_ok never rises and the logic never "
                                         "strobes it"]
    try:
        if "detector" not in provisional:
            return importlib.import_module("detector").characterise(run, vdd, clocks), []
    except ModuleNotFoundError:
        provisional.append("detector")
    return PROVISIONAL["detector"], []


def path_parts(corner, vdd, line):
    """The path run's netlist: the lines every deck shares, the 2:1 stages, and the driver with the line."""
    high = 0.5 * (2 * UI) - EDGE
    clock = f"pulse(0 {vdd} 0.2n {EDGE} {EDGE} {high:.5e} {2 * UI:.5e})"
    inverse = f"pulse({vdd} 0 0.2n {EDGE} {EDGE} {high:.5e} {2 * UI:.5e})"
    even = f"pwl(0 0 {STREAM_START:.4e} 0 {STREAM_START + EDGE:.4e} {vdd} {SWAP_TIME:.4e} {vdd} {SWAP_TIME + EDGE:.4e} 0)"
    odd = f"pwl(0 0 {SWAP_TIME:.4e} 0 {SWAP_TIME + EDGE:.4e} {vdd})"
    selects = [vdd if (PATH_CODE >> bit) & 1 else 0 for bit in range(5)]
    stages = [
        "* clocks from the corrector's side, data from the 4:2 stage's side",
        f"vckp ckp_source 0 {clock}",
        f"vckn ckn_source 0 {inverse}",
        "rckp ckp_source ckp 50",
        "rckn ckn_source ckn 50",
        f"veven even_source 0 {even}",
        f"vodd odd_source 0 {odd}",
        "reven even_source even 1k",
        "rodd odd_source odd 1k",
        "xmain even odd ckp ckn main main_odd vdd 0 latch_mux drive=3",
        "xretimer main_odd ckp ckn retimed vdd 0 retimer",
        "xpost retimed even ckp ckn post post_odd vdd 0 latch_mux_post drive=3",
        "xwireckp ckp 0 cparasitic c=7f",
        "xwireckn ckn 0 cparasitic c=7f",
    ]
    driver = [
        f"vfar vdd_far 0 {vdd}",
        "xenable en vdd_logic vdd_logic 0 sg13g2_buf_1",
        *[f"vsel{bit} sel{bit} 0 {level:g}" for bit, level in enumerate(selects)],
        "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vdd vdd 0 driver",
        f"xline padp padn farp farn {line}",
        "xfarp farp farp_core vdd_far 0 pad",
        "xfarn farn farn_core vdd_far 0 pad",
        "rterm farp_core farn_core 100",
    ]
    head = [*includes(["ip/driver.sp", f"channel/{line}.sp"], stdcells=True), f"vlane vdd 0 {vdd}",
            f"vlogic vdd_logic 0 {vdd}"]
    return head, stages, driver


def path_start(run, corner, vdd, line):
    """Node voltages at the path run's start, from the operating points of its two parts found alone; together
    they found none at ff."""
    head, stages, driver = path_parts(corner, vdd, line)
    control = [".control", "op", "print all > {name}.txt", ".endc", ".end"]
    driver_control = [".control", f"option gmin={LINE_GMIN:g}", "op", "print all > {name}.txt", ".endc", ".end"]
    simulate(run, "path_stages", "\n".join([f"* path's 2:1 stages at {corner}", *head, *stages,
                                            "xloadmain main 0 cparasitic c=25f", "xloadpost post 0 cparasitic c=25f",
                                            *control]).format(name="path_stages") + "\n")
    held = solution(run / "path_stages.txt")
    if "main" not in held or "post" not in held:
        fail("the operating point of the path's 2:1 stages names no main or post")
    hints = nodeset_lines(driver_settled(run, "driver_path_settled", vdd, held["main"], held["post"], PATH_CODE))
    simulate(run, "path_driver", "\n".join([f"* path's driver at {corner}", *head, f"vmain main 0 {held['main']:.6g}",
                                            f"vpost post 0 {held['post']:.6g}", *driver, *hints,
                                            *driver_control]).format(name="path_driver") + "\n")
    driven = solution(run / "path_driver.txt")
    if "xdriver.ct" not in driven:
        fail("the operating point of the path's driver names no centre tap")
    return held | driven


def path_deck(corner, vdd, line, start):
    """ckp and ckn at 50% through the 2:1 stages and the driver into the line; even and odd held, then swapped."""
    head, stages, driver = path_parts(corner, vdd, line)
    stop = SECOND_WINDOW + (PATH_PERIODS + 1) * 2 * UI
    return "\n".join([
        f"* path after the detector through {line} at {corner}",
        *head,
        *stages,
        *driver,
        *[f".nodeset v({node})={value:.10g}" for node, value in start.items()],
        ".control",
        f"option gmin={LINE_GMIN:g}",
        f"tran 1p {stop:.5e} 0 10p",
        "wrdata path.txt v(ckp) v(main) v(padp)-v(padn) v(bias_ok)",
        ".endc",
        ".end",
    ]) + "\n"


def path_delay(rows, vdd):
    """Delay from main's first crossing after the stream starts to the near-end pad's first zero crossing; the
    path is slower than a unit interval, so later crossings are paired through this delay."""
    main = crossings([(row[0], row[2]) for row in rows if row[0] >= STREAM_START], vdd / 2, True)
    pad = crossings([(row[0], row[3]) for row in rows if row[0] >= STREAM_START], 0.0, True)
    if not main or not pad or pad[0] < main[0]:
        fail("the path run's stream does not start at main before the pad")
    return pad[0] - main[0]


def both_crossings(rows, level):
    return sorted(crossings(rows, level, True) + crossings(rows, level, False))


def middle_level(rows):
    """Halfway between the mean high and the mean low level of a square wave, each read at the middle of an
    interval between crossings of the mean."""
    mean = sum(value for _, value in rows) / len(rows)
    times = both_crossings(rows, mean)
    curve = Curve(rows)
    levels = [curve.at((first + second) / 2) for first, second in zip(times, times[1:])]
    high = [level for level in levels if level > mean]
    low = [level for level in levels if level < mean]
    if not high or not low:
        fail("the pad shows no high or no low level in a window of the path run")
    return (sum(high) / len(high) + sum(low) / len(low)) / 2


def window_even_odd(rows, vdd, delay, start, stop):
    """Even less odd unit interval of main and of the near-end pad over [start, stop), from (time, ckp, main, pad)
    rows. A crossing of main begins an even interval when the last crossing of ckp before it falls, and a pad
    crossing takes the parity of the main crossing nearest to it less delay. The pad crosses halfway between its
    high and low levels in the window, read at the middle of each interval, so that neither a level offset nor the
    line's slow settling between the windows counts as timing."""
    inside = [row for row in rows if start <= row[0] < stop]
    if len(inside) < 20:
        fail(f"the path run holds too few points between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    ckp = [(row[0], row[1]) for row in rows]
    falls, rises = crossings(ckp, vdd / 2, False), crossings(ckp, vdd / 2, True)
    main = [(row[0], row[2]) for row in rows]
    main_all = sorted(crossings(main, vdd / 2, True) + crossings(main, vdd / 2, False))
    pad = [(row[0], row[3]) for row in inside]

    def even(time):
        fall = max((edge for edge in falls if edge < time), default=None)
        rise = max((edge for edge in rises if edge < time), default=None)
        if fall is None or rise is None:
            fail("main crosses before ckp has both edges")
        return fall > rise

    def parity_of_pad(time):
        source = min(main_all, key=lambda other: abs(time - delay - other))
        if abs(time - delay - source) > UI / 4:
            fail(f"a pad crossing at {time * 1e9:.3f} ns has no main crossing a delay before it")
        return even(source)

    found = {"main": [(time, even(time)) for time in main_all if start <= time < stop],
             "pad": [(time, parity_of_pad(time)) for time in both_crossings(pad, middle_level(pad))]}
    result = {}
    for name, times in found.items():
        intervals = {True: [], False: []}
        for (at, parity), (after, _) in zip(times, times[1:]):
            length = after - at
            if not 0.5 * UI < length < 1.5 * UI:
                fail(f"a unit interval of {length * 1e12:.1f} ps at {name} in the path run")
            intervals[parity].append(length)
        if not intervals[True] or not intervals[False]:
            fail(f"the path run's window holds no even or no odd interval at {name}")
        result[name] = sum(intervals[True]) / len(intervals[True]) - sum(intervals[False]) / len(intervals[False])
    return result


def path_even_odd(run, corner, vdd):
    """Even less odd unit interval that the 2:1 stages and the driver add at the near-end pad with ckp at 50%, the
    mean of both stream polarities, and the figures behind it."""
    simulate(run, "path", path_deck(corner, vdd, "line_14db", path_start(run, corner, vdd, "line_14db")))
    rows = table(run / "path.txt", 4)
    if min(row[4] for row in rows if row[0] >= FIRST_WINDOW) < vdd / 2:
        fail("bias_ok is low during the path run's windows")
    length = PATH_PERIODS * 2 * UI
    delay = path_delay(rows, vdd)
    first = window_even_odd(rows, vdd, delay, FIRST_WINDOW, FIRST_WINDOW + length)
    second = window_even_odd(rows, vdd, delay, SECOND_WINDOW, SECOND_WINDOW + length)
    figures = {f"path_{name}_even_odd_{label}_ps": 1e12 * found[name]
               for label, found in (("1010", first), ("0101", second)) for name in ("main", "pad")}
    figures["path_delay_ps"] = 1e12 * delay
    return (first["pad"] + second["pad"]) / 2, figures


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
    if not LINK.exists():
        fail(f"{LINK} is not built")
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
    """A function (run, vdd, input duty, codes) -> ({code: ckp duty}, {code: (time, ckp, ckn) rows}): the codes in
    falling order in the run's corrector session, with the clocks of the last periods of codes 0 and 255 from a
    second hold of each, which settle in full while the others may end once clear of 50%, or the provisional line
    with no clocks. Going down
    from 255, codes 128 to 192, where the search starts, each follow a step of at most 64 codes, and the codes near
    50% that later calls add follow steps of a few codes."""
    def provisional_duties(run, vdd, input_duty, codes):
        low, high = PROVISIONAL["corrector_duty_code0"], PROVISIONAL["corrector_duty_code255"]
        return {code: low + (high - low) * code / 255 for code in codes}, {}

    if "corrector" in provisional:
        return provisional_duties
    try:
        clocks_at_codes = importlib.import_module("corrector").clocks_at_codes
    except ModuleNotFoundError:
        provisional.append("corrector")
        return provisional_duties

    def measure(run, vdd, input_duty, codes):
        duties, clocks, group = {}, {}, []
        for code in sorted(codes, reverse=True):
            group.append(code)
            if code in CLOCK_CODES or code == min(codes):
                found, _ = clocks_at_codes(run, vdd, input_duty, group, CLOCK_PERIODS, settled=CLOCK_CODES)
                duties.update(found)
                if code in CLOCK_CODES:
                    _, held = clocks_at_codes(run, vdd, input_duty, [code], CLOCK_PERIODS, settled=CLOCK_CODES)
                    clocks[code] = held[code]
                group = []
        return duties, clocks

    return measure


def searched(run, vdd, table_now, detector, delay, path_even_odd, name):
    """The codes that the search strobes on this table, and the code that it applies."""
    parameters = run / f"{name}.txt"
    write_parameters(parameters, vdd, table_now, detector, delay, path_even_odd)
    figures, notes = link(run, name, ["calibrate", "--parameters", str(parameters)])
    return set(strobed_codes(notes)), int(figures["dcc_code"])


def corrector_start(run, vdd, provisional, start):
    """The corrector's duty at the start codes, with the clocks of code 0 and code 255 for the detector's filter
    steps where the corrector ran and both are among them."""
    measure = corrector_measure(provisional)
    found, clocks = measure(run, vdd, INPUT_DUTY, set(start))
    if set(found) != set(start):
        fail(f"the corrector run gave the duty at codes {sorted(found)}, not at {sorted(start)}")
    ends = [clocks.get(code) for code in CLOCK_CODES]
    return found, ends if all(ends) else None


def corrector_table(run, vdd, detector, delay, path_even_odd, provisional, start=CORRECTOR_START, first=None):
    """ckp duty at the start codes, or the table first that a run at them gave, and at every code that the search
    strobes or applies, from the corrector's own simulation; the search is run again on the grown table until it
    asks for no new code. Returns the table, its parameter file, the function that measured it and the number of
    corrector runs."""
    measure = corrector_measure(provisional)

    def measured(codes):
        found, _ = measure(run, vdd, INPUT_DUTY, codes)
        if set(found) != set(codes):
            fail(f"the corrector run gave the duty at codes {sorted(found)}, not at {sorted(codes)}")
        return found

    table_now = dict(first) if first is not None else measured(set(start))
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


def parameters_made(run, corner, vdd, provisional=(), estimate=True):
    """Every block simulation of the model at this corner, made once for each run folder and process. Without
    estimate the 18 dB line's responses are left out, since only the 1e-12 estimate reads them."""
    run = pathlib.Path(run)
    key = (str(run), corner, vdd)
    if key in made:
        return made[key]
    found = simulated(run, corner, vdd, list(provisional), estimate)
    estimated = found["far_step_18db_mv"] is not None
    found.update({"parameters": run / "parameters.txt", "responses": run / "responses_line_14db.txt",
                  "responses_18db": run / "responses_line_18db.txt" if estimated else None,
                  "measure": corrector_measure(list(found["provisional"]))})
    made[key] = found
    return found


def simulated(run, corner, vdd, provisional, estimate=True):
    """Every block simulation of the model at this corner; the 18 dB line's responses only with estimate. Where
    bias_ok never rises the driver's levels are not set, so the PRBS fit and the 18 dB line are left out and the
    edge responses are taken as they are, for a training that ends in the bias time-out."""
    with phase("model edges through line_14db"):
        driver = driver_responses(run, corner, vdd, "line_14db")
    with phase("model start-up"):
        delay = startup_delay(run, vdd, provisional)
    low_runs = [("edge run through line_14db", driver["bias_ok_low"])]
    notes = []
    if delay is None:
        gain, offset, fit = 1.0, 0.0, {}
        notes.append("PRBS fit and 18 dB line: not simulated, because bias_ok never rises and the driver's levels "
                     "are not set")
    else:
        with phase("model PRBS fit"):
            gain, offset, fit, activity_low = activity(run, corner, vdd, driver)
        low_runs.append(("PRBS run", activity_low))
    write_responses(run / "responses_line_14db.txt", driver, gain, offset)
    far_step_18db = None
    if estimate and delay is not None:
        with phase("model edges through line_18db"):
            driver_18db = driver_responses(run, corner, vdd, "line_18db")
        shifted = offset * driver_18db["far_step_mv"] / driver["far_step_mv"]
        write_responses(run / "responses_line_18db.txt", driver_18db, gain, shifted)
        low_runs.append(("edge run through line_18db", driver_18db["bias_ok_low"]))
        far_step_18db = driver_18db["far_step_mv"]
    notes += bias_ok_notes([name for name, low in low_runs if low], delay)

    start = NO_BIAS_CORRECTOR_CODES if delay is None else CORRECTOR_START
    if delay is None and "corrector" not in provisional:
        provisional.append("corrector")
        notes.append("corrector: not simulated, because bias_ok never rises and the logic holds its reset code "
                     "without strobing the detector")
    with phase("model corrector session, start codes"):
        first, clocks = corrector_start(run, vdd, provisional, start)
    with phase("model detector"):
        detector, found = detector_parameters(run, vdd, provisional, delay, clocks)
    notes += found
    if delay is None:
        path, path_figures = 0.0, {}
        provisional.append("path_even_odd")
        notes.append("path even-odd: not simulated, because bias_ok never rises and the driver's levels are not set")
    else:
        with phase("model path after the 2:1"):
            path, path_figures = path_even_odd(run, corner, vdd)
    with phase("model corrector session, searched codes"):
        corrector, _, _, runs = corrector_table(run, vdd, detector, delay, path, provisional, start, first)
    return {"far_step_mv": driver["far_step_mv"], "far_step_18db_mv": far_step_18db, "activity": fit,
            "detector": detector, "startup_s": delay, "path_even_odd_s": path, "path": path_figures,
            "corrector": corrector, "corrector_runs": runs, "provisional": provisional, "notes": notes}


def train(run, corner, vdd, provisional=(), estimate=True):
    """Training on the model, and with estimate the 1e-12 estimate; the figures of the link model with ffe_code
    and dcc_code."""
    run = pathlib.Path(run)
    found = parameters_made(run, corner, vdd, provisional, estimate)
    arguments = ["train", "--parameters", str(found["parameters"]), "--responses", str(found["responses"])]
    expected = ["training_failures", "ffe_code", "dcc_code", "eye_height_mv", "eye_width_ui", "bits_per_cpu_s"]
    if estimate and found["startup_s"] is not None:
        if found["responses_18db"] is None:
            fail("the 18 dB line's responses were not simulated in this run, so the estimate can't be made")
        arguments += ["--responses-18db", str(found["responses_18db"])]
        expected += ["eye_height_1e12_mv", "rj_ps", "noise_mv"]
    with phase("model training"):
        figures, notes = link(run, "train", arguments)
    for name in expected:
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
        found["corrector"].update(found["measure"](run, vdd, INPUT_DUTY, [dcc_code])[0])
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


def report(run, corner, vdd):
    """The model's lines for the lane bench's output: the training log, whose figures other than the rows' own
    become train_NAME beside the lane's figures of the same name, then the assumptions, notes and the figures of the
    block simulations."""
    run = pathlib.Path(run)
    found = parameters_made(run, corner, vdd)
    lines = []
    for line in (run / "train.log").read_text().rstrip().split("\n"):
        name, equals, value = line.partition(" = ")
        lines.append(line if not equals or name in ROW_FIGURES else f"train_{name} = {value}")
    lines.append(f"assumption: every bridge unit has the same far-end edge response, taken from code {PROBE_CODE} "
                 f"({MAIN_UNITS} units on main, {POST_UNITS} on the post-cursor) and scaled by the units on each tap")
    lines.append("assumption: rising and falling edges kept apart, each edge placed at main's own edge time, the post "
                 "copy of a bit at main's next edge; gain and offset under PRBS7 fitted from a driver run")
    lines += found["notes"]
    lines += [f"provisional: the {name.replace('_', ' ')} parameters are the model's own, not from a simulation"
              for name in found["provisional"]]
    lines.append(f"provisional_parameters = {len(found['provisional'])}")
    lines.append(f"corrector_codes = {len(found['corrector'])}")
    lines.append(f"corrector_runs = {found['corrector_runs']}")
    lines.append(f"far_step_mv = {found['far_step_mv']:.3f}")
    lines += [f"{name} = {value:.4f}" for name, value in found["activity"].items()]
    if found["far_step_18db_mv"] is None:
        lines.append("estimate: not made, because bias_ok never rises and the link never starts")
    else:
        lines.append(f"far_step_18db_mv = {found['far_step_18db_mv']:.3f}")
    lines.append(f"path_even_odd_ps = {found['path_even_odd_s'] * 1e12:.3f}")
    lines += [f"{name} = {value:.3f}" for name, value in found["path"].items()]
    lines.append(f"startup_us = {-1 if found['startup_s'] is None else found['startup_s'] * 1e6:.4f}")
    lines += [f"detector_{name} = {found['detector'][name]:.4f}"
              for name in ("tau1_ns", "tau2_ns", "ripple_mv", "offset_mv_swap0", "offset_mv_swap1")]
    lines.append(f"model_cpu_s = {cpu_seconds():.1f}")
    return lines
