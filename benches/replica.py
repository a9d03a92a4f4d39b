"""Replica level loops: the response of each of the four levels to a small load-current step."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from common import fail, includes, simulate, table  # noqa: E402

LEVELS = ["ip/driver.sp"]
LEVEL_NETS = ("von_n", "voff_n", "von_p", "voff_p")

# The sourcing levels (von_n, voff_p) get a load to ground and the sinking levels (voff_n, von_p) a load
# from the supply, each 40 kohm of rppd behind a switch, about 20 ua, a fifth of a level's mean load at
# prbs. Each level is loaded in turn for LOAD_TIME and released for the same time, with the switch's gate
# driven through EDGE.
LOAD_LENGTH = 78.5e-6
LOAD_WIDTH = 0.5e-6
FIRST_STEP = 0.5e-6
LOAD_TIME = 2.5e-6
EDGE = 1e-9
MAX_STEP = 2e-9

# A level has settled once it stays within this fraction of its largest deviation from its final value, or
# within SETTLE_FLOOR, whichever is wider. The final value is its mean over the last FINAL_SPAN of the interval.
SETTLE_FRACTION = 0.1
SETTLE_FLOOR = 0.2e-3
FINAL_SPAN = 50e-9

# line
# The 14 dB line's delay is 7.8 ns, far shorter than the loops' time scales, so it stands here as its
# direct-current resistance and its capacitance to ground, 121 pf a conductor, which the centre tap's loop
# sees through the back termination. Its far end keeps the pads and the 100 ohm termination.
LINE_RESISTANCE = 8.4
LINE_CAPACITANCE = 121e-12


def step_times():
    """(level, switch on, switch off) for each level in turn."""
    steps = []
    start = FIRST_STEP
    for net in LEVEL_NETS:
        steps.append((net, start, start + LOAD_TIME))
        start += 2 * LOAD_TIME
    return steps, start


def switch_source(on, off, vdd, high_on):
    """A pwl gate drive that turns a switch on at on and off at off; high_on for an nmos switch."""
    low, high = (0.0, vdd) if high_on else (vdd, 0.0)
    points = [(0.0, low), (on, low), (on + EDGE, high), (off, high), (off + EDGE, low)]
    return "pwl(" + " ".join(f"{time:.5e} {value:g}" for time, value in points) + ")"


def deck(vdd, steps, stop):
    loads = []
    for net, on, off in steps:
        sourcing = net in ("von_n", "voff_p")
        gate = f"gate_{net}"
        loads.append(f"vload_{net} {gate} 0 {switch_source(on, off, vdd, sourcing)}")
        if sourcing:
            loads.append(f"xloadswitch_{net} load_{net} {gate} 0 0 sg13_lv_nmos w=2u l=0.13u")
            loads.append(f"xloadres_{net} xdriver.{net} load_{net} 0 rppd w={LOAD_WIDTH:g} l={LOAD_LENGTH:g}")
        else:
            loads.append(f"xloadswitch_{net} load_{net} {gate} vdd vdd sg13_lv_pmos w=4u l=0.13u")
            loads.append(f"xloadres_{net} load_{net} xdriver.{net} 0 rppd w={LOAD_WIDTH:g} l={LOAD_LENGTH:g}")
    return "\n".join([
        "* replica level loops, load steps",
        *includes(LEVELS, stdcells=True),
        "",
        "* supplies",
        f"vdriver vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        "",
        "* data low at code 0 and en high, through the logic's buffers",
        "vmain main_source 0 0",
        "vpost post_source 0 0",
        f"venable enable_source 0 {vdd}",
        "xmain main main_source vdd_logic 0 sg13g2_buf_1",
        "xpost post post_source vdd_logic 0 sg13g2_buf_1",
        "xenable en enable_source vdd_logic 0 sg13g2_buf_1",
        *[f"xselect{bit} sel{bit} 0 vdd_logic 0 sg13g2_buf_1" for bit in range(5)],
        "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vdd vdd 0 driver",
        "xbiasload bias_ok_logic bias_ok vdd_logic 0 sg13g2_buf_1",
        "",
        "* line and far end",
        f"rlinep padp farp {LINE_RESISTANCE:g}",
        f"rlinen padn farn {LINE_RESISTANCE:g}",
        f"clinep farp 0 {LINE_CAPACITANCE:g}",
        f"clinen farn 0 {LINE_CAPACITANCE:g}",
        "xfarp farp farp_core vdd 0 pad",
        "xfarn farn farn_core vdd 0 pad",
        "rterm farp_core farn_core 100",
        "",
        "* load steps",
        *loads,
        "",
        ".control",
        "op",
        "print v(bias_ok) " + " ".join(f"v(xdriver.{net})" for net in LEVEL_NETS) + " > operating_point.txt",
        f"tran 1n {stop:.5e} 0 {MAX_STEP:.5e}",
        "wrdata levels.txt " + " ".join(f"v(xdriver.{net})" for net in LEVEL_NETS) + " v(bias_ok)",
        ".endc",
        ".end",
    ]) + "\n"


def response(rows, start, stop):
    """Peak deviation, overshoot as a fraction of the peak and settling time of (time, value) rows after start."""
    before = [value for time, value in rows if start - FINAL_SPAN <= time < start]
    window = [(time, value) for time, value in rows if start <= time < stop]
    tail = [value for time, value in window if time >= stop - FINAL_SPAN]
    if not before or len(window) < 3 or not tail:
        fail(f"no waveform around the step at {start * 1e9:.1f} ns")
    initial = sum(before) / len(before)
    final = sum(tail) / len(tail)
    peak_time, peak = max(window, key=lambda row: abs(row[1] - initial))
    deviation = peak - initial
    if deviation == 0:
        fail(f"the level did not move at the step at {start * 1e9:.1f} ns")
    # overshoot: the farthest excursion past the final value, against the peak's sign, after the peak
    opposite = [-(value - final) * (1 if deviation > 0 else -1) for time, value in window if time > peak_time]
    overshoot = max([0.0] + opposite) / abs(deviation)
    band = max(SETTLE_FRACTION * abs(peak - final), SETTLE_FLOOR)
    outside = [time for time, value in window if abs(value - final) > band]
    settle = (outside[-1] - start) if outside else 0.0
    if outside and outside[-1] >= stop - FINAL_SPAN:
        fail(f"the level had not settled {(stop - start) * 1e9:.0f} ns after the step at {start * 1e9:.1f} ns")
    return deviation, overshoot, settle, final - initial


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if name not in os.environ:
            fail(f"{name} is not set")
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    steps, stop = step_times()
    simulate(run, "replica", deck(vdd, steps, stop))
    if "v(bias_ok)" not in (run / "operating_point.txt").read_text():
        fail("no operating point")
    rows = table(run / "levels.txt", 5)
    if min(row[5] for row in rows) < vdd / 2:
        fail("bias_ok is low during the load steps")
    worst_overshoot, worst_settle = 0.0, 0.0
    for index, (net, on, off) in enumerate(steps):
        level = [(row[0], row[index + 1]) for row in rows]
        for edge, start, stop_time in (("load", on, off), ("release", off, off + LOAD_TIME)):
            deviation, overshoot, settle, shift = response(level, start, stop_time)
            print(f"step_{net}_{edge}_peak_mv = {deviation * 1e3:.3f}")
            print(f"step_{net}_{edge}_overshoot_pct = {overshoot * 100:.2f}")
            print(f"step_{net}_{edge}_settle_ns = {settle * 1e9:.1f}")
            print(f"step_{net}_{edge}_shift_mv = {shift * 1e3:.3f}")
            worst_overshoot, worst_settle = max(worst_overshoot, overshoot), max(worst_settle, settle)
    print(f"step_overshoot_max_pct = {worst_overshoot * 100:.2f}")
    print(f"step_settle_max_ns = {worst_settle * 1e9:.1f}")


if __name__ == "__main__":
    main()
