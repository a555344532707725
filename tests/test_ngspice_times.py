import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "ngspice_times.py"


def load():
    spec = importlib.util.spec_from_file_location("ngspice_times", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_runs_are_summed_by_bench_and_point():
    times = load()
    records = [
        {"folder": "/x/build/signoff/skaref/spec/tc/slow/service_0_up", "first": 10, "last": 70,
         "cpu": 55.0},
        {"folder": "/x/build/signoff/skaref/spec/tc/slow/service_0_down", "first": 12, "last": 90,
         "cpu": 61.5},
        {"folder": "/x/build/signoff/skaref/spec/tc/fast/reading", "first": 5, "last": 9,
         "cpu": 3.0},
        {"folder": "/tmp/elsewhere", "first": 0, "last": 2, "cpu": 1.0},
        {"folder": "/x/build/signoff/skaref/faults/core_r0_length/run/spec/core/tt",
         "first": 400, "last": 401, "cpu": 0.5},
    ]
    rows = {(row["bench"], row["point"]): row for row in times.summary(records)}
    assert rows[("tc", "slow")] == {"bench": "tc", "point": "slow", "runs": 2, "cpu_s": 116.5,
                                    "wall_s": 80}
    assert rows[("tc", "fast")]["cpu_s"] == pytest.approx(3.0)
    assert rows[("other", "/tmp/elsewhere")]["runs"] == 1
    assert rows[("faults/core", "tt")]["cpu_s"] == pytest.approx(0.5)


def test_table_adds_the_points_of_a_corner():
    times = load()
    rows = [
        {"bench": "fixed", "point": "tt_temp_0_vdd_2.2", "runs": 2, "cpu_s": 60.0, "wall_s": 40},
        {"bench": "fixed", "point": "tt_temp_70_vdd_3.2", "runs": 2, "cpu_s": 90.0, "wall_s": 50},
        {"bench": "fixed", "point": "fast_temp_0_vdd_2.2", "runs": 2, "cpu_s": 30.0, "wall_s": 20},
        {"bench": "other", "point": "/tmp/x", "runs": 1, "cpu_s": 1.0, "wall_s": 1},
    ]
    lines = times.corner_table(rows)
    assert lines[2:] == ["| fixed | tt | 4 | 2.5 | 0.8 |", "| fixed | fast | 2 | 0.5 | 0.3 |"]


def test_a_live_process_is_read(tmp_path):
    times = load()
    runs = {}
    times.sample(runs, 0.0)
    assert all(record["cpu"] >= 0 for record in runs.values())
