"""Characterisation runs"""

from __future__ import annotations

import concurrent.futures
import os
import time as clock
from pathlib import Path

from .. import spice
from . import deck as decks
from . import logic, measure

NS = 1e-9
PF = 1e-12

# An output has settled when it lies this close to its rail, as a share of the supply
SETTLED = 0.01

# A run ends by its own step count; this time-out only guards against a hang, far above the slowest run
HANG_SECONDS = 3600

# A run whose outputs don't settle is repeated with windows this much longer, this many times at most
STRETCH = 1.5
RETRIES = 2

# Options of every run; the kit's models need gmin and abstol at 1e-15 or lower for leakage
OPTIONS = "seed=1 gmin=1e-15 abstol=1e-15 reltol=1e-4 klu"


class CharacteriseError(RuntimeError):
    """A cell that can't be characterised at a corner."""


def output_edge(function: str, side: dict, pin: str, edge: int) -> tuple[bool, int]:
    """Whether the output rises when the pin moves on edge 0 (up) or 1 (down), and its level after."""
    before = logic.evaluate(function, {**side, pin: edge})
    after = logic.evaluate(function, {**side, pin: 1 - edge})
    return after > before, after


def state_key(state: dict) -> tuple:
    """A state of the inputs as sorted (pin, value) pairs, the same whatever the order of the pins."""
    return tuple(sorted(state.items()))


def measure_plan(plan: decks.Plan, functions: dict, waves: dict, leakage: dict) -> dict:
    """Every edge of every copy in one run: points by arc, edge and grid point, capacitances and leakage.

    A point holds the energy that its supply delivered over the window and the input state that it settles
    into. assemble works out its internal energy, taking that state's static power from the leakage
    copies of the cell's first run.
    """
    vdd = plan.vdd
    if "time" not in waves:
        raise measure.MeasureError("the waveforms have no time vector")
    time = waves["time"]

    def vector(name):
        if name not in waves:
            raise measure.MeasureError(f"the waveforms have no vector {name}")
        return waves[name]

    points, capacitance, states = {}, {}, []
    point = decks.capacitance_point(plan.index_1, plan.index_2)
    for copy in plan.copies:

        # Read the leakage copies' supply currents at the operating point
        if copy.role == "leakage":
            name = f"i({copy.supply})"
            if name not in leakage:
                raise measure.MeasureError(f"{decks.describe(copy)} has no printed current")
            states.append({"when": logic.when(dict(copy.side)), "power": -leakage[name] * vdd / 1e-9,
                           "state": state_key(dict(copy.side))})
            continue

        side = dict(copy.side)
        for edge in (0, 1):
            start, stop = (value * NS for value in plan.window(edge))
            try:
                # Measure an arc's delay, slew and energy on this edge
                if copy.role == "arc":
                    output = vector(f"v({copy.output_node}_{copy.output.lower()})")
                    rising, after = output_edge(functions[copy.output], side, copy.pin, edge)
                    measure.settled(time, output, after * vdd, SETTLED * vdd, stop)
                    found = {
                        "delay": measure.delay(time, output, vdd, plan.input_crossing(copy, edge) * NS, rising,
                                               start, stop, decks.DELAY_THRESHOLD),
                        "slew": measure.transition(time, output, vdd, rising, start, stop, decks.SLEW_LOWER,
                                                   decks.SLEW_UPPER),
                        "supplied": measure.supplied(time, vector(f"i({copy.supply})"), vdd, start, stop,
                                                     copy.load * PF if rising else 0.0),
                        "window": stop - start,
                        "settled": state_key({**side, copy.pin: 1 - edge}),
                        "side": copy.side,
                    }
                    key = (copy.pin, copy.output, "rise" if rising else "fall", copy.row, copy.column)
                    points.setdefault(key, []).append(found)

                # Take the input's charge at the capacitance point, the largest over side states
                if copy.role == "pin" or (copy.row, copy.column) == point:
                    moved = measure.charge(time, vector(f"i({copy.source})"), start, stop)
                    # The source pushes charge in on the rising edge, so its current reads negative there
                    value = (-moved if edge == 0 else moved) / vdd / PF
                    entry = capacitance.setdefault(copy.pin, {})
                    name = "rise" if edge == 0 else "fall"
                    entry[name] = max(entry.get(name, value), value)
            except measure.MeasureError as error:
                raise type(error)(f"{decks.describe(copy)}, edge {edge}: {error}") from None
    # Refuse a run whose step is too coarse for its fastest output edge
    slews = [found["slew"] for entries in points.values() for found in entries]
    if slews and min(slews) < decks.STEPS_PER_EDGE * plan.step * NS:
        raise measure.Coarse(f"an output edge of {min(slews) / NS * 1000:.3g} ps spans fewer than "
                             f"{decks.STEPS_PER_EDGE} steps of {plan.step * 1000:.3g} ps", min(slews) / NS)
    return {"points": points, "capacitance": capacitance, "leakage": states}


def static_power(states: list[dict]) -> dict[tuple, float]:
    """The supply power in W of each input state at its operating point, from the leakage copies."""
    found = {}
    for state in states:
        if state["state"] in found:
            raise measure.MeasureError(f"the leakage copies hold the state {state['when']} twice")
        found[state["state"]] = state["power"] * 1e-9
    return found


def internal_energy(entry: dict, static: dict[tuple, float]) -> float:
    """A point's internal energy in J, less the static power of the state that it settles into."""
    if entry["settled"] not in static:
        raise measure.MeasureError(f"no leakage copy holds the state {logic.when(dict(entry['settled']))}, "
                                   "which an edge settles into")
    return measure.energy(entry["supplied"], static[entry["settled"]], entry["window"])


def assemble(arcs: list, index_1, index_2, parts: list[dict]) -> dict:
    """Tables of every arc from the slowest side state at each point, with capacitances and leakage."""
    points, capacitance, states = {}, {}, []
    for part in parts:
        for key, found in part["points"].items():
            points.setdefault(key, []).extend(found)
        for pin, entry in part["capacitance"].items():
            merged = capacitance.setdefault(pin, {})
            for name, value in entry.items():
                merged[name] = max(merged.get(name, value), value)
        states += part["leakage"]
    static = static_power(states)

    tables = []
    for arc in arcs:
        found = {"pin": arc.pin, "output": arc.output, "sense": arc.sense}
        for direction in ("rise", "fall"):
            grid = {"delay": [], "slew": [], "energy": []}
            for row in range(len(index_1)):
                chosen = []
                for column in range(len(index_2)):
                    key = (arc.pin, arc.output, direction, row, column)
                    if key not in points:
                        raise measure.MeasureError(f"{arc.pin} to {arc.output} has no {direction} edge at "
                                                   f"{index_1[row]:g} ns and {index_2[column]:g} pF")
                    chosen.append(measure.slowest(points[key]))
                grid["delay"].append([entry["delay"] / NS for entry in chosen])
                grid["slew"].append([entry["slew"] / NS for entry in chosen])
                grid["energy"].append([internal_energy(entry, static) / PF for entry in chosen])
            found[direction] = grid
        tables.append(found)
    return {"arcs": tables, "capacitance": capacitance, "leakage": states}


def simulate(job: dict, key: tuple[int, int]) -> dict:
    """One run of a job, by (row, group), made again with a longer window or a finer step where it needs one."""
    cell, corner, entry = job["cell"], job["corner"], job["entry"]
    arcs = logic.arcs(entry.functions, list(entry.inputs))
    folder = Path(job["folder"]) / f"row{key[0]}_group{key[1]}"
    raw = folder / "tran.raw"
    began = clock.monotonic()
    stretch, steps = 1.0, {}
    for attempt in range(RETRIES + 1):
        plan = decks.plans(cell, corner, arcs, list(entry.inputs), job["index_1"], job["index_2"], job.get("guide"),
                           stretch=stretch, steps=steps)[key]
        try:
            if raw.exists():
                raw.unlink()
            output = spice.execute(decks.deck(plan, job["netlist"], job.get("options", OPTIONS)), folder,
                                   HANG_SECONDS)
            leakage = measure.printed(output, [f"i({copy.supply})" for copy in plan.copies
                                               if copy.role == "leakage"])
            found = measure_plan(plan, entry.functions, measure.read_raw(raw), leakage)
            found["seconds"] = clock.monotonic() - began
            return found
        except (measure.Unsettled, measure.Coarse) as error:
            finest = isinstance(error, measure.Coarse) and plan.step <= decks.FINEST_STEP
            if attempt == RETRIES or finest:
                raise CharacteriseError(f"{cell} at {corner['name']}: {error}") from None
            if isinstance(error, measure.Unsettled):
                stretch *= STRETCH
                change = f"{STRETCH} times the window"
            else:
                # Take a step a fifth below the ratio, so that the next run passes at once
                steps[key] = max(decks.FINEST_STEP, 0.8 * error.fastest / decks.STEPS_PER_EDGE)
                change = f"a step of {steps[key] * 1000:.3g} ps"
            print(f"{cell} at {corner['name']}, run {key}: {error}; running again with {change}", flush=True)
        except (measure.MeasureError, spice.SpiceError, decks.DeckError) as error:
            raise CharacteriseError(f"{cell} at {corner['name']}: {error}") from None
        finally:
            # Drop the waveforms, which run to tens of megabytes
            if raw.exists():
                raw.unlink()
    raise CharacteriseError(f"{cell} at {corner['name']}: no run was made")


def runs(job: dict) -> list[tuple[int, int]]:
    """The (row, group) of each run of a job."""
    entry = job["entry"]
    arcs = logic.arcs(entry.functions, list(entry.inputs))
    return list(decks.plans(job["cell"], job["corner"], arcs, list(entry.inputs), job["index_1"], job["index_2"],
                            job.get("guide")))


def characterise_all(jobs: list[dict], count: int) -> list[dict]:
    """Characterise each job (cell, entry, corner, netlist, folder, index_1, index_2) with at most count runs
    at once, and return one result per job, in job order."""
    began = clock.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = [[(key, pool.submit(simulate, job, key)) for key in runs(job)] for job in jobs]
        results = []
        for job, waiting in zip(jobs, futures):
            try:
                parts = [future.result() for _, future in waiting]
            except CharacteriseError:
                for _, future in (item for pending in futures for item in pending):
                    future.cancel()
                raise
            entry = job["entry"]
            arcs = logic.arcs(entry.functions, list(entry.inputs))
            try:
                result = assemble(arcs, job["index_1"], job["index_2"], parts)
            except measure.MeasureError as error:
                raise CharacteriseError(f"{job['cell']} at {job['corner']['name']}: {error}") from None
            seconds = sum(part["seconds"] for part in parts)
            result.update(cell=job["cell"], corner=job["corner"], index_1=list(job["index_1"]),
                          index_2=list(job["index_2"]), runs=len(waiting), seconds=seconds)
            print(f"characterised {job['cell']} at {job['corner']['name']} in {len(waiting)} runs of "
                  f"{seconds:.1f} s in all ({clock.monotonic() - began:.0f} s since the start)", flush=True)
            results.append(result)
    return results


def characterise(job: dict) -> dict:
    """Characterise one job with one run at a time."""
    return characterise_all([job], 1)[0]


def workers() -> int:
    """The cores that this process may run on."""
    return len(os.sched_getaffinity(0))
