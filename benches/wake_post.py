import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from serstep import edges, settling, wake


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/wake_post.py")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--wave", default="wake.txt")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--window", type=float, default=2e-6, help="settled-level window at the end of each hold, s")
    parser.add_argument("--guard", type=float, default=20e-9, help="gap between a window and the next edge, s")
    parser.add_argument("--codes", type=int, default=wake.CODES, help="full-scale code")
    args = parser.parse_args(argv)

    try:
        zero = edges.read_figure(os.path.join(args.folder, args.log), "zero_code_v")
        time, (output, enable, trim) = settling.load_columns(os.path.join(args.folder, args.wave), 3)
        found = wake.wake_and_trim(time, output, enable, trim, zero, args.window, args.guard, args.codes)
    except (edges.EdgeError, settling.SettleError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1

    lsb = found["lsb_v"]
    print(f"zero_code_lsb = {zero / lsb:.5f}")
    print(f"fs_voltage_v = {found['full_v']:.5f}")
    print(f"fs_trim15_v = {found['lowered_v']:.5f}")
    print(f"trim_step_lsb = {(found['full_v'] - found['lowered_v']) / lsb:.4f}")
    print(f"return_error_lsb = {(found['restored_v'] - found['full_v']) / lsb:.5f}")
    print(f"wake_us = {found['wake_s'] * 1e6:.4f}")
    print(f"settle_us = {found['down_s'] * 1e6:.4f}")
    print(f"settle_us = {found['up_s'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
