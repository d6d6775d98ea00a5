"""Write the parallel fingers of an extracted netlist as one device each, with a multiplier.

    python layout/merge_fingers.py EXTRACTED.spice OUT.spice

Magic writes every finger of a multi-finger MOS as a device of its own (H1 and M2 of lna_core are
over 600), which makes the whole amplifier's transient benches too slow. Fingers that share gate,
bulk, model, length, width and finger count, and join the same two nets at their drain and source,
become one instance with m set to their number and their junction areas and perimeters averaged.
The kit's model multiplies every current and charge by m, and scales its mismatch with m, so the
instance simulates as the fingers did one by one. (Writing them as one device of ng fingers instead
would not: the kit divides the fringe capacitance by ng, and in a scratch deck at ss_hot one
80-finger NMOS of 2 um fingers had about a quarter less gate capacitance than its 80 fingers.) Every other line, the capacitances included, is
copied as it is, so no wiring capacitance is lost.
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def value(text):
    """A SPICE number with its scale suffix, as a float; anything else is an error."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def lines_of(text):
    """The netlist's lines with '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def merge(text):
    out, groups = [], {}
    for line in lines_of(text):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MOS:
            out.append(line)
            continue
        name, d, g, s, b, model = words[:6]
        params = dict(w.split("=", 1) for w in words[6:])
        ng = int(value(params.get("ng", "1")))
        w, l, m = value(params["w"]), value(params["l"]), int(value(params.get("m", "1")))
        key = (model, g, b, tuple(sorted((d, s))), round(l * 1e9), round(w * 1e9), ng)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "w": w, "ng": ng, "l": l, "m": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "rest": {}}
            out.append(key)
        dev = groups[key]
        flip = d != dev["d"]  # the same two nets the other way round: its drain is our source
        dev["m"] += m
        for side, other in (("d", "s"), ("s", "d")):
            mine = other if flip else side
            dev["a" + mine] += m * value(params.get("a" + side, "0"))
            dev["p" + mine] += m * value(params.get("p" + side, "0"))
        dev["rest"].update({k: v for k, v in params.items()
                            if k not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps")})
    text_out = []
    for item in out:
        if isinstance(item, tuple):
            dev = groups[item]
            rest = " ".join(f"{k}={v}" for k, v in dev["rest"].items())
            each = {k: dev[k] / dev["m"] for k in ("ad", "as", "pd", "ps")}
            text_out.append(
                f"{dev['name']} {dev['d']} {item[1]} {dev['s']} {item[2]} {item[0]} "
                f"w={dev['w']:.6g} l={dev['l']:.6g} ng={dev['ng']} m={dev['m']} "
                f"ad={each['ad']:.6g} as={each['as']:.6g} pd={each['pd']:.6g} ps={each['ps']:.6g} "
                f"{rest}".rstrip())
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    with open(sys.argv[1]) as f:
        text = f.read()
    merged, count = merge(text)
    if count == 0:
        sys.exit(f"{sys.argv[1]}: no MOS device found")
    with open(sys.argv[2], "w") as f:
        f.write("* merged from " + sys.argv[1] + " by layout/merge_fingers.py: generated, not edited\n")
        f.write(merged)
    print(f"{sys.argv[2]}: {count} MOS devices")


if __name__ == "__main__":
    main()
