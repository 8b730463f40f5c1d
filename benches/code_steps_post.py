import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from serstep.code_steps import CodeStepError, code_edges, find_step, measure_steps  # noqa: E402
from serstep.settling import SettleError, load_columns  # noqa: E402

WINDOW = 100e-9
SPREAD_LSB = 0.01
GAP = 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser()
    # code weight of each recorded register output, by default t8 to t14, t0 to t6, t7, b0 to b3
    parser.add_argument("--weights", type=int, nargs="+", default=[112, 112, 16, 15])
    parser.add_argument("--full", type=int, default=255, help="full-scale code")
    arguments = parser.parse_args(argv)
    carry = (arguments.full + 1) // 2

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, (outp, *codes) = load_columns(os.path.join(folder, "code_steps.dat"), 1 + len(arguments.weights))
        threshold = 0.5 * max(column.max() for column in codes)
        edges = code_edges(time, codes, arguments.weights, threshold, GAP)
        lsb, steps = measure_steps(time, outp, edges, WINDOW, SPREAD_LSB, full_code=arguments.full)
        settling = [find_step(steps, 0, arguments.full), find_step(steps, arguments.full, 0)]
        glitches = [find_step(steps, carry - 1, carry), find_step(steps, carry, carry - 1)]
    except (SettleError, CodeStepError) as error:
        print(f"code_steps_post: {error}", file=sys.stderr)
        return 1

    print(f"lsb_mv = {1e3 * lsb:.5f}")
    for step in settling:
        print(f"settle_ns = {1e9 * step.settle:.3f}")
    for step in glitches:
        print(f"glitch_pvs = {1e12 * step.area:.4f}")
        print(f"glitch_peak_lsb = {step.peak / lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
