import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("bench_cpu", Path(__file__).resolve().parent.parent / "scripts" / "bench_cpu.py")
bench_cpu = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_cpu)


def stat_line(comm, parent, user, system, start):
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 6 + [str(start), "0"]
    return f"4242 ({comm}) " + " ".join(fields)


def test_stat_line_known_answer():
    ticks = bench_cpu.TICKS
    parent, start, cpu = bench_cpu.parse_stat(stat_line("ngspice (x) y", 99, 3 * ticks, ticks, 777))
    assert (parent, start) == (99, 777)
    assert cpu == pytest.approx(4.0)


@pytest.mark.parametrize("text", ["", "4242 ngspice S 1 2 3", stat_line("a", 1, 2, 3, 4).replace(" 2 3 ", " 2 x "),
                                  "4242 (ngspice) S 1 2"])
def test_garbled_stat_line_fails(text):
    with pytest.raises(bench_cpu.SampleError):
        bench_cpu.parse_stat(text)


def test_bench_of_a_run_folder(tmp_path):
    folder = tmp_path / "build/signoff/serstep10/spec/chain/tt"
    assert bench_cpu.bench_of(folder, tmp_path) == ("serstep10", "chain")
    assert bench_cpu.bench_of(tmp_path / "build/signoff/serstep10", tmp_path) is None
    assert bench_cpu.bench_of(tmp_path / "elsewhere/a/b/c", tmp_path) is None


def test_children_and_signoff_dir_take_their_bench(tmp_path):
    run = str(tmp_path / "build/signoff/serstep/spec/trim/tt")
    root = str(tmp_path)
    processes = {
        10: (1, 5, 1.0, root, None),
        11: (10, 6, 2.0, run, None),
        12: (11, 7, 3.0, root, None),
        13: (10, 8, 4.0, root, str(tmp_path / "build/signoff/serstep10/spec/noise/ff")),
    }
    owner = bench_cpu.attribute(processes, tmp_path, {})
    assert owner[10] is None
    assert owner[11] == ("serstep", "trim")
    assert owner[12] == ("serstep", "trim")
    assert owner[13] == ("serstep10", "noise")


@pytest.mark.parametrize("first, second", [(5.0, 9.0), (9.0, 5.0)])
def test_table_puts_the_costliest_first(first, second):
    totals = {("serstep", "a"): first, ("serstep", "b"): second}
    lines = bench_cpu.table_lines(totals, {("serstep", "a"): 1, ("serstep", "b"): 2})
    costly = "a" if first > second else "b"
    assert lines[0].split()[1] == costly
    assert lines[-1] == "total 14.0 3"


def test_sample_refuses_a_folder_that_is_not_the_project(tmp_path):
    with pytest.raises(SystemExit):
        bench_cpu.main(["bench_cpu.py", "sample", str(tmp_path), str(tmp_path / "table.txt")])
