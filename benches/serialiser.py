import os
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import cpu_seconds, crossings, fail, includes, measured, prbs7, simulate, table  # noqa: E402

UI = 400e-12
PERIOD = 2 * UI
BYTE_PERIOD = 8 * UI
EDGE = 40e-12
CLOCK_DELAY = 0.2e-9
CLOCK_SERIES = 85
DUTY_RANGE = (0.3, 0.7)

# 18 bytes give 134 compared bits at tt and 50% (133 at ss and 42%), against the rows' 127; the first 10 bits sent
# leave main before the compared bits start (SETTLE_BYTES)
BYTES = 18
RESET_CYCLES = 4
FIRST_LAUNCH_AFTER_RESET = 4
SETTLE_BYTES = 2
# the last byte's b7 leaves main about BYTES + 0.9 byte periods after the first launch; the run stops 0.6 of a byte
# period later, which holds the clock edges after the last compared bit that the slacks and post's lag read
TAIL_BYTES = 1.5
LATENCY_MAX = 25e-9
LAUNCH_GUARD = 0.6e-9
LAUNCH_DELAY = 0.8e-9
BITS_MIN = 64
STRAY_LIMIT = UI / 4

# 25 ps steps halve the long run's cost; against 10 ps the slacks at ss moved by 2 ps and the retimer's hold
# slack by 7 ps
TRANSIENT = "5p {stop:.5e} 0 25p"
SAMPLE_TRANSIENT = "5p {stop:.5e} 0 10p"

# sampling decks: one capture edge, data edges swept by bisection
CAPTURE_EDGE = 1
SAMPLE_STEPS = 7
SAMPLE_SETTLE = 200e-12
PUSH_OUT = 10e-12
SAMPLE_RANGES = {"flop": (-300e-12, 100e-12), "retimer": (-200e-12, 200e-12), "mux": (-200e-12, 100e-12)}

MAIN_LOAD = "20f"
MAIN_WIRE = "15f"

LEVELS = ["ip/serialiser.sp"]
SIGNALS = ["v(ckp)", "v(ckn)", "v(main)", "v(post)", "v(c312p)", "v(c312n)", "v(c625p)", "v(c625n)",
           "v(xserialiser.even)", "v(xserialiser.odd)", "v(xserialiser.xmain.even)", "v(xserialiser.main_odd)",
           "v(xserialiser.retimed)", "v(xserialiser.post_odd)", "i(vserialiser)", "i(vdivider)"]


def clock_duty(environment):
    """Duty of ckp from SIGNOFF_DUTY, 0.5 when a row sets none."""
    text = environment.get("SIGNOFF_DUTY")
    if text is None:
        return 0.5
    try:
        duty = float(text)
    except ValueError:
        fail(f"SIGNOFF_DUTY is not a number: {text!r}")
    if not DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]:
        fail(f"SIGNOFF_DUTY {duty} lies outside {DUTY_RANGE[0]} to {DUTY_RANGE[1]}")
    return duty


def rising_edge_time(index):
    """Crossing of the ideal clock sources at the index-th rising edge of ckp (index 0 is the first)."""
    return CLOCK_DELAY + EDGE / 2 + index * PERIOD


def falling_edge_time(index, duty):
    return rising_edge_time(index) + duty * PERIOD


def reset_release():
    """Half a period before a rising edge, so the synchroniser sees no race."""
    return rising_edge_time(RESET_CYCLES) - UI


def predicted_launch():
    """clk_div's c312p first rises on the fourth rising ckp edge after rst falls."""
    return rising_edge_time(RESET_CYCLES + FIRST_LAUNCH_AFTER_RESET - 1)


def byte_changes():
    """Times at which the byte pins take each word, LAUNCH_DELAY after the ideal clock edge that raises c312p."""
    return predicted_launch() + LAUNCH_DELAY + (numpy.arange(BYTES) - 1) * BYTE_PERIOD


def data_sources(words, vdd):
    changes = byte_changes()
    lines = []
    for bit in range(8):
        points = [(0.0, words[0][bit])]
        for index in range(1, len(words)):
            points.append((changes[index] - EDGE / 2, words[index - 1][bit]))
            points.append((changes[index] + EDGE / 2, words[index][bit]))
        pwl = " ".join(f"{time:.5e} {value * vdd:g}" for time, value in points)
        lines.append(f"vbyte{bit} byte{bit} 0 pwl({pwl})")
        lines.append(f"xbyte{bit}_1 byte{bit} byte_b{bit} vdd_logic 0 bench_inverter wn=0.5u wp=1u")
        lines.append(f"xbyte{bit}_2 byte_b{bit} b{bit} vdd_logic 0 bench_inverter wn=1u wp=2u")
    return lines


def preamble(title, vdd, duty):
    high = duty * PERIOD - EDGE
    # KLU solves the same equations as the default solver: side by side at tt and 50%, the long run took the same
    # time points with its waveforms within 1 uV, every figure and every sampling measure the same, in 11% less
    # CPU time
    return [
        title,
        *includes(LEVELS),
        "",
        ".option klu",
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


def deck(corner, vdd, duty, words, stop):
    release = reset_release()
    return "\n".join([
        *preamble(f"* serialiser and divider at {corner}, ckp duty {duty}", vdd, duty),
        "* reset from lane-supply logic",
        f"vreset reset_source 0 pwl(0 {vdd} {release:.5e} {vdd} {release + EDGE:.5e} 0)",
        "xreset1 reset_source reset_b vdd_clock 0 bench_inverter wn=0.5u wp=1u",
        "xreset2 reset_b rst vdd_clock 0 bench_inverter wn=0.5u wp=1u",
        "",
        "* prbs7 bytes, each a fixed time after a rising edge of c312p as the logic launches them",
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
        f".tran {TRANSIENT.format(stop=stop)}",
        ".control",
        "run",
        f"wrdata waves.txt {' '.join(SIGNALS)}",
        ".endc",
        ".end",
    ]) + "\n"


def sample_edge(stage, duty):
    """The clock crossing that a sampling deck's stage takes its data on."""
    if stage == "flop":
        return rising_edge_time(CAPTURE_EDGE)
    return falling_edge_time(CAPTURE_EDGE, duty)


def sample_deck(corner, vdd, duty, offsets):
    """One copy of each stage for each data polarity, its data edge offsets[(stage, rising)] after its clock edge.

    flop is the 2:1 flip-flop (latch_mux), read at the next falling crossing, where the mux selects it; retimer is
    the half-UI retimer loaded by the post mux's output stage, read at the next rising crossing, where it opens
    again; mux is that output stage selecting the retimer's side on the falling edge of ckp.
    """
    lines = [*preamble(f"* sampling points at {corner}, ckp duty {duty}", vdd, duty)]
    measures = [f"meas tran rise_edge when v(ckp)=v(ckn) rise={CAPTURE_EDGE + 1}",
                f"meas tran fall_edge when v(ckp)=v(ckn) fall={CAPTURE_EDGE + 1}"]
    for (stage, rising), offset in sorted(offsets.items()):
        name = f"{stage}_{'rise' if rising else 'fall'}"
        old, new = (0, vdd) if rising else (vdd, 0)
        edge = sample_edge(stage, duty) + offset - EDGE / 2
        drive = "wn=2u wp=4u" if stage == "mux" else "wn=1.5u wp=3u"
        lines += [
            f"* {name}",
            f"v{name} {name}_source 0 pwl(0 {old} {edge:.5e} {old} {edge + EDGE:.5e} {new})",
            f"x{name}_1 {name}_source {name}_b vdd_clock 0 bench_inverter {drive}",
            f"x{name}_2 {name}_b {name} vdd_clock 0 bench_inverter {drive}",
        ]
        held = "vdd_serialiser" if old else "0"
        if stage == "flop":
            lines.append(f"x{name}_cell {name} {name} ckp ckn {name}_q {name}_odd vdd_serialiser 0 latch_mux drive=3")
            probe = f"v(x{name}_cell.even) when v(ckp)=v(ckn) fall={CAPTURE_EDGE + 1}"
        elif stage == "retimer":
            lines += [f"x{name}_cell {name} ckp ckn {name}_q vdd_serialiser 0 retimer",
                      f"x{name}_load {name}_q {held} ckp ckn {name}_post vdd_serialiser 0 latch_mux_output drive=3"]
            probe = f"v({name}_q) when v(ckp)=v(ckn) rise={CAPTURE_EDGE + 2}"
        else:
            lines.append(f"x{name}_cell {name} {held} ckp ckn {name}_post vdd_serialiser 0 latch_mux_output drive=3")
            probe = None
        lines += [f"c{name} {name}_{'q' if stage == 'flop' else 'post'} 0 {MAIN_LOAD}",
                  f"xw{name} {name}_{'q' if stage == 'flop' else 'post'} 0 cparasitic c={MAIN_WIRE}", ""]
        measures.append(f"meas tran {name}_data when v({name})={vdd / 2} cross=1")
        if probe:
            measures.append(f"meas tran {name}_value find {probe}")
        else:
            measures.append(f"meas tran {name}_output when v({name}_post)={vdd / 2} cross=1")
    # the last probe is the retimer's, on the third rising crossing (rise=CAPTURE_EDGE + 2 counts from 1); ending
    # SAMPLE_SETTLE after it gave the same measures as ending a period later, and the same sampling points, at tt and 50%
    stop = rising_edge_time(CAPTURE_EDGE + 1) + SAMPLE_SETTLE
    return "\n".join([*lines, f".tran {SAMPLE_TRANSIENT.format(stop=stop)}", ".control", "run", *measures, ".endc", ".end"]) + "\n"


def sample_results(log, offsets, vdd, reference=None):
    """For each stage and polarity: whether it took the new value, and the data crossing less the clock crossing.

    The mux takes its data when the post crossing is no more than PUSH_OUT later after the clock crossing than
    with early data (reference, the output delays of the first, early run)."""
    edges = {"flop": measured(log, "rise_edge"), "retimer": measured(log, "fall_edge"), "mux": measured(log, "fall_edge")}
    results, delays = {}, {}
    for stage, rising in offsets:
        name = f"{stage}_{'rise' if rising else 'fall'}"
        offset = measured(log, f"{name}_data") - edges[stage]
        if stage == "mux":
            delays[(stage, rising)] = measured(log, f"{name}_output") - edges[stage]
            base = delays[(stage, rising)] if reference is None else reference[(stage, rising)]
            taken = delays[(stage, rising)] <= base + PUSH_OUT
        else:
            taken = (measured(log, f"{name}_value") > vdd / 2) == rising
        results[(stage, rising)] = (taken, offset)
    return results, delays


def bisect(decide, early, late, steps):
    """Latest point that decide takes, between early (taken) and late (not taken), by steps halvings.

    decide(points) takes a dict of points and returns a dict of (taken, measured offset); all keys are searched at
    once. Returns the measured offset of the latest point taken, for each key."""
    lows, highs = dict(early), dict(late)
    first = decide(lows)
    last = decide(highs)
    for key in lows:
        if not first[key][0] or last[key][0]:
            fail(f"the sweep of {key[0]} does not bracket its sampling point")
    best = {key: first[key][1] for key in lows}
    for _ in range(steps):
        middles = {key: 0.5 * (lows[key] + highs[key]) for key in lows}
        found = decide(middles)
        for key, (taken, offset) in found.items():
            if taken:
                lows[key], best[key] = middles[key], offset
            else:
                highs[key] = middles[key]
    return best


def sampling_points(work, corner, vdd, duty):
    """Latest data crossing, after the clock crossing, that each stage still takes, for each data polarity."""
    keys = [(stage, rising) for stage in SAMPLE_RANGES for rising in (True, False)]
    reference = {}
    runs = {"count": 0}

    def decide(points):
        log = simulate(work, f"sample{runs['count']}", sample_deck(corner, vdd, duty, points))
        runs["count"] += 1
        results, delays = sample_results(log, points, vdd, reference or None)
        if not reference:
            reference.update(delays)
        return results

    early = {key: SAMPLE_RANGES[key[0]][0] for key in keys}
    late = {key: SAMPLE_RANGES[key[0]][1] for key in keys}
    return bisect(decide, early, late, SAMPLE_STEPS)


def load_waves(path):
    path = pathlib.Path(path)
    if not path.exists():
        fail(f"{path.name} was not written")
    rows = table(path, len(SIGNALS))
    if len(rows) < 100:
        fail(f"{path.name} holds only {len(rows)} rows")
    data = numpy.array(rows)
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(SIGNALS)}


def edges(time, value, level, direction=0):
    """Crossing times of value through level as an array; direction +1 rising, -1 falling, 0 both in order."""
    rows = list(zip(time, value))
    if direction > 0:
        return numpy.array(crossings(rows, level, True))
    if direction < 0:
        return numpy.array(crossings(rows, level, False))
    return numpy.array(sorted(crossings(rows, level, True) + crossings(rows, level, False)))


def measured_duty(rising, falling):
    """Mean share of the period from each rising crossing to the falling crossing after it."""
    after = numpy.searchsorted(falling, rising)
    keep = after < len(falling)
    highs = falling[after[keep]] - rising[keep]
    if len(rising) < 3 or len(highs) < 2:
        fail("too few clock crossings to find the duty")
    return float(numpy.mean(highs) / numpy.mean(numpy.diff(rising)))


def launching(times, clock):
    """The last clock edge at or before each time, the edge that launched a crossing with less than a period of
    delay; a late crossing is paired with its own launch edge, not with the capture edge it missed."""
    index = numpy.searchsorted(clock, times, side="right") - 1
    if len(times) == 0 or numpy.any(index < 0):
        fail("a crossing has no clock edge before it")
    return clock[index]


def following(times, clock):
    """The first clock edge after each time."""
    index = numpy.searchsorted(clock, times, side="right")
    if len(times) == 0 or numpy.any(index >= len(clock)):
        fail("a crossing has no clock edge after it")
    return clock[index]


def setup_slack(data, launch, captures, point):
    """Capture edge after each launch edge, plus the latest data offset the stage takes, less each data crossing."""
    return following(launch, captures) + point - data


def hold_slack(data, launch, point):
    """Each data crossing after its launch edge, less the latest data offset at which the stage still takes it."""
    return data - launch - point


def clock_to_main_delay(clock, main_edges):
    """Mean delay of each main crossing after the last crossing of ckp and ckn before it."""
    previous = launching(main_edges, clock)
    delay = main_edges - previous
    if numpy.any(delay > numpy.min(numpy.diff(clock))):
        fail("a main crossing follows its clock edge by more than the shorter half period")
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
        if last - first < BITS_MIN:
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
    """Worst signed departure of post's crossing from main's next crossing, over main's transitions.

    Post copies main's bit at boundary p on the clock crossing of boundary p + 1, so its crossing is compared with
    the time main would cross there: boundary p + 1 plus main's own delay after boundary p."""
    lags = []
    for position in positions[1:-1]:
        if received_main[position] == received_main[position - 1]:
            continue
        main_time = main_edges[numpy.argmin(numpy.abs(main_edges - boundaries[position]))]
        post_time = post_edges[numpy.argmin(numpy.abs(post_edges - boundaries[position + 1]))]
        lags.append((post_time - boundaries[position + 1]) - (main_time - boundaries[position]))
    if not lags:
        fail("no main transition to compare with post")
    return max(lags, key=abs)


def stray_edges(crossings, boundaries, limit):
    """Crossings further than limit from every ui boundary: runts, and edges that follow no clock crossing."""
    if len(boundaries) < 2:
        fail("too few ui boundaries to place the crossings")
    after = numpy.clip(numpy.searchsorted(boundaries, crossings), 1, len(boundaries) - 1)
    nearest = numpy.minimum(numpy.abs(crossings - boundaries[after - 1]), numpy.abs(boundaries[after] - crossings))
    return int(numpy.sum(nearest > limit))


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


def window(times, start, stop):
    times = times[(times > start) & (times < stop)]
    if len(times) == 0:
        fail("a stage does not toggle over the compared bits")
    return times


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    duty = clock_duty(os.environ)
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    bits = prbs7(8 * BYTES)
    words = [bits[8 * index:8 * index + 8] for index in range(BYTES)]
    stop = predicted_launch() + (BYTES + TAIL_BYTES) * BYTE_PERIOD
    simulate(work, "serialiser", deck(corner, vdd, duty, words, stop))
    time, waves = load_waves(work / "waves.txt")
    if time[-1] < 0.999 * stop:
        fail(f"the transient stopped at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    half = vdd / 2

    # launch edges and the bytes they launch
    launches = edges(time, waves["v(c312p)"], half, +1)
    captures = edges(time, waves["v(c312p)"], half, -1)
    changes = byte_changes()
    if len(launches) < BYTES - 1 or len(captures) < BYTES - 1:
        fail(f"only {len(launches)} rising and {len(captures)} falling edges of c312p")
    closest = numpy.min(numpy.abs(captures[:, None] - changes[None, 1:]))
    if closest < LAUNCH_GUARD:
        fail(f"a byte changes {closest * 1e12:.0f} ps from a c312p capture edge; the divider left reset off its phase")
    launched = list(zip(changes, words))

    # ui boundaries from the differential clock, delay to main from its crossings
    differential = waves["v(ckp)"] - waves["v(ckn)"]
    clock = edges(time, differential, 0.0)
    rising = edges(time, differential, 0.0, +1)
    falling = edges(time, differential, 0.0, -1)
    main_edges = edges(time, waves["v(main)"], half)
    post_edges = edges(time, waves["v(post)"], half)
    start = launches[SETTLE_BYTES]
    main_edges = main_edges[main_edges > start]
    if len(main_edges) < 10:
        fail("main does not toggle")
    clock_to_main = clock_to_main_delay(clock, main_edges)

    boundaries, centres = ui_centres(clock, start, clock_to_main)
    received_main = numpy.interp(centres, time, waves["v(main)"]) > half
    received_post = numpy.interp(centres, time, waves["v(post)"]) > half

    # main against the bytes sent, post against main
    sent = numpy.array([bit for _, word in launched for bit in word], dtype=bool)
    sent_time = numpy.array([edge for edge, _ in launched for _ in range(8)])
    main_mismatches, offset, compared = bit_order(received_main, sent, sent_time, centres)
    first = max(0, offset)
    positions = numpy.arange(first, first + compared)
    post_mismatches = post_errors(received_post, received_main, positions)
    post_lag = post_lag_error(received_main, boundaries, positions, main_edges, post_edges)
    latency = byte_latency(positions, offset, sent_time, captures, boundaries)
    compared_start, compared_stop = boundaries[positions[0]], boundaries[positions[-1]]
    main_strays = stray_edges(window(main_edges, compared_start, compared_stop), boundaries, STRAY_LIMIT)
    post_strays = stray_edges(window(post_edges, compared_start, compared_stop), boundaries, STRAY_LIMIT)

    # sampling points of the 2:1 flip-flop, the retimer and the post mux
    points = sampling_points(work, corner, vdd, duty)
    flop = (min(points[("flop", True)], points[("flop", False)]), max(points[("flop", True)], points[("flop", False)]))
    retimer = (min(points[("retimer", True)], points[("retimer", False)]),
               max(points[("retimer", True)], points[("retimer", False)]))
    mux = min(points[("mux", True)], points[("mux", False)])

    # slacks, each crossing paired with the edge that launched it and then the next capture edge
    stop_compare = boundaries[positions[-1]]
    c625 = edges(time, waves["v(c625p)"] - waves["v(c625n)"], 0.0)
    inputs = numpy.sort(numpy.concatenate([edges(time, waves[name], half)
                                           for name in ("v(xserialiser.even)", "v(xserialiser.odd)")]))
    inputs = window(inputs, start, stop_compare)
    input_launch = launching(launching(inputs, c625), rising)
    main_even = window(edges(time, waves["v(xserialiser.xmain.even)"], half), start, stop_compare)
    main_odd = window(edges(time, waves["v(xserialiser.main_odd)"], half), start, stop_compare)
    retimed = window(edges(time, waves["v(xserialiser.retimed)"], half), start, stop_compare)
    post_odd = window(edges(time, waves["v(xserialiser.post_odd)"], half), start, stop_compare)
    slacks = {
        "main_setup_slack_ps": setup_slack(inputs, input_launch, rising, flop[0]),
        "main_hold_slack_ps": hold_slack(inputs, input_launch, flop[1]),
        "main_even_slack_ps": setup_slack(main_even, launching(main_even, rising), falling, mux),
        "main_odd_slack_ps": setup_slack(main_odd, launching(main_odd, falling), rising, mux),
        "retimer_setup_slack_ps": setup_slack(main_odd, launching(main_odd, falling), falling, retimer[0]),
        "retimer_hold_slack_ps": hold_slack(main_odd, launching(main_odd, falling), retimer[1]),
        "post_setup_slack_ps": setup_slack(retimed, launching(retimed, rising), falling, mux),
        "post_even_slack_ps": setup_slack(post_odd, launching(post_odd, falling), rising, mux),
    }

    # divider delay and skew of its complementary outputs
    delays, skews = [], []
    for true, complement in (("v(c625p)", "v(c625n)"), ("v(c312p)", "v(c312n)")):
        outputs = window(edges(time, waves[true], half), start, stop_compare)
        others = edges(time, waves[complement], half)
        delays.append(outputs - launching(outputs, rising))
        skews.append(outputs - others[numpy.argmin(numpy.abs(others[None, :] - outputs[:, None]), axis=1)])
    delays, skews = numpy.concatenate(delays), numpy.concatenate(skews)

    # supply power over the compared bits
    serialiser_power = supply_power(time, waves["i(vserialiser)"], compared_start, compared_stop, vdd)
    divider_power = supply_power(time, waves["i(vdivider)"], compared_start, compared_stop, vdd)

    print(f"ser_bits = {compared}")
    print(f"main_errors = {main_mismatches}")
    print(f"post_errors = {post_mismatches}")
    print(f"main_stray_edges = {main_strays}")
    print(f"post_stray_edges = {post_strays}")
    print(f"clock_duty_pct = {100 * measured_duty(rising, falling):.2f}")
    print(f"post_lag_error_ps = {abs(post_lag) * 1e12:.2f}")
    print(f"post_lag_signed_ps = {post_lag * 1e12:.2f}")
    print(f"clk_to_main_ps = {clock_to_main * 1e12:.2f}")
    print(f"ser_latency_ps = {latency * 1e12:.1f}")
    print(f"ser_power_mw = {serialiser_power * 1e3:.3f}")
    print(f"div_power_mw = {divider_power * 1e3:.3f}")
    print(f"div_delay_ps = {numpy.max(delays) * 1e12:.1f}")
    print(f"div_skew_ps = {numpy.max(numpy.abs(skews)) * 1e12:.1f}")
    print(f"flop_sample_ps = {-flop[0] * 1e12:.1f}")
    print(f"retimer_sample_ps = {-retimer[0] * 1e12:.1f}")
    print(f"mux_sample_ps = {-mux * 1e12:.1f}")
    for name, values in slacks.items():
        print(f"{name} = {numpy.min(values) * 1e12:.1f}")
    print(f"slack_min_ps = {min(numpy.min(values) for values in slacks.values()) * 1e12:.1f}")
    # the bench's own CPU seconds, its ngspice run included
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
