import pytest

from serstep import decks


def test_pwl_steps_with_edges():
    lines = decks.pwl("s1", "s1", [(0.5, 1), (0.7, 1), (1.25, 0)])
    assert lines == [
        "vs1 s1_source 0 pwl(0 0 0.5000u {0*vdd} 0.50020u {1*vdd} 1.2500u {1*vdd} 1.25020u {0*vdd})",
        "rs1 s1_source s1 1k",
    ]


def test_pwl_from_a_high_level():
    source, _ = decks.pwl("t3", "t3", [(0.2, 0), (2.9, 1)], initial=1)
    assert source == "vt3 t3_source 0 pwl(0 {1*vdd} 0.2000u {1*vdd} 0.20020u {0*vdd} 2.9000u {0*vdd} 2.90020u {1*vdd})"
    constant, _ = decks.pwl("b0", "b0", [(1.0, 1)], initial=1)
    assert constant == "vb0 b0_source 0 pwl(0 {1*vdd})"


def test_common_lines_include_order():
    env = {"HEADER": "/run/header.spice", "NETLIST": "/run/cells.spice"}
    lines = decks.common_lines(env, "/root/cells/serstep_core.spice")
    assert lines[:3] == [".include /run/header.spice", ".include /run/cells.spice",
                         ".include /root/cells/serstep_core.spice"]
    assert "iref vdd iref 10u" in lines
    assert "rtrimhigh vdd trimhigh 1k" in lines
    assert not any(line.startswith(".include") for line in decks.common_lines(env)[2:])


def test_core_line_ports():
    controls = [f"t{k}" for k in range(15)] + [f"b{k}" for k in range(4)]
    controls += ["tm", "s1", "s2", "be0", "be1", "sten"]
    words = decks.core_line(controls).split()
    assert words[0] == "xcore" and words[-1] == "serstep_core"
    assert len(words) == 1 + 9 + 25 + 3 + 1
    assert words[10:12] == ["t0", "t1"] and words[-4:-1] == ["outp", "outn", "cko"]
    assert decks.core_line(controls, "serstep_core_planted").endswith(" serstep_core_planted")


RTL = """
  localparam int GATE_CLOCKS = 40;
  localparam int EXIT_CLOCKS = 20;
  localparam int EXIT_CLOCKS_MAX = 30;
  // localparam int EXIT_CLOCKS = 10;
  timer <= 6'(EXIT_CLOCKS - 1);
"""


def test_parameter_reads_the_one_line():
    assert decks.parameter(RTL, "EXIT_CLOCKS") == 20
    assert decks.parameter(RTL, "GATE_CLOCKS") == 40


def test_parameter_reads_a_header_default():
    header = "module m #(\n    parameter int EXIT_CLOCKS = 100,\n    parameter int GATE_CLOCKS = 40\n) ();\n"
    assert decks.parameter(header, "EXIT_CLOCKS") == 100
    assert decks.parameter(header, "GATE_CLOCKS") == 40
    with pytest.raises(decks.DeckError):
        decks.parameter(header + "  localparam int EXIT_CLOCKS = 20;\n", "EXIT_CLOCKS")


def test_parameter_of_the_logic():
    with open("rtl/serstep_logic.sv") as handle:
        assert decks.parameter(handle.read(), "EXIT_CLOCKS") == 20
    with open("rtl/serstep10_logic.sv") as handle:
        assert decks.parameter(handle.read(), "EXIT_CLOCKS") == 60


@pytest.mark.parametrize("text", [
    "",
    RTL.replace("EXIT_CLOCKS = 20", "EXIT_TICKS = 20"),
    RTL + "  localparam int EXIT_CLOCKS = 25;\n",
    RTL.replace("EXIT_CLOCKS = 20;", "EXIT_CLOCKS = 2O;"),
    RTL.replace("EXIT_CLOCKS = 20;", "EXIT_CLOCKS = WARMUP_CLOCKS;"),
])
def test_parameter_missing_repeated_or_garbled(text):
    with pytest.raises(decks.DeckError):
        decks.parameter(text, "EXIT_CLOCKS")
