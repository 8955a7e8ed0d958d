# Merge extracted MOS fingers
import collections
import re
import sys

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([unpfa]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups = collections.OrderedDict()
    kept = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or not fields[5].startswith("sg13_lv_"):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if "m" in params:
            raise ValueError(f"finger already multiplied: {line.strip()}")
        other = tuple(sorted((k, v) for k, v in params.items() if k not in ("as", "ad", "ps", "pd")))
        key = (tuple(sorted((drain, source))), gate, bulk, model, other)
        groups.setdefault(key, []).append((drain, source, params))

    # Write each group as one instance with m copies, never with ng: the kit's
    # models divide the outer fringe capacitance by ng, which would drop the
    # fringe of every finger but one. Each copy takes the mean junction of its
    # side, so the totals are kept.
    merged = []
    for index, ((sides, gate, bulk, model, other), fingers) in enumerate(groups.items()):
        count = len(fingers)
        area = dict.fromkeys(sides, 0.0)
        perimeter = dict.fromkeys(sides, 0.0)
        for drain, source, params in fingers:
            area[drain] += value(params["ad"])
            perimeter[drain] += value(params["pd"])
            area[source] += value(params["as"])
            perimeter[source] += value(params["ps"])
        first, second = sides
        rest = " ".join(f"{k}={v}" for k, v in other)
        merged.append(f"XM{index} {first} {gate} {second} {bulk} {model} {rest} m={count}"
                      f" ad={area[first] / count:.6g} pd={perimeter[first] / count:.6g}"
                      f" as={area[second] / count:.6g} ps={perimeter[second] / count:.6g}\n")

    end = next(k for k, line in enumerate(kept) if line.lower().startswith(".ends"))
    fingers = sum(len(group) for group in groups.values())
    return kept[:end] + merged + kept[end:], fingers, len(merged)


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines, fingers, devices = merge(handle.readlines())
    with open(target, "w") as handle:
        handle.writelines(lines)
    print(f"merge_fingers: {fingers} fingers into {devices} instances, {target}")
