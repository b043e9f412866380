"""Deck runner of the Hutloc command benches."""

import os
import subprocess
from pathlib import Path

from hutloc.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def write_spiceinit(folder):
    """Load the kit's compiled models and run on one thread."""
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = kit.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the kit's {kit}: {error}") from error
    text += f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\nset num_threads=1\n"
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / ".spiceinit").write_text(text)


def run_deck(name, folder, header, netlist, replace=None, timeout=1800):
    """Put the corner's header and cells above a deck of benches/ and run it in folder.

    replace maps whole lines of the deck to the lines that stand in for them, and every one of
    them must be found.
    """
    folder = Path(folder)
    body = (ROOT / "benches" / name).read_text().splitlines()
    for line, new in (replace or {}).items():
        if line not in body:
            raise MeasureError(f"{name} has no line {line!r} to replace")
        body[body.index(line)] = new
    write_spiceinit(folder)
    deck = folder / name
    deck.write_text("\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n")

    print(f"running {name} in {folder.name}", flush=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=env, timeout=timeout)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text or "aborted" in text:
        raise MeasureError(f"{name} failed, see {log}")
