import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from serstep import linearity, reconstruction  # noqa: E402

# the reference bench is added by a second file that includes the version's own, under build/
VERSIONS = {
    "serstep": ("signoff/serstep.toml", "benches/studies/dac_sweep_full.sp", 4, 15),
}
LIMIT_LSB = 0.01


def write_config(path, version):
    config, deck, binary, thermo = VERSIONS[version]
    path.write_text("\n".join([
        f'include = "{config}"',
        "",
        "[[bench]]",
        'name = "dac_sweep_full"',
        f'deck = "{deck}"',
        f'post = "python3 benches/dac_sweep_post.py --swept --binary {binary} --thermo {thermo}"',
        "",
    ]))


# signoff sim runs two samples at least
SAMPLES = 2


def run(config, bench, corner, out):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(SAMPLES),
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    curves = []
    for sample in range(1, SAMPLES + 1):
        curve = ROOT / out / "spec" / bench / f"{corner}_sample_{sample}" / "dac_sweep.dat"
        if not curve.exists():
            raise RuntimeError(f"{bench} at {corner}, sample {sample}, wrote no curve: "
                               f"{(result.stdout + result.stderr).strip()[-300:]}")
        curves.append(curve)
    return curves


def differences(swept_path, rebuilt_path, codes):
    """Largest DNL and INL difference, code by code, of the rebuilt curve against the sweep."""
    swept = linearity.dnl_inl(linearity.read_curve(swept_path, column=1, codes=codes), codes)
    rebuilt = linearity.dnl_inl(linearity.read_curve(rebuilt_path, column=1, codes=codes), codes)
    return reconstruction.estimate_errors(rebuilt, swept)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--version", choices=sorted(VERSIONS), default="serstep")
    parser.add_argument("--corners", default="tt,ss,ff")
    arguments = parser.parse_args()

    _, _, binary, thermo = VERSIONS[arguments.version]
    codes = (thermo + 1) << binary
    config = Path("build") / f"sweep_check.{arguments.version}.toml"
    (ROOT / "build").mkdir(exist_ok=True)
    write_config(ROOT / config, arguments.version)
    out = Path("build") / f"sweep_check.{arguments.version}"

    failed = False
    for corner in arguments.corners.split(","):
        rebuilt = run(config, "dac_sweep", corner, out / "rebuilt")
        swept = run(config, "dac_sweep_full", corner, out / "swept")
        for sample, (swept_curve, rebuilt_curve) in enumerate(zip(swept, rebuilt), start=1):
            dnl, inl = differences(swept_curve, rebuilt_curve, codes)
            print(f"{arguments.version} {corner} sample {sample}: dnl difference {dnl:.5f} LSB, "
                  f"inl difference {inl:.5f} LSB")
            failed |= not (dnl <= LIMIT_LSB and inl <= LIMIT_LSB)
    if failed:
        print(f"sweep_check: a difference exceeds {LIMIT_LSB} LSB", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
