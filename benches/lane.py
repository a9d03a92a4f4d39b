"""Transistor lane: bytes through the serialiser, driver, pads and the 14 dB line, bits checked at the far end."""

import argparse
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import (LINE_GMIN, ROOT, columns, cpu_seconds, driver_settled, fail, falling_edges,  # noqa: E402
                    includes, nodeset_lines, phase, prbs7, rising_edges, simulate, solution, table,
                    unit_interval_errors)

UI = 400e-12
PERIOD = 2 * UI
INPUT_DUTY = 0.45
EDGE = 40e-12

# codes while the model does not set them
DCC_CODE = 128
FFE_CODE = 9

# reset and launch timing
RESET_RELEASE = 3.05e-9
WORD_PERIOD = 8 * UI
LAUNCH_DELAY = 200e-12

# The line's pulse response with de-emphasis falls below 0.5% of its main cursor 16 UI after it. A bit's far-end
# sample and the same bit's 127 UI later differ by 33 mV at the first bit and by no more than the even-odd spread,
# about 5 mV, from the twentieth on, so 127 bits are compared after 24 skipped ones. The latency from launch to the
# far end is 35.5 to 36.5 UI at the three corners, and the margin leaves 3 UI over that.
SKIP_BITS = 24
COMPARED_BITS = 127
MAX_LATENCY_BITS = 64
MEASURE_BYTES = math.ceil((SKIP_BITS + COMPARED_BITS + 1) / 8)
LATENCY_MARGIN = 38 * UI
ENERGY_SETTLE = 10e-9

# the pad's crossings are timed once the serialiser's first bits, launched low, have gone by
PAD_SKIP_BITS = 16

# The step is bound by the clock path's timing, not by the truncation error. Against a 2 ps run the crossings of ckp
# and ckn move by 3.2 to 4.3 ps at a 10 ps step, 4.9 to 9.0 ps at 15 ps and 8 to 19 ps at 20 ps. At 15 ps the
# far-end eye at tt is within 0.2 mV and 0.005 UI of the 10 ps run, for a fifth less CPU. The pad's even-odd needs the
# finer step: at tt it read 3.44 ps at 15 ps and 0.89 ps at 5 ps, against 0.86 ps from the duty bench at 10 ps.
TRANSIENT = "10p {stop:.4e} 0 {step:.3g}"
LARGEST_STEP = 15e-12

# each block group of the lane on its own supply, for the energy by block
BLOCK_SUPPLIES = ["input", "corrector", "divider", "select", "bridge", "replica", "detector"]

LOGIC_BYTES = ROOT / "build/logic/logic_bytes"
MODEL = ROOT / "benches/model.py"
LEVELS = ["ip/clocking.sp", "ip/serialiser.sp", "ip/driver.sp", "ip/lane.sp", "channel/line_14db.sp"]
CODE_PINS = " ".join(f"code{bit}_pin" for bit in range(7, -1, -1))
SELECT_PINS = " ".join(f"sel{bit}_pin" for bit in range(5))
BYTE_PINS = " ".join(f"b{bit}" for bit in range(8))
LANE_SUPPLIES = " ".join(f"vdd_{name}" for name in BLOCK_SUPPLIES)
FAR_END = [
    "xline padp padn farp farn line_14db",
    "xfarp farp farp_core vdd_far 0 pad",
    "xfarn farn farn_core vdd_far 0 pad",
    "rterm farp_core farn_core 100",
]


def supplies(vdd):
    return [
        "* supplies: the lane's blocks, the logic's buffers, the far end",
        *[f"v{name} vdd_{name} 0 {vdd}" for name in BLOCK_SUPPLIES],
        f"vlogic vdd_logic 0 {vdd}",
        f"vfar vdd_far 0 {vdd}",
    ]


def clock_sources(vdd, dcc_code):
    high = (INPUT_DUTY * PERIOD) - EDGE
    return [
        "* bench clock through 50 ohm and a pad",
        f"vclock clock_source 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {high:.4e} {PERIOD})",
        "rclock clock_source ck_pad 50",
        "cclock ck_pad 0 150f",
        "",
        "* reset and codes from the logic",
        f"vreset reset_source 0 pwl(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + EDGE} 0)",
        "xreset rst reset_source vdd_logic 0 sg13g2_buf_1",
        *[f"vcode{bit} code{bit}_pin 0 {vdd * ((dcc_code >> bit) & 1):g}" for bit in range(8)],
        "xlogicclock c312p 0 cparasitic c=24f $ the clock pins of the logic's eight launch flip-flops",
        "",
        "* detector idle after calibration, its output into a logic input",
        "vidle idle_source 0 0",
        "xswap swap idle_source vdd_logic 0 sg13g2_buf_1",
        "xstrobe strobe idle_source vdd_logic 0 sg13g2_buf_1",
        "xdetectorload det_logic det_out vdd_logic 0 sg13g2_buf_1",
    ]


def select_sources(vdd, ffe_code):
    return [
        "xenable en vdd_logic vdd_logic 0 sg13g2_buf_1",
        *[f"vsel{bit} sel{bit}_pin 0 {vdd * ((ffe_code >> bit) & 1):g}" for bit in range(5)],
    ]


def byte_changes(bytes_sent, first_edge):
    """The times at which the logic's outputs change, as its flip-flops launch each byte on a rising edge of c312p,
    the first byte on the first edge after reset."""
    return [first_edge + index * WORD_PERIOD + LAUNCH_DELAY for index in range(len(bytes_sent))]


def data_sources(bytes_sent, first_edge, vdd):
    """Each bit of the byte sequence through a kit buffer, as the logic drives the 8:4 inputs, low until the first
    byte is launched.

    What the lane sends before the first byte stays in the far-end samples for longer than the bits skipped, since
    the line's pulse response keeps 6.8% of its main cursor beyond 24 UI: a start with the serialiser's latches high
    moved every compared sample by 3 to 10 mV. The bytes are low before the first launch, as the logic's reset
    leaves them."""
    lines = []
    changes = byte_changes(bytes_sent, first_edge)
    for bit in range(8):
        points = [(0.0, 0)]
        for index, change in enumerate(changes):
            before = bytes_sent[index - 1][bit] if index else 0
            if bytes_sent[index][bit] != before:
                points += [(change, before), (change + EDGE, bytes_sent[index][bit])]
        pwl = " ".join(f"{time:.4e} {value * vdd:g}" for time, value in points)
        source = f"pwl({pwl})" if len(points) > 1 else f"{points[0][1] * vdd:g}"
        lines += [f"vbyte{bit} byte{bit} 0 {source}", f"xbuffer{bit} b{bit} byte{bit} vdd_logic 0 sg13g2_buf_1"]
    return lines


def initial_solution(log):
    """The node voltages of a transient's operating point, from the table ngspice prints before it starts."""
    found = {}
    lines = [line.strip() for line in log.split("\n")]
    if "Initial Transient Solution" not in lines:
        fail("the clock path's log holds no initial transient solution")
    start = lines.index("Initial Transient Solution")
    header = [index for index in range(start, len(lines)) if lines[index].split()[:2] == ["Node", "Voltage"]]
    if not header:
        fail("the clock path's initial transient solution has no table of node voltages")
    for line in lines[header[0] + 2:]:
        words = line.split()
        if not words:
            break
        if len(words) != 2:
            fail(f"the initial transient solution holds a line that is not a node and a voltage: {line[:60]}")
        if "#" in words[0]:
            continue
        try:
            voltage = float(words[1])
        except ValueError:
            fail(f"the initial transient solution gives {words[0]} = {words[1]}")
        if not math.isfinite(voltage):
            fail(f"the initial transient solution gives {words[0]} = {words[1]}")
        found[words[0]] = voltage
    return found


def clock_path(run, corner, vdd, dcc_code):
    """The divider's phase after reset, from a short run of the clock path and the serialiser alone with the 8:4
    inputs low, and the operating point that run starts from."""
    log = simulate(run, "phase", clock_deck(corner, vdd, dcc_code))
    edges = [edge for edge in rising_edges(columns(run / "phase.txt"), vdd / 2) if edge > RESET_RELEASE]
    if not edges:
        fail("c312p never rose after reset in the clock path's run")
    held = initial_solution(log)
    for net in ("xlane.main", "xlane.post", "xlane.xclocking.xdivider.quarter"):
        if net not in held:
            fail(f"the clock path's operating point names no {net}")
        if held[net] > 0.1 * vdd:
            fail(f"the clock path starts with {net} at {held[net]:.3f} V, not low as its inputs and reset hold it")
    return edges[0], held


def clock_deck(corner, vdd, dcc_code):
    stop = RESET_RELEASE + WORD_PERIOD + 1e-9
    return "\n".join([
        f"* clock path at {corner}",
        *includes(["ip/clocking.sp", "ip/serialiser.sp"], stdcells=True),
        f".subckt lane_clock ck_pad rst {BYTE_PINS} {CODE_PINS.replace('_pin', '')} swap strobe det_out c312p",
        "+ vdd_input vdd_corrector vdd_divider vdd_detector vss",
        "xclocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n",
        "+ vdd_input vdd_corrector vdd_divider vss clocking",
        "xdetector ckp ckn swap strobe det_out vdd_detector vss duty_detector",
        f"xserialiser {BYTE_PINS} ckp ckn c625p c625n c312p c312n main post vdd_divider vss serialiser",
        "xmain main vss cparasitic c=25f $ the five selects and their feed",
        "xpost post vss cparasitic c=25f",
        ".ends lane_clock",
        *supplies(vdd),
        *clock_sources(vdd, dcc_code),
        *data_sources([], 0.0, vdd),
        f"xlane ck_pad rst {BYTE_PINS} {CODE_PINS} swap strobe det_out c312p",
        "+ vdd_input vdd_corrector vdd_divider vdd_detector 0 lane_clock",
        "",
        "* Gmin stepping fails here at tt and leaves held latches high at ss and ff. Source stepping alone converges",
        "* in about 200 iterations at every corner with every latch low.",
        ".option gminsteps=0",
        f".tran {TRANSIENT.format(stop=stop, step=LARGEST_STEP)}",
        ".control",
        "run",
        "wrdata phase.txt v(c312p)",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def driver_path(run, corner, vdd, ffe_code, main, post):
    """The driver, the line and the far end settled alone, main and post held where the serialiser leaves them, its
    search started from the driver settled from en low under the same inputs."""
    hints = nodeset_lines(driver_settled(run, "driver_lane_settled", vdd, main, post, ffe_code), prefix="xlane.")
    simulate(run, "driver_settled", "\n".join([
        f"* driver and line at {corner}",
        *includes(["ip/driver.sp", "channel/line_14db.sp"], stdcells=True),
        f".subckt lane_driver en {SELECT_PINS.replace('_pin', '')} padp padn bias_ok vdd_select vdd_bridge vdd_replica vss",
        f"vmain main vss {main:.6g}",
        f"vpost post vss {post:.6g}",
        "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd_select vdd_bridge vdd_replica vss driver",
        ".ends lane_driver",
        *supplies(vdd),
        *select_sources(vdd, ffe_code),
        f"xlane en {SELECT_PINS} padp padn bias_ok vdd_select vdd_bridge vdd_replica 0 lane_driver",
        *FAR_END,
        *hints,
        ".control",
        f"option gmin={LINE_GMIN:g}",
        "op",
        "print all > driver_settled.txt",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n")
    held = solution(run / "driver_settled.txt")
    for net in ("xlane.xdriver.ct", "xlane.xdriver.von_n", "farp_core"):
        if net not in held:
            fail(f"the driver's operating point names no {net}")
    return held


def deck(corner, vdd, codes, bytes_sent, first_edge, stop, start, step=LARGEST_STEP):
    ffe_code, dcc_code = codes
    return "\n".join([
        f"* transistor lane at {corner}",
        *includes(LEVELS, stdcells=True),
        "",
        *supplies(vdd),
        "",
        *clock_sources(vdd, dcc_code),
        *select_sources(vdd, ffe_code),
        "",
        "* bytes launched on c312p as the logic would",
        *data_sources(bytes_sent, first_edge, vdd),
        "",
        f"xlane ck_pad rst en {BYTE_PINS} {CODE_PINS} {SELECT_PINS} swap strobe padp padn bias_ok det_out c312p",
        f"+ {LANE_SUPPLIES} 0 lane",
        "",
        "* line, far-end pads and termination",
        *FAR_END,
        "",
        "* the clock path's and the driver's own operating points as the start of the lane's",
        "* nodesets, not initial conditions: held nodes left the line's delay sections with another wave, and the far",
        "* end sat 36 mV off its operating point for the line's delay, which moved the compared samples by 1 to 2 mV",
        *[f".nodeset v({node})={value:.10g}" for node, value in start.items()],
        f".option gmin={LINE_GMIN:g}",
        "",
        ".save v(farp_core) v(farn_core) v(padp) v(padn) v(c312p) v(bias_ok) "
        + " ".join(f"v{name}#branch" for name in BLOCK_SUPPLIES),
        f".tran {TRANSIENT.format(stop=stop, step=step)}",
        ".control",
        "run",
        "wrdata far.txt v(farp_core)-v(farn_core)",
        "wrdata pad.txt v(padp)-v(padn)",
        "wrdata supply.txt " + " ".join(f"i(v{name})" for name in BLOCK_SUPPLIES),
        "wrdata launch.txt v(c312p)",
        "wrdata bias.txt v(bias_ok)",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def energy_per_bit(rows, vdd, start, stop):
    if rows[0][0] > start or rows[-1][0] < stop:
        fail("the supply current does not cover the energy window")

    def current(time, t0, i0, t1, i1):
        return i0 + (i1 - i0) * (time - t0) / (t1 - t0)

    total = 0.0
    for (t0, i0), (t1, i1) in zip(rows, rows[1:]):
        low, high = max(t0, start), min(t1, stop)
        if high > low:
            total += -0.5 * (current(low, t0, i0, t1, i1) + current(high, t0, i0, t1, i1)) * (high - low)
    return total * vdd / ((stop - start) / UI)


def logic_bytes(count):
    """The first count bytes that the logic hands the 8:4 stage in PRBS mode, b0 first."""
    if not LOGIC_BYTES.exists():
        fail(f"{LOGIC_BYTES} is not built, so the lane has no bytes from the logic")
    done = subprocess.run([str(LOGIC_BYTES), str(count)], capture_output=True, text=True)
    if done.returncode:
        fail(f"{LOGIC_BYTES} failed: {done.stderr.strip()[:200]}")
    found = done.stdout.split()
    if len(found) != count or any(len(word) != 8 or set(word) - {"0", "1"} for word in found):
        fail(f"{LOGIC_BYTES} did not print {count} bytes of eight 0s and 1s")
    return [[int(bit) for bit in word] for word in found]


def load_model():
    if not MODEL.exists():
        fail(f"{MODEL} does not exist, so the lane has no codes from the model")
    specification = importlib.util.spec_from_file_location("model_bench", MODEL)
    model = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(model)
    for name in ("train", "report", "predict"):
        if not callable(getattr(model, name, None)):
            fail(f"{MODEL} has no function {name}")
    return model


def lane_inputs(run, corner, vdd, count, model):
    """The de-emphasis and corrector codes and the bytes the lane runs with: the model's trained codes and the
    logic's bytes where the model is asked for, otherwise the fixed codes and the bench's own PRBS7. With the model,
    also its training figures; None for the codes where its training ended in the bias time-out."""
    if model is None:
        bits = prbs7(8 * count)
        return FFE_CODE, DCC_CODE, [bits[8 * index:8 * index + 8] for index in range(count)], None
    bytes_sent = logic_bytes(count)
    trained = model.train(run, corner, vdd)
    if not isinstance(trained, dict):
        fail("the model's training gave no figures")
    if trained.get("bias_timeout") == 1:
        return None, None, bytes_sent, trained
    codes = []
    for name, top in (("ffe_code", 31), ("dcc_code", 255)):
        code = trained.get(name)
        if not isinstance(code, int) or not 0 <= code <= top:
            fail(f"the model's training gave {name} = {code!r}")
        codes.append(code)
    return codes[0], codes[1], bytes_sent, trained


def pad_timing(run, vdd, first, stop):
    """Even-odd and high less low unit interval at the near-end pad from the lane's own PRBS crossings, after the
    first bits have left the serialiser."""
    found = unit_interval_errors(columns(run / "pad.txt"), UI, first, first + PAD_SKIP_BITS * UI, stop)
    return {"pad_even_odd_ps": abs(found["even_odd"]) * 1e12, "pad_even_odd_signed_ps": found["even_odd"] * 1e12,
            "pad_pwd_ps": abs(found["high_low"]) * 1e12, "pad_pwd_signed_ps": found["high_low"] * 1e12,
            "pad_crossings": found["crossings"]}


def block_energies(rows, vdd, start, stop):
    """Energy per bit of each block group's supply, in the order of BLOCK_SUPPLIES."""
    if len(rows[0]) != len(BLOCK_SUPPLIES) + 1:
        fail(f"the supply file holds {len(rows[0]) - 1} currents, not {len(BLOCK_SUPPLIES)}")
    return {name: energy_per_bit([(row[0], row[1 + index]) for row in rows], vdd, start, stop)
            for index, name in enumerate(BLOCK_SUPPLIES)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true",
                        help="train the model first, run at its codes with the logic's bytes and compare the eyes")
    parser.add_argument("--largest-step", type=float, default=LARGEST_STEP,
                        help="the transistor lane's largest time step in seconds")
    arguments = parser.parse_args()
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    model = load_model() if arguments.model else None
    count = MEASURE_BYTES + math.ceil(LATENCY_MARGIN / WORD_PERIOD) + 1
    with phase("model"):
        ffe_code, dcc_code, bytes_sent, trained = lane_inputs(run, corner, vdd, count, model)
    if trained is not None:
        for line in model.report(run, corner, vdd):
            print(line)
    if ffe_code is None:
        print("lane: not run, because the model's training ended in the bias time-out and the logic never starts "
              "the link")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return

    # operating points of the blocks that converge alone, then the lane from them
    with phase("lane clock path"):
        first_edge, clock_held = clock_path(run, corner, vdd, dcc_code)
    stop = float(f"{first_edge + MEASURE_BYTES * WORD_PERIOD + LATENCY_MARGIN:.4e}")
    bits = [bit for byte in bytes_sent for bit in byte]
    covered = math.floor((stop - first_edge) / UI) - 1
    (run / "sent.txt").write_text("".join(map(str, bits[:covered])) + "\n")
    with phase("lane driver"):
        driver_held = driver_path(run, corner, vdd, ffe_code, clock_held["xlane.main"], clock_held["xlane.post"])
    with phase("lane transistors"):
        simulate(run, "lane", deck(corner, vdd, (ffe_code, dcc_code), bytes_sent, first_edge, stop,
                                   {**clock_held, **driver_held}, arguments.largest_step))

    # the 8:4 stage captures on the falling edge of c312p, which must lie clear of every change of the bytes
    launch = columns(run / "launch.txt")
    edges = [edge for edge in rising_edges(launch, vdd / 2) if edge > RESET_RELEASE]
    captures = [edge for edge in falling_edges(launch, vdd / 2) if edge > RESET_RELEASE]
    if len(edges) < MEASURE_BYTES or len(captures) < MEASURE_BYTES:
        fail(f"c312p rose {len(edges)} times after reset, fewer than {MEASURE_BYTES} bytes need")
    if abs(edges[0] - first_edge) > 0.25 * WORD_PERIOD:
        fail(f"the first c312p edge after reset is at {edges[0] * 1e9:.3f} ns, not near {first_edge * 1e9:.3f} ns")
    closest = min(abs(capture - change) for capture in captures for change in byte_changes(bytes_sent, first_edge))
    if closest < 0.25 * WORD_PERIOD:
        fail(f"a falling edge of c312p lies {closest * 1e12:.0f} ps from a change of the bytes; "
             "the launch phase is wrong")

    bias = columns(run / "bias.txt")
    if min(value for time, value in bias if time > first_edge) < vdd / 2:
        fail("bias_ok is low during the run")

    measure = subprocess.run([str(ROOT / "build/model/lane_measure"), "--wave", str(run / "far.txt"),
                              "--bits", str(run / "sent.txt"), "--ui", repr(UI), "--first", repr(edges[0]),
                              "--skip", str(SKIP_BITS), "--max-latency-ui", str(MAX_LATENCY_BITS)],
                             capture_output=True, text=True)
    (run / "measure.log").write_text(measure.stdout + measure.stderr)
    if measure.returncode:
        fail(f"lane_measure failed: {measure.stderr.strip()}")
    figures = dict(line.split(" = ") for line in measure.stdout.strip().split("\n"))

    energies = block_energies(table(run / "supply.txt", len(BLOCK_SUPPLIES)), vdd, first_edge + ENERGY_SETTLE, stop)
    for name in ("bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "latency_ui"):
        print(f"{name} = {figures[name]}")
    print(f"energy_pj_per_bit = {sum(energies.values()) * 1e12:.4f}")
    for name, energy in energies.items():
        print(f"energy_{name}_pj_per_bit = {energy * 1e12:.4f}")
    for name, value in pad_timing(run, vdd, edges[0], stop).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"ffe_code = {ffe_code}")
    print(f"dcc_code = {dcc_code}")

    if model is not None:
        with phase("lane prediction"):
            predicted = model.predict(run, corner, vdd, bits[:covered], ffe_code, dcc_code, edges[0])
        lane_height = float(figures["eye_height_mv"])
        if not lane_height > 0:
            fail(f"the lane's eye height is {lane_height} mV, so the model can't be compared with it")
        print(f"model_eye_height_mv = {predicted['height_mv']}")
        print(f"model_error_pct = {100 * abs(float(predicted['height_mv']) - lane_height) / lane_height:.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
