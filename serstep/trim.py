"""Full-scale trim: successive-approximation search of the 5-bit reference code."""

import argparse
import os
import sys

from serstep.spice import Session, SpiceError

BITS = 5
RESET_CODE = 16


class TrimError(RuntimeError):
    pass


def search(measure, target, bits=BITS):
    """Code whose full scale lies nearest the target, for a full scale that rises with the code.

    measure(code) returns the full scale at that code. The search sets one bit a
    step from the MSB, keeping it while the full scale stays at or below the
    target, then compares the result with the next code up. Returns the code
    and a log of (code, full scale) pairs in the order they were measured.
    """
    top = (1 << bits) - 1
    log = []
    cache = {}

    def read(code):
        if code not in cache:
            value = float(measure(code))
            if value != value or value in (float("inf"), float("-inf")):
                raise TrimError(f"full scale at code {code} is not finite")
            cache[code] = value
            log.append((code, value))
        return cache[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if read(trial) <= target:
            code = trial

    if code == 0 and read(0) > target:
        raise TrimError(f"target {target:g} lies below the range, {read(0):g} at code 0")
    if code == top and read(top) < target:
        raise TrimError(f"target {target:g} lies above the range, {read(top):g} at code {top}")
    if code < top and abs(read(code + 1) - target) < abs(read(code) - target):
        code += 1
    return code, log


# command bench

SEARCH_TEMP = 27
OFF_REFERENCES_UA = (8.8, 11.2)

DECK = """Serstep full-scale trim session, {title}
.include {header}
.include {netlist}

* supply and reference
vdd vdd 0 {{vdd}}
iref vdd iref {iref_ua}u
rref vdd iref 100meg

* dac at full scale into the load, normal mode
xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 en vbp vbc {reference}
xarray vdd 0 vbp vbc {segments}iopa iona {array}
vmeasp iopa iop 0
vmeasn iona ion 0
xout vdd 0 iop ion tm outp outn iin serstep_out
viin iin 0 0.6

* static controls
vhigh high 0 {{vdd}}
ven ensrc 0 {{vdd}}
ren ensrc en 100
vtm tmsrc 0 0
rtm tmsrc tm 100
vtrim0 trim0src 0 0
rtrim0 trim0src trim0 100
vtrim1 trim1src 0 0
rtrim1 trim1src trim1 100
vtrim2 trim2src 0 0
rtrim2 trim2src trim2 100
vtrim3 trim3src 0 0
rtrim3 trim3src trim3 100
vtrim4 trim4src 0 0
rtrim4 trim4src trim4 100
.end
"""


def circuit(title, reference, array, segments):
    """Names that fill DECK for one version: its reference and array subcircuits and segment count."""
    return {"title": title, "reference": reference, "array": array, "segments": "high " * segments}


def error_pct(full_scale, target):
    return 100 * (full_scale / target - 1)


def full_scale_ua(session, code, vdd, temp):
    """Full scale in uA at a trim code and temperature, from a session whose deck has vtrim0 to vtrim4."""
    levels = [vdd if code >> bit & 1 else 0.0 for bit in range(BITS)]
    commands = [f"option temp={temp}"]
    commands += [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(levels)]
    commands.append("op")
    return 1e6 * session.value("i(vmeasp)", *commands)


def trim_at(session, iref_ua, vdd, temp, target):
    """Search at SEARCH_TEMP with the reference at iref_ua, then full scale at temp: (code, log, full scale)."""
    session.run(f"alter iref dc = {iref_ua}u")
    code, log = search(lambda c: full_scale_ua(session, c, vdd, SEARCH_TEMP), target)
    return code, log, full_scale_ua(session, code, vdd, temp)


def run_bench(names, target, iref_ua, environment, open_session):
    """The trim bench on one netlist: returns the lines it prints, and writes its log.

    names fill the deck (see circuit) with the header, netlist and reference current,
    and open_session(path, folder) starts a session on the written deck.
    """
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        folder = environment.get("SIGNOFF_DIR", ".")
        vdd = float(environment["SIGNOFF_VDD"])
        temp = float(environment.get("SIGNOFF_TEMP", SEARCH_TEMP))
    except (KeyError, ValueError) as error:
        raise TrimError(f"environment incomplete: {error}") from error

    path = os.path.join(folder, "trim_session.sp")
    with open(path, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, iref_ua=iref_ua, **names))

    session = open_session(path, folder)
    try:
        pretrim = full_scale_ua(session, RESET_CODE, vdd, SEARCH_TEMP)
        pretrim_here = full_scale_ua(session, RESET_CODE, vdd, temp)
        code, log, trimmed = trim_at(session, iref_ua, vdd, temp, target)
        offsets = [(reference,) + trim_at(session, reference, vdd, temp, target) for reference in OFF_REFERENCES_UA]
    finally:
        session.close(os.path.join(folder, "ngspice_session.log"))

    record = []
    for reference, found, steps in [(iref_ua, code, log)] + [entry[:3] for entry in offsets]:
        record.append(f"# reference {reference:g} uA, search at {SEARCH_TEMP} C, target {target:g} uA")
        record += [f"{step} {value:.4f}" for step, value in steps]
        record.append(f"code {found}")

    printed = [f"search code {step:2d}: full scale {value:.3f} uA" for step, value in log]
    printed += [
        f"trim_code = {code}",
        f"pretrim_error_pct = {error_pct(pretrim, target):.3f}",
        f"pretrim_error_at_temp_pct = {error_pct(pretrim_here, target):.3f}",
        f"fs_ua = {trimmed:.3f}",
        f"fs_error_pct = {error_pct(trimmed, target):.3f}",
    ]
    for reference, found, _, full_scale in offsets:
        printed.append(f"reference {reference:g} uA: trim code {found}, full scale {full_scale:.3f} uA")
        printed.append(f"fs_error_offref_pct = {error_pct(full_scale, target):.3f}")
    with open(os.path.join(folder, "trim.log"), "w") as handle:
        handle.write("\n".join(record) + "\n")
    return printed


def main(names, target, argv=None):
    """Entry point of a trim bench script; the reference current comes from SERSTEP_IREF_UA or --iref-ua."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--iref-ua", type=float, default=float(os.environ.get("SERSTEP_IREF_UA", "10")))
    arguments = parser.parse_args(argv)
    try:
        printed = run_bench(names, target, arguments.iref_ua, os.environ, Session)
    except (TrimError, SpiceError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0
