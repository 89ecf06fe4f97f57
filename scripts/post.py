"""Figures from the waveforms that a testbench wrote in its run folder."""

import argparse
import math
import os
import sys

import numpy as np

import measure
import netlist

# terminal pairs of a MOS, by the limit that holds them
GATE_PAIRS = (("gate", "source"), ("gate", "drain"), ("gate", "body"))
DRAIN_PAIRS = (("drain", "source"), ("drain", "body"), ("source", "body"))
TERMINALS = ("drain", "gate", "source", "body")


def run_folder(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def transient(args):
    data = measure.read_wrdata(run_folder(args.file))
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")
    settle = measure.settle_time(time, out, args.start, args.tolerance)
    print(f"settle_us = {settle * 1e6:.4g}")

    after = time >= args.start
    if args.dip:
        start_level = np.interp(args.start, time, out)
        print(f"dip_mv = {(start_level - out[after].min()) * 1e3:.4g}")

    # well rule: mirror and pd_gate stay below out + 0.3 V
    window = time >= (args.start if args.well_start is None else args.well_start)
    rise = [measure.column(data, node)[window] - out[window] for node in args.well]
    if rise:
        print(f"well_mv = {max(r.max() for r in rise) * 1e3:.4g}")


def steps(args):
    data = measure.read_wrdata(run_folder(args.file))
    time = measure.column(data, "time")
    out = measure.column(data, "v(out)")
    source = measure.column(data, "v(src)")
    top = float(measure.column(data, "v(vdd)")[-1]) - args.top_margin

    settles, overshoots, errors, slews, unsettled, ripples = [], [], [], [], [], []
    for begin, moved, end, before, after in measure.input_segments(time, source, args.start):
        where = f"{before:.4g} V to {after:.4g} V at {begin * 1e6:.4g} us"
        if not args.bottom - 1e-3 <= after <= top + 1e-3:
            final = float(out[(time >= begin) & (time <= end)][-1])
            print(f"note: {where} ends {(final - after) * 1e3:.4g} mV from the input, outside the output range, not judged")
            if args.ripple:
                # the last quarter of the segment, long after the output reached its limit
                ripple = measure.peak_to_peak(time, out, end - 0.25 * (end - begin), end)
                print(f"note: {where} holds the output within {ripple * 1e3:.4g} mV peak to peak at the end")
                ripples.append(ripple)
            continue
        settle, overshoot, final, (lowest, highest), settled = measure.step_response(
            time, out, begin, end, before, args.tolerance)
        if settled:
            error = final - after
            print(f"note: {where} settles in {settle * 1e6:.4g} us, overshoot {overshoot * 1e3:.4g} mV, "
                  f"error at the end {error * 1e3:.4g} mV")
        else:
            # an output still moving or ringing at the end of its segment reads as settling no sooner
            # than it was seen to, and with its furthest point from the input over the segment's tail
            error = max(lowest - after, highest - after, key=abs)
            print(f"note: {where} has not settled by the end of its segment: settling counted as at least "
                  f"{settle * 1e6:.4g} us, error over the last part {error * 1e3:.4g} mV")
            unsettled.append(begin)
        settles.append(settle)
        size = abs(after - before)
        overshoots.append(100 * overshoot / size if args.percent else overshoot * 1e3)
        errors.append(abs(error))

        # slew of the output between its own levels, for steps of a volt or more with a sharp input edge
        if args.slew and size >= 1.0 and moved - begin < 0.1e-6:
            start_level = float(np.interp(begin, time, out))
            try:
                rate = measure.slew_rate(time, out, begin, end, start_level, final)
            except measure.MeasureError as error:
                if settled:
                    raise
                print(f"note: {where}: no slew read, {error}")
                continue
            print(f"note: {where} slews at {rate * 1e-6:.4g} V/us")
            slews.append(rate)
    if not settles:
        raise measure.MeasureError("no step ends inside the output range")
    if unsettled:
        print(f"note: {len(unsettled)} steps had not settled, so settle_us is a lower bound and error_mv "
              "the furthest point of their tails")

    print(f"settle_us = {max(settles) * 1e6:.4g}")
    print(f"{'overshoot_pct' if args.percent else 'overshoot_mv'} = {max(overshoots):.4g}")
    print(f"error_mv = {max(errors) * 1e3:.4g}")
    if args.slew:
        if slews:
            print(f"slew_vus = {min(slews) * 1e-6:.4g}")
        elif unsettled:
            print("note: no slew was read, so slew_vus is not printed")
        else:
            raise measure.MeasureError("no step of a volt or more with a sharp edge")

    if args.ripple:
        if not ripples:
            raise measure.MeasureError("no input segment lies outside the output range")
        print(f"ripple_mv = {max(ripples) * 1e3:.4g}")

    window = time >= args.start
    rise = [measure.column(data, node)[window] - out[window] for node in args.well]
    if rise:
        print(f"well_mv = {max(r.max() for r in rise) * 1e3:.4g}")
    drop = [out[window] - measure.column(data, node)[window] for node in args.drop]
    if drop:
        print(f"drop_mv = {max(d.max() for d in drop) * 1e3:.4g}")


def wrong_way(args):
    moves = []
    for direction in ("falling", "steady", "rising"):
        for path in getattr(args, direction):
            data = measure.read_wrdata(run_folder(path))
            value = measure.column(data, args.node)
            move = measure.excursion(measure.column(data, "time"), value, args.start, direction)
            print(f"note: {args.node} of {path} ({direction}) moves {move * 1e3:.4g} mV the wrong way")
            moves.append(move)
    if not moves:
        raise measure.MeasureError("no waveform file named")
    print(f"excursion_mv = {max(moves) * 1e3:.4g}")


def loop(args):
    for path in args.files:
        frequency, ratio = measure.return_ratio_file(run_folder(path))
        crossover, phase_margin, gain_margin, bounded = measure.loop_margins(frequency, ratio)
        if args.ugb:
            print(f"{args.ugb} = {crossover / 1e6:.4g}")
        if args.pm:
            print(f"{args.pm} = {phase_margin:.4g}")
        if args.gm:
            print(f"{args.gm} = {gain_margin:.4g}")
            if not bounded:
                print(f"note: {path} never reaches -180 degrees, so {args.gm} is a lower bound")


def distortion(args):
    data = measure.read_wrdata(run_folder(args.file))
    thd = measure.harmonic_distortion(
        measure.column(data, "time"), measure.column(data, "v(out)"), args.frequency, args.periods
    )
    print(f"thd_dbc = {thd:.4g}")


def noise(args):
    spectrum = measure.read_wrdata(run_folder(args.spectrum))
    rms = measure.integrated_rms(measure.column(spectrum, "frequency"), measure.column(spectrum, "density"))
    totals = measure.read_ascii_raw(run_folder(args.parts))
    total = float(measure.column(totals, "onoise_total")[0])
    devices, generators = measure.noise_generators(totals)
    print(f"note: {args.spectrum} integrates to {rms * 1e6:.4g} uV rms, ngspice gives {math.sqrt(total) * 1e6:.4g}")

    # poly resistors of the kit are a head and a body element inside res_high_po
    poly = sum(value for name, value in devices.items() if name.endswith((".rbody", ".rhead")))
    if poly <= 0:
        raise measure.MeasureError("the poly resistors contribute no noise")
    print(f"noise_poly_uv_rms = {math.sqrt(poly) * 1e6:.4g}")

    negative = sorted((value, name) for name, value in generators.items() if value < 0)
    for value, name in negative:
        print(f"note: {name} contributes {value * 1e12:.4g} uV^2 ({100 * value / total:.3g} % of the total power)")
    lost = -sum(value for value, _ in negative)
    print(f"noise_negative_uv_rms = {math.sqrt(lost) * 1e6:.4g}")
    print(f"noise_negative_pct = {100 * lost / total:.4g}")


def stress(args):
    vectors = measure.read_raw(run_folder(args.file))
    time = measure.column(vectors, "time")
    devices = netlist.mos_devices(run_folder(args.deck))

    def node_voltage(node):
        return np.zeros_like(time) if node == "0" else measure.column(vectors, f"v({node})")

    # each distinct node pair once, with the devices and terminals that see it
    pairs = {}
    for path, model, *nodes in devices:
        terminal = dict(zip(TERMINALS, nodes))
        for kind, group in (("gate", GATE_PAIRS), ("drain", DRAIN_PAIRS)):
            for first, second in group:
                if terminal[first] == terminal[second]:
                    continue
                key = (kind, tuple(sorted((terminal[first], terminal[second]))))
                pairs.setdefault(key, []).append(f"{path} {first} to {second}")

    results = {"gate": [], "drain": []}
    for (kind, (first, second)), users in pairs.items():
        across = np.abs(node_voltage(first) - node_voltage(second))
        peak_index = int(np.argmax(across))
        held = measure.held_level(time, across, args.hold)
        results[kind].append((held, float(across[peak_index]), float(time[peak_index]), first, second, users))

    print(f"note: {len(devices)} devices, {len(pairs)} distinct terminal pairs, levels held {args.hold * 1e9:.4g} ns in all")
    for kind in ("gate", "drain"):
        ranked = sorted(results[kind], key=lambda result: result[0], reverse=True)
        if not ranked:
            raise measure.MeasureError(f"no {kind} pair in the deck")
        for held, peak, when, first, second, users in ranked[:args.show]:
            print(f"note: {kind} {first} to {second}: {held:.4g} V held, peak {peak:.4g} V at {when * 1e6:.4g} us, "
                  f"{users[0]}" + (f" and {len(users) - 1} more" if len(users) > 1 else ""))
        print(f"{kind}_v = {ranked[0][0]:.4g}")
        print(f"{kind}_peak_v = {max(result[1] for result in ranked):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("transient", help="settling time, dip and well rise of v(out)")
    settle.add_argument("file")
    settle.add_argument("--start", type=float, required=True, help="start of the settling window, s")
    settle.add_argument("--tolerance", type=float, default=1.5e-3, help="settling band, V")
    settle.add_argument("--dip", action="store_true", help="print how far out fell below its start level")
    settle.add_argument("--well", nargs="*", default=[], help="nodes held below out + 0.3 V")
    settle.add_argument("--well-start", type=float, help="start of the well window, s (default: --start)")
    settle.set_defaults(handler=transient)

    stepped = commands.add_parser("steps", help="settling, overshoot and end error of v(out) after each move of v(src)")
    stepped.add_argument("file")
    stepped.add_argument("--start", type=float, required=True, help="moves of the input before this time are not judged, s")
    stepped.add_argument("--tolerance", type=float, default=1.5e-3, help="settling band, V")
    stepped.add_argument("--bottom", type=float, default=1.75, help="lowest level of the output range, V")
    stepped.add_argument("--top-margin", type=float, default=1.0, help="top of the output range below vdd, V")
    stepped.add_argument("--percent", action="store_true", help="overshoot as a percentage of the step")
    stepped.add_argument("--slew", action="store_true", help="print the slowest 10 to 90 % slew of the full steps")
    stepped.add_argument("--well", nargs="*", default=[], help="nodes held below out + 0.3 V")
    stepped.add_argument("--drop", nargs="*", default=[], help="nodes whose largest fall below out is printed")
    stepped.add_argument("--ripple", action="store_true",
                         help="print the largest peak-to-peak of v(out) at the end of the segments outside the range")
    stepped.set_defaults(handler=steps)

    away = commands.add_parser("excursion", help="largest wrong-way move of the output after the enable edge, one file a run")
    away.add_argument("--start", type=float, required=True, help="enable edge, s")
    away.add_argument("--node", default="v(out)", help="the output's column in each file")
    away.add_argument("--falling", nargs="*", default=[], help="runs whose output must end below its start level")
    away.add_argument("--steady", nargs="*", default=[], help="runs whose output must end at its start level")
    away.add_argument("--rising", nargs="*", default=[], help="runs whose output must end above its start level")
    away.set_defaults(handler=wrong_way)

    margins = commands.add_parser("loop", help="margins from Tian probe data, one file per level")
    margins.add_argument("files", nargs="+")
    margins.add_argument("--ugb", help="name printed for the crossover in MHz")
    margins.add_argument("--pm", help="name printed for the phase margin")
    margins.add_argument("--gm", help="name printed for the gain margin")
    margins.set_defaults(handler=loop)

    thd = commands.add_parser("thd", help="harmonic distortion of v(out)")
    thd.add_argument("file")
    thd.add_argument("--frequency", type=float, required=True)
    thd.add_argument("--periods", type=int, required=True)
    thd.set_defaults(handler=distortion)

    spectra = commands.add_parser("noise", help="integrated output noise and the contributions of the devices")
    spectra.add_argument("spectrum", help="density written by wrdata, V/sqrt(Hz)")
    spectra.add_argument("parts", help="noise2 plot as an ascii raw file, written with sqrnoise set")
    spectra.set_defaults(handler=noise)

    stressed = commands.add_parser("stress", help="largest voltage across each MOS terminal pair of the whole deck")
    stressed.add_argument("file", help="ngspice raw file with every node voltage")
    stressed.add_argument("--deck", required=True, help="the deck as run, whose netlist names the devices")
    stressed.add_argument("--hold", type=float, default=50e-9, help="time in all that a level must be held, s")
    stressed.add_argument("--show", type=int, default=3, help="pairs of each kind printed as notes")
    stressed.set_defaults(handler=stress)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
