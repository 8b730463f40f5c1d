import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from serstep import chain  # noqa: E402
from serstep.planted import TEN_BIT, PlantError, planted_array, planted_core  # noqa: E402
from serstep.spice import SpiceError, environment, need, simulate  # noqa: E402

ROOT = Path.cwd()
VVP = ROOT / "build/logic/serstep10_logic_cosim.vvp"
THERMO_STEP = 15


def merged_copy(env, directory):
    """Array and core copies in which the 30 thermometer segments that never switch are one."""
    static = [k for k in range(chain.THERMO) if k != THERMO_STEP]
    array, array_name = planted_array(Path(env["NETLIST"]).read_text(), {}, "chain", static, TEN_BIT)
    core, core_name = planted_core((ROOT / "cells/serstep10_core.spice").read_text(), array_name, "chain",
                                   TEN_BIT)
    path = directory / "chain_copy.spice"
    path.write_text(array + "\n" + core)
    return path, core_name, static[0]


def deck(env, copy, core_name, static_line, times, logic):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    used = sorted({THERMO_STEP, static_line})
    thermo_pins = [f"t{k}" if k in used else "low" for k in range(chain.THERMO)]
    lines = [
        f"Serstep 10-bit whole circuit, self-test measurements base and b0, then t{THERMO_STEP}, one cycle each",
        f".include {env['HEADER']}",
        f".include {kit}",
        f".include {env['NETLIST']}",
        f".include {copy}",
        "",
        "* supplies, reference and static pins",
        "vdd vdd 0 {vdd}",
        "vccd vccd 0 {vccd}",
        "iref vdd iref 10u",
        "rref vdd iref 100meg",
        "cref iref 0 1p",
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        "vtrimlow trim_low 0 0",
        "rtrimlow trim_low trimlow 1k",
        "vtrimhigh trim_high 0 {vdd}",
        "rtrimhigh trim_high trimhigh 1k",
        "",
        "* clock, reset, one cycle a measurement",
        "vclk clk_source 0 pulse(0 {vccd} 50n 0.2n 0.2n 49.8n 100n)",
        "rclk clk_source clk 100",
        "vrst rst_source 0 pwl(0 {vccd} 50n {vccd} 50.2n 0 350n 0 350.2n {vccd})",
        "rrst rst_source rst_n 100",
        "rcycles vccd cycles 1k",
        "rlow low 0 1k",
        "",
        "* start, range and result select",
        *chain.stimulus(times),
        "",
        "* logic",
        *chain.logic_lines(logic, used),
        *chain.result_expression(),
        "",
        f"* analog core; the thermometer lines other than t{THERMO_STEP} and t{static_line} end in the logic,",
        f"* because the copy drives the 30 segments that never switch from t{static_line}",
        "xcore vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en " + " ".join(thermo_pins),
        "+ " + " ".join(f"b{bit}" for bit in range(chain.BINARY)) + f" tm s1 s2 be0 be1 sten outp outn cko {core_name}",
        "",
        "* pins and logic input load",
        "coutp outp 0 1p",
        "coutn outn 0 1p",
        "ccko cko 0 5f",
        "",
        ".csparam half={vccd/2}",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save result done error busy i(vdd) v(tm) v(sten)",
        f"tran 1n {times['stop']:.3f}u",
        f"meas tran done1 find v(done) at={times['base_read'] - 0.1:.3f}u",
        f"meas tran done2 find v(done) at={times['step_read'] - 0.1:.3f}u",
        f"meas tran base_counts find v(result) at={times['base_read']:.3f}u",
        f"meas tran b0_counts find v(result) at={times['b0_read']:.3f}u",
        f"meas tran step_counts_raw find v(result) at={times['step_read']:.3f}u",
        f"meas tran error1 find v(error) at={times['base_read']:.3f}u",
        f"meas tran error2 find v(error) at={times['step_read']:.3f}u",
        f"meas tran idd avg i(vdd) from={times['first_gates']:.3f}u to={times['first_gates'] + 8:.3f}u",
        "if done1 lt half or done2 lt half",
        '  echo "chain: self-test not done before the read"',
        "  quit 1",
        "end",
        "if error1 gt half or error2 gt half",
        '  echo "chain: bist_error set"',
        "  quit 1",
        "end",
        "let b0_step = b0_counts - base_counts",
        "let thermo_step = step_counts_raw - base_counts",
        "let idd_ma = -idd * 1e3",
        'echo "baseline_counts = $&base_counts"',
        'echo "b0_step_counts = $&b0_step"',
        f'echo "t{THERMO_STEP}_step_counts = $&thermo_step"',
        'echo "idd_test_ma = $&idd_ma"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = environment()
    directory = Path(env["DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    logic = chain.local_logic(VVP, directory)
    clocks = chain.timing((ROOT / "rtl/serstep10_logic.sv").read_text())
    times = chain.schedule(clocks, THERMO_STEP)
    copy, core_name, static_line = merged_copy(env, directory)
    figures = simulate("chain", deck(env, copy, core_name, static_line, times, logic), directory)
    steps = [need(figures, "b0_step_counts", "chain"), need(figures, f"t{THERMO_STEP}_step_counts", "chain")]
    print(f"baseline_counts = {need(figures, 'baseline_counts', 'chain'):g}")
    for step in steps:
        print(f"step_counts = {step:g}")
    print(f"idd_test_ma = {need(figures, 'idd_test_ma', 'chain'):.4f}")
    print(f"circuit_us = {times['stop']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (chain.ChainError, PlantError, SpiceError, OSError) as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
