"""Hutloc headroom bench."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
from command import environment, run_deck  # noqa: E402
from hutloc import measure  # noqa: E402

DECKS = ("headroom_knee.sp", "headroom.sp")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        for name in DECKS:
            run_deck(name, folder, header, netlist)
        post.headroom(folder)
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
