#!/usr/bin/env python3
import importlib.util
import math
import pathlib
import sys
import tempfile
import warnings

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tally import check, check_near, guarded, summary  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

def check_fails(action, name):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            result = action()
    except bench.BenchError:
        check(True, name)
        return
    check(False, f"{name} (no error, gave {result!r:.60})")


# synthetic far-end pulse
# a gamma shape, slow to fall after a quick rise, so that swapped edges show; smooth enough to be
# band-limited on the 1 ps grid, so an exact delay and an fft delay agree
START = 7.5e-9
TAU = 150e-12
ORDER = 4
PEAK = 0.2
TIME = np.arange(bench.SAMPLES) * bench.STEP
COUNT = int(round(bench.SIMULATED / bench.STEP))
FREQUENCIES = np.fft.rfftfreq(bench.SAMPLES, bench.STEP)


def pulse(time):
    x = np.clip((np.asarray(time) - START) / TAU, 0, None)
    return PEAK * (x / ORDER) ** ORDER * np.exp(ORDER - x)


def bump(time, centre, height, width=20e-12):
    return height * np.exp(-0.5 * ((np.asarray(time) - centre) / width) ** 2)


REFERENCE = np.fft.rfft(pulse(TIME))
NETLIST_TIME = TIME[:COUNT]
EARLY = 7.0e-9
LATE = 12.0e-9


def test_shift():
    for shift in (37.3e-12, -52.7e-12):
        error, delay, reference, _ = bench.pulse_error(pulse(NETLIST_TIME - shift), FREQUENCIES, REFERENCE)
        label = f"pulse delayed by {shift * 1e12:.1f} ps"
        check_near(error, 0.0, 1e-4, f"{label}: error in percent")
        check_near(delay * 1e12, shift * 1e12, 0.011, f"{label}: shift found in ps")
        check_near(reference.max(), PEAK, 1e-6, f"{label}: peak of the shifted reference")
        check_near(np.argmax(reference) * bench.STEP * 1e9, (START + ORDER * TAU + shift) * 1e9, 0.0011,
                   f"{label}: time of the shifted reference's peak in ns")


def test_scale():
    for scale in (1.05, 0.95):
        error, delay, _, worst = bench.pulse_error(scale * pulse(NETLIST_TIME), FREQUENCIES, REFERENCE)
        label = f"netlist pulse scaled by {scale}"
        check_near(error, 5.0, 1e-6, f"{label}: error in percent")
        check_near(delay * 1e12, 0.0, 1e-6, f"{label}: shift in ps")
        check_near(worst * bench.STEP * 1e9, (START + ORDER * TAU) * 1e9, 0.0011, f"{label}: worst at the peak, ns")

    # the peak is the reference's, so a larger reference gives 0.05 / 1.05
    error = bench.pulse_error(pulse(NETLIST_TIME), FREQUENCIES, 1.05 * REFERENCE)[0]
    check_near(error, 100 * 0.05 / 1.05, 1e-6, "reference pulse scaled by 1.05: error in percent")


def test_bump():
    for centre, place in ((EARLY, "early"), (LATE, "late")):
        for side in ("netlist", "reference"):
            netlist = pulse(NETLIST_TIME)
            spectrum = REFERENCE
            added = bump(TIME, centre, 0.03 * PEAK)
            if side == "netlist":
                netlist = netlist + added[:COUNT]
            else:
                spectrum = spectrum + np.fft.rfft(added)
            error, delay, _, worst = bench.pulse_error(netlist, FREQUENCIES, spectrum)
            label = f"3 % bump {place} in the {side}"
            check_near(error, 3.0, 1e-4, f"{label}: error in percent")
            check_near(delay * 1e12, 0.0, 0.011, f"{label}: shift in ps")
            check_near(worst * bench.STEP * 1e9, centre * 1e9, 0.0011, f"{label}: worst at the bump, ns")

    # two bumps of unequal size, the larger one first and then last
    for first, last in ((0.03, 0.015), (0.015, 0.03)):
        netlist = pulse(NETLIST_TIME) + bump(NETLIST_TIME, EARLY, first * PEAK) - bump(NETLIST_TIME, LATE, last * PEAK)
        error, _, _, worst = bench.pulse_error(netlist, FREQUENCIES, REFERENCE)
        label = f"bumps of {first * 100:g} % early and -{last * 100:g} % late"
        check_near(error, 3.0, 1e-4, f"{label}: error in percent")
        check_near(worst * bench.STEP * 1e9, (EARLY if first > last else LATE) * 1e9, 0.0011,
                   f"{label}: worst at the larger bump, ns")


def test_inverted():
    reference = pulse(NETLIST_TIME)
    error, worst = bench.largest_difference(-reference, reference)
    check_near(error, 200.0, 1e-9, "inverted pulse against the aligned original: error in percent")
    check(worst == np.argmax(reference), "inverted pulse: worst at the peak")
    check_near(bench.largest_difference(reference, reference)[0], 0.0, 1e-12, "pulse against itself")

    # no delay aligns an inverted pulse, so the search runs to its edge and the measure refuses it
    check_fails(lambda: bench.pulse_error(-reference, FREQUENCIES, REFERENCE), "inverted pulse through the shift search")
    check_fails(lambda: bench.largest_difference(reference, -reference), "reference pulse without a positive peak")


def write_ac(path, frequencies, gain):
    # as ngspice's wrdata writes a complex vector: frequency, real part, imaginary part
    rows = [f" {f:.8e} {g.real: .8e} {g.imag: .8e} " for f, g in zip(frequencies, gain)]
    path.write_text("\n".join(rows) + "\n")


def test_insertion_loss(folder):
    # the bench's sweep, ac lin 500 10e6 5e9, with a loss rising as the root of frequency
    frequencies = np.linspace(10e6, 5e9, 500)
    for target in (14.15, 18.15):
        loss = target * np.sqrt(frequencies / bench.LOSS_FREQUENCY)
        gain = 10 ** (-loss / 20) * np.exp(-2j * np.pi * frequencies * 7e-9)
        path = folder / f"ac_{target:g}.txt"
        write_ac(path, frequencies, gain)
        read_frequencies, read_gain = bench.read_ac(path)
        check(len(read_frequencies) == 500, f"ac file of {target} dB: 500 points read")
        check_near(bench.insertion_loss(read_frequencies, read_gain), target, 1e-5,
                   f"insertion loss from an ac file of {target} dB at 1.25 GHz")

    check_near(bench.insertion_loss(np.array([1e9, 1.25e9, 1.5e9]), np.array([0.9, -0.5j, 0.1])),
               20 * math.log10(2), 1e-12, "insertion loss of a gain of -0.5j")
    check_fails(lambda: bench.insertion_loss(np.linspace(10e6, 5e9, 400), np.full(400, 0.2)),
                "sweep without a point at 1.25 GHz")
    check_fails(lambda: bench.insertion_loss(np.array([1e9, 1.25e9]), np.array([0.2, np.nan])),
                "gain that is not a number at 1.25 GHz")
    check_fails(lambda: bench.insertion_loss(np.array([1e9, 1.25e9]), np.array([0.2, np.inf])),
                "infinite gain at 1.25 GHz")


def test_read_pulse(folder):
    # ngspice's own uneven time points, put on the bench's 1 ps grid
    path = folder / "pulse.txt"
    rows = [(0.0, 0.0), (1e-14, 0.0), (2e-9, 0.0), (6e-9, 1.0), (bench.SIMULATED, 0.0)]
    path.write_text("".join(f" {t:.8e} {v: .8e} \n" for t, v in rows))
    samples = bench.read_pulse(path)
    check(len(samples) == COUNT, f"pulse file read into {COUNT} samples ({len(samples)})")
    check_near(samples[4000], 0.5, 1e-9, "pulse file at 4 ns")
    check_near(samples[6000], 1.0, 1e-9, "pulse file at 6 ns")
    check_near(samples[15000], 0.5, 1e-9, "pulse file at 15 ns")
    check_near(samples[-1], 1 / 18000, 1e-9, "pulse file at its last sample")


def test_broken_files(folder):
    check_fails(lambda: bench.read_ac(folder / "absent.txt"), "missing ac file")
    check_fails(lambda: bench.read_pulse(folder / "absent.txt"), "missing pulse file")
    check_fails(lambda: bench.read_ac(CASES / "channel_ac_garbled.txt"), "garbled ac file")
    check_fails(lambda: bench.read_ac(CASES / "channel_ac_non_finite.txt"), "ac file with nan")
    check_fails(lambda: bench.read_ac(CASES / "channel_ac_two_columns.txt"), "ac file without an imaginary part")
    check_fails(lambda: bench.read_pulse(CASES / "channel_pulse_empty.txt"), "empty pulse file")
    check_fails(lambda: bench.read_pulse(CASES / "channel_pulse_garbled.txt"), "pulse file with a short row")
    check_fails(lambda: bench.read_pulse(CASES / "channel_pulse_non_finite.txt"), "pulse file with inf")
    check_fails(lambda: bench.read_pulse(CASES / "channel_pulse_short.txt"), "pulse file that stops at 10 ns")

    netlist = pulse(NETLIST_TIME)
    netlist[9000] = np.nan
    check_fails(lambda: bench.pulse_error(netlist, FREQUENCIES, REFERENCE), "netlist pulse with nan")
    spectrum = REFERENCE.copy()
    spectrum[100] = np.inf
    check_fails(lambda: bench.pulse_error(pulse(NETLIST_TIME), FREQUENCIES, spectrum), "reference spectrum with inf")


def test_pulse_source():
    # the ngspice source pair and the fft's input must be one pulse: edges, width and level
    def ngspice_pulse(text, time):
        low, high, delay, rise, fall, width, _ = (float(value) for value in text[len("pulse("):-1].split())
        up = np.clip((time - delay) / rise, 0, 1)
        down = np.clip((time - delay - rise - width) / fall, 0, 1)
        return low + (high - low) * (up - down)

    time = TIME[:2000]
    differential = ngspice_pulse(bench.pulse_source(1), time) - ngspice_pulse(bench.pulse_source(-1), time)
    samples = bench.pulse_samples()[:2000]
    check_near(np.abs(differential - samples).max(), 0.0, 1e-9, "ngspice source pair against the fft's pulse")
    check_near(samples.max(), 1.0, 1e-12, "pulse level")
    half = np.flatnonzero(samples >= 0.5)
    check_near(half[0] * bench.STEP * 1e12, 125.0, 0.5, "pulse rises through half at 125 ps")
    check_near((half[-1] - half[0]) * bench.STEP * 1e12, 400.0, 1.5, "pulse is one unit interval wide at half")
    check_near(samples.sum() * bench.STEP * 1e12, 400.0, 1e-6, "pulse area is one unit interval")


def test_matched_line():
    # a lossless pair whose odd mode is 50 ohm passes the whole differential signal, delayed
    permittivity = 2.25
    delay = math.sqrt(permittivity) / bench.generate.SPEED_OF_LIGHT
    mutual = 30e-9
    lossless = bench.generate.Section("lossless", self_inductance=50 * delay + mutual, mutual_inductance=mutual,
                                      permittivity=permittivity, dc_resistance=0.0, skin_resistance=0.0,
                                      loss_tangent=0.0)
    frequencies = np.array([1e8, 1.25e9, 4e9])
    response = bench.rlgc_s21([(lossless, 0.2)], frequencies)
    check_near(np.abs(response).max(), 1.0, 1e-6, "matched lossless line: largest |s21|")
    check_near(np.abs(response).min(), 1.0, 1e-6, "matched lossless line: smallest |s21|")
    expected = np.exp(-2j * np.pi * frequencies * delay * 0.2)
    check_near(np.abs(response - expected).max(), 0.0, 1e-6, "matched lossless line: phase of a 1 ns delay")

    layout = bench.generate.layout("line_14db")
    loss = -20 * math.log10(abs(bench.rlgc_s21(layout, [bench.LOSS_FREQUENCY])[0]))
    check_near(loss, bench.generate.loss_db(layout), 1e-6, "line_14db: coupled nodal loss against the odd-mode loss")


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        guarded("pulse shifted", test_shift)
        guarded("pulse scaled", test_scale)
        guarded("pulse with bumps", test_bump)
        guarded("pulse inverted", test_inverted)
        guarded("insertion loss", lambda: test_insertion_loss(folder))
        guarded("pulse file", lambda: test_read_pulse(folder))
        guarded("broken files", lambda: test_broken_files(folder))
        guarded("pulse source", test_pulse_source)
        guarded("matched line", test_matched_line)
    return summary()


if __name__ == "__main__":
    sys.exit(main())
