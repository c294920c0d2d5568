# ----------------------------------------------------------------
# simnet.py: extracted core, fingers merged per instance
# ----------------------------------------------------------------
# Magic extracts every finger as its own transistor: 220 where the schematic has
# 63 instances, which made each whole-divider run 3.2 times slower than on the
# schematic. This writes the netlist that the sign-off simulates: Magic's every
# capacitor, resistor and MIM as extracted, and its fingers merged back into the
# schematic's instances (each instance one mismatch draw, as in the schematic):
# an instance is its drawn finger times m, since the kit's model of one device
# with ng fingers carries 17 % less gate capacitance than the same fingers apart
# (4.74 against 3.94 fF for 4 um in two fingers, tt); the drawn junction areas are
# shared equally among the fingers of a group.
# Magic leaves each rppd body as a floating net (fF to vss behind 1e15 ohm): those
# nets and their capacitors are dropped; they join nothing, and they slowed each
# run by 40 %. The tank shunts' bodies go too (2 fF to vss each): their middle sits
# at the tank's midpoint, so that a node would see about a sixth of it.

import re
import sys
from collections import defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def num(text):
    """SPICE number with an optional scale letter."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    return float(m.group(1)) * scale[m.group(2)[:1].lower()]


def params(fields):
    return {k.lower(): v for k, v in (f.split("=", 1) for f in fields if "=" in f)}


def schematic(path):
    """The core's transistors, flattened: (name, d, g, s, b, model, params)."""
    subs, cur = {}, None
    for line in open(path):
        f = line.split("$")[0].split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            cur = subs[f[1]] = {"ports": [p for p in f[2:] if "=" not in p], "lines": []}
        elif f[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur["lines"].append(f)
    out = []
    for f in subs["addivq_core"]["lines"]:
        if f[0][0].upper() != "X":
            continue
        if len(f) > 5 and f[5] in MOS:
            out.append((f[0], *f[1:5], f[5], params(f[6:])))
        elif any(t in subs for t in f[1:]):                   # a bank unit
            cell = next(t for t in f[1:] if t in subs)
            sub = subs[cell]
            conn = dict(zip(sub["ports"], f[1:1 + len(sub["ports"])]))
            for g in sub["lines"]:
                if len(g) > 5 and g[5] in MOS:
                    net = lambda n: conn.get(n, f"{f[0]}_{n}".lower())   # noqa: E731
                    out.append((f"{f[0]}_{g[0]}", *map(net, g[1:5]), g[5], params(g[6:])))
    return out


def main(extracted, schem, target):
    lines = open(extracted).read().splitlines()
    groups = defaultdict(lambda: {"w": 0.0, "area": defaultdict(float), "perim": defaultdict(float), "n": 0})
    keep = []
    for line in lines:
        f = line.split()
        if len(f) > 5 and f[0][0] in "Xx" and f[5] in MOS:
            d, g, s, b, model, p = *f[1:5], f[5], params(f[6:])
            grp = groups[(model, g, b, p["l"], frozenset((d, s)))]
            grp["w"] += num(p["w"])
            grp["n"] += 1
            grp["area"][d] += num(p["ad"])
            grp["area"][s] += num(p["as"])
            grp["perim"][d] += num(p["pd"])
            grp["perim"][s] += num(p["ps"])
        else:
            keep.append(line)
    insts = defaultdict(list)
    for name, d, g, s, b, model, p in schematic(schem):
        insts[(model, g, b, p["l"], frozenset((d, s)))].append((name, d, g, s, b, model, p))
    if set(insts) != set(groups):
        sys.exit(f"simnet: transistor groups differ: {sorted(map(str, set(insts) ^ set(groups)))}")
    body = []
    for key, members in sorted(insts.items(), key=lambda kv: kv[1][0][0]):
        grp, m = groups[key], len(members)
        w_sch = sum(num(p["w"]) for *_, p in members)
        if abs(grp["w"] - w_sch) > 0.01 * w_sch:
            sys.exit(f"simnet: {members[0][0]} group width {grp['w']:.3g} against {w_sch:.3g}")
        if grp["n"] % m:
            sys.exit(f"simnet: {members[0][0]} group has {grp['n']} fingers for {m} instances")
        n = grp["n"]
        for name, d, g, s, b, model, p in members:
            body.append(f"{name} {d} {g} {s} {b} {model} w={grp['w'] / n * 1e6:.6g}u l={p['l']} ng=1 "
                        f"m={n // m} ad={grp['area'][d] / n:.4g} as={grp['area'][s] / n:.4g} "
                        f"pd={grp['perim'][d] / n:.4g} ps={grp['perim'][s] / n:.4g} pre_layout=0")
    floating = {line.split()[1] for line in keep if line.startswith("Rfloat")}
    head = [line for line in keep if line.lower().startswith(".subckt")]
    rest = [line for line in keep if not line.lower().startswith((".subckt", "*"))
            and not (line[:1] in "CR" and floating & set(line.split()[1:3]))]
    with open(target, "w") as out:
        out.write("* addivq_core: generated by layout/simnet.py from Magic's extraction; do not edit\n")
        out.write("\n".join(head + body + rest) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:4])
