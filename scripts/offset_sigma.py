"""Mean and sigma of the offset per mode and level, from the runs of a mismatch sweep."""

import argparse
import glob
import math
import os
import re
import sys

# order in which the offset testbench prints vos_mv
CASES = ["fast, mid-supply", "fast, 2.0 V", "low power, mid-supply", "low power, 2.0 V"]
VALUE = re.compile(r"^vos_mv = (\S+)\s*$")


class SweepError(Exception):
    pass


def read_run(path):
    values = []
    with open(path) as handle:
        for line in handle:
            match = VALUE.match(line)
            if match:
                try:
                    values.append(float(match.group(1)))
                except ValueError as error:
                    raise SweepError(f"{path}: unreadable value {match.group(1)}") from error
    if len(values) != len(CASES):
        raise SweepError(f"{path}: {len(values)} offsets printed, {len(CASES)} expected")
    return values


def statistics(samples):
    count = len(samples)
    if count < 2:
        raise SweepError("at least two samples are needed for a sigma")
    mean = sum(samples) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (count - 1))
    return mean, sigma, min(samples), max(samples)


def summarize(runs):
    columns = list(zip(*runs))
    return {case: statistics(list(column)) for case, column in zip(CASES, columns)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the sweep's folder, holding one sample folder a run")
    args = parser.parse_args(argv)

    paths = sorted(glob.glob(os.path.join(args.folder, "*sample_*", "run.log")))
    try:
        if not paths:
            raise SweepError(f"no sample runs under {args.folder}")
        table = summarize([read_run(path) for path in paths])
    except (OSError, SweepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Case | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |")
    print("|---|---|---|---|---|---|")
    for case, (mean, sigma, least, greatest) in table.items():
        print(f"| {case} | {len(paths)} | {mean:.3f} | {sigma:.3f} | {least:.3f} | {greatest:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
