import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

FREQUENCY = np.logspace(0, 10, 101)
POINTS = 200001


def band(low, high, level=1.0):
    return np.where((FREQUENCY >= low) & (FREQUENCY <= high), level, level * 1e-12)


def write_raw(path, names, values, points=None):
    points = values.shape[0] if points is None else points
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


# count windows

def test_white_noise_in_the_up_gates():
    # two up gates of T: the charge variance of white noise S (one-sided) is S T
    zero = np.zeros_like(FREQUENCY)
    variance = noise.gate_variance(FREQUENCY, band(1, 1e9), zero, zero, POINTS)
    assert variance == pytest.approx(noise.GATE, rel=0.01)


def test_white_noise_in_both_gates_adds():
    level = band(1, 1e9)
    variance = noise.gate_variance(FREQUENCY, level, level, level, POINTS)
    assert variance == pytest.approx(2 * noise.GATE, rel=0.01)


def test_slow_noise_cancels_between_gates():
    slow = band(1, 100)
    cancelled = noise.gate_variance(FREQUENCY, slow, slow, slow, POINTS)
    one_phase = noise.gate_variance(FREQUENCY, slow, 0 * slow, 0 * slow, POINTS)
    # one phase alone: two up gates of T carry the slow noise in full
    assert one_phase == pytest.approx(100 * (2 * noise.GATE) ** 2, rel=0.02)
    assert cancelled < 1e-4 * one_phase


def test_held_sample_of_white_noise():
    # two independent samples, each held for one gate
    variance = noise.held_variance(FREQUENCY, band(1e6, 1e8), POINTS)
    assert variance == pytest.approx(2 * noise.GATE ** 2 * (1e8 - 1e6), rel=0.01)


def test_slow_held_noise_adds_in_phase():
    variance = noise.held_variance(FREQUENCY, band(1, 100), POINTS)
    assert variance == pytest.approx(100 * (2 * noise.GATE) ** 2, rel=0.02)


def test_band_rms():
    assert noise.band_rms(FREQUENCY, np.sqrt(band(1e3, 1e7)), 1e5, POINTS) == pytest.approx(np.sqrt(1e7 - 1e5), rel=0.01)


# ring

def test_ring_slew_of_a_sine():
    time = np.arange(0, 2e-6, 0.1e-9)
    plus = 0.4 + 0.4 * np.sin(2 * np.pi * 10e6 * time)
    minus = 0.4 - 0.4 * np.sin(2 * np.pi * 10e6 * time)
    slew = noise.ring_timing(time, plus, minus, 0.2e-6, 1.8e-6)
    assert slew == pytest.approx(0.8 * 2 * np.pi * 10e6, rel=0.01)


def test_ring_without_transitions_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(noise.BenchError):
        noise.ring_timing(time, time * 0 + 0.5, time * 0, 0, 1e-6)


def test_frequency_between_edges():
    edges = np.arange(0, 3e-6, 1 / 15e6)
    assert noise.frequency_between(edges, 1e-6, 2e-6) == pytest.approx(15e6, rel=1e-9)
    with pytest.raises(noise.BenchError):
        noise.frequency_between(edges, 1e-6, 1.3e-6)


def test_gate_jitter_is_a_random_walk():
    # 10 MHz, 4 stages and 4 us: 320 transitions of 10 ps each
    counts = noise.gate_jitter_counts(10e6, 10e-12, 4e-6, 4)
    assert counts == pytest.approx(10e6 * 10e-12 * np.sqrt(320), rel=1e-9)
    assert noise.gate_jitter_counts(10e6, 10e-12, 16e-6, 4) == pytest.approx(2 * counts, rel=1e-9)


def test_quantisation_of_eight_edges():
    assert noise.quantisation_counts(8) == pytest.approx(0.8165, abs=1e-4)


# raw files and spectra

ELEMENTS = ["onoise.m.xsd.x38.msky130_fd_pr__nfet_01v8_lvt", "onoise.m.xsd.x38.msky130_fd_pr__nfet_01v8_lvt.id",
            "onoise.m.xref.xdiode.msky130_fd_pr__nfet_01v8", "onoise_rref", "onoise_rref_thermal"]


def noise_raw(path, first, second, total=None):
    frequency = np.array([1.0, 10.0, 100.0])
    total = np.hypot(first, second) if total is None else total
    gain = np.array([1e3, 1e3, 5e2])
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + ELEMENTS
    values = np.column_stack([frequency, total / gain, total, first, first, second, 0 * first, 0 * first])
    write_raw(path, names, values)
    return gain


def test_spectra_are_referred_to_the_input(tmp_path):
    first = np.array([3e-6, 2e-6, 1e-6])
    second = np.array([4e-6, 1e-6, 1e-6])
    gain = noise_raw(tmp_path / "a.raw", first, second)
    frequency, elements, returned = noise.spectra(tmp_path / "a.raw")
    assert np.allclose(returned, gain)
    assert set(elements) == {"m.xsd.x38.msky130_fd_pr__nfet_01v8_lvt", "m.xref.xdiode.msky130_fd_pr__nfet_01v8", "rref"}
    assert np.allclose(elements["m.xref.xdiode.msky130_fd_pr__nfet_01v8"], (second / gain) ** 2)


def test_spectra_missing_an_element_fail(tmp_path):
    first = np.array([3e-6, 2e-6, 1e-6])
    noise_raw(tmp_path / "a.raw", first, first, total=3 * first)
    with pytest.raises(noise.BenchError, match="add up"):
        noise.spectra(tmp_path / "a.raw")


def test_truncated_raw_fails(tmp_path):
    first = np.array([3e-6, 2e-6, 1e-6])
    noise_raw(tmp_path / "a.raw", first, first)
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-5])
    with pytest.raises(noise.BenchError):
        noise.read_raw(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_bytes(data.replace(b"Binary:", b"Ascii:"))
    with pytest.raises(noise.BenchError):
        noise.read_raw(tmp_path / "c.raw")


def test_non_finite_noise_fails(tmp_path):
    first = np.array([3e-6, np.nan, 1e-6])
    noise_raw(tmp_path / "a.raw", first, first)
    with pytest.raises(noise.BenchError):
        noise.read_raw(tmp_path / "a.raw")


def test_blocks():
    memory = {"x38"}
    assert noise.block_of("m.xsd.x38.msky130_fd_pr__nfet_01v8_lvt", memory) == "m1"
    assert noise.block_of("m.xsd.x19.msky130_fd_pr__nfet_01v8_lvt", memory) == "sd"
    assert noise.block_of("m.xarray.xseg7.xsrc.msky130_fd_pr__pfet_01v8", memory) == "array"
    assert noise.block_of("r.xload.rbody", memory) == "bench"
    assert noise.block_of("rref", memory) == "bench"


# netlists

FLAT = """.subckt serstep_sd vdd vss vbp vbc iin s1 s2 be0 be1 sten iico
X38 m1d g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=3 nf=4
X19 iin s1 g1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X14 g1 vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw1 g1 vss 1e-15
.ends
.subckt serstep_ico vdd vss iico sten cko
X13 o1p o4m xs1_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X25 xs1_tail o4p o1m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X2 cout o4m ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
Cw72 o1p o4m 7e-16
.ends
"""

HIERARCHICAL = """.subckt serstep_ico vdd vss iico sten cko
xs1 vdd vss iico vcn o4p o4m o1p o1m serstep_ico_stage
xs4 vdd vss iico vcn o3p o3m o4m o4p serstep_ico_stage
xcm cout o4m ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends
"""


def test_memory_device_and_capacitor():
    assert noise.memory_devices(FLAT) == [("x38", "sky130_fd_pr__nfet_01v8_lvt")]
    assert noise.memory_capacitors(FLAT) == ["x14"]


def test_flat_ring_is_opened_at_the_first_pair_only():
    text = noise.open_ring(FLAT)
    lines = text.splitlines()
    assert lines[0] == ".subckt serstep_ico_open vdd vss iico sten cko ring_p ring_m"
    assert "X13 o1p ring_m xs1_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15" in lines
    assert "X25 xs1_tail ring_p o1m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15" in lines
    assert "X2 cout o4m ctail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15" in lines
    assert "Cw72 o1p o4m 7e-16" in lines


def test_hierarchical_ring_is_opened():
    lines = noise.open_ring(HIERARCHICAL).splitlines()
    assert "xs1 vdd vss iico vcn ring_p ring_m o1p o1m serstep_ico_stage" in lines
    assert "xs4 vdd vss iico vcn o3p o3m o4m o4p serstep_ico_stage" in lines


def test_netlist_without_the_blocks_fails():
    with pytest.raises(noise.BenchError):
        noise.open_ring(FLAT.replace("o4m xs1_tail", "o3m xs1_tail"))
    with pytest.raises(noise.BenchError):
        noise.memory_devices(HIERARCHICAL)
    with pytest.raises(noise.BenchError):
        noise.memory_capacitors(FLAT.replace("X14 g1", "X14 g2"))
