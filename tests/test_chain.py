import pytest

from serstep import chain

HEADER = """module serstep10_logic #(
    parameter int CYCLES = 16,
    parameter int WARMUP_CLOCKS = 100,
    parameter int BIAS_WAIT_CLOCKS = 40,
    parameter int SETTLE_CLOCKS = 10,
    parameter int GATE_CLOCKS = 40,
    parameter int EXIT_CLOCKS = 70,
    parameter int READ_TIMEOUT_CLOCKS = 20
) (
"""


def test_parameters_read_from_the_header():
    clocks = chain.timing(HEADER)
    assert clocks == {"WARMUP_CLOCKS": 100, "BIAS_WAIT_CLOCKS": 40, "SETTLE_CLOCKS": 10,
                      "GATE_CLOCKS": 40, "EXIT_CLOCKS": 70}


@pytest.mark.parametrize("text", [
    HEADER.replace("parameter int EXIT_CLOCKS = 70,", ""),
    HEADER + "    parameter int EXIT_CLOCKS = 71,\n",
    HEADER.replace("EXIT_CLOCKS = 70", "EXIT_CLOCKS = 7O"),
])
def test_missing_repeated_or_garbled_parameter_fails(text):
    with pytest.raises(chain.ChainError):
        chain.timing(text)


def test_run_length_counts_the_bias_wait_only_on_a_change():
    clocks = chain.timing(HEADER)
    cycle = 10 + 40 + 2 + 10 + 40 + chain.READ_CLOCKS
    assert chain.run_clocks([0], clocks) == 3 + 100 + cycle + 70
    assert chain.run_clocks([0, 1], clocks) == 3 + 100 + cycle + 1 + 40 + cycle + 70
    assert chain.run_clocks([1, 1], clocks) == 3 + 100 + cycle + 1 + cycle + 70
    longer = dict(clocks, BIAS_WAIT_CLOCKS=150)
    assert chain.run_clocks([1], longer) == 3 + 150 + cycle + 70


def test_schedule_reads_after_each_done_and_in_order():
    times = chain.schedule(chain.timing(HEADER), 15)
    assert times["thermo_measurement"] == 21
    assert times["first_done"] == pytest.approx(1.0 + chain.run_clocks([0, 1], chain.timing(HEADER)) * 0.1)
    order = ["first_start", "first_gates", "first_done", "base_read", "select_b0", "b0_read",
             "second_range", "second_start", "second_done", "step_read", "stop"]
    values = [times[name] for name in order]
    assert values == sorted(values) and len(set(values)) == len(values)


def test_select_and_range_pins_carry_the_thermometer_index():
    times = chain.schedule(chain.timing(HEADER), 15)
    lines = chain.stimulus(times)
    text = "\n".join(lines)
    # 21 is 010101: bits 0, 2 and 4 rise for the second run, bits 1, 3 and 5 stay low
    for bit in (0, 2, 4):
        assert f"vfirst{bit} first{bit}_source 0 pwl(" in text
    for bit in (1, 3, 5):
        assert f"vfirst{bit} first{bit}_source 0 0" in lines
        assert f"vsel{bit} sel{bit}_source 0 0" in lines
    # last starts at 1 (measurements 0 to 1) and stays high for index 21
    assert "vlast0 last0_source 0 {vccd}" in lines
    assert "vlast1 last1_source 0 0" in lines


def test_result_reads_signed():
    lines = chain.result_expression(13)
    assert lines[0].startswith("bresult result 0 v = (v(r12) > {vccd/2} ? -4096 : 0)")
    assert lines[1] == "+ + (v(r11) > {vccd/2} ? 2048 : 0)"
    assert lines[-1] == "+ + (v(r0) > {vccd/2} ? 1 : 0)"
    assert len(lines) == 13


def test_pwl_levels_and_initial_state():
    assert chain.pwl("a", "a", [(1.0, 1), (2.0, 0)], "{vccd}") == [
        "va a_source 0 pwl(0 0 1.0000u 0 1.00020u {vccd} 2.0000u {vccd} 2.00020u 0)", "ra a_source a 1k"]
    assert chain.pwl("b", "b", [(1.0, 1)], "{vccd}", initial=1)[0] == "vb b_source 0 {vccd}"


def test_logic_copied_under_a_lower_case_relative_name(tmp_path):
    source = tmp_path / "Build" / "Logic.vvp"
    source.parent.mkdir()
    source.write_bytes(b"#! vvp\n")
    run = tmp_path / "RunFolder"
    run.mkdir()
    name = chain.local_logic(source, run)
    assert name == name.lower() and name.startswith("./")
    assert (run / name).read_bytes() == b"#! vvp\n"
    assert f'sim_args=["{name}"]' in chain.logic_lines(name, [15])[0]


def test_missing_logic_fails(tmp_path):
    with pytest.raises(chain.ChainError):
        chain.local_logic(tmp_path / "absent.vvp", tmp_path)
