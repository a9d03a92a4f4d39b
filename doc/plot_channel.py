#!/usr/bin/env python3
# generates doc/channel.png from ngspice runs of the channel netlists and the rlgc equations
import io
import pathlib
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402


def main():
    log = io.StringIO()
    figure, (loss_axis, pulse_axis) = plt.subplots(1, 2, figsize=(9, 3.4))

    with tempfile.TemporaryDirectory() as folder:
        directory = pathlib.Path(folder)

        # loss against frequency
        for line, colour in (("line_14db", "tab:blue"), ("line_18db", "tab:red")):
            frequencies, gain = channel.ac_sweep(line, directory, log)
            loss = -20 * np.log10(np.abs(gain))
            rlgc = channel.rlgc_s21(channel.generate.layout(line), frequencies)
            marked = channel.insertion_loss(frequencies, gain)
            loss_axis.plot(frequencies / 1e9, loss, color=colour, label=f"{line} netlist")
            loss_axis.plot(frequencies / 1e9, -20 * np.log10(np.abs(rlgc)), color="black",
                           linestyle=":", linewidth=1)
            loss_axis.plot([1.25], [marked], "o", color=colour)
            loss_axis.annotate(f"{marked:.2f} dB", (1.25, marked), textcoords="offset points",
                               xytext=(8, -12), fontsize=8)
        loss_axis.plot([], [], color="black", linestyle=":", linewidth=1, label="rlgc equations")
        loss_axis.set_xlim(0, 5)
        loss_axis.invert_yaxis()
        loss_axis.set_xlabel("frequency (GHz)")
        loss_axis.set_ylabel("differential insertion loss (dB)")
        loss_axis.grid(alpha=0.3)
        loss_axis.legend(fontsize=8)

        # one-ui pulse through the 14 dB line
        netlist, _ = channel.netlist_pulse("line_14db", directory, log)
        frequencies, spectrum = channel.reference_spectrum(channel.generate.layout("line_14db"))
        error, delay, reference, _ = channel.pulse_error(netlist, frequencies, spectrum)

    time = np.arange(len(netlist)) * channel.STEP * 1e9
    shown = (time > 7) & (time < 13)
    pulse_axis.plot(time[shown], 1e3 * netlist[shown], label="netlist (ngspice)")
    pulse_axis.plot(time[shown], 1e3 * reference[shown], linestyle="--",
                    label=f"inverse fft of s21, shifted {delay * 1e12:.1f} ps")
    pulse_axis.plot(time[shown], 1e3 * (netlist - reference)[shown], color="grey", linewidth=0.8,
                    label=f"difference, largest {error:.2f} % of peak")
    pulse_axis.set_xlabel("time (ns)")
    pulse_axis.set_ylabel("differential output (mV, 1 V input)")
    pulse_axis.set_title("line_14db, 400 ps pulse with 50 ps edges", fontsize=9)
    pulse_axis.grid(alpha=0.3)
    pulse_axis.legend(fontsize=8)

    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "channel.png", dpi=90)


if __name__ == "__main__":
    main()
