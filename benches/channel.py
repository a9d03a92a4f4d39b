#!/usr/bin/env python3
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import generate  # noqa: E402

LOSS_FREQUENCY = 1.25e9
TERMINATION = 50.0
UNIT_INTERVAL = 400e-12
EDGE = 50e-12
PULSE_START = 100e-12
STEP = 1e-12
SIMULATED = 24e-9
SAMPLES = 32768
HIGHEST_FREQUENCY = 50e9
SHIFT_RANGE = 100e-12


class BenchError(Exception):
    pass


def run_ngspice(name, deck, directory, log):
    path = directory / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(directory / f"{name}.log", "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=output,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.write(f"{path.name}: ngspice exit {result.returncode}, {cpu:.2f} s cpu\n")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name}, see {name}.log")
    return cpu


def read_columns(path, columns):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}")
    if data.shape[0] < 2 or data.shape[1] != columns or not np.isfinite(data).all():
        raise BenchError(f"{path.name} has {data.shape} values or values that are not finite")
    return data


def testbench(name, line, analysis, sources):
    return "\n".join([
        f"{name} between 100 ohm differential terminations",
        f".include {ROOT / 'channel' / (line + '.sp')}",
        sources,
        "rsourcep sourcep inp 50",
        "rsourcen sourcen inn 50",
        f"xline inp inn outp outn {line}",
        "rload outp outn 100",
        ".control",
        "set num_threads=1",
        analysis,
        ".endc",
        ".end",
        ""])


def ac_sweep(line, directory, log):
    output = f"{line}_ac.txt"
    (directory / output).unlink(missing_ok=True)
    deck = testbench(f"{line} ac", line,
                     f"ac lin 500 10e6 5e9\nlet gain = 2 * (v(outp) - v(outn))\nwrdata {output} gain",
                     "vsourcep sourcep 0 dc 0 ac 0.5\nvsourcen sourcen 0 dc 0 ac 0.5 180")
    run_ngspice(f"{line}_ac", deck, directory, log)
    return read_ac(directory / output)


def read_ac(path):
    # frequency, real and imaginary part of the complex gain
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def insertion_loss(frequencies, gain):
    index = int(np.argmin(np.abs(frequencies - LOSS_FREQUENCY)))
    if abs(frequencies[index] - LOSS_FREQUENCY) > 1.0:
        raise BenchError("the sweep has no point at 1.25 GHz")
    if not np.isfinite(gain[index]):
        raise BenchError("the gain at 1.25 GHz is not finite")
    return -20 * math.log10(abs(gain[index]))


def pulse_source(sign):
    # one unit interval at the 50 % points, with linear edges of 50 ps
    level = 0.5 * sign
    width = UNIT_INTERVAL - EDGE
    return f"pulse(0 {level} {PULSE_START} {EDGE} {EDGE} {width} 1)"


def pulse_samples():
    time = np.arange(SAMPLES) * STEP
    rise = np.clip((time - PULSE_START) / EDGE, 0, 1)
    fall = np.clip((time - PULSE_START - UNIT_INTERVAL) / EDGE, 0, 1)
    return rise - fall


def netlist_pulse(line, directory, log):
    output = f"{line}_pulse.txt"
    (directory / output).unlink(missing_ok=True)
    sources = (f"vsourcep sourcep 0 {pulse_source(1)}\n"
               f"vsourcen sourcen 0 {pulse_source(-1)}")
    deck = testbench(f"{line} pulse", line,
                     f"tran {STEP:g} {SIMULATED:g} 0 {STEP:g}\n"
                     f"let differential = v(outp) - v(outn)\nwrdata {output} differential",
                     sources)
    cpu = run_ngspice(f"{line}_pulse", deck, directory, log)
    return read_pulse(directory / output), cpu


def read_pulse(path):
    # the differential output on the bench's 1 ps grid
    data = read_columns(path, 2)
    time = np.arange(int(round(SIMULATED / STEP))) * STEP
    if data[-1, 0] < time[-1] - STEP:
        raise BenchError(f"{path.name} stops at {data[-1, 0]:g} s")
    return np.interp(time, data[:, 0], data[:, 1])


def line_admittance(section, length, frequency):
    # four-port admittance of a uniform coupled line from its per-length z and y matrices
    series = section.series_impedance(frequency)
    shunt = section.shunt_admittance(frequency)
    values, vectors = np.linalg.eig(series @ shunt)
    gamma = np.sqrt(values)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    decay = np.exp(-2 * gamma * length)
    coth = (1 + decay) / (1 - decay)
    csch = 2 * np.exp(-gamma * length) / (1 - decay)
    inverse = np.linalg.inv(vectors)
    left = np.linalg.solve(series, vectors)
    near = left @ np.diag(gamma * coth) @ inverse
    across = -left @ np.diag(gamma * csch) @ inverse
    return np.block([[near, across], [across, near]])


def rlgc_s21(layout, frequencies):
    # nodal solution of the cascade between the same terminations as the netlist bench
    count = 2 * (len(layout) + 1)
    response = np.zeros(len(frequencies), complex)
    for index, frequency in enumerate(frequencies):
        frequency = max(frequency, 1.0)
        nodal = np.zeros((count, count), complex)
        for position, (section, length) in enumerate(layout):
            ports = slice(2 * position, 2 * position + 4)
            nodal[ports, ports] += line_admittance(section, length, frequency)
        nodal[0, 0] += 1 / TERMINATION
        nodal[1, 1] += 1 / TERMINATION
        load = np.array([[1, -1], [-1, 1]]) / (2 * TERMINATION)
        nodal[-2:, -2:] += load
        injected = np.zeros(count, complex)
        injected[:2] = np.array([0.5, -0.5]) / TERMINATION
        voltages = np.linalg.solve(nodal, injected)
        response[index] = 2 * (voltages[-2] - voltages[-1])
    return response


def reference_spectrum(layout):
    frequencies = np.fft.rfftfreq(SAMPLES, STEP)
    kept = frequencies <= HIGHEST_FREQUENCY
    response = np.zeros(len(frequencies), complex)
    response[kept] = rlgc_s21(layout, frequencies[kept])
    if abs(response[kept][-1]) > 1e-6:
        raise BenchError("the line still passes signal at the highest frequency computed")
    # the load sees half the source voltage when matched, so the voltage gain is s21 / 2
    return frequencies, 0.5 * response * np.fft.rfft(pulse_samples())


def best_shift(netlist, frequencies, spectrum):
    # a pure delay, first in 1 ps steps and then in 0.02 ps steps around the best
    count = len(netlist)

    def shifted(delay):
        return np.fft.irfft(spectrum * np.exp(-2j * np.pi * frequencies * delay), SAMPLES)[:count]

    def mismatch(delay):
        return float(np.sum((netlist - shifted(delay)) ** 2))

    coarse = np.arange(-SHIFT_RANGE, SHIFT_RANGE + STEP / 2, STEP)
    centre = min(coarse, key=mismatch)
    fine = centre + np.linspace(-STEP, STEP, 101)
    delay = min(fine, key=mismatch)
    if abs(delay) >= SHIFT_RANGE:
        raise BenchError("the best shift lies at the edge of the search")
    return delay, shifted(delay)


def largest_difference(netlist, reference):
    # in percent of the reference's peak, and where it lies
    if not (np.isfinite(netlist).all() and np.isfinite(reference).all()):
        raise BenchError("the pulses hold values that are not finite")
    peak = reference.max()
    if not peak > 0:
        raise BenchError("the reference pulse has no peak")
    difference = np.abs(netlist - reference)
    return 100 * difference.max() / peak, int(np.argmax(difference))


def pulse_error(netlist, frequencies, spectrum):
    if not (np.isfinite(netlist).all() and np.isfinite(spectrum).all()):
        raise BenchError("the pulses hold values that are not finite")
    delay, reference = best_shift(netlist, frequencies, spectrum)
    error, worst = largest_difference(netlist, reference)
    return error, delay, reference, worst


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    figures = {}
    failed = False
    with open(directory / "channel.log", "w") as log:
        for line, figure in (("line_14db", "loss_db"), ("line_18db", "loss_18db_db")):
            try:
                frequencies, gain = ac_sweep(line, directory, log)
                figures[figure] = insertion_loss(frequencies, gain)
                reference = -20 * math.log10(abs(rlgc_s21(generate.layout(line), [LOSS_FREQUENCY])[0]))
                log.write(f"{line}: {figures[figure]:.4f} dB from the netlist, {reference:.4f} dB"
                          f" from the rlgc equations, at 1.25 GHz\n")
            except BenchError as error:
                log.write(f"{line}: {error}\n")
                failed = True

        try:
            netlist, cpu = netlist_pulse("line_14db", directory, log)
            frequencies, spectrum = reference_spectrum(generate.layout("line_14db"))
            error, delay, reference, worst = pulse_error(netlist, frequencies, spectrum)
            figures["pulse_error_pct"] = error
            arrival = np.argmax(reference > 0.5 * reference.max()) * STEP
            log.write(f"line_14db pulse: peak {reference.max():.4f} of the 1 v input at"
                      f" {np.argmax(reference) * STEP * 1e9:.3f} ns, half peak at {arrival * 1e9:.3f} ns,"
                      f" netlist shifted by {delay * 1e12:.2f} ps, largest difference"
                      f" {error:.3f} % at {worst * STEP * 1e9:.3f} ns,"
                      f" {cpu:.2f} s cpu for {SIMULATED * 1e9:.0f} ns\n")
            np.savetxt(directory / "line_14db_pulse_compare.txt",
                       np.column_stack([np.arange(len(netlist)) * STEP, netlist, reference]),
                       header="time netlist rlgc_fft")
        except BenchError as error:
            log.write(f"line_14db pulse: {error}\n")
            failed = True

    for name in ("loss_db", "loss_18db_db", "pulse_error_pct"):
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            failed = True
            continue
        print(f"{name} = {value:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
