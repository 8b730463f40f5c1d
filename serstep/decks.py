import re

EDGE_NS = 0.2


class DeckError(ValueError):
    pass


def pwl(name, node, points, initial=0):
    """Source through 1 kOhm stepping to each (time in us, level 0 or 1) in turn, with 0.2 ns edges."""
    text = [f"0 {{{initial}*vdd}}" if initial else "0 0"]
    level = initial
    for time_us, new in points:
        if new != level:
            text.append(f"{time_us:.4f}u {{{level}*vdd}}")
            text.append(f"{time_us + EDGE_NS * 1e-3:.5f}u {{{new}*vdd}}")
            level = new
    return [f"v{name} {node}_source 0 pwl({' '.join(text)})", f"r{name} {node}_source {node} 1k"]


def common_lines(env, *includes):
    """Models, cells and the normal-mode supply, reference, enable and reset trim code."""
    lines = [f".include {env['HEADER']}", f".include {env['NETLIST']}"]
    lines += [f".include {path}" for path in includes]
    return lines + [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "rref vdd iref 100meg",
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        "rtrimlow trimlow 0 1k",
        "rtrimhigh vdd trimhigh 1k",
    ]


def core_line(controls, core="serstep_core"):
    return ("xcore vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en "
            + " ".join(controls) + f" outp outn cko {core}")


def parameter(text, name):
    """Value of the one integer parameter or localparam called name in SystemVerilog text.

    A parameter of the module header gives its default, which ends in a comma unless it is the last.
    """
    mentions = [line for line in text.splitlines()
                if re.search(rf"\b(localparam|parameter)\b.*\b{name}\b", line.split("//")[0])]
    if len(mentions) != 1:
        raise DeckError(f"expected one parameter {name}, found {len(mentions)}")
    match = re.fullmatch(rf"\s*(localparam|parameter)\s+int\s+{name}\s*=\s*(\d+)\s*[;,]?\s*(//.*)?", mentions[0])
    if not match:
        raise DeckError(f"unreadable parameter line {mentions[0].strip()!r}")
    return int(match.group(2))
