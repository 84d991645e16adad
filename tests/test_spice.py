"""ngspice runs and their readers"""

import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from gusset import spice
from gusset.spice import SpiceError

CONFIG = "signoff/gusset.toml"
COLUMNS = "row,where,value,unit,netlist\n"

OFF_PFET = """* pfet_01v8_hvt off, W = 1 um, Vgs = 0, |Vds| = {vdd}
vsupply supply 0 {vdd}
xoff 0 supply supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
op
let off_pa = -i(vsupply) * 1e12
print off_pa
echo threads = $num_threads
echo seed = $rndseed
.endc
.end
"""


def fake_ngspice(folder, monkeypatch, script):
    """Put a stand-in ngspice, a shell script, first on the PATH."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(COLUMNS + "".join(line + "\n" for line in lines))
    return path


# Figure reader

def test_figures_read_each_name_once():
    print("two figures printed once each")
    output = "Doing analysis at TEMP = 25.000000\nfloat_na = 3.8755e-03\n  out_pct = 1.17e-07\n"
    assert spice.figures(output, ["float_na", "out_pct"]) == {"float_na": 3.8755e-03, "out_pct": 1.17e-07}


def test_missing_output_fails():
    print("no output at all")
    with pytest.raises(SpiceError, match="float_na is not printed"):
        spice.figures("", ["float_na"])


@pytest.mark.parametrize("text", ["3.87e-03x", "1.2.3", "", "nan", "inf", "3.9e-03 nA"])
def test_garbled_number_fails(text):
    print(f"float_na = {text!r}")
    with pytest.raises(SpiceError, match="float_na"):
        spice.figures(f"float_na = {text}\n", ["float_na"])


def test_missing_name_fails():
    print("out_pct asked for, only float_na printed")
    with pytest.raises(SpiceError, match="out_pct is not printed"):
        spice.figures("float_na = 3.8755e-03\n", ["float_na", "out_pct"])


def test_name_printed_twice_fails():
    print("float_na printed twice")
    with pytest.raises(SpiceError, match="printed 2 times"):
        spice.figures("float_na = 3.8755e-03\nfloat_na = 3.8755e-03\n", ["float_na"])


def test_figure_lists_keep_every_value():
    print("a name printed on each step of a sweep")
    assert spice.figure_lists("delay = 1\ndelay = 2\n", ["delay"]) == {"delay": [1.0, 2.0]}


# Run checks

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("no ngspice on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on the PATH"):
        spice.run(OFF_PFET, tmp_path / "run", params={"vdd": 1.8})


def test_non_zero_exit_fails(tmp_path, monkeypatch):
    print("ngspice exits with 1")
    fake_ngspice(tmp_path, monkeypatch, "echo 'off_pa = 1.5'\nexit 1\n")
    with pytest.raises(SpiceError, match="exited with 1"):
        spice.run(OFF_PFET, tmp_path / "run", params={"vdd": 1.8})


@pytest.mark.parametrize("line", ["Error on line 12 or its substitute:", "Error: no such vector v(xhalf)",
                                  "op simulation(s) aborted", "Simulation interrupted due to error!"])
def test_error_line_fails(tmp_path, monkeypatch, line):
    print(f"ngspice exits with 0 but prints {line!r}")
    fake_ngspice(tmp_path, monkeypatch, f"echo '{line}'\necho 'off_pa = 1.5'\nexit 0\n")
    with pytest.raises(SpiceError, match="trouble"):
        spice.run(OFF_PFET, tmp_path / "run", params={"vdd": 1.8})


def test_time_out_fails(tmp_path, monkeypatch):
    print("ngspice still running after 1 s")
    fake_ngspice(tmp_path, monkeypatch, f"exec {shutil.which('sleep')} 10\n")
    with pytest.raises(SpiceError, match="ran past"):
        spice.run(OFF_PFET, tmp_path / "run", params={"vdd": 1.8}, timeout=1)


def test_unknown_corner_fails():
    print("a model section that the kit lacks: nokit")
    with pytest.raises(SpiceError, match="no section 'nokit'"):
        spice.header(corner="nokit")


def test_missing_kit_fails(monkeypatch):
    print("no PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.header()


@pytest.mark.parametrize("name", ["gmin", "abstol"])
def test_option_just_past_its_limit_is_refused(name):
    print(f"{name} at its limit of 1e-15, then at 1.01e-15")
    assert f"{name}=1e-15" in spice.header(options={name: 1e-15})
    with pytest.raises(SpiceError, match=name):
        spice.header(options={name: 1.01e-15})


# Sign-off values reader

def test_signoff_value_reads_its_row(tmp_path):
    print("clamp.float_na at ss_100C_1v60 on the layout")
    path = write_values(tmp_path, ["clamp_float,tt_025C_1v80,0.0038755,nA,layout",
                                   "clamp_float,ss_100C_1v60,0.0093310,nA,schematic",
                                   "clamp_float,ss_100C_1v60,0.0093310,nA,layout"])
    assert spice.signoff_value(path, CONFIG, "clamp", "float_na", "ss_100C_1v60") == 0.0093310


def test_missing_values_file_fails(tmp_path):
    print("no values.csv")
    with pytest.raises(SpiceError, match="can't read"):
        spice.signoff_value(tmp_path / "values.csv", CONFIG, "clamp", "float_na", "ss_100C_1v60")


def test_missing_values_row_fails(tmp_path):
    print("values.csv without clamp.float_na at ss_100C_1v60 on the layout")
    path = write_values(tmp_path, ["clamp_float,tt_025C_1v80,0.0038755,nA,layout",
                                   "clamp_float,ss_100C_1v60,0.0041937,nA,schematic",
                                   "clamp_level,ss_100C_1v60,3.87e-07,%,layout"])
    with pytest.raises(SpiceError, match="no layout value"):
        spice.signoff_value(path, CONFIG, "clamp", "float_na", "ss_100C_1v60")


@pytest.mark.parametrize("cell", ["", "0.0093x", "nan", "-"])
def test_garbled_values_cell_fails(tmp_path, cell):
    print(f"clamp_float at ss_100C_1v60 reads {cell!r}")
    path = write_values(tmp_path, [f"clamp_float,ss_100C_1v60,{cell},nA,layout"])
    with pytest.raises(SpiceError, match="not a"):
        spice.signoff_value(path, CONFIG, "clamp", "float_na", "ss_100C_1v60")


def test_values_without_columns_fail(tmp_path):
    print("values.csv with its header missing")
    path = tmp_path / "values.csv"
    path.write_text("clamp_float,ss_100C_1v60,0.0093310,nA,layout\n")
    with pytest.raises(SpiceError, match="lacks the columns"):
        spice.signoff_value(path, CONFIG, "clamp", "float_na", "ss_100C_1v60")


def test_figure_without_spec_row_fails(tmp_path):
    print("a figure that no spec row holds")
    path = write_values(tmp_path, ["clamp_float,ss_100C_1v60,0.0093310,nA,layout"])
    with pytest.raises(SpiceError, match="no spec row"):
        spice.signoff_value(path, CONFIG, "clamp", "wake_ns", "ss_100C_1v60")


# gmin

def test_off_current_stands_clear_of_gmin(tmp_path):
    """The off current of pfet_01v8_hvt must not move with gmin, or gmin is part of the figure."""
    print("pfet_01v8_hvt, W = 1 um, L = 0.15 um, Vgs = 0, |Vds| = 1.8 V, tt, 25 C")

    # Run both gmin values side by side
    def off_current(gmin):
        output = spice.run(OFF_PFET, tmp_path / f"gmin_{gmin:g}", params={"vdd": 1.8}, options={"gmin": gmin})
        return spice.figures(output, ["off_pa", "threads", "seed"])

    with ThreadPoolExecutor(max_workers=2) as pool:
        standard, lower = pool.map(off_current, [1e-15, 1e-17])

    # Compare
    for gmin, found in ((1e-15, standard), (1e-17, lower)):
        print(f"  gmin {gmin:g} S: {found['off_pa']:.4f} pA, {found['threads']:g} thread, seed {found['seed']:g}")
        assert found["threads"] == 1 and found["seed"] == spice.SEED
    change = abs(standard["off_pa"] - lower["off_pa"]) / lower["off_pa"]
    print(f"  change {change:.2%}")
    assert change <= 0.10
