"""Running ngspice on the kit's sg13_hv models outside signoff."""

import os
import pathlib
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Model sections and supplies as signoff's run.sp headers give them. slow_hot and fast_cold take the
# models of slow and fast, and every deck here sets its own temperature.
SLOW = {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
        "vdd": 3.0, "vddd": 1.08}
FAST = {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff",
        "vdd": 3.6, "vddd": 1.32}
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
           "vdd": 3.3, "vddd": 1.2},
    "slow": SLOW,
    "fast": FAST,
    "slow_hot": SLOW,
    "fast_cold": FAST,
}


class SimulationError(RuntimeError):
    pass


def header(corner="tt", temp=27.0):
    """Model library lines, temperature and supply parameters for one corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    sections = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS / 'cornerMOSlv.lib'} {sections['mos']}",
        f".lib {MODELS / 'cornerMOShv.lib'} {sections['mos']}",
        f".lib {MODELS / 'cornerRES.lib'} {sections['res']}",
        f".lib {MODELS / 'cornerCAP.lib'} {sections['cap']}",
        f".lib {MODELS / 'cornerHBT.lib'} {sections['hbt']}",
        f".lib {MODELS / 'cornerDIO.lib'} {sections['dio']}",
        f".include {MODELS / 'sg13g2_bondpad.lib'}",
        f".temp {temp}",
        f".param vdd={sections['vdd']}",
        f".param vddd={sections['vddd']}",
    ])


def supply(corner):
    """VDD of a corner in volts."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    return CORNERS[corner]["vdd"]


def run(deck, folder):
    """Run one deck in folder and return its standard output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [name for name in OSDI_MODELS if not (OSDI / name).exists()]
    if missing:
        raise SimulationError(f"kit OSDI models missing: {missing}")

    # ngspice reads .spiceinit from the working folder, so each run folder gets its own
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI / name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "rror" in text.replace("errors = 0", ""):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return result.stdout
