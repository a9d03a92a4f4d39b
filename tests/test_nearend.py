#!/usr/bin/env python3
import math
import os
import pathlib
import shutil
import sys
import tempfile

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tally import check, check_near, check_fails, guarded, load, summary  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


nearend = load("nearend_bench", ROOT / "benches" / "nearend.py")
UI = nearend.UI


# synthetic near-end waveform

# One code's block as the bench sends it, on a 5 ps grid: the first bit of each run at plus or minus transition,
# the rest at plus or minus steady, each change a 60 ps ramp starting DELAY after the source edge, on an offset.
DELAY = 230e-12
RAMP = 60e-12
STEP = 5e-12


def block_wave(transition, steady, offset=0.0):
    levels = []
    previous = 0
    run = 0
    bits = [0, 0, 0, 0] + list(nearend.BLOCK) + [0, 0]
    for bit in bits:
        run = run + 1 if bit == previous else 1
        previous = bit
        size = transition if run == 1 else steady
        levels.append(size if bit else -size)
    levels[0:4] = [-steady] * 4
    start = 1e-9
    knots = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        edge = start + index * UI + DELAY - RAMP / 2
        knots += [(edge, levels[index - 1]), (edge + RAMP, levels[index])]
    knots.append((start + (len(levels) + 1) * UI, levels[-1]))
    rows = []
    count = int(knots[-1][0] / STEP)
    position = 0
    for index in range(count + 1):
        time = index * STEP
        while knots[position + 1][0] < time:
            position += 1
        (t0, v0), (t1, v1) = knots[position], knots[position + 1]
        value = v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        rows.append((time, value + offset))
    block = start + 4 * UI
    return rows, block + nearend.RISE_BIT * UI, block + nearend.FALL_BIT * UI


def test_amplitudes():
    # the ramp from -100 to 200 mV is centred on DELAY, so it crosses zero a third of the way along
    rows, rise, fall = block_wave(0.200, 0.100)
    check_near(nearend.latency(rows, rise) * 1e12, (DELAY - RAMP / 6) * 1e12, 0.01, "latency to the first rising crossing in ps")
    transition, steady = nearend.amplitudes(rows, rise, fall, DELAY)
    check_near(transition * 1e3, 200.0, 1e-6, "transition amplitude in mV")
    check_near(steady * 1e3, 100.0, 1e-6, "steady amplitude in mV")
    check_near(nearend.deemphasis_db(transition, steady), 20 * math.log10(2), 1e-6, "de-emphasis of 2 to 1 in dB")

    # code 9 of 31 units with an offset of 30 mV, which the amplitudes must drop
    rows, rise, fall = block_wave(0.200, 0.200 * 13 / 31, offset=0.030)
    transition, steady = nearend.amplitudes(rows, rise, fall, DELAY)
    check_near(nearend.deemphasis_db(transition, steady), 7.548, 1e-3, "code 9 with an offset in dB")

    # a transition bit smaller than the steady one gives a negative value
    rows, rise, fall = block_wave(0.090, 0.100)
    transition, steady = nearend.amplitudes(rows, rise, fall, DELAY)
    check_near(nearend.deemphasis_db(transition, steady), 20 * math.log10(0.9), 1e-6, "negative de-emphasis in dB")

    # rise and fall swapped gives negative amplitudes, which the de-emphasis refuses
    rows, rise, fall = block_wave(0.200, 0.100)
    transition, steady = nearend.amplitudes(rows, fall, rise, DELAY)
    check(transition < 0 and steady < 0, "swapped edges give negative amplitudes")
    check_fails(lambda: nearend.deemphasis_db(transition, steady), "de-emphasis of negative amplitudes")
    check_fails(lambda: nearend.deemphasis_db(0.2, 0.0), "de-emphasis of a zero steady amplitude")

    # reading a bit one UI early would take the steady level before the edge
    wrong, _ = nearend.amplitudes(rows, rise, fall, DELAY - UI)
    check(abs(wrong - 0.200) > 0.05, "a UI of timing error is visible")

    # no crossing near the edge, and a time outside the waveform
    check_fails(lambda: nearend.latency(rows, rows[-1][0] - UI), "latency with no crossing after the edge")
    check_fails(lambda: nearend.value_at(rows, rows[-1][0] + UI), "a value after the waveform's end")


# de-emphasis range and step

def test_range_and_step():
    # steps of 1.5, 1.8, 2.5: the range stops before the 2.5 dB step, at its largest value so far
    check_near(nearend.deemphasis_range([0.0, 1.5, 3.3, 5.8, 7.0]), 3.3, 1e-9, "range stops at a step over 2 dB")
    # the same steps in the other order: the first step is too large, so only code 0 is reached
    check_near(nearend.deemphasis_range([0.0, 2.5, 4.3, 5.8, 7.0]), 0.0, 1e-9, "range stops at once")
    # a dip on the way counts as a step by its size, and the range is the largest value reached
    check_near(nearend.deemphasis_range([0.0, 1.9, 3.8, 3.0, 4.9, 6.8]), 6.8, 1e-9, "range through a dip")
    check_near(nearend.deemphasis_range([0.0, 1.9, 3.8, 1.5, 3.4]), 3.8, 1e-9, "range stops at a fall over 2 dB")
    check_near(nearend.deemphasis_range([0.0, -0.5, -1.0, None, -2.0]), 0.0, 1e-9, "range stops before a code with no de-emphasis")
    check_near(nearend.deemphasis_range([0.0, 1.5, 3.0, None, 4.5]), 3.0, 1e-9, "range up to a code with no de-emphasis")
    check(nearend.deemphasis_step([0.0, -0.5, -1.0, None, -2.0]) is None, "no step where a code has no de-emphasis")
    # the ideal table from 31 units reaches past 9 dB at code 10 in steps under 2 dB
    ideal = [20 * math.log10(31 / (31 - 2 * code)) for code in range(16)]
    check_near(ideal[9], 7.55, 0.01, "ideal code 9")
    check_near(ideal[10], 9.00, 0.01, "ideal code 10")
    check_near(ideal[11], 10.74, 0.01, "ideal code 11")
    # code 10 is 8.9997 dB, so the step row runs to code 11, and the step from 11 to 12 is 2.18 dB
    check_near(nearend.deemphasis_range(ideal), ideal[11], 1e-9, "ideal range up to the last step under 2 dB")
    check_near(nearend.deemphasis_step(ideal), ideal[11] - ideal[10], 1e-9, "ideal largest step up to 9 dB")

    # largest step up to the first code at or above 9 dB, large step early or late, and beyond it ignored
    check_near(nearend.deemphasis_step([0.0, 1.9, 3.0, 4.0, 6.0, 7.5, 9.1, 12.0]), 2.0, 1e-9, "step, largest in the middle")
    check_near(nearend.deemphasis_step([0.0, 0.5, 2.6, 4.0, 5.9, 7.5, 9.1, 12.0]), 2.1, 1e-9, "step, largest early")
    check_near(nearend.deemphasis_step([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 9.4, 9.5]), 2.4, 1e-9, "step, largest last")
    check_near(nearend.deemphasis_step([0.0, 1.0, 2.0, 3.0, 9.0, 9.5]), 6.0, 1e-9, "step onto exactly 9 dB")
    check_near(nearend.deemphasis_step([0.0, 1.0, 0.2, 1.4]), 1.2, 1e-9, "step with no code at 9 dB, over all codes")


# common mode and ripple

def test_common_mode():
    # each UI at 0.65 for its first half and 0.55 for its second averages to 0.60, and one UI lifted by 40 mV
    rows = []
    for index in range(6):
        lift = 0.04 if index == 3 else 0.0
        begin = index * UI
        rows += [(begin + 1e-12, 0.65 + lift), (begin + UI / 2 - 1e-12, 0.65 + lift),
                 (begin + UI / 2 + 1e-12, 0.55 + lift), (begin + UI - 1e-12, 0.55 + lift)]
    means = nearend.unit_means(rows, 2e-12, 5 * UI + 2e-12)
    check(len(means) == 5, f"five whole UI averaged, {len(means)} found")
    check_near(means[0], 0.60, 1e-4, "mean of a UI half high and half low")
    check_near(means[3], 0.64, 1e-3, "mean of the lifted UI")
    check_near(nearend.worst_common_mode([0.60, 0.63, 0.55, 0.61], 0.6), 0.55, 1e-12, "worst below, after one above")
    check_near(nearend.worst_common_mode([0.60, 0.55, 0.57, 0.66], 0.6), 0.66, 1e-12, "worst above, after one below")
    check_fails(lambda: nearend.unit_means(rows, 0.0, UI / 2), "a window shorter than a UI")

    check_near(nearend.peak_to_peak([(0.0, 0.70), (1e-9, 0.74), (2e-9, 0.69), (3e-9, 0.90)], 0.5e-9, 2.5e-9), 0.05, 1e-12,
               "peak to peak inside the window only")
    check_fails(lambda: nearend.peak_to_peak([(0.0, 0.7), (1e-9, 0.7)], 2e-9, 3e-9), "ripple window with no waveform")


# pulse-width distortion

def pulse_wave(bits, rise_shift, fall_shift, glitch=None):
    """Differential rows of bits from 1 ns on a 1 ps grid, +-100 mV, each rising crossing rise_shift after its UI
    boundary and each falling one fall_shift after it, through 60 ps ramps; a glitch is a time of a 20 ps dip."""
    knots = [(0.0, 0.1 if bits[0] else -0.1)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = 1e-9 + index * UI + (rise_shift if bits[index] else fall_shift)
            knots += [(centre - RAMP / 2, knots[-1][1]), (centre + RAMP / 2, -knots[-1][1])]
    knots.append((1e-9 + (len(bits) + 1) * UI, knots[-1][1]))
    rows = []
    position = 0
    for index in range(int(knots[-1][0] / 1e-12) + 1):
        time = index * 1e-12
        while knots[position + 1][0] < time:
            position += 1
        (t0, v0), (t1, v1) = knots[position], knots[position + 1]
        value = v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        if glitch is not None and glitch <= time <= glitch + 20e-12:
            value = -value
        rows.append((time, value))
    return rows, 1e-9 + len(bits) * UI


def test_pulse_widths():
    # rising crossings 6 ps early and falling ones 6 ps late: each high UI 12 ps long, each low UI 12 ps short
    alternate = [0, 0] + [1, 0] * 12
    rows, stop = pulse_wave(alternate, -6e-12, 6e-12)
    high, low = nearend.pulse_widths(rows, 1.5e-9, stop)
    check_near(high * 1e12, 412.0, 1e-3, "high UI of a 1010 run in ps")
    check_near(low * 1e12, 388.0, 1e-3, "low UI of a 1010 run in ps")
    check_near((high - low) * 1e12, 24.0, 1e-3, "high less low UI of a 1010 run in ps")
    # the other order, and a smaller distortion that is not a multiple of the first
    rows, stop = pulse_wave(alternate, 4e-12, -3e-12)
    high, low = nearend.pulse_widths(rows, 1.5e-9, stop)
    check_near((high - low) * 1e12, -14.0, 1e-3, "high less low UI with the low UI longer in ps")
    # a prbs reads alike, each run of n UI counted as one UI of its width less n - 1 UI
    rows, stop = pulse_wave([0, 0] + nearend.prbs7(60), -6e-12, 6e-12)
    high, low = nearend.pulse_widths(rows, 1.5e-9, stop)
    check_near(high * 1e12, 412.0, 1e-3, "high UI of a prbs in ps")
    check_near((high - low) * 1e12, 24.0, 1e-3, "high less low UI of a prbs in ps")
    # the window keeps its crossings only
    rows, stop = pulse_wave(alternate, -6e-12, 6e-12)
    high, low = nearend.pulse_widths(rows, 3e-9, 8e-9)
    check_near((high - low) * 1e12, 24.0, 1e-3, "high less low UI inside a window in ps")

    # a glitch, a flat waveform and too few runs fail
    rows, stop = pulse_wave(alternate, -6e-12, 6e-12, glitch=4.1e-9)
    check_fails(lambda: nearend.pulse_widths(rows, 1.5e-9, stop), "a glitch of two crossings 20 ps apart")
    rows, stop = pulse_wave([0] * 20, 0.0, 0.0)
    check_fails(lambda: nearend.pulse_widths(rows, 1.5e-9, stop), "a waveform without crossings")
    rows, stop = pulse_wave([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1], 0.0, 0.0)
    check_fails(lambda: nearend.pulse_widths(rows, 1.5e-9, stop), "three runs")


# start-up

def startup_rows(rise=None, fall=None, en=21e-9, stop=None):
    stop = stop or en + nearend.BIAS_TIMEOUT + 0.4e-6
    rows = []
    for index in range(0, int(stop / 10e-9) + 1):
        time = index * 10e-9
        enable = 1.2 if time > en else 0.0
        high = rise is not None and time > rise and (fall is None or time < fall)
        rows.append((time, enable, 1.2 if high else 0.0))
    return rows


def test_startup():
    # samples every 10 ns: en crosses half the supply at 25 ns and bias_ok at 1.205 us
    check_near(nearend.startup_delay(startup_rows(rise=1.203e-6), 1.2) * 1e9, 1205 - 25, 1e-6, "start-up delay in ns")
    check(nearend.startup_delay(startup_rows(rise=7.0e-6), 1.2) is None, "a rise after the time-out")
    check(nearend.startup_delay(startup_rows(rise=1.2e-6, fall=3.0e-6), 1.2) is None, "a rise that falls again")
    check(nearend.startup_delay(startup_rows(), 1.2) is None, "no rise")
    check(nearend.startup_delay(startup_rows(rise=0.0), 1.2) is None, "bias_ok high before en")
    check_fails(lambda: nearend.startup_delay(startup_rows(rise=1.203e-6, en=20e-6, stop=7e-6), 1.2), "en that never rises")

    # the run stops 1.5 us after the rise, as ngspice stops it at the first point past that
    check_near(nearend.startup_delay(startup_rows(rise=1.203e-6, stop=2.71e-6), 1.2) * 1e9, 1180, 1e-6,
               "start-up delay from a run stopped after the hold")
    check(nearend.startup_delay(startup_rows(rise=1.203e-6, fall=2.6e-6, stop=2.71e-6), 1.2) is None, "a fall within the hold")
    check_fails(lambda: nearend.startup_delay(startup_rows(rise=1.203e-6, stop=2.6e-6), 1.2), "a run that stops within the hold")
    check_fails(lambda: nearend.startup_delay(startup_rows(stop=6.5e-6), 1.2), "a run without a rise that stops before the time-out")
    check_fails(lambda: nearend.startup_delay(startup_rows(rise=6.9e-6, stop=6.5e-6), 1.2), "a run that stops before a late rise")


def test_startup_decks():
    # the deck that each start-up sends to ngspice, and the delay read back from a waveform put in its place
    sent = {}

    def simulate(run, name, text):
        sent[name] = text
        rows = startup_rows(rise=1.203e-6, stop=2.71e-6)
        (pathlib.Path(run) / "startup.txt").write_text("".join(f"{t:.6e} {e:.6e} {t:.6e} {b:.6e}\n" for t, e, b in rows))
        return ""

    saved = nearend.simulate
    nearend.simulate = simulate
    saved_environment = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    os.environ.update(SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    try:
        with tempfile.TemporaryDirectory() as folder:
            for stand_in in (False, True):
                delay = nearend.startup(folder, 1.2, stand_in=stand_in)
                text = sent.pop("startup")
                label = "stand-in" if stand_in else "line"
                check_near(delay * 1e9, 1180, 1e-6, f"start-up delay through the {label}")
                check(("xline padp padn farp farn line_14db" in text) != stand_in, f"{label}: the 14 dB line instanced")
                check(("rlinep padp farp 8.4" in text and "cfarn farn 0 6.0500e-11" in text) == stand_in,
                      f"{label}: the line's resistance and half its capacitance at each end")
                step = f"0 {nearend.SETTLE_STEP if stand_in else nearend.startup_step():.5e}"
                check(f"tran 1n {nearend.STARTUP_STOP:.5e} {step}" in text, f"{label}: its largest step")
                check(("write settled.raw" in text) != stand_in, f"{label}: the settled state written for hints")
    finally:
        nearend.simulate = saved
        for name, value in saved_environment.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


# time step of the run from en low

def test_line_delays():
    delays = nearend.line_delays((CASES / "nearend_line_delays.sp").read_text())
    check(delays == [2.5e-9, 4e-10, 2.5e-9], f"delays of three T elements, upper and lower case: {delays}")
    channel = nearend.line_delays((ROOT / "channel" / "line_14db.sp").read_text())
    check_near(min(channel) * 1e12, 1225.59, 1e-6, "shortest delay of the 14 dB line, the cable's, in ps")
    check_near(max(channel) * 1e12, 6622.0, 1e-6, "longest delay of the 14 dB line, the board's, in ps")
    check(0.8 * min(channel) < nearend.startup_step() < min(channel), f"step limit {nearend.startup_step():.4g} s just below the cable's delay")
    check_fails(lambda: nearend.line_delays((CASES / "nearend_line_garbled.sp").read_text()), "a T element whose td is not a number")
    check_fails(lambda: nearend.line_delays("tline a 0 b 0 z0=50\n"), "a T element without a td")
    check_fails(lambda: nearend.line_delays("tline a 0 b 0 z0=50 td=1n td=2n\n"), "a T element with two td")
    check_fails(lambda: nearend.line_delays("tline a 0 b 0 z0=50 td=-1e-9\n"), "a negative td")
    check_fails(lambda: nearend.line_delays("* no line\nr1 a b 50\n"), "a netlist without a T element")


# bridge currents from the operating point's log

def operating_point_log(skip=None, garble=None):
    on_devices = {(segment, name) for segment, name, _ in nearend.ON_DEVICES}
    replica = {"xsourcep": 126e-6, "xsinkn": 128e-6, "xoffsensen": 8e-6, "xoffsensep": 8.8e-6}
    lines = []
    for vector in nearend.operating_point_vectors():
        parts = vector.split(".")
        item = vector.rsplit("[", 1)[1][:-1]
        if parts[2] == "xbridge":
            segment, name = int(parts[3][len("xsegment"):]), parts[4]
            on = (segment, name) in on_devices
            nmos = name.startswith("xsink")
            unit = (125e-6 if nmos else 135e-6) if on else (0.9e-6 if nmos else 1.1e-6)
            values = {"ids": unit * nearend.WEIGHTS[segment], "vds": 0.45 + 0.01 * segment, "vdss": 0.20}
            if on and segment == 3 and not nmos:
                values["vds"] = 0.38
        else:
            values = {"ids": replica[parts[3]]}
        if vector == skip:
            continue
        lines.append(f"{vector} = {'nan' if vector == garble else format(values[item], '.10e')}")
    return "\n".join(["Circuit: driver", *lines, ""])


def test_bridge_figures():
    figures = nearend.bridge_figures(operating_point_log())
    check_near(figures["on_current_ua"], 130.0, 1e-6, "on current a unit, mean of both sides, in uA")
    check_near(figures["on_current_n_ua"], 125.0, 1e-6, "nmos on current a unit in uA")
    check_near(figures["on_current_p_ua"], 135.0, 1e-6, "pmos on current a unit in uA")
    check_near(figures["off_current_ua"], 1.0, 1e-6, "off current a unit in uA")
    check_near(figures["bridge_current_ma"], 31 * 0.130, 1e-6, "bridge current in mA")
    check_near(figures["headroom_mv"], 180.0, 1e-6, "headroom, smallest vds less vdsat, in mV")
    check_near(figures["on_vds_min_mv"], 380.0, 1e-6, "smallest on vds in mV")
    check_near(figures["replica_on_current_ua"], 127.0, 1e-6, "replica on current in uA")
    check_near(figures["replica_off_current_n_ua"], 1.0, 1e-6, "replica off n current a unit in uA")
    check_near(figures["replica_off_current_p_ua"], 1.1, 1e-6, "replica off p current a unit in uA")
    vectors = nearend.operating_point_vectors()
    check_fails(lambda: nearend.bridge_figures(operating_point_log(skip=vectors[4])), "a log missing a vector")
    check_fails(lambda: nearend.bridge_figures(operating_point_log(garble=vectors[-1])), "a log with a nan")
    check_fails(lambda: nearend.bridge_figures((CASES / "nearend_op_garbled.txt").read_text()), "a garbled log")


# stimulus

def test_sweep():
    bits, codes, starts, edges, prbs_start, stop = nearend.sweep_timing()
    check(codes == list(range(16)) + [9], "codes 0 to 15, then the prbs code")
    check(len(edges) == 16 and len(starts) == 17, "one pair of edges for each swept code")

    def bit(time):
        return bits[round((time - nearend.SWEEP_START) / UI)]

    for code, ((rise, fall), start) in enumerate(zip(edges, starts)):
        ok = bit(rise) == 1 and bit(rise - UI) == 0 and bit(fall) == 0 and bit(fall - UI) == 1
        ok = ok and all(bit(rise + k * UI) == 1 for k in range(nearend.STEADY_BIT + 1))
        ok = ok and all(bit(fall + k * UI) == 0 for k in range(nearend.STEADY_BIT + 1))
        # the select changes in a run of zeros one UI before the rise, where main and post (main one UI late) agree
        ok = ok and bit(start - 2 * UI) == bit(start - UI) == bit(start) == 0 and abs(rise - start - UI) < 1e-15
        check(ok, f"code {code}: a rise and a fall with four steady bits after each, selects moved in a steady run")
    check_near((stop - prbs_start) / UI, nearend.PRBS_BITS, 1e-9, "prbs bits after the sweep")
    check(bits[-nearend.PRBS_BITS:] == nearend.prbs7(nearend.PRBS_BITS), "the prbs follows the sweep and ends it")

    # the 1010 run of its own: the first bits low, then the 1010 bits to its end
    bits, alternate_start, stop = nearend.alternate_timing()
    check_near((alternate_start - nearend.SWEEP_START) / UI, nearend.LEAD_BITS, 1e-9, "1010 bits after the first low bits")
    check_near((stop - alternate_start) / UI, nearend.ALTERNATE_BITS, 1e-9, "1010 bits to the run's end")
    check(bits == [0] * nearend.LEAD_BITS + [1, 0] * (nearend.ALTERNATE_BITS // 2), "the first bits low, then 1010")
    check(abs(starts[-1] - prbs_start - nearend.SELECT_BIT * UI) < 1e-15, "the prbs code set in its second bit")

    # the source's ramps start at each change and last one edge
    text = nearend.bit_source([0, 1, 1, 0], 1e-9, 1.2)
    values = [float(word) for word in text[4:-1].split()]
    pairs = list(zip(values[0::2], values[1::2]))
    expected = [(0.0, 0.0), (1.4e-9, 0.0), (1.44e-9, 1.2), (2.2e-9, 1.2), (2.24e-9, 0.0)]
    check(len(pairs) == len(expected) and all(abs(a - c) < 1e-15 and abs(b - d) < 1e-9 for (a, b), (c, d) in zip(pairs, expected)),
          f"pwl of 0110 from 1 ns: {pairs}")
    selects = nearend.select_sources([0, 5, 9], [0.0, 2e-9, 4e-9], 1.2)
    finals = [float(source[4:-1].split()[-1]) for source in selects]
    check(finals == [1.2, 0.0, 0.0, 1.2, 0.0], f"select pins end at code 9 with bit 0 first: {finals}")
    check("2.00000e-09 0 2.04000e-09 1.2 4.00000e-09 1.2 4.04000e-09 0" in selects[2],
          f"select bit 2 high from 2 to 4 ns for code 5: {selects[2]}")


# settled state as operating-point hints

def test_nodesets():
    hints = nearend.nodesets((CASES / "nearend_settled_good.txt").read_text())
    check(hints == [".nodeset v(xdriver.ct)=0.6045", ".nodeset v(padp)=0.5047"],
          f"hints from the last point, line and device-internal nodes and currents left out: {hints}")
    with tempfile.TemporaryDirectory() as folder:
        check_fails(lambda: nearend.settled_hints(folder), "a run folder without the settled state")
        shutil.copy(CASES / "nearend_settled_good.txt", pathlib.Path(folder) / "settled.raw")
        check(nearend.settled_hints(folder) == hints, "hints from the start-up run's settled.raw")
    check_fails(lambda: nearend.nodesets((CASES / "nearend_settled_garbled.txt").read_text()), "a garbled raw file")
    check_fails(lambda: nearend.nodesets((CASES / "nearend_settled_short.txt").read_text()), "a raw file cut within its last point")
    check_fails(lambda: nearend.nodesets(""), "an empty raw file")


# files written by ngspice

def test_files():
    check_fails(lambda: nearend.table(CASES / "nearend_near_garbled.txt", 2), "a garbled near-end file")
    check_fails(lambda: nearend.table(CASES / "nearend_levels_short_row.txt", 4), "a levels file with a short row")
    check_fails(lambda: nearend.table(CASES / "nearend_missing.txt", 2), "a missing file")
    rows = nearend.table(CASES / "nearend_near_good.txt", 2)
    check(len(rows) == 4 and rows[2][1] == 0.7, "a good near-end file reads as time, padp, padn")


for test in (test_amplitudes, test_range_and_step, test_sweep, test_nodesets, test_common_mode, test_pulse_widths, test_startup, test_startup_decks,
             test_line_delays,
             test_bridge_figures, test_files):
    guarded(test.__name__, test)
sys.exit(summary())
