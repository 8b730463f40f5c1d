import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import timestep_study  # noqa: E402


def test_chain_variant_sets_the_step():
    deck = "title\n.control\ntran 1n 46.5u\nmeas tran x find v(a) at=1u\n.endc\n"
    text = timestep_study.chain_variant(deck, "2n")
    assert "tran 2n 46.5u\n" in text
    assert "tran 1n" not in text


@pytest.mark.parametrize("deck", ["title\n.endc\n", "tran 1n 4u\ntran 1n 5u\n"])
def test_chain_variant_needs_one_transient(deck):
    with pytest.raises(SystemExit):
        timestep_study.chain_variant(deck, "2n")


def test_chain_figures_keeps_every_value_in_order():
    log = "noise\nbaseline_counts = 3\nstep_counts = 12\nstep_counts = 14.5\nidd_test_ma = 0.91\n"
    figures = timestep_study.chain_figures(log)
    assert figures["step_counts"] == [12.0, 14.5]
    assert figures["baseline_counts"] == [3.0]
    assert figures["idd_test_ma"] == [0.91]


@pytest.mark.parametrize("log", ["", "baseline_counts = 3\nidd_test_ma = 0.9\n", "step_counts = x\n"])
def test_chain_figures_missing_or_garbled(log):
    with pytest.raises((SystemExit, ValueError)):
        timestep_study.chain_figures(log)
