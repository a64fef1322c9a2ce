"""Count the devices under a subcircuit of the project's netlists (cells netlisted into
build/cells/, levels in spice/): python3 tools/devcount.py [SUBCKT ...]."""
import glob
import re
import sys
from functools import lru_cache

KINDS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "rppd", "cap_cmim": "cap_cmim"}
subs = {}
for path in glob.glob("build/cells/*.spice") + glob.glob("spice/*.spice"):
    text = re.sub(r"\n\+", " ", open(path).read())
    cur = None
    for line in text.splitlines():
        line = line.split("$")[0]
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = []
        elif t[0].lower().startswith(".ends"):
            cur = None
        elif cur and t[0][0] in "xX":
            subs[cur].append([x for x in t[1:] if "=" not in x][-1])


@lru_cache(None)
def count(name):
    c = dict.fromkeys(("mos", "rppd", "cap_cmim"), 0)
    for m in subs.get(name, []):
        if m in KINDS:
            c[KINDS[m]] += 1
        elif m in subs:
            for k, v in count(m).items():
                c[k] += v
    return c


for name in sys.argv[1:] or ["alongcal"]:
    if name not in subs:
        sys.exit(f"no subcircuit {name}")
    print(name, " ".join(f"{k}={v}" for k, v in count(name).items()))
