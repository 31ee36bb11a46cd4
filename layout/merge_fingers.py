"""Merge the parallel fingers of an extracted netlist into one device with a multiplier.

python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice

Magic extracts every finger as a transistor of its own, which triples the MOS count of the
drawn core and so the cost of every transient. Fingers that share every net and every size
become one device with m set to their count and the mean of their junction areas and
perimeters, which is the same circuit: the kit's models scale current, charge and the
mismatch sigma by m. Everything else is copied unchanged.
"""

import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15, "m": 1e-3}


class NetlistError(ValueError):
    pass


def value(text):
    found = SIZE.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise NetlistError(f"cannot read the size {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def unit(number, suffix):
    return f"{number / SCALE[suffix]:.6g}{suffix}"


def merge(lines):
    merged, kept = {}, []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in MOS_MODELS:
            kept.append((None, line))
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for field in fields[6:]:
            if "=" not in field:
                raise NetlistError(f"{name}: unexpected field {field!r}")
            key, text = field.split("=", 1)
            params[key.lower()] = text
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{name}: no w or l")
        value(params["w"])
        value(params["l"])
        key = (model, gate, bulk, frozenset((drain, source)),
               tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("m",))))
        if key not in merged:
            merged[key] = {"name": name, "drain": drain, "source": source, "params": dict(params),
                           "sums": {k: 0.0 for k in SUMMED}, "count": 0}
            kept.append((key, None))
        device = merged[key]
        if drain != device["drain"]:
            params = {FLIPPED.get(k, k): v for k, v in params.items()}
        count = int(params.get("m", "1"))
        for k in SUMMED:
            if k in params:
                device["sums"][k] += count * value(params[k])
        device["count"] += count
    out = []
    for key, line in kept:
        if key is None:
            out.append(line)
            continue
        device = merged[key]
        model, gate, bulk = key[0], key[1], key[2]
        params = device["params"]
        for k, suffix in (("ad", "p"), ("as", "p"), ("pd", "u"), ("ps", "u")):
            if k in params:
                params[k] = unit(device["sums"][k] / device["count"], suffix)
        params["m"] = str(device["count"])
        text = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} {text}\n")
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]}: no subcircuit")
        out = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.writelines(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
