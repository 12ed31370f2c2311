import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27.0, "typ", "typ"),
    "ss_cold": Corner("ss_cold", "ss", 1.08, -20.0, "wcs", "wcs"),
    "ff_hot": Corner("ff_hot", "ff", 1.32, 85.0, "bcs", "bcs"),
}

OSDI_FILES = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"no ngspice folder in the PDK at {path}")
    return path


def header(corner):
    models = kit_root() / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".param vdd={corner.vdd}",
        f".temp {corner.temp}",
    ])


def prepare(folder):
    # Keep the kit's own start-up file out of the way and load only the compiled models.
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1"] + [f"osdi '{osdi / name}'" for name in OSDI_FILES]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise SimulationError(f"ngspice failed on {path}, see {name}.log")
    return log


def rows(log, tag):
    """Numbers echoed on lines that start with the tag."""
    found = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            found.append([float(value) for value in fields[1:]])
    if not found:
        raise SimulationError(f"no '{tag}' rows in the simulator output")
    return found
