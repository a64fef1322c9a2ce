"""Write an xschem leaf-cell schematic (.sch) and symbol (.sym) as text.
Every device at rotation 0, flip 0; each terminal gets a lab_pin on its pin."""
PR = "sg13g2_pr"
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

class Cell:
    def __init__(self, name, ports, cols=6, dx=300, dy=260):
        self.name, self.ports = name, ports      # ports: list of (name, dir) dir in i/o/io
        self.items, self.cols, self.dx, self.dy = [], cols, dx, dy
        self.n = 0
        self.texts = []
        self.rowtexts = {}

    def _pos(self):
        i = self.n; self.n += 1
        return 200 + (i % self.cols) * self.dx, 100 + (i // self.cols) * self.dy

    def row(self):
        """start a new row of the grid"""
        if self.n % self.cols:
            self.n += self.cols - self.n % self.cols

    def comment(self, text):
        """a free text line above the next grid row; consecutive lines stack upward"""
        self.row()
        r = self.n // self.cols
        k = self.rowtexts.get(r, 0)
        self.rowtexts[r] = k + 1
        self.texts.append((text, 200, 100 + r * self.dy - 60, 0.3, r, k))

    def mos(self, kind, name, d, g, s, b, w, l, note=""):
        x, y = self._pos()
        model = "sg13_lv_" + kind
        self.items.append((f"C {{{PR}/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X}}",
                           kind, x, y, {"D": d, "G": g, "S": s, "B": b}, note))

    def nmos(self, name, d, g, s, w, l, note="", b="vss"):
        self.mos("nmos", name, d, g, s, b, w, l, note)

    def pmos(self, name, d, g, s, w, l, note="", b="vdd"):
        self.mos("pmos", name, d, g, s, b, w, l, note)

    def res(self, name, p, m, w, l, note="", body="vss"):
        x, y = self._pos()
        self.items.append((f"C {{{PR}/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1}}",
                           "res", x, y, {"P": p, "M": m}, note))

    def cap(self, name, c0, c1, w, l, note="", m=1):
        x, y = self._pos()
        self.items.append((f"C {{{PR}/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m={m} spiceprefix=X}}",
                           "cap", x, y, {"c0": c0, "c1": c1}, note))

    def write(self, folder, header=""):
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}", "T {%s} 0 -3000 0 0 0.3 0.3 {}" % generated_by()]
        for i, line in enumerate(header.strip().splitlines()):
            out.append(f"T {{{line}}} 0 {-400 + 22 * i} 0 0 0.3 0.3 {{}}")
        sym = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}
        for i, (p, d) in enumerate(self.ports):
            out.append(f"C {{{sym[d]}}} {-200 if d != 'o' else -100} {-200 + 20 * i - 20 * len(self.ports)} 0 0 {{name=p{i + 1} lab={p}}}")
        k = 0
        for text, x, y, sz, r, k in self.texts:
            y = y - 24 * (self.rowtexts[r] - 1 - k)
            out.append(f"T {{{text}}} {x} {y} 0 0 {sz} {sz} {{}}")
        for line, kind, x, y, pins, note in self.items:
            out.append(line)
            for pin, (ox, oy) in PINS[kind].items():
                if pin in pins:
                    k += 1
                    out.append(f"C {{lab_pin.sym}} {x + ox} {y + oy} 0 0 {{name=l{k} lab={pins[pin]}}}")
            if note:
                out.append(f"T {{{note}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}")
        open(f"{folder}/{self.name}.sch", "w").write("\n".join(out) + "\n")
        self.write_sym(folder)

    def write_sym(self, folder):
        n = len(self.ports)
        left = [p for p in self.ports if p[1] != "o"]
        right = [p for p in self.ports if p[1] == "o"]
        h = max(len(left), len(right)) * 20 + 20
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
               'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
               "V {}", "S {}", "E {}", "T {%s} -100 -80 0 0 0.1 0.1 {}" % generated_by(),
               f"L 4 -100 -10 100 -10 {{}}", f"L 4 -100 {h - 10} 100 {h - 10} {{}}",
               f"L 4 -100 -10 -100 {h - 10} {{}}", f"L 4 100 -10 100 {h - 10} {{}}",
               f"T {{@symname}} -60 {h} 0 0 0.3 0.3 {{}}", f"T {{@name}} -60 -35 0 0 0.2 0.2 {{}}"]
        dirs = {"i": "in", "o": "out", "io": "inout"}
        # pins in port order (B lines order = pin order)
        li = ri = 0
        for p, d in self.ports:
            if d == "o":
                y = 10 + 20 * ri; ri += 1
                out.append(f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={p} dir={dirs[d]}}}")
                out.append(f"L 7 100 {y} 120 {y} {{}}")
                out.append(f"T {{{p}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
            else:
                y = 10 + 20 * li; li += 1
                out.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={p} dir={dirs[d]}}}")
                out.append(f"L 7 -120 {y} -100 {y} {{}}")
                out.append(f"T {{{p}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
        open(f"{folder}/{self.name}.sym", "w").write("\n".join(out) + "\n")


def generated_by():
    """The text line every written schematic and symbol starts with."""
    import os
    import sys
    return "generated by cells/gen/%s: edit that script, not this file" % os.path.basename(sys.argv[0])
