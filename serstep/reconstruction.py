"""DNL and INL of the DAC rebuilt from the self-test count file."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

from serstep import linearity

MEAN_STEP_RANGE = (4.0, 40.0)

_INTEGER = re.compile(r"-?(0|[1-9][0-9]*)")


class ReconstructionError(ValueError):
    pass


@dataclass(frozen=True)
class Version:
    bits: int
    binary: int
    count_bits: int
    max_cycles: int

    @property
    def thermometer(self):
        return (1 << (self.bits - self.binary)) - 1

    @property
    def names(self):
        return (("base",) + tuple(f"b{bit}" for bit in range(self.binary))
                + tuple(f"t{k}" for k in range(self.thermometer)))

    @property
    def codes(self):
        return 1 << self.bits

    @property
    def count_range(self):
        return (-(1 << (self.count_bits - 1)), (1 << (self.count_bits - 1)) - 1)


# the 10-bit counter holds 16 cycles of a +8 LSB step at 20 counts per LSB, and no more
VERSIONS = {
    8: Version(bits=8, binary=4, count_bits=10, max_cycles=2),
    10: Version(bits=10, binary=5, count_bits=13, max_cycles=16),
}


@dataclass(frozen=True)
class CountFile:
    bits: int
    cycles: int
    bist_error: int
    min_gate_count: int
    counts: dict


def version_of(bits):
    if bits not in VERSIONS:
        raise ReconstructionError(f"no {bits}-bit version of the self-test, only {sorted(VERSIONS)}")
    return VERSIONS[bits]


def read_count_file(path, bits):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ReconstructionError(f"{path}: {error}") from error
    return parse_count_file(text, bits, str(path))


def parse_count_file(text, bits, source="count file"):
    """Counts from the text of a count file of the given version, checked line by line and then rebuilt.

    Spaces and tabs at the end of a line are accepted, because a file cut there still
    lacks its final 'end N' and newline. Any other departure from the format fails, and so
    does a file of the other version.
    """
    version = version_of(bits)
    last = f"end {len(version.names)}"
    if not text.endswith("\n"):
        raise ReconstructionError(f"{source}: cut short, no newline after '{last}'")
    lines = text[:-1].split("\n")
    number = 0

    def take(*layout):
        # layout words are literal, or (low, high) for an integer field
        nonlocal number
        expected = " ".join(_shown(word) for word in layout)
        if number == len(lines):
            raise ReconstructionError(f"{source}: cut short after line {number}, expected '{expected}'")
        line = lines[number]
        number += 1
        words = line.rstrip(" \t").split(" ")
        if len(words) != len(layout):
            raise ReconstructionError(f"{source}:{number}: expected '{expected}', found {line!r}")
        values = []
        for word, field in zip(words, layout):
            if isinstance(field, str):
                if word != field:
                    raise ReconstructionError(f"{source}:{number}: expected '{expected}', found {line!r}")
                continue
            low, high = field
            if not _INTEGER.fullmatch(word) or not low <= int(word) <= high:
                raise ReconstructionError(
                    f"{source}:{number}: {word!r} is not an integer from {low} to {high} in {line!r}")
            values.append(int(word))
        return values

    # header
    if not lines[0].startswith("#"):
        raise ReconstructionError(f"{source}:1: expected a '#' comment line first, found {lines[0]!r}")
    while number < len(lines) and lines[number].startswith("#"):
        number += 1

    (found,) = take("bits", (min(VERSIONS), max(VERSIONS)))
    if found != bits:
        raise ReconstructionError(f"{source}:{number}: the file holds a {found}-bit self-test, expected {bits} bits")
    (cycles,) = take("cycles", (1, version.max_cycles))
    largest_gate = version.count_range[1]
    bist_error, min_gate_count = take("status", "bist_error", (0, 1), "min_gate_count", (0, largest_gate))
    status_line = number
    counts = {name: take(name, version.count_range)[0] for name in version.names}
    take("end", (len(version.names), len(version.names)))
    if number != len(lines):
        raise ReconstructionError(f"{source}:{number + 1}: nothing may follow '{last}', found {lines[number]!r}")

    if bist_error:
        raise ReconstructionError(f"{source}:{status_line}: bist_error is set")
    result = CountFile(bits, cycles, bist_error, min_gate_count, counts)
    try:
        levels(result)
    except ReconstructionError as error:
        raise ReconstructionError(f"{source}: {error}") from error
    return result


def _shown(field):
    if isinstance(field, str):
        return field
    low, high = field
    return str(low) if low == high else "N"


def segment_steps(counts, bits):
    """Binary segments B0 upwards and thermometer segments T0 upwards, in counts.

    Segmented step equations of Ting, Chang and Huang, "A Design of Linearity Built-in
    Self-Test for Current-Steering DAC", section 2.2, carried to every binary bit. Each step
    is taken over the baseline.
    """
    version = version_of(bits)
    net = {name: counts[name] - counts["base"] for name in version.names[1:]}
    binary = []
    for bit in range(version.binary):
        binary.append(net[f"b{bit}"] + sum(binary))
    thermometer = [net[f"t{k}"] + sum(binary) for k in range(version.thermometer)]
    return binary, thermometer


def levels(result):
    """DAC level of every code in counts, code 0 at zero, in the decoder's switching order."""
    version = version_of(result.bits)
    if not all(math.isfinite(result.counts[name]) for name in version.names):
        raise ReconstructionError("a count is not finite")
    binary, thermometer = segment_steps(result.counts, result.bits)
    below = [0.0]
    for segment in thermometer:
        below.append(below[-1] + segment)
    curve = []
    for code in range(version.codes):
        level = below[code >> version.binary]
        level += sum(binary[bit] for bit in range(version.binary) if code >> bit & 1)
        curve.append(float(level))

    step = mean_step(curve, result.cycles)
    low, high = MEAN_STEP_RANGE
    if not low <= step <= high:
        raise ReconstructionError(f"mean step of {step:g} counts a cycle is outside {low:g} to {high:g}")
    return curve


def mean_step(curve, cycles):
    return (curve[-1] - curve[0]) / (len(curve) - 1) / cycles


def estimate(result):
    """DNL (codes 1 upwards) and INL (codes 0 upwards) in LSB of the mean step."""
    return linearity.dnl_inl(levels(result), version_of(result.bits).codes)


def largest_difference(estimated, swept):
    """Largest magnitude of estimated less swept, over codes."""
    estimated = [float(value) for value in estimated]
    swept = [float(value) for value in swept]
    if not estimated or len(estimated) != len(swept):
        raise ReconstructionError(f"{len(estimated)} estimated values against {len(swept)} swept")
    if not all(math.isfinite(value) for value in estimated + swept):
        raise ReconstructionError("a DNL or INL value is not finite")
    return abs(linearity.peak([e - s for e, s in zip(estimated, swept)]))


def estimate_errors(estimated, swept):
    """DNL and INL errors of an estimate, both given as (dnl, inl) pairs."""
    return (largest_difference(estimated[0], swept[0]),
            largest_difference(estimated[1], swept[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m serstep.reconstruction")
    parser.add_argument("counts", help="self-test count file")
    parser.add_argument("--bits", type=int, required=True, choices=sorted(VERSIONS),
                        help="version of the self-test that the file must hold")
    parser.add_argument("--levels", help="swept level file, code then level")
    parser.add_argument("--column", type=int, default=1, help="level column of the swept file")
    args = parser.parse_args(argv)
    codes = VERSIONS[args.bits].codes

    try:
        result = read_count_file(args.counts, args.bits)
        curve = levels(result)
        dnl, inl = linearity.dnl_inl(curve, codes)
        if args.levels:
            swept = linearity.dnl_inl(linearity.read_curve(args.levels, column=args.column, codes=codes), codes)
            errors = estimate_errors((dnl, inl), swept)
    except (OSError, ValueError) as error:
        print(f"reconstruction: {error}", file=sys.stderr)
        return 1

    print(f"bits = {result.bits}")
    print(f"cycles = {result.cycles}")
    for name, count in result.counts.items():
        print(f"{name}_count = {count}")
    print(f"mean_step_counts = {mean_step(curve, result.cycles):.4f}")
    print(f"dnl_peak_lsb = {abs(linearity.peak(dnl)):.4f}")
    print(f"inl_peak_lsb = {abs(linearity.peak(inl)):.4f}")
    if args.levels:
        print(f"swept_dnl_peak_lsb = {abs(linearity.peak(swept[0])):.4f}")
        print(f"swept_inl_peak_lsb = {abs(linearity.peak(swept[1])):.4f}")
        print(f"dnl_error_lsb = {errors[0]:.4f}")
        print(f"inl_error_lsb = {errors[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
