import sys

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def value_of(text):
    """A SPICE number with its scale suffix (1.2k, 3meg, 0.5u)."""
    lower = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * SCALE[suffix]
    return float(lower)


def parse_mos(line):
    """(name, terminals, model, parameters) of a transistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS:
        return None
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise NetlistError(f"unparsed parameter {field!r} in: {line.strip()}")
        try:
            params[key.lower()] = value_of(value)
        except ValueError:
            raise NetlistError(f"parameter {field!r} is not a number in: {line.strip()}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line.strip()}")
    return fields[0], fields[1:5], fields[5], params


def number(value):
    return f"{value:.6g}"


def merge(lines):
    """Merged lines and the counts (transistors read, dropped, written).

    Fingers in parallel (same drain and source in either order, gate, bulk, model,
    length and finger width) become one instance with nf fingers and summed width,
    junction areas and perimeters. A transistor with one net on all four terminals
    does nothing and is left out. Every other line is kept as it is.
    """
    out, groups, order, done = [], {}, [], {}
    read = dropped = 0
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in the extracted netlist")
        mos = parse_mos(line)
        if mos is None:
            if line.strip().lower().startswith(".ends"):
                base = len(done)
                for i, key in enumerate(order):
                    done[base + i] = groups[key]
                    out.append(("group", base + i))
                groups, order = {}, []
            out.append(("line", line))
            continue
        read += 1
        name, (drain, gate, source, bulk), model, params = mos
        if drain == gate == source == bulk:
            dropped += 1
            continue
        nf = params.get("nf", 1.0)
        finger = round(params["w"] / nf, 4)
        key = (frozenset((drain, source)), gate, bulk, model, params["l"], finger)
        if key not in groups:
            groups[key] = {"name": name, "terminals": (drain, gate, source, bulk), "model": model,
                           "l": params["l"], "nf": 0.0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
        group = groups[key]
        group["nf"] += nf
        for k in SUMMED:
            group[k] += params.get(k, 0.0)
    if order:
        raise NetlistError("transistors after the last .ends")

    merged, written = [], 0
    for kind, item in out:
        if kind == "line":
            merged.append(item)
            continue
        group = done[item]
        written += 1
        values = " ".join(f"{k}={number(group[k])}" for k in ("ad", "pd", "as", "ps", "w", "l", "nf"))
        merged.append(f"{group['name']} {' '.join(group['terminals'])} {group['model']} {values}\n")
    if read == 0:
        raise NetlistError("no transistors in the netlist")
    return merged, (read, dropped, written)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m wiltune.fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.readlines()
    merged, (read, dropped, written) = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by python3 -m wiltune.fingers from {argv[1]}\n")
        handle.writelines(merged)
    print(f"fingers: {read} transistors read, {dropped} with one net on all terminals left out, "
          f"{written} written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
