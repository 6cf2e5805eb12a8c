"""Noise model of the channel at one corner, with its parameters from block simulations at that corner.

Under sign-off this is the command of bench model: it reads the corner's header and the cells' netlist
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. Outside sign-off (make model) it
builds both from the kit and the schematics.
"""

import argparse
import contextlib
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from krespike import bench, devices, measure, model, post, spice
from krespike.measure import MeasureError
from krespike.rawfile import RawFileError, read_raw

ROOT = spice.ROOT
CELLS = ("krespike_input", "krespike_ota_core", "krespike_ota_stage2", "krespike_servo", "krespike_bias",
         "krespike_midrail", "krespike_foot_follower")
SWITCH_GATES = ("settle", "settle_n", "settle_inn", "settle_inn_n")     # gate nets of krespike_input's settle gates
COMPOSITES = ("circuits/krespike_ota.sp", "circuits/krespike_settle_drive.sp", "circuits/krespike_channel.sp")
WORKERS = 2

TONE_HZ = post.TONE_HZ
SETTLE_S = post.SETTLE_S
THD_AMPLITUDES = (1e-3, 2e-3, 3e-3, 4e-3, 5e-3)  # site peak, V, up to the knee where the output runs out of room
THD_LEVEL = 0.01
FAR_LOG = 9.0                                   # 1 GHz, a pole or zero outside every window
SINGLE_POLE_DB = 0.05                           # rms misfit under which one pole describes the window
FIT_LOW_HZ = 200.0                              # poles and zero are fitted above the high-pass
FIT_HIGH_HZ = 2e5                               # higher up, the electrode and the second stage add poles
NODE_FIT_BAND = (1.0, 1e3)                      # below the gate noise that the channel induces through Cgg
OP_AGREEMENT_MV = 5.0                           # two solves of the channel at abstol 0.1 nA, out seen 1.4 mV apart
VREF_AGREEMENT_MV = 10.0                        # the channel draws the pseudo-resistor bias from vref
SPIKE_STEP_S = 2e-6
SPIKE_RECORD_S = 0.2

# Nodes of the channel in the benches' own wiring, by the name the model uses
CHANNEL_NODES = {
    "inp": "xbench.xchannel.inp",
    "inn": "xbench.xchannel.inn",
    "vref": "vref",
    "out": "out",
    "vc": "xbench.xchannel.vc",
    "vpr": "xbench.xchannel.vpr",
    "tap": "xbench.xchannel.xinput.tap",
    "cs": "xbench.xchannel.xota.xcore.cs",
    "d1": "xbench.xchannel.xota.d1",
    "d2": "xbench.xchannel.xota.xcore.d2",
    "src7": "xbench.xchannel.xota.xstage2.src7",
    "vbp": "xbench.xchannel.vbp",
    "vbpc": "xbench.xchannel.vbpc",
    "vdd": "vdd",
}


class ModelBenchError(RuntimeError):
    pass


# NETLISTS

def subcircuits(text, source):
    """Device lines of every subcircuit, by name, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ModelBenchError(f"{source}: .subckt line with no name")
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            found[current].append(words)
    if not found:
        raise ModelBenchError(f"{source}: no .subckt in the netlist")
    return found


def mos_lines(lines):
    """Kit MOS instances as (words, kind, drain, gate, source, bulk)."""
    chosen = []
    for words in lines:
        model_name = next((word.lower() for word in words[1:] if "=" not in word and word.lower().startswith("sg13_lv_")), None)
        if model_name in ("sg13_lv_pmos", "sg13_lv_nmos") and len(words) >= 6:
            chosen.append((words, model_name[len("sg13_lv_"):], *[word.lower() for word in words[1:5]]))
    return chosen


def pick(devices_found, source, what, **terminals):
    chosen = [device for device in devices_found
              if all(device[{"kind": 1, "drain": 2, "gate": 3, "source": 4, "bulk": 5}[key]] == value
                     for key, value in terminals.items())]
    if not chosen:
        raise ModelBenchError(f"{source}: no {what} ({', '.join(f'{k} {v}' for k, v in terminals.items())})")
    return chosen


def area(chosen):
    total = 0.0
    for words, *_ in chosen:
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            total += devices.quantity(sizes["w"]) * devices.quantity(sizes["l"])
        except (KeyError, argparse.ArgumentTypeError) as error:
            raise ModelBenchError(f"device {words[0]} has no plain w and l ({error})") from error
    return total


def stage_devices(path):
    """Device lines of krespike_ota_stage2 in its schematic."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"{path}: missing")
    stage = subcircuits(path.read_text(), path).get("krespike_ota_stage2")
    if stage is None:
        raise ModelBenchError(f"{path}: no subcircuit krespike_ota_stage2")
    return stage


# SETTING

class Setting:
    """Corner, header, netlist and work folder, from sign-off or from the command line."""

    def __init__(self, corner=None, temp=None, folder_name=None):
        if corner is None and "SIGNOFF_HEADER" in os.environ:
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
                if not os.environ.get(name):
                    raise ModelBenchError(f"${name} is not set")
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
            self.label = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.source = "sign-off netlist"
            self.init = False
            for path in (self.header, self.netlist):
                if not path.is_file() or not path.read_text().strip():
                    raise ModelBenchError(f"{path}: missing or empty")
            return

        chosen = spice.corner(corner or "tt", temp=temp)
        self.vdd, self.temp = chosen["vdd"], chosen["temp"]
        self.label = bench.run_label(chosen)
        self.folder = ROOT / "build" / "model" / self.label
        if folder_name:
            self.folder = self.folder / folder_name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(spice.header(chosen["process"], self.vdd, self.temp, chosen["passives"]))
        self.netlist = self.folder / "cells.spice"
        parts = []
        for cell in CELLS:
            path = ROOT / "circuits" / f"{cell}.sp"
            if not path.is_file():
                raise ModelBenchError(f"{path}: missing")
            parts.append(path.read_text())
        self.netlist.write_text("\n".join(parts))
        self.source = "schematic"
        self.init = True


def deck(setting, title, body, composites=True, parts=False, opcheck=False):
    lines = [title, f'.include "{setting.header}"', f'.include "{setting.netlist}"']
    if composites:
        lines += [f'.include "{ROOT / path}"' for path in COMPOSITES]
    if parts:
        lines.append(f'.include "{ROOT / "benches" / "parts.sp"}"')
    if opcheck:
        lines.append(f'.include "{ROOT / "benches" / "opcheck.sp"}"')
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def simulate(setting, name, text):
    folder = setting.folder / name
    try:
        log = spice.run(text, folder, name, init=setting.init)
    except spice.SpiceError as error:
        raise ModelBenchError(str(error)) from error
    return folder, log


def figure(log, name, folder):
    try:
        return post.log_figure(log, name, folder / f"{folder.name}.log")
    except post.PostError as error:
        raise ModelBenchError(str(error)) from error


# CHANNEL: OPERATING POINT AND TRANSISTOR NOISE

def channel_deck(setting):
    prints = "\n".join(f"let bias_{name} = v({node})\necho \"bias_{name} = $&bias_{name}\""
                       for name, node in CHANNEL_NODES.items())
    body = f"""
vdd vdd 0 {{vdd}}
vsite site 0 dc 0 ac 1
vbath bath 0 dc 0
vgain gain_drive 0 dc 0
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site

.control
op
{prints}
noise v(out) vsite dec 40 50 5k 1
set integrated_plot = $curplot
setplot previous
write noise1.raw all
setplot $integrated_plot
write noise2.raw all
let output_uv = onoise_total * 1e6
echo "output_uvrms = $&output_uv"
.endc
"""
    return deck(setting, "krespikeamp model: channel operating point and transistor noise", body, parts=True, opcheck=True)


def run_channel(setting):
    folder, log = simulate(setting, "channel", channel_deck(setting))
    try:
        post.check_operating_point(log, folder / "channel.log")
        with open(folder / "noise_table.txt", "w") as table, contextlib.redirect_stderr(table):
            transistors = post.noise(folder, log)
    except (post.PostError, MeasureError, RawFileError) as error:
        raise ModelBenchError(str(error)) from error
    bias = {name: figure(log, f"bias_{name}", folder) for name in CHANNEL_NODES}
    transistors["output_uvrms"] = figure(log, "output_uvrms", folder)
    return bias, transistors


# RESPONSE: GAIN, NOISE GAIN AND TRANSIMPEDANCES

EXCITATIONS = (
    ("gain", "@vsite[acmag]"),
    ("noise_gain", "@vseries[acmag]"),
    ("inn", "@iinn[acmag]"),
    ("inp", "@iinp[acmag]"),
    ("out", "@iout[acmag]"),
)


def response_deck(setting):
    runs = []
    for name, source in EXCITATIONS:
        runs.append("\n".join(f"alter {other}={1 if other == source else 0}" for _, other in EXCITATIONS))
        runs.append(f"ac dec 20 0.1 100meg\nwrite {name}.raw v(out)")
    body = """
* The channel's own wiring, with a source in series with the OTA's inverting gate and current
* injections at both inputs and at the output.
vdd vdd 0 {vdd}
vsite site 0 dc 0 ac 0
vbath bath 0 dc 0
vgain gain_drive 0 dc 0
Xsurround site bath electrode reference out sample iref gain_drive gain_low vdd 0 krespike_bench_surround
Xbias iref vbp vbpc vbn vdd 0 krespike_bias
Xmidrail vref vbn vdd 0 krespike_midrail
Xfoot vref vfoot vfoot vbn vdd 0 krespike_foot_follower
Xinput electrode reference inp inn_node out vref vfoot vc vpr gain_low 0 vdd 0 vdd zquiet zquiet 0 vdd vdd 0
+ krespike_input
vzquiet zquiet 0 {vdd/2}
vseries inn_node inn dc 0 ac 0
Xota inp inn out vbp vbpc gain_low vdd 0 krespike_ota
Xservo vref vc vpr vbp vbn vdd 0 krespike_servo
iinn 0 inn_node dc 0 ac 0
iinp 0 inp dc 0 ac 0
iout 0 out dc 0 ac 0

.control
op
let check_inp = v(inp)
let check_out = v(out)
let check_vref = v(vref)
echo "check_inp = $&check_inp"
echo "check_out = $&check_out"
echo "check_vref = $&check_vref"
""" + "\n".join(runs) + "\n.endc\n"
    return deck(setting, "krespikeamp model: closed-loop responses", body, parts=True)


def out_vector(folder, name):
    path = folder / f"{name}.raw"
    try:
        plot = read_raw(path)[0]
        frequency = np.real(plot.vectors["frequency"])
        values = plot.vectors["v(out)"]
    except (RawFileError, OSError, KeyError, IndexError) as error:
        raise ModelBenchError(f"{path}: {error}") from error
    return frequency, values


def at(frequency, values, hz):
    return complex(np.interp(np.log(hz), np.log(frequency), np.real(values))
                   + 1j * np.interp(np.log(hz), np.log(frequency), np.imag(values)))


def fit_response(frequency, gain):
    """f1, f2 and fz of |gain / gain at 1 kHz|^2 above the high-pass, fitted in log magnitude."""
    keep = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    f, target = frequency[keep], 20 * np.log10(np.abs(gain[keep]) / abs(at(frequency, gain, TONE_HZ)))
    try:
        corner = measure.crossing(np.log10(f), target, -3.0, "falling")
    except MeasureError as error:
        raise ModelBenchError(f"closed-loop response: {error}") from error

    def shape(logs, at=f):
        f1, f2, fz = 10 ** logs
        return 10 * np.log10((1 + (at / fz) ** 2) / ((1 + (at / f1) ** 2) * (1 + (at / f2) ** 2)))

    # A single pole is tried first, because a second pole and a zero that the window cannot tell apart
    # would otherwise sit anywhere as a doublet. Its far pole and zero stand at the top of the range.
    single = optimize.least_squares(lambda logs: shape(np.r_[logs, FAR_LOG, FAR_LOG]) - shape(np.r_[logs, FAR_LOG, FAR_LOG], TONE_HZ) - target,
                                    [corner], bounds=([2], [9]))
    misfit = float(np.sqrt(np.mean(single.fun ** 2)))
    if single.success and misfit <= SINGLE_POLE_DB:
        return (float(10 ** single.x[0]), 10.0 ** FAR_LOG, 10.0 ** (FAR_LOG + 0.5)), misfit

    start = np.array([corner, corner + 1, corner + 1.5])
    result = optimize.least_squares(lambda logs: shape(logs) - shape(logs, TONE_HZ) - target, start,
                                    bounds=([2, 2, 2], [FAR_LOG + 0.5] * 3))
    f1, f2 = sorted(10 ** result.x[:2])
    fz = 10 ** result.x[2]
    misfit = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or misfit > 0.5:
        raise ModelBenchError(f"closed-loop response is not two poles and a zero (rms misfit {misfit:.3g} dB)")
    return (float(f1), float(f2), float(fz)), misfit


def midband(gain, response):
    """Gain of the fitted response below its poles, from the gain at 1 kHz."""
    f1, f2, fz = response
    return gain * np.sqrt((1 + (TONE_HZ / f1) ** 2) * (1 + (TONE_HZ / f2) ** 2) / (1 + (TONE_HZ / fz) ** 2))


def run_response(setting, bias):
    folder, log = simulate(setting, "response", response_deck(setting))
    for name, node in (("inp", "inp"), ("out", "out"), ("vref", "vref")):
        moved = 1e3 * abs(figure(log, f"check_{name}", folder) - bias[node])
        if not moved <= OP_AGREEMENT_MV:
            raise ModelBenchError(f"{folder}: {name} sits {moved:.3g} mV from the channel bench's operating point")

    frequency, gain = out_vector(folder, "gain")
    measured = {"gain": abs(at(frequency, gain, TONE_HZ))}
    try:
        measured["f_low"], _ = measure.corners_3db(frequency, 20 * np.log10(np.abs(gain)), TONE_HZ)
    except MeasureError as error:
        raise ModelBenchError(f"{folder / 'gain.raw'}: {error}") from error
    measured["response"], measured["fit_misfit_db"] = fit_response(frequency, gain)
    for name in ("noise_gain", "inn", "inp", "out"):
        other, values = out_vector(folder, name)
        if not np.array_equal(other, frequency):
            raise ModelBenchError(f"{folder / (name + '.raw')}: frequencies differ from gain.raw")
        measured[name] = abs(at(frequency, values, TONE_HZ))
    omega = 2 * np.pi * TONE_HZ
    measured["cf"] = {node: 1 / (omega * measured[node]) for node in ("inp", "inn")}
    measured["out_impedance"] = measured["out"]
    return measured


# BLOCK DEVICES

def fixture(name, chosen, bias, held, sensed, gate_ac=None):
    """Devices at the channel's operating point, every net held by a source, sensed ones through a
    zero-volt source whose current a CCVS gives as a voltage."""
    lines = [f"* {name}"]
    nets = sorted({net for _, _, *terminals in chosen for net in terminals})
    for net in nets:
        if net not in held:
            raise ModelBenchError(f"{name}: net {net} has no operating point")
        level = 0.0 if held[net] is None else bias[held[net]]
        node = f"{name}_{net}"
        ac = " ac 1" if net == gate_ac else ""
        if net in sensed:
            lines.append(f"v{name}_{net}_hold {node}_hold 0 dc {level:.9g}{ac}")
            lines.append(f"v{name}_{net}_sense {node}_hold {node} 0")
            lines.append(f"h{name}_{net} {name}_{net}_noise 0 v{name}_{net}_sense 1")
        else:
            lines.append(f"v{name}_{net} {node} 0 dc {level:.9g}{ac}")
    for index, (words, _, *terminals) in enumerate(chosen):
        nodes = " ".join(f"{name}_{net}" for net in terminals)
        lines.append(f"x{name}_{index} {nodes} " + " ".join(words[5:]))
    return "\n".join(lines)


def device_groups(setting):
    text = setting.netlist.read_text()
    cells = subcircuits(text, setting.netlist)
    for cell in ("krespike_ota_core", "krespike_input"):
        if cell not in cells:
            raise ModelBenchError(f"{setting.netlist}: no subcircuit {cell}")
    stage_path = ROOT / "circuits" / "krespike_ota_stage2.sp"
    stage = stage_devices(stage_path)

    core = mos_lines(cells["krespike_ota_core"])
    inputs = mos_lines(cells["krespike_input"])
    second = mos_lines(stage)
    source = setting.netlist
    groups = {
        "pair_p": pick(core, source, "input device at inp", kind="pmos", gate="inp"),
        "pair_n": pick(core, source, "input device at inn", kind="pmos", gate="inn"),
        "load_1": pick(core, source, "mirror device at d1", kind="nmos", gate="d2", drain="d1"),
        "load_2": pick(core, source, "mirror diode", kind="nmos", gate="d2", drain="d2"),
        "stage_6": pick(second, stage_path, "second-stage device", kind="nmos", drain="out"),
        "stage_7": pick(second, stage_path, "second-stage source", kind="pmos", drain="src7"),
    }

    # Every device with a terminal on an input node, each on its own: sinks, units, recovery units and the
    # settle gates, whose off-state leakage is a noise current at the node
    attached = {}
    for device in inputs:
        words, kind, *terminals = device
        nodes = {net for net in terminals if net in ("inp", "inn")}
        if len(nodes) != 1:
            continue
        node = nodes.pop()
        gate = terminals[1]
        if gate == "vc":
            part = "sink"
        elif gate in SWITCH_GATES:
            part = "switch"
        elif gate in ("vpr", "vref", node):
            part = "pseudo"
        else:
            raise ModelBenchError(f"{source}: {words[0]} on {node} has its gate on {gate}, which no part of the model covers")
        attached[f"{part}_{node}_{words[0].lower()[1:]}"] = (part, node, [device])
    if not any(part == "sink" for part, _, _ in attached.values()):
        raise ModelBenchError(f"{source}: no sink (gate on vc) on inp or inn in krespike_input")
    if not any(part == "pseudo" for part, _, _ in attached.values()):
        raise ModelBenchError(f"{source}: no pseudo-resistor unit on inp or inn in krespike_input")
    return groups, attached


# The settle gates are held open, as while recording. The inn gate's far side sits at the tap, because
# its resistor carries only the gate's leakage (a few uV).
CORE_NETS = {"inp": "inp", "inn": "inn", "d1": "d1", "d2": "d2", "cs": "cs", "vss": None, "out": "out",
             "vdd": "vdd", "vbp": "vbp", "src7": "src7", "vref": "vref", "vpr": "vpr", "tap": "tap", "vc": "vc",
             "settle": None, "settle_inn": None, "settle_n": "vdd", "settle_inn_n": "vdd", "settle_tap": "tap",
             "0": None}


def devices_deck(setting, groups, attached, bias):
    blocks, runs = [], []
    sensed = {
        "pair_p": ("d1", "inp"), "pair_n": ("d2", "inn"), "load_1": ("d1",), "load_2": ("d2",),
        "stage_6": ("out",), "stage_7": ("src7",),
    }
    gates = {"pair_p": "inp", "load_1": "d2"}
    for name, chosen in groups.items():
        blocks.append(fixture(name, chosen, bias, CORE_NETS, sensed[name], gates.get(name)))
        for net in sensed[name]:
            runs.append((f"{name}_{net}", "dec 20 0.1 100meg"))
    for name, (_, node, chosen) in attached.items():
        blocks.append(fixture(name, chosen, bias, CORE_NETS, (node,)))
        runs.append((f"{name}_{node}", "dec 10 1 100k"))

    probes = []
    for name, chosen in (("pair_p", groups["pair_p"]), ("load_1", groups["load_1"])):
        instance = f"@n.x{name}_0.nsg13_lv_{chosen[0][1]}"
        probes.append(f"let {name}_tox = {instance}[lp_tox]\nlet {name}_epsrox = {instance}[lp_epsrox]")
        probes.append(f"echo \"{name}_tox = $&{name}_tox\"\necho \"{name}_epsrox = $&{name}_epsrox\"")
    currents = "\n".join(
        f"let current_{name} = i(v{name}_{nets[0]}_sense)\necho \"current_{name} = $&current_{name}\""
        for name, nets in list(sensed.items()) + [(name, (node,)) for name, (_, node, _) in attached.items()])
    gains = "\n".join(
        f"let gm_{name} = mag(i(v{name}_{sensed[name][0]}_sense))\necho \"gm_{name} = $&gm_{name}\""
        for name in gates)
    noises = "\n".join(
        f"noise v({run}_noise) vdummy {sweep}\nsetplot previous\nwrdata {run}.txt onoise_spectrum\nsetplot const"
        for run, sweep in runs)
    body = "\n\n".join(blocks) + f"""

vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
op
{currents}
{chr(10).join(probes)}
ac lin 1 10 10
{gains}
{noises}
.endc
"""
    return deck(setting, "krespikeamp model: devices at the channel's operating point", body, composites=False), [run for run, _ in runs]


def spectrum(folder, run):
    try:
        return devices.read_spectrum(folder / f"{run}.txt", folder / "devices.sp")
    except devices.DeviceError as error:
        raise ModelBenchError(str(error)) from error


def drain_terms(folder, run):
    """White floor and flicker of a drain current, fitted as the device benches fit them."""
    f, values = spectrum(folder, run)
    try:
        white, amplitude, alpha = devices.fit_flicker(f, values)
    except devices.FitError as error:
        raise ModelBenchError(f"{folder / (run + '.txt')}: {error}") from error
    return model.white_and_flicker(white, amplitude, alpha)


def node_terms(folder, run):
    f, values = spectrum(folder, run)
    try:
        return model.fit_power_law(f, values, NODE_FIT_BAND)
    except model.ModelError as error:
        raise ModelBenchError(f"{folder / (run + '.txt')}: {error}") from error


def run_devices(setting, bias, response):
    groups, attached = device_groups(setting)
    text, runs = devices_deck(setting, groups, attached, bias)
    folder, log = simulate(setting, "devices", text)
    value = {name: figure(log, name, folder) for name in
             ("gm_pair_p", "gm_load_1", "pair_p_tox", "pair_p_epsrox", "load_1_tox", "load_1_epsrox")}
    currents = {name: figure(log, f"current_{name}", folder) for name in list(groups) + list(attached)}

    drains = {name: drain_terms(folder, f"{name}_{net}") for name, net in
              (("pair_p", "d1"), ("pair_n", "d2"), ("load_1", "d1"), ("load_2", "d2"))}
    seconds = [node_terms(folder, f"{name}_{net}") for name, net in (("stage_6", "out"), ("stage_7", "src7"))]

    nodes = {"gate": {}, "sink": {}, "pseudo": {}, "switch": {}}
    for name, net in (("pair_p", "inp"), ("pair_n", "inn")):
        nodes["gate"][name] = (node_terms(folder, f"{name}_{net}"), response["cf"][net])
    for name, (part, node, _) in attached.items():
        nodes[part][name] = (node_terms(folder, f"{name}_{node}"), response["cf"][node])

    # Flicker coefficient of N(f) = K / (Cox W L f^alpha), from each device's own fit
    flicker = {}
    for name, gm_name, prefix in (("pair_p", "gm_pair_p", "pair_p"), ("load_1", "gm_load_1", "load_1")):
        cox = value[f"{prefix}_epsrox"] * devices.EPS0 / value[f"{prefix}_tox"]
        (_, _), (amplitude, alpha) = drains[name]
        flicker[name] = (amplitude * cox * area(groups[name]) / value[gm_name] ** 2, alpha)
    return {
        "gm1": value["gm_pair_p"], "gm3": value["gm_load_1"], "drains": drains, "second": seconds,
        "nodes": nodes, "flicker": flicker, "currents": currents,
    }


# MILLER CAPACITOR

def compensation_size(path=ROOT / "circuits" / "krespike_ota_stage2.sp"):
    """w and l of XCc in krespike_ota_stage2, as written in the netlist."""
    path = Path(path)
    found = [words for words in stage_devices(path) if words[0].lower() == "xcc"]
    if len(found) != 1:
        raise ModelBenchError(f"{path}: {len(found)} instances XCc in krespike_ota_stage2, not one")
    words = found[0]
    if not any(word.lower() == "cap_cmim" for word in words[1:]):
        raise ModelBenchError(f"{path}: XCc is not a cap_cmim")
    sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if "w" not in sizes or "l" not in sizes:
        raise ModelBenchError(f"{path}: XCc has no w and l")
    return sizes["w"], sizes["l"]


def capacitor_deck(setting, width, length):
    body = f"""
vdrive top 0 dc 0 ac 1
XCc top 0 cap_cmim w={width} l={length}

.control
ac lin 1 {TONE_HZ:g} {TONE_HZ:g}
let cc_f = mag(imag(i(vdrive))) / (2 * pi * {TONE_HZ:g})
echo "cc_f = $&cc_f"
.endc
"""
    return deck(setting, "krespikeamp model: Miller capacitor at the corner's cap model", body, composites=False)


def run_capacitor(setting):
    folder, log = simulate(setting, "cc", capacitor_deck(setting, *compensation_size()))
    return figure(log, "cc_f", folder)


def amplifier_corner_hz(gm, beta, capacitance):
    """The amplifier's own upper corner, gm beta / (2 pi C)."""
    for name, value in (("gm1", gm), ("beta", beta), ("Cc", capacitance)):
        if not (np.isfinite(value) and value > 0):
            raise ModelBenchError(f"amplifier corner: {name} = {value:.4g}, not a positive number")
    return gm * beta / (2 * np.pi * capacitance)


# VREF

def vref_deck(setting):
    body = """
vdd vdd 0 {vdd}
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k
Xiref iref vdd 0 krespike_bench_iref
Xbias iref vbp vbpc vbn vdd 0 krespike_bias
Xmidrail vref vbn vdd 0 krespike_midrail

.control
op
let check_vref = v(vref)
echo "check_vref = $&check_vref"
noise v(vref) vdummy dec 40 50 5k 1
setplot noise2
let vref_uvrms = onoise_total * 1e6
echo "vref_uvrms = $&vref_uvrms"
.endc
"""
    return deck(setting, "krespikeamp model: vref noise of the bias and mid-rail blocks", body, composites=False, parts=True)


def run_vref(setting, bias):
    folder, log = simulate(setting, "vref", vref_deck(setting))
    moved = 1e3 * abs(figure(log, "check_vref", folder) - bias["vref"])
    if not moved <= VREF_AGREEMENT_MV:
        raise ModelBenchError(f"{folder}: vref sits {moved:.3g} mV from the channel bench's operating point")
    return figure(log, "vref_uvrms", folder) * 1e-6


# THD SWEEP

def thd_deck(setting, amplitudes, solver=""):
    """The THD deck; solver is an .options line of a stated aid for the operating point, or empty."""
    runs = "\n".join(
        f"alter @vsite[sin] = [ 0 {amplitude:.6g} 1k ]\ntran 2u 30m 0 2u\nwrite thd_{index}.raw v(out) v(vref)"
        for index, amplitude in enumerate(amplitudes))
    body = f"""
vdd vdd 0 {{vdd}}
* The tone is switched on after the operating-point check, whose transient must see a quiet site.
vsite site 0 dc 0 sin(0 0 1k)
vbath bath 0 dc 0
vgain gain_drive 0 dc 0
Xbench site bath gain_drive out sample vref vdd 0 krespike_bench_site
{solver}
.control
option method=gear
save v(out) v(vref)
{runs}
.endc
"""
    return deck(setting, "krespikeamp model: THD against amplitude at 1 kHz", body, parts=True, opcheck=True)


def run_thd(setting, amplitudes=THD_AMPLITUDES, name="thd", solver=""):
    folder, log = simulate(setting, name, thd_deck(setting, amplitudes, solver))
    try:
        post.check_operating_point(log, folder / f"{name}.log")
    except post.PostError as error:
        raise ModelBenchError(str(error)) from error
    tones = []
    for index in range(len(amplitudes)):
        path = folder / f"thd_{index}.raw"
        try:
            time, output = post.output_record(path)
            tones.append(measure.tone(time, output, TONE_HZ, SETTLE_S))
        except (post.PostError, MeasureError, RawFileError) as error:
            raise ModelBenchError(f"{path}: {error}") from error
    return tones


# MODEL

def evaluate(setting):
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        channel = pool.submit(run_channel, setting)
        thd = pool.submit(run_thd, setting)
        capacitor = pool.submit(run_capacitor, setting)
        bias, transistors = channel.result()
        response_job = pool.submit(run_response, setting, bias)
        vref_job = pool.submit(run_vref, setting, bias)
        response = response_job.result()
        blocks = run_devices(setting, bias, response)
        blocks["cc"] = capacitor.result()
        vref_uvrms = vref_job.result()
        tones = thd.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    measured = model.Measured(
        gm1=blocks["gm1"], gm3=blocks["gm3"],
        pair=[blocks["drains"]["pair_p"], blocks["drains"]["pair_n"]],
        load=[blocks["drains"]["load_1"], blocks["drains"]["load_2"]],
        gain=response["gain"], noise_gain=response["noise_gain"], cf=response["cf"],
        response=response["response"], midband=midband(response["gain"], response["response"]),
        f_low=response["f_low"], nodes=blocks["nodes"],
        second=blocks["second"], out_impedance=response["out_impedance"],
        vref=[(vref_uvrms**2 / (model.BAND[1] - model.BAND[0]), 0.0)],
    )
    return measured, blocks, response, transistors, tones


# The model's parts in the labels of the transistor .noise. igig is the channel's thermal noise that
# reaches the gate through its capacitance, so it counts with the channel's own thermal noise, as the
# model's drain-current floor does.
TRANSISTOR_GROUPS = (
    ("pair_thermal", r"xota\.xcore\..*pmos", ("idid", "ididedge", "igig")),
    ("pair_flicker", r"xota\.xcore\..*pmos", ("flicker",)),
    ("gate", r"xota\.xcore\..*pmos", ("igs", "igd", "ibs", "ibd")),
    ("load", r"xota\.xcore\..*nmos", None),
    ("sink", r"xinput\.xs[pn]\.", None),
    ("pseudo", r"xinput\.xm(pr|rec)", None),
    ("switch", r"xinput\.xmsettle_", None),
)


def transistor_split(folder):
    """Transistor .noise of the channel in the model's groups, uVrms, with every other label as other."""
    path = folder / "noise1.raw"
    try:
        plot = post.plot_holding(path, "inoise_spectrum")
        frequency = np.real(post.vector(plot, "frequency", path))
        gain_squared = (np.real(post.vector(plot, "onoise_spectrum", path))
                        / np.real(post.vector(plot, "inoise_spectrum", path))) ** 2
    except (post.PostError, RawFileError) as error:
        raise ModelBenchError(str(error)) from error

    entries = [(name[len("onoise_"):], values) for name, values in post.columns(plot)
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    try:
        devices_found = post.split_devices(entries, path)
    except post.PostError as error:
        raise ModelBenchError(str(error)) from error
    powers = {name: 0.0 for name, _, _ in TRANSISTOR_GROUPS}
    powers["other"] = 0.0
    counted = 0
    for device, found in devices_found.items():
        for label, values in found["parts"]:
            group = next((group for group, pattern, labels in TRANSISTOR_GROUPS
                          if re.search(pattern, device) and (labels is None or label in labels)), "other")
            density = np.real(values) ** 2 / gain_squared
            try:
                powers[group] += measure.integrate_psd(frequency, density, *model.BAND)
            except MeasureError as error:
                raise ModelBenchError(f"{path}: {device} {label}: {error}") from error
            counted += 1
    if not counted:
        raise ModelBenchError(f"{path}: no labelled noise parts")
    return {name: 1e6 * float(np.sqrt(power)) for name, power in powers.items()}


def spike_figures(measured, output_power):
    time = np.arange(0.0, SPIKE_RECORD_S, SPIKE_STEP_S)
    spike = model.synthetic_spike(time, SPIKE_RECORD_S / 2)

    def response(f):
        return model.channel_response(f, measured.midband, measured.f_low, measured.response)

    return model.spike_snr(SPIKE_STEP_S, spike, response, output_power)


def report(setting, measured, blocks, response, transistors, tones):
    parts, noise_uvrms, output_power = model.noise_figures(measured)
    grouped = {
        "pair_thermal": parts["pair_thermal"], "pair_flicker": parts["pair_flicker"],
        "gate": parts["gate"], "load": np.hypot(parts["load_thermal"], parts["load_flicker"]),
        "sink": parts["sink"], "pseudo": parts["pseudo"], "switch": parts["switch"],
        "other": np.hypot(parts["second_stage"], parts["vref"]),
    }
    split = transistor_split(setting.folder / "channel")
    transistor_uvrms = transistors["input_uvrms"]

    cubic = model.fit_cubic(THD_AMPLITUDES, tones)
    full_scale = model.input_at_thd(cubic, THD_LEVEL)
    dynamic_range = 20 * np.log10(full_scale / np.sqrt(2) / (noise_uvrms * 1e-6))
    snr = spike_figures(measured, output_power)

    (k_pair, alpha_pair), (k_load, alpha_load) = blocks["flicker"]["pair_p"], blocks["flicker"]["load_1"]
    f1, f2, fz = measured.response
    sink_current = {name: current for name, current in blocks["currents"].items() if name.startswith("sink_")}
    units = {name: current for name, current in blocks["currents"].items() if name.startswith(("pseudo_", "switch_"))}

    lines = [f"# model at {setting.label}, {setting.vdd:g} V, {setting.temp:g} C, {setting.source}"]
    figures = {
        "gm1_us": 1e6 * measured.gm1,
        "gm3_over_gm1": measured.gm3 / measured.gm1,
        "pair_k_e24": 1e24 * k_pair, "pair_alpha": alpha_pair,
        "load_k_e24": 1e24 * k_load, "load_alpha": alpha_load,
        "gain_db": 20 * np.log10(measured.gain),
        "noise_gain": measured.noise_gain,
        "cf_inn_pf": 1e12 * measured.cf["inn"], "cf_inp_pf": 1e12 * measured.cf["inp"],
        "cin_site_pf": 1e12 * measured.gain * measured.cf["inn"],
        "cp_pf": 1e12 * (measured.cf["inn"] * (measured.noise_gain - 1) - measured.gain * measured.cf["inn"]),
        "f_low_hz": measured.f_low, "pole1_hz": f1, "pole2_hz": f2, "zero_hz": fz,
        "response_fit_db": response["fit_misfit_db"],
        "cc_pf": 1e12 * blocks["cc"],
        "amplifier_corner_hz": amplifier_corner_hz(measured.gm1, 1 / measured.noise_gain, blocks["cc"]),
    }
    for name, (terms, _) in blocks["nodes"]["gate"].items():
        figures[f"gate_noise_{name}_fa"] = 1e15 * np.sqrt(terms[0][0])
    for name, current in sink_current.items():
        figures[f"current_{name}_pa"] = 1e12 * current
    for name, current in units.items():
        figures[f"current_{name}_pa"] = 1e12 * current
    for name, value in grouped.items():
        figures[f"part_{name}_uvrms"] = value
    for name, value in split.items():
        figures[f"transistor_{name}_uvrms"] = value
    figures.update({
        "noise_uvrms": noise_uvrms,
        "transistor_noise_uvrms": transistor_uvrms,
        "noise_error_db": 20 * np.log10(noise_uvrms / transistor_uvrms),
        "output_noise_uvrms": 1e6 * np.sqrt(output_power),
        "transistor_output_uvrms": transistors["output_uvrms"],
    })
    for amplitude, tone in zip(THD_AMPLITUDES, tones):
        figures[f"thd_{1e3 * amplitude:g}mv_pct"] = measure.distortion_pct(tone)
    figures.update({
        "cubic_a1": cubic.a1, "cubic_a3": cubic.a3,
        "input_1pct_thd_mv": 1e3 * full_scale,
        "dynamic_range_db": dynamic_range,
        "spike_snr": snr,
    })
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m krespike.modelbench", description=__doc__)
    parser.add_argument("--corner", choices=("tt", "ss", "ff"), help="outside sign-off: the process corner")
    parser.add_argument("--temp", type=float, help="outside sign-off: temperature in C, in place of the corner's")
    args = parser.parse_args(argv)
    try:
        setting = Setting(args.corner, args.temp)
        text = report(setting, *evaluate(setting))
    except (ModelBenchError, model.ModelError, spice.SpiceError, devices.DeviceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
