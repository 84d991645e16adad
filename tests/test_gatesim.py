"""Counter power-aware gate-level test"""

import dataclasses
import functools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gusset import netlist
from gusset.cells import CELLS, FOOTER_WAKE_NS
from gusset.netlist import NetlistError
from gusset.views import datasheet, verilog
from gusset.views.lef import read_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
BENCH = CASES / "counter_gatesim_tb.v"
MODEL_BENCH = CASES / "power_models_tb.v"
ROUTED = ROOT / "build" / "block" / "counter" / "counter_power.v"
SYNTHESISED = ROOT / "build" / "block" / "counter" / "counter.v"
SCRIPTS = ROOT / "block" / "counter"
WAVES = SCRIPTS / "waves.py"
REPORT = ROOT / "build" / "signoff" / "gusset" / "report.json"
FOOTER_MODEL = ROOT / "verilog" / "gusset__footer_x8.v"
SLEEP_B_FAULT = FAULTS / "footer_sleep_b_on_sleep.patch"
CLAMP_FAULT = FAULTS / "missing_d_clamp.patch"
KIT = Path(os.environ.get("PDK_ROOT", "nokit")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
KIT_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
DEFINES = ["-DFUNCTIONAL", "-DUSE_POWER_PINS", "-DUNIT_DELAY=#1"]

TOP = "counter_gatesim_tb"
MONITOR = "gatesim_monitor"
WAKE_ROW = "footer_x8_wake"

# Block ports that carry the true rails
TRUE_NETS = ("VDD", "VSS")

# Monitor lines printed in full; every X is still counted
PRINTED_UNKNOWNS = 20

# Seconds for one tool run, far above what each takes; the flow's three OpenROAD steps take about 10 s together
TIMEOUT = 120
FLOW_TIMEOUT = 300


class MonitorError(ValueError):
    """A netlist whose always-on inputs can't be found."""


@dataclasses.dataclass
class Run:
    """One gate-level run: the testbench's verdict, the monitor's count of X, and each X it printed."""

    passed: bool
    unknowns: int
    found: list
    output: str

    @property
    def clean(self):
        return self.passed and self.unknowns == 0

    def places(self):
        return {(where, pin) for where, pin, _, _ in self.found}


def run(command, folder, env=None, timeout=TIMEOUT):
    """A tool run that has to finish; a missing tool or a time-out fails the test."""
    if not shutil.which(str(command[0])):
        pytest.fail(f"{command[0]} is not on the PATH")
    try:
        return subprocess.run([str(part) for part in command], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {timeout} s")


def need(path, maker):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing; {maker} writes it")
    return Path(path)


def wake_ps():
    """The committed footer model's switch delay, in ps."""
    found = re.search(r"^\s*bufif1 #\(([0-9.]+), ", need(FOOTER_MODEL, "make views").read_text(), re.MULTILINE)
    if not found:
        pytest.fail(f"{FOOTER_MODEL} has no delayed bufif1 switch")
    return round(float(found.group(1)) * 1000)


# Always-on inputs

@functools.cache
def abstracts():
    """The pins of the kit's cells and the library's, by cell name, from their LEF."""
    files = [need(KIT_LEF, "the kit"), *(need(ROOT / "lef" / f"{name}.lef", "make views") for name in CELLS)]
    return {abstract.name: abstract for path in files for abstract in read_lef(path.read_text())}


def always_on_inputs(design, cells):
    """(instance, pin) of every input that X must never reach: the inputs of cells on true rails.

    An isolation cell's data inputs are left out, because they come from the gated logic.
    """
    supply_net, ground_net = TRUE_NETS
    found = []
    for instance in design.instances:
        if instance.type not in cells:
            raise MonitorError(f"{instance.name}: no LEF abstract of {instance.type}")
        pins = cells[instance.type].pins
        inputs = [pin.name for pin in pins if pin.direction == "INPUT"]
        try:
            supply, ground = verilog.true_rails([pin.name for pin in pins if pin.use in ("POWER", "GROUND")])
        except ValueError as error:
            raise MonitorError(f"{instance.name}: {error}") from None
        missing = [pin for pin in (supply, ground, *inputs) if pin not in instance.pins]
        if missing:
            raise MonitorError(f"{instance.name} leaves {', '.join(missing)} unconnected")
        if (instance.pins[supply], instance.pins[ground]) != (supply_net, ground_net):
            continue
        entry = CELLS.get(instance.type)
        if entry is not None and entry.isolation:
            inputs = [entry.isolation]
        found += [(instance.name, pin) for pin in inputs]
    return found


def monitor_verilog(points, outputs, source):
    """A module that counts and prints X or Z on each point and block output while the testbench is checking."""
    armed = f"{TOP}.checking"
    lines = [
        f"// {MONITOR}: generated by tests/test_gatesim.py from {source}",
        "`timescale 1ns / 1ps",
        f"module {MONITOR};",
        "    integer unknowns = 0;",
        "",
        "    task report(input [8*40-1:0] where, input [8*12-1:0] pin, input value);",
        "        begin",
        "            unknowns = unknowns + 1;",
        f"            if (unknowns <= {PRINTED_UNKNOWNS})",
        f'                $display("{MONITOR}: X at %0s %0s (%b) at %0.3f ns", where, pin, value, $realtime);',
        "        end",
        "    endtask",
        "",
    ]
    for instance, pin in points:
        signal = f"{TOP}.dut.{instance}.{pin}"
        lines += [f"    always @({armed} or {signal})",
                  f'        if ({armed} && $isunknown({signal})) report("{instance}", "pin {pin}", {signal});']
    for bit in outputs:
        signal = f"{TOP}.dut.{bit}"
        lines += [f"    always @({armed} or {signal})",
                  f'        if ({armed} && $isunknown({signal})) report("output", "{bit}", {signal});']
    lines += ["", f'    final $display("{MONITOR}: %0d unknowns", unknowns);', "endmodule", ""]
    return "\n".join(lines)


def monitored(path):
    """The always-on inputs and the output bits of a routed netlist with power pins."""
    design = netlist.read(path)
    return always_on_inputs(design, abstracts()), design.port_bits("output")


# Simulation

def simulate(path, folder, extra=(), plusargs=()):
    """Run the testbench and the monitor on a netlist.

    A run that fails to compile, exits with an error or ends without both verdicts fails the test.
    """
    points, outputs = monitored(path)
    print(f"  monitoring {len(points)} always-on inputs and {len(outputs)} output bits of {path.name} "
          f"from the end of the power-on reset")
    monitor = folder / "monitor.v"
    monitor.write_text(monitor_verilog(points, outputs, path))
    models = [*sorted((ROOT / "verilog").glob("gusset__*.v")), *KIT_MODELS]
    image = folder / "gatesim.vvp"
    compiled = run(["iverilog", "-g2012", *DEFINES, "-s", TOP, "-s", MONITOR, "-o", image, BENCH, monitor, *extra,
                    path, *models], folder)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog exited with {compiled.returncode}: {compiled.stderr.strip()[-2000:]}")
    finished = run(["vvp", "-n", image, *plusargs], folder)
    output = finished.stdout
    print("  " + output.strip().replace("\n", "\n  "))
    verdicts = re.findall(rf"^{TOP}: (PASS|FAIL)", output, re.MULTILINE)
    counts = re.findall(rf"^{MONITOR}: (\d+) unknowns$", output, re.MULTILINE)
    if finished.returncode != 0 or len(verdicts) != 1 or len(counts) != 1:
        pytest.fail(f"the run ended without its two verdicts (exit {finished.returncode}): {finished.stderr.strip()}")
    unknowns = re.findall(rf"^{MONITOR}: X at (\S+) (?:pin )?(\S+) \((\S+)\) at (\S+) ns$", output, re.MULTILINE)
    run_ = Run(verdicts[0] == "PASS", int(counts[0]), unknowns, output)
    print(f"  testbench {verdicts[0]}, {run_.unknowns} unknowns")
    return run_


def planted(source, patch, folder):
    """A copy of a file with a fault patch applied."""
    copy = folder / source.name
    shutil.copyfile(source, copy)
    finished = run(["patch", "--no-backup-if-mismatch", "-s", copy, "-i", patch], folder)
    if finished.returncode != 0:
        pytest.fail(f"{patch.name} does not apply to {source}: {finished.stdout.strip()} {finished.stderr.strip()}")
    return copy


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The clean run of the routed netlist, with its VCD."""
    folder = tmp_path_factory.mktemp("clean")
    print("clean run of the routed counter")
    vcd = folder / "counter_sleep.vcd"
    return simulate(need(ROUTED, "make counter"), folder, plusargs=[f"+vcd={vcd}"]), vcd


# Models under USE_POWER_PINS

def test_power_aware_models(tmp_path):
    wake = wake_ps()
    print(f"the committed models under USE_POWER_PINS, with the footer closing {wake} ps after SLEEP_B rises")
    models = [ROOT / "verilog" / f"gusset__{cell}.v" for cell in ("inv_1", "nand2_1", "clamp0_1", "footer_x8",
                                                                  "slice_footer_x8")]
    image = tmp_path / "models.vvp"
    compiled = run(["iverilog", "-g2012", "-DUSE_POWER_PINS", f"-DWAKE_PS={wake}", "-o", image, MODEL_BENCH,
                    *models], tmp_path)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog exited with {compiled.returncode}: {compiled.stderr.strip()}")
    finished = run(["vvp", "-n", image], tmp_path)
    print("  " + finished.stdout.strip().replace("\n", "\n  "))
    verdicts = re.findall(r"^power_models_tb: (PASS|FAIL)", finished.stdout, re.MULTILINE)
    if finished.returncode != 0 or len(verdicts) != 1:
        pytest.fail(f"the model testbench ended without one verdict (exit {finished.returncode})")
    assert verdicts == ["PASS"]


def bench_wakes(path):
    """The slowest gated_x8.wake_ns of a sign-off report, and its value at each corner.

    A missing report, figure or corner fails the test, and so does a worst figure that is not the slowest corner.
    """
    try:
        report = datasheet.read_report(path)
        worst = report.figure(f"spec.{WAKE_ROW}")
        values = report.spec_values()
    except datasheet.DatasheetError as error:
        pytest.fail(str(error))
    wakes = {corner: value for (row, corner), (value, _, _) in values.items() if row == WAKE_ROW}
    missing = [corner for corner in datasheet.CORNERS if corner not in wakes]
    if missing:
        pytest.fail(f"{Path(path).parent / 'spec' / 'values.csv'} has no {WAKE_ROW} at {', '.join(missing)}")
    slowest = max(wakes.values())
    if worst != pytest.approx(slowest, rel=1e-9):
        pytest.fail(f"{path} gives spec.{WAKE_ROW} as {worst:g} ns, not the slowest corner's {slowest:g} ns")
    return slowest, wakes


def wake_report(folder, wakes, worst=None):
    """A report.json with the wake figure, and spec/values.csv beside it with the wake at each corner."""
    folder.mkdir(parents=True, exist_ok=True)
    figures = {} if worst is None else {f"spec.{WAKE_ROW}": worst}
    data = {"name": "gusset", "verdict": "OPEN", "not_run": [], "figures": figures,
            "checks": {"spec": {"status": "open", "items": []}}}
    (folder / "report.json").write_text(json.dumps(data))
    (folder / "spec").mkdir(exist_ok=True)
    rows = [f"{WAKE_ROW},{corner},{value},ns,layout" for corner, value in wakes.items()]
    (folder / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *rows, ""]))
    return folder / "report.json"


def test_footer_wake_is_the_slowest_bench_wake():
    slowest, wakes = bench_wakes(REPORT)
    wake = wake_ps()
    print(f"gated_x8.wake_ns by corner {wakes}, slowest {slowest:g} ns; footer parameter {FOOTER_WAKE_NS:g} ns, "
          f"model {wake} ps")
    assert f"{FOOTER_WAKE_NS:.4g}" == f"{slowest:.4g}"
    assert wake >= 1000 * slowest


@pytest.mark.parametrize("first, last", [(0.2, 0.1), (0.1, 0.2)])
def test_bench_wakes_takes_the_slowest_corner(tmp_path, first, last):
    corners = datasheet.CORNERS
    wakes = {corners[0]: first, **{corner: 0.05 for corner in corners[1:-1]}, corners[-1]: last}
    print(f"wakes {wakes} with the worst figure 0.2")
    assert bench_wakes(wake_report(tmp_path, wakes, worst=0.2)) == (0.2, wakes)


@pytest.mark.parametrize("case", ["no_report", "no_figure", "no_corner", "least_as_worst"])
def test_bench_wakes_fails_without_its_figures(tmp_path, case):
    wakes = {corner: 0.1 + 0.01 * index for index, corner in enumerate(datasheet.CORNERS)}
    if case == "no_report":
        path = tmp_path / "report.json"
    elif case == "no_figure":
        path = wake_report(tmp_path, wakes)
    elif case == "no_corner":
        path = wake_report(tmp_path, dict(list(wakes.items())[:-1]), worst=max(wakes.values()))
    else:
        path = wake_report(tmp_path, wakes, worst=min(wakes.values()))
    print(f"a report with {case} fails the test")
    with pytest.raises(pytest.fail.Exception):
        bench_wakes(path)


def test_switch_delay_is_rounded_up():
    print("a wake of 0.1303 ns closes at 0.131 ns, one of 0.131 ns at 0.131 ns, and none of 0 ns is written")
    assert verilog.switch("VGND", "VSS", "SLEEP_B", 0.1303)[-1] == "bufif1 #(0.131, 0.131, 0) switch (VGND, VSS, SLEEP_B);"
    assert verilog.switch("VGND", "VSS", "SLEEP_B", 0.131)[-1] == "bufif1 #(0.131, 0.131, 0) switch (VGND, VSS, SLEEP_B);"
    with pytest.raises(ValueError, match="wake time"):
        verilog.switch("VGND", "VSS", "SLEEP_B", 0)


@pytest.mark.parametrize("supplies, rails", [(["VGND", "VNB", "VPB", "VPWR"], ("VPWR", "VGND")),
                                             (["VGND", "VPWR", "VSS"], ("VPWR", "VSS"))])
def test_true_rails(supplies, rails):
    print(f"supplies {supplies}: true rails {rails}")
    assert verilog.true_rails(supplies) == rails


@pytest.mark.parametrize("supplies", [[], ["VGND", "VNB"], ["VPWR", "VPB"]])
def test_true_rails_refuses_a_cell_without_them(supplies):
    print(f"supplies {supplies} are refused")
    with pytest.raises(ValueError, match="lack"):
        verilog.true_rails(supplies)


# Monitor

def test_monitor_covers_the_always_on_inputs():
    design = netlist.read(need(ROUTED, "make counter"))
    points = always_on_inputs(design, abstracts())
    kinds = {}
    for instance, pin in points:
        kind = next(item.type for item in design.instances if item.name == instance)
        kinds.setdefault(f"{kind}.{pin}", []).append(instance)
    print("monitored: " + ", ".join(f"{name} x{len(found)}" for name, found in sorted(kinds.items())))
    registers = [item.name for item in design.instances if item.type == netlist.REGISTER]
    clamps = [item.name for item in design.instances if item.type == netlist.CLAMP]
    footers = [item.name for item in design.instances if item.type == "gusset__footer_x8"]
    expected = {(name, pin) for name in registers for pin in ("CLK", "D", "RESET_B")}
    expected |= {("clock_buffer", "A")} | {(name, "SLEEP") for name in clamps} | {(name, "SLEEP_B") for name in footers}
    assert len(registers) == 8 and len(clamps) == 9 and len(footers) == 2
    assert set(points) == expected and len(points) == len(expected)


def test_monitor_takes_a_cell_moved_onto_true_rails(tmp_path):
    text = need(ROUTED, "make counter").read_text()
    moved = re.sub(r"(gusset__inv_1 next_inv_0 \(.A\(\S+\),\s+\.VGND\()VGND_GATED\)", r"\1VSS)", text, count=1)
    assert moved != text
    print("next_inv_0 with its VGND on VSS is monitored like an always-on cell")
    points = always_on_inputs(netlist.parse(moved), abstracts())
    assert ("next_inv_0", "A") in points
    assert ("next_inv_1", "A") not in points


@pytest.mark.parametrize("old, new, message", [
    ("sky130_fd_sc_hd__clkbuf_4 clock_buffer", "nokit_clkbuf_4 clock_buffer", "no LEF abstract of nokit_clkbuf_4"),
    ("    .SLEEP(SLEEP),\n    .VGND(VSS),", "    .VGND(VSS),", "unconnected"),
    (".VPWR(VDD),\n    .X(clk_buf)", ".X(clk_buf)", "clock_buffer leaves VPWR unconnected"),
])
def test_monitor_refuses_a_garbled_netlist(old, new, message):
    text = need(ROUTED, "make counter").read_text()
    assert old in text
    print(f"{old.strip()!r} changed to {new.strip()!r} is refused")
    with pytest.raises(MonitorError, match=message):
        always_on_inputs(netlist.parse(text.replace(old, new, 1)), abstracts())


def test_monitor_refuses_a_missing_netlist(tmp_path):
    print("a missing netlist is refused")
    with pytest.raises(NetlistError):
        monitored(tmp_path / "counter_power.v")


def test_monitor_catches_a_forced_unknown(tmp_path):
    force = tmp_path / "force.v"
    force.write_text("\n".join([
        "// Force one register input to X for a nanosecond after a falling clock edge",
        "`timescale 1ns / 1ps",
        "module force_unknown;",
        "    initial begin",
        f"        wait ({TOP}.count == 8'h40);",
        f"        @(negedge {TOP}.clk) #1;",
        f'        $display("force_unknown: next_count[5] at X from %0.3f ns", $realtime);',
        f"        force {TOP}.dut.next_count[5] = 1'bx;",
        f"        #1 release {TOP}.dut.next_count[5];",
        "    end",
        "endmodule",
        "",
    ]))
    print("next_count[5] forced to X for 1 ns between clock edges at count 0x40")
    run_ = simulate(need(ROUTED, "make counter"), tmp_path, extra=["-s", "force_unknown", force])
    forced = re.search(r"^force_unknown: next_count\[5\] at X from (\S+) ns$", run_.output, re.MULTILINE)
    assert forced
    assert not run_.clean
    assert [(where, pin, time) for where, pin, _, time in run_.found] == [("count_reg_5", "D", forced.group(1))]


# Gate-level runs

def test_clean_run_passes(clean):
    run_, _ = clean
    assert run_.clean and run_.found == []


@pytest.mark.parametrize("offset, passes", [(-1, False), (1, True)])
def test_wake_wait_limit(tmp_path, offset, passes):
    wake = wake_ps()
    wait = wake + offset
    print(f"SLEEP falls {wait} ps after SLEEP_B rises, against a wake of {wake} ps")
    run_ = simulate(need(ROUTED, "make counter"), tmp_path, plusargs=[f"+wake_wait_ps={wait}"])
    assert run_.clean == passes
    if not passes:
        assert {("output", "tc")} | {(f"count_reg_{bit}", "D") for bit in range(8)} <= run_.places()


def test_footer_on_sleep_fails(tmp_path):
    """Rerun the flow with the footers' SLEEP_B tied to SLEEP, then run the routed netlist."""
    tree = tmp_path / "tree"
    (tree / "block").mkdir(parents=True)
    shutil.copytree(SCRIPTS, tree / "block" / "counter", ignore=shutil.ignore_patterns("*.py", "*.v"))
    for folder in ("lef", "lib"):
        (tree / folder).symlink_to(ROOT / folder)
    planted(SCRIPTS / "floorplan.tcl", SLEEP_B_FAULT, tree / "block" / "counter")
    build = tmp_path / "build" / "counter"
    environment = dict(os.environ, BLOCK_BUILD=str(build), NETLIST=str(need(SYNTHESISED, "make synth")))
    for step in ("floorplan", "place", "route"):
        finished = run(["openroad", "-exit", "-no_init", tree / "block" / "counter" / f"{step}.tcl"], tmp_path,
                       environment, FLOW_TIMEOUT)
        print(f"  {step}: exit {finished.returncode}")
        if finished.returncode != 0:
            pytest.fail(f"{step}.tcl failed under the patch: {(finished.stdout + finished.stderr)[-2000:]}")
    routed = build / "counter_power.v"
    footers = [item for item in netlist.read(routed).instances if item.type == "gusset__footer_x8"]
    print(f"  footers' SLEEP_B: {[item.pins['SLEEP_B'] for item in footers]}")
    assert footers and all(item.pins["SLEEP_B"] == "SLEEP" for item in footers)
    run_ = simulate(routed, tmp_path)
    assert not run_.clean and run_.unknowns > 0
    assert {(f"count_reg_{bit}", "D") for bit in range(8)} <= run_.places()


def test_missing_d_clamp_fails(tmp_path):
    faulty = planted(need(ROUTED, "make counter"), CLAMP_FAULT, tmp_path)
    names = [item.name for item in netlist.read(faulty).instances]
    print(f"  clamp_next_3 in the patched netlist: {'clamp_next_3' in names}")
    assert "clamp_next_3" not in names
    run_ = simulate(faulty, tmp_path)
    assert not run_.clean and run_.unknowns > 0
    assert ("count_reg_3", "D") in run_.places()


# Waveform picture

def test_waves_draws_the_clean_run(clean, tmp_path):
    _, vcd = clean
    picture = tmp_path / "counter_sleep.svg"
    finished = run([sys.executable, WAVES, "--vcd", vcd, "--out", picture], tmp_path)
    print(f"  {finished.stdout.strip()}")
    assert finished.returncode == 0, finished.stderr
    text = picture.read_text()
    assert "generated by block/counter/waves.py" in text
    for label in ("clk", "SLEEP", "SLEEP_B", "VGND_GATED", "count", "tc", "FA", "FF", "00", "floating"):
        assert f">{label}<" in text, label


@pytest.mark.parametrize("case", ["missing", "cut", "no_count"])
def test_waves_refuses_a_bad_vcd(clean, tmp_path, case):
    text = clean[1].read_text()
    vcd = tmp_path / "counter_sleep.vcd"
    if case == "cut":
        vcd.write_text(text[:len(text) // 2] + "#12x\n")
    elif case == "no_count":
        vcd.write_text(re.sub(r"^\$var wire 8 \S+ count .*$", "", text, flags=re.MULTILINE))
    print(f"a {case} VCD is refused")
    finished = run([sys.executable, WAVES, "--vcd", vcd, "--out",
                    tmp_path / "out.svg"], tmp_path)
    print(f"  {finished.stderr.strip()}")
    assert finished.returncode != 0
    assert not (tmp_path / "out.svg").exists()
