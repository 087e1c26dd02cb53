# ------------------------------------------------------------------------------
# schematic.py   writer for flat xschem leaf schematics
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RULE = "-" * 78
GATE_NOTE = "static gate, long L for low leakage"

MOS_PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}


def number(value):
    return f"{value:.4g}"


class Sheet:
    def __init__(self, cell, description, x=0, y=-1400, nrd=None):
        self.cell = cell
        self.nrd = nrd
        self.x, self.y = x, y
        self.pins = []
        self.items = []
        self.labels = 0
        self.section("", 0, 0)
        self.banner = self.format_text(
            f"* {RULE}\n* {cell}.sch   {description}, written by scripts/schematics/{cell}.py\n* {RULE}",
            x, y, 0.4)

    # drawing
    def format_text(self, text, x, y, size):
        text = text.replace("{", "\\{").replace("}", "\\}")
        return f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}"

    def text(self, text, x, y, size=0.2):
        self.items.append(self.format_text(text, x, y, size))

    def note(self, text, x, y):
        if text:
            self.text(text, x + 60, y + 25)

    def section(self, title, x, y, columns=5, pitch=(420, 240)):
        if title:
            self.text(title, x, y - 100, 0.4)
        self.origin = (x, y)
        self.columns = columns
        self.pitch = pitch
        self.placed = 0

    def spot(self, at):
        if at:
            return at
        row, column = divmod(self.placed, self.columns)
        self.placed += 1
        return self.origin[0] + column * self.pitch[0], self.origin[1] + row * self.pitch[1]

    def instance(self, symbol, x, y, attributes):
        self.items.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")

    def label(self, x, y, net, right=True):
        self.labels += 1
        self.items.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {int(right)} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    # ports, in netlist order
    def ports(self, *pairs):
        for kind, net in pairs:
            index = len(self.pins)
            self.pins.append(f"C {{devices/{kind}.sym}} {self.x} {self.y + 200 + 40 * index} 0 0 "
                             f"{{name=p{index + 1} lab={net}}}")

    # devices
    def mos(self, name, model, d, g, s, b, w, l, note="", mult=1, at=None):
        x, y = self.spot(at)
        area = number(0.29 * w)
        perimeter = number(2 * (w + 0.29))
        squares = self.nrd or number(0.29 / w)
        if " " in squares:
            squares = f'"{squares}"'
        self.instance(f"sky130_fd_pr/{model}.sym", x, y,
                      f"name={name} L={number(l)} W={number(w)} nf=1 mult={mult} "
                      f"ad={area} as={area} pd={perimeter} ps={perimeter} nrd={squares} nrs={squares} "
                      f"sa=0 sb=0 sd=0 model={model} spiceprefix=X")
        pins = MOS_PINS[model[:4]]
        for pin, net in zip("DGSB", (d, g, s, b)):
            px, py = pins[pin]
            self.label(x + px, y + py, net, px > 0)
        self.note(note, x, y)

    def resistor(self, name, model, p, m, w, l, body=None, note="", mult=1, at=None):
        x, y = self.spot(at)
        self.instance(f"sky130_fd_pr/{model}.sym", x, y,
                      f"name={name} W={number(w)} L={number(l)} model={model} spiceprefix=X mult={mult}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        if body:
            self.label(x - 20, y, body, right=False)
        self.note(note, x, y)

    def mim(self, name, top, bottom, w, l, note="", mf=1, at=None):
        x, y = self.spot(at)
        self.instance("sky130_fd_pr/cap_mim_m3_1.sym", x, y,
                      f"name={name} model=cap_mim_m3_1 W={number(w)} L={number(l)} MF={mf} spiceprefix=X")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(note, x, y)

    def capacitor(self, name, p, m, value, note="estimated wire load", at=None):
        x, y = self.spot(at)
        self.instance("devices/capa.sym", x, y, f"name={name} value={value} m=1")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.note(note, x, y)

    # static gates
    def inverter(self, name, a, y, l=0.5, note=GATE_NOTE):
        self.mos(f"M{name}p", "pfet_01v8", y, a, "VDD", "VDD", 0.42, l, note)
        self.mos(f"M{name}n", "nfet_01v8", y, a, "VSS", "VSS", 0.42, l, note)

    def nand2(self, name, a, b, y):
        self.mos(f"M{name}pa", "pfet_01v8", y, a, "VDD", "VDD", 0.42, 0.5, GATE_NOTE)
        self.mos(f"M{name}pb", "pfet_01v8", y, b, "VDD", "VDD", 0.42, 0.5, GATE_NOTE)
        self.mos(f"M{name}na", "nfet_01v8", y, a, f"{name}_mid", "VSS", 0.42, 0.5, GATE_NOTE)
        self.mos(f"M{name}nb", "nfet_01v8", f"{name}_mid", b, "VSS", "VSS", 0.42, 0.5, GATE_NOTE)

    def nand3(self, name, a, b, c, y):
        for tag, gate in (("a", a), ("b", b), ("c", c)):
            self.mos(f"M{name}p{tag}", "pfet_01v8", y, gate, "VDD", "VDD", 0.42, 0.5, GATE_NOTE)
        self.mos(f"M{name}na", "nfet_01v8", y, a, f"{name}_m1", "VSS", 0.42, 0.5, GATE_NOTE)
        self.mos(f"M{name}nb", "nfet_01v8", f"{name}_m1", b, f"{name}_m2", "VSS", 0.42, 0.5, GATE_NOTE)
        self.mos(f"M{name}nc", "nfet_01v8", f"{name}_m2", c, "VSS", "VSS", 0.42, 0.5, GATE_NOTE)

    # output, xschem/<cell>.sch unless a path is given
    def write(self):
        path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "xschem" / f"{self.cell}.sch"
        head = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        path.write_text("\n".join(head + [self.banner] + self.pins + self.items) + "\n")
