#!/usr/bin/env python3
import math
import os
import pathlib
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tally import check, check_near, check_fails, guarded, load, summary  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


model = load("model_bench", ROOT / "benches" / "model.py")


# a synthetic driver: each unit moves the far end by STEP with a first-order edge DELAY after the input edge
STEP = 0.01
DELAY = 2e-9
TAU = 1e-9
OFFSET = 0.001
VDD = 1.2
GRID = 5e-12


def unit(time):
    return STEP * (1 - math.exp(-(time - DELAY) / TAU)) if time > DELAY else 0.0


def input_edges():
    return [model.EDGE_START + index * model.EDGE_SPACING + 50e-12 for index in range(4)]


def logic(time, rise, fall):
    """An input from 0 to VDD and back, crossing half the supply at rise and fall with 20 ps ramps."""
    def ramp(edge):
        return min(1.0, max(0.0, (time - edge) / 20e-12 + 0.5))
    return VDD * (ramp(rise) - ramp(fall))


def write_edge_run(folder, line, main_crossings=None, bias=VDD):
    main_rise, main_fall, post_rise, post_fall = input_edges()
    stop = model.EDGE_START + 3 * model.EDGE_SPACING + DELAY + model.EDGE_SPACING
    start = model.MAIN_UNITS * -0.5 * STEP + model.POST_UNITS * 0.5 * STEP + model.UNITS * OFFSET
    rows = []
    for index in range(round(stop / GRID) + 1):
        time = index * GRID
        far = (start + model.MAIN_UNITS * (unit(time - main_rise) - unit(time - main_fall))
               + model.POST_UNITS * (-unit(time - post_rise) + unit(time - post_fall)))
        main = logic(time, main_rise, main_fall)
        if main_crossings:
            main = max(main, logic(time, *main_crossings))
        values = (far, main, logic(time, post_rise, post_fall), bias)
        rows.append(" ".join(f"{time:.6e} {value:.9e}" for value in values))
    (folder / f"edges_{line}.txt").write_text("\n".join(rows) + "\n")

    tail = []
    for index in range(round(model.TAIL_STOP / 20e-12) + 1):
        time = index * 20e-12
        tail.append(f"{time:.6e} {-0.1 + 0.2 * unit(time - model.EDGE_START) / STEP:.9e}")
    (folder / f"tail_{line}.txt").write_text("\n".join(tail) + "\n")


def read_responses(path):
    lines = path.read_text().split("\n")
    levels = {words[0]: float(words[1]) for words in (line.split() for line in lines[:3])}
    rows = [[float(word) for word in line.split()] for line in lines[4:] if line.strip()]
    return levels, rows


def response_at(rows, column, time):
    return min(rows, key=lambda row: abs(row[0] - time))[column]


def stub_settled():
    """The driver settled from en low, stood in by one node, so the decks need no ngspice."""
    model.driver_settled = lambda run, name, vdd, main, post, code: {"xdriver.ct": 0.6}
    model.settled_probe.clear()


def test_driver_responses(folder):
    model.simulate = lambda run, name, text: ""
    stub_settled()
    model.line_delay = lambda line: DELAY
    write_edge_run(folder, "line_test")
    responses = model.driver_responses(folder, "test", VDD, "line_test")
    check_near(responses["main_low"], OFFSET - 0.5 * STEP, 2e-6, "main level with the data low")
    check_near(responses["post_low"], OFFSET + 0.5 * STEP, 2e-6, "post level with the data low")
    check_near(responses["far_step_mv"], 1e3 * model.UNITS * STEP, 0.05, "far-end step of every unit")

    # written with a gain of 0.5 and 31 mV of offset, 1 mV a unit
    levels, rows = read_responses(model.write_responses(folder / "responses_test.txt", responses, 0.5, 0.031))
    check_near(levels["units"], 31, 0, "units")
    check_near(levels["main_low_v"], 0.5 * (OFFSET - 0.5 * STEP) + 0.001, 2e-6, "main level scaled and shifted")
    check_near(levels["post_low_v"], 0.5 * (OFFSET + 0.5 * STEP) + 0.001, 2e-6, "post level scaled and shifted")
    for time in (DELAY + 0.3e-9, DELAY + 1e-9, DELAY + 3e-9, DELAY + 10e-9, 40e-9):
        expected = 0.5 * unit(time)
        check_near(response_at(rows, 1, time), expected, 1e-6, f"main rise per unit at {time * 1e9:.1f} ns")
        check_near(response_at(rows, 2, time), -expected, 1e-6, f"main fall per unit at {time * 1e9:.1f} ns")
        check_near(response_at(rows, 3, time), -expected, 1e-6, f"post rise per unit, inverted, at {time * 1e9:.1f} ns")
        check_near(response_at(rows, 4, time), expected, 1e-6, f"post fall per unit at {time * 1e9:.1f} ns")
    check_near(response_at(rows, 1, DELAY - 0.1e-9), 0, 1e-9, "nothing before the line's delay")
    check(rows[-1][1] == -rows[-1][2] and rows[-1][3] == -rows[-1][1], "every response ends on one step")


def write_activity_run(folder, gain, offset, bias=VDD):
    """A PRBS run whose far end is the synthetic driver's, scaled by gain and shifted by offset."""
    # input edges half way between rows, where a crossing read from the rows falls
    bits = model.prbs7(model.ACTIVITY_BITS)
    delay = 52.5e-12
    main = [time + model.EDGE / 2 + delay for time in model.toggles(bits, model.EDGE_START)]
    post = [time + model.EDGE / 2 + delay for time in model.toggles([0] + bits, model.EDGE_START)]
    start = model.MAIN_UNITS * -0.5 * STEP + model.POST_UNITS * 0.5 * STEP + model.UNITS * OFFSET
    stop = model.EDGE_START + model.ACTIVITY_BITS * model.UI + DELAY + model.UI
    rows = []
    for index in range(round(stop / GRID) + 1):
        time = index * GRID
        far = start
        for edges, units, sign in ((main, model.MAIN_UNITS, 1), (post, model.POST_UNITS, -1)):
            for count, edge in enumerate(edges):
                far += sign * units * unit(time - edge) * (1 if count % 2 == 0 else -1)
        level = [sum(1 for edge in edges if edge <= time) % 2 for edges in (main, post)]
        values = (gain * far + offset, VDD * level[0], VDD * level[1], bias)
        rows.append(" ".join(f"{time:.6e} {value:.9e}" for value in values))
    (folder / "activity.txt").write_text("\n".join(rows) + "\n")


def test_activity(folder):
    sent = {}

    def simulate(run, name, text):
        sent[name] = text
        return ""

    model.simulate = simulate
    stub_settled()
    model.line_delay = lambda line: DELAY
    write_edge_run(folder, "line_test")
    responses = model.driver_responses(folder, "test", VDD, "line_test")
    write_activity_run(folder, 0.9, -0.005)
    gain, offset, figures, low = model.activity(folder, "test", VDD, responses)
    tran = lambda name: [line for line in sent[name].split("\n") if line.startswith("tran ")]
    check(len(tran("edges_line_test")) == 1 and tran("edges_line_test")[0].endswith(" 0 10p"),
          f"edge run at a 10 ps largest step ({tran('edges_line_test')})")
    check(len(tran("activity")) == 1 and tran("activity")[0].endswith(" 0 20p"),
          f"PRBS run at a 20 ps largest step ({tran('activity')})")
    check_near(gain, 0.9, 1e-4, "gain under PRBS")
    check_near(offset, -0.005, 2e-5, "offset under PRBS")
    check(figures["activity_rms_after_mv"] < 0.05, f"fit residual ({figures['activity_rms_after_mv']:.4f} mV)")
    check(not low, "bias_ok high in the PRBS run")
    write_activity_run(folder, 1.1, 0.002)
    gain, offset, _, _ = model.activity(folder, "test", VDD, responses)
    check_near(gain, 1.1, 1e-4, "gain above one")
    check_near(offset, 0.002, 2e-5, "positive offset")
    write_activity_run(folder, 0.9, 0, bias=0.1)
    gain, _, _, low = model.activity(folder, "test", VDD, responses)
    check(low, "bias_ok low in the PRBS run")
    check_near(gain, 0.9, 1e-4, "gain with bias_ok low")


def test_driver_failures(folder):
    model.simulate = lambda run, name, text: ""
    stub_settled()
    model.line_delay = lambda line: DELAY
    main_fall = input_edges()[1]
    write_edge_run(folder, "line_twice", main_crossings=(main_fall + 1e-9, main_fall + 1.5e-9))
    check_fails(lambda: model.driver_responses(folder, "test", VDD, "line_twice"), "main crossing twice")
    write_edge_run(folder, "line_bias", bias=0.2)
    responses = model.driver_responses(folder, "test", VDD, "line_bias")
    check(responses["bias_ok_low"], "bias_ok low in the edge run")
    check_near(responses["far_step_mv"], 1e3 * model.UNITS * STEP, 0.05, "far-end step with bias_ok low")
    write_edge_run(folder, "line_test")
    check(not model.driver_responses(folder, "test", VDD, "line_test")["bias_ok_low"], "bias_ok high in the edge run")
    write_edge_run(folder, "line_garbled")
    with open(folder / "tail_line_garbled.txt", "a") as tail:
        tail.write("7.0e-08 0.1x\n")
    check_fails(lambda: model.driver_responses(folder, "test", VDD, "line_garbled"), "garbled tail")
    write_edge_run(folder, "line_short")
    (folder / "edges_line_short.txt").write_text("0 0 0 0 0 0 0 1.2\n")
    check_fails(lambda: model.driver_responses(folder, "test", VDD, "line_short"), "edge run of one row")


def test_settled_nodesets(folder):
    common = load("common_bench", ROOT / "benches" / "common.py")
    # an ascii raw file of two points, the second of which is taken
    raw = "\n".join(["Title: test", "No. Variables: 4", "No. Points: 2", "Variables:", "\t0\ttime\ttime",
                     "\t1\tv(xdriver.ct)\tvoltage", "\t2\tv(padp)\tvoltage", "\t3\ti(vdriver)\tcurrent",
                     "Values:", " 0\t1e-06", "\t0.5", "\t0.7", "\t-1e-3", " 1\t2e-06", "\t0.61", "\t0.72",
                     "\t-2e-3", ""])
    (folder / "settled_test.raw").write_text(raw)
    found = common.raw_last_point(folder / "settled_test.raw")
    check(found == {"xdriver.ct": 0.61, "padp": 0.72}, f"last point's node voltages ({found})")
    lines = common.nodeset_lines(found, prefix="xlane.")
    check(lines == [".nodeset v(xlane.xdriver.ct)=0.61", ".nodeset v(padp)=0.72"], f"nodesets with a prefix ({lines})")
    (folder / "settled_short.raw").write_text(raw.replace("No. Variables: 4", "No. Variables: 5"))
    check_fails(lambda: common.raw_last_point(folder / "settled_short.raw"), "a raw file with a partial point")


def test_extended():
    # a window that has reached 0.8 of a first-order edge goes on along the tail to the final value given
    tail_rows = [(index * 10e-12, unit(index * 10e-12 - model.EDGE_START) / STEP) for index in range(6001)]
    tail, half = model.normalised_tail(tail_rows)
    check_near(half, DELAY + TAU * math.log(2), 1e-11, "the tail's half-way time")
    end = DELAY + TAU * math.log(5)
    window = [(index * 5e-12, 3 * unit(index * 5e-12)) for index in range(round(end / 5e-12) + 1)]
    values, times = model.extended(window, tail, half, 3 * STEP)
    later = DELAY + 4 * TAU
    check_near(values[round((later + model.RESPONSE_LEAD) / model.RESPONSE_STEP)], 3 * unit(later), 1e-6,
               "carried along the tail")
    check_near(values[-1], 3 * STEP, 1e-12, "ends on the final value")
    check_near(model.natural_final(window, tail, half), 3 * unit(model.RESPONSE_LENGTH), 1e-6,
               "natural final value of a first-order edge")
    check_fails(lambda: model.normalised_tail([(0, 0.1), (1e-9, 0.1)]), "a tail that does not move")


def fake_link(folder, text, status=0):
    script = folder / "fake_link"
    (folder / "fake_output.txt").write_text(text)
    script.write_text(f"#!/bin/sh\ncat {folder / 'fake_output.txt'}\nexit {status}\n")
    script.chmod(0o755)
    model.LINK = script


def test_link_output(folder):
    fake_link(folder, "eye_height_mv = 81.5\nstrobed codes: 128 64 96\nassumption: a note\n")
    figures, notes = model.link(folder, "fake", [])
    check(figures == {"eye_height_mv": 81.5}, "figures of the link model")
    check(model.strobed_codes(notes) == [128, 64, 96], "strobed codes of the link model")
    check_fails(lambda: model.strobed_codes(["assumption: a note"]), "no strobed codes")
    fake_link(folder, "eye_height_mv = 81.5x\n")
    check_fails(lambda: model.link(folder, "fake", []), "garbled figure")
    fake_link(folder, "eye_height_mv = nan\n")
    check_fails(lambda: model.link(folder, "fake", []), "figure that is not finite")
    fake_link(folder, "eye height 81.5\n")
    check_fails(lambda: model.link(folder, "fake", []), "unreadable line")
    fake_link(folder, "eye_height_mv = 81.5\n", status=1)
    check_fails(lambda: model.link(folder, "fake", []), "the link model failing")

    fake_link(folder, "training_failures = 0\nffe_code = 9\n")
    model.made[(str(folder), "test", VDD)] = {"parameters": folder / "p", "responses": folder / "r",
                                                "responses_18db": folder / "r", "corrector": {0: 0.3, 255: 0.7},
                                                "startup_s": 1.4e-6}
    check_fails(lambda: model.train(folder, "test", VDD), "training output without its figures")

    trained = "training_failures = 0\nffe_code = 9\ndcc_code = 160\neye_height_mv = 70\neye_width_ui = 0.8\n" \
              "bits_per_cpu_s = 1000\n"
    fake_link(folder, trained)
    check(model.train(folder, "test", VDD, estimate=False)["dcc_code"] == 160, "training without the estimate")
    check_fails(lambda: model.train(folder, "test", VDD), "training output without the estimate asked for")
    model.made[(str(folder), "test", VDD)].update(startup_s=None, responses_18db=None)
    check(model.train(folder, "test", VDD)["ffe_code"] == 9, "no estimate where bias_ok never rises")
    model.made[(str(folder), "test", VDD)]["startup_s"] = 1.4e-6
    check_fails(lambda: model.train(folder, "test", VDD), "an estimate asked for with no 18 dB responses")
    check_fails(lambda: model.predict(folder, "test", VDD, [0, 1], 9, 256, 0.0), "a corrector code above 255")
    check_fails(lambda: model.predict(folder, "test", VDD, [0, 2], 9, 0, 0.0), "a bit of 2")
    check_fails(lambda: model.predict(folder, "test", VDD, [], 9, 0, 0.0), "no bits")


def test_parameters(folder):
    detector = {"tau1_ns": 8.0, "tau2_ns": 19.0, "ripple_mv": -0.3, "offset_mv_swap0": 0.2, "offset_mv_swap1": -0.1}
    path = folder / "parameters.txt"
    model.write_parameters(path, VDD, {255: 0.56, 0: 0.30, 128: 0.48}, detector, 1.4e-6, 0.0)
    lines = dict(line.split(" ", 1) for line in path.read_text().strip().split("\n"))
    check(lines["corrector_codes"] == "0 128 255", "corrector codes in rising order")
    check(lines["corrector_duties"] == "0.300000 0.480000 0.560000", "corrector duties with their codes")
    check_near(float(lines["detector_tau2_s"]), 19e-9, 1e-15, "detector pole in seconds")
    check_near(float(lines["detector_offset_swap1_v"]), -1e-4, 1e-12, "detector offset in volts")
    model.write_parameters(path, VDD, {0: 0.30, 128: 0.48}, detector, None, 0.0)
    check(path.read_text().count("startup_delay_s -1") == 1, "a bias_ok that never rises")
    check_fails(lambda: model.write_parameters(path, VDD, {0: 0.30, 188: 0.53, 192: 0.506, 255: 0.56}, detector,
                                               1.4e-6, 0.0), "a corrector duty that falls with code")


def test_bias_ok_notes():
    runs = ["edge run through line_14db", "PRBS run"]
    notes = model.bias_ok_notes(runs, None)
    check(len(notes) == 2 and "line_14db" in notes[0] and "PRBS" in notes[1], "a low bias_ok that never rises")
    check(model.bias_ok_notes([], None) == [], "bias_ok high in the driver runs, never within the time-out")
    check(model.bias_ok_notes([], 1.4e-6) == [], "bias_ok high in the driver runs and rising")
    check_fails(lambda: model.bias_ok_notes(runs, 1.4e-6), "a low bias_ok that the start-up raises")
    check_fails(lambda: model.bias_ok_notes(list(reversed(runs)), 0.0), "a low bias_ok, other order, no delay")


def test_corrector_measure(folder):
    asked = []

    class Corrector:
        @staticmethod
        def clocks_at_codes(run, vdd, input_duty, codes, periods, settled=None):
            asked.append((list(codes), periods, settled))
            # a code asked for again reads 0.1% higher and its clocks start later, so that each can be told apart
            again = sum(code in earlier for code in codes for earlier, _, _ in asked[:-1])
            return ({code: 0.4 + code / 1000 + 0.001 * again for code in codes},
                    {code: [(float(len(asked)), 0.0, VDD)] for code in codes if code in settled})

    saved = sys.modules.get("corrector")
    sys.modules["corrector"] = Corrector
    try:
        found, clocks = model.corrector_measure([])(folder, VDD, 0.45, {176, 160, 173, 172})
    finally:
        if saved is None:
            del sys.modules["corrector"]
        else:
            sys.modules["corrector"] = saved
    check(asked == [([176, 173, 172, 160], model.CLOCK_PERIODS, (0, 255))],
          f"codes in falling order, one run, codes 0 and 255 settled in full ({asked})")
    check_near(found[173], 0.573, 1e-12, "duty of the corrector's run")
    check(clocks == {}, "no clocks of codes that may end early")
    asked.clear()
    sys.modules["corrector"] = Corrector
    try:
        found_ends, clocks = model.corrector_measure([])(folder, VDD, 0.45, {255, 160, 0})
    finally:
        if saved is None:
            del sys.modules["corrector"]
        else:
            sys.modules["corrector"] = saved
    check([codes for codes, _, _ in asked] == [[255], [255], [160, 0], [0]],
          f"codes 0 and 255 each held twice in one falling run ({asked})")
    check(set(clocks) == {0, 255} and clocks[255][0][0] == 2.0 and clocks[0][0][0] == 4.0,
          "the clocks of codes 0 and 255 from their second holds")
    check_near(found_ends[255], 0.655, 1e-12, "code 255's duty from its first hold")
    check_near(found_ends[0], 0.400, 1e-12, "code 0's duty from its first hold")
    provisional = ["corrector"]
    line, none = model.corrector_measure(provisional)(folder, VDD, 0.45, [0, 255, 51])
    check_near(line[0], 0.30, 1e-12, "provisional duty at code 0")
    check_near(line[255], 0.70, 1e-12, "provisional duty at code 255")
    check_near(line[51], 0.38, 1e-12, "provisional duty at code 51")
    check(provisional == ["corrector"] and none == {}, "provisional list left as given, no clocks")


def falling_gain(code, low):
    """A corrector from low to low + 0.3 whose gain falls with code, as the delay of a current-starved stage does."""
    return low + 0.30 * (1 - math.exp(-code / 150)) / (1 - math.exp(-255 / 150))


def test_corrector_table(folder):
    if not (ROOT / "build/model/link").exists():
        check(False, "build/model/link is not built")
        return
    model.LINK = ROOT / "build/model/link"
    saved = model.corrector_measure
    try:
        # 50% below code 128 with the first curve, above it with the second
        for low in (0.30, 0.26):
            corrector_table_case(folder, lambda code: falling_gain(code, low), f"from {low:.2f}")
    finally:
        model.corrector_measure = saved


def corrector_table_case(folder, curve_duty, case):
    detector = {"tau1_ns": 8.0, "tau2_ns": 19.0, "ripple_mv": -0.3, "offset_mv_swap0": 0.2, "offset_mv_swap1": -0.1}
    runs = []

    def measure(run, vdd, input_duty, codes):
        runs.append(sorted(codes))
        return {code: curve_duty(code) for code in codes}, {}

    model.corrector_measure = lambda provisional: measure
    table, parameters, _, count = model.corrector_table(folder, VDD, detector, 1.4e-6, 0.0, [])
    check(runs[0] == sorted(model.CORRECTOR_START), f"the first run takes the starting codes, {case}")
    check(count == len(runs) and count <= 3, f"corrector runs ({len(runs)}) counted and at most 3, {case}")
    check(len(set(code for codes in runs for code in codes)) == sum(len(codes) for codes in runs),
          f"no code simulated twice, {case}")

    # the search on the table strobes only codes in it, and applies what it applies on the whole curve
    strobed, applied = model.searched(folder, VDD, table, detector, 1.4e-6, 0.0, "check_table")
    check(strobed | {applied} <= set(table), f"every code that the search asks for is in the table, {case}")
    whole = {code: curve_duty(code) for code in range(256)}
    model.write_parameters(folder / "whole.txt", VDD, whole, detector, 1.4e-6, 0.0)
    figures, _ = model.link(folder, "whole", ["calibrate", "--parameters", str(folder / "whole.txt")])
    applied, _ = model.link(folder, "table", ["calibrate", "--parameters", str(parameters)])
    check(applied["dcc_code"] == figures["dcc_code"], f"applied code {applied['dcc_code']:.0f} as on the whole "
                                                      f"curve ({figures['dcc_code']:.0f}), {case}")
    flip = min(code for code in range(256) if curve_duty(code) > 0.5)
    check(abs(figures["dcc_code"] - flip) <= 1, f"applied code near the curve's 50% at code {flip}, {case}")

    # a first table from an earlier run of the start codes is taken as it is
    runs.clear()
    first = {code: curve_duty(code) for code in model.CORRECTOR_START}
    given, _, _, _ = model.corrector_table(folder, VDD, detector, 1.4e-6, 0.0, [], first=first)
    check(given == table and sorted(model.CORRECTOR_START) not in runs, f"the first table given, not simulated again, "
                                                                      f"{case}")

    # a measurement that drops a code fails
    def short(run, vdd, input_duty, codes):
        return {code: curve_duty(code) for code in sorted(codes)[:-1]}, {}

    model.corrector_measure = lambda provisional: short
    check_fails(lambda: model.corrector_table(folder, VDD, detector, 1.4e-6, 0.0, []),
                f"a code left unmeasured, {case}")


def test_corrector_rounds(folder):
    detector = {"tau1_ns": 8.0, "tau2_ns": 19.0, "ripple_mv": -0.3, "offset_mv_swap0": 0.2, "offset_mv_swap1": -0.1}

    # scripted searches: the first applies 174 and misses 173, which its neighbours bring in
    answers = [({128, 160, 168, 172, 174, 176, 192}, 174), ({128, 160, 168, 172, 173, 174, 176, 192}, 173)]
    runs = []
    saved = model.searched, model.corrector_measure
    model.searched = lambda *arguments: answers[min(len(runs), len(answers)) - 1]
    model.corrector_measure = lambda provisional: lambda run, vdd, input_duty, codes: (
        runs.append(sorted(codes)) or ({code: 0.3 + code / 1000 for code in codes}, {}))
    try:
        table, _, _, count = model.corrector_table(folder, VDD, detector, 1.4e-6, 0.0, [])
        check(count == 2, f"two corrector runs ({count})")
        check(runs[1:] == [[168, 172, 173, 174, 175]], f"the second run adds the applied code's neighbours {runs[1:]}")

        # neighbours outside 0 to 255 are left out
        runs.clear()
        answers[:] = [({128, 192, 224, 240, 248, 252, 254, 255}, 255), ({128, 192, 224, 240, 248, 252, 254, 255}, 255)]
        model.corrector_table(folder, VDD, detector, 1.4e-6, 0.0, [])
        check(runs[1:] == [[224, 240, 248, 252, 254]], f"no code above 255 ({runs[1:]})")
        runs.clear()
        answers[:] = [({128, 64, 32, 16, 8, 4, 2, 1}, 0), ({128, 64, 32, 16, 8, 4, 2, 1}, 0)]
        model.corrector_table(folder, VDD, detector, 1.4e-6, 0.0, [])
        check(runs[1:] == [[1, 2, 4, 8, 16, 32, 64]], f"no code below 0 ({runs[1:]})")
    finally:
        model.searched, model.corrector_measure = saved


def path_rows(even_odd, pad_even_odd, delay, offset, polarity=1, stop=12e-9):
    """(time, ckp, main, pad, bias_ok) rows: ckp at 50% from 0.2 ns, main a 1010 stream from STREAM_START (0101
    with polarity -1) whose even intervals are even_odd longer than its odd ones, the pad main's copy delay later,
    its even intervals pad_even_odd longer, offset by offset."""
    ui = model.UI
    falls = [0.2e-9 + ui + k * 2 * ui for k in range(40)]
    starts = []
    for fall in falls:
        if fall + 60e-12 > model.STREAM_START:
            starts += [fall + 60e-12 - even_odd / 4, fall + 60e-12 + ui + even_odd / 4]
    pad_starts = [time + delay + (-1 if index % 2 == 0 else 1) * (pad_even_odd - even_odd) / 4
                  for index, time in enumerate(starts)]

    def square(time, edges, low, high):
        level = 0
        for edge in edges:
            if time >= edge + 20e-12:
                level ^= 1
            elif time > edge - 20e-12:
                part = (time - edge + 20e-12) / 40e-12
                return low + (high - low) * (part if level == 0 else 1 - part)
        return high if level else low

    ckp_edges = sorted([0.2e-9 + k * ui for k in range(80)])
    rows = []
    for index in range(round(stop / 2e-12)):
        time = index * 2e-12
        main = square(time, starts, 0, VDD)
        rows.append((time, square(time, ckp_edges, 0, VDD), main if polarity > 0 else VDD - main,
                     polarity * square(time, pad_starts, -0.2, 0.2) + offset, VDD))
    return rows


def test_path_even_odd():
    rows = path_rows(6e-12, 10e-12, 530e-12, 0.0)
    delay = model.path_delay(rows, VDD)
    check_near(delay, 530e-12, 3e-12, f"path delay longer than a unit interval ({delay * 1e12:.1f} ps)")
    found = model.window_even_odd(rows, VDD, delay, 6e-9, 10.8e-9)
    check_near(found["main"], 6e-12, 0.3e-12, f"main's even less odd ({found['main'] * 1e12:.2f} ps)")
    check_near(found["pad"], 10e-12, 0.3e-12, f"the pad's even less odd ({found['pad'] * 1e12:.2f} ps)")

    # at zero, an offset of 15 mV would move each crossing by 1.5 ps on these edges, and each polarity by 6 ps
    shifted = [model.window_even_odd(path_rows(6e-12, 10e-12, 530e-12, 0.015, polarity), VDD, delay, 6e-9, 10.8e-9)
               for polarity in (1, -1)]
    check_near(shifted[0]["pad"], 10e-12, 0.3e-12, f"level offset, 1010 ({shifted[0]['pad'] * 1e12:.2f} ps)")
    check_near(shifted[1]["pad"], 10e-12, 0.3e-12, f"level offset, 0101 ({shifted[1]['pad'] * 1e12:.2f} ps)")
    check_near(model.middle_level([(row[0], row[3]) for row in path_rows(20e-12, 40e-12, 530e-12, 0.015)
                                   if 6e-9 <= row[0] < 10.8e-9]), 0.015, 1e-4, "the pad's middle level")
    check_near(shifted[1]["main"], 6e-12, 0.3e-12, f"main of the other polarity ({shifted[1]['main'] * 1e12:.2f} ps)")
    other = model.window_even_odd(path_rows(-6e-12, -3e-12, 530e-12, 0.0), VDD, delay, 6e-9, 10.8e-9)
    check_near(other["main"], -6e-12, 0.3e-12, f"main's even less odd of the other sign ({other['main'] * 1e12:.2f} ps)")
    check_near(other["pad"], -3e-12, 0.5e-12, f"the pad's of the other sign ({other['pad'] * 1e12:.2f} ps)")
    check_fails(lambda: model.window_even_odd(rows, VDD, delay + model.UI / 2, 6e-9, 10.8e-9),
                "pad crossings with no main crossing a delay before them")
    check_fails(lambda: model.window_even_odd(rows, VDD, delay, 11.99e-9, 12.0e-9), "a window with too few points")
    check_fails(lambda: model.path_delay([(row[0], row[1], 0.0, 0.0, VDD) for row in rows], VDD),
                "a stream that never starts")


def test_no_bias(folder):
    """Where bias_ok never rises, the corrector, the detector and the path are not simulated, and the table and
    the detector are the provisional ones, each named."""
    if not (ROOT / "build/model/link").exists():
        check(False, "build/model/link is not built")
        return
    model.LINK = ROOT / "build/model/link"
    saved = {name: getattr(model, name) for name in ("driver_responses", "startup_delay", "path_even_odd",
                                                      "corrector_measure")}
    asked = []

    def responses(run, corner, vdd, line):
        asked.append(line)
        return {"grid": [0.0, 1e-9], "main_rise": [0.0, 1e-3], "main_fall": [0.0, -1e-3], "post_rise": [0.0, -1e-3],
                "post_fall": [0.0, 1e-3], "main_low": 0.0, "post_low": 0.0, "far_step_mv": 62.0, "bias_ok_low": True}

    def measure(provisional):
        check("corrector" in provisional, "the corrector named provisional before its table is made")
        return saved["corrector_measure"](provisional)

    def no_path(*_):
        check(False, "the path simulated with no bias_ok")
        return 0.0, {}

    try:
        model.driver_responses = responses
        model.startup_delay = lambda run, vdd, provisional: None
        model.path_even_odd = no_path
        model.corrector_measure = measure
        found = model.simulated(folder, "test", VDD, [], estimate=True)
    finally:
        for name, value in saved.items():
            setattr(model, name, value)
    check(asked == ["line_14db"], "only the 14 dB line's edges with no bias_ok")
    check({"corrector", "detector", "path_even_odd"} <= set(found["provisional"]),
          f"corrector, detector and path provisional ({found['provisional']})")
    check(found["far_step_18db_mv"] is None and found["startup_s"] is None, "no 18 dB line and no start-up delay")
    check(any(note.startswith("corrector: not simulated") for note in found["notes"]), "the corrector's note")
    check(found["corrector"][128] == model.PROVISIONAL["corrector_duty_code0"]
          + (model.PROVISIONAL["corrector_duty_code255"] - model.PROVISIONAL["corrector_duty_code0"]) * 128 / 255,
          "the provisional table at the reset code")


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        os.environ.setdefault("SIGNOFF_HEADER", str(folder / "header.spice"))
        os.environ.setdefault("SIGNOFF_NETLIST", str(folder / "cells.spice"))
        guarded("driver responses", lambda: test_driver_responses(folder))
        guarded("driver failures", lambda: test_driver_failures(folder))
        guarded("gain under PRBS", lambda: test_activity(folder))
        guarded("settled driver's nodesets", lambda: test_settled_nodesets(folder))
        guarded("tail extension", test_extended)
        guarded("parameters", lambda: test_parameters(folder))
        guarded("bias_ok notes", test_bias_ok_notes)
        guarded("corrector measure", lambda: test_corrector_measure(folder))
        guarded("corrector table", lambda: test_corrector_table(folder))
        guarded("corrector runs", lambda: test_corrector_rounds(folder))
        guarded("link output", lambda: test_link_output(folder))
        guarded("path even-odd", test_path_even_odd)
        guarded("no bias_ok", lambda: test_no_bias(folder))
    return summary()


if __name__ == "__main__":
    sys.exit(main())
