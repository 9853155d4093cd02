"""Gives the extracted low-noise stage the schematic's device and net names.

Magic numbers the devices it extracts (X0, X1, ...) and draws a device of several fingers or halves as several
devices. The benches probe the stage by its schematic names, so each drawn device is assigned to the schematic
device whose nets it shares, and the pieces of one schematic device are joined into one instance, as lvs merges
parallel devices (widths, fingers and junction areas added). Wiring capacitors are kept as extracted.

Devices take the schematic's dotted paths (xota.xm1), which signoff leaves alone in a deck's device probes. Nets
keep the x_n form of signoff's extraction (xota_tail), because signoff rewrites a deck's node probes into a drawn
cell that way.
"""

import argparse
import collections
import os
import re
import sys

CELLS = ("lna", "lna_ota", "lna_cmfb", "pseudores", "prbias")
MOS = ("sg13_lv_pmos", "sg13_lv_nmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def words_of(path):
    """Logical lines of a SPICE file as word lists, comments dropped and continuations joined."""
    lines = []
    for line in open(path):
        line = line.split("*")[0] if not line.lstrip().startswith("*") else ""
        words = line.split()
        if not words:
            continue
        if words[0] == "+" and lines:
            lines[-1].extend(words[1:])
        else:
            lines.append(words)
    return lines


def read_schematic(folder):
    subckts, current = {}, None
    for cell in CELLS:
        for words in words_of(os.path.join(folder, cell + ".spice")):
            head = words[0].lower()
            if head == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "parts": []}
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["parts"].append((words[0].lower(), nodes[:-1], nodes[-1], values))
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    nets = nets or {}
    devices = []
    for part, nodes, model, values in subckts[name]["parts"]:
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            devices.extend(flatten(subckts, model, prefix + part + ".", inner))
        else:
            devices.append(dict(name=prefix + part, model=model, nets=mapped, values=values))
    return devices


def read_extracted(path):
    ports, devices, others = None, [], []
    for words in words_of(path):
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head == ".ends":
            continue
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append(dict(name=words[0], model=nodes[-1], nets=nodes[:-1], values=values))
        else:
            others.append(words)
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    return ports, devices, others


def key(device, nets):
    """Model, length and nets of a device, with drain and source unordered."""
    model = device["model"]
    named = [nets.get(net) for net in device["nets"]]
    if model in MOS:
        drain, gate, source, bulk = named
        ends = tuple(sorted((drain or "?", source or "?")))
        return (model, round(number(device["values"]["l"]), 9), gate, bulk, ends)
    return (model, round(number(device["values"]["l"]), 9), round(number(device["values"]["w"]), 9), *named)


def resolve(schematic, drawn, nets):
    """Names the extracted nets that carry no schematic name, from the devices they join.

    Each round binds the device with the fewest fitting schematic devices, so a net between two series devices
    takes its name from the device that tells the sides apart."""
    named = set(nets.values())

    def orders(device):
        yield device["nets"]
        if device["model"] in MOS:
            drain, gate, source, bulk = device["nets"]
            yield [source, gate, drain, bulk]

    def fits(device):
        found = []
        for candidate in schematic:
            if candidate["model"] != device["model"] or len(candidate["nets"]) != len(device["nets"]):
                continue
            if number(candidate["values"]["l"]) != number(device["values"]["l"]):
                continue
            for order in orders(device):
                pairs = list(zip(order, candidate["nets"]))
                if all(nets[ours] == theirs if ours in nets else theirs not in named for ours, theirs in pairs):
                    found.append(pairs)
        return found

    while True:
        open_devices = [device for device in drawn if any(net not in nets for net in device["nets"])
                        and len(set(device["nets"])) > 1]
        choices = [(len(found), index, found) for index, device in enumerate(open_devices)
                   for found in [fits(device)] if found]
        if not choices:
            return
        _, _, found = min(choices, key=lambda choice: choice[:2])
        for ours, theirs in found[0]:
            if ours not in nets:
                nets[ours] = theirs
                named.add(theirs)


def flat(net):
    return net.replace(".", "_")


def join(schematic_device, pieces):
    """One instance line for a schematic device from its drawn pieces."""
    model = schematic_device["model"]
    name = schematic_device["name"]
    if model not in MOS:
        values = " ".join(f"{key}={value}" for key, value in pieces[0]["values"].items())
        return f"{name} {' '.join(flat(net) for net in schematic_device['nets'])} {model} {values}"
    drain, gate, source, bulk = schematic_device["nets"]
    totals = collections.Counter()
    for piece in pieces:
        values = piece["values"]
        flipped = piece["mapped"][0] != drain
        totals["w"] += number(values["w"])
        totals["ng"] += int(values.get("ng", 1))
        for ours, theirs in (("as", "ad"), ("ps", "pd")):
            first, second = (theirs, ours) if flipped else (ours, theirs)
            totals[ours] += number(values.get(first, "0"))
            totals[theirs] += number(values.get(second, "0"))
    length = pieces[0]["values"]["l"]

    # the extraction's own model switches, such as pre_layout=0, which drops the fringe the wiring now carries
    summed = {"w", "l", "ng", "as", "ad", "ps", "pd"}
    extra = {name: value for name, value in pieces[0]["values"].items() if name not in summed}
    if any({name: value for name, value in piece["values"].items() if name not in summed} != extra for piece in pieces):
        raise ValueError(f"{schematic_device['name']}: its pieces differ in their model parameters")
    tail = "".join(f" {name}={value}" for name, value in extra.items())
    return (f"{name} {flat(drain)} {flat(gate)} {flat(source)} {flat(bulk)} {model} w={totals['w'] * 1e6:.6g}u l={length} ng={totals['ng']}"
            f" as={totals['as'] * 1e12:.6g}p ad={totals['ad'] * 1e12:.6g}p"
            f" ps={totals['ps'] * 1e6:.6g}u pd={totals['pd'] * 1e6:.6g}u{tail}")


def rename(schematic_folder, extracted_path):
    schematic = flatten(read_schematic(schematic_folder), "lna")
    ports, drawn, others = read_extracted(extracted_path)

    # nets: signoff writes a schematic net x/n as x_n
    schematic_nets = {net for device in schematic for net in device["nets"]}
    nets = {net.replace(".", "_"): net for net in schematic_nets}
    nets = {ours: theirs for ours, theirs in nets.items()
            if any(ours in device["nets"] for device in drawn) or ours in ports}
    resolve(schematic, drawn, nets)

    # dummies: every terminal on one net
    dummies = [device for device in drawn if len(set(device["nets"])) == 1]
    active = [device for device in drawn if len(set(device["nets"])) > 1]
    missing = sorted({net for device in active for net in device["nets"] if net not in nets})
    if missing:
        raise ValueError(f"extracted nets with no schematic name: {' '.join(missing)}")

    # pieces of each schematic device
    groups = collections.defaultdict(list)
    for device in schematic:
        groups[key(device, {net: net for net in device["nets"]})].append(device)
    pieces = collections.defaultdict(list)
    for device in active:
        device["mapped"] = [nets[net] for net in device["nets"]]
        found = key(device, nets)
        if found not in groups:
            raise ValueError(f"{device['name']}: no schematic device on {' '.join(device['mapped'])} ({device['model']})")
        pieces[found].append(device)

    lines = []
    for found, members in groups.items():
        drawn_pieces = pieces.get(found, [])
        if members[0]["model"] in MOS:
            wanted = sum(number(member["values"]["w"]) for member in members)
            got = sum(number(piece["values"]["w"]) for piece in drawn_pieces)
            if abs(got - wanted) > 0.01 * wanted:
                raise ValueError(f"{members[0]['name']}: {got * 1e6:g} um drawn against {wanted * 1e6:g} um")
            # equal members share the pieces in turn
            share = [[] for _ in members]
            for index, piece in enumerate(sorted(drawn_pieces, key=lambda piece: piece["name"])):
                share[index % len(members)].append(piece)
            for member, its in zip(members, share):
                if not its:
                    raise ValueError(f"{member['name']}: no drawn piece")
                lines.append(join(member, its))
        else:
            if len(drawn_pieces) != len(members):
                raise ValueError(f"{members[0]['name']}: {len(drawn_pieces)} drawn against {len(members)}")
            for member, piece in zip(members, drawn_pieces):
                lines.append(join(member, [piece]))

    for index, device in enumerate(dummies, 1):
        values = " ".join(f"{name}={value}" for name, value in device["values"].items())
        net = flat(nets.get(device["nets"][0], device["nets"][0]))
        lines.append(f"xdummy{index} {' '.join([net] * len(device['nets']))} {device['model']} {values}")

    for words in others:
        mapped = [words[0]] + [flat(nets.get(word, word)) for word in words[1:3]] + words[3:]
        lines.append(" ".join(mapped))
    return ports, lines, len(drawn), len(schematic)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist of the stage, as signoff extract writes it")
    parser.add_argument("output")
    parser.add_argument("--schematic", default="spice", help="folder of the stage's schematic cells")
    arguments = parser.parse_args()
    try:
        ports, lines, drawn, schematic = rename(arguments.schematic, arguments.extracted)
    except ValueError as error:
        sys.exit(f"extracted: {error}")
    with open(arguments.output, "w") as output:
        output.write(f"* generated by python/sukfe/extracted.py from {arguments.extracted}, never edit\n")
        output.write(f"* {drawn} drawn devices joined into the {schematic} of the schematic, and the dummies\n")
        output.write(f".subckt lna {' '.join(ports)}\n")
        output.write("\n".join(lines) + "\n.ends lna\n")


if __name__ == "__main__":
    main()
