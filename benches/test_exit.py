import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep.decks import DeckError, common_lines, core_line, parameter, pwl  # noqa: E402
from serstep.recovery import code_return_ns, errors_lsb  # noqa: E402
from serstep.settling import SettleError, level_at, load_columns, settled_level  # noqa: E402
from serstep.spice import SpiceError, environment, run_deck  # noqa: E402

ROOT = Path.cwd()
RTL = ROOT / "rtl/serstep_logic.sv"
SEGMENTS = 15
USER_CODE = 255
CLOCK_NS = 100.0
# no edges are counted, so the step need only follow the bias and the 4 ns output pole
STEP_NS = 2.0

# the gates are cut short because no count is read here, and the warm-up and both settles are
# kept so that the bias has recovered from the sources turning on when the exit comes
START_CLOCKS = 2
MEMORY_CLOCKS = 30
SETTLE_CLOCKS = 10
UP_GATE_CLOCKS = 5

# rst_n falls just after a clock edge, so the code returns as late as the synchroniser allows
RESET_SKEW_NS = 1.0
RESET_CLOCKS = 1
RESET_WAIT_NS = 2000.0
EXIT_PROBES_NS = (50, 200, 500)

# code a, code b and bias enables (be0, be1) of the measurements used
MEASUREMENTS = {
    1: ((0, 0), (0, 1), (1, 1)),
    19: ((0, 15), (1 << 14, 0), (0, 0)),
}
EXIT_MEASUREMENT = 19
RESET_MEASUREMENT = 1


class BenchError(RuntimeError):
    pass


def user_code(code):
    msbs = code >> 4
    return (1 << msbs) - 1, code & 15


def code_levels(code):
    thermo, binary = code
    levels = {f"t{k}": (thermo >> k) & 1 for k in range(SEGMENTS)}
    levels.update({f"b{k}": (binary >> k) & 1 for k in range(4)})
    return levels


CONTROLS = [f"t{k}" for k in range(SEGMENTS)] + [f"b{k}" for k in range(4)]
CONTROLS += ["tm", "s1", "s2", "be0", "be1", "sten"]
USER = code_levels(user_code(USER_CODE))
IDLE = dict(USER, tm=0, s1=0, s2=0, be0=0, be1=0, sten=0)


def measurement_events(index):
    """Control changes from idle into the up gate of one measurement, entered as from bist_start."""
    code_a, code_b, (be0, be1) = MEASUREMENTS[index]
    start = START_CLOCKS * CLOCK_NS
    s1_open = start + MEMORY_CLOCKS * CLOCK_NS
    step = s1_open + 2 * CLOCK_NS
    events = [
        (start, dict(code_levels(code_a), tm=1, sten=1, s1=1, be0=be0, be1=be1)),
        (s1_open, {"s1": 0}),
        (s1_open + CLOCK_NS, {"s2": 1}),
        (step, code_levels(code_b)),
    ]
    return events, step + (SETTLE_CLOCKS + UP_GATE_CLOCKS) * CLOCK_NS


def exit_schedule(exit_clocks):
    events, exit_ns = measurement_events(EXIT_MEASUREMENT)
    events.append((exit_ns, dict(USER, tm=0, sten=0, s2=0, be0=0, be1=0)))
    done_ns = exit_ns + exit_clocks * CLOCK_NS
    return events, exit_ns, done_ns


def reset_schedule():
    events, edge_ns = measurement_events(RESET_MEASUREMENT)
    fall_ns = edge_ns + RESET_SKEW_NS
    cleared = {name: 0 for name in CONTROLS}
    events.append((fall_ns, cleared))
    events.append((code_return_ns(fall_ns, RESET_CLOCKS * CLOCK_NS, CLOCK_NS), USER))
    return events, fall_ns, fall_ns + RESET_WAIT_NS


def deck(env, title, name, events, stop_ns):
    points = {control: [] for control in CONTROLS}
    for time_ns, changes in events:
        for control, level in changes.items():
            points[control].append((time_ns * 1e-3, level))
    lines = [title]
    lines += common_lines(env, ROOT / "cells/serstep_core.spice")
    for control in CONTROLS:
        lines += pwl(control, control, points[control], IDLE[control])
    lines += ["ccko cko 0 5f", "coutp outp 0 2p", "coutn outn 0 2p"]
    lines.append(core_line(CONTROLS))
    probes = "v(outp) v(xcore.vbp) v(xcore.vbc)"
    lines += [".control", "set num_threads=1", f"save {probes}",
              f"tran {STEP_NS:g}n {stop_ns * 1e-3:.4f}u", f"wrdata {name}.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def record(directory, name):
    time, (outp, vbp, vbc) = load_columns(directory / f"{name}.txt", 3)
    # the idle state at time zero is the final state of either case, so its operating point is the final level
    final = level_at(time, outp, 0.0)
    if not final > 0:
        raise BenchError(f"{name}: OUTP at code {USER_CODE} reads {final:g} V")
    return time, outp, vbp, vbc, final


def steady_before(time, vbp, vbc, when_ns):
    # 20 uV on vbp moves full scale by about 0.04 LSB
    window = (when_ns - 2 * CLOCK_NS) * 1e-9, when_ns * 1e-9
    settled_level(time, vbp, *window, 20e-6)
    settled_level(time, vbc, *window, 100e-6)


def exit_case(env, directory, exit_clocks):
    """OUTP's error at the rising edge of bist_done and at the early probes, in LSB."""
    events, exit_ns, done_ns = exit_schedule(exit_clocks)
    title = f"Serstep self-test exit, code {USER_CODE}, done {exit_clocks} clocks after the exit clock"
    run_deck("exit", deck(env, title, "exit", events, done_ns + CLOCK_NS), directory)
    time, outp, vbp, vbc, final = record(directory, "exit")
    steady_before(time, vbp, vbc, exit_ns)
    probes = [done_ns] + [exit_ns + delay for delay in EXIT_PROBES_NS]
    errors = errors_lsb(time, outp, final, final / 255, [when * 1e-9 for when in probes])
    return final, errors[0], errors[1:]


def reset_case(env, directory):
    """OUTP's error 2 us after rst_n falls, in LSB."""
    events, fall_ns, judge_ns = reset_schedule()
    title = f"Serstep reset in the up gate of measurement {RESET_MEASUREMENT}, code {USER_CODE}"
    run_deck("reset", deck(env, title, "reset", events, judge_ns + CLOCK_NS), directory)
    time, outp, vbp, vbc, final = record(directory, "reset")
    steady_before(time, vbp, vbc, fall_ns)
    error, = errors_lsb(time, outp, final, final / 255, [judge_ns * 1e-9])
    return error


def main():
    env = environment()
    directory = Path(env["DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    exit_clocks = parameter(RTL.read_text(), "EXIT_CLOCKS")
    final, at_done, early = exit_case(env, directory, exit_clocks)
    after_reset = reset_case(env, directory)

    print(f"exit_clocks = {exit_clocks}")
    print(f"full_scale_mv = {final * 1e3:.4f}")
    print(f"exit_error_lsb = {at_done:.4f}")
    print(f"reset_error_lsb = {after_reset:.4f}")
    print(f"error_lsb = {at_done:.4f}")
    print(f"error_lsb = {after_reset:.4f}")
    for delay, error in zip(EXIT_PROBES_NS, early):
        print(f"exit_error_{delay}ns_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DeckError, SettleError, SpiceError, OSError) as error:
        print(f"test_exit: {error}", file=sys.stderr)
        sys.exit(1)
