"""Hutloc headroom bench."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from hutloc import measure  # noqa: E402

DECKS = ("headroom_knee.sp", "headroom.sp")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def write_spiceinit(folder):
    """Load the kit's compiled models and run on one thread."""
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = kit.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the kit's {kit}: {error}") from error
    text += f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def run_deck(name, folder, header, netlist):
    """Put the corner's header and cells above a deck of benches/ and run it."""
    body = (ROOT / "benches" / name).read_text().splitlines()
    deck = folder / name
    deck.write_text("\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n")
    print(f"running {name}")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{deck.stem}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env, timeout=1200)
    text = (folder / f"{deck.stem}.log").read_text()
    if result.returncode != 0 or "Error" in text or "aborted" in text:
        raise measure.MeasureError(f"{name} failed, see {deck.stem}.log")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        write_spiceinit(folder)
        for name in DECKS:
            run_deck(name, folder, header, netlist)
        post.headroom(folder)
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
