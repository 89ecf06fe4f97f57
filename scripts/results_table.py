"""Table of results for the README, from the values of the last signoff run."""

import argparse
import csv
import sys
import tomllib

START = "<!-- results: written by scripts/results_table.py from the values.csv of the last signoff runs -->"
END = "<!-- end of results -->"


def load_config(path):
    """A configuration with the files that it includes, their lists joined."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", [])
    for other in [included] if isinstance(included, str) else included:
        for key, value in load_config(other).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            elif isinstance(value, dict):
                config[key] = {**value, **config.get(key, {})}
            else:
                config.setdefault(key, value)
    return config


def load_rows(paths):
    rows = []
    for path in paths:
        rows.extend(load_config(path).get("spec", []))
    return rows


def row_sources(paths):
    """Source and run of each row: model where a command bench prints it, extracted where the
    configuration holds a layout, and signoff's own label otherwise (None)."""
    sources = {}
    for path in paths:
        config = load_config(path)
        commands = {bench["name"] for bench in config.get("bench", []) if "command" in bench}
        drawn = "layout" in config.get("library", {}) or any("layout" in cell for cell in config.get("cell", []))
        for row in config.get("spec", []):
            if row.get("figure", "").split(".")[0] in commands:
                source = "model"
            elif drawn:
                source = "extracted"
            else:
                source = None
            sources[row["name"]] = (source, f"signoff run {path}")
    return sources


def load_values(paths):
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["netlist"]))
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def margin(row, value):
    """Distance inside the limits; negative where a limit is missed."""
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    return min(inside)


def worst(row, entries):
    return min(entries, key=lambda entry: margin(row, entry[1]))


def source_text(name, netlist, sources):
    if sources is None or name not in sources:
        return netlist
    source, run = sources[name]
    return f"{source or netlist}, {run}"


def table(rows, values, pending, sources=None):
    lines = [
        "| Row | Limit | Unit | Typical (tt) | Worst | Margin | Where | Status | Source and run |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        entries = values.get(name, [])
        status = "stretch, " if row.get("stretch") else ""
        if not entries:
            source = f" {source_text(name, '', sources)}" if sources and name in sources else ""
            lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | | | | | {status}not measured |{source} |")
            continue
        typical = [entry for entry in entries if entry[0].split()[0] == "tt"]
        typical_text = f"{worst(row, typical)[1]:.4g}" if typical else ""
        where, value, netlist = worst(row, entries)
        met = all(margin(row, entry[1]) >= 0 for entry in entries)
        is_open = any(key.endswith(f":spec:{name}") for key in pending)
        status += "met" if met else ("missed, open" if is_open else "missed")
        lines.append(
            f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {typical_text} | {value:.4g} | {margin(row, value):.3g} "
            f"| {where} | {status} | {source_text(name, netlist, sources)} |"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument(
        "--values", nargs="+", default=["build/signoff/tsuba/spec/values.csv", "build/signoff/tsuba_core/spec/values.csv"]
    )
    parser.add_argument(
        "--config",
        nargs="+",
        default=["signoff/tsuba.toml", "signoff/tsuba_core.toml"],
        help="configurations, with the files that they include",
    )
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", help="rewrite the results section of this file in place")
    args = parser.parse_args(argv)

    with open(args.pending) as handle:
        pending = {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}
    text = table(load_rows(args.config), load_values(args.values), pending, row_sources(args.config))
    if not args.readme:
        print(text)
        return 0

    with open(args.readme) as handle:
        readme = handle.read()
    if START not in readme or END not in readme:
        print(f"error: {args.readme} has no results section", file=sys.stderr)
        return 1
    head, rest = readme.split(START, 1)
    _, tail = rest.split(END, 1)
    with open(args.readme, "w") as handle:
        handle.write(head + START + "\n" + text + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
