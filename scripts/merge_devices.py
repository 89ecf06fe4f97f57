"""Merges the parallel units of an extracted netlist into one instance each, with m.

Magic lists every drawn unit as its own device, and ngspice then spends most of a run reading
and evaluating them. Units of one model and size on the same nets become one instance. A MOS
unit may have drain and source swapped; its junction areas and perimeters are summed on the
net that they touch and divided by m, so each net keeps its own junction capacitance, and mult
is set to m, so that the kit's mismatch model gives the spread of m independent units. Magic's
own merge puts the summed areas of swapped units on the wrong side. Wiring capacitors and
every other line pass through unchanged.
"""

import argparse
import re
import sys

MOS_GEOMETRY = ("ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_instance(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    split = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if split < 3:
        raise NetlistError(f"cannot read the instance {line!r}")
    parameters = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"a parameter without a value in {line!r}")
        parameters[key.lower()] = number(value)
    return words[0], words[1:split - 1], words[split - 1], parameters


def merge_key(nets, model, parameters):
    sizes = tuple(sorted((key, value) for key, value in parameters.items() if key not in MOS_GEOMETRY + MULTIPLIERS))
    if "fet" in model:
        if len(nets) != 4:
            raise NetlistError(f"a {model} with {len(nets)} nets")
        drain, gate, source, body = nets
        return (model, gate, body, tuple(sorted((drain, source))), sizes)
    if "cap_mim" in model:
        return (model, tuple(nets), sizes)
    return None


def merged_mos(name, units):
    """One instance for parallel MOS units, the areas kept on the nets they touch."""
    _, nets, model, first = units[0]
    drain, gate, source, body = nets
    count = 0.0
    totals = dict.fromkeys(MOS_GEOMETRY, 0.0)
    for _, (unit_drain, _, _, _), _, parameters in units:
        m = parameters.get("m", 1.0)
        count += m
        swapped = unit_drain != drain
        drain_side = ("as", "ps") if swapped else ("ad", "pd")
        source_side = ("ad", "pd") if swapped else ("as", "ps")
        totals["ad"] += m * parameters.get(drain_side[0], 0.0)
        totals["pd"] += m * parameters.get(drain_side[1], 0.0)
        totals["as"] += m * parameters.get(source_side[0], 0.0)
        totals["ps"] += m * parameters.get(source_side[1], 0.0)
    sizes = {key: value for key, value in first.items() if key not in MOS_GEOMETRY + MULTIPLIERS}
    words = [name, drain, gate, source, body, model]
    words += [f"{key}={value:.6g}" for key, value in sizes.items()]
    words += [f"{key}={totals[key] / count:.6g}" for key in MOS_GEOMETRY]
    # the kit scales each device's mismatch by 1/sqrt(l*w*mult), so mult keeps the spread of m units
    words.append(f"m={count:g} mult={count:g}")
    return " ".join(words)


def merged_other(name, units):
    _, nets, model, first = units[0]
    count = sum(parameters.get("m", 1.0) for _, _, _, parameters in units)
    sizes = {key: value for key, value in first.items() if key not in MULTIPLIERS}
    words = [name, *nets, model] + [f"{key}={value:.6g}" for key, value in sizes.items()] + [f"m={count:g}"]
    return " ".join(words)


def merge(text):
    """The netlist with parallel units merged, and the counts before and after."""
    out, groups, order = [], {}, []
    before = 0
    subcircuit = 0
    for line in logical_lines(text):
        if line.lower().startswith(".subckt"):
            subcircuit += 1
        if not line[:1].upper() == "X":
            out.append(line)
            continue
        before += 1
        name, nets, model, parameters = parse_instance(line)
        key = merge_key(nets, model, parameters)
        if key is None:
            out.append(line)
            continue
        # net names are local to their subcircuit, so units never merge across two
        key = (subcircuit, *key)
        if key not in groups:
            groups[key] = []
            order.append((len(out), key))
            out.append(None)
        groups[key].append((name, nets, model, parameters))

    for position, key in order:
        units = groups[key]
        name = units[0][0]
        out[position] = merged_mos(name, units) if "fet" in key[1] else merged_other(name, units)
    after = before - sum(len(units) - 1 for units in groups.values())
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist from ext2spice, units not merged")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text = handle.read()
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise NetlistError(f"{args.source} holds no subcircuit")
        merged, before, after = merge(text)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(merged)
    print(f"{before} instances merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
