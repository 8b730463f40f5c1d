import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from serstep import trim
from serstep.spice import Session, SpiceError

TARGET_UA = 255.0
SEARCH_TEMP = 27
OFF_REFERENCES_UA = (8.8, 11.2)

DECK = """Serstep full-scale trim session
.include {header}
.include {netlist}

* supply and reference
vdd vdd 0 {{vdd}}
iref vdd iref {iref_ua}u
rref vdd iref 100meg

* dac at full scale into the load, normal mode
xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 en vbp vbc serstep_ref
xarray vdd 0 vbp vbc high high high high high high high high high high high high high high high high high high high iopa iona serstep_array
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


def full_scale_ua(session, code, vdd, temp):
    levels = [vdd if code >> bit & 1 else 0.0 for bit in range(trim.BITS)]
    commands = [f"option temp={temp}"]
    commands += [f"alter vtrim{bit} dc = {level}" for bit, level in enumerate(levels)]
    commands.append("op")
    return 1e6 * session.value("i(vmeasp)", *commands)


def trim_at(session, iref_ua, vdd, temp):
    session.run(f"alter iref dc = {iref_ua}u")
    code, log = trim.search(lambda c: full_scale_ua(session, c, vdd, SEARCH_TEMP), TARGET_UA)
    return code, log, full_scale_ua(session, code, vdd, temp)


def error_pct(full_scale):
    return 100 * (full_scale / TARGET_UA - 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--iref-ua", type=float, default=float(os.environ.get("SERSTEP_IREF_UA", "10")))
    arguments = parser.parse_args()

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ.get("SIGNOFF_TEMP", SEARCH_TEMP))
    except (KeyError, ValueError) as error:
        print(f"trim: environment incomplete: {error}", file=sys.stderr)
        return 2

    deck = os.path.join(folder, "trim_session.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, iref_ua=arguments.iref_ua))

    session = Session(deck, folder)
    try:
        pretrim = full_scale_ua(session, trim.RESET_CODE, vdd, SEARCH_TEMP)
        pretrim_here = full_scale_ua(session, trim.RESET_CODE, vdd, temp)
        code, log, trimmed = trim_at(session, arguments.iref_ua, vdd, temp)
        offsets = [(iref_ua,) + trim_at(session, iref_ua, vdd, temp) for iref_ua in OFF_REFERENCES_UA]
    except (trim.TrimError, SpiceError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        session.close(os.path.join(folder, "ngspice_session.log"))

    with open(os.path.join(folder, "trim.log"), "w") as handle:
        for iref_ua, found, steps in [(arguments.iref_ua, code, log)] + [entry[:3] for entry in offsets]:
            handle.write(f"# reference {iref_ua:g} uA, search at {SEARCH_TEMP} C, target {TARGET_UA:g} uA\n")
            for step, value in steps:
                handle.write(f"{step} {value:.4f}\n")
            handle.write(f"code {found}\n")
    for step, value in log:
        print(f"search code {step:2d}: full scale {value:.3f} uA")
    print(f"trim_code = {code}")
    print(f"pretrim_error_pct = {error_pct(pretrim):.3f}")
    print(f"pretrim_error_at_temp_pct = {error_pct(pretrim_here):.3f}")
    print(f"fs_ua = {trimmed:.3f}")
    print(f"fs_error_pct = {error_pct(trimmed):.3f}")
    for iref_ua, found, _, full_scale in offsets:
        print(f"reference {iref_ua:g} uA: trim code {found}, full scale {full_scale:.3f} uA")
        print(f"fs_error_offref_pct = {error_pct(full_scale):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
