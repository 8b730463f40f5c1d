import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import linearity, model, reconstruction, trim  # noqa: E402
from serstep.edges import EdgeError, load_waveform, net_count, rising_edges  # noqa: E402
from serstep.spice import SpiceError, environment, need, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# gate windows of the ico_gain deck, in s
DOWN = (3.5e-6, 7.5e-6)
UP = (8.7e-6, 12.7e-6)


def transistor_counts_per_lsb(env, folder, vdd):
    """The ico_gain deck on the whole core: b0 over the baseline, one gate each, from edge times."""
    body = (ROOT / "benches/ico_gain.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    text = "\n".join([body[0], f".include {env['HEADER']}", f".include {env['NETLIST']}"] + body[1:]) + "\n"
    figures = simulate("ico_gain", text, folder)
    edges = {name: rising_edges(*load_waveform(Path(folder) / f"ico_gain_{name}.txt"), vdd / 2)
             for name in ("base", "b0")}
    step_lsb = need(figures, "b0_step_lsb", "ico_gain run")
    net = net_count(edges["b0"], DOWN, UP) - net_count(edges["base"], DOWN, UP)
    return net / step_lsb


def model_counts_per_lsb(env, folder, vdd):
    """The same figure on the model at the reset trim code, from the ico phase at the gate edges."""
    array, selftest, _ = model.block_runs(env, folder, vdd)
    array_file, selftest_file = Path(folder) / "array.params", Path(folder) / "selftest.params"
    model.write_parameters(array_file, array)
    model.write_parameters(selftest_file, selftest)
    vvp = model.compile_model(folder)
    model.full_scale_table(folder, vvp, array_file)
    paths = model.run_sequence(folder, vvp, array_file, selftest_file, trim.RESET_CODE,
                               f"model, corner {os.environ.get('SIGNOFF_CORNER', '?')}, reset trim code")
    result = reconstruction.read_count_file(paths["counts"], 8)
    gates = model.gate_phases(paths["phases"])
    if len(gates) != 2 * result.cycles * len(result.counts):
        raise model.ModelError(f"{paths['phases']}: {len(gates)} gates")
    return model.counts_per_lsb(gates, result.cycles, linearity.read_curve(paths["levels"]))


def main():
    env = environment()
    folder = Path(env["DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    transistors = transistor_counts_per_lsb(env, folder, vdd)
    modelled = model_counts_per_lsb(env, folder, vdd)
    print(f"transistor_counts_per_lsb = {transistors:.4f}")
    print(f"model_counts_per_lsb = {modelled:.4f}")
    print(f"counts_per_lsb_error_pct = {abs(100 * (modelled / transistors - 1)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, SpiceError, EdgeError, reconstruction.ReconstructionError,
            linearity.CurveError, OSError, KeyError, ValueError) as error:
        print(f"model_agree: {error}", file=sys.stderr)
        sys.exit(1)
