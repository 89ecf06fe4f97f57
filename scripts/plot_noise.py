"""Plots of output noise density or supply rejection against frequency, both modes."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure

TITLES = {
    "noise": "tsuba output noise, tt, extracted core, .noise estimate",
    "psrr": "tsuba supply rejection, vdd to out, tt, extracted core",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(TITLES))
    parser.add_argument("low_power", help="noise.txt or psrr.txt of the run at fast_mode=0")
    parser.add_argument("fast", help="the same file of the run at fast_mode=1")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for label, path in (("low power", args.low_power), ("fast", args.fast)):
        data = measure.read_wrdata(path)
        frequency = measure.column(data, "frequency")
        if args.kind == "noise":
            density = measure.column(data, "density")
            rms = measure.integrated_rms(frequency, density)
            axis.loglog(frequency, density * 1e9, label=f"{label}, {rms * 1e6:.3g} uV rms")
        else:
            axis.semilogx(frequency, measure.column(data, "psrr_db"), label=label)

    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/sqrt(Hz)" if args.kind == "noise" else "rejection (dB)")
    axis.set_title(TITLES[args.kind], fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
