"""Waveform measurements of the characteriser"""

import struct

import numpy as np
import pytest

from gusset.characterise import measure

VDD = 1.8


def ramp(start, duration, rising=True, stop=10e-9, points=2001):
    """A straight edge from one rail to the other, sampled evenly."""
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / duration, 0, 1)
    return time, VDD * (share if rising else 1 - share)


# Crossings

def test_crossing_is_interpolated_between_points():
    print("crossing of a coarse ramp")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert measure.crossing(time, values, 0.9, True, 0.0, 3.0) == pytest.approx(1.5)
    assert measure.crossing(time, values, 0.45, True, 0.0, 3.0) == pytest.approx(1.25)


def test_crossing_level_just_past_the_waveform_fails():
    time, values = ramp(1e-9, 1e-9)
    assert measure.crossing(time, values, VDD * 0.999, True, 0, 10e-9) > 1e-9
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.crossing(time, values, VDD * 1.001, True, 0, 10e-9)


def test_crossing_takes_the_first_in_the_window_and_its_direction():
    print("a pulse up then down")
    time = np.linspace(0, 4, 401)
    values = np.interp(time, [0, 1, 1.1, 2, 2.1, 4], [0, 0, 1.8, 1.8, 0, 0])
    assert measure.crossing(time, values, 0.9, True, 0, 4) == pytest.approx(1.05)
    assert measure.crossing(time, values, 0.9, False, 0, 4) == pytest.approx(2.05)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 0.9, False, 0, 2.04)


def test_crossing_window_starting_just_after_the_edge_fails():
    time = np.linspace(0, 4, 401)
    values = np.interp(time, [0, 1, 1.1, 4], [0, 0, 1.8, 1.8])
    assert measure.crossing(time, values, 0.9, True, 1.04, 4) == pytest.approx(1.05)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 0.9, True, 1.06, 4)


def test_crossing_refuses_short_or_unequal_vectors():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.0], [0.0], 0.9, True, 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.9, True, 0, 2)


# Transitions and delays

def test_transition_of_rising_and_falling_edges():
    print("20% to 80% of a 1 ns ramp")
    time, up = ramp(1e-9, 1e-9)
    assert measure.transition(time, up, VDD, True, 0, 10e-9) == pytest.approx(0.6e-9, rel=1e-6)
    time, down = ramp(1e-9, 2e-9, rising=False)
    assert measure.transition(time, down, VDD, False, 0, 10e-9) == pytest.approx(1.2e-9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.transition(time, down, VDD, True, 0, 10e-9)


def test_transition_thresholds_must_be_in_order():
    time, up = ramp(1e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.transition(time, up, VDD, True, 0, 10e-9, lower=0.8, upper=0.2)
    with pytest.raises(measure.MeasureError):
        measure.transition(time, up, VDD, True, 0, 10e-9, lower=0.0, upper=0.8)


def test_delay_may_be_negative():
    print("an output that crosses before its input")
    time, output = ramp(1e-9, 0.2e-9)
    assert measure.delay(time, output, VDD, 1.3e-9, True, 0, 10e-9) == pytest.approx(-0.2e-9, rel=1e-6)
    assert measure.delay(time, output, VDD, 0.9e-9, True, 0, 10e-9) == pytest.approx(0.2e-9, rel=1e-6)


# Charge and energy

def test_charge_of_a_constant_and_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert measure.charge(time, np.full_like(time, 2e-3), 1e-9, 3e-9) == pytest.approx(4e-12)
    assert measure.charge(time, time * 1e6, 0, 10e-9) == pytest.approx(0.5 * 1e6 * 1e-16)


def test_charge_window_just_past_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    current = np.zeros_like(time)
    assert measure.charge(time, current, 0, 10e-9) == 0
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.charge(time, current, 0, 10.001e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, current, 3e-9, 3e-9)


def test_supplied_takes_away_the_load():
    print("a supply that delivers 1 mA for 1 ns over a steady 1 uA")
    time = np.linspace(0, 10e-9, 10001)
    current = -1e-6 - 1e-3 * ((time > 2e-9) & (time <= 3e-9))
    found = measure.supplied(time, current, VDD, 1e-9, 9e-9)
    assert found == pytest.approx((1e-3 * 1e-9 + 1e-6 * 8e-9) * VDD, rel=2e-3)
    load = 0.5e-15
    assert measure.supplied(time, current, VDD, 1e-9, 9e-9, load) == pytest.approx(found - load * VDD**2)


def test_supplied_sense_follows_the_source_current():
    time = np.linspace(0, 10e-9, 1001)
    sinking = 1e-3 * ((time > 2e-9) & (time <= 3e-9))
    assert measure.supplied(time, sinking, VDD, 1e-9, 9e-9) < 0


def test_energy_takes_away_the_static_power_over_the_window():
    print("1.8 pJ supplied over 8 ns, with 1.8 uW of static power")
    assert measure.energy(1.8e-12, 1.8e-6, 8e-9) == pytest.approx(1.8e-12 - 1.44e-14)
    assert measure.energy(1.8e-12, 0.0, 8e-9) == 1.8e-12
    assert measure.energy(-2e-15, -1e-9, 8e-9) == pytest.approx(-2e-15 + 8e-18)


def test_energy_does_not_depend_on_the_current_at_the_window_end():
    print("the same edge with its supply current ringing by 4 uA at the window's end, and without")
    time = np.linspace(0, 10e-9, 10001)
    leakage = -1e-9
    edge = leakage - 1e-3 * ((time > 2e-9) & (time <= 3e-9))
    ringing = edge + np.where(time > 8e-9, 4e-6 * (-1.0) ** np.arange(time.size), 0.0)
    stop = 9e-9
    print(f"current at the window's end: {edge[9000]:.3g} A and {ringing[9000]:.3g} A")
    assert abs(ringing[9000] - edge[9000]) > 1e-6
    found = [measure.energy(measure.supplied(time, current, VDD, 1e-9, stop), -leakage * VDD, stop - 1e-9)
             for current in (edge, ringing)]
    assert found[0] == pytest.approx(1e-3 * 1e-9 * VDD, rel=2e-3)
    assert found[1] == pytest.approx(found[0], rel=1e-6)


def test_energy_window_just_above_zero_passes_and_garbled_figures_fail():
    assert measure.energy(1e-15, 1e-9, 1e-15) == pytest.approx(1e-15 - 1e-24)
    for window in (0.0, -1e-15):
        with pytest.raises(measure.MeasureError, match="not above zero"):
            measure.energy(1e-15, 1e-9, window)
    for figures in ((float("nan"), 1e-9, 1e-9), (1e-15, float("inf"), 1e-9), (1e-15, 1e-9, float("nan"))):
        with pytest.raises(measure.MeasureError, match="not a finite number"):
            measure.energy(*figures)


# Settling and the slowest state

def test_settled_just_inside_and_just_past_the_tolerance():
    time = np.array([0.0, 1.0])
    values = np.array([0.0, 1.8 - 0.017])
    measure.settled(time, values, 1.8, 0.018, 1.0)
    with pytest.raises(measure.Unsettled):
        measure.settled(time, values, 1.8, 0.016, 1.0)


def test_settled_refuses_garbled_waveforms_and_times_outside_the_run():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.8, 1.8])
    print("a time just past the end of the run, and just before its start")
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.settled(time, values, 1.8, 0.018, 2.001)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.settled(time, values, 1.8, 0.018, -0.001)
    measure.settled(time, values, 1.8, 0.018, 2.0)

    print("a NaN sample, unequal vectors and empty vectors")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.settled(time, np.array([0.0, float("nan"), 1.8]), 1.8, 0.018, 2.0)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.settled(np.array([0.0, float("inf"), 2.0]), values, 1.8, 0.018, 2.0)
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.settled(time, values[:2], 1.8, 0.018, 1.0)
    with pytest.raises(measure.MeasureError, match="differ in length"):
        measure.settled([], [], 1.8, 0.018, 0.0)


def test_crossing_and_charge_refuse_samples_that_are_not_finite():
    time, values = ramp(1e-9, 1e-9)
    values[500] = float("nan")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.crossing(time, values, 0.9, True, 0, 10e-9)
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.charge(time, values, 0, 10e-9)


def test_slowest_picks_the_greatest_delay_in_either_order():
    quick = {"delay": 1.0, "side": "quick"}
    slow = {"delay": 1.001, "side": "slow"}
    assert measure.slowest([quick, slow])["side"] == "slow"
    assert measure.slowest([slow, quick])["side"] == "slow"
    assert measure.slowest([quick, dict(quick, side="same")])["side"] == "quick"
    with pytest.raises(measure.MeasureError):
        measure.slowest([])


# ngspice output

def raw_file(path, names, rows, points=None, flags="real"):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


def test_read_raw(tmp_path):
    print("a raw file of two vectors and three points")
    path = raw_file(tmp_path / "a.raw", ["time", "V(out0_y)"], [(0, 0), (1e-9, 0.9), (2e-9, 1.8)])
    waves = measure.read_raw(path)
    assert list(waves) == ["time", "v(out0_y)"]
    assert waves["v(out0_y)"].tolist() == [0, 0.9, 1.8]


def test_read_raw_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError, match="not there"):
        measure.read_raw(tmp_path / "none.raw")
    short = raw_file(tmp_path / "short.raw", ["time", "v(a)"], [(0, 0), (1, 1)], points=3)
    with pytest.raises(measure.MeasureError, match="bytes"):
        measure.read_raw(short)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0 0\n")
    with pytest.raises(measure.MeasureError, match="binary"):
        measure.read_raw(text)
    wrong = raw_file(tmp_path / "nan.raw", ["time", "v(a)"], [(0, float("nan"))])
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.read_raw(wrong)
    complex_data = raw_file(tmp_path / "ac.raw", ["frequency", "v(a)"], [(0, 0)], flags="complex")
    with pytest.raises(measure.MeasureError, match="complex"):
        measure.read_raw(complex_data)


def test_read_raw_refuses_a_wrong_variable_count(tmp_path):
    print("a header that counts three variables over two named ones, and one that counts one")
    for count in (3, 1):
        path = raw_file(tmp_path / f"count{count}.raw", ["time", "v(a)"], [(0, 0), (1, 1)])
        path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", f"No. Variables: {count}".encode()))
        with pytest.raises(measure.MeasureError, match=f"2 variables are named, not {count}"):
            measure.read_raw(path)


def test_read_raw_refuses_an_unreadable_variable_line(tmp_path):
    print("a variable line without its index, and one cut short")
    for line in (b"\tx\tv(a)\tvoltage", b"\t1\tv(a)"):
        path = raw_file(tmp_path / "line.raw", ["time", "v(a)"], [(0, 0), (1, 1)])
        path.write_bytes(path.read_bytes().replace(b"\t1\tv(a)\tvoltage", line))
        with pytest.raises(measure.MeasureError, match="can't read the variable line"):
            measure.read_raw(path)


def test_read_raw_refuses_a_header_without_counts(tmp_path):
    path = raw_file(tmp_path / "nocount.raw", ["time", "v(a)"], [(0, 0), (1, 1)])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 2\n", b""))
    with pytest.raises(measure.MeasureError, match="lacks its variable or point count"):
        measure.read_raw(path)


def test_printed_values():
    output = "i(vs0) = -1.25e-12\nnoise\ni(vs1)=-2e-12\n"
    assert measure.printed(output, ["i(vs0)", "i(vs1)"]) == {"i(vs0)": -1.25e-12, "i(vs1)": -2e-12}
    with pytest.raises(measure.MeasureError, match="0 times"):
        measure.printed(output, ["i(vs2)"])
    with pytest.raises(measure.MeasureError, match="2 times"):
        measure.printed(output + "i(vs0) = 1\n", ["i(vs0)"])
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.printed("i(vs0) = failed\n", ["i(vs0)"])
