import os
import shutil
import subprocess
import time
import sys
from pathlib import Path

import numpy as np
import pytest

from skaref import spice

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "trim" / "skaref_standin.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODEL_FILES = (
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)


def write_header(folder, seed=None):
    """A typical-corner header as the sign-off command writes it, with mismatch for a seed."""
    lines = [
        "* tt",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in MODEL_FILES:
        path = MODELS / name
        assert path.is_file(), f"kit model file {path} is missing"
        lines.append(f".include {path}")
    lines += [f".option seed={1 if seed is None else seed}", ".temp 27",
              ".param vdd=2.8", ".param vdd18=1.8"]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


@pytest.fixture
def settings(tmp_path):
    netlist = tmp_path / "cells.spice"
    shutil.copy(STANDIN, netlist)
    return {"header": write_header(tmp_path), "netlist": netlist, "dir": tmp_path,
            "corner": "tt", "vdd": 2.8, "temp": 27.0, "vdd18": 1.8, "seed": ""}


def standin(code=16, vbat=2.8, temp=27):
    return (1.176 + 0.4e-3 * (vbat - 2.8)) * (1 + 30e-6 * (temp - 27)) * (1 + 0.004 * (code - 16))


# DECK BUILDER

def test_deck_sets_trim_bits_msb_first(tmp_path):
    deck = spice.macro_deck("t", tmp_path / "h", tmp_path / "n", code=20)
    assert "Vtrim4 trim4_s 0 pwl(0 {vdd18*1} 0.00075 {vdd18*1} 0.00075002 {vdd18*1})" in deck
    assert "Vtrim3 trim3_s 0 pwl(0 {vdd18*0}" in deck
    assert "Vtrim2 trim2_s 0 pwl(0 {vdd18*1}" in deck
    assert "Rtrim0 trim0_s trim0 1k" in deck


def test_deck_steps_the_trim_pins(tmp_path):
    deck = spice.macro_deck("t", tmp_path / "h", tmp_path / "n", code=15, step_code=17)
    # 15 is 01111 and 17 is 10001
    assert "Vtrim4 trim4_s 0 pwl(0 {vdd18*0} 0.00075 {vdd18*0} 0.00075002 {vdd18*1})" in deck
    assert "Vtrim1 trim1_s 0 pwl(0 {vdd18*1} 0.00075 {vdd18*1} 0.00075002 {vdd18*0})" in deck
    assert "Vtrim0 trim0_s 0 pwl(0 {vdd18*1} 0.00075 {vdd18*1} 0.00075002 {vdd18*1})" in deck


def test_deck_loads_vref_and_states_its_run(tmp_path):
    deck = spice.macro_deck("t", tmp_path / "h", tmp_path / "n", saves=("v(vref)", "i(vbat)"),
                            temp=70, stop_s=2e-3)
    assert "sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58" in deck
    assert "Ren en_s en 1k" in deck and "Rclk clk_s clk 1k" in deck
    assert ".save v(vref) i(vbat)" in deck
    assert "wrdata macro.txt v(vref) i(vbat)" in deck
    assert f".include {(tmp_path / 'h').resolve()}" in deck
    assert ".option reltol=1e-5 gmin=1e-19" in deck
    assert "option temp=70" in deck and "tran 5e-07 0.002 0 5e-06" in deck


def test_en_rises_in_the_middle_of_a_low_half():
    low_start = spice.CLOCK_DELAY_S + spice.CLOCK_PERIOD_S / 2 + spice.EDGE_S
    offset = (spice.EN_RISE_S - low_start) % spice.CLOCK_PERIOD_S
    assert offset == pytest.approx(spice.CLOCK_PERIOD_S / 4, abs=0.1e-6)


@pytest.mark.parametrize("code", [-1, 32, 16.0, True, "16", None])
def test_bad_code_fails(tmp_path, code):
    with pytest.raises(ValueError):
        spice.macro_deck("t", tmp_path / "h", tmp_path / "n", code=code)
    if code is not None:
        with pytest.raises(ValueError):
            spice.macro_deck("t", tmp_path / "h", tmp_path / "n", code=16, step_code=code)


def test_parents_of_a_leaf_netlist(tmp_path):
    for name in ("skaref_sh", "skaref"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a\n.ends\n")
    leaves = ".subckt skaref_core a b\n.ends\n"
    assert spice.macro_parents(leaves, tmp_path) == [
        (tmp_path / "skaref_sh.spice").resolve(), (tmp_path / "skaref.spice").resolve()]
    assert spice.macro_parents(leaves + ".SUBCKT skaref_sh a\n.ends\n", tmp_path) == [
        (tmp_path / "skaref.spice").resolve()]
    assert spice.macro_parents(STANDIN.read_text(), tmp_path) == []


def test_missing_parent_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="skaref_sh"):
        spice.macro_parents(".subckt skaref_core a\n.ends\n", tmp_path)


# ENVIRONMENT

def test_environment_reads_the_run(monkeypatch, settings):
    for name in ("header", "netlist", "dir"):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(settings[name]))
    for name, value in (("CORNER", "slow"), ("VDD", "2.2"), ("TEMP", "0"), ("VDD18", "1.62"),
                        ("SEED", "7")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    found = spice.environment()
    assert (found["corner"], found["vdd"], found["temp"], found["vdd18"], found["seed"]) == (
        "slow", 2.2, 0.0, 1.62, "7")


def test_environment_missing_or_garbled_fails(monkeypatch, settings):
    for name in ("header", "netlist", "dir"):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(settings[name]))
    for name, value in (("CORNER", "tt"), ("VDD", "2.8"), ("TEMP", "27"), ("VDD18", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("SIGNOFF_VDD", "2.8V")
    with pytest.raises(spice.SpiceError, match="VDD"):
        spice.environment()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(spice.SpiceError, match="not set"):
        spice.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "2.8")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(settings["dir"] / "absent.spice"))
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.environment()


# RUNS ON THE STAND-IN

def short_run(macro, name, code=16, vbat=2.8, temp=27):
    columns = macro.run(name, ("v(vref)", "v(xdut.on)"), code=code, vbat=vbat, temp=temp,
                        stop_s=1.2e-3)
    return spice.held_at(columns, 1.2e-3)


def test_short_runs_follow_code_supply_and_temperature(settings):
    # The stand-in holds about 0.1 mV under its core after 1.2 ms, in proportion to vref, so
    # ratios and differences are checked tightly and the level loosely.
    macro = spice.Macro(settings, "test")
    mid = short_run(macro, "mid")
    assert mid == pytest.approx(standin(), abs=0.2e-3)
    assert short_run(macro, "high", code=20) / mid == pytest.approx(1.016, abs=2e-6)
    assert short_run(macro, "low", code=11) / mid == pytest.approx(0.98, abs=2e-6)
    assert short_run(macro, "supply", vbat=2.2) - mid == pytest.approx(-0.24e-3, abs=5e-6)
    assert short_run(macro, "hot", temp=70) / mid == pytest.approx(1 + 30e-6 * 43, abs=2e-6)
    assert short_run(macro, "cold", temp=0) / mid == pytest.approx(1 - 30e-6 * 27, abs=2e-6)


def test_runs_at_once_keep_the_draw(tmp_path):
    netlist = tmp_path / "cells.spice"
    shutil.copy(STANDIN, netlist)
    readings = {}
    for seed in (3, 4):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        settings = {"header": write_header(folder, seed), "netlist": netlist, "dir": folder,
                    "temp": 27.0}
        macro = spice.Macro(settings, "mismatch")
        jobs = [dict(name=f"run{index}", saves=("v(vref)",), code=code, stop_s=1.2e-3)
                for index, code in enumerate((16, 24, 16))]
        first, _, again = (spice.held_at(columns, 1.2e-3) for columns in macro.run_all(jobs))
        assert again == pytest.approx(first, abs=1e-9)
        assert abs(first - standin()) > 1e-5
        readings[seed] = first
    assert abs(readings[3] - readings[4]) > 1e-5


@pytest.mark.parametrize("line, benign", [
    ("Error: time reversal (0.000550012812->0.0005500120013) in Icarus Shim VPI!", True),
    ("Error: time reversal (0.00055002->0.00055) in Icarus Shim VPI!", False),
    ("Error: no such vector v(x)", False),
])
def test_only_a_short_cosim_reversal_is_benign(line, benign):
    assert spice.benign_reversal(line) is benign


def test_figures_are_parsed():
    lines = ["vref_v = 1.17", "noise", "v(vref) = -2.5e-3", "code = 16", "x = 1.2.3"]
    assert spice.figures(lines) == {"vref_v": 1.17, "v(vref)": -2.5e-3, "code": 16.0}


# FAILURES

def test_unknown_vector_fails(settings):
    macro = spice.Macro(settings, "test")
    with pytest.raises(spice.SpiceError):
        macro.run("unknown", ("v(no_such_node)",), stop_s=0.1e-3)


def test_run_at_a_stated_temperature_is_checked(tmp_path):
    deck = "t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrdata d.txt v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="TEMP"):
        spice.run_deck(tmp_path, deck, "d.txt", temp=70)


def test_run_that_stops_early_fails():
    time = np.linspace(0, 0.5e-3, 501)
    with pytest.raises(spice.SpiceError, match="stopped"):
        spice.held_at({"time": time, "v(vref)": np.full(501, 1.17)}, 1.2e-3)
    with pytest.raises(spice.SpiceError, match="v\\(vref\\)"):
        spice.held_at({"time": time}, 0.5e-3)


def test_held_value_is_the_last_window():
    time = np.linspace(0, 1.2e-3, 1201)
    vref = np.where(time > 1.17e-3, 1.18, 1.17)
    assert spice.held_at({"time": time, "v(vref)": vref}, 1.2e-3) == pytest.approx(1.18, abs=1e-5)


def test_transient_without_solution_fails(settings):
    # Two sources fight on one node, so the transient has no initial point.
    with open(settings["netlist"], "a") as stream:
        stream.write("Vfight1 fight 0 1\nVfight2 fight 0 2\n")
    macro = spice.Macro(settings, "fight")
    with pytest.raises(spice.SpiceError):
        short_run(macro, "fight")


def test_deck_without_the_macro_fails(settings):
    settings["netlist"].write_text("* nothing\n")
    with pytest.raises(spice.SpiceError):
        short_run(spice.Macro(settings, "empty"), "empty")


def test_missing_program_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot start"):
        spice.run_deck(tmp_path, "t\n.end\n", "d.txt", program="no-such-ngspice")


@pytest.mark.parametrize("text", ["", "time v(vref)\n", "time v(vref)\n0 1.17\n1e-3 garbled\n",
                                  "time v(vref)\n0 1.17 3\n"])
def test_bad_data_file_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path)


def test_absent_data_file_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_wrdata(tmp_path / "absent.txt")


# COMMAND BENCHES ON THE STAND-IN

ROOT = Path(__file__).resolve().parents[1]


def run_bench(name, settings, **changes):
    environment = dict(os.environ)
    values = {"HEADER": settings["header"], "NETLIST": settings["netlist"], "DIR": settings["dir"],
              "CORNER": "tt", "VDD": "2.8", "TEMP": "27", "VDD18": "1.8", "SEED": ""}
    values.update(changes)
    environment.update({f"SIGNOFF_{key}": str(value) for key, value in values.items()})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, check=False)
    return result.returncode, spice.figures(result.stdout.splitlines()), result.stderr


def test_fixed_bench_known_answer(settings):
    code, found, errors = run_bench("fixed", settings)
    assert code == 0, errors
    # 20 us through 66.7 MOhm onto about 11 pF, and 0.50 pA of leakage over 10 ms
    assert found["track_pct"] == pytest.approx(2.7, abs=0.3)
    assert found["pedestal_uv"] == pytest.approx(-1.176 / 2.34e12 * 10e-3 / 11e-12 * 1e6, rel=0.1)
    assert found["fixed_point_mv"] == pytest.approx(-1.176 / 2.34e12 * 10e-3 * 66.7e6 / 20e-6 * 1e3,
                                                    rel=0.03)
    assert found["vref_service_v"] - found["vref_first_v"] == pytest.approx(
        found["fixed_point_mv"] * 1e-3, abs=0.3e-3)


def test_trim_bench_on_standin(settings):
    code, found, errors = run_bench("trim", settings)
    assert code == 0, errors
    assert found["code"] == 15
    assert found["vref_untrimmed_v"] == pytest.approx(1.1759, abs=0.2e-3)
    assert found["vref_first_v"] / found["vref_untrimmed_v"] == pytest.approx(0.996, abs=2e-5)
    # in service the stand-in settles 16.8 mV under its core, out of the window
    assert found["vref_trimmed_v"] - found["vref_first_v"] == pytest.approx(-16.8e-3, rel=0.05)
    assert found["in_window"] == 0


def test_bench_with_garbled_corner_fails(settings):
    code, found, _ = run_bench("line", settings, VDD="2.8V")
    assert code != 0 and found == {}


def test_bench_without_netlist_fails(settings):
    code, found, _ = run_bench("tc", settings, NETLIST=settings["dir"] / "absent.spice")
    assert code != 0 and found == {}


def test_bench_with_failing_run_prints_nothing(settings):
    with open(settings["netlist"], "a") as stream:
        stream.write("Vfight1 fight 0 1\nVfight2 fight 0 2\n")
    code, found, errors = run_bench("fixed", settings)
    assert code != 0 and found == {}


# SEQUENCER VIEW
GATES_LINE = '.include "/somewhere/build/seq/skaref_seq.spice"'


def test_cosim_replaces_the_gate_include(tmp_path):
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / "skaref_seq_cosim.spice").write_text("* view\n")
    text = f'.include "/x/cells/skaref_core.spice"\n{GATES_LINE}\n'
    swapped = spice.cosim_netlist(text, tmp_path).splitlines()
    assert swapped[0] == '.include "/x/cells/skaref_core.spice"'
    assert swapped[1] == f'.include "{(tmp_path / spice.SEQUENCER_COSIM).resolve()}"'
    assert len(swapped) == 2


def test_cosim_without_its_view_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="make netlist"):
        spice.cosim_netlist(GATES_LINE + "\n", tmp_path)


def test_cosim_with_two_gate_includes_fails(tmp_path):
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / "skaref_seq_cosim.spice").write_text("* view\n")
    with pytest.raises(spice.SpiceError, match="2 includes"):
        spice.cosim_netlist(f"{GATES_LINE}\n{GATES_LINE}\n", tmp_path)


def test_cosim_with_a_sequencer_defined_otherwise_fails(tmp_path):
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / "skaref_seq_cosim.spice").write_text("* view\n")
    with pytest.raises(spice.SpiceError, match="0 includes"):
        spice.cosim_netlist(".subckt skaref_seq clk en\n.ends\n", tmp_path)


def test_views_of_each_cycle():
    assert spice.cycle_view(spice.SEQUENCER_GATES, 500) == Path(spice.SEQUENCER_GATES)
    assert spice.cycle_view(spice.SEQUENCER_GATES, 100) == Path("build/seq/cycle100/skaref_seq.spice")


def test_a_cycle_without_views_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="make netlist"):
        spice.Macro(fresh_settings(tmp_path), "gates", cosim=False, cycle=150)


def test_gates_of_the_shorter_cycle_replace_the_product_gates(tmp_path):
    settings = fresh_settings(tmp_path)
    macro = spice.Macro(settings, "gates", cosim=False, cycle=spice.GATE_CYCLE)
    assert not macro.cosim
    text = macro.netlist.read_text()
    assert str((ROOT / "build/seq/cycle100/skaref_seq.spice").resolve()) in text
    assert f'"{(ROOT / spice.SEQUENCER_GATES).resolve()}"' not in text
    product = spice.Macro(settings, "gates", cosim=False)
    assert product.netlist == settings["netlist"]


def test_clock_has_every_edge():
    text = spice.clock_source(100e-6)
    values = text.replace("+", " ").replace("(", " ").replace(")", " ").split()[4:]
    times = [float(value) for value in values[0::2]]
    assert times == sorted(times)
    rising = [t for t, level in zip(times, values[1::2]) if level == "{vdd18}"][0::2]
    assert rising == pytest.approx([10.02e-6 + k * 20e-6 for k in range(5)], abs=1e-12)


def fresh_settings(folder, seed=None):
    """The stand-in behind a netlist that also names the sequencer's gates, as signoff's does."""
    netlist = folder / "cells.spice"
    netlist.write_text(f'.include "{STANDIN.resolve()}"\n'
                       f'.include "{(ROOT / spice.SEQUENCER_GATES).resolve()}"\n')
    return {"header": write_header(folder, seed), "netlist": netlist, "dir": folder, "temp": 27.0}


def test_cosim_runs_keep_the_draw(tmp_path):
    readings = {}
    for seed in (3, 4):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        macro = spice.Macro(fresh_settings(folder, seed), "fresh")
        assert macro.cosim
        first = short_run(macro, "first")
        higher = short_run(macro, "higher", code=20)
        again = short_run(macro, "again")
        assert (folder / "again" / spice.COSIM_IMAGE).exists()
        assert again == pytest.approx(first, abs=1e-9)
        assert higher / first == pytest.approx(1.016, abs=2e-6)
        readings[seed] = first
    assert abs(readings[3] - readings[4]) > 1e-5


# MACHINE-WIDE SLOTS

def test_a_run_waits_for_a_free_core(tmp_path, monkeypatch):
    counts = iter([spice.CORES, spice.CORES + 3, spice.CORES - 1])
    calls = []

    def busy():
        calls.append(1)
        return next(counts)

    monkeypatch.setattr(spice, "ngspice_count", busy)
    monkeypatch.setattr(spice, "SLOT_POLL_S", 0.01)
    monkeypatch.setattr(spice, "SLOT_LOCK", tmp_path / "slots.lock")
    process = spice.start_in_slot(["true"], tmp_path, "ngspice")
    process.communicate()
    assert len(calls) == 3 and process.returncode == 0


def test_a_running_ngspice_is_seen(tmp_path):
    (tmp_path / "wait.sp").write_text("wait\nV1 a 0 1\nR1 a 0 1\n.control\nshell sleep 2\n"
                                      "quit\n.endc\n.end\n")
    process = subprocess.Popen(["ngspice", "-b", "wait.sp"], cwd=tmp_path,
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        deadline = time.monotonic() + 1.5
        while process.pid not in spice.ngspice_pids() and time.monotonic() < deadline:
            time.sleep(0.05)
        assert process.pid in spice.ngspice_pids()
    finally:
        process.wait()


# EA OFFSET CASES
TOP = """* top
XCORE vbat vss on_h pg tail va vb vcore top skaref_core
XEA vbat vss va vb tail pbias pg on_l start skaref_ea
.ends skaref
"""


def test_ea_offset_goes_in_series_with_va():
    text = spice.ea_offset_top(TOP, -4.62e-3)
    assert "Vea_offset va_offset va -0.00462\n" in text
    assert "XEA vbat vss va_offset vb tail pbias pg on_l start skaref_ea\n" in text
    assert "XCORE vbat vss on_h pg tail va vb vcore top skaref_core\n" in text
    assert text.index("Vea_offset") < text.index("XEA")


@pytest.mark.parametrize("text", [
    TOP.replace("XEA vbat vss va vb", "XEA vbat vss vb va"),
    TOP.replace("XEA", "XAMP"),
    TOP + "XEA vbat vss va vb tail pbias pg on_l start skaref_ea\n",
])
def test_ea_offset_needs_exactly_one_ea_at_va(text):
    with pytest.raises(spice.SpiceError, match="EA instances"):
        spice.ea_offset_top(text, 1e-3)


def test_ea_offset_in_a_netlist_with_its_own_top_fails(settings):
    code, found, errors = run_bench("trim_reach", settings)
    assert code != 0 and found == {}
    assert "no EA offset" in errors
