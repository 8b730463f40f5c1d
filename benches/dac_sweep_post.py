import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from serstep import linearity


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "dac_sweep.dat")
    try:
        voltages = linearity.read_curve(path, column=1)
        currents = linearity.read_curve(path, column=2)
    except (OSError, linearity.CurveError) as error:
        print(f"dac_sweep_post: {error}", file=sys.stderr)
        return 1

    dnl, inl = linearity.dnl_inl(voltages)
    print(f"dnl_peak_lsb = {abs(linearity.peak(dnl)):.4f}")
    print(f"inl_peak_lsb = {abs(linearity.peak(inl)):.4f}")
    print(f"unit_spread_pct = {abs(linearity.unit_spread_pct(currents)):.4f}")
    print(f"fs_current_ua = {1e6 * (currents[-1] - currents[0]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
