"""THD at 10 kHz over the corners from the model, beside the transistors at tt."""

import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure

CORNERS = ("slow_cold", "tt", "fast_hot")


def printed_value(path, name):
    """The value printed as 'name = number' in a log; a missing or garbled one fails."""
    try:
        text = open(path).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    return measure.printed_value(text, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_runs", help="folder with one run of the model bench per corner")
    parser.add_argument("transistor_log", help="post.log of the thd testbench at tt")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    model = [printed_value(os.path.join(args.model_runs, corner, "command.log"), "thd_dbc") for corner in CORNERS]
    transistors = printed_value(args.transistor_log, "thd_dbc")

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(CORNERS, model, "o-", label="model")
    axis.plot(["tt"], [transistors], "s", label="transistors")
    axis.axhline(-60, color="grey", linestyle=":", linewidth=0.8)
    axis.set_ylabel("THD (dBc)")
    axis.set_title("tsuba THD, 10 kHz, 1.5 Vpp at 2.6 V, fast mode, extracted core", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
