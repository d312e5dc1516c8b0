"""ngspice runs at the configuration's corners, for design benches outside signoff."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "swale.limits.toml"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", re.M)


class SimulationError(RuntimeError):
    pass


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner):
    """Model, temperature and supply lines for one corner."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}", "MOShv": f"mos_{process}",
        "RES": f"res_{corner.get('res', 'typ')}", "CAP": f"cap_{corner.get('cap', 'typ')}",
    }
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(body, corner_name, folder, name="run"):
    """Run a deck body (no title, models or .end) at a corner in its own folder; return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    corner = corners()[corner_name]
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {corner_name}\n{header(corner)}{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise SimulationError(f"ngspice failed at {corner_name}; see {folder / (name + '.log')}")
    return log
