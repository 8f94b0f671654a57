"""Running ngspice on the kit's sg13_hv models outside signoff."""

import os
import pathlib
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs"},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs"},
}


class SimulationError(RuntimeError):
    pass


def header(corner="tt", temp=27.0):
    """Model library lines for one corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    sections = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS / 'cornerMOShv.lib'} {sections['mos']}",
        f".lib {MODELS / 'cornerRES.lib'} {sections['res']}",
        f".lib {MODELS / 'cornerCAP.lib'} {sections['cap']}",
        f".temp {temp}",
    ])


def run(deck, folder):
    """Run one deck in folder and return its standard output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [name for name in ("psp103.osdi", "r3_cmc.osdi") if not (OSDI / name).exists()]
    if missing:
        raise SimulationError(f"kit OSDI models missing: {missing}")

    # ngspice reads .spiceinit from the working folder, so each run folder gets its own
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "rror" in text.replace("errors = 0", ""):
        raise SimulationError(f"ngspice failed in {folder}, see run.log")
    return result.stdout
