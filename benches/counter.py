"""Counter bounce bench runner"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Import the package beside this bench. The environment's editable install points at the project it was made
# in, while sign-off runs a planted fault's bench in a copy whose package the patch may change.
sys.path.insert(0, str(ROOT))

from gusset import bounce  # noqa: E402
from gusset.block import BlockError, read_figures  # noqa: E402
from gusset.cells import CELLS  # noqa: E402

DECK = ROOT / "benches" / "counter.sp"
FIGURES = ROOT / "build" / "block" / "counter" / "figures.txt"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
    except KeyError as error:
        raise SystemExit(f"counter bench: {error.args[0]} is not set; signoff runs this bench")

    # Count the fingers that the routed block's footers hold
    try:
        footers = int(read_figures(FIGURES)["footers"])
    except (BlockError, KeyError) as error:
        raise SystemExit(f"counter bench: no footer count in {FIGURES}: {error}")
    fingers = footers * CELLS["gusset__footer_x8"].make().fingers
    print(f"counter bench: {footers} footer_x8, {fingers} fingers, at {os.environ.get('SIGNOFF_CORNER')}",
          file=sys.stderr)

    # Write the probed netlist and the deck beside the corner's header
    try:
        text = bounce.probed(netlist.read_text(), fingers)
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (OSError, KeyError, ValueError, bounce.BenchError) as error:
        raise SystemExit(f"counter bench: {error}")
    (folder / "counter_split.spice").write_text(text)
    if header.parent.resolve() != folder.resolve():
        shutil.copy(header, folder / "header.spice")
    shutil.copy(DECK, folder / "counter.sp")

    # Run ngspice on one thread from each preloaded count in turn
    runs = {}
    for name, (start, edges) in bounce.STARTS.items():
        (folder / "preload.spice").write_text(bounce.preload(start, edges, vdd))
        shutil.copy(folder / "preload.spice", folder / f"preload_{name}.spice")
        print(f"counter bench: {edges} clock edges from 0x{start:02X}", file=sys.stderr, flush=True)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        finished = subprocess.run(["ngspice", "-b", "counter.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True)
        log = finished.stdout + finished.stderr
        (folder / f"counter_{name}.out").write_text(log)
        if finished.returncode != 0:
            raise SystemExit(f"counter bench: ngspice exited with {finished.returncode}; see {folder}/counter_{name}.out")
        try:
            runs[name] = bounce.figures(log, edges)
        except bounce.BenchError as error:
            raise SystemExit(f"counter bench: {error}; see {folder}/counter_{name}.out")

    # Print the worst of both runs and each rollover edge's own figures
    for name, value in bounce.combined(runs).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
