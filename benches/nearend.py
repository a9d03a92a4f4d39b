"""Driver into the 14 dB line: de-emphasis at codes 0 to 15, common mode, currents, level ripple, pulse-width
distortion and start-up."""

import bisect
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import (ROOT, SETTLE_LINE_CAPACITANCE, SETTLE_LINE_RESISTANCE, SETTLE_STEP, columns,  # noqa: E402
                    cpu_seconds, crossings, fail, includes, measured, phase, prbs7, simulate, table)

UI = 400e-12
EDGE = 40e-12
UNITS = 31
WEIGHTS = (1, 2, 4, 8, 16)
CODES = range(16)
BIAS_TIMEOUT = 2048 / 312.5e6
LEVELS = ["ip/driver.sp", "channel/line_14db.sp"]
LEVEL_NETS = ("von_n", "voff_n", "von_p", "voff_p")

# start-up from en low
# The line's T elements read their inputs one delay back from a stored history. A time step longer than
# the shortest delay, the cable's 1.23 ns, makes ngspice extrapolate that history, and the extrapolation
# grows without bound: with a 5 ns step limit the run stopped near 500 ns with a time step too small, and
# with steps held short only until 3.5 us it diverged just after. The run from en low therefore keeps every
# step below the shortest delay, and to bound its cost it stops once bias_ok has held for SETTLE_TIME.
# ngspice never exceeds the step limit, so STEP_MARGIN keeps only 1% below the delay: against 0.9 it cut
# the run's time points by 9% and its transient iterations by 7% at tt, with startup_ns within a step
# (later by 0.5 ns at tt, 0.02 ns at ss, 1.0 ns at ff) and every figure of the measurement run the same.
ENABLE_TIME = 20e-9
SETTLE_TIME = 1.5e-6
STARTUP_STOP = ENABLE_TIME + BIAS_TIMEOUT + 0.45e-6
STEP_MARGIN = 0.99
SETTLED_SPAN = 5e-9

# The lane bench's model reads only the delay from en to bias_ok, for the sequencer's bias wait, so its start-up
# stands the line in by its resistance and half its capacitance at each end, as the driver's settling runs do, and
# takes their 10 ns largest step. bias_ok then rose 976.6, 1368.5 and 876.2 ns after en at tt, ss and ff against
# 988.9, 1489.1 and 894.3 ns through the line (schematic), 2 to 8% early and still well inside the 6.55 us
# time-out, and at tt the run took 5.0 CPU s against 12.2 and the training on the lane's parameters gave the same
# codes, eye, estimate and calibration time. With the planted replica fault, where bias_ok never rises, it took
# 6.7 CPU s against 23.5. The nearend bench's own start-up keeps the line and its short step, since it is the one
# that holds bias_ok's rise and any later fall.
STAND_IN_LINE = [
    f"rlinep padp farp {SETTLE_LINE_RESISTANCE}",
    f"rlinen padn farn {SETTLE_LINE_RESISTANCE}",
    *[f"c{name} {node} 0 {SETTLE_LINE_CAPACITANCE / 2:.4e}"
      for name, node in (("linep", "padp"), ("linen", "padn"), ("farp", "farp"), ("farn", "farn"))],
]

# In DC ngspice makes each T element a short of gmin times its impedance, and the three coupled T elements
# of a section close a loop of such shorts. With the default gmin of 1 pS the operating point with en low
# failed in four of ten mismatch samples at ff_1v26_m40c; 100 pS lets it converge at once.
STARTUP_GMIN = 1e-10

# code sweep, then prbs and 1010 at one code
# Each code gets a block of steady low, a run of four ones and a run of four zeros. The selects change
# in a steady run of zeros, where main and post agree, one UI before the run of ones. A segment that moves
# to the post path then takes the inverted post, so the change steps the steady level. The select path
# has up to two gates fewer than the data path, so a change at the block's first bit reached the pad
# within half a UI of the previous code's last steady read at ss_1v14_m40c and moved it.
SWEEP_START = 1e-9
LEAD_BITS = 4
BLOCK = (0, 0, 1, 1, 1, 1, 0, 0, 0, 0)
SELECT_BIT = 1
RISE_BIT = 2
FALL_BIT = 6
STEADY_BIT = 3
PRBS_CODE = 9
PRBS_BITS = 100
RIPPLE_SKIP_BITS = 20

# pulse-width distortion from a 1010 run of its own
# Every bit of a 1010 run is a transition bit, so all 31 units switch at each edge whatever the code, and
# each high and low UI is bounded by one rising and one falling crossing. The first bits settle the
# levels at the pad.
ALTERNATE_BITS = 32
ALTERNATE_SKIP_BITS = 8

# The sweep's figures are levels and the 1010 run's are crossings, so each run has its own largest step.
# At tt the levels moved by at most 0.03 dB and 0.1 mV from a 10 ps to an 80 ps step, and the sweep's CPU
# time stopped falling at 40 ps, where its breakpoints set the steps. The pulse-width distortion of a
# 1010 run after the prbs read -0.2 ps at 10 ps, 1.5 ps at 20 ps and 3.6 ps at 40 ps; the run of its own
# read -1.65 ps at 10 ps and -1.68 ps at 5 ps. Started from the settled state, it reads 1.4 ps below the
# run after the prbs, whose 110 ns of data move the levels.
SWEEP_STEP = "40p"
ALTERNATE_STEP = "10p"
MAX_STEP_DB = 2.0
RANGE_DB = 9.0


# stimulus

def bit_source(bits, start, vdd):
    """A pwl of bits, bit i from start + i UI, each change a ramp of EDGE at the bit's start."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = start + index * UI
            points += [(change, bits[index - 1]), (change + EDGE, bits[index])]
    return "pwl(" + " ".join(f"{time:.5e} {value * vdd:g}" for time, value in points) + ")"


def select_sources(codes, starts, vdd):
    """Five pwl sources for the select pins, code k of codes from starts[k]."""
    sources = []
    for bit in range(5):
        levels = [(code >> bit) & 1 for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                points += [(starts[index], levels[index - 1]), (starts[index] + EDGE, levels[index])]
        sources.append("pwl(" + " ".join(f"{time:.5e} {value * vdd:g}" for time, value in points) + ")")
    return sources


def deck(title, vdd, main, post, selects, enable, control, hints=(), line=("xline padp padn farp farn line_14db",)):
    """The same devices in every deck, so that a mismatch sample draws the same values in each; line may stand in
    for the 14 dB line between the pads."""
    return "\n".join([
        f"* {title}",
        *includes(LEVELS, stdcells=True),
        "",
        "* supplies: the driver, the logic's buffers, the far end",
        f"vdriver vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        f"vfar vdd_far 0 {vdd}",
        "",
        "* data, selects and enable through the logic's buffers",
        f"vmain main_source 0 {main}",
        f"vpost post_source 0 {post}",
        f"venable enable_source 0 {enable}",
        *[f"vselect{bit} select{bit}_source 0 {source}" for bit, source in enumerate(selects)],
        "xmain main main_source vdd_logic 0 sg13g2_buf_1",
        "xpost post post_source vdd_logic 0 sg13g2_buf_1",
        "xenable en enable_source vdd_logic 0 sg13g2_buf_1",
        *[f"xselect{bit} sel{bit} select{bit}_source vdd_logic 0 sg13g2_buf_1" for bit in range(5)],
        "",
        "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vdd vdd 0 driver",
        "xbiasload bias_ok_logic bias_ok vdd_logic 0 sg13g2_buf_1",
        "",
        "* line, far-end pads and termination",
        *line,
        "xfarp farp farp_core vdd_far 0 pad",
        "xfarn farn farn_core vdd_far 0 pad",
        "rterm farp_core farn_core 100",
        *hints,
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


# start-up

def startup(run, vdd, stand_in=False):
    """Delay from en to bias_ok in seconds, or None unless bias_ok rises within BIAS_TIMEOUT and stays high.

    en rises from low with the supply up, through a kit buffer, data held low at code 0. The run stops
    SETTLE_TIME after bias_ok rises, or a little past the time-out without a rise, and a fall of bias_ok
    after its rise counts as no start-up. Its last few nanoseconds go to settled.raw for settled_hints, except
    with stand_in, where STAND_IN_LINE takes the line's place and the step is SETTLE_STEP."""
    run = pathlib.Path(run)
    enable = bit_source([0, 1], ENABLE_TIME - UI, vdd)
    control = [
        f"option gmin={STARTUP_GMIN:g}",
        f"stop when v(bias_ok) > {vdd / 2:g}",
        f"tran 1n {STARTUP_STOP:.5e} 0 {SETTLE_STEP if stand_in else startup_step():.5e}",
        "let last = time[length(time) - 1]",
        f"if last < {STARTUP_STOP - 1e-9:.5e}",
        f"let until = last + {SETTLE_TIME:.5e}",
        "delete all",
        "stop when time > $&until",
        "resume",
        "end",
        "wrdata startup.txt v(en) v(bias_ok)",
    ]
    if stand_in:
        line = STAND_IN_LINE
    else:
        line = ("xline padp padn farp farn line_14db",)
        control += [
            f"let cut-tstart = time[length(time) - 1] - {SETTLED_SPAN:.5e}",
            "cutout",
            "set filetype=ascii",
            "write settled.raw",
        ]
    title = "replica start-up from en low" + (", the line stood in by its resistance and capacitance" if stand_in else "")
    simulate(run, "startup", deck(title, vdd, "0", "0", ["0"] * 5, enable, control, line=line))
    rows = table(run / "startup.txt", 2)
    return startup_delay(rows, vdd)


def startup_step():
    """The largest time step of the run from en low, below the shortest delay of the line's T elements."""
    return STEP_MARGIN * min(line_delays((ROOT / LEVELS[1]).read_text()))


def line_delays(text):
    """The td of every T element in a netlist, in seconds; a T element without one plain number fails."""
    delays = []
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].lower().startswith("t"):
            continue
        values = [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("td=")]
        try:
            delay = float(values[0]) if len(values) == 1 else math.nan
        except ValueError:
            delay = math.nan
        if not math.isfinite(delay) or delay <= 0:
            fail(f"a T element without one positive td: {line.strip()[:60]}")
        delays.append(delay)
    if not delays:
        fail("the line netlist holds no T element")
    return delays


def startup_delay(rows, vdd):
    """From (time, en, bias_ok) rows: bias_ok's first rise after en's, if within the time-out and never undone.

    The rows must last SETTLE_TIME past a rise, or up to the time-out without one."""
    enable = crossings([(row[0], row[1]) for row in rows], vdd / 2, True)
    if len(enable) != 1:
        fail(f"en crossed half the supply upwards {len(enable)} times, once expected")
    bias = [(row[0], row[2]) for row in rows if row[0] >= enable[0]]
    if bias[0][1] > vdd / 2:
        return None
    rises = [time for time in crossings(bias, vdd / 2, True) if time - enable[0] <= BIAS_TIMEOUT]
    falls = crossings(bias, vdd / 2, False)
    end = min(rises[0] + SETTLE_TIME, STARTUP_STOP) if rises else ENABLE_TIME + BIAS_TIMEOUT
    if rows[-1][0] < end - 1e-12:
        fail(f"the start-up waveform ends at {rows[-1][0] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
    if not rises or falls:
        return None
    return rises[0] - enable[0]


# settled state as hints for the measurement run
# The operating point with en high failed in some mismatch samples after gmin and source stepping. The
# start-up run's circuit, settled after en, is a solution of the same devices, and its node voltages
# guide the measurement run's operating point. The line's own nodes are left to the solver.

def settled_hints(run):
    """.nodeset lines from the end of the start-up run in run."""
    path = pathlib.Path(run) / "settled.raw"
    if not path.exists():
        fail(f"no settled state in {path}")
    return nodesets(path.read_text())


def nodesets(text):
    """.nodeset lines from the last point of an ascii raw file, for every node voltage outside the line."""
    lines = text.split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        words = " ".join(lines[values_at:]).split()
        points = len(words) // (count + 1)
        last = words[(points - 1) * (count + 1):points * (count + 1)]
        values = [float(word) for word in last[1:]]
    except (StopIteration, ValueError, IndexError):
        fail("the settled state's raw file cannot be read")
    if points < 1 or len(words) % (count + 1) or not all(math.isfinite(value) for value in values):
        fail("the settled state's raw file holds no whole point")
    hints = [f".nodeset {name}={value:.6g}" for name, value in zip(names, values)
             if name.startswith("v(") and "#" not in name and not name.startswith("v(xline.")]
    if not any(name == "v(xdriver.ct)" for name in names):
        fail("the settled state holds no centre tap")
    return hints


# measurements

def value_at(rows, time):
    """(time, value) rows linearly interpolated at time."""
    index = bisect.bisect_left([row[0] for row in rows], time)
    if index == 0 or index == len(rows):
        fail(f"no waveform at {time * 1e9:.3f} ns")
    (t0, v0), (t1, v1) = rows[index - 1], rows[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def latency(rows, edge):
    """Time from a source edge to the first rising zero crossing of the differential rows after it."""
    later = [time for time in crossings(rows, 0.0, True) if time > edge]
    if not later or later[0] - edge > 3 * UI:
        fail(f"no rising crossing within three UI of the source edge at {edge * 1e9:.3f} ns")
    return later[0] - edge


def amplitudes(rows, rise, fall, delay):
    """Transition and steady amplitudes of one code from the differential rows.

    rise and fall are the source times of the runs' first edges. Each bit is read at its centre, half a UI
    after the edge's crossing; the steady bit is the fourth of its run. Amplitudes are half the high less
    the low, so an offset drops out."""
    centre = delay + UI / 2
    high_transition = value_at(rows, rise + centre)
    high_steady = value_at(rows, rise + centre + STEADY_BIT * UI)
    low_transition = value_at(rows, fall + centre)
    low_steady = value_at(rows, fall + centre + STEADY_BIT * UI)
    return (high_transition - low_transition) / 2, (high_steady - low_steady) / 2


def deemphasis_db(transition, steady):
    if transition <= 0 or steady <= 0:
        fail(f"an amplitude that is not positive: transition {transition * 1e3:.2f} mV, steady {steady * 1e3:.2f} mV")
    return 20 * math.log10(transition / steady)


def deemphasis_range(values):
    """Largest de-emphasis reached from code 0 while each step between neighbours is at most MAX_STEP_DB. A code
    whose amplitudes are not both positive (None) has no de-emphasis, so the range stops before it."""
    reached = [values[0]]
    for previous, value in zip(values, values[1:]):
        if value is None or abs(value - previous) > MAX_STEP_DB:
            break
        reached.append(value)
    return max(reached)


def deemphasis_step(values):
    """Largest step between neighbouring codes from code 0 up to the first code at or above RANGE_DB."""
    last = next((code for code, value in enumerate(values) if value is not None and value >= RANGE_DB),
                len(values) - 1)
    if last == 0:
        return 0.0
    if any(value is None for value in values[:last + 1]):
        return None
    return max(abs(value - previous) for previous, value in zip(values[:last], values[1:last + 1]))


def unit_means(rows, start, stop):
    """Mean of the (time, value) rows over each whole UI from start to stop, by the trapezoid rule."""
    means = []
    times = [row[0] for row in rows]
    begin = start
    while begin + UI <= stop + 1e-15:
        end = begin + UI
        points = [(begin, value_at(rows, begin))]
        points += [row for row in rows[bisect.bisect_right(times, begin):bisect.bisect_left(times, end)]]
        points.append((end, value_at(rows, end)))
        area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
        means.append(area / UI)
        begin = end
    if not means:
        fail("no whole UI to average the common mode over")
    return means


def pulse_widths(rows, start, stop):
    """Mean high and mean low UI width from the zero crossings of the differential rows between start and stop.

    A run of n UI between two crossings counts as one UI of its width less n - 1 UI, so a prbs and a 1010
    run read alike. A high run starts at a rising crossing. Crossings closer than half a UI, or fewer than
    four runs of either sign, fail."""
    events = sorted([(time, True) for time in crossings(rows, 0.0, True) if start <= time <= stop]
                    + [(time, False) for time in crossings(rows, 0.0, False) if start <= time <= stop])
    widths = {True: [], False: []}
    for (t0, rising), (t1, _) in zip(events, events[1:]):
        count = round((t1 - t0) / UI)
        if count < 1:
            fail(f"crossings {(t1 - t0) * 1e12:.1f} ps apart at {t0 * 1e9:.3f} ns, less than half a UI")
        widths[rising].append(t1 - t0 - (count - 1) * UI)
    if min(len(widths[True]), len(widths[False])) < 4:
        fail(f"{len(widths[True])} high and {len(widths[False])} low runs between the crossings, four of each needed")
    return sum(widths[True]) / len(widths[True]), sum(widths[False]) / len(widths[False])


def worst_common_mode(means, centre):
    """The UI mean farthest from centre, signed as measured."""
    return max(means, key=lambda value: abs(value - centre))


def peak_to_peak(rows, start, stop):
    window = [value for time, value in rows if start <= time <= stop]
    if len(window) < 2:
        fail("no waveform in the ripple window")
    return max(window) - min(window)


# bridge currents at the operating point

def device(segment, name, kind):
    return f"@n.xdriver.xbridge.xsegment{segment}.{name}.nsg13_lv_{kind}"


def replica_device(name, kind):
    return f"@n.xdriver.xreplica.{name}.nsg13_lv_{kind}"


# Data low at code 0 turns on padp's sink and padn's source in every segment.
ON_DEVICES = [(segment, "xsinkp", "nmos") for segment in range(5)] + [(segment, "xsourcen", "pmos") for segment in range(5)]
OFF_DEVICES = [(segment, "xsourcep", "pmos") for segment in range(5)] + [(segment, "xsinkn", "nmos") for segment in range(5)]
REPLICA_DEVICES = [("xsourcep", "pmos"), ("xsinkn", "nmos"), ("xoffsensen", "nmos"), ("xoffsensep", "pmos")]
OFF_SENSE_UNITS = 8


def operating_point_vectors():
    vectors = []
    for segment, name, kind in ON_DEVICES:
        vectors += [f"{device(segment, name, kind)}[{item}]" for item in ("ids", "vds", "vdss")]
    vectors += [f"{device(segment, name, kind)}[ids]" for segment, name, kind in OFF_DEVICES]
    vectors += [f"{replica_device(name, kind)}[ids]" for name, kind in REPLICA_DEVICES]
    return vectors


def bridge_figures(log):
    def sum_per_unit(devices, kind):
        return sum(measured(log, f"{device(segment, name, k)}[ids]") for segment, name, k in devices if k == kind)

    on_n, on_p = sum_per_unit(ON_DEVICES, "nmos"), sum_per_unit(ON_DEVICES, "pmos")
    off_n, off_p = sum_per_unit(OFF_DEVICES, "nmos"), sum_per_unit(OFF_DEVICES, "pmos")
    headroom = min(measured(log, f"{device(s, n, k)}[vds]") - measured(log, f"{device(s, n, k)}[vdss]") for s, n, k in ON_DEVICES)
    on_vds = min(measured(log, f"{device(s, n, k)}[vds]") for s, n, k in ON_DEVICES)
    replica = {name: measured(log, f"{replica_device(name, kind)}[ids]") for name, kind in REPLICA_DEVICES}
    on, off = (on_n + on_p) / 2 / UNITS, (off_n + off_p) / 2 / UNITS
    if not on > 10 * off > 0:
        fail(f"the bridge is not switched at its operating point: {on * 1e6:.2f} uA on, {off * 1e6:.3f} uA off a unit")
    return {
        "on_current_ua": on * 1e6,
        "off_current_ua": off * 1e6,
        "on_current_n_ua": on_n / UNITS * 1e6,
        "on_current_p_ua": on_p / UNITS * 1e6,
        "off_current_n_ua": off_n / UNITS * 1e6,
        "off_current_p_ua": off_p / UNITS * 1e6,
        "replica_on_current_ua": (replica["xsourcep"] + replica["xsinkn"]) / 2 * 1e6,
        "replica_off_current_n_ua": replica["xoffsensen"] / OFF_SENSE_UNITS * 1e6,
        "replica_off_current_p_ua": replica["xoffsensep"] / OFF_SENSE_UNITS * 1e6,
        "bridge_current_ma": (on_n + on_p) / 2 * 1e3,
        "headroom_mv": headroom * 1e3,
        "on_vds_min_mv": on_vds * 1e3,
    }


# the measurement run

def sweep_timing():
    """Main bits from SWEEP_START, the select code from each start time, each code's rise and fall source edges,
    the prbs's start, the 1010 run's start and the run's end."""
    bits = [0] * LEAD_BITS
    codes, starts, edges = [], [], []
    for code in CODES:
        block = SWEEP_START + len(bits) * UI
        codes.append(code)
        starts.append(block + SELECT_BIT * UI)
        edges.append((block + RISE_BIT * UI, block + FALL_BIT * UI))
        bits += BLOCK
    prbs_start = SWEEP_START + len(bits) * UI
    codes.append(PRBS_CODE)
    starts.append(prbs_start + SELECT_BIT * UI)
    bits += prbs7(PRBS_BITS)
    return bits, codes, starts, edges, prbs_start, SWEEP_START + len(bits) * UI


def alternate_timing():
    """Main bits of the 1010 run from SWEEP_START, the start of its 1010 bits and the run's end."""
    bits = [0] * LEAD_BITS + [1, 0] * (ALTERNATE_BITS // 2)
    return bits, SWEEP_START + LEAD_BITS * UI, SWEEP_START + len(bits) * UI


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])

    with phase("nearend start-up"):
        delay = startup(run, vdd)
    if delay is None:
        fail(f"bias_ok did not rise within {BIAS_TIMEOUT * 1e6:.2f} us of en and stay high")

    bits, codes, starts, edges, prbs_start, stop = sweep_timing()
    main_source = bit_source(bits, SWEEP_START, vdd)
    post_source = bit_source([bits[0]] + bits[:-1], SWEEP_START, vdd)
    selects = select_sources(codes, starts, vdd)
    control = [
        "op",
        "print " + " ".join(operating_point_vectors()) + " > operating_point.txt",
        f"tran 2p {stop:.5e} 0 {SWEEP_STEP}",
        "wrdata near.txt v(padp) v(padn)",
        "wrdata levels.txt " + " ".join(f"v(xdriver.{net})" for net in LEVEL_NETS),
        "wrdata bias.txt v(bias_ok)",
    ]
    hints = settled_hints(run)
    with phase("nearend sweep and prbs"):
        simulate(run, "nearend", deck(f"driver into the 14 dB line at {corner}", vdd, main_source, post_source,
                                      selects, str(vdd), control, hints=hints))

    # the 1010 run at the prbs's code
    bits, _, stop = alternate_timing()
    main_source = bit_source(bits, SWEEP_START, vdd)
    post_source = bit_source([bits[0]] + bits[:-1], SWEEP_START, vdd)
    selects = select_sources([PRBS_CODE], [0.0], vdd)
    control = [
        f"tran 1p {stop:.5e} 0 {ALTERNATE_STEP}",
        "wrdata alternate.txt v(padp) v(padn)",
        "wrdata alternate_bias.txt v(bias_ok)",
    ]
    with phase("nearend 1010"):
        simulate(run, "alternate", deck(f"driver into the 14 dB line at {corner}, 1010", vdd, main_source,
                                        post_source, selects, str(vdd), control, hints=hints))
    report(run, vdd, delay)
    print(f"cpu_s = {cpu_seconds():.1f}")


def report(run, vdd, delay):
    """Figures from the measurement run's files, with the start-up delay."""
    bits, codes, starts, edges, prbs_start, stop = sweep_timing()
    _, alternate_start, alternate_stop = alternate_timing()
    figures = bridge_figures((run / "operating_point.txt").read_text())

    # bias_ok must hold through both runs
    for name in ("bias.txt", "alternate_bias.txt"):
        if min(value for time, value in columns(run / name)) < vdd / 2:
            fail(f"bias_ok fell during the measurement run ({name})")

    # de-emphasis per code
    near = table(run / "near.txt", 2)
    differential = [(time, p - n) for time, p, n in near]
    delay_data = latency(differential, edges[0][0])
    values = []
    for code, (rise, fall) in zip(CODES, edges):
        transition, steady = amplitudes(differential, rise, fall, delay_data)
        if code > 0 and (transition <= 0 or steady <= 0):
            # no de-emphasis at this code; the range stops before it and the step is not measured
            print(f"deemphasis_code{code}: not measured, transition {transition * 1e3:.2f} mV and steady "
                  f"{steady * 1e3:.2f} mV, an amplitude that is not positive")
            values.append(None)
            continue
        values.append(deemphasis_db(transition, steady))
        if code == 0:
            figures["amplitude_mv"] = steady * 1e3
        print(f"deemphasis_code{code}_db = {values[-1]:.4f}")

    # common mode over every whole UI after the first edge, in both runs
    common = [(time, (p + n) / 2) for time, p, n in near]
    means = unit_means(common, edges[0][0] + delay_data - UI / 2, stop)
    alternate = table(run / "alternate.txt", 2)
    common = [(time, (p + n) / 2) for time, p, n in alternate]
    means += unit_means(common, alternate_start + delay_data - UI / 2, alternate_stop)
    cm = worst_common_mode(means, 0.6)

    # level ripple under prbs
    levels = table(run / "levels.txt", 4)
    ripple = {}
    for index, net in enumerate(LEVEL_NETS):
        rows = [(row[0], row[index + 1]) for row in levels]
        ripple[net] = peak_to_peak(rows, prbs_start + RIPPLE_SKIP_BITS * UI, stop)

    # pulse-width distortion at the pad
    differential = [(time, p - n) for time, p, n in alternate]
    high, low = pulse_widths(differential, alternate_start + ALTERNATE_SKIP_BITS * UI, alternate_stop)

    print(f"deemphasis_max_db = {deemphasis_range(values):.4f}")
    step = deemphasis_step(values)
    if step is None:
        print("deemphasis_step_db: not measured, a code up to the range's end has no de-emphasis")
    else:
        print(f"deemphasis_step_db = {step:.4f}")
    print(f"deemphasis_min_db = {abs(values[0]):.4f}")
    print(f"deemphasis_zero_signed_db = {values[0]:.4f}")
    print(f"cm_v = {cm:.5f}")
    print(f"cm_low_v = {min(means):.5f}")
    print(f"cm_high_v = {max(means):.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for net in LEVEL_NETS:
        print(f"ripple_{net}_mv = {ripple[net] * 1e3:.3f}")
    print(f"ripple_max_mv = {max(ripple.values()) * 1e3:.3f}")
    print(f"pad_pwd_ps = {abs(high - low) * 1e12:.3f}")
    print(f"pad_pwd_signed_ps = {(high - low) * 1e12:.3f}")
    print(f"startup_ns = {delay * 1e9:.2f}")
    print(f"data_delay_ps = {delay_data * 1e12:.2f}")


if __name__ == "__main__":
    main()
