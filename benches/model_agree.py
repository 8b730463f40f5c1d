import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import linearity, model, reconstruction, trim  # noqa: E402
from serstep.edges import EdgeError, load_waveform, net_count, rising_edges  # noqa: E402
from serstep.spice import SpiceError, environment, need, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# the ico_gain deck of each version, its waveforms and its gate windows in s: base down and up, b0 down and up
DECKS = {
    8: ("benches/ico_gain.sp", ("ico_gain_base.txt", "ico_gain_b0.txt"),
        ((3.5e-6, 7.5e-6), (8.7e-6, 12.7e-6), (3.5e-6, 7.5e-6), (8.7e-6, 12.7e-6))),
    10: ("benches/serstep10/ico_gain.sp", ("ico_gain.txt", "ico_gain.txt"),
         ((2.2e-6, 6.2e-6), (7.4e-6, 11.4e-6), (12.5e-6, 16.5e-6), (17.7e-6, 21.7e-6))),
}


def transistor_counts_per_lsb(env, folder, vdd, bits):
    """The ico_gain deck on the whole core: b0 over the baseline, one gate each, from edge times."""
    deck, waves, (down, up, step_down, step_up) = DECKS[bits]
    body = (ROOT / deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    text = "\n".join([body[0], f".include {env['HEADER']}", f".include {env['NETLIST']}"] + body[1:]) + "\n"
    figures = simulate("ico_gain", text, folder)
    base, b0 = (rising_edges(*load_waveform(Path(folder) / wave), vdd / 2) for wave in waves)
    step_lsb = need(figures, "b0_step_lsb", "ico_gain run")
    net = net_count(b0, step_down, step_up) - net_count(base, down, up)
    return net / step_lsb


def model_counts_per_lsb(env, folder, vdd, bits):
    """The same figure on the model at the reset trim code, from the ico phase at the gate edges."""
    version = model.version_of(bits)
    array, selftest, _ = model.block_runs(env, folder, vdd, version)
    # the transistor side has neither the held noise nor a standing offset drawn for it
    selftest["noise_ua"] = 0.0
    selftest["standing_sigma_ua"] = 0.0
    array_file, selftest_file = Path(folder) / "array.params", Path(folder) / "selftest.params"
    model.write_parameters(array_file, array)
    model.write_parameters(selftest_file, selftest)
    vvp = model.compile_model(folder, bits)
    model.full_scale_table(folder, vvp, array_file)
    paths = model.run_sequence(folder, vvp, array_file, selftest_file, trim.RESET_CODE,
                               f"model, corner {os.environ.get('SIGNOFF_CORNER', '?')}, reset trim code")
    result = reconstruction.read_count_file(paths["counts"], bits)
    gates = model.gate_phases(paths["phases"])
    if len(gates) != 2 * result.cycles * len(result.counts):
        raise model.ModelError(f"{paths['phases']}: {len(gates)} gates")
    codes = 1 << bits
    return model.counts_per_lsb(gates, result.cycles, linearity.read_curve(paths["levels"], codes=codes))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bits", type=int, choices=sorted(DECKS), default=8)
    bits = parser.parse_args(argv).bits
    env = environment()
    folder = Path(env["DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    transistors = transistor_counts_per_lsb(env, folder, vdd, bits)
    modelled = model_counts_per_lsb(env, folder, vdd, bits)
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
