import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from serstep import linearity, superposition


def rebuilt(folder, binary, thermo):
    """Curve rebuilt from the deck's operating points, written out for the datasheet plots."""
    points = superposition.read_points(os.path.join(folder, "dac_points.dat"), binary, thermo)
    voltages, currents, departure = superposition.rebuild(points, binary, thermo)
    with open(os.path.join(folder, "dac_sweep.dat"), "w") as handle:
        handle.write("code outp iout\n")
        for code, (voltage, current) in enumerate(zip(voltages, currents)):
            handle.write(f"{code} {voltage:.9e} {current:.9e}\n")
    return voltages, currents, departure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--binary", type=int, default=4, help="binary bits")
    parser.add_argument("--thermo", type=int, default=15, help="thermometer segments")
    parser.add_argument("--swept", action="store_true", help="read a sweep of every code instead")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    codes = (arguments.thermo + 1) << arguments.binary
    try:
        if arguments.swept:
            path = os.path.join(folder, "dac_sweep.dat")
            voltages = linearity.read_curve(path, column=1, codes=codes)
            currents = linearity.read_curve(path, column=2, codes=codes)
            departure = None
        else:
            voltages, currents, departure = rebuilt(folder, arguments.binary, arguments.thermo)
        dnl, inl = linearity.dnl_inl(voltages, codes)
        spread = linearity.unit_spread_pct(currents, arguments.binary)
    except (superposition.PointError, linearity.CurveError) as error:
        print(f"dac_sweep_post: {error}", file=sys.stderr)
        return 1

    print(f"dnl_peak_lsb = {abs(linearity.peak(dnl)):.4f}")
    print(f"inl_peak_lsb = {abs(linearity.peak(inl)):.4f}")
    print(f"unit_spread_pct = {abs(spread):.4f}")
    print(f"fs_current_ua = {1e6 * (currents[-1] - currents[0]):.3f}")
    if departure is not None:
        print(f"superposition_departure_lsb = {departure:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
