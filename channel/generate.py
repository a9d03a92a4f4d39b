#!/usr/bin/env python3
import argparse
import dataclasses
import pathlib

import numpy as np

SPEED_OF_LIGHT = 299792458.0
REFERENCE = 50.0
LOSS_FREQUENCY = 1.25e9
SKIN_FREQUENCY = 1e9
DIELECTRIC_BAND = (1e3, 1e12)

CABLE_LENGTH = 0.3
LINES = {"line_14db": 14.15, "line_18db": 18.15}

CELLS = 6
POLES = np.logspace(6, np.log10(3e10), 7)


# per metre and per conductor in si units; permittivity at the top of the dielectric band,
# skin resistance (real part) and loss tangent at 1 ghz
@dataclasses.dataclass(frozen=True)
class Section:
    name: str
    self_inductance: float
    mutual_inductance: float
    permittivity: float
    dc_resistance: float
    skin_resistance: float
    loss_tangent: float

    def inductance(self):
        return np.array([[self.self_inductance, self.mutual_inductance],
                         [self.mutual_inductance, self.self_inductance]])

    def capacitance(self):
        # one dielectric around both conductors, so L C = eps / c^2 in every mode
        return self.permittivity / SPEED_OF_LIGHT**2 * np.linalg.inv(self.inductance())

    def internal_impedance(self, frequency):
        root = np.sqrt(np.asarray(frequency, dtype=float) / SKIN_FREQUENCY)
        return self.dc_resistance + self.skin_resistance * (1 + 1j) * root

    def permittivity_ratio(self, frequency):
        # wideband debye dielectric: causal, loss tangent nearly flat across the band
        low, high = 2 * np.pi * np.array(DIELECTRIC_BAND)

        def shape(omega):
            return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)

        at_skin = shape(2 * np.pi * SKIN_FREQUENCY)
        spread = self.loss_tangent / (-at_skin.imag - self.loss_tangent * at_skin.real)
        return 1 + spread * shape(2 * np.pi * np.asarray(frequency, dtype=float))

    def series_impedance(self, frequency):
        omega = 2 * np.pi * frequency
        return self.internal_impedance(frequency) * np.eye(2) + 1j * omega * self.inductance()

    def shunt_admittance(self, frequency):
        omega = 2 * np.pi * frequency
        return 1j * omega * self.permittivity_ratio(frequency) * self.capacitance()

    def delay(self):
        return np.sqrt(self.permittivity) / SPEED_OF_LIGHT

    def odd_impedance(self):
        return (self.self_inductance - self.mutual_inductance) / self.delay()

    def even_impedance(self):
        return (self.self_inductance + self.mutual_inductance) / self.delay()


# stripline of about 0.1 mm copper in fr4
BOARD = Section("board", self_inductance=360e-9, mutual_inductance=35e-9, permittivity=3.6,
                dc_resistance=8.0, skin_resistance=85.0, loss_tangent=0.02)

# shielded twinax, 28 awg in foamed polyethylene
CABLE = Section("cable", self_inductance=245e-9, mutual_inductance=41e-9, permittivity=1.5,
                dc_resistance=0.2, skin_resistance=9.0, loss_tangent=3e-4)


def odd_mode_abcd(section, length, frequency):
    series = section.series_impedance(frequency)
    shunt = section.shunt_admittance(frequency)
    z = series[0, 0] - series[0, 1]
    y = shunt[0, 0] - shunt[0, 1]
    gamma = np.sqrt(z * y) * length
    impedance = np.sqrt(z / y)
    return np.array([[np.cosh(gamma), impedance * np.sinh(gamma)],
                     [np.sinh(gamma) / impedance, np.cosh(gamma)]])


def s21_from_abcd(abcd):
    a, b, c, d = abcd.ravel()
    return 2 / (a + b / REFERENCE + c * REFERENCE + d)


def line_s21(layout, frequencies):
    response = []
    for frequency in frequencies:
        chain = np.eye(2)
        for section, length in layout:
            chain = chain @ odd_mode_abcd(section, length, frequency)
        response.append(s21_from_abcd(chain))
    return np.array(response)


def loss_db(layout, frequency=LOSS_FREQUENCY):
    return -20 * np.log10(abs(line_s21(layout, [frequency])[0]))


def board_length(target_db):
    short, long = 0.05, 5.0
    for _ in range(60):
        middle = 0.5 * (short + long)
        if loss_db([(BOARD, middle), (CABLE, CABLE_LENGTH)]) < target_db:
            short = middle
        else:
            long = middle
    return round(0.5 * (short + long), 3)


def layout(name):
    return [(BOARD, board_length(LINES[name])), (CABLE, CABLE_LENGTH)]


def bulk_delay(layout):
    return sum(section.delay() * length for section, length in layout)


def nonnegative_least_squares(matrix, target, rounds=200):
    scale = np.linalg.norm(matrix, axis=0)
    matrix = matrix / scale
    count = matrix.shape[1]
    solution = np.zeros(count)
    active = np.zeros(count, bool)
    tolerance = 1e-12 * np.linalg.norm(target)
    for _ in range(rounds):
        gradient = matrix.T @ (target - matrix @ solution)
        free = np.where(active, -np.inf, gradient)
        if active.all() or free.max() <= tolerance:
            break
        active[np.argmax(free)] = True
        for _ in range(rounds):
            trial = np.zeros(count)
            trial[active] = np.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if (trial[active] > 0).all():
                break
            blocked = active & (trial <= 0)
            step = np.min(solution[blocked] / (solution[blocked] - trial[blocked]))
            solution = solution + step * (trial - solution)
            active &= solution > 1e-15 * np.abs(solution).max()
        solution = trial
    return solution / scale


def fit_frequencies():
    return np.concatenate([np.logspace(5, 8, 60)[:-1], np.arange(1e8, 2e10 + 1, 2.5e7)])


def fit(layout):
    frequencies = fit_frequencies()
    omega = 2 * np.pi * frequencies
    response = line_s21(layout, frequencies)
    shifted = response * np.exp(1j * omega * bulk_delay(layout))
    exponent = -(np.log(np.abs(shifted)) + 1j * np.unwrap(np.angle(shifted)))

    # weights follow the response, so the fit spends nothing where the line has no signal left
    weight = np.abs(response) + 1e-3
    weight[np.argmin(np.abs(frequencies - LOSS_FREQUENCY))] *= 30

    poles = 2 * np.pi * POLES
    columns = [np.ones_like(omega)]
    columns += [(1j * omega / pole) / (1 + 1j * omega / pole) for pole in poles]
    basis = np.array(columns).T * weight[:, None]
    matrix = np.vstack([basis.real, basis.imag])

    # the ladder is fitted through its cell equation, so the cells give the line's exponent exactly
    def attempt(extra_delay):
        residual = exponent - 1j * omega * extra_delay
        target = 2 * CELLS * REFERENCE * np.sinh(residual / (2 * CELLS)) * weight
        target = np.concatenate([target.real, target.imag])
        solution = nonnegative_least_squares(matrix, target)
        return np.linalg.norm(matrix @ solution - target), solution

    # what the t lines do not carry is left to the ladder, so search the split
    candidates = np.linspace(-200e-12, 400e-12, 61)
    best = min(candidates, key=lambda extra: attempt(extra)[0])
    candidates = np.linspace(best - 10e-12, best + 10e-12, 41)
    extra_delay = min(candidates, key=lambda extra: attempt(extra)[0])
    solution = attempt(extra_delay)[1]
    resistances = solution[1:]
    branches = [(r, r / pole) for r, pole in zip(resistances, poles) if r > 0]
    return bulk_delay(layout) + extra_delay, solution[0], branches


def series_branch(frequency, resistance, branches):
    omega = 2 * np.pi * frequency
    total = resistance
    for r, l in branches:
        total = total + 1j * omega * l * r / (r + 1j * omega * l)
    return total


def model_s21(frequencies, delay, resistance, branches):
    response = []
    for frequency in frequencies:
        cell_series = series_branch(frequency, resistance, branches) / CELLS
        half = np.array([[1, cell_series / 2], [0, 1]])
        shunt = np.array([[1, 0], [cell_series / REFERENCE**2, 1]])
        cell = half @ shunt @ half
        chain = np.linalg.matrix_power(cell, CELLS)
        phase = 2 * np.pi * frequency * delay
        line = np.array([[np.cos(phase), 1j * REFERENCE * np.sin(phase)],
                         [1j * np.sin(phase) / REFERENCE, np.cos(phase)]])
        response.append(s21_from_abcd(chain @ line))
    return np.array(response)


def number(value):
    return f"{value:.6g}"


def netlist(name):
    line = layout(name)
    delay, resistance, branches = fit(line)
    check = np.linspace(1e7, 1e10, 1000)
    error = np.abs(model_s21(check, delay, resistance, branches) - line_s21(line, check)).max()
    model_loss = -20 * np.log10(abs(model_s21([LOSS_FREQUENCY], delay, resistance, branches)[0]))

    text = ["* generated by channel/generate.py, do not edit by hand",
            f"* {name}: board trace {line[0][1]:.3f} m and cable {line[1][1]:.3f} m, differential loss at 1.25 GHz"
            f" between 100 ohm terminations",
            f"* {loss_db(line):.3f} dB from the rlgc equations, {model_loss:.3f} dB from this netlist"]
    for section, _ in line:
        capacitance = section.capacitance()
        text.append(
            f"* {section.name} per metre: l self {section.self_inductance * 1e9:.4g} nH,"
            f" l mutual {section.mutual_inductance * 1e9:.4g} nH,"
            f" c to ground {(capacitance[0, 0] + capacitance[0, 1]) * 1e12:.4g} pF,"
            f" c mutual {-capacitance[0, 1] * 1e12:.4g} pF at 1 THz,")
        text.append(
            f"*   r dc {section.dc_resistance:.4g} ohm, r skin {section.skin_resistance:.4g} ohm at 1 GHz"
            f" rising as sqrt f, permittivity {section.permittivity:.4g} at 1 THz,"
            f" loss tangent {section.loss_tangent:.4g} at 1 GHz (wideband debye, 1 kHz to 1 THz)")
    text.append(f"* loss section: {CELLS} constant-resistance cells of {REFERENCE:.0f} ohm per conductor,"
                f" {len(branches)} r-l poles from {POLES[0] / 1e6:.3g} MHz to {POLES[-1] / 1e9:.3g} GHz")
    text.append(f"* largest difference in s21 between this netlist and the rlgc equations up to 10 GHz {error:.4f}")
    text.append(f"* delay section: coupled lossless t lines, {delay * 1e9:.4f} ns in all")
    text.append(f".subckt {name} inp inn outp outn")

    # loss section
    # each shunt is the dual of its series branch, y = z / 50^2 per conductor, so the differential
    # mode sees 50 ohm per conductor at every frequency and the loss comes without the bulk delay;
    # the dual of the dc resistance sits between the conductors so that nothing leaks to ground
    elements = ["* series branches"]
    cell_resistance = resistance / CELLS
    cell_branches = [(r / CELLS, l / CELLS) for r, l in branches]
    for side in "pn":
        for position in range(CELLS + 1):
            scale = 0.5 if position in (0, CELLS) else 1.0
            start = f"in{side}" if position == 0 else f"{side}{position}"
            end = f"board{side}" if position == CELLS else f"{side}{position + 1}"
            nodes = [start] + [f"{side}{position}s{k + 1}" for k in range(len(cell_branches))] + [end]
            elements.append(f"r{side}{position}s0 {nodes[0]} {nodes[1]} {number(cell_resistance * scale)}")
            for k, (r, l) in enumerate(cell_branches):
                label = f"{side}{position}s{k + 1}"
                elements.append(f"r{label} {nodes[k + 1]} {nodes[k + 2]} {number(r * scale)}")
                elements.append(f"l{label} {nodes[k + 1]} {nodes[k + 2]} {number(l * scale)}")
    elements.append("")
    elements.append("* shunt branches")
    for position in range(1, CELLS + 1):
        elements.append(f"r{position}dc p{position} n{position} {number(2 * REFERENCE**2 / cell_resistance)}")
        for side in "pn":
            for k, (r, l) in enumerate(cell_branches):
                label = f"{side}{position}g{k + 1}"
                elements.append(f"r{label} {side}{position} {label} {number(REFERENCE**2 / r)}")
                elements.append(f"c{label} {label} 0 {number(l / REFERENCE**2)}")
    text += elements

    # delay section
    # three t lines per section model the coupled pair exactly, because both modes travel
    # at one speed: one per conductor at the even-mode impedance and one between them
    text.append("")
    text.append("* coupled delay lines")
    extra = delay - bulk_delay(line)
    starts = ("board", "cable")
    ends = ("cable", "out")
    for (section, length), start, end in zip(line, starts, ends):
        section_delay = section.delay() * length + (extra if section is BOARD else 0.0)
        even = REFERENCE * section.even_impedance() / section.odd_impedance()
        between = 2 * even * REFERENCE / (even - REFERENCE)
        td = number(section_delay)
        text.append(f"t{section.name}p {start}p 0 {end}p 0 z0={number(even)} td={td} rel=10")
        text.append(f"t{section.name}n {start}n 0 {end}n 0 z0={number(even)} td={td} rel=10")
        text.append(f"t{section.name}pn {start}p {start}n {end}p {end}n z0={number(between)} td={td} rel=10")
    text.append(f".ends {name}")
    count = sum(1 for entry in elements if entry[:1].isalpha()) + 6
    summary = dict(delay=delay, elements=count, model_loss=model_loss, loss=loss_db(line), error=error, layout=line)
    return "\n".join(text) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description="write the channel's ngspice subcircuits")
    parser.add_argument("--out", default=str(pathlib.Path(__file__).resolve().parent))
    arguments = parser.parse_args()
    for name in LINES:
        text, summary = netlist(name)
        path = pathlib.Path(arguments.out) / f"{name}.sp"
        path.write_text(text)
        print(f"{path}: board {summary['layout'][0][1]:.3f} m, {summary['loss']:.3f} dB rlgc,"
              f" {summary['model_loss']:.3f} dB netlist, delay {summary['delay'] * 1e9:.4f} ns,"
              f" {summary['elements']} elements, s21 error {summary['error']:.4f}")


if __name__ == "__main__":
    main()
