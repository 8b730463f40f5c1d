import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import gradient, linearity, superposition  # noqa: E402
from serstep.gradient import PlacementError  # noqa: E402
from serstep.planted import PlantError  # noqa: E402
from serstep.spice import SpiceError, environment, figures_in, need, run_deck  # noqa: E402

ROOT = Path.cwd()
PLACEMENT = os.environ.get("SERSTEP_PLACEMENT", "build/serstep_array_placement.csv")
STEP_MV = 1.0

# a unit of w = 4 um, l = 8 um at 1 uA needs about 1.3 mV a percent at tt
SCALE_MV_PER_PCT = (0.5, 3.0)

# the simulated row-by-row figure is large and must follow the linear model, or the scale is wrong
MODEL_TOLERANCE = 0.15


class BenchError(RuntimeError):
    pass


def checked_run(name, text, directory):
    log = run_deck(name, text, directory)
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.lower().startswith("error") or "aborted" in line:
            raise SpiceError(f"{log}: {line.strip()}")
    return log


def gate_scale(includes, circuit, options, directory):
    """Full scale and the common gate shift in mV that moves it by 1 %."""
    text = gradient.deck("Serstep gradient bench, full scale against a common gate shift of every unit",
                         includes, circuit, options, gradient.scale_analysis(STEP_MV))
    figures = figures_in(checked_run("gradient_scale", text, directory))
    nominal, up, down = (need(figures, f"fs_{name}_ua", "gradient_scale") for name in ("nominal", "up", "down"))
    if not down < nominal < up:
        raise BenchError(f"full scale {down:.3f}, {nominal:.3f}, {up:.3f} uA does not rise with the shift")
    scale = 2 * STEP_MV * nominal / (100 * (up - down))
    if not SCALE_MV_PER_PCT[0] < scale < SCALE_MV_PER_PCT[1]:
        raise BenchError(f"{scale:.3f} mV a percent is outside {SCALE_MV_PER_PCT[0]} to {SCALE_MV_PER_PCT[1]} mV")
    return nominal, scale


def sweeps(includes, circuit, options, directory, number, runs):
    names = [name for name, _ in runs]
    for name in names:
        (directory / f"{name}_points.dat").unlink(missing_ok=True)
    text = gradient.deck(f"Serstep gradient bench, transfer curves {', '.join(names)}",
                         includes, circuit, options, gradient.sweep_analysis(runs))
    checked_run(f"gradient_sweep_{number}", text, directory)
    inl = {}
    for name in names:
        points = superposition.read_points(directory / f"{name}_points.dat", 4, 15)
        voltages, _, _ = superposition.rebuild(points, 4, 15)
        inl[name] = gradient.inl_magnitude(voltages)
    return inl


def main():
    env = environment()
    directory = Path(env["DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    try:
        jobs = max(1, int(os.environ.get("SERSTEP_JOBS", "1")))
    except ValueError:
        raise BenchError(f"SERSTEP_JOBS {os.environ['SERSTEP_JOBS']!r} is not a number")

    # placement and unit copy
    placement = gradient.read_placement((ROOT / PLACEMENT).read_text())
    units = directory / "serstep_array_units.spice"
    units.write_text(gradient.units_array((ROOT / "cells/serstep_array.spice").read_text()))
    circuit, options = gradient.bench_circuit((ROOT / "benches/dac_sweep.sp").read_text())
    includes = [env["HEADER"], env["NETLIST"], str(units)]

    nominal, scale = gate_scale(includes, circuit, options, directory)

    # the units of a group are alike in the schematic, so the row-by-row placement is the
    # same circuit with each unit's shift taken from its position in that placement
    rowwise = gradient.rowwise()
    cases = [(f"drawn_{case}", placement, case) for case in gradient.CASES]
    cases += [(f"rowwise_{gradient.ROWWISE_CHECK}", rowwise, gradient.ROWWISE_CHECK)]
    runs = []
    for name, where, case in cases:
        fields = gradient.unit_fields(where, gradient.case_field(case))
        runs.append((name, {unit: scale * pct for unit, pct in fields.items()}))

    inl = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(sweeps, includes, circuit, options, directory, number, runs[number::jobs])
                   for number in range(min(jobs, len(runs)))]
        for future in futures:
            inl.update(future.result())

    for name, where, case in cases:
        model = gradient.model_inl(where, case)
        print(f"{name}: {inl[name]:.4f} LSB, linear model {model:.4f} LSB")
        if name.startswith("rowwise_") and abs(inl[name] - model) > MODEL_TOLERANCE * model + 0.005:
            raise BenchError(f"{name} reads {inl[name]:.4f} LSB against {model:.4f} LSB in the linear model")

    drawn = {case: inl[f"drawn_{case}"] for case in gradient.CASES}
    worst_case, worst = gradient.worst(drawn)
    print(f"worst case of the drawn placement: {worst_case}")
    print(f"fs_nominal_ua = {nominal:.3f}")
    print(f"scale_mv_per_pct = {scale:.4f}")
    print(f"inl_lsb = {worst:.4f}")
    for case, value in drawn.items():
        print(f"{case}_inl_lsb = {value:.4f}")
    # the other row-by-row cases from the linear model, which the simulated one follows
    for case in gradient.ROWWISE_CASES:
        value = inl[f"rowwise_{case}"] if case == gradient.ROWWISE_CHECK else gradient.model_inl(rowwise, case)
        print(f"rowwise_{case}_inl_lsb = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, PlacementError, PlantError, SpiceError, BenchError, linearity.CurveError,
            superposition.PointError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        sys.exit(1)
