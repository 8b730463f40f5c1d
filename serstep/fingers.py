"""Parallel MOS fingers of an extracted netlist merged into one multi-finger device."""

from serstep.spice import number as spice_number

SIZES = ("w", "l", "ad", "as", "pd", "ps")
ALLOWED = set(SIZES) | {"nf"}


class FingerError(ValueError):
    pass


def number(text, where):
    try:
        return spice_number(text)
    except ValueError:
        raise FingerError(f"{where}: '{text}' is not a number") from None


def fmt(value):
    return f"{value:.8g}"


def parse_mos(tokens, where):
    if len(tokens) < 6:
        raise FingerError(f"{where}: a MOS line needs a name, four nodes and a model")
    name, drain, gate, source, bulk, model = tokens[:6]
    params = {}
    for item in tokens[6:]:
        key, equals, value = item.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise FingerError(f"{where}: can't read '{item}'")
        if key not in ALLOWED:
            raise FingerError(f"{where}: parameter '{key}' is not one that merges")
        params[key] = number(value, where)
    missing = [key for key in SIZES if key not in params]
    if missing:
        raise FingerError(f"{where}: MOS {name} has no {', '.join(missing)}")
    fingers = params.get("nf", 1.0)
    if fingers < 1 or fingers != int(fingers):
        raise FingerError(f"{where}: nf of {name} is not a whole number")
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
