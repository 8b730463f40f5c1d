import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cycles_study", ROOT / "scripts" / "cycles_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)


def test_sample_settings_from_the_count_file(tmp_path):
    (tmp_path / "model_counts.txt").write_text("# serstep self-test counts\n# model, corner tt, seed 17, trim code 15\n")
    assert study.sample_settings(tmp_path) == (17, 15)


@pytest.mark.parametrize("line", ["# model, corner tt, seed ?, trim code 15", "# model, corner tt, trim code 15", ""])
def test_sample_settings_garbled_fails(tmp_path, line):
    (tmp_path / "model_counts.txt").write_text(f"# serstep self-test counts\n{line}\n")
    with pytest.raises(study.StudyError):
        study.sample_settings(tmp_path)


def test_worst_in_either_order():
    rows = [(0.05, 0.20), (0.09, 0.11)]
    assert study.worst(rows) == ((0.09, 1), (0.20, 0))
    assert study.worst(rows[::-1]) == ((0.09, 0), (0.20, 1))


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.worst([])


def test_run_folder_without_samples_fails(tmp_path):
    with pytest.raises(study.StudyError):
        study.samples(tmp_path)
