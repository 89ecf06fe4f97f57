"""Plot of a wake-up waveform written by the wake testbench."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wake.txt from the wake testbench")
    parser.add_argument("png")
    parser.add_argument("--title", default="tsuba fast-mode wake-up, typical corner, extracted core")
    args = parser.parse_args(argv)

    data = measure.read_wrdata(args.data)
    time_us = measure.column(data, "time") * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time_us, measure.column(data, "v(out)"), label="out")
    axis.plot(time_us, measure.column(data, "v(xdut.xloops.xcore.mirror)"), label="mirror", linewidth=0.8)
    axis.plot(time_us, measure.column(data, "v(xdut.xloops.xcore.pd_gate)"), label="pd_gate", linewidth=0.8)
    axis.axvline(1.0, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (us), en rises at 1 us")
    axis.set_ylabel("V")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
