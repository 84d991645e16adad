"""Characteriser arcs, plans, decks and tables"""

import dataclasses

import numpy as np
import pytest

from gusset import liberty
from gusset.cells import CELLS
from gusset.characterise import deck as decks
from gusset.characterise import library, logic, measure, run

CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
NS = 1e-9
PF = 1e-12


# Functions and arcs

@pytest.mark.parametrize("function, state, value", [
    ("A & !SLEEP", {"A": 1, "SLEEP": 0}, 1),
    ("A & !SLEEP", {"A": 1, "SLEEP": 1}, 0),
    ("!(A & B)", {"A": 1, "B": 1}, 0),
    ("A ^ B & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A'", {"A": 1}, 0),
    ("(A + B) * C", {"A": 0, "B": 1, "C": 1}, 1),
])
def test_evaluate_keeps_liberty_precedence(function, state, value):
    assert logic.evaluate(function, state) == value


@pytest.mark.parametrize("function", ["", "A &", "(A & B", "A % B", "A B)"])
def test_evaluate_refuses_a_garbled_function(function):
    with pytest.raises(logic.FunctionError):
        logic.evaluate(function, {"A": 1, "B": 1})


def test_evaluate_needs_every_input():
    with pytest.raises(logic.FunctionError, match="B"):
        logic.evaluate("A & B", {"A": 1})


def test_arcs_of_the_library_functions():
    print("arcs of nand2 and the clamp")
    nand = logic.arcs({"Y": "!(A & B)"}, ["A", "B"])
    assert [(arc.pin, arc.sense, arc.sides) for arc in nand] == [
        ("A", "negative_unate", ((("B", 1),),)), ("B", "negative_unate", ((("A", 1),),))]
    clamp = logic.arcs({"X": "A & !SLEEP"}, ["A", "SLEEP"])
    assert [(arc.pin, arc.sense) for arc in clamp] == [("A", "positive_unate"), ("SLEEP", "negative_unate")]
    xor = logic.arcs({"X": "A ^ B"}, ["A", "B"])
    assert [(arc.sense, len(arc.sides)) for arc in xor] == [("non_unate", 2), ("non_unate", 2)]
    assert logic.arcs({}, ["SLEEP_B"]) == []


def test_arcs_refuse_a_function_of_a_pin_that_is_not_an_input():
    with pytest.raises(logic.FunctionError, match="C"):
        logic.arcs({"Y": "!(A & C)"}, ["A", "B"])


# Run plans

GUIDE = decks.Guide(settle=((0.1, 0.2, 0.4, 1.0),), fastest=((0.01, 0.02, 0.0800, 0.0801),))


def test_groups_break_just_past_the_ratio():
    print("loads whose slews run 1, 2, 8 and 8.01 times the first")
    assert decks.GROUP_RATIO == 8.0
    assert decks.groups(GUIDE, 0, 4) == [(0, 1, 2), (3,)]
    assert decks.groups(None, 0, 4) == [(0, 1, 2, 3)]


def test_timing_from_the_guide():
    half, step = decks.timing(0.06, GUIDE, 0, (0, 1, 2))
    assert half == pytest.approx(0.06 / 0.6 + decks.SETTLE_MARGIN * 0.4)
    assert step == pytest.approx(decks.STEP_SHARE * 0.01)
    half, step = decks.timing(0.06, GUIDE, 0, (0,))
    assert half == pytest.approx(0.1 + decks.SETTLE_FLOOR)
    assert decks.timing(0.06, None, 0, (0,)) == (pytest.approx(0.1 + decks.SETTLE), decks.STEP)
    assert decks.timing(0.06, GUIDE, 0, (3,), stretch=1.5, step=0.002)[1] == 0.002


def test_plans_hold_every_point_once():
    print("nand2 on a grid of two transitions and four loads")
    arcs = logic.arcs({"Y": "!(A & B)"}, ["A", "B"])
    guide = decks.Guide(settle=GUIDE.settle * 2, fastest=GUIDE.fastest * 2)
    plans = decks.plans("cell", CORNER, arcs, ["A", "B"], (0.01, 0.05), (1, 2, 3, 4), guide)
    assert sorted(plans) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    points = [(copy.pin, copy.row, copy.column) for plan in plans.values() for copy in plan.copies
              if copy.role == "arc"]
    assert len(points) == len(set(points)) == 2 * 2 * 4
    leakage = [(key, copy.side) for key, plan in plans.items() for copy in plan.copies if copy.role == "leakage"]
    assert [key for key, _ in leakage] == [(0, 0)] * 4
    assert {side for _, side in leakage} == {(("A", a), ("B", b)) for a in (0, 1) for b in (0, 1)}


def test_plans_of_a_switch_hold_only_its_pin():
    plans = decks.plans("footer", CORNER, [], ["SLEEP_B"], decks_index(), (0.001, 0.002, 0.004))
    assert list(plans) == [(2, 0)]
    assert [copy.role for copy in plans[(2, 0)].copies] == ["pin"]


def decks_index():
    return (0.01, 0.02, 0.05, 0.1)


# Decks

NETLIST = """* test
.subckt cell A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cell
"""


def test_deck_wires_each_copy_to_its_own_supply(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    arcs = logic.arcs({"Y": "!A"}, ["A"])
    plan = decks.plans("cell", CORNER, arcs, ["A"], (0.01,), (0.001,))[(0, 0)]
    text = decks.deck(plan, netlist, "gmin=1e-15")
    assert "x0 in0 0 0 s0 s0 out0_y cell" in text
    assert "cl0 out0_y 0 0.001p" in text
    assert "print i(vs1)" in text and "print i(vs2)" in text
    assert "write tran.raw v(out0_y) i(vs0) i(vin0)" in text


def test_deck_refuses_unknown_ports_and_netlists(tmp_path):
    arcs = logic.arcs({"Y": "!A"}, ["A"])
    plan = decks.plans("cell", CORNER, arcs, ["A"], (0.01,), (0.001,))[(0, 0)]
    with pytest.raises(decks.DeckError, match="signoff extract"):
        decks.deck(plan, tmp_path / "none.spice", "")
    odd = tmp_path / "odd.spice"
    odd.write_text(NETLIST.replace("VPWR Y", "VPWR Y KAPWRX"))
    with pytest.raises(decks.DeckError, match="KAPWRX"):
        decks.deck(plan, odd, "")
    twice = tmp_path / "twice.spice"
    twice.write_text(NETLIST + NETLIST)
    with pytest.raises(decks.DeckError, match="2 times"):
        decks.deck(plan, twice, "")


def test_models_refuse_an_unknown_resistance_corner():
    with pytest.raises(decks.DeckError, match="res"):
        decks.models(dict(CORNER, res="typical"))
    assert "parameters_fet_ss.spice" in decks.models(dict(CORNER, process="ss", res="high", cap="high"))


# Measurement of a run

def inverter_plan():
    arcs = logic.arcs({"Y": "!A"}, ["A"])
    return decks.plans("cell", CORNER, arcs, ["A"], (0.06,), (0.002,))[(0, 0)]


def inverter_waves(plan, fall_delay=0.05, fall_time=0.1, rise_delay=0.08, rise_time=0.2, spike=1e-3,
                   static=(0.0, 0.0), ringing=0.0):
    """An ideal inverter's output and supply current after each input edge of the first copy.

    static gives the steady supply current with A high and with A low, and ringing an alternating current that
    the supply carries over the last nanosecond of each window, as ngspice's trapezoidal steps leave it.
    """
    time = np.linspace(0, plan.stop, 200001) * NS
    first, second = (plan.input_crossing(plan.copies[0], edge) for edge in (0, 1))
    output = np.interp(time / NS, [0, first + fall_delay - fall_time / 2, first + fall_delay + fall_time / 2,
                                   second + rise_delay - rise_time / 2, second + rise_delay + rise_time / 2,
                                   plan.stop], [1.8, 1.8, 0, 0, 1.8, 1.8])
    rising = (time / NS > second + rise_delay - rise_time / 2) & (time / NS < second + rise_delay + rise_time / 2)
    high = (time / NS > first) & (time / NS <= second)
    supply = -spike * rising - np.where(high, static[0], static[1])
    ends = np.zeros_like(time, dtype=bool)
    for edge in (0, 1):
        stop = plan.window(edge)[1]
        ends |= (time / NS > stop - 1) & (time / NS <= stop + 0.05)
    supply = supply + np.where(ends, ringing * (-1.0) ** np.arange(time.size), 0.0)
    source = np.zeros_like(time)
    return {"time": time, "v(out0_y)": output, "i(vs0)": supply, "i(vin0)": source}


def measured_energy(plan, waves, leakage):
    """The inverter's rise and fall internal energy in J, through a run's measurement and the tables."""
    part = run.measure_plan(plan, {"Y": "!A"}, waves, leakage)
    found = run.assemble(list(plan.arcs), plan.index_1, plan.index_2, [part])
    return found["arcs"][0]["rise"]["energy"][0][0] * 1e-12, found["arcs"][0]["fall"]["energy"][0][0] * 1e-12


def test_measure_plan_reads_delay_slew_and_energy():
    print("an ideal inverter with 50 ps fall and 80 ps rise delays")
    plan = inverter_plan()
    waves = inverter_waves(plan)
    found = run.measure_plan(plan, {"Y": "!A"}, waves, {"i(vs1)": -1e-12, "i(vs2)": -2e-12})
    fall = found["points"][("A", "Y", "fall", 0, 0)][0]
    rise = found["points"][("A", "Y", "rise", 0, 0)][0]
    assert fall["delay"] == pytest.approx(0.05 * NS, rel=1e-3)
    assert rise["delay"] == pytest.approx(0.08 * NS, rel=1e-3)
    assert fall["slew"] == pytest.approx(0.06 * NS, rel=1e-3)
    assert rise["slew"] == pytest.approx(0.12 * NS, rel=1e-3)
    assert rise["supplied"] == pytest.approx(1e-3 * 0.2e-9 * 1.8 - 0.002e-12 * 1.8**2, rel=1e-3)
    assert fall["supplied"] == pytest.approx(0.0, abs=1e-20)
    assert rise["settled"] == (("A", 0),) and fall["settled"] == (("A", 1),)
    assert rise["window"] == pytest.approx((plan.half_period - decks.GUARD) * NS)
    assert found["leakage"] == [{"when": "!A", "power": pytest.approx(1.8e-3), "state": (("A", 0),)},
                                {"when": "A", "power": pytest.approx(3.6e-3), "state": (("A", 1),)}]


def test_energy_leaves_out_the_operating_point_and_not_the_window_end():
    print("an inverter that draws 10 nA with A high and 1 nA with A low, ringing by 4 uA at each window's end")
    plan = inverter_plan()
    window = (plan.half_period - decks.GUARD) * NS
    leakage = {"i(vs1)": -1e-9, "i(vs2)": -10e-9}
    spike = 1e-3 * 0.2e-9 * 1.8 - 0.002e-12 * 1.8**2
    quiet = measured_energy(plan, inverter_waves(plan, static=(10e-9, 1e-9)), leakage)
    ringing = measured_energy(plan, inverter_waves(plan, static=(10e-9, 1e-9), ringing=4e-6), leakage)
    print(f"rise {quiet[0]:.4g} J and {ringing[0]:.4g} J, fall {quiet[1]:.4g} J and {ringing[1]:.4g} J")
    assert quiet[0] == pytest.approx(spike, rel=1e-3)
    assert abs(quiet[1]) < 1e-4 * spike
    assert ringing[0] == pytest.approx(quiet[0], rel=1e-6)
    assert ringing[1] == pytest.approx(quiet[1], abs=1e-6 * spike)

    # Take a larger static draw at the operating point, which the energy must follow
    print("the same run with 5 nA more at the operating point with A low")
    louder = measured_energy(plan, inverter_waves(plan, static=(10e-9, 1e-9)), {"i(vs1)": -6e-9, "i(vs2)": -10e-9})
    assert louder[0] == pytest.approx(quiet[0] - 5e-9 * 1.8 * window, rel=1e-6)
    assert louder[1] == pytest.approx(quiet[1], abs=1e-6 * spike)


def test_measure_plan_refuses_an_unsettled_output():
    plan = inverter_plan()
    waves = inverter_waves(plan)
    waves["v(out0_y)"] = np.where(waves["time"] > (plan.stop - 1) * NS, 1.7, waves["v(out0_y)"])
    with pytest.raises(measure.Unsettled):
        run.measure_plan(plan, {"Y": "!A"}, waves, {"i(vs1)": 0.0, "i(vs2)": 0.0})


def test_measure_plan_refuses_a_step_too_coarse_for_an_edge():
    plan = inverter_plan()
    fastest = decks.STEPS_PER_EDGE * plan.step / 0.6
    run.measure_plan(plan, {"Y": "!A"}, inverter_waves(plan, fall_time=1.001 * fastest),
                     {"i(vs1)": 0.0, "i(vs2)": 0.0})
    with pytest.raises(measure.Coarse):
        run.measure_plan(plan, {"Y": "!A"}, inverter_waves(plan, fall_time=0.999 * fastest),
                         {"i(vs1)": 0.0, "i(vs2)": 0.0})


def test_measure_plan_refuses_missing_vectors_and_currents():
    plan = inverter_plan()
    waves = inverter_waves(plan)
    del waves["i(vs0)"]
    with pytest.raises(measure.MeasureError, match="i\\(vs0\\)"):
        run.measure_plan(plan, {"Y": "!A"}, waves, {"i(vs1)": 0.0, "i(vs2)": 0.0})
    with pytest.raises(measure.MeasureError, match="printed"):
        run.measure_plan(plan, {"Y": "!A"}, inverter_waves(plan), {"i(vs1)": 0.0})


# Input capacitance by edge

FC = 1e-15

# Charge in C that each xor copy's input takes on its rising and falling edge, by copy number. A's side states
# give the larger rise and the larger fall from different copies, and so do B's.
XOR_CHARGES = {0: (2.0 * FC, 3.0 * FC), 1: (2.5 * FC, 1.0 * FC), 2: (4.0 * FC, 1.5 * FC), 3: (3.5 * FC, 2.0 * FC)}


def xor_plan():
    arcs = logic.arcs({"X": "A ^ B"}, ["A", "B"])
    return decks.plans("cell", CORNER, arcs, ["A", "B"], (0.06,), (0.002,))[(0, 0)]


def ideal_waves(plan, function, charges, delay=0.05, edge_time=0.1):
    """An ideal cell's output after each input edge of every arc copy, and each input source's current.

    charges gives each copy's input charge on the rising and the falling edge, which its source moves in a
    trapezoid over the input ramp. The source pushes the charge in on the rising edge, so it reads negative there.
    """
    time = np.linspace(0, plan.stop, 200001) * NS
    waves = {"time": time}
    for copy in plan.copies:
        if copy.role == "leakage":
            continue
        side = dict(copy.side)

        # Draw the output between the levels before and after each edge
        levels = [logic.evaluate(function, {**side, copy.pin: value}) * plan.vdd for value in (0, 1, 0)]
        points, values = [0.0], [levels[0]]
        for edge in (0, 1):
            middle = plan.input_crossing(copy, edge) + delay
            points += [middle - edge_time / 2, middle + edge_time / 2]
            values += [levels[edge], levels[edge + 1]]
        points.append(plan.stop)
        values.append(levels[0])
        waves[f"v({copy.output_node}_{copy.output.lower()})"] = np.interp(time / NS, points, values)
        waves[f"i({copy.supply})"] = np.zeros_like(time)

        # Move each edge's charge over its input ramp
        ramp = plan.ramp(copy.slew)
        source = np.zeros_like(time)
        for edge, charge in enumerate(charges[copy.number]):
            start = plan.window(edge)[0]
            height = (-1 if edge == 0 else 1) * charge / (0.75 * ramp * NS)
            source += np.interp(time / NS, [start, start + ramp / 4, start + 3 * ramp / 4, start + ramp],
                                [0, height, height, 0], left=0, right=0)
        waves[f"i({copy.source})"] = source
    return waves


def xor_leakage(plan):
    return {f"i({copy.supply})": -1e-12 for copy in plan.copies if copy.role == "leakage"}


def test_ideal_waves_move_the_charges_given():
    plan = xor_plan()
    waves = ideal_waves(plan, "A ^ B", XOR_CHARGES)
    for number, (up, down) in XOR_CHARGES.items():
        windows = [[value * NS for value in plan.window(edge)] for edge in (0, 1)]
        moved = [measure.charge(waves["time"], waves[f"i(vin{number})"], *window) for window in windows]
        print(f"copy {number}: {moved[0] / FC:.4f} fC on the rise and {moved[1] / FC:.4f} fC on the fall")
        assert moved == [pytest.approx(-up, rel=1e-4), pytest.approx(down, rel=1e-4)]


@pytest.mark.parametrize("order", ["as planned", "reversed"])
def test_measure_plan_names_capacitance_by_input_edge_and_keeps_the_largest_side_state(order):
    print(f"xor copies {order}: A takes 2 or 2.5 fC on its rise and 3 or 1 fC on its fall, B 4 or 3.5 and 1.5 or 2")
    plan = xor_plan()
    sides = [(copy.pin, copy.side) for copy in plan.copies if copy.role == "arc"]
    assert sides == [("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),))]
    waves = ideal_waves(plan, "A ^ B", XOR_CHARGES)
    if order == "reversed":
        plan = dataclasses.replace(plan, copies=plan.copies[::-1])
    found = run.measure_plan(plan, {"X": "A ^ B"}, waves, xor_leakage(plan))["capacitance"]
    print(f"capacitance {found} pF")
    vdd = plan.vdd
    assert set(found) == {"A", "B"}
    assert found["A"] == {"rise": pytest.approx(2.5 * FC / vdd / PF, rel=1e-3),
                          "fall": pytest.approx(3.0 * FC / vdd / PF, rel=1e-3)}
    assert found["B"] == {"rise": pytest.approx(4.0 * FC / vdd / PF, rel=1e-3),
                          "fall": pytest.approx(2.0 * FC / vdd / PF, rel=1e-3)}


def test_measure_plan_refuses_a_missing_input_source():
    plan = xor_plan()
    waves = ideal_waves(plan, "A ^ B", XOR_CHARGES)
    del waves["i(vin1)"]
    with pytest.raises(measure.MeasureError, match="i\\(vin1\\)"):
        run.measure_plan(plan, {"X": "A ^ B"}, waves, xor_leakage(plan))


def leakage_states(pins, power=0.0):
    """Leakage entries of every state of the pins, each with the same power in nW."""
    return [{"when": logic.when(state), "power": power, "state": run.state_key(state)}
            for state in logic.states(pins)]


def point(delay, slew, supplied, side, settled):
    return {"delay": delay, "slew": slew, "supplied": supplied, "window": 1e-8, "settled": settled, "side": side}


def test_assemble_takes_the_slowest_side_state_in_either_order():
    print("two side states of one arc at one point")
    arcs = [logic.Arc("B1", "Y", "negative_unate", ((("A1", 0),), (("A1", 1),)))]
    quick = point(1e-10, 5e-11, 1e-15, (("A1", 0),), (("A1", 0), ("B1", 1)))
    slow = point(2e-10, 4e-11, 2e-15, (("A1", 1),), (("A1", 1), ("B1", 1)))
    for order in ([quick, slow], [slow, quick]):
        part = {"points": {("B1", "Y", edge, 0, 0): order for edge in ("rise", "fall")}, "capacitance": {},
                "leakage": leakage_states(["B1", "A1"], power=10.0)}
        found = run.assemble(arcs, (0.01,), (0.001,), [part])
        assert found["arcs"][0]["rise"]["delay"] == [[pytest.approx(0.2)]]
        assert found["arcs"][0]["rise"]["slew"] == [[pytest.approx(0.04)]]
        assert found["arcs"][0]["fall"]["energy"] == [[pytest.approx(0.002 - 10e-9 * 1e-8 / 1e-12)]]


def test_assemble_refuses_a_missing_point():
    arcs = [logic.Arc("A", "Y", "negative_unate", ((),))]
    part = {"points": {("A", "Y", "rise", 0, 0): [point(1e-10, 1e-10, 0.0, (), (("A", 0),))]},
            "capacitance": {}, "leakage": leakage_states(["A"])}
    with pytest.raises(measure.MeasureError, match="fall"):
        run.assemble(arcs, (0.01,), (0.001,), [part])


def test_assemble_refuses_a_settled_state_without_its_operating_point():
    print("an edge that settles into B1&!A1, with no leakage copy of that state, then one held twice")
    arcs = [logic.Arc("B1", "Y", "negative_unate", ((("A1", 0),),))]
    entries = [point(1e-10, 1e-10, 1e-15, (("A1", 0),), (("A1", 0), ("B1", 1)))]
    states = [state for state in leakage_states(["B1", "A1"]) if state["when"] != "B1&!A1"]
    part = {"points": {("B1", "Y", edge, 0, 0): entries for edge in ("rise", "fall")}, "capacitance": {},
            "leakage": states}
    with pytest.raises(measure.MeasureError, match="no leakage copy holds the state !A1&B1"):
        run.assemble(arcs, (0.01,), (0.001,), [part])
    part["leakage"] = leakage_states(["B1", "A1"]) + leakage_states(["A1", "B1"])[:1]
    with pytest.raises(measure.MeasureError, match="twice"):
        run.assemble(arcs, (0.01,), (0.001,), [part])


def test_assemble_keeps_the_largest_capacitance_in_either_order():
    arcs = []
    small = {"points": {}, "capacitance": {"A": {"rise": 1.0, "fall": 2.0}}, "leakage": []}
    large = {"points": {}, "capacitance": {"A": {"rise": 1.5, "fall": 1.0}}, "leakage": []}
    for parts in ([small, large], [large, small]):
        assert run.assemble(arcs, (0.01,), (0.001,), parts)["capacitance"] == {"A": {"rise": 1.5, "fall": 2.0}}


# Corners and the kit's grid

def test_corners_of_the_specification_and_the_kit_reference():
    names = [corner["name"] for corner in library.corners("signoff/gusset.limits.toml")]
    assert names == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]
    assert [corner["name"] for corner in library.corners("signoff/kitref.toml")] == ["tt_025C_1v80", "ss_100C_1v60"]


def test_corners_refuse_a_missing_file(tmp_path):
    with pytest.raises(library.LibraryError):
        library.corners(tmp_path / "none.toml")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(library.LibraryError, match="no corner"):
        library.corners(empty)


def test_corners_take_liberty_only_tables_as_additions(tmp_path):
    print("a full corner, a table that adds Liberty, and a table that lacks vdd")
    config = tmp_path / "config.toml"
    full = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n'
    config.write_text(full + '[[corner]]\nname = "tt"\nlib = ["lib/x.lib"]\n')
    assert [corner["process"] for corner in library.corners(config)] == ["tt"]
    config.write_text(full + '[[corner]]\nname = "ss"\nprocess = "ss"\ntemp = 100\nlib = ["lib/y.lib"]\n')
    with pytest.raises(library.LibraryError, match="vdd = None"):
        library.corners(config)


def test_grid_and_guide_of_a_kit_peer():
    print("the kit's inv_1 tables at tt")
    index_1, index_2, guide = library.grid("tt_025C_1v80", "sky130_fd_sc_hd__inv_1")
    assert index_1 == (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
    assert index_2[-1] == pytest.approx(0.181284)
    assert guide.fastest[0][0] == pytest.approx(0.0078064)
    assert guide.settle[0][0] == pytest.approx(0.0203433 + 3 * 0.0145424)
    assert library.grid("tt_025C_1v80", "")[2] is None
    with pytest.raises(library.LibraryError):
        library.grid("tt_025C_1v80", "sky130_fd_sc_hd__nocell_1")
    with pytest.raises(library.LibraryError):
        library.grid("nokit_corner", "sky130_fd_sc_hd__inv_1")


# Tables of a made-up peer on a 2 by 2 grid, by related pin. The largest settling (delay plus three slews) and the
# least slew each come from a different arc and edge at each grid point.
PEER_TABLES = {
    "A": {"cell_rise": ((0.10, 0.20), (0.30, 0.40)), "rise_transition": ((0.05, 0.06), (0.07, 0.02)),
          "cell_fall": ((0.12, 0.50), (0.20, 0.60)), "fall_transition": ((0.02, 0.04), (0.09, 0.03))},
    "B": {"cell_rise": ((0.08, 0.22), (0.45, 0.30)), "rise_transition": ((0.04, 0.05), (0.04, 0.10)),
          "cell_fall": ((0.09, 0.25), (0.25, 0.50)), "fall_transition": ((0.03, 0.01), (0.05, 0.08))},
}

# Largest settling: A rise, A fall, B rise, B fall. Least slew: A fall, B fall, B rise, A rise.
PEER_SETTLE = ((0.25, 0.62), (0.57, 0.74))
PEER_FASTEST = ((0.02, 0.01), (0.04, 0.02))


def peer_library(pins, index_2="0.001, 0.01"):
    """A library of one cell, probe, whose output Y has a timing group for each related pin in the order given."""
    groups = []
    for pin in pins:
        tables = []
        for kind, rows in PEER_TABLES[pin].items():
            values = ", ".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rows)
            axis = index_2 if kind == "cell_rise" and pin == pins[-1] else "0.001, 0.01"
            tables.append(f'{kind} ("grid") {{ index_1 ("0.01, 0.1"); index_2 ("{axis}"); values ({values}); }}')
        groups.append(f'timing () {{ related_pin : "{pin}"; {" ".join(tables)} }}')
    return liberty.parse(f'library (made_up) {{ cell ("probe") {{ pin ("A") {{ direction : input; }} '
                         f'pin ("B") {{ direction : input; }} '
                         f'pin ("Y") {{ direction : output; {" ".join(groups)} }} }} }}')


@pytest.mark.parametrize("pins", [("A", "B"), ("B", "A")])
def test_grid_takes_the_largest_settling_and_least_slew_in_either_order(monkeypatch, pins):
    print(f"a made-up peer with its timing groups related to {' then '.join(pins)}")
    monkeypatch.setattr(library, "kit_library", lambda corner: peer_library(pins))
    index_1, index_2, guide = library.grid("tt_025C_1v80", "probe")
    print(f"settle {guide.settle}, fastest {guide.fastest}")
    assert (index_1, index_2) == ((0.01, 0.1), (0.001, 0.01))
    assert guide.settle == tuple(tuple(pytest.approx(value) for value in row) for row in PEER_SETTLE)
    assert guide.fastest == tuple(tuple(pytest.approx(value) for value in row) for row in PEER_FASTEST)


def test_grid_refuses_tables_with_other_index_values(monkeypatch):
    print("a made-up peer whose last cell_rise table has loads of 0.001 and 0.011 pF")
    monkeypatch.setattr(library, "kit_library", lambda corner: peer_library(("A", "B"), index_2="0.001, 0.011"))
    with pytest.raises(library.LibraryError, match="differ in their index values"):
        library.grid("tt_025C_1v80", "probe")


def test_kit_cell_reads_function_and_pins():
    entry, area, supplies = library.kit_cell("tt_025C_1v80", "sky130_fd_sc_hd__nand2_1")
    assert entry.functions == {"Y": "(!A) | (!B)"} and entry.inputs == ("A", "B")
    assert area == pytest.approx(3.7536) and supplies == ["VGND", "VNB", "VPB", "VPWR"]


# One whole run

def test_characterise_one_corner_of_inv_1(tmp_path):
    print("inv_1 at tt on a grid of two transitions and two loads")
    netlist = tmp_path / "gusset__inv_1.spice"
    netlist.write_text(
        ".subckt gusset__inv_1 A VGND VNB VPB VPWR Y\n"
        "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35\n"
        "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35\n"
        ".ends gusset__inv_1\n")
    job = {"cell": "gusset__inv_1", "entry": CELLS["gusset__inv_1"], "corner": CORNER, "netlist": netlist,
           "folder": tmp_path / "runs", "index_1": (0.0531329, 0.122474), "index_2": (0.0005, 0.0035653)}
    found = run.characterise(job)
    rise, fall = found["arcs"][0]["rise"]["delay"], found["arcs"][0]["fall"]["delay"]
    print(f"rise {rise}, fall {fall}")
    assert all(0.005 < value < 0.2 for row in rise + fall for value in row)
    assert rise[0][1] > rise[0][0] and fall[1][1] > fall[0][1]
    assert set(found["capacitance"]) == {"A"}
    assert not list((tmp_path / "runs").rglob("tran.raw"))


def test_characterise_fails_on_a_missing_netlist(tmp_path):
    job = {"cell": "gusset__inv_1", "entry": CELLS["gusset__inv_1"], "corner": CORNER,
           "netlist": tmp_path / "none.spice", "folder": tmp_path / "runs", "index_1": (0.05,), "index_2": (0.001,)}
    with pytest.raises(run.CharacteriseError, match="signoff extract"):
        run.characterise(job)
