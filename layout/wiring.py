import os
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build/extracted/lna.spice")
LIMIT = 3.0

# nets that move with the input common mode, besides the dummy capacitors' floating plates
FOLLOWING = {"sump", "sumn", "inp", "inn", "outp", "outn", "fbp", "fbn", "cms", "vref", "xota_tail"}

MIRROR = {"sump": "sumn", "inp": "inn", "outp": "outn", "fbp": "fbn", "midp": "midn",
          "xrp1_mid": "xrn1_mid", "xrp2_mid": "xrn2_mid", "xota_foldn": "xota_foldp",
          "xota_topp": "xota_topn", "xota_nsp1": "xota_nsn1", "xota_nsp2": "xota_nsn2", "xcm_sa": "xcm_sb"}
MIRROR.update({value: key for key, value in list(MIRROR.items())})


def read(path):
    coupling = defaultdict(float)
    floating = set()
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            first, second = words[1], words[2]
            coupling[first, second] += float(words[3]) * 1e15
            coupling[second, first] += float(words[3]) * 1e15
        elif words[0][0] in "Xx" and "cap_cmim" in words and words[1] == words[2]:
            floating.add(words[1])
    return coupling, floating


def neighbours(coupling, net):
    return {other: value for (node, other), value in coupling.items() if node == net and other != net}


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    coupling, floating = read(path)
    near = {net: neighbours(coupling, net) for net in ("sump", "sumn")}
    failures = []

    # capacitance to each neighbour, mirrored rows side by side
    rows = sorted({net for net in near["sump"] if net not in floating | {"sumn"}}
                  | {MIRROR.get(net, net) for net in near["sumn"] if net not in floating | {"sump"}})
    print(f"{'sump to':<14} {'fF':>8}   {'sumn to':<14} {'fF':>8}   {'difference':>10}")
    for net in rows:
        mirror = MIRROR.get(net, net)
        positive, negative = near["sump"].get(net, 0.0), near["sumn"].get(mirror, 0.0)
        difference = positive - negative
        flag = ""
        if abs(difference) > LIMIT:
            flag = "  over"
            failures.append(f"sump to {net} against sumn to {mirror}")
        print(f"{net:<14} {positive:8.2f}   {mirror:<14} {negative:8.2f}   {difference:10.2f}{flag}")

    # totals
    print()
    totals = {}
    for net in ("sump", "sumn"):
        fixed = sum(value for other, value in near[net].items() if other not in FOLLOWING | floating)
        dummies = sum(value for other, value in near[net].items() if other in floating)
        totals[net] = fixed
        print(f"{net}: {sum(near[net].values()):.2f} fF in all, {fixed:.2f} fF to non-following nets, "
              f"{dummies:.2f} fF to dummy plates, {near[net].get(MIRROR[net], 0.0):.2f} fF to {MIRROR[net]}")
    difference = totals["sump"] - totals["sumn"]
    print(f"non-following difference: {difference:.2f} fF (limit {LIMIT:g})")
    if abs(difference) > LIMIT:
        failures.append("non-following total")

    if failures:
        print("over the limit: " + ", ".join(failures))
        sys.exit(1)


main()
