import re
from collections import OrderedDict

# Magic extracts every finger of a MOS as a device of its own, which made the drawn core about ten times
# slower to simulate than its schematic. Fingers that share gate, bulk, model, length and the pair of
# diffusion nets are put back into one device of ng fingers with summed width and junctions, as the kit's
# subcircuit takes them when as is given.

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)$", re.I)


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """(name, nets, model, params) of an X line whose parameters are all key=value."""
    words = line.split(" ;")[0].split()
    positional = [word for word in words if "=" not in word]
    params = OrderedDict()
    for word in words[len(positional):]:
        if "=" not in word:
            raise ValueError(f"positional word after parameters: {line!r}")
        key, _, text = word.partition("=")
        params[key.lower()] = text
    if len(positional) < 3:
        raise ValueError(f"device line too short: {line!r}")
    return positional[0], positional[1:-1], positional[-1], params


def merge_parallel(text):
    """The netlist with parallel MOS fingers merged; every other line is kept as it is, in order.

    Fingers merge when model, gate, bulk, the unordered pair of drain and source, and every parameter
    other than w, as, ad, ps and pd agree. A finger drawn with drain and source the other way round
    brings its as and ps to the merged device's ad and pd.
    """
    lines = text.splitlines()
    groups = OrderedDict()
    place = {}
    for index, line in enumerate(lines):
        if not re.match(r"^\s*x", line, re.I):
            continue
        name, nets, model, params = parse_device(line)
        if model.lower() not in MOS_MODELS:
            continue
        if len(nets) != 4:
            raise ValueError(f"a MOS needs four nets: {line!r}")
        missing = [key for key in SUMMED if key not in params]
        if missing or "l" not in params:
            raise ValueError(f"MOS without {', '.join(missing or ['l'])}: {line!r}")
        if "ng" in params and value(params["ng"]) != 1:
            raise ValueError(f"MOS already has fingers: {line!r}")
        drain, source = nets[0], nets[2]
        others = tuple((key, value(text) if _NUMBER.match(text) else text)
                       for key, text in params.items() if key not in SUMMED + ("ng",))
        key = (_key(model, nets), others)
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "params": params, "sums": dict.fromkeys(SUMMED, 0.0),
                           "count": 0}
            place[index] = key
        group = groups[key]
        flipped = (drain, source) != (group["nets"][0], group["nets"][2])
        for summed in SUMMED:
            taken = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(summed, summed) if flipped else summed
            group["sums"][summed] += value(params[taken])
        group["count"] += 1
        place.setdefault(index, None)

    out = []
    for index, line in enumerate(lines):
        if index not in place:
            out.append(line)
        elif place[index] is not None:
            out.append(device_line(groups[place[index]]))
    return "\n".join(out) + "\n"


def device_line(group):
    sums = group["sums"]
    words = [group["name"], *group["nets"], group["model"]]
    words += [f"w={sums['w']:.6g}", f"ng={group['count']}"]
    words += [f"{key}={sums[key]:.6g}" for key in ("as", "ad", "ps", "pd")]
    words += [f"{key}={text}" for key, text in group["params"].items() if key not in SUMMED + ("ng",)]
    return " ".join(words)


def device_count(text, models=MOS_MODELS):
    return sum(1 for line in text.splitlines() if re.match(r"^\s*x", line, re.I)
               and parse_device(line)[2].lower() in models)


# SCHEMATIC NAMES
# Benches group noise and copy the tail by device name, so the extracted devices take the names of the
# schematic devices they stand for. A resistor drawn as a string of segments is found from the named
# nets at its two ends; its segments are named NAME, NAME_2, NAME_3 and so on along the string.

def subckt_devices(text, cell):
    """(name, nets, model, params) of every X line inside .subckt cell."""
    match = re.search(rf"^\s*\.subckt\s+{cell}\b(.*?)^\s*\.ends", text, re.S | re.M | re.I)
    if not match:
        raise ValueError(f"no .subckt {cell}")
    return [parse_device(line) for line in match.group(1).splitlines() if re.match(r"^\s*x", line, re.I)]


def _kind(model, nets):
    model = model.lower()
    if model in MOS_MODELS:
        return "mos"
    if model.startswith("cap_"):
        return "cap"
    if len(nets) == 3:
        return "res"
    raise ValueError(f"unknown device kind {model} with {len(nets)} nets")


def _key(model, nets, ends=None):
    kind = _kind(model, nets)
    if kind == "mos":
        drain, gate, source, bulk = nets
        return (model.lower(), gate, bulk, tuple(sorted((drain, source))))
    if kind == "cap":
        return (model.lower(), tuple(sorted(nets[:2])))
    return (model.lower(), tuple(sorted(ends if ends is not None else nets[:2])), nets[2])


def _strings(devices, named):
    """Resistor strings: lists of segment indices in order from one named end, with the two named ends."""
    resistors = [index for index, (_, nets, model, _) in enumerate(devices) if _kind(model, nets) == "res"]
    touching = {}
    for index in resistors:
        for net in devices[index][1][:2]:
            touching.setdefault(net, []).append(index)
    strings, seen = [], set()
    for index in resistors:
        if index in seen:
            continue
        ends = [net for net in devices[index][1][:2] if net in named]
        if not ends:
            continue
        order, net = [index], devices[index][1][1] if devices[index][1][0] == ends[0] else devices[index][1][0]
        seen.add(index)
        while net not in named:
            following = [other for other in touching.get(net, []) if other not in seen]
            if len(following) != 1:
                raise ValueError(f"resistor string breaks at net {net}")
            other = following[0]
            seen.add(other)
            order.append(other)
            a, b = devices[other][1][:2]
            net = b if a == net else a
        strings.append((order, (ends[0], net)))
    left = [devices[index][0] for index in resistors if index not in seen]
    if left:
        raise ValueError(f"resistor segments with no named end: {', '.join(left)}")
    return strings


def schematic_names(extracted, schematic, cell):
    """The extracted subcircuit with its devices named as in the schematic's."""
    wanted = subckt_devices(schematic, cell)
    named = {net for _, nets, _, _ in wanted for net in nets}
    header = re.search(rf"^\s*\.subckt\s+{cell}\b(.*)$", schematic, re.M | re.I)
    named |= set(header.group(1).split())
    # Devices on the same nets are parallel units of one kind (four filter capacitors, say), so any
    # extracted unit may take any of their names; they are handed out in the schematic's order.
    by_key = {}
    for name, nets, model, _ in wanted:
        by_key.setdefault(_key(model, nets), []).append(name)

    devices = subckt_devices(extracted, cell)
    renamed = {}
    for order, ends in _strings(devices, named):
        model, bulk = devices[order[0]][2], devices[order[0]][1][2]
        key = _key(model, [ends[0], ends[1], bulk], ends)
        if not by_key.get(key):
            raise ValueError(f"no schematic resistor {model} between {ends[0]} and {ends[1]}")
        base = by_key[key].pop(0)
        for position, index in enumerate(order):
            renamed[devices[index][0]] = base if position == 0 else f"{base}_{position + 1}"
    for name, nets, model, _ in devices:
        if _kind(model, nets) == "res":
            continue
        key = _key(model, nets)
        if not by_key.get(key):
            raise ValueError(f"extracted {name} ({model} on {' '.join(nets)}) has no schematic device")
        renamed[name] = by_key[key].pop(0)
    left = sorted(name for names in by_key.values() for name in names)
    if left:
        raise ValueError(f"schematic devices not found in the extraction: {', '.join(left)}")

    def rename(match):
        return match.group(1) + renamed.get(match.group(2), match.group(2))

    return re.sub(r"^(\s*)(x\S+)", rename, extracted, flags=re.M | re.I)
