"""Output clamp sleep current"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from gusset import spice
from gusset.cells import CELLS

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/gusset.toml"
VALUES = ROOT / "build/signoff/gusset.sim.clamp/spec/values.csv"

# The series nfet's largest share of the sleep current is at the slow, hot corner
CORNER = "ss_100C_1v60"

# Off devices of clamp0_1 in sleep with A at half supply: name, device, width in um
OFF_DEVICES = [("MN1", "nfet_01v8", 0.65), ("MP0", "pfet_01v8_hvt", 0.42), ("MP3", "pfet_01v8_hvt", 1.00)]
LENGTH = 0.15

# Drain of each off device, which meets the body at the full supply in sleep: router column and row
DRAINS = {"MN1": (3, "bottom"), "MP0": (2, "top"), "MP3": (9, "top")}

# Hand figure over signoff's: wide enough for the figures, tight enough to catch a factor of 2
RATIO = (0.7, 1.4)


def corner_of(name):
    with (ROOT / "signoff/gusset.limits.toml").open("rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return next(corner for corner in corners if corner["name"] == name)


def off_device_deck(junctions=None):
    """Each off device alone at Vgs = 0 and |Vds| = vdd, printing its current per um in pA.

    junctions maps a device to the area (um2) and perimeter (um) of its drain, which then leaks too.
    """
    lines = ["* clamp0_1 off devices alone"]
    controls = []
    for name, device, width in OFF_DEVICES:
        source, node = f"v{name.lower()}", name.lower()
        drain = ""
        if junctions:
            area, perimeter = junctions[name]
            drain = f" ad={area:.6g} pd={perimeter:.6g}"
        lines.append(f"{source} {node} 0 {{vdd}}")
        if device.startswith("nfet"):
            lines.append(f"x{node} {node} 0 0 0 sky130_fd_pr__{device} w={width} l={LENGTH}{drain}")
        else:
            lines.append(f"x{node} 0 {node} {node} {node} sky130_fd_pr__{device} w={width} l={LENGTH}{drain}")
        controls += [f"let {node}_pa_um = -i({source}) * 1e12 / {width}", f"print {node}_pa_um"]
    return "\n".join(lines + [".control", "op"] + controls + [".endc", ".end", ""])


def drain_region(cell, column, side):
    """Area (um2) and perimeter (um) of a column's diffusion out to its gates, measured on the drawing."""
    stripe = cell.stripe(column, side)
    diffusion = next(box for box in cell.drawing.on("diff")
                     if box.left <= stripe.center_x <= box.right and box.bottom <= stripe.center_y <= box.top)
    half = round(cell.length * 1000) // 2
    left, right = diffusion.left, diffusion.right
    for neighbour in (column - 1, column + 1):
        if neighbour in range(len(cell.columns)) and cell.kinds[neighbour] == "gate":
            x = cell.columns[neighbour]
            if diffusion.left < x < diffusion.right:
                if neighbour < column:
                    left = x + half
                else:
                    right = x - half
    width, height = right - left, diffusion.height
    return width * height / 1e6, 2 * (width + height) / 1e3


@pytest.fixture(scope="module")
def measured():
    """clamp.float_na on the extracted layout at the chosen corner, from signoff."""
    # Fail through pytest.fail, not assert, so that the strict xfail below can't take a missing tool
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on the PATH")
    finished = subprocess.run(["signoff", "sim", CONFIG, "clamp", "--corner", CORNER], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
    print("  " + finished.stdout.strip().replace("\n", "\n  "))
    if finished.returncode != 0:
        pytest.fail(f"signoff sim exited with {finished.returncode}: {finished.stderr.strip()}")
    return spice.signoff_value(VALUES, CONFIG, "clamp", "float_na", CORNER, netlist="layout")


def hand_figure(folder, junctions=None):
    """The off devices' one-device currents at the corner, times their widths, in nA."""
    corner = corner_of(CORNER)
    print(f"{CORNER}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C")
    output = spice.run(off_device_deck(junctions), folder, corner["process"], corner["temp"],
                       params=spice.corner_params(corner))
    hand = 0.0
    for name, device, width in OFF_DEVICES:
        per_um = spice.figures(output, [f"{name.lower()}_pa_um"])[f"{name.lower()}_pa_um"]
        print(f"  {name} {device} W = {width} um: {per_um:.4f} pA/um, {per_um * width:.4f} pA")
        hand += per_um * width / 1000
    return hand


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "On the layout at ss_100C_1v60 the reverse-biased drain junctions on n1, sb and X add about 5.2 pA, "
    "which the one-device runs leave out, so the hand figure reads about 0.45 of signoff's"))
def test_float_current_matches_off_devices(tmp_path, measured):
    """clamp.float_na on the extracted layout against the off devices' one-device currents.

    The hand figure is the current per um of each off device from a one-device run at the corner,
    times its width. The series nfet MN1 alone can't agree: on the schematic it carries 2.83 of
    4.19 pA at ss_100C_1v60, so the off pfets MP0 and MP3 are added the same way. Each device is
    simulated at its drawn width, because the kit's bins give a 1 um nfet_01v8 under half the
    current per um of a 0.65 um one at this corner.
    """
    hand = hand_figure(tmp_path / "off")
    ratio = hand / measured
    print(f"  hand {hand:.6f} nA, signoff {measured:.6f} nA, ratio {ratio:.3f}")
    assert RATIO[0] <= ratio <= RATIO[1]


def test_float_current_matches_off_devices_with_their_drains(tmp_path, measured):
    """clamp.float_na on the extracted layout against the off devices with their drain junctions.

    In sleep the drains of MN1 (n1), MP0 (sb) and MP3 (X) meet their wells at the full supply, and at
    ss_100C_1v60 those junctions leak about as much as the channels. Each one-device run therefore gives
    its device the drain's area and perimeter, measured on the drawn layout, so that the kit's junction
    model adds that leakage.
    """
    cell = CELLS["gusset__clamp0_1"].make()
    junctions = {}
    for name, (column, side) in DRAINS.items():
        junctions[name] = drain_region(cell, column, side)
        print(f"  {name} drain: {junctions[name][0]:.4f} um2, {junctions[name][1]:.3f} um")
    hand = hand_figure(tmp_path / "drains", junctions)
    ratio = hand / measured
    print(f"  hand {hand:.6f} nA, signoff {measured:.6f} nA, ratio {ratio:.3f}")
    assert RATIO[0] <= ratio <= RATIO[1]
