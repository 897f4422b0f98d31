"""Wiring capacitance on the trap's x and y in the C-only extraction (signoff extract first).

Run: $PYTHON_EXE layout/netcap.py [build/extracted/trap.spice] [NET ...] [--top N]
Prints, for each net, the sum of the extracted capacitors on it (the devices' own capacitance
is in their models, not here), its largest neighbours, and the coupling between the nets named.
"""
import sys
from collections import defaultdict

args = sys.argv[1:]
ntop = 6
if "--top" in args:
    i = args.index("--top")
    ntop = int(args[i + 1])
    del args[i:i + 2]
path = args[0] if args else "build/extracted/trap.spice"
nets = args[1:] or ["x", "y"]

to = {n: defaultdict(float) for n in nets}
with open(path) as f:
    for line in f:
        t = line.split()
        if len(t) < 4 or not t[0].upper().startswith("C"):
            continue
        a, b, v = t[1], t[2], t[3]
        mult = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(v[-1].lower(), None)
        v = float(v[:-1]) * mult if mult else float(v)
        for n in nets:
            if a == n and b != n:
                to[n][b] += v
            elif b == n and a != n:
                to[n][a] += v
for n in nets:
    total = sum(to[n].values())
    top = sorted(to[n].items(), key=lambda kv: -kv[1])[:ntop]
    print(f"wiring {n} = {total * 1e15:.1f} fF  (" +
          ", ".join(f"{k} {v * 1e15:.1f}" for k, v in top) + ")")
for i, a in enumerate(nets):
    for b in nets[i + 1:]:
        print(f"wiring {a}-{b} = {to[a].get(b, 0.0) * 1e15:.1f} fF")
