import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep.spice import number as spice_number  # noqa: E402

SIZES = ("w", "l", "ad", "as", "pd", "ps")
ALLOWED = set(SIZES) | {"nf"}
KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(RuntimeError):
    pass


def number(text, where):
    try:
        return spice_number(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None


def fmt(value):
    return f"{value:.8g}"


def is_mos(model):
    return "fet" in model.lower()


def kit_element(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    return len(names) >= 3 and names[-1].startswith(KIT_PREFIX)


def join_continuations(lines):
    joined = []
    for index, line in enumerate(lines, start=1):
        text = line.rstrip()
        if text.startswith("+"):
            if not joined or joined[-1][1].startswith("*"):
                raise NetlistError(f"line {index}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((index, text))
    return joined


def parse_mos(tokens, where):
    if len(tokens) < 6:
        raise NetlistError(f"{where}: a MOS line needs a name, four nodes and a model")
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for item in tokens[6:]:
        key, equals, value = item.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise NetlistError(f"{where}: can't read '{item}'")
        if key not in ALLOWED:
            raise NetlistError(f"{where}: parameter '{key}' is not one this script merges")
        params[key] = number(value, where)
    missing = [key for key in SIZES if key not in params]
    if missing:
        raise NetlistError(f"{where}: MOS {name} has no {', '.join(missing)}")
    fingers = params.get("nf", 1.0)
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{where}: nf of {name} is not a whole number")
    return {
        "name": name,
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": bulk,
        "model": model,
        "fingers": int(fingers),
        **{key: params[key] for key in SIZES},
    }


def group_key(device):
    width = round(device["w"] / device["fingers"], 6)
    pair = frozenset((device["drain"], device["source"]))
    return (device["model"], device["gate"], device["bulk"], round(device["l"], 6), width, pair)


def merge(devices):
    first = devices[0]
    merged = dict(first)
    for key in ("fingers", "w", "ad", "as", "pd", "ps"):
        merged[key] = 0
    for device in devices:
        # areas follow the net, so a finger drawn the other way round gives its source side to the drain
        flipped = device["drain"] != first["drain"]
        merged["fingers"] += device["fingers"]
        merged["w"] += device["w"]
        merged["ad"] += device["as"] if flipped else device["ad"]
        merged["as"] += device["ad"] if flipped else device["as"]
        merged["pd"] += device["ps"] if flipped else device["pd"]
        merged["ps"] += device["pd"] if flipped else device["ps"]
    return merged


def mos_line(device):
    nodes = " ".join(device[key] for key in ("drain", "gate", "source", "bulk"))
    sizes = f"w={fmt(device['w'])} l={fmt(device['l'])}"
    if device["fingers"] > 1:
        sizes += f" nf={device['fingers']}"
    areas = " ".join(f"{key}={fmt(device[key])}" for key in ("ad", "as", "pd", "ps"))
    return f"{device['name']} {nodes} {device['model']} {sizes} {areas}"


def shorted(device):
    return len({device[key] for key in ("drain", "gate", "source", "bulk")}) == 1


def merge_netlist(text):
    lines = join_continuations(text.splitlines())
    if not any(line.strip() for _, line in lines):
        raise NetlistError("the netlist is empty")

    output = ["* parallel fingers merged by scripts/merge_fingers.py"]
    groups = {}
    inside = False
    counts = {"mos": 0, "devices": 0, "dropped": 0}

    for index, line in lines:
        where = f"line {index}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            output.append(line)
            continue

        head = tokens[0].lower()
        if head == ".subckt":
            if inside or len(tokens) < 2:
                raise NetlistError(f"{where}: unexpected .subckt")
            inside = True
            groups = {}
            output.append(line)
        elif head == ".ends":
            if not inside:
                raise NetlistError(f"{where}: .ends with no .subckt")
            output = [mos_line(merge(groups[item])) if isinstance(item, tuple) else item for item in output]
            counts["devices"] += len(groups)
            inside = False
            output.append(line)
        elif not inside:
            raise NetlistError(f"{where}: element outside a subcircuit")
        elif head[0] == "x" and any(is_mos(token) for token in tokens[1:] if "=" not in token):
            device = parse_mos(tokens, where)
            counts["mos"] += 1
            # a device with every terminal on one net carries no current
            if shorted(device):
                counts["dropped"] += 1
                continue
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append(device)
        elif head[0] in "cr" and len(tokens) == 4:
            number(tokens[3], where)
            output.append(line)
        elif head[0] == "x" and kit_element(tokens):
            output.append(line)
        else:
            raise NetlistError(f"{where}: can't read '{line.strip()}'")

    if inside:
        raise NetlistError("the netlist ends inside a subcircuit (no .ends)")
    if counts["mos"] == 0:
        raise NetlistError("the netlist holds no MOS device")
    return "\n".join(output) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()

    try:
        if not args.source.is_file():
            raise NetlistError(f"{args.source} does not exist")
        merged, counts = merge_netlist(args.source.read_text())
    except NetlistError as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        args.target.unlink(missing_ok=True)
        return 1

    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(merged)
    print(f"{args.target}: {counts['mos']} MOS lines, {counts['dropped']} shorted dummies dropped, "
          f"{counts['devices']} devices written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
