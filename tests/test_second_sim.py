"""Second simulation of gusset__inv_1 against the Liberty"""

import math
import shutil
import time
from pathlib import Path

import pytest

from gusset import liberty, spice
from gusset.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib/gusset__tt_025C_1v80.lib"
NETLIST = ROOT / "build/extracted/gusset__inv_1.spice"
DECK = ROOT / "tests/cases/second_sim/inv_1_tt.sp"
CELL = "gusset__inv_1"
VDD = 1.8

# Grid point: input transition (ns) and load (pF)
SLEW = 0.0531329
LOAD = 0.00356533

# Figures the deck prints, in ns, pJ, nW and pF
PRINTED = ["cell_fall", "cell_rise", "fall_transition", "rise_transition", "fall_power", "rise_power",
           "leakage_a", "leakage_not_a", "rise_capacitance", "fall_capacitance"]
POSITIVE = ["cell_fall", "cell_rise", "fall_transition", "rise_transition", "rise_power", "leakage_a",
            "leakage_not_a", "rise_capacitance", "fall_capacitance"]

# Largest share by which the Liberty may differ from this bench. A factor of 2 is 50% or 100% off, far
# outside each. A swapped edge or state shows as well, because each pair in EDGES differs here by more
# than its tolerance, which test_edges_differ_by_more_than_the_tolerance asserts. The delays are the
# closest pair, so the slews, which differ far more, are the surer catch of a swapped arc.
TOLERANCE = {
    "cell_fall": 0.03,
    "cell_rise": 0.03,
    "fall_transition": 0.03,
    "rise_transition": 0.03,
    "rise_power": 0.10,
    "fall_power": 0.10,
    "leakage_a": 0.10,
    "cell_leakage_power": 0.10,
    "rise_capacitance": 0.05,
    "fall_capacitance": 0.05,
}
EDGES = [("cell_fall", "cell_rise"), ("fall_transition", "rise_transition"), ("fall_power", "rise_power"),
         ("leakage_a", "leakage_not_a")]


def read_bench(output):
    """The deck's figures from what ngspice printed, with the mean leakage added."""
    found = spice.figures(output, PRINTED)
    for name in POSITIVE:
        if not found[name] > 0:
            raise SpiceError(f"{name} = {found[name]} is not above zero")
    found["cell_leakage_power"] = (found["leakage_a"] + found["leakage_not_a"]) / 2
    return found


def load_liberty(path):
    """The library in a Liberty file, failing with the way to build it where it is missing."""
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; run `make` first")
    return liberty.read(path)


def on_grid(table, name):
    """Refuse a table whose index doesn't hold the grid point, which would be read by interpolation."""
    for wanted, index in ((SLEW, table.index_1), (LOAD, table.index_2)):
        if not any(math.isclose(wanted, value, rel_tol=1e-5) for value in index):
            raise liberty.LibertyError(f"{name}: {wanted} is not in the index {index}")
    return table.at(SLEW, LOAD)


def related_to_a(groups, kind):
    found = [group for group in groups if group.attributes.get("related_pin") == "A"]
    if len(found) != 1:
        raise liberty.LibertyError(f"{CELL} pin Y has {len(found)} {kind} groups related to A, not one")
    return found[0]


def liberty_figures(library):
    """The Liberty's figures of the cell at the grid point, under the deck's names."""
    cell = library.cell(CELL)
    output = cell.pin("Y")
    timing = related_to_a(output.find("timing"), "timing")
    power = related_to_a(output.find("internal_power"), "internal_power")
    found = {name: on_grid(liberty.table(timing.one(name)), name)
             for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition")}
    for name in ("rise_power", "fall_power"):
        found[name] = on_grid(liberty.table(power.one(name)), name)

    # Pick the leakage with A high
    high = [group for group in cell.find("leakage_power") if group.attribute("when").strip() == "A"]
    if len(high) != 1:
        raise liberty.LibertyError(f"{CELL} has {len(high)} leakage_power groups when A, not one")
    found["leakage_a"] = high[0].number("value")
    found["cell_leakage_power"] = cell.number("cell_leakage_power")
    for name in ("rise_capacitance", "fall_capacitance"):
        found[name] = cell.pin("A").number(name)
    return found


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The deck's figures at the grid point, from one ngspice run."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run `signoff extract signoff/gusset.toml {CELL}` first")
    folder = tmp_path_factory.mktemp("second_sim")
    shutil.copy(NETLIST, folder / NETLIST.name)

    # Run the deck once
    print(f"ngspice on {DECK.name} at tt, 25 C, {VDD} V, {SLEW} ns and {LOAD} pF in {folder}")
    started = time.monotonic()
    output = spice.run(DECK.read_text(), folder, corner="tt", temp=25,
                       params={"vdd": VDD, "slew": SLEW * 1e-9, "load": LOAD * 1e-12})
    found = read_bench(output)
    print(f"ran in {time.monotonic() - started:.1f} s: "
          + ", ".join(f"{name} = {value:.5g}" for name, value in found.items()))
    return found


@pytest.fixture(scope="module")
def library():
    print(f"reading {LIBERTY}")
    return liberty_figures(load_liberty(LIBERTY))


# Liberty against the bench

@pytest.mark.parametrize("name", list(TOLERANCE))
def test_liberty_matches_the_bench(library, bench, name):
    limit = TOLERANCE[name]
    print(f"{name}: Liberty {library[name]:.5g}, bench {bench[name]:.5g}, within {limit:.0%}")
    assert abs(library[name] - bench[name]) <= limit * abs(bench[name])


def test_edges_differ_by_more_than_the_tolerance(bench):
    for first, second in EDGES:
        limit = TOLERANCE.get(first, TOLERANCE.get(second))
        share = abs(bench[first] - bench[second]) / max(abs(bench[first]), abs(bench[second]))
        print(f"{first} {bench[first]:.5g} and {second} {bench[second]:.5g} differ by {share:.1%}, over {limit:.0%}")
        assert share > limit


# Deck reader

GOOD = """  Measurements for Transient Analysis

fall_delay          =  6.536099e-11 targ=  1.109638e-09 trig=  1.044277e-09
cell_fall           =  6.53610e-02
cell_rise           =  6.83576e-02
fall_transition     =  4.57783e-02
rise_transition     =  6.46036e-02
leakage_a           =  4.48437e+00
leakage_not_a       =  5.29584e-04
fall_power          =  -2.36465e-03
rise_power          =  7.70073e-03
rise_capacitance    =  2.94066e-03
fall_capacitance    =  2.94173e-03
"""


def test_reader_takes_each_figure():
    print("a whole measurement list")
    found = read_bench(GOOD)
    assert found["cell_fall"] == 6.5361e-02
    assert found["fall_power"] == -2.36465e-03
    assert found["cell_leakage_power"] == pytest.approx((4.48437 + 5.29584e-04) / 2)


@pytest.mark.parametrize("output, message", [
    ("", "cell_fall is not printed"),
    (GOOD.replace("cell_fall           =  6.53610e-02", "cell_fall           =   failed"), "cell_fall = failed"),
    (GOOD.replace("rise_power          =  7.70073e-03\n", ""), "rise_power is not printed"),
    (GOOD.replace("6.46036e-02", "6.46.036e-02"), "rise_transition"),
    (GOOD + "cell_rise = 6.83576e-02\n", "cell_rise is printed 2 times"),
    (GOOD.replace("6.83576e-02", "-6.83576e-02"), "cell_rise = -0.0683576 is not above zero"),
    (GOOD.replace("5.29584e-04", "0.00000e+00"), "leakage_not_a = 0.0 is not above zero"),
])
def test_reader_refuses_garbled_output(output, message):
    print(f"refused: {message}")
    with pytest.raises(SpiceError, match=message):
        read_bench(output)


# Liberty reader

def liberty_text(leakages):
    """A small library holding the cell, with every table value the same and the leakage groups in order."""
    def group(kind, value):
        return (f'{kind} ("lut") {{ index_1 ("0.01, {SLEW}, 1.5"); index_2 ("0.0005, {LOAD}, 0.18"); '
                f'values ("{value}, {value}, {value}", "{value}, {value}, {value}", "{value}, {value}, {value}"); }}')
    leakage = "".join(f'leakage_power () {{ value : {value}; when : "{when}"; }}' for when, value in leakages)
    return (f'library ("lib") {{ cell ("{CELL}") {{ {leakage} cell_leakage_power : 2.5; '
            f'pin ("A") {{ rise_capacitance : 0.0029; fall_capacitance : 0.0031; }} '
            f'pin ("Y") {{ internal_power () {{ related_pin : "A"; {group("rise_power", "0.3")} '
            f'{group("fall_power", "-0.4")} }} timing () {{ related_pin : "A"; {group("cell_fall", "0.11")} '
            f'{group("cell_rise", "0.12")} {group("fall_transition", "0.21")} {group("rise_transition", "0.22")} }} }} }} }}')


@pytest.mark.parametrize("leakages", [[("A", "4.5"), ("!A", "0.5")], [("!A", "0.5"), ("A", "4.5")]])
def test_liberty_figures_pick_each_arc_and_state(leakages):
    print(f"leakage groups in the order {[when for when, _ in leakages]}")
    found = liberty_figures(liberty.parse(liberty_text(leakages)))
    assert found == {"cell_fall": 0.11, "cell_rise": 0.12, "fall_transition": 0.21, "rise_transition": 0.22,
                     "rise_power": 0.3, "fall_power": -0.4, "leakage_a": 4.5, "cell_leakage_power": 2.5,
                     "rise_capacitance": 0.0029, "fall_capacitance": 0.0031}


def test_liberty_figures_need_the_leakage_when_a():
    print("only the leakage when !A")
    with pytest.raises(liberty.LibertyError, match="0 leakage_power groups when A"):
        liberty_figures(liberty.parse(liberty_text([("!A", "0.5")])))


def test_liberty_figures_need_the_grid_point():
    print("an index without the grid point")
    text = liberty_text([("A", "4.5")]).replace(f"{LOAD},", "0.004,")
    with pytest.raises(liberty.LibertyError, match=f"{LOAD} is not in the index"):
        liberty_figures(liberty.parse(text))


def test_missing_liberty_fails_with_the_way_to_build_it(tmp_path):
    print("no Liberty file")
    with pytest.raises(pytest.fail.Exception, match="run `make` first"):
        load_liberty(tmp_path / "gusset__tt_025C_1v80.lib")
