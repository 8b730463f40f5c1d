import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep.fingers import FingerError, group_key, merge, mos_line, number, parse_mos  # noqa: E402

KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(RuntimeError):
    pass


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
    except (NetlistError, FingerError) as error:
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
