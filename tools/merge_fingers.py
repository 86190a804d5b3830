import re
import sys
from collections import OrderedDict

SIZE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"merge_fingers: can't read the value {text!r}")
    return float(match.group(1)) * SIZE.get(match.group(2), 1.0)


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if not fields or not line[0] in "Xx" or len(fields) < 6 or fields[5] not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(item.split("=", 1) for item in fields[6:])
        if set(params) - {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}:
            raise ValueError(f"merge_fingers: unexpected parameters on {name}: {sorted(params)}")
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (model, drain, gate, source, bulk) + tuple(params.get(p) for p in ("w", "l", "ad", "as", "pd", "ps", "pre_layout"))
        if key not in groups:
            groups[key] = [name, 0]
            out.append(key)
        groups[key][1] += 1
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, drain, gate, source, bulk, width, length, ad, as_, pd, ps, layout = item
        name, count = groups[item]
        extra = f" pre_layout={layout}" if layout is not None else ""
        text.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} ad={ad} as={as_} pd={pd} "
                    f"ps={ps} m={count}{extra}")
    return text


if __name__ == "__main__":
    source = open(sys.argv[1]).read().splitlines()
    merged = merge(source)
    print("* merged by tools/merge_fingers.py from " + sys.argv[1] + ": identical parallel fingers as one device with m")
    print("\n".join(merged))
