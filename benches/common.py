"""Helpers shared by the benches: decks through ngspice, wrdata files, threshold crossings and PRBS7."""

import ctypes
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy

ROOT = pathlib.Path.cwd()
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def fail(message):
    print(f"{pathlib.Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def cpu_seconds():
    """User and system CPU seconds of this process and of every child process that it has waited for, so the
    ngspice runs of simulate and the shared library's sessions alike."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class phase:
    """Prints to stderr the CPU seconds that a phase of a bench took, as 'phase NAME: S CPU s'."""

    def __init__(self, name):
        self.name = name

    def __enter__(self):
        self.start = cpu_seconds()
        return self

    def __exit__(self, *_):
        print(f"phase {self.name}: {cpu_seconds() - self.start:.1f} CPU s", file=sys.stderr)
        return False


def includes(levels=(), stdcells=False):
    """The corner's header and the signoff netlist, then the levels above the leaf blocks."""
    found = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    found += [f'.include "{ROOT / path}"' for path in levels]
    if stdcells:
        found.append(f'.include "{STDCELLS}"')
    return found


def simulate(run, name, text, retry_on=None):
    """Writes NAME.sp in run, runs it in batch mode and fails on any ngspice error; returns the log. With retry_on,
    a failed run whose log holds that text returns None instead, for the caller to run again otherwise."""
    run = pathlib.Path(run)
    (run / f"{name}.sp").write_text(text)
    start = cpu_seconds()
    with open(run / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    print(f"deck {name}: {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
    log = (run / f"{name}.log").read_text(errors="replace")
    if done.returncode or "Error" in log or "error:" in log or "aborted" in log:
        if retry_on and retry_on in log:
            return None
        fail(f"ngspice failed, see {run / name}.log")
    return log


def measured(log, name):
    """A '.meas' or 'print' result 'name = value' from an ngspice log; a missing or failed one fails."""
    for line in log.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                break
            if math.isfinite(value):
                return value
            break
    fail(f"the measure {name} is missing or failed")


def table(path, count=1):
    """Rows of a wrdata file as (time, value 1 .. value count); wrdata repeats the time before each value."""
    path = pathlib.Path(path)
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            fail(f"{path.name}: a row that is not numbers: {line.strip()[:60]}")
        if len(numbers) != 2 * count:
            fail(f"{path.name}: a row of {len(numbers)} numbers where {2 * count} were expected")
        row = (numbers[0], *numbers[1::2])
        if not all(math.isfinite(number) for number in row) or rows and row[0] <= rows[-1][0]:
            fail(f"{path.name}: a non-finite value or a time out of order at {line.strip()[:60]}")
        rows.append(row)
    if len(rows) < 2:
        fail(f"{path.name} holds no waveform")
    return rows


def columns(path):
    """A wrdata file of one vector as (time, value) rows."""
    return table(path, 1)


def crossings(rows, level, rising=True):
    """Times at which the (time, value) rows cross level in one direction, by linear interpolation."""
    found = []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def rising_edges(rows, level):
    return crossings(rows, level, True)


def falling_edges(rows, level):
    return crossings(rows, level, False)


def unit_interval_errors(rows, ui, origin, start, stop):
    """Even less odd and high less low unit interval of an NRZ waveform, from its zero crossings between start and
    stop, in seconds.

    Each crossing's departure from a grid of ui, phased to the crossings' own mean, is fitted as a constant plus one
    term for the boundary's parity and one for its direction, so a pattern that pairs a parity with a direction more
    often than the other does not mix the two. A UI is even when it starts an even number of UIs after origin. Both
    figures are what a 1010 stream and its other polarity would show on average."""
    times, directions = [], []
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if start <= t0 and t1 <= stop and (v0 < 0 <= v1 or v0 > 0 >= v1):
            times.append(t0 + (t1 - t0) * -v0 / (v1 - v0))
            directions.append(1 if v1 > v0 else -1)
    if len(times) < 8:
        fail(f"only {len(times)} zero crossings lie between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    cycles = numpy.array(times) - origin
    phase = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * cycles / ui))) / (2 * numpy.pi)
    boundary = numpy.round(cycles / ui - phase)
    departure = cycles - (boundary + phase) * ui
    if numpy.max(numpy.abs(departure)) > ui / 4:
        fail(f"a zero crossing lies {numpy.max(numpy.abs(departure)) * 1e12:.1f} ps off the unit interval grid")
    odd = numpy.where(boundary % 2 == 1, 1.0, -1.0)
    falling = -numpy.array(directions, dtype=float)
    if abs(numpy.sum(odd)) == len(odd) or abs(numpy.sum(falling)) == len(falling):
        fail("the zero crossings do not hold both parities and both directions")
    (_, parity, direction), *_ = numpy.linalg.lstsq(numpy.vstack([numpy.ones_like(odd), odd, falling]).T, departure,
                                                    rcond=None)

    # an even UI runs from an even boundary to the next, odd one
    return {"even_odd": 4 * float(parity), "high_low": 4 * float(direction), "crossings": len(times)}


def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, the new bit shifted in at the bottom, first bit first."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def solution(path):
    """Node voltages of an operating point written by 'print all', device-internal nodes and branches left out."""
    found = {}
    for line in path.read_text().split("\n"):
        if " = " not in line:
            continue
        node, value = (word.strip() for word in line.split(" = ", 1))
        if "#" in node:
            continue
        try:
            voltage = float(value)
        except ValueError:
            fail(f"{path.name}: a node voltage that is not a number: {line.strip()[:60]}")
        if not math.isfinite(voltage):
            fail(f"the operating point in {path.name} gives {node} = {value}")
        found[node] = voltage
    return found


# driver settled from en low
# With the redesigned replica the driver's operating point with en high failed gmin and source stepping in
# decks that hold the 14 dB line, at tt and ff and in mismatch samples. The operating point exists and a sweep
# of the supply reaches it, but the search from zero runs the last stage and the pads through states that ask
# the level drivers for current they cannot give, and the line's T elements leave the pads on a near-singular
# network. The driver settled from en low under the deck's static inputs, with the line stood in by its
# direct-current resistance and its capacitance, is a solution of the same devices, and its node voltages start
# the search; the deck's own gmin of 100 pS then regularises the line.
SETTLE_LINE_RESISTANCE = 8.4
SETTLE_LINE_CAPACITANCE = 121e-12
SETTLE_ENABLE = 20e-9
SETTLE_STOP = 2.5e-6
SETTLE_STEP = 10e-9
SETTLE_SPAN = 30e-9
LINE_GMIN = 1e-10


def driver_settled(run, name, vdd, main, post, code):
    """Node voltages of the driver settled from en low with main and post held at main and post (volts) and the
    selects at code, from a run named name in run: xdriver's nodes and the near-end pads."""
    run = pathlib.Path(run)
    selects = [vdd if (code >> bit) & 1 else 0.0 for bit in range(5)]
    half = SETTLE_LINE_CAPACITANCE / 2
    text = "\n".join([
        f"* driver settled from en low, {name}",
        *includes(["ip/driver.sp"], stdcells=True),
        f"vdriver vdd 0 {vdd}",
        f"vlogic vdd_logic 0 {vdd}",
        f"vfar vdd_far 0 {vdd}",
        f"vmain main 0 {main:.6g}",
        f"vpost post 0 {post:.6g}",
        *[f"vsel{bit} sel{bit} 0 {level:g}" for bit, level in enumerate(selects)],
        f"venable enable_source 0 pwl(0 0 {SETTLE_ENABLE:.4e} 0 {SETTLE_ENABLE + 40e-12:.4e} {vdd})",
        "xenable en enable_source vdd_logic 0 sg13g2_buf_1",
        "xdriver main post sel0 sel1 sel2 sel3 sel4 en padp padn bias_ok vdd vdd vdd 0 driver",
        "",
        "* line as its resistance, half its capacitance at each end",
        f"rlinep padp farp {SETTLE_LINE_RESISTANCE}",
        f"rlinen padn farn {SETTLE_LINE_RESISTANCE}",
        f"clinep padp 0 {half:.4e}",
        f"clinen padn 0 {half:.4e}",
        f"cfarp farp 0 {half:.4e}",
        f"cfarn farn 0 {half:.4e}",
        "xfarp farp farp_core vdd_far 0 pad",
        "xfarn farn farn_core vdd_far 0 pad",
        "rterm farp_core farn_core 100",
        "",
        ".control",
        f"tran 1n {SETTLE_STOP:.4e} 0 {SETTLE_STEP:.4e}",
        f"let cut-tstart = time[length(time) - 1] - {SETTLE_SPAN:.4e}",
        "cutout",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]) + "\n"
    simulate(run, name, text)
    found = raw_last_point(run / f"{name}.raw")
    kept = {node: value for node, value in found.items() if node.startswith("xdriver.") or node in ("padp", "padn")}
    if "xdriver.ct" not in kept:
        fail(f"the settled driver in {name}.raw holds no centre tap")
    return kept


def raw_last_point(path):
    """Node voltages at the last point of an ascii raw file, branches left out."""
    lines = pathlib.Path(path).read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        points = len(words) // (count + 1)
        last = [float(word) for word in words[(points - 1) * (count + 1) + 2:points * (count + 1)]]
    except (StopIteration, ValueError, IndexError):
        fail(f"{pathlib.Path(path).name} cannot be read")
    if points < 1 or len(words) % (count + 1) or len(last) != count - 1:
        fail(f"{pathlib.Path(path).name} holds no whole point")
    found = {}
    for name, value in zip(names[1:], last):
        if name.startswith("v(") and "#" not in name and math.isfinite(value):
            found[name[2:-1]] = value
    return found


def nodeset_lines(found, prefix=""):
    """.nodeset lines for node voltages, with prefix put before every node inside the driver."""
    return [f".nodeset v({prefix if node.startswith('xdriver.') else ''}{node})={value:.6g}"
            for node, value in found.items()]


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class SharedSpice:
    """One circuit in ngspice's shared library, whose transient pauses at given times so that sources can be
    altered between the stops; any ngspice error fails."""

    LIBRARY = "/usr/local/lib/libngspice.so"
    ERRORS = ("Error", "error:", "aborted", "Timestep too small")

    def __init__(self, log_path, lines):
        self.log = open(log_path, "w")
        self.failure = None
        try:
            self.library = ctypes.CDLL(self.LIBRARY)
        except OSError as error:
            fail(f"ngspice's shared library can't be loaded: {error}")
        text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        ended = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                 ctypes.c_void_p)
        self.callbacks = (text(self.on_output), text(lambda *_: 0), ended(self.on_exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # the shared library reads no .spiceinit, so the run's own one is sent line by line
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            fail("SPICE_USERINIT_DIR is not set, so the kit's device models cannot be loaded")
        for line in pathlib.Path(folder, ".spiceinit").read_text().split("\n"):
            if line.strip() and not line.strip().startswith("*"):
                self.command(line.strip())
        self.command("set num_threads=1")
        circuit = [line.encode() for line in lines] + [b".end"]
        self.library.ngSpice_Circ((ctypes.c_char_p * (len(circuit) + 1))(*circuit, None))
        self.check("loading the circuit")

    def on_output(self, text, *_):
        line = text.decode(errors="replace") if text else ""
        self.log.write(line + "\n")
        if self.failure is None and any(word in line for word in self.ERRORS):
            self.failure = line
        return 0

    def on_exit(self, status, *_):
        if self.failure is None:
            self.failure = f"ngspice exited with status {status}"
        return 0

    def check(self, what):
        self.log.flush()
        if self.failure is not None:
            fail(f"ngspice failed at {what}: {self.failure} (see {self.log.name})")

    def command(self, text):
        self.log.write(f"> {text}\n")
        if self.library.ngSpice_Command(text.encode()) != 0 and self.failure is None:
            self.failure = f"command refused: {text}"
        self.check(text)

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            fail(f"ngspice has no vector {name}")
        return numpy.ctypeslib.as_array(info.contents.v_realdata, (info.contents.v_length,)).copy()

    def plot(self):
        name = self.library.ngSpice_CurPlot()
        if not name:
            fail("ngspice has no current plot")
        return name.decode()

    def run_to(self, time, start=None):
        """Runs the transient on to time, starting it with the tran line start when given."""
        self.command("delete all")
        self.command(f"stop when time > {time:.6e}")
        self.command(start if start else "resume")
