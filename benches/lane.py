"""Transistor lane: PRBS7 bytes through the serialiser, driver, pads and the 14 dB line, bits checked at the far end."""

import math
import os
import pathlib
import subprocess
import sys

UI = 400e-12
PERIOD = 2 * UI
INPUT_DUTY = 0.45
EDGE = 40e-12

# fixed codes until the logic trains them on the model
DCC_CODE = 128
FFE_CODE = 9

# reset and launch timing
RESET_RELEASE = 3.05e-9
WORD_PERIOD = 8 * UI
SKIP_BITS = 24
MAX_LATENCY_BITS = 64
MEASURE_BYTES = 24
LATENCY_MARGIN = 16e-9
ENERGY_SETTLE = 10e-9

ROOT = pathlib.Path.cwd()
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
LEVELS = ["ip/clocking.sp", "ip/serialiser.sp", "ip/driver.sp", "ip/lane.sp", "channel/line_14db.sp"]
LAUNCH_LOAD = [f"xload{bit} load{bit} load_n{bit} c312p 0 vdd_logic vdd_logic 0 sg13g2_dfrbp_1" for bit in range(8)]
FAR_END = [
    "xline padp padn farp farn line_14db",
    "xfarp farp farp_core vdd_far 0 pad",
    "xfarn farn farn_core vdd_far 0 pad",
    "rterm farp_core farn_core 100",
]
SETTLED_NETS = ("padp", "padn", "farp", "farn", "farp_core", "farn_core")


def fail(message):
    print(f"lane: {message}", file=sys.stderr)
    sys.exit(1)


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def clock_sources(vdd):
    high = (INPUT_DUTY * PERIOD) - EDGE
    return [
        "* bench clock through 50 ohm and a pad",
        f"vclock clock_source 0 pulse(0 {vdd} 0.2n {EDGE} {EDGE} {high:.4e} {PERIOD})",
        "rclock clock_source ck_pad 50",
        "cclock ck_pad 0 150f",
        "",
        "* reset and fixed codes from the logic",
        f"vreset reset_source 0 pwl(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + EDGE} 0)",
        "xreset rst reset_source vdd_logic 0 sg13g2_buf_1",
        *[f"vcode{bit} code{bit}_pin 0 {vdd * ((DCC_CODE >> bit) & 1):g}" for bit in range(8)],
    ]


def includes(levels):
    found = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return found + [f'.include "{ROOT / path}"' for path in levels] + [f'.include "{STDCELLS}"']


def simulate(run, name, text):
    (run / f"{name}.sp").write_text(text)
    with open(run / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    log = (run / f"{name}.log").read_text(errors="replace")
    if done.returncode or "Error" in log or "error:" in log or "aborted" in log:
        fail(f"ngspice failed, see {run / name}.log")


def operating_point(run, name, prefixes):
    """Node voltages of an operating point written by 'print all', as .ic lines for the nets under prefixes."""
    found = []
    for line in (run / f"{name}.txt").read_text().split("\n"):
        if " = " not in line:
            continue
        node, value = (word.strip() for word in line.split(" = ", 1))
        if "#" in node or not (node.startswith(prefixes) or node in SETTLED_NETS):
            continue
        if not math.isfinite(float(value)):
            fail(f"the operating point in {name}.txt gives {node} = {value}")
        found.append(f".ic v({node})={value}")
    for prefix in prefixes:
        if prefix.startswith("xlane.") and not any(line.startswith(f".ic v({prefix}") for line in found):
            fail(f"the operating point in {name}.txt names no net under {prefix}")
    return found


def clock_path(run, corner, vdd):
    """The divider's phase after reset, from a short run of the clock path and the serialiser alone."""
    code_pins = " ".join(f"code{bit}_pin" for bit in range(7, -1, -1))
    bytes_low = " ".join(["0"] * 8)
    simulate(run, "phase", "\n".join([
        f"* clock path at {corner}",
        *includes(["ip/clocking.sp", "ip/serialiser.sp"]),
        ".subckt lane_clock ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst c312p vdd vss",
        "xclocking ck_pad code7 code6 code5 code4 code3 code2 code1 code0 rst ckp ckn c625p c625n c312p c312n vdd vss clocking",
        f"xserialiser {bytes_low} ckp ckn c625p c625n c312p c312n main post vdd vss serialiser",
        "xmain main vss cparasitic c=25f",
        "xpost post vss cparasitic c=25f",
        ".ends lane_clock",
        f"vlane vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        *clock_sources(vdd),
        f"xlane ck_pad {code_pins} rst c312p vdd 0 lane_clock",
        *LAUNCH_LOAD,
        f".tran 2p {RESET_RELEASE + 2 * WORD_PERIOD:.4e} 0 10p",
        ".control",
        "run",
        "wrdata phase.txt v(c312p)",
        ".endc",
        ".end",
    ]) + "\n")
    edges = [edge for edge in rising_edges(columns(run / "phase.txt"), vdd / 2) if edge > RESET_RELEASE]
    if not edges:
        fail("c312p never rose after reset in the clock path's run")
    return edges[0]


def driver_path(run, corner, vdd):
    """The driver and the line settled alone, main and post held low.

    The whole lane's operating point does not always converge, because the serialiser's latches and the replica's
    loops are solved together. The driver converges alone, and its solution is held as initial conditions while
    the lane's operating point is found, then released for the transient."""
    select_pins = " ".join(f"sel{bit}_pin" for bit in range(5))
    simulate(run, "driver_settled", "\n".join([
        f"* driver and line at {corner}",
        *includes(["ip/driver.sp", "channel/line_14db.sp"]),
        ".subckt lane_driver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vss",
        "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vss driver",
        ".ends lane_driver",
        f"vlane vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        f"vfar vdd_far 0 {vdd}",
        "vmain main 0 0",
        "vpost post 0 0",
        "xenable en vdd_logic vdd_logic 0 sg13g2_buf_1",
        *[f"vsel{bit} sel{bit}_pin 0 {vdd * ((FFE_CODE >> bit) & 1):g}" for bit in range(5)],
        f"xlane main post {select_pins} en padp padn bias_ok vdd 0 lane_driver",
        *FAR_END,
        ".control",
        "op",
        "print all > driver_settled.txt",
        ".endc",
        ".end",
    ]) + "\n")
    return operating_point(run, "driver_settled", ("xlane.xdriver.", "xline.", "xfarp.", "xfarn."))


def data_sources(bytes_sent, first_edge, vdd):
    lines = []
    for bit in range(8):
        points = [(0.0, bytes_sent[0][bit])]
        for index in range(1, len(bytes_sent)):
            change = first_edge + (index - 0.5) * WORD_PERIOD
            points.append((change, bytes_sent[index - 1][bit]))
            points.append((change + EDGE, bytes_sent[index][bit]))
        pwl = " ".join(f"{time:.4e} {value * vdd:g}" for time, value in points)
        lines.append(f"vbyte{bit} byte{bit} 0 pwl({pwl})")
        lines.append(f"xlaunch{bit} launched{bit} launched_n{bit} c312p byte{bit} vdd_logic vdd_logic 0 sg13g2_dfrbp_1")
        lines.append(f"xbuffer{bit} b{bit} launched{bit} vdd_logic 0 sg13g2_buf_1")
    return lines


def deck(corner, vdd, bytes_sent, first_edge, stop, settled):
    code_pins = " ".join(f"code{bit}_pin" for bit in range(7, -1, -1))
    select_pins = " ".join(f"sel{bit}_pin" for bit in range(5))
    return "\n".join([
        f"* transistor lane at {corner}",
        *includes(LEVELS),
        "",
        "* supplies: the lane, the logic's buffers, the far end",
        f"vlane vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        f"vfar vdd_far 0 {vdd}",
        "",
        *clock_sources(vdd),
        "xenable en vdd_logic vdd_logic 0 sg13g2_buf_1",
        *[f"vsel{bit} sel{bit}_pin 0 {vdd * ((FFE_CODE >> bit) & 1):g}" for bit in range(5)],
        "",
        "* prbs7 bytes launched on c312p as the logic would",
        *data_sources(bytes_sent, first_edge, vdd),
        "",
        f"xlane ck_pad rst en b0 b1 b2 b3 b4 b5 b6 b7 {code_pins} {select_pins} padp padn bias_ok c312p vdd 0 lane",
        "",
        "* line, far-end pads and termination",
        *FAR_END,
        "",
        "* the driver and line held at their own operating point while the lane's is found",
        *settled,
        f".tran 2p {stop:.4e} 0 10p",
        ".control",
        "run",
        "wrdata far.txt v(farp_core)-v(farn_core)",
        "wrdata supply.txt i(vlane)",
        "wrdata launch.txt v(c312p)",
        "wrdata bias.txt v(bias_ok)",
        ".endc",
        ".end",
    ]) + "\n"


def columns(path):
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            fail(f"{path.name}: a row that is not a time and a value: {line.strip()[:60]}")
        if not (math.isfinite(time) and math.isfinite(value)) or rows and time <= rows[-1][0]:
            fail(f"{path.name}: a non-finite value or a time out of order at {line.strip()[:60]}")
        rows.append((time, value))
    if len(rows) < 2:
        fail(f"{path.name} holds no waveform")
    return rows


def rising_edges(rows, level):
    return [t0 + (t1 - t0) * (level - v0) / (v1 - v0) for (t0, v0), (t1, v1) in zip(rows, rows[1:]) if v0 < level <= v1]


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


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    first_edge = clock_path(run, corner, vdd)
    stop = float(f"{first_edge + MEASURE_BYTES * WORD_PERIOD + LATENCY_MARGIN:.4e}")
    count = math.ceil((stop - first_edge) / WORD_PERIOD) + 1
    bits = prbs7(8 * count)
    bytes_sent = [bits[8 * index:8 * index + 8] for index in range(count)]

    covered = math.floor((stop - first_edge) / UI) - 1
    (run / "sent.txt").write_text("".join(map(str, bits[:covered])) + "\n")
    settled = driver_path(run, corner, vdd)
    simulate(run, "lane", deck(corner, vdd, bytes_sent, first_edge, stop, settled))

    # the launch flip-flops must see settled data at every c312p edge
    edges = [edge for edge in rising_edges(columns(run / "launch.txt"), vdd / 2) if edge > RESET_RELEASE]
    if len(edges) < MEASURE_BYTES:
        fail(f"c312p rose {len(edges)} times after reset, fewer than {MEASURE_BYTES} bytes need")
    changes = [first_edge + (index - 0.5) * WORD_PERIOD for index in range(1, count)]
    closest = min(abs(edge - change) for edge in edges for change in changes)
    if closest < 0.25 * WORD_PERIOD:
        fail(f"a c312p edge lies {closest * 1e12:.0f} ps from a data change; the launch phase is wrong")
    if abs(edges[0] - first_edge) > 0.25 * WORD_PERIOD:
        fail(f"the first c312p edge after reset is at {edges[0] * 1e9:.3f} ns, not near {first_edge * 1e9:.3f} ns")

    bias = columns(run / "bias.txt")
    if min(value for time, value in bias if time > first_edge) < vdd / 2:
        fail("bias_ok is low during the run")

    measure = subprocess.run([str(ROOT / "build/model/lane_measure"), "--wave", str(run / "far.txt"), "--bits", str(run / "sent.txt"),
                              "--ui", repr(UI), "--first", repr(edges[0]), "--skip", str(SKIP_BITS), "--max-latency-ui", str(MAX_LATENCY_BITS)],
                             capture_output=True, text=True)
    (run / "measure.log").write_text(measure.stdout + measure.stderr)
    if measure.returncode:
        fail(f"lane_measure failed: {measure.stderr.strip()}")
    figures = dict(line.split(" = ") for line in measure.stdout.strip().split("\n"))

    energy = energy_per_bit(columns(run / "supply.txt"), vdd, first_edge + ENERGY_SETTLE, stop)
    for name in ("bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "latency_ui"):
        print(f"{name} = {figures[name]}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"ffe_code = {FFE_CODE}")
    print(f"dcc_code = {DCC_CODE}")


if __name__ == "__main__":
    main()
