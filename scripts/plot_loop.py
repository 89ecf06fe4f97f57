"""Bode plot of the outer-loop return ratio at each level, from the loop_outer testbench."""

import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import measure

LEVELS = [("low", "1.75 V"), ("sinkq", "quiescent current sunk"), ("mid", "mid-supply"), ("high", "VDD - 1 V")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of loop_outer")
    parser.add_argument("png")
    parser.add_argument("--title", default="tsuba outer loop, fast mode, typical corner, extracted core")
    args = parser.parse_args(argv)

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for name, label in LEVELS:
        frequency, ratio = measure.return_ratio_file(os.path.join(args.folder, f"loop_outer_{name}.txt"))
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(ratio)), label=label)
        phase_axis.semilogx(frequency, measure.unwrapped_phase(ratio), label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylim(-60, 100)
    phase_axis.set_ylim(-300, 0)
    gain_axis.set_title(args.title, fontsize=9)
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
