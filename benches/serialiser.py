"""Serialiser bench: clk_div and the serialiser level with PRBS7 bytes, main and post checked bit by bit."""

import os
import pathlib
import subprocess
import sys

import numpy

UI = 400e-12
PERIOD = 2 * UI
BYTE_PERIOD = 8 * UI
EDGE = 40e-12
CLOCK_DELAY = 0.2e-9
CLOCK_SERIES = 85

BYTES = 36
RESET_CYCLES = 4
FIRST_LAUNCH_AFTER_RESET = 4
SETTLE_BYTES = 2
LATENCY_MAX = 25e-9
LAUNCH_GUARD = 0.4e-9

TRAN_STEP = 5e-12
TRAN_MAX = 10e-12

CAPTURE_EDGE = 3
SAMPLE_RANGE = 400e-12
SAMPLE_STEPS = 8

MAIN_LOAD = "20f"
MAIN_WIRE = "15f"

ROOT = pathlib.Path.cwd()
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
LEVELS = ["ip/serialiser.sp"]
SIGNALS = ["v(ckp)", "v(ckn)", "v(main)", "v(post)", "v(c312p)", "v(c312n)", "v(c625p)", "v(c625n)",
           "v(xserialiser.even)", "v(xserialiser.odd)",
           "v(xserialiser.main_odd)", "i(vserialiser)", "i(vdivider)"]


def fail(message):
    print(f"serialiser: {message}", file=sys.stderr)
    sys.exit(1)


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def rising_edge_time(index):
    """Ideal time of the index-th rising edge of the clock sources (index 0 is the first)."""
    return CLOCK_DELAY + EDGE / 2 + index * PERIOD


def reset_release():
    """Half a period before a rising edge, so the synchroniser sees no race."""
    return rising_edge_time(RESET_CYCLES) - UI


def predicted_launch():
    """clk_div's c312p first rises on the fourth rising ckp edge after rst falls."""
    return rising_edge_time(RESET_CYCLES + FIRST_LAUNCH_AFTER_RESET - 1)


def data_sources(words, vdd):
    first = predicted_launch()
    lines = []
    for bit in range(8):
        points = [(0.0, words[0][bit])]
        for index in range(1, len(words)):
            change = first + (index - 0.5) * BYTE_PERIOD
            points.append((change, words[index - 1][bit]))
            points.append((change + EDGE, words[index][bit]))
        pwl = " ".join(f"{time:.5e} {value * vdd:g}" for time, value in points)
        lines.append(f"vbyte{bit} byte{bit} 0 pwl({pwl})")
        lines.append(f"xlaunch{bit} launched{bit} launched_b{bit} logic_clock byte{bit} vdd_logic vdd_logic 0 sg13g2_dfrbp_1")
        lines.append(f"xbuffer{bit} b{bit} launched{bit} vdd_logic 0 sg13g2_buf_1")
    return lines


def preamble(title, vdd, stdcells):
    includes = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    if stdcells:
        includes += [f'.include "{ROOT / path}"' for path in LEVELS] + [f'.include "{STDCELLS}"']
    high = PERIOD / 2 - EDGE
    return [
        title,
        *includes,
        "",
        ".subckt bench_inverter a y vdd vss wn=1u wp=2u",
        "xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1",
        "xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1",
        ".ends bench_inverter",
        "",
        "* supplies",
        f"vserialiser vdd_serialiser 0 {vdd}",
        f"vdivider vdd_divider 0 {vdd}",
        f"vclock vdd_clock 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        "",
        "* 1.25 ghz clocks through two inverters and a route each, as the corrector's output stage",
        f"vckp_source ckp_source 0 pulse(0 {vdd} {CLOCK_DELAY} {EDGE} {EDGE} {high:.4e} {PERIOD})",
        f"vckn_source ckn_source 0 pulse({vdd} 0 {CLOCK_DELAY} {EDGE} {EDGE} {high:.4e} {PERIOD})",
        "xckp1 ckp_source ckp_b vdd_clock 0 bench_inverter wn=10u wp=14u",
        "xckp2 ckp_b ckp_drive vdd_clock 0 bench_inverter wn=9u wp=58u",
        f"rckp ckp_drive ckp {CLOCK_SERIES}",
        "xckn1 ckn_source ckn_b vdd_clock 0 bench_inverter wn=10u wp=14u",
        "xckn2 ckn_b ckn_drive vdd_clock 0 bench_inverter wn=9u wp=58u",
        f"rckn ckn_drive ckn {CLOCK_SERIES}",
        "xwckp ckp 0 cparasitic c=10f",
        "xwckn ckn 0 cparasitic c=10f",
        "",
    ]


def deck(corner, vdd, words, stop):
    release = reset_release()
    return "\n".join([
        *preamble(f"* serialiser and divider at {corner}", vdd, True),
        "* reset from lane-supply logic",
        f"vreset reset_source 0 pwl(0 {vdd} {release:.5e} {vdd} {release + EDGE:.5e} 0)",
        "xreset1 reset_source reset_b vdd_clock 0 bench_inverter wn=0.5u wp=1u",
        "xreset2 reset_b rst vdd_clock 0 bench_inverter wn=0.5u wp=1u",
        "",
        "* prbs7 bytes launched on c312p as the logic would, through the root of its clock tree",
        "xclock_tree logic_clock c312p vdd_logic 0 sg13g2_buf_2",
        *data_sources(words, vdd),
        "",
        "xdivider ckp ckn rst c625p c625n c312p c312n vdd_divider 0 clk_div",
        "xserialiser b0 b1 b2 b3 b4 b5 b6 b7 ckp ckn c625p c625n c312p c312n main post vdd_serialiser 0 serialiser",
        "",
        "* five segment selects on each stream",
        f"cmain main 0 {MAIN_LOAD}",
        f"xwmain main 0 cparasitic c={MAIN_WIRE}",
        f"cpost post 0 {MAIN_LOAD}",
        f"xwpost post 0 cparasitic c={MAIN_WIRE}",
        "",
        f".tran {TRAN_STEP:g} {stop:.5e} 0 {TRAN_MAX:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata waves.txt {' '.join(SIGNALS)}",
        ".endc",
        ".end",
    ]) + "\n"


def flop_deck(corner, vdd, offset, rising):
    """One main 2:1 cell whose inputs change offset after the capturing rising edge of ckp."""
    edge = rising_edge_time(CAPTURE_EDGE) + offset - EDGE / 2
    old, new = (0, vdd) if rising else (vdd, 0)
    return "\n".join([
        *preamble(f"* latch_mux sampling point at {corner}", vdd, False),
        f"vdata data_source 0 pwl(0 {old} {edge:.5e} {old} {edge + EDGE:.5e} {new})",
        "xdata1 data_source data_b vdd_clock 0 bench_inverter wn=1u wp=2u",
        "xdata2 data_b data vdd_clock 0 bench_inverter wn=1u wp=2u",
        "xflop data data ckp ckn q q_odd vdd_serialiser 0 latch_mux drive=3",
        f"cq q 0 {MAIN_LOAD}",
        f"xwq q 0 cparasitic c={MAIN_WIRE}",
        "",
        f".tran {TRAN_STEP:g} {rising_edge_time(CAPTURE_EDGE + 1):.5e} 0 {TRAN_MAX:g}",
        ".control",
        "run",
        f"meas tran clock_edge when v(ckp)=v(ckn) rise={CAPTURE_EDGE + 1}",
        f"meas tran data_edge when v(data)={vdd / 2} cross=1",
        f"meas tran captured find v(xflop.even) at={rising_edge_time(CAPTURE_EDGE) + UI:.5e}",
        ".endc",
        ".end",
    ]) + "\n"


def measure(log, name):
    for line in log.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    fail(f"measure {name} failed")


def flop_capture(work, corner, vdd, offset, rising):
    """Whether the new value is captured, and the data edge less the clock edge."""
    path = work / "flop.sp"
    path.write_text(flop_deck(corner, vdd, offset, rising))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    (work / "flop.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice failed on the flip-flop deck at {corner}, see flop.log")
    captured = measure(run.stdout, "captured") > vdd / 2
    return captured == rising, measure(run.stdout, "data_edge") - measure(run.stdout, "clock_edge")


def sampling_point(work, corner, vdd):
    """Latest data edge, before the crossing of ckp and ckn, that the flip-flop still captures."""
    worst = 0.0
    for rising in (True, False):
        early, late = -SAMPLE_RANGE, 0.5 * SAMPLE_RANGE
        if not flop_capture(work, corner, vdd, early, rising)[0] or flop_capture(work, corner, vdd, late, rising)[0]:
            fail("the flip-flop sweep does not bracket its sampling point")
        for _ in range(SAMPLE_STEPS):
            middle = 0.5 * (early + late)
            if flop_capture(work, corner, vdd, middle, rising)[0]:
                early = middle
            else:
                late = middle
        worst = max(worst, -flop_capture(work, corner, vdd, early, rising)[1])
    return worst


def load_waves(path):
    if not path.exists():
        fail(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 100 or names[1:] != SIGNALS:
        fail(f"{path.name} holds no usable waveform")
    data = numpy.array(rows)
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(SIGNALS)}


def crossings(time, value, level, direction=0):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    above = value > level
    change = numpy.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0)


def sample(time, value, instants):
    return numpy.interp(instants, time, value)


def clock_to_main_delay(clock, main_edges):
    """Mean delay of each main crossing after the last crossing of ckp and ckn before it."""
    previous = numpy.searchsorted(clock, main_edges) - 1
    delay = main_edges - clock[previous]
    if numpy.any(delay > UI):
        fail("a main crossing follows its clock edge by more than one ui")
    return float(numpy.mean(delay))


def ui_centres(clock, start, clock_to_main):
    """Bit boundaries at main after start, and the centres between them."""
    boundaries = clock[clock > start] + clock_to_main
    return boundaries, 0.5 * (boundaries[:-1] + boundaries[1:])


def bit_order(received, sent, sent_time, centres):
    """Fewest mismatches of the received bits against the sent stream, over the latencies allowed.

    Returns the mismatches, the index of a received bit less that of its sent bit, and the bits compared.
    """
    best = None
    for offset in range(-len(sent), len(centres)):
        first = max(0, offset)
        last = min(len(centres), len(sent) + offset)
        if last - first < 64:
            continue
        positions = numpy.arange(first, last)
        latency = centres[first] - sent_time[first - offset]
        if latency <= 0 or latency > LATENCY_MAX:
            continue
        mismatches = int(numpy.sum(received[positions] != sent[positions - offset]))
        if best is None or mismatches < best[0] or (mismatches == best[0] and last - first > best[2]):
            best = (mismatches, offset, last - first)
    if best is None:
        fail("no bits could be compared")
    return best


def post_errors(received_post, received_main, positions):
    """Bits of post that differ from main one ui earlier."""
    return int(numpy.sum(received_post[positions[1:]] != received_main[positions[1:] - 1]))


def post_lag_error(received_main, boundaries, positions, main_edges, post_edges):
    """Largest departure of post's lag behind main from one ui, over main's transitions."""
    lags = []
    for position in positions[1:-1]:
        if received_main[position] == received_main[position - 1]:
            continue
        nominal = boundaries[position]
        main_time = main_edges[numpy.argmin(numpy.abs(main_edges - nominal))]
        post_time = post_edges[numpy.argmin(numpy.abs(post_edges - nominal - UI))]
        lags.append(post_time - main_time - UI)
    if not lags:
        fail("no main transition to compare with post")
    return max(abs(lag) for lag in lags)


def byte_latency(positions, offset, sent_time, captures, boundaries):
    """Mean time from the capturing c312p falling edge to the start of b0 at main."""
    firsts = [position for position in positions if (position - offset) % 8 == 0]
    latencies = []
    for position in firsts:
        launch = sent_time[position - offset]
        capture = captures[captures > launch][0]
        latencies.append(boundaries[position] - capture)
    return numpy.mean(latencies)


def supply_power(time, current, start, stop, vdd):
    """Mean power a supply delivers between start and stop, from its ngspice current."""
    window = (time > start) & (time < stop)
    span = time[window][-1] - time[window][0]
    return -numpy.trapezoid(current[window], time[window]) / span * vdd


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    bits = prbs7(8 * BYTES)
    words = [bits[8 * index:8 * index + 8] for index in range(BYTES)]
    stop = predicted_launch() + (BYTES + 3) * BYTE_PERIOD
    (work / "serialiser.sp").write_text(deck(corner, vdd, words, stop))
    with open(work / "serialiser.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "serialiser.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        fail(f"ngspice failed at {corner}, see serialiser.log")
    time, waves = load_waves(work / "waves.txt")
    if time[-1] < 0.999 * stop:
        fail(f"the transient stopped at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    half = vdd / 2

    # launch edges and the bytes they launch
    launches = crossings(time, waves["v(c312p)"], half, +1)
    captures = crossings(time, waves["v(c312p)"], half, -1)
    changes = predicted_launch() + (numpy.arange(1, BYTES) - 0.5) * BYTE_PERIOD
    if len(launches) < BYTES - 1:
        fail(f"only {len(launches)} rising edges of c312p")
    closest = numpy.min(numpy.abs(launches[:, None] - changes[None, :]))
    if closest < LAUNCH_GUARD:
        fail(f"a byte changes {closest * 1e12:.0f} ps from a c312p launch edge; the divider left reset off its phase")
    index = numpy.searchsorted(changes, launches)
    launched = [(edge, words[min(position, BYTES - 1)]) for edge, position in zip(launches, index)]

    # ui boundaries from the differential clock, delay to main from its crossings
    clock = crossings(time, waves["v(ckp)"] - waves["v(ckn)"], 0.0)
    main_edges = crossings(time, waves["v(main)"], half)
    post_edges = crossings(time, waves["v(post)"], half)
    start = launches[SETTLE_BYTES] if len(launches) > SETTLE_BYTES else launches[-1]
    main_edges = main_edges[main_edges > start]
    if len(main_edges) < 10:
        fail("main does not toggle")
    clock_to_main = clock_to_main_delay(clock, main_edges)

    boundaries, centres = ui_centres(clock, start, clock_to_main)
    received_main = sample(time, waves["v(main)"], centres) > half
    received_post = sample(time, waves["v(post)"], centres) > half

    # expected stream and its latency
    sent = numpy.array([bit for _, word in launched for bit in word], dtype=bool)
    sent_time = numpy.array([edge for edge, _ in launched for _ in range(8)])
    order_errors, offset, compared = bit_order(received_main, sent, sent_time, centres)
    first = max(0, offset)
    positions = numpy.arange(first, first + compared)

    # post against main one ui earlier
    post_mismatches = post_errors(received_post, received_main, positions)
    post_lag = post_lag_error(received_main, boundaries, positions, main_edges, post_edges)

    # latency from the capturing c312p falling edge to b0 at main
    latency = byte_latency(positions, offset, sent_time, captures, boundaries)

    # flip-flop timing in the 2:1 stages
    rising = crossings(time, waves["v(ckp)"] - waves["v(ckn)"], 0.0, +1)
    stop_compare = boundaries[positions[-1]]
    inputs = numpy.concatenate([crossings(time, waves[name], half) for name in ("v(xserialiser.even)", "v(xserialiser.odd)")])
    inputs = inputs[(inputs > start) & (inputs < stop_compare)]
    launch_edge = numpy.searchsorted(rising, inputs) - 1
    arrival = inputs - rising[launch_edge]
    capture_edge = rising[launch_edge + 1]
    odd_latch = crossings(time, waves["v(xserialiser.main_odd)"], half)
    odd_latch = odd_latch[(odd_latch > start) & (odd_latch < stop_compare)]
    odd_next = rising[numpy.searchsorted(rising, odd_latch)]
    if len(arrival) == 0 or len(odd_latch) == 0:
        fail("the 2:1 inputs do not toggle")
    sample_point = sampling_point(work, corner, vdd)

    # divider delay and skew of its complementary outputs
    delays, skews = [], []
    for true, complement in (("v(c625p)", "v(c625n)"), ("v(c312p)", "v(c312n)")):
        edges = crossings(time, waves[true], half)
        edges = edges[(edges > start) & (edges < stop_compare)]
        others = crossings(time, waves[complement], half)
        if len(edges) == 0 or len(others) == 0:
            fail(f"{true} does not toggle")
        delays.append(edges - rising[numpy.searchsorted(rising, edges) - 1])
        skews.append(edges - others[numpy.argmin(numpy.abs(others[None, :] - edges[:, None]), axis=1)])
    delays, skews = numpy.concatenate(delays), numpy.concatenate(skews)

    # supply power over the compared bits
    compared_start, compared_stop = boundaries[positions[0]], boundaries[positions[-1]]
    serialiser_power = supply_power(time, waves["i(vserialiser)"], compared_start, compared_stop, vdd)
    divider_power = supply_power(time, waves["i(vdivider)"], compared_start, compared_stop, vdd)

    print(f"ser_bits = {compared}")
    print(f"ser_order_errors = {order_errors}")
    print(f"post_errors = {post_mismatches}")
    print(f"post_lag_error_ps = {post_lag * 1e12:.2f}")
    print(f"clk_to_main_ps = {clock_to_main * 1e12:.2f}")
    print(f"ser_latency_ps = {latency * 1e12:.1f}")
    print(f"ser_power_mw = {serialiser_power * 1e3:.3f}")
    print(f"div_power_mw = {divider_power * 1e3:.3f}")
    print(f"div_delay_ps = {numpy.max(delays) * 1e12:.1f}")
    print(f"div_skew_ps = {numpy.max(numpy.abs(skews)) * 1e12:.1f}")
    print(f"flop_sample_ps = {sample_point * 1e12:.1f}")
    print(f"main_setup_slack_ps = {numpy.min(capture_edge - sample_point - inputs) * 1e12:.1f}")
    print(f"main_hold_slack_ps = {(numpy.min(arrival) + sample_point) * 1e12:.1f}")
    print(f"post_setup_slack_ps = {numpy.min(odd_next - sample_point - odd_latch) * 1e12:.1f}")


if __name__ == "__main__":
    main()
