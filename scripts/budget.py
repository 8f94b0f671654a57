"""ENC budget of the channel, term by term, against the noise bench's .noise estimate."""

import argparse
import math
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import enc  # noqa: E402
import kitsim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
PAD = 170e-15
WIRE = 10e-15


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


def find_devices(circuits=CIRCUITS):
    """Instance paths of the input PMOS, the fold sink, the PMOS load and the reset switch."""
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

    return {
        "input": path(inputs[0]),
        "sink": path(sinks[0]),
        "load": path(loads[0]) if loads else None,
        "switch": path(switch[0]),
        "degeneration": degeneration,
    }


# SIMULATION
def operating_point(corner, temp, cdet):
    devices = find_devices()
    fields = ["gm", "sid", "sfl", "cgg", "ids"]
    prints = [devices["degeneration"]] if devices["degeneration"] else []
    for role, name in devices.items():
        if name and role != "degeneration":
            prints += [f"@{name}[{field}]" for field in fields]
    includes = "\n".join(f".include {CIRCUITS / cell}.spice"
                         for cell in ("bias", "bias_filter", "preamp_core"))
    deck = f"""budget operating point
{kitsim.header(corner, temp)}
{includes}
Vdd vdd 0 3.3
Iref iref 0 5u
Xbias iref vcp vbn vcn vdd 0 bias
Xfilt vbn vcn vbnf vcnf 0 vdd 0 bias_filter
Xcore in pa_out pa_out cal 0 vdd iref vcp vbnf vcnf vdd 0 preamp_core
Cdet in 0 {cdet}
Cpad in 0 {PAD + WIRE}
Cpa pa_out 0 50f
Vcal cal 0 1.2
Rhold in pa_out 1T noisy=0
Lhold in pa_out 1T
.control
op
print v(in) i(lhold) {' '.join(prints)}
showmod {devices['input']} : efo
showmod {devices['sink']} : efo
.endc
.end
"""
    output = kitsim.run(deck, ROOT / "build" / "budget" / f"{corner}_{temp:g}C")
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    exponents = re.findall(r"^\s*efo\s+([-+0-9.eE]+)", output, re.MULTILINE)
    if len(exponents) != 2:
        raise kitsim.SimulationError("model flicker exponents not found")

    result = {"v_in": values["v(in)"], "i_hold": values["i(lhold)"], "temp_k": temp + 273.15,
              "alpha_p": float(exponents[0]), "alpha_n": float(exponents[1])}
    result["v_degeneration"] = values[devices["degeneration"]] if devices["degeneration"] else 0.0
    for role, name in devices.items():
        if name and role != "degeneration":
            for field in fields:
                key = f"@{name}[{field}]".lower()
                if key not in values:
                    raise kitsim.SimulationError(f"{key} missing from the operating point")
                result[f"{role}_{field}"] = values[key]
    return result


def bench_enc(corner):
    """enc_6us_e from the noise bench through signoff sim, or None."""
    run = subprocess.run(["signoff", "sim", "signoff/kaptra.toml", "noise", "--corner", corner],
                         cwd=ROOT, capture_output=True, text=True, timeout=1800)
    found = re.findall(r"enc_6us_e\s*=\s*([-+0-9.eE]+)", run.stdout)
    return [float(v) for v in found]


# BUDGET
def budget(op, cdet, ileak, tp):
    gm = op["input_gm"]
    c_total = cdet + PAD + WIRE + 50e-15 + abs(op["input_cgg"])
    terms = []

    white = math.sqrt(op["input_sid"]) / gm
    terms.append(("input PMOS, channel thermal", enc.enc_white_series(white, c_total, tp)))
    terms.append(("input PMOS, 1/f", enc.enc_flicker(op["input_sfl"] / gm ** 2, op["alpha_p"], c_total, tp)))

    # a source resistor divides the sink's own noise current by 1 + gm R and adds its own
    resistance = op["v_degeneration"] / abs(op["sink_ids"]) if op["v_degeneration"] else 0.0
    loop = 1 + op["sink_gm"] * resistance
    sink_white = enc.enc_white_series(math.sqrt(op["sink_sid"]) / loop / gm, c_total, tp)
    sink_flicker = enc.enc_flicker(op["sink_sfl"] / loop ** 2 / gm ** 2, op["alpha_n"], c_total, tp)
    terms.append(("fold sink NMOS, thermal and 1/f", enc.enc_total([sink_white, sink_flicker])))
    if resistance:
        temp_k = op["temp_k"]
        share = op["sink_gm"] * resistance / loop
        current = math.sqrt(4 * enc.K_B * temp_k / resistance) * share
        terms.append(("fold sink source resistor, thermal", enc.enc_white_series(current / gm, c_total, tp)))
    if "load_sid" in op:
        load_white = enc.enc_white_series(math.sqrt(op["load_sid"]) / gm, c_total, tp)
        load_flicker = enc.enc_flicker(op["load_sfl"] / gm ** 2, op["alpha_p"], c_total, tp)
        terms.append(("PMOS load, thermal and 1/f", enc.enc_total([load_white, load_flicker])))

    terms.append(("detector leakage, shot", enc.enc_shot(ileak, tp)))
    # the hold inductor carries whatever the input node leaks when the detector is dark
    terms.append(("reset switch and input leakage, shot", enc.enc_shot(abs(op["i_hold"]), tp)))
    return c_total, terms


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cdet", default="350f")
    parser.add_argument("--ileak", default="10p")
    parser.add_argument("--tp", default="6u")
    parser.add_argument("--temp", type=float, default=-30.0)
    parser.add_argument("--corner", default="tt", choices=sorted(kitsim.CORNERS))
    parser.add_argument("--no-bench", action="store_true", help="skip the noise bench comparison")
    args = parser.parse_args(argv)

    cdet = enc.spice_number(args.cdet)
    ileak = enc.spice_number(args.ileak)
    tp = enc.spice_number(args.tp)
    op = operating_point(args.corner, args.temp, cdet)
    c_total, terms = budget(op, cdet, ileak, tp)

    print(f"ENC budget, CR-RC2 at {tp * 1e6:g} us, C_det {cdet * 1e15:g} fF, I_leak {ileak * 1e12:g} pA, "
          f"{args.corner} {args.temp:g} C (schematic operating point)")
    print(f"  reset level VR {op['v_in']:.3f} V at VDD 3.3 V")
    print(f"  input gm {op['input_gm'] * 1e3:.3f} mS at {abs(op['input_ids']) * 1e6:.1f} uA, "
          f"C_gate {abs(op['input_cgg']) * 1e15:.0f} fF, C_total {c_total * 1e15:.0f} fF")
    print(f"  1/f exponents from the model: PMOS {op['alpha_p']:.3f}, NMOS {op['alpha_n']:.3f}")
    print(f"  factors: F_v {enc.factor_white_series():.3f}, F_i {enc.factor_white_parallel():.3f}, "
          f"F_vf {enc.factor_flicker(op['alpha_p'], tp):.3f} (PMOS exponent)")
    for label, value in terms:
        print(f"  {label:40s} {value:6.1f} e rms")
    total = enc.enc_total(value for _, value in terms)
    print(f"  {'total':40s} {total:6.1f} e rms")

    if args.no_bench:
        print("noise bench not run (--no-bench)")
        return
    if (args.cdet, args.ileak, args.tp, args.corner) != ("350f", "10p", "6u", "tt"):
        print("noise bench not compared: it runs at 350 fF, 10 pA, 6 us")
        return
    figures = bench_enc(args.corner)
    if not figures:
        raise SystemExit("noise bench gave no enc_6us_e figure")
    print(f"noise bench, .noise estimate at tt: enc_6us_e = {', '.join(f'{v:.1f}' for v in figures)} e rms "
          f"(its rows at -30 C and +40 C)")
    if args.temp == -30.0:
        rest = math.sqrt(max(figures[0] ** 2 - total ** 2, 0.0))
        print(f"  not in the budget (gate filters, shaper, bias lines, VBL): {rest:.1f} e rms in quadrature")


if __name__ == "__main__":
    main()
