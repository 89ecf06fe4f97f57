"""Block simulations of tsuba at one corner, the model's figures from them, and the transistor wake-up.

Run by signoff as the command bench model: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD come from signoff, and every figure is printed as "name = number".
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402
import tsuba_model  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# ngspice lines that void a run although it exits 0
FAILURE = re.compile(r"^(error|.*\berror:|.*singular matrix|.*timestep too small|.*no convergence)", re.I | re.M)


class SimulationError(Exception):
    pass


# sources and load of every deck
SUPPLY = """vdd vdd 0 {vdd}
vmid mid 0 {{vdd/2}}
vfast fastp 0 {{fast_mode*vdd}}
rfast fastp fast 1k
"""

LOAD = """rload out mid 1k
cload out 0 200p
"""

HEAD = """tsuba model, {title}
.include {header}
.include {netlist}
.param fast_mode={mode}
"""

# the bias block with its real loads, the OTA and the core, with the OTA's feedback input held at
# the output's starting level: up to release, and while the OTA is overdriven after it, this is
# the wake-up of the whole buffer
START = """vsrc src 0 {{vdd-1}}
rsrc src in 1k
vfb fb 0 {{vdd/2}}
ven enp 0 pulse(0 {{vdd}} 1u 10n 10n 1 2)
ren enp en 1k
xbias en fast en_b fast_b ibias_ota ibias_amp ibias_ref_bias vdd 0 tsuba_bias
vref ibias_ref_bias ibias_ref 0
xota fb in drive ibias_ota en en_b fast fast_b rel_b slew_dn vdd 0 tsuba_ota
xcore drive pu_gate pu_gate out ibias_amp ibias_ref en en_b fast fast_b rel_b slew_dn vdd 0 0 tsuba_core
.tran {step} {stop} 0 {largest}
.control
set wr_singlescale
set wr_vecnames
save i(vref) v(pu_gate) v(out) v(drive)
run
wrdata start.txt i(vref) v(pu_gate) v(out) v(drive)
.endc
.end
"""

# the whole loop closed through a probe source, one operating point per output level; the core's
# gain from drive to out is read from the node voltages
LOOP = """.include {levels}
.param level={{vdd/2}}
vsrc src 0 {{level}}
rsrc src in 1k
ven enp 0 {{vdd}}
ren enp en 1k
xloops in fb pu_gate pu_gate out en fast vdd 0 0 tsuba_loops
vprobe fb out dc 0 ac 1
.control
optran 0 0 0 {optran}
set wr_singlescale
set wr_vecnames
save v(out) v(xloops.drive)
set k = 1
foreach level {level_list}
  alterparam level = $level
  reset
  ac dec 20 1 100meg
  let a2 = v(out)/v(xloops.drive)
  set file = loop_{{$k}}.txt
  wrdata $file a2
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
"""

# the OTA on its bias, drive held by a source at its working level
OTA = """vinn inn 0 {{vdd-1}}
vdiff inp inn 0
ven enp 0 {{vdd}}
ren enp en 1k
xbias en fast en_b fast_b ibias_ota ibias_amp ibias_ref vdd 0 tsuba_bias
xota inp inn drive ibias_ota en en_b fast fast_b 0 0 vdd 0 tsuba_ota
vdrive drive 0 dc {drive} ac 0
* the other bias outputs sink into copies of their diodes
xamp_diode ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_diode ibias_ref ibias_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
set wr_singlescale
set wr_vecnames
op
{device_print}
dc vdiff -0.6 0.6 5m
let i_drive = -i(vdrive)
wrdata ota_transfer.txt i_drive
dc vdrive {drive_low} {drive_high} 10m
let i_drive = -i(vdrive)
wrdata ota_output.txt i_drive
dc vinn 1.7 {common_high} 10m
let i_drive = -i(vdrive)
wrdata ota_common.txt i_drive
alter vdiff dc = 1m
dc vinn 1.7 {common_high} 10m
let i_drive = -i(vdrive)
wrdata ota_common_step.txt i_drive
alter vdiff dc = 0
alter vdiff acmag = 1
ac dec 20 1 100meg
let gm = i(vdrive)
wrdata ota_gm.txt gm
alter vdiff acmag = 0
alter vdrive acmag = 1
ac dec 20 1 100meg
let y_out = -i(vdrive)
wrdata ota_admittance.txt y_out
.endc
.end
"""

# the core on its bias with drive and out held by sources, for the currents that they exchange
MILLER = """ven enp 0 {{vdd}}
ren enp en 1k
xbias en fast en_b fast_b ibias_ota ibias_amp ibias_ref vdd 0 tsuba_bias
xota_diode ibias_ota ibias_ota 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcore drive pu_gate pu_gate out ibias_amp ibias_ref en en_b fast fast_b rel_b slew_dn vdd 0 0 tsuba_core
vdrive drive 0 dc {drive} ac 0
vout out 0 dc {{vdd-1}} ac 0
.control
set wr_singlescale
set wr_vecnames
alter vdrive acmag = 1
ac dec 20 1 100meg
let y_drive = -i(vdrive)
wrdata miller_drive.txt y_drive
alter vdrive acmag = 0
alter vout acmag = 1
ac dec 20 1 100meg
let y_outer = i(vdrive)
wrdata miller_out.txt y_outer
.endc
.end
"""


def spice_number(value):
    return f"{value:.6g}"


class Runner:
    """Writes decks into the run folder and runs ngspice on them, one thread each."""

    def __init__(self, folder, header, netlist):
        for path in (header, netlist):
            if not path or not os.path.isfile(path):
                raise SimulationError(f"missing netlist or header: {path!r}")
        self.folder = folder
        self.header = header
        self.netlist = netlist
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def deck(self, name, title, mode, body):
        text = HEAD.format(title=title, header=self.header, netlist=self.netlist, mode=mode)
        text += SUPPLY.format(vdd="{vdd}") + LOAD + body
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run(self, name, outputs):
        """Runs one deck; every file in outputs must be written, or the run fails."""
        for output in outputs:
            target = os.path.join(self.folder, output)
            if os.path.exists(target):
                os.remove(target)
        log = os.path.join(self.folder, f"{name}.log")
        with open(log, "w") as handle:
            status = subprocess.run(
                ["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT
            ).returncode
        text = open(log).read()
        if status != 0:
            raise SimulationError(f"ngspice exited {status} on {name}.sp, see {log}")
        failure = FAILURE.search(text)
        if failure:
            raise SimulationError(f"{name}.sp: {failure.group(0).strip()}")
        for output in outputs:
            if not os.path.isfile(os.path.join(self.folder, output)):
                raise SimulationError(f"{name}.sp wrote no {output}, see {log}")
        return text

    def data(self, output):
        return measure.read_wrdata(os.path.join(self.folder, output))


def start_phases(data, vdd, edge=1e-6):
    """Bias start, release, turn-on and the stage-limited slew from the open-loop wake-up."""
    time = measure.column(data, "time")
    reference = measure.column(data, "i(vref)")
    pu_gate = measure.column(data, "v(pu_gate)")
    out = measure.column(data, "v(out)")
    drive = measure.column(data, "v(drive)")

    # vref carries the reference from the bias block into the core
    final = reference[-1]
    if final <= 0:
        raise SimulationError("the reference current never starts")
    t_bias = measure.first_crossing(time, reference, 0.9 * final, edge, "rising") - edge

    release = measure.first_crossing(time, pu_gate, vdd - 0.3, edge, "falling")
    start_level = np.interp(edge, time, out)
    turn_on = measure.first_crossing(time, out, start_level + 0.05, release, "rising")
    low = measure.first_crossing(time, out, start_level + 0.3, turn_on, "rising")
    high = measure.first_crossing(time, out, start_level + 1.2, low, "rising")
    hold = (time > edge + 0.5 * (release - edge)) & (time < edge + 0.8 * (release - edge))
    return {
        "t_bias": t_bias,
        "t_release": release - edge,
        "t_on": turn_on - edge,
        "slew_stage": 0.9 / (high - low),
        # the preset level, late in the hold and before drive starts to move
        "drive_preset": float(np.median(drive[hold])),
        "drive_floor": float(drive[(time > release) & (time < high)].min()),
    }


def ota_parameters(transfer, output):
    """gm1, the slew currents both ways, and g_o1 of the OTA from its two sweeps."""
    difference = measure.column(transfer, "v-sweep")
    current = measure.column(transfer, "i_drive")
    centre = np.argmin(np.abs(difference))
    window = np.abs(difference - difference[centre]) <= 0.0101
    gm1 = np.polyfit(difference[window], current[window], 1)[0]
    if gm1 == 0:
        raise SimulationError("the OTA shows no transconductance")
    level = measure.column(output, "v-sweep")
    out_current = measure.column(output, "i_drive")
    # i_drive flows from drive into the source, so its slope against the drive level is g_o1
    g_o1 = np.polyfit(level, out_current, 1)[0]
    return {
        "gm1": abs(gm1),
        # the input difference at which the OTA's output current is zero
        "offset": float(-current[centre] / gm1),
        # fb below the input pulls drive down and out up, the wake-up direction
        "i_slew_up": float(abs(current[0])),
        "i_slew_down": float(abs(current[-1])),
        "g_o1": float(g_o1),
    }


def common_mode(balanced, stepped, step):
    """Input offset and gm1 of the OTA over its common mode, from two sweeps of the input level."""
    level = measure.column(balanced, "v-sweep")
    if not np.allclose(level, measure.column(stepped, "v-sweep")):
        raise SimulationError("the two common-mode sweeps differ in level")
    # i_drive is the current that the OTA sinks from drive, so i_ota = -i_drive
    current = -measure.column(balanced, "i_drive")
    gm = (-measure.column(stepped, "i_drive") - current) / step
    if np.any(gm <= 0):
        raise SimulationError("the OTA loses its transconductance inside the common-mode sweep")
    return {"common_level": level, "common_offset": -current / gm, "common_gm": gm}


# matched pairs of the OTA that set its offset, with the pair constant of their type
OFFSET_PAIRS = {"xmin1": "nfet", "xmfold1": "pfet", "xmmir1": "nfet"}
DEVICE_GM = re.compile(r"^@m\.xota\.(\w+)\.msky130_fd_pr__\w+\[gm\] = (\S+)$", re.M)


def ota_devices():
    """W and L in m of the OTA's offset pairs, read from its schematic."""
    sizes = {}
    with open(os.path.join(ROOT, "spice", "tsuba_ota.spice")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] in OFFSET_PAIRS:
                fields = dict(word.split("=", 1) for word in words if "=" in word)
                sizes[words[0]] = (float(fields["w"]) * 1e-6, float(fields["l"]) * 1e-6, fields.get("m", "1"))
    missing = set(OFFSET_PAIRS) - set(sizes)
    if missing:
        raise SimulationError(f"no line for {sorted(missing)} in spice/tsuba_ota.spice")
    if any(multiplier != "1" for *_, multiplier in sizes.values()):
        raise SimulationError("an offset pair device has a multiplier, which shares one mismatch draw")
    return sizes


def device_print():
    names = []
    for device, kind in OFFSET_PAIRS.items():
        names.append(f"@m.xota.{device}.msky130_fd_pr__{kind}_g5v0d10v5[gm]")
    return "print " + " ".join(names)


THD_LEVELS = (1.85, 2.1, 2.35, 2.475, 2.6, 2.725, 2.85, 3.1, 3.35)
THD_CENTRE = 2.6
THD_AMPLITUDE = 0.75
THD_FREQUENCY = 10e3
TOLERANCE = 1.5e-3


def characterise(runner, vdd, mode):
    """Block parameters of one mode."""
    name = f"mode{mode}"
    fast = mode == 1
    step, largest, stop = ("2n", "10n", "5u") if fast else ("10n", "50n", "40u")
    runner.deck(f"start_{name}", "bias start and release", mode, START.format(step=step, largest=largest, stop=stop))
    runner.run(f"start_{name}", ["start.txt"])
    parameters = start_phases(runner.data("start.txt"), vdd)

    drive = parameters["drive_preset"]
    runner.deck(
        f"ota_{name}",
        "OTA",
        mode,
        OTA.format(
            drive=spice_number(drive),
            drive_low=spice_number(drive - 0.2),
            drive_high=spice_number(drive + 0.2),
            device_print=device_print(),
            common_high=spice_number(vdd - 0.9),
        ),
    )
    log = runner.run(
        f"ota_{name}",
        ["ota_transfer.txt", "ota_output.txt", "ota_common.txt", "ota_common_step.txt", "ota_gm.txt", "ota_admittance.txt"],
    )
    parameters.update(ota_parameters(runner.data("ota_transfer.txt"), runner.data("ota_output.txt")))
    parameters.update(common_mode(runner.data("ota_common.txt"), runner.data("ota_common_step.txt"), 1e-3))
    ota_gm = runner.data("ota_gm.txt")
    ota_admittance = runner.data("ota_admittance.txt")
    gm = {device: abs(float(value)) for device, value in DEVICE_GM.findall(log)}
    if set(gm) != set(OFFSET_PAIRS):
        raise SimulationError(f"ota_{name}.sp printed gm for {sorted(gm)}, not {sorted(OFFSET_PAIRS)}")
    parameters["pair_gm"] = gm

    runner.deck(f"miller_{name}", "Miller admittances", mode, MILLER.format(drive=spice_number(drive)))
    runner.run(f"miller_{name}", ["miller_drive.txt", "miller_out.txt"])
    miller_drive = runner.data("miller_drive.txt")
    miller_out = runner.data("miller_out.txt")

    levels = list(THD_LEVELS) + [vdd - 1] if fast else [vdd - 1]
    level_list = " ".join(spice_number(level) for level in levels)
    # the low-power output slews at a tenth of the fast rate, so its ramp and hold are longer
    optran = "100n 40u 20u" if fast else "200n 100u 50u"
    runner.deck(f"loop_{name}", "core gain in the closed loop", mode, LOOP.format(
        levels=os.path.join(ROOT, "spice", "tsuba_loops.spice"), level_list=level_list, optran=optran))
    outputs = [f"loop_{k + 1}.txt" for k in range(len(levels))]
    runner.run(f"loop_{name}", outputs)
    gains = {level: runner.data(output) for level, output in zip(levels, outputs)}

    frequency = measure.column(miller_out, "frequency").real
    for data in [miller_drive, ota_gm, ota_admittance, *gains.values()]:
        other = measure.column(data, "frequency").real
        if len(other) != len(frequency) or np.max(np.abs(other / frequency - 1)) > 1e-6:
            raise SimulationError("the OTA, Miller and loop runs use different frequencies")
    parameters["frequency"] = frequency
    parameters["gm1_f"] = measure.column(ota_gm, "gm")
    parameters["y_o1"] = measure.column(ota_admittance, "y_out")
    parameters["y_c"] = measure.column(miller_out, "y_outer")
    parameters["y_dd"] = measure.column(miller_drive, "y_drive")
    parameters["a2"] = {level: measure.column(data, "a2") for level, data in gains.items()}
    parameters["levels"] = levels
    return parameters


def offset_sigma(parameters):
    sizes = ota_devices()
    devices = [
        (tsuba_model.PAIR_CONSTANT[OFFSET_PAIRS[name]], width, length, parameters["pair_gm"][name])
        for name, (width, length, _) in sizes.items()
    ]
    return tsuba_model.offset_sigma(parameters["gm1"], devices)


def figures(parameters, vdd, mode):
    """The model's figures of one mode, from its block parameters."""
    frequency = parameters["frequency"]
    wake_level = parameters["levels"][-1]
    a2 = parameters["a2"][wake_level]
    c_outer = tsuba_model.effective_capacitance(frequency, parameters["y_c"], 10e3)
    ratio = tsuba_model.loop_gain(parameters["gm1_f"], parameters["y_o1"], parameters["y_c"], parameters["y_dd"], a2)
    f_u, phase_margin = tsuba_model.crossover(frequency, ratio)
    slew = tsuba_model.slew_rate(parameters["i_slew_up"], c_outer, parameters["slew_stage"])
    phases = tsuba_model.wake_phases(
        t_on=parameters["t_on"],
        step=vdd / 2 - 1 - 0.05,
        slew=slew,
        drive_span=parameters["drive_preset"] - parameters["drive_floor"],
        c_outer=c_outer,
        i_recover=parameters["i_slew_down"],
        f_u=f_u,
        tolerance=TOLERANCE,
    )
    result = {
        "c_outer_pf": c_outer * 1e12,
        "gm1_us": parameters["gm1"] * 1e6,
        "i_slew_ua": parameters["i_slew_up"] * 1e6,
        "ugb_mhz": f_u / 1e6,
        "ugb_first_order_mhz": parameters["gm1"] / (2 * np.pi * c_outer) / 1e6,
        "pm_deg": phase_margin,
        "gain_error_pct": 100 * tsuba_model.gain_error(ratio[0].real),
        "systematic_offset_mv": 1e3 * parameters["offset"],
        "offset_sigma_mv": 1e3 * offset_sigma(parameters),
        "slew_v_us": slew / 1e6,
        "slew_ota_v_us": parameters["i_slew_up"] / c_outer / 1e6,
        "slew_stage_v_us": parameters["slew_stage"] / 1e6,
        "t_bias_us": parameters["t_bias"] * 1e6,
        "t_release_us": parameters["t_release"] * 1e6,
    }
    for phase, value in phases.items():
        result[f"wake_{phase}_us"] = value * 1e6
    result["wake_us"] = sum(phases.values()) * 1e6

    if mode == 1:
        levels = parameters["levels"][:-1]
        slopes = [abs(parameters["a2"][level][0].real) for level in levels]
        curve_out, curve_drive = tsuba_model.transfer_from_gain(levels, slopes)
        harmonics = tsuba_model.harmonics_needed(curve_out, curve_drive, THD_CENTRE, THD_AMPLITUDE)
        k = np.arange(2, len(harmonics) + 1)
        at = lambda vector: np.array([tsuba_model.value_at(frequency, vector, n * THD_FREQUENCY) for n in k])
        centre_gain = parameters["a2"][THD_CENTRE]
        stage = tsuba_model.closed_loop_harmonic(
            harmonics[1:], at(parameters["gm1_f"]), at(parameters["y_o1"]), at(parameters["y_c"]),
            at(parameters["y_dd"]), at(centre_gain),
        )
        common = tsuba_model.harmonics_needed(
            parameters["common_level"], parameters["common_offset"], THD_CENTRE, THD_AMPLITUDE
        )[1:]
        output = tsuba_model.harmonic_sum(stage, common)
        result["thd_stage_dbc"] = tsuba_model.thd_dbc(THD_AMPLITUDE, stage)
        result["thd_common_dbc"] = tsuba_model.thd_dbc(THD_AMPLITUDE, common)
        result["thd_dbc"] = tsuba_model.thd_dbc(THD_AMPLITUDE, output)
    return result


def bench_deck(runner, bench, name, mode):
    """A testbench deck of the project on this run's netlist, at one mode."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        text = handle.read()
    include = ".include ../spice/tsuba.spice"
    if include not in text:
        raise SimulationError(f"benches/{bench} does not include ../spice/tsuba.spice")
    netlist = f".include {runner.header}\n.include {runner.netlist}\n.include {os.path.join(ROOT, 'spice', 'tsuba.spice')}"
    text = text.replace(include, netlist)
    text, count = re.subn(r"^\.param fast_mode=\S+", f".param fast_mode={mode}", text, flags=re.M)
    if count != 1:
        raise SimulationError(f"benches/{bench} sets fast_mode {count} times")
    with open(os.path.join(runner.folder, f"{name}.sp"), "w") as handle:
        handle.write(text)


def transistor_wake(runner):
    """Fast-mode wake-up of the whole buffer, as the wake testbench measures it."""
    bench_deck(runner, "wake.sp", "wake_transistors", 1)
    runner.run("wake_transistors", ["wake.txt"])
    data = runner.data("wake.txt")
    return measure.settle_time(measure.column(data, "time"), measure.column(data, "v(out)"), 1e-6, TOLERANCE)


def output_noise(runner, mode):
    """Output noise density at 1 kHz and 100 kHz and its total from 10 Hz to 1 MHz, from .noise."""
    name = f"noise_mode{mode}"
    bench_deck(runner, "noise.sp", name, mode)
    log = runner.run(name, ["noise.txt"])
    return {key: measure.printed_value(log, key) for key in ("noise_1k_nv", "noise_100k_nv", "noise_uv_rms")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.vdd is None:
        raise SimulationError("no supply voltage (SIGNOFF_VDD)")

    runners = {mode: Runner(os.path.join(args.folder, f"mode{mode}"), args.header, args.netlist) for mode in (1, 0)}
    wake_runner = Runner(os.path.join(args.folder, "transistors"), args.header, args.netlist)
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks = {mode: pool.submit(characterise, runners[mode], args.vdd, mode) for mode in (1, 0)}
        noise = {mode: pool.submit(output_noise, runners[mode], mode) for mode in (1, 0)}
        wake = pool.submit(transistor_wake, wake_runner)
        blocks = {mode: future.result() for mode, future in blocks.items()}
        noise = {mode: future.result() for mode, future in noise.items()}
        wake_transistors = wake.result()

    results = {mode: figures(blocks[mode], args.vdd, mode) for mode in (1, 0)}
    for mode, prefix in ((1, "fast"), (0, "low")):
        for key, value in {**results[mode], **noise[mode]}.items():
            print(f"{prefix}_{key} = {value:.5g}")
    model_wake = results[1]["wake_us"] * 1e-6
    print(f"wake_transistors_us = {wake_transistors * 1e6:.5g}")
    print(f"wake_error_pct = {100 * (model_wake - wake_transistors) / wake_transistors:.4g}")
    print(f"thd_dbc = {results[1]['thd_dbc']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, tsuba_model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
