"""Design runs through signoff sim"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)
MEASURE = re.compile(r"^([a-z][a-z0-9_]*) += +(\S+) +from=", re.M)
STEP = re.compile(r"^envelope (\d\.\d+) V: +(-?[\d.]+) dBm, phase +(-?[\d.]+) deg$", re.M)
CURVE = re.compile(r"^ +(\d\.\d+) V +(-?[\d.]+) V +(-?[\d.]+) ", re.M)


class RunError(RuntimeError):
    pass


def variant(name, edits):
    """A copy of the project's committed files with edits, each (file, pattern, replacement), drawn and extracted.

    Every pattern must match exactly once, so that a moved line fails rather than leaves the copy as it was.
    """
    root = ROOT / "build" / "variants" / name
    shutil.rmtree(root, ignore_errors=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for file in files:
        (root / file).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / file, root / file)
    for file, pattern, replacement in edits:
        path = root / file
        text, count = re.subn(pattern, replacement, path.read_text(), flags=re.M)
        if count != 1:
            raise RunError(f"{name}: {pattern!r} matched {count} times in {file}")
        path.write_text(text)

    # Draw and extract the quad of the copy
    print(f"{name}: drawing and extracting in {root}", flush=True)
    done = subprocess.run(["make", "extract"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{name}: make extract failed\n{done.stdout}{done.stderr}")
    return root


def sim(config, benches, corner, *options, root=ROOT):
    """Run benches at one corner through signoff sim and return the folder of its runs."""
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0", *options]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(done.stdout.strip(), done.stderr.strip(), sep="\n", flush=True)

    # A missed row also ends signoff sim with a non-zero status, so only a missing folder is an error here
    name = tomllib.loads((Path(root) / config).read_text()).get("name", Path(config).stem)
    folder = Path(root) / "build" / "signoff" / f"{name}.sim.{'+'.join(benches)}" / "spec"
    if not folder.is_dir():
        raise RunError(f"signoff sim wrote no runs in {folder}")
    return folder


def figures(folder):
    """Figures of one run folder by name, from the post script or command, or else from the deck's measures."""
    post, command, run = Path(folder) / "post.log", Path(folder) / "command.log", Path(folder) / "run.log"
    if post.is_file():
        found = {name: float(value) for name, value in FIGURE.findall(post.read_text())}
    elif command.is_file():
        found = {name: float(value) for name, value in FIGURE.findall(command.read_text())}
    elif run.is_file():
        found = {name: float(value) for name, value in MEASURE.findall(run.read_text())}
    else:
        raise RunError(f"{folder}: no log; the run failed or did not start")
    if not found:
        raise RunError(f"{folder}: no figures; see the logs for the failure")
    return found


def steps(folder):
    """(envelope, dBm, phase) of each ampm plateau from its post log."""
    found = [tuple(float(field) for field in step) for step in STEP.findall((Path(folder) / "post.log").read_text())]
    if not found:
        raise RunError(f"{folder}: the ampm post log lists no envelope steps")
    return found


def curve(folder):
    """(envelope, amplitude, phase) of each level of the model's curve at the carrier, from its command log."""
    found = [tuple(float(field) for field in level) for level in CURVE.findall((Path(folder) / "command.log").read_text())]
    if not found:
        raise RunError(f"{folder}: the model's command log lists no curve")
    return found
