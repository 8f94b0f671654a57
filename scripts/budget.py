"""ENC budget of the channel, term by term, against the noise bench's .noise estimate."""

import argparse
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import enc  # noqa: E402
import kitsim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
PAD = 170e-15
WIRE = 10e-15
SETTINGS = (2, 4, 6, 8)  # peaking-time settings in us
BENCH_CDET = 350e-15
BENCH_ILEAK = 10e-12
BENCH_TEMPS = (-30.0, 40.0)  # the noise rows' own temperatures
RESISTOR_TEST = 0.01  # volts across each shaper resistor copy


class BenchError(RuntimeError):
    pass


# NETLIST
def subckt_instances(path, name):
    """Instance lines of one subcircuit as (instance, nodes, cell, params)."""
    inside = False
    result = []
    for raw in pathlib.Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            result.append((words[0].lower(), [n.upper() for n in plain[:-1]], plain[-1].lower(), params))
    if not result:
        raise ValueError(f"{path}: no instances found in subcircuit {name}")
    return result


# Currents between two terminals of a PSP device, as the model names them. A current counts as a
# leakage into IN when exactly one of its two terminals is on IN.
LEAKAGE_PATHS = (
    ("ids", "d", "s", "channel"),
    ("ijd", "d", "b", "drain junction"),
    ("igidl", "d", "b", "GIDL"),
    ("ijs", "s", "b", "source junction"),
    ("igisl", "s", "b", "GISL"),
    ("igd", "g", "d", "gate to drain"),
    ("igs", "g", "s", "gate to source"),
    ("igb", "g", "b", "gate to bulk"),
)


def find_devices(circuits=CIRCUITS):
    """Instance paths of the preamplifier's noise devices, the devices leaking into IN and the Cf units."""
    devices = subckt_instances(circuits / "preamp_core.spice", "preamp_core")
    mos = [d for d in devices if d[2] in ("sg13_hv_pmos", "sg13_hv_nmos")]
    inputs = [d for d in mos if d[2] == "sg13_hv_pmos" and d[1][1] == "IN" and d[1][0] != "IN"]
    if len(inputs) != 1:
        raise ValueError("expected exactly one PMOS with its gate on IN in preamp_core")
    fold = inputs[0][1][0]
    sinks = [d for d in mos if d[2] == "sg13_hv_nmos" and d[1][0] == fold and d[1][2] != fold]
    sinks = [d for d in sinks if not d[1][1].startswith("VC")]
    if not sinks:
        raise ValueError(f"no NMOS sink on the fold node {fold}")
    cascodes = [d for d in mos if d[2] == "sg13_hv_nmos" and d[1][2] == fold]
    if len(cascodes) != 1:
        raise ValueError(f"expected exactly one NMOS cascode with its source on the fold node {fold}")
    loads = [d for d in mos if d[2] == "sg13_hv_pmos" and d[1][2] == "VDD" and d[1][1] == "VBP"
             and d[1][0] != "PA_OUT"]
    switch = [d for d in mos if d[2] == "sg13_hv_pmos" and d[1][1] == "RSTB"]
    if len(switch) != 1:
        raise ValueError("expected exactly one PMOS reset switch with its gate on RSTB")

    def path(device):
        return f"n.xcore.{device[0]}.n{device[2]}"

    # a source resistor of the sink, if any, and the node that it holds
    degeneration = None
    source = sinks[0][1][2]
    if source != "VSS":
        resistors = [d for d in devices if d[2] == "rppd" and source in d[1][:2] and "VSS" in d[1][:2]]
        if len(resistors) != 1:
            raise ValueError(f"sink source {source} is neither VSS nor one rppd to VSS")
        degeneration = f"v(xcore.{source.lower()})"

    # every path for a DC current into IN
    leakage = []
    for device in mos:
        terminals = dict(zip("dgsb", device[1]))
        if "IN" not in terminals.values():
            continue
        if device is switch[0]:
            name = f"reset switch {device[0].upper()}"
        elif device is inputs[0]:
            name = f"input PMOS {device[0].upper()}"
        elif terminals["d"] == terminals["s"] == "IN":
            name = f"dummy switch {device[0].upper()}"
        else:
            name = device[0].upper()
        paths = [(field, label) for field, first, second, label in LEAKAGE_PATHS
                 if (terminals[first] == "IN") != (terminals[second] == "IN")]
        leakage.append({"name": name, "path": path(device), "currents": paths})

    feedback = [f"c.xcore.{d[0]}.c1" for d in devices if d[2] == "cap_cmim" and sorted(d[1]) == ["FB", "IN"]]
    if not feedback:
        raise ValueError("no cap_cmim unit between IN and FB in preamp_core")

    return {
        "input": path(inputs[0]),
        "sink": path(sinks[0]),
        "cascode": path(cascodes[0]),
        "load": path(loads[0]) if loads else None,
        "switch": path(switch[0]),
        "degeneration": degeneration,
        "leakage": leakage,
        "feedback": feedback,
    }


def find_shaper_resistors(circuits=CIRCUITS):
    """Width and length of R1 and R2 in shaper1 and of R3 and R4 in shaper2."""
    found = {}
    for cell, series, feedback in (("shaper1", "R1", "R2"), ("shaper2", "R3", "R4")):
        resistors = [d for d in subckt_instances(circuits / f"{cell}.spice", cell) if d[2] == "rppd"]
        inputs = [d for d in resistors if {"X", "IN"} & set(d[1][:2])]
        loops = [d for d in resistors if set(d[1][:2]) == {"SUM", "OUT"}]
        if len(inputs) != 1 or len(loops) != 1:
            raise ValueError(f"expected one input rppd and one rppd from SUM to OUT in {cell}")
        for name, device in ((series, inputs[0]), (feedback, loops[0])):
            if "w" not in device[3] or "l" not in device[3]:
                raise ValueError(f"{cell} {device[0]}: rppd without w and l")
            found[name] = {"w": device[3]["w"], "l": device[3]["l"]}
    return found


def find_vbl_devices(circuits=CIRCUITS):
    """Instance paths of VBL's PMOS current source, NMOS diode and holding capacitor."""
    devices = subckt_instances(circuits / "vbl.spice", "vbl")
    sources = [d for d in devices if d[2] == "sg13_hv_pmos" and d[1][1] == "VBP"]
    diodes = [d for d in devices if d[2] == "sg13_hv_nmos" and d[1][0] == d[1][1] == "VBL"]
    capacitors = [d for d in devices if d[2] == "cap_cmim" and "VBL" in d[1]]
    if len(sources) != 1 or len(diodes) != 1 or len(capacitors) != 1:
        raise ValueError("expected one PMOS on VBP, one NMOS diode on VBL and one cap_cmim on VBL in vbl")
    return {
        "source": f"n.xvbl.{sources[0][0]}.n{sources[0][2]}",
        "diode": f"n.xvbl.{diodes[0][0]}.n{diodes[0][2]}",
        "capacitor": f"c.xvbl.{capacitors[0][0]}.c1",
    }


# SIMULATION
MOS_FIELDS = {
    "input": ("gm", "sid", "sfl", "cgg", "ids", "gds", "cgd", "cgdol", "cjd"),
    "sink": ("gm", "gmb", "sid", "sfl", "ids", "gds", "cdd", "cgdol", "cjd"),
    "cascode": ("gm", "gmb", "sid", "sfl", "cjs"),
    "load": ("gm", "sid", "sfl", "ids"),
}
NODES = ("in", "pa_out", "vbl", "iref", "vcp", "vbn", "vcn")
SPECTRA = ("vbnf", "vcnf", "iref")
# PSP noise sources besides channel thermal (idid) and 1/f (flicker), as ngspice names them
MODEL_SOURCES = ("igig", "igs", "igd", "ibs", "ibd", "rgate", "rsource", "rdrain", "rbulk", "rwell", "rjuns", "rjund",
                 "ididedge")


def parse_values(output):
    """Every 'name = value' line of an ngspice output, the values kept as text."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    return values


def read_spectrum(path, count=1):
    """Frequency and the sum of count densities, in V^2/Hz, from one wrdata file of count noise vectors."""
    path = pathlib.Path(path)
    if not path.exists():
        raise kitsim.SimulationError(f"{path.name}: .noise vectors not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise kitsim.SimulationError(f"{path.name}: garbled .noise data ({error})")
    if data.shape[0] < 20 or data.shape[1] != 2 * count:
        raise kitsim.SimulationError(f"{path.name}: expected {2 * count} columns of at least 20 points, got {data.shape}")
    return data[:, 0], np.sum(data[:, 1::2] ** 2, axis=1)


def reference_deck(corner, temp, cdet, devices, resistors):
    """Preamplifier core, bias, filters and VBL at the corner's supply, with shaper resistor copies."""
    includes = "\n".join(f".include {CIRCUITS / cell}.spice"
                         for cell in ("bias", "bias_filter", "vbl", "preamp_core"))

    # each copy sits at its working level with RESISTOR_TEST across it
    copies = []
    for name, size in resistors.items():
        level = "pa_out" if name == "R1" else "vbl"
        copies.append(f"E{name}lo {name}lo 0 {level} 0 1\nE{name}ref {name}ref 0 {level} 0 1\n"
                      f"V{name} {name}hi {name}ref {RESISTOR_TEST}\n"
                      f"X{name} {name}hi {name}lo 0 rppd w={size['w']} l={size['l']}")

    prints = [f"v({node})" for node in NODES]
    if devices["degeneration"]:
        prints.append(devices["degeneration"])
    prints += [f"i(v{name})" for name in resistors]
    prints += [f"@{unit}[capacitance]" for unit in devices["feedback"]]
    for role, fields in MOS_FIELDS.items():
        if devices[role]:
            prints += [f"@{devices[role]}[{field}]" for field in fields]
    for device in devices["leakage"]:
        prints += [f"@{device['path']}[{field}]" for field, _ in device["currents"]]
    print_lines = "\n".join(f"print {item}" for item in prints)

    # one .noise a node, each writing the density plot that it makes
    noise_lines = "\n".join(f"noise v({node}) Vnoise dec 20 {enc.BAND[0]:g} {enc.BAND[1]:g}\n"
                            f"wrdata {node}.txt noise{2 * k + 1}.onoise_spectrum"
                            for k, node in enumerate(SPECTRA))

    # the device summary at PA_OUT, for the model's own sources of each preamplifier device
    plot = f"noise{2 * len(SPECTRA) + 1}"
    noise_lines += f"\nnoise v(pa_out) Vnoise dec 20 {enc.BAND[0]:g} {enc.BAND[1]:g} 1"
    for role in MOS_FIELDS:
        if devices[role]:
            vectors = " ".join(f"{plot}.onoise_{devices[role]}_{source}" for source in MODEL_SOURCES)
            noise_lines += f"\nwrdata {role}_model.txt {vectors}"

    return f"""budget operating point and reference noise
{kitsim.header(corner, temp)}
{includes}
Vdd vdd 0 {{vdd}}
Iref iref 0 5u
Xbias iref vcp vbn vcn vdd 0 bias
Xfilt vbn vcn vbnf vcnf 0 vdd 0 bias_filter
Xvbl vbl iref vcp vbn vcn vdd 0 vbl
Xcore in pa_out pa_out cal 0 vdd iref vcp vbnf vcnf vdd 0 preamp_core
Cdet in 0 {cdet}
Cpad in 0 {PAD + WIRE}
Cpa pa_out 0 50f
Vcal cal 0 1.2
Rhold in pa_out 1T noisy=0
Lhold in pa_out 1T

* SHAPER RESISTOR COPIES
{chr(10).join(copies)}

* NOISE INPUT
* .noise needs an input source. Only the output densities are read.
Vnoise nref 0 0 ac 1
Rnoise nref 0 1k noisy=0
.control
op
{print_lines}
echo flicker exponent input
showmod {devices['input']} : efo
echo flicker exponent sink
showmod {devices['sink']} : efo
echo flicker exponent end
{noise_lines}
.endc
.end
"""


def shaper_deck(corner, temp, op, vbl):
    """shaper_opamp and vbl on noiseless bias voltages from the operating point.

    The op-amp is open in band and closed at DC by a 1 TH inductor. The bias lines are left out here
    because their noise is counted once, in the bias terms, with every path that it takes.
    """
    prints = (f"@{vbl['source']}[gm] @{vbl['diode']}[gm] @{vbl['diode']}[gds] @{vbl['diode']}[cgg] "
              f"@{vbl['capacitor']}[capacitance]").split()
    print_lines = "\n".join(f"print {item}" for item in prints)
    return f"""budget shaper op-amp and VBL noise
{kitsim.header(corner, temp)}
.include {CIRCUITS / 'shaper_opamp.spice'}
.include {CIRCUITS / 'vbl.spice'}
Vdd vdd 0 {{vdd}}
Vbp vbp 0 {op['v_iref']}
Vcp vcp 0 {op['v_vcp']}
Vbn vbn 0 {op['v_vbn']}
Vcn vcn 0 {op['v_vcn']}
Vin inp 0 {op['v_vbl']} ac 1
Xamp inp inn out vbp vcp vbn vcn vdd 0 shaper_opamp
Lfb out inn 1T
Cfb inn 0 1
Cload out 0 2p
Xvbl vbl vbp vcp vbn vcn vdd 0 vbl
.control
op
{print_lines}
noise v(out) Vin dec 20 {enc.BAND[0]:g} {enc.BAND[1]:g}
wrdata opamp_input.txt noise1.inoise_spectrum
wrdata opamp_output.txt noise1.onoise_spectrum
noise v(vbl) Vin dec 20 {enc.BAND[0]:g} {enc.BAND[1]:g}
wrdata vbl.txt noise3.onoise_spectrum
.endc
.end
"""


def lookup(values, key):
    if key.lower() not in values:
        raise kitsim.SimulationError(f"{key} missing from the operating point")
    try:
        number = float(values[key.lower()])
    except ValueError:
        raise kitsim.SimulationError(f"{key} = {values[key.lower()]!r} is not a number")
    if not math.isfinite(number):
        raise kitsim.SimulationError(f"{key} = {number} in the operating point")
    return number


def parse_reference(output, devices, resistors, corner, temp):
    """Operating point of the preamplifier core from the reference deck's output."""
    values = parse_values(output)
    result = {"temp_k": temp + 273.15, "vdd": kitsim.supply(corner)}

    # each showmod block follows its own echo line
    blocks = dict(re.findall(r"^flicker exponent (\w+)\s*$(.*?)(?=^flicker exponent )", output, re.MULTILINE | re.DOTALL))
    for role, key in (("input", "alpha_p"), ("sink", "alpha_n")):
        found = re.findall(r"^\s*efo\s+(\S+)\s*$", blocks.get(role, ""), re.MULTILINE)
        if len(found) != 1:
            raise kitsim.SimulationError(f"flicker exponent of the {role} device not found")
        try:
            result[key] = float(found[0])
        except ValueError:
            raise kitsim.SimulationError(f"flicker exponent of the {role} device garbled: {found[0]!r}")
    for node in NODES:
        result[f"v_{node}"] = lookup(values, f"v({node})")
    result["v_degeneration"] = lookup(values, devices["degeneration"]) if devices["degeneration"] else 0.0
    for name in resistors:
        result[name] = RESISTOR_TEST / abs(lookup(values, f"i(v{name})"))
    result["cf"] = sum(lookup(values, f"@{unit}[capacitance]") for unit in devices["feedback"])
    for role, fields in MOS_FIELDS.items():
        if devices[role]:
            for field in fields:
                result[f"{role}_{field}"] = lookup(values, f"@{devices[role]}[{field}]")
    result["leakage"] = [(device["name"], label, lookup(values, f"@{device['path']}[{field}]"))
                         for device in devices["leakage"] for field, label in device["currents"]]
    return result


def parse_shaper(output, vbl):
    """VBL's small-signal figures from the shaper deck's output."""
    values = parse_values(output)
    return {
        "vbl_source_gm": lookup(values, f"@{vbl['source']}[gm]"),
        "vbl_diode_gm": lookup(values, f"@{vbl['diode']}[gm]") + lookup(values, f"@{vbl['diode']}[gds]"),
        "vbl_capacitance": lookup(values, f"@{vbl['capacitor']}[capacitance]")
                           + abs(lookup(values, f"@{vbl['diode']}[cgg]")),
    }


def operating_point(corner, temp, cdet):
    """Operating point of the preamplifier core and the reference spectra, at the corner's supply."""
    devices = find_devices()
    resistors = find_shaper_resistors()
    vbl = find_vbl_devices()
    folder = ROOT / "build" / "budget" / f"{corner}_{temp:g}C"

    output = kitsim.run(reference_deck(corner, temp, cdet, devices, resistors), folder / "references")
    result = parse_reference(output, devices, resistors, corner, temp)
    spectra = {node: enc.sampled_spectrum(*read_spectrum(folder / "references" / f"{node}.txt"))
               for node in SPECTRA}
    for role in MOS_FIELDS:
        if devices[role]:
            spectra[f"{role}_model"] = enc.sampled_spectrum(
                *read_spectrum(folder / "references" / f"{role}_model.txt", len(MODEL_SOURCES)))

    output = kitsim.run(shaper_deck(corner, temp, result, vbl), folder / "shaper")
    result.update(parse_shaper(output, vbl))
    spectra["vbl"] = enc.sampled_spectrum(*read_spectrum(folder / "shaper" / "vbl.txt"))

    # Above the op-amp's crossover its input-referred noise only mirrors the falling gain, so the fit
    # stops at 10 MHz.
    frequency, density = read_spectrum(folder / "shaper" / "opamp_input.txt")
    keep = frequency <= 10e6
    spectra["opamp"] = enc.fit_spectrum(frequency[keep], density[keep])
    result["opamp_unity_hz"] = unity_gain(frequency, density,
                                          read_spectrum(folder / "shaper" / "opamp_output.txt")[1])
    return result, spectra


def unity_gain(frequency, input_density, output_density):
    """Frequency at which the open-loop gain, output over input-referred noise, falls through 1."""
    gain = np.sqrt(np.asarray(output_density) / np.asarray(input_density))
    below = np.nonzero(gain < 1)[0]
    if gain[0] <= 1 or not below.size:
        raise kitsim.SimulationError("op-amp gain does not cross 1 inside the .noise sweep")
    k = below[0]
    slope = np.log(frequency[k] / frequency[k - 1]) / np.log(gain[k] / gain[k - 1])
    return float(frequency[k - 1] * np.exp(-np.log(gain[k - 1]) * slope))


def run_bench(corner, log):
    """Output of the noise bench through signoff sim, also kept in log."""
    run = subprocess.run(["signoff", "sim", "signoff/kaptra.toml", "noise", "--corner", corner, "-j", "2"],
                         cwd=ROOT, capture_output=True, text=True, timeout=1800)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(run.stdout + run.stderr)
    return run.stdout + run.stderr


def parse_bench(text, corner, temp):
    """Peaking time, ENC and gain of every setting, read by name from the bench line of one corner and temperature."""
    lines = []
    for label, body in re.findall(rf"^noise\s+{re.escape(corner)}\s+temp=([^:\s]+):(.*)$", text, re.MULTILINE):
        try:
            if float(label) == temp:
                lines.append(body)
        except ValueError:
            raise BenchError(f"garbled temperature label temp={label}")
    if len(lines) != 1:
        raise BenchError(f"expected one noise line at {corner}, temp={temp:g}, found {len(lines)}")

    fields = {}
    for name, text in re.findall(r"(\w+)=([^,\s]+)", lines[0]):
        if fields.setdefault(name, text) != text:
            raise BenchError(f"{name} given twice with different values")
    figures = {}
    for setting in SETTINGS:
        names = {"tp_us": f"tp_{setting}us_us", "enc_e": f"enc_{setting}us_e",
                 "gain_uv": f"out_per_e_{setting}us_uv"}
        figures[setting] = {}
        for key, name in names.items():
            if name not in fields:
                raise BenchError(f"{name} missing from the noise bench at {corner}, temp={temp:g}")
            try:
                number = float(fields[name])
            except ValueError:
                raise BenchError(f"{name} = {fields[name]!r} is not a number")
            if not math.isfinite(number) or number <= 0:
                raise BenchError(f"{name} = {fields[name]} is not a positive figure")
            figures[setting][key] = number

        # a failed transient measure leaves a peaking time far from the setting
        if not 0.5 < figures[setting]["tp_us"] / setting < 1.5:
            raise BenchError(f"tp_{setting}us_us = {figures[setting]['tp_us']:g} is no peaking time of the "
                             f"{setting} us setting")
    return figures


# REFERRING TO PA_OUT
# Stage 1 is -H1 with H1 = Z2/Z1 = G1 s tau / (1 + s tau)^2, stage 2 is -H2 with H2 = R4/(R3 (1 + s tau))
# = G2 / (1 + s tau), so a voltage at PA_OUT reaches OUT as H1 H2. Every source in the shaper is referred
# to PA_OUT by dividing its share at OUT by H1 H2.
def stage_gains(frequency, tau, gain1, gain2):
    s_tau = 2j * math.pi * np.asarray(frequency, dtype=float) * tau
    return gain1 * s_tau / (1 + s_tau) ** 2, gain2 / (1 + s_tau)


def loop_limit(frequency, noise_gain, unity_hz):
    """Closed-loop roll-off of a stage, 1 / (1 + NG / A) with A = w_u / s."""
    return 1 / (1 + noise_gain * 1j * np.asarray(frequency, dtype=float) / unity_hz)


def refer_resistors(op, tau):
    """Densities at PA_OUT of the four shaper resistors, in V^2/Hz."""
    four_kt = 4 * enc.K_B * op["temp_k"]
    gain1, gain2 = op["R2"] / op["R1"], op["R4"] / op["R3"]

    # R1 is a voltage in series with PA_OUT
    def r1(f):
        return four_kt * op["R1"] * np.ones_like(np.asarray(f, dtype=float))

    # R2 is a current into SUM1 and reaches OUT1 through Z2, so at PA_OUT it is i Z1
    # = i R1 (1 + s tau) / (s tau)
    def r2(f):
        s_tau = 2j * math.pi * np.asarray(f, dtype=float) * tau
        return four_kt / op["R2"] * np.abs(op["R1"] * (1 + s_tau) / s_tau) ** 2

    # R3 is a voltage in series with OUT1
    def r3(f):
        h1, _ = stage_gains(f, tau, gain1, gain2)
        return four_kt * op["R3"] / np.abs(h1) ** 2

    # R4 is a current into SUM2, which is i R3 at OUT1
    def r4(f):
        h1, _ = stage_gains(f, tau, gain1, gain2)
        return four_kt / op["R4"] * op["R3"] ** 2 / np.abs(h1) ** 2

    return {"R1": r1, "R2": r2, "R3": r3, "R4": r4}


def refer_opamps(op, tau, input_noise):
    """Densities at PA_OUT of each op-amp's own input noise, e at its positive input."""
    gain1, gain2 = op["R2"] / op["R1"], op["R4"] / op["R3"]
    unity = op["opamp_unity_hz"]

    # Op-amp 1 gives (1 + H1) e at OUT1 and op-amp 2 (1 + H2) e at OUT. Both noise gains fall to 1 well
    # above 1/tau, where the shaper no longer cuts op-amp 2's share, so each stage's own loop limits it.
    def first(f):
        h1, _ = stage_gains(f, tau, gain1, gain2)
        return input_noise(f) * np.abs((1 + h1) * loop_limit(f, 1 + h1, unity) / h1) ** 2

    def second(f):
        h1, h2 = stage_gains(f, tau, gain1, gain2)
        return input_noise(f) * np.abs((1 + h2) * loop_limit(f, 1 + h2, unity) / (h1 * h2)) ** 2

    return first, second


def vbl_share(op, tau, f):
    """VBL on both positive inputs gives v (1 + H1) at OUT1 and v (1 + H2) - H2 v (1 + H1) = v (1 - H1 H2)
    at OUT, which is v (1 - H1 H2) / (H1 H2) at PA_OUT."""
    h1, h2 = stage_gains(f, tau, op["R2"] / op["R1"], op["R4"] / op["R3"])
    return (1 - h1 * h2) * loop_limit(f, 1 + h2, op["opamp_unity_hz"]) / (h1 * h2)


# BUDGET
def budget(op, spectra, cdet, ileak, tp):
    gm = op["input_gm"]
    cf = op["cf"]
    c_total = cdet + PAD + WIRE + cf + abs(op["input_cgg"])
    tau = tp / enc.ORDER
    temp_k = op["temp_k"]
    terms = []

    def at_input(density):
        """A series density at the input gate, referred to PA_OUT by C_total / Cf."""
        return lambda f: density(f) * (c_total / cf) ** 2

    # SERIES AT THE INPUT
    white = math.sqrt(op["input_sid"]) / gm
    terms.append(("input PMOS, channel thermal", enc.enc_white_series(white, c_total, tp)))
    terms.append(("input PMOS, 1/f", enc.enc_flicker(op["input_sfl"] / gm ** 2, op["alpha_p"], c_total, tp)))

    # a source resistor divides the sink's own noise current by 1 + (gm + gmb) R and adds its own
    resistance = op["v_degeneration"] / abs(op["sink_ids"]) if op["v_degeneration"] else 0.0
    sink_gm = op["sink_gm"] + op["sink_gmb"]
    loop = 1 + sink_gm * resistance
    sink_white = enc.enc_white_series(math.sqrt(op["sink_sid"]) / loop / gm, c_total, tp)
    sink_flicker = enc.enc_flicker(op["sink_sfl"] / loop ** 2 / gm ** 2, op["alpha_n"], c_total, tp)
    terms.append(("fold sink NMOS, thermal and 1/f", enc.enc_total([sink_white, sink_flicker])))
    if resistance:
        share = sink_gm * resistance / loop
        current = math.sqrt(4 * enc.K_B * temp_k / resistance) * share
        terms.append(("fold sink source resistor, thermal", enc.enc_white_series(current / gm, c_total, tp)))

    # FOLD NODE
    # The loop holds the cascode current, so a cascode gate voltage v moves the fold node by
    # v gm3 / (gm3 + gmb3). The input must then supply v_f Y_f, with Y_f the input and sink drains, and
    # v_f also pushes Cgd1 v_f into IN, so PA_OUT moves by T_f v_f = (Cgd1/Cf + C_total/Cf Y_f/gm1) v_f.
    # A current i that enters GAIN from the load must leave through the cascode, which moves the fold node
    # by i / (gm3 + gmb3) on top of the i/gm1 at the gate.
    cascode_gm = op["cascode_gm"] + op["cascode_gmb"]
    fold_conductance = op["input_gds"] + op["sink_gds"] / loop
    fold_capacitance = (abs(op["input_cjd"]) + abs(op["sink_cdd"]) + abs(op["sink_cgdol"]) + abs(op["sink_cjd"])
                        + abs(op["cascode_cjs"]))
    gate_drain = op["input_cgdol"] + op["input_cgd"]

    def fold(f):
        admittance = fold_conductance + 2j * math.pi * np.asarray(f, dtype=float) * fold_capacitance
        return gate_drain / cf + c_total / cf * admittance / gm

    def into_gain(f):
        return c_total / cf / gm + fold(f) / cascode_gm

    cascode_noise = enc.flicker_white(op["cascode_sfl"], op["alpha_n"], op["cascode_sid"])
    terms.append(("fold cascode NMOS, thermal and 1/f",
                  enc.enc_numeric(lambda f: cascode_noise(f) * np.abs(fold(f) / cascode_gm) ** 2, tp, cf)))
    if "load_sid" in op:
        load_noise = enc.flicker_white(op["load_sfl"], op["alpha_p"], op["load_sid"])
        terms.append(("PMOS load, thermal and 1/f",
                      enc.enc_numeric(lambda f: load_noise(f) * np.abs(into_gain(f)) ** 2, tp, cf)))

    # BIAS LINES
    # VBNF moves the sink current by the degenerated transconductance. VBP moves the load current by its gm
    # and VBL by the current source's gm over the diode's admittance, with the opposite sign at PA_OUT, so
    # both paths are added before squaring.
    sink_share = op["sink_gm"] / loop / gm
    terms.append(("sink gate VBNF, filter and bias",
                  enc.enc_numeric(at_input(lambda f: spectra["vbnf"](f) * sink_share ** 2), tp, cf)))
    terms.append(("cascode gate VCNF, filter and bias",
                  enc.enc_numeric(lambda f: spectra["vcnf"](f) * np.abs(fold(f) * op["cascode_gm"] / cascode_gm) ** 2,
                                  tp, cf)))

    def through_vbl(f):
        admittance = op["vbl_diode_gm"] + 2j * math.pi * np.asarray(f, dtype=float) * op["vbl_capacitance"]
        return -op["vbl_source_gm"] / admittance * vbl_share(op, tau, f)

    if "load_gm" in op:
        def vbp(f):
            return spectra["iref"](f) * np.abs(-op["load_gm"] * into_gain(f) + through_vbl(f)) ** 2
        terms.append(("load gate VBP, bias and through VBL", enc.enc_numeric(vbp, tp, cf)))

    # MODEL SOURCES
    # PSP's induced gate noise and the thermal noise of its gate, substrate and junction networks have no
    # closed form here, so their share at PA_OUT is taken from the preamplifier's own .noise.
    for role, name in (("input", "input PMOS"), ("sink", "fold sink NMOS"), ("cascode", "fold cascode NMOS"),
                       ("load", "PMOS load")):
        if f"{role}_model" in spectra:
            terms.append((f"{name}, induced gate and parasitic R",
                          enc.enc_numeric(spectra[f"{role}_model"], tp, cf)))

    # PARALLEL AT THE INPUT
    terms.append(("detector leakage, shot", enc.enc_shot(ileak, tp)))
    # Every leakage path into IN makes its own shot noise, whatever the sign, so the net current through the
    # hold inductor is never used. The paths found are the reset switch's channel, drain junction, GIDL and
    # gate to drain, the dummy switch's two junctions, GIDL, GISL and gate to drain and source, and the
    # input PMOS gate. They are all under 1 fA at tt and -30 C and at fast and +40 C, and the kit's hv models
    # give no gate current.
    devices = {}
    for name, _, current in op["leakage"]:
        devices[name] = devices.get(name, 0.0) + abs(current)
    for name, current in devices.items():
        terms.append((f"{name} leakage, shot", enc.enc_shot(current, tp)))

    # SHAPER
    for name, density in refer_resistors(op, tau).items():
        terms.append((f"shaper {name}, thermal", enc.enc_numeric(density, tp, cf)))
    opamp = spectra["opamp"]
    first, second = refer_opamps(op, tau, enc.flicker_white(opamp["coefficient"], opamp["alpha"], opamp["white"]))
    terms.append(("shaper op-amp 1, input noise", enc.enc_numeric(first, tp, cf)))
    terms.append(("shaper op-amp 2, input noise", enc.enc_numeric(second, tp, cf)))
    terms.append(("baseline reference VBL, own devices",
                  enc.enc_numeric(lambda f: spectra["vbl"](f) * np.abs(vbl_share(op, tau, f)) ** 2, tp, cf)))
    return c_total, terms


# REPORT
def print_terms(op, spectra, cdet, ileak, tp, source, corner, temp):
    c_total, terms = budget(op, spectra, cdet, ileak, tp)
    opamp = spectra["opamp"]
    print(f"ENC budget, CR-RC2 at tp {tp * 1e6:.3f} us ({source}), C_det {cdet * 1e15:g} fF, "
          f"I_leak {ileak * 1e12:g} pA, {corner} {temp:g} C, VDD {op['vdd']:g} V (schematic operating point)")
    print(f"  reset level VR {op['v_in']:.3f} V, VBL {op['v_vbl']:.3f} V")
    print(f"  input gm {op['input_gm'] * 1e3:.3f} mS at {abs(op['input_ids']) * 1e6:.1f} uA, "
          f"C_gate {abs(op['input_cgg']) * 1e15:.0f} fF, Cf {op['cf'] * 1e15:.1f} fF, C_total {c_total * 1e15:.0f} fF")
    print(f"  shaper R1 {op['R1'] / 1e3:.1f}, R2 {op['R2'] / 1e3:.0f}, R3 {op['R3'] / 1e3:.1f}, "
          f"R4 {op['R4'] / 1e3:.0f} kohm, G1 {op['R2'] / op['R1']:.2f}, G2 {op['R4'] / op['R3']:.2f}")
    print(f"  op-amp input noise {math.sqrt(opamp['white']) * 1e9:.1f} nV/rtHz white, "
          f"1/f {math.sqrt(opamp['coefficient']) * 1e6:.2f} uV/rtHz at 1 Hz, exponent {opamp['alpha']:.2f}, "
          f"unity gain {op['opamp_unity_hz'] / 1e6:.1f} MHz")
    print(f"  1/f exponents from the model: PMOS {op['alpha_p']:.3f}, NMOS {op['alpha_n']:.3f}")
    print(f"  factors: F_v {enc.factor_white_series():.3f}, F_i {enc.factor_white_parallel():.3f}, "
          f"F_vf {enc.factor_flicker(op['alpha_p'], tp):.3f} (PMOS exponent)")
    for device in dict.fromkeys(name for name, _, _ in op["leakage"]):
        print(f"  leakage into IN, {device}: " + ", ".join(f"{label} {abs(current) * 1e15:.2g} fA"
                                                         for name, label, current in op["leakage"] if name == device))
    for label, value in terms:
        print(f"  {label:48s} {value:6.2f} e rms")
    print(f"  {'total':48s} {enc.enc_total(value for _, value in terms):6.2f} e rms")


def print_comparison(op, spectra, figures, corner, temp):
    # the ideal charge gain at OUT, which the budget assumes
    ideal_uv = enc.Q / op["cf"] * op["R2"] / op["R1"] * op["R4"] / op["R3"] * enc.PEAK * 1e6

    print(f"noise bench against the budget, {corner} {temp:g} C, C_det 350 fF, I_leak 10 pA, measured tp:")
    print(f"  {'setting':>8s} {'tp (us)':>8s} {'budget (e)':>11s} {'.noise (e)':>11s} {'ratio':>6s} "
          f"{'rest (e)':>9s} {'gain/ideal':>11s}")
    for setting in SETTINGS:
        tp = figures[setting]["tp_us"] * 1e-6
        _, terms = budget(op, spectra, BENCH_CDET, BENCH_ILEAK, tp)
        total = enc.enc_total(value for _, value in terms)
        bench = figures[setting]["enc_e"]

        # a budget above the bench shows as a negative rest
        rest = math.copysign(math.sqrt(abs(bench ** 2 - total ** 2)), bench - total)
        print(f"  {setting:>5d} us {tp * 1e6:8.3f} {total:11.2f} {bench:11.2f} {bench / total:6.3f} {rest:9.2f} "
              f"{figures[setting]['gain_uv'] / ideal_uv:11.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cdet", default="350f")
    parser.add_argument("--ileak", default="10p")
    parser.add_argument("--tp", default="6u")
    parser.add_argument("--temp", type=float, default=-30.0)
    parser.add_argument("--corner", default="tt", choices=sorted(kitsim.CORNERS))
    parser.add_argument("--no-bench", action="store_true", help="skip the noise bench, use the nominal peaking time")
    args = parser.parse_args(argv)

    cdet = enc.spice_number(args.cdet)
    ileak = enc.spice_number(args.ileak)
    tp = enc.spice_number(args.tp)
    op, spectra = operating_point(args.corner, args.temp, cdet)

    figures = None
    if not args.no_bench and args.temp in BENCH_TEMPS:
        log = ROOT / "build" / "budget" / f"noise_bench_{args.corner}.log"
        try:
            figures = parse_bench(run_bench(args.corner, log), args.corner, args.temp)
        except BenchError as error:
            raise BenchError(f"{error}, see {log.relative_to(ROOT)}") from error

    setting = round(tp * 1e6)
    if figures and setting in SETTINGS and math.isclose(tp * 1e6, setting, rel_tol=1e-6):
        tp_used = figures[setting]["tp_us"] * 1e-6
        source = f"measured by the noise bench at the {setting} us setting"
    else:
        tp_used = tp
        source = "nominal, no bench figure" if not args.no_bench else "nominal, --no-bench"
    print_terms(op, spectra, cdet, ileak, tp_used, source, args.corner, args.temp)

    if args.no_bench:
        print("noise bench not run (--no-bench), nominal peaking time used")
        return
    if not figures:
        print(f"noise bench not run: it runs at {' and '.join(f'{t:g}' for t in BENCH_TEMPS)} C only, "
              "nominal peaking time used")
        return
    if not (math.isclose(cdet, BENCH_CDET) and math.isclose(ileak, BENCH_ILEAK)):
        print("noise bench not compared: it runs at 350 fF and 10 pA")
        return
    print_comparison(op, spectra, figures, args.corner, args.temp)


if __name__ == "__main__":
    main()
