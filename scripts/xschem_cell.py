"""Write an xschem leaf cell from a device list.

A cell has ipin/opin/iopin ports (inputs, outputs, inouts, then vdd and vss),
the project's ASAP7 device symbols with lab_pin labels at their pin
coordinates, a size reason beside each device, and one code_shown block with
the cell's own loads: 0.15 fF of wire on every net, 0.02 fF per fin of
diffusion on every drain and source net.
"""
import re
from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
SUPPLIES = ("vdd", "vss")
WIRE = "0.15f*cscale*wscale"
FIN_FF = 0.02

# pin offsets from the symbol origin
FET_PINS = ((20, -30), (-20, 0), (20, 30), (20, 0))     # d g s b
TWO_PINS = ((0, -30), (0, 30))                          # capa.sym, res.sym

# layout grid
COLS = 4
DX, DY = 300, 200
PIN_X, OUT_X, PIN_DY = -400, -250, 40

NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
VALUE = re.compile(r"^[0-9]+(\.[0-9]+)?(e-?[0-9]+)?[a-z]*$")


def _net(net):
    if not isinstance(net, str) or not NET.match(net):
        raise ValueError(f"bad net name {net!r}")
    return net


def _text(text, what):
    if not isinstance(text, str) or not text.strip() or any(c in text for c in "{}\"\n"):
        raise ValueError(f"bad {what} {text!r}")
    return text


def _escape(line):
    return line.replace("{", "\\{").replace("}", "\\}")


class Cell:
    def __init__(self, name, inputs=(), outputs=(), inouts=(), generator=None):
        if not re.match(r"^snp_[a-z0-9_]+$", str(name)):
            raise ValueError(f"bad cell name {name!r}")
        self.name = name
        self.generator = generator
        self.ports = ([(n, "ipin") for n in inputs] + [(n, "opin") for n in outputs]
                      + [(n, "iopin") for n in inouts] + [(n, "iopin") for n in SUPPLIES])
        names = [_net(n) for n, _ in self.ports]
        if len(set(names)) != len(names):
            raise ValueError(f"{name}: repeated port")
        self.elements = []      # (kind, name, attributes, pins, reason)
        self.extra = []

    def _add(self, kind, name, attributes, pins, reason):
        if any(e[1] == name for e in self.elements):
            raise ValueError(f"{self.name}: repeated device {name}")
        self.elements.append((kind, name, attributes, [_net(n) for n in pins],
                              _text(reason, f"reason of {name}")))

    def fet(self, name, kind, nfin, d, g, s, reason):
        """kind 'n' or 'p'; bulk to vss or vdd."""
        if kind not in ("n", "p"):
            raise ValueError(f"{self.name}: {name} is neither n nor p")
        if not isinstance(nfin, int) or isinstance(nfin, bool) or nfin < 1:
            raise ValueError(f"{self.name}: {name} nfin {nfin!r}")
        if not re.match(r"^N[A-Za-z0-9_]*$", str(name)):
            raise ValueError(f"{self.name}: device name {name!r} must start with N")
        bulk = "vss" if kind == "n" else "vdd"
        self._add(kind, name, {"model": f"{kind}mos_rvt", "nfin": nfin}, [d, g, s, bulk], reason)

    def cap(self, name, value, p, m, reason):
        """value in SPICE units, scaled by cscale."""
        self._passive("capa", "C", name, value, "cscale", p, m, reason)

    def res(self, name, value, p, m, reason):
        """value in SPICE units, scaled by rscale."""
        self._passive("res", "R", name, value, "rscale", p, m, reason)

    def _passive(self, kind, prefix, name, value, scale, p, m, reason):
        if not re.match(rf"^{prefix}[A-Za-z0-9_]*$", str(name)):
            raise ValueError(f"{self.name}: {name!r} must start with {prefix}")
        if not isinstance(value, str) or not VALUE.match(value):
            raise ValueError(f"{self.name}: {name} value {value!r}")
        self._add(kind, name, {"value": f"{value}*{scale}"}, [p, m], reason)

    def load(self, line):
        """Extra SPICE line in the load block."""
        if not isinstance(line, str) or not line.strip() or any(c in line for c in "\"\\\n"):
            raise ValueError(f"{self.name}: bad load line {line!r}")
        self.extra.append(line)

    def nets(self):
        """Ports in pin order, then internal nets in order of first use."""
        order = [n for n, _ in self.ports if n not in SUPPLIES]
        for kind, _, _, pins, _ in self.elements:
            used = pins[:3] if kind in ("n", "p") else pins
            order += [n for n in used if n not in SUPPLIES and n not in order]
        return order

    def fins(self):
        count = {}
        for kind, _, attributes, pins, _ in self.elements:
            if kind in ("n", "p"):
                for net in (pins[0], pins[2]):
                    if net not in SUPPLIES:
                        count[net] = count.get(net, 0) + attributes["nfin"]
        return count

    def loads(self):
        nets, fins = self.nets(), self.fins()
        lines = ["* wire and diffusion loads"]
        lines += [f"Cw_{n} {n} vss {{{WIRE}}}" for n in nets]
        lines += [f"Cd_{n} {n} vss {{{FIN_FF * fins[n]:.2f}f*cscale}}" for n in nets if n in fins]
        return lines + self.extra

    def text(self):
        if not self.elements:
            raise ValueError(f"{self.name}: no devices")
        used = {n for e in self.elements for n in e[3]}
        for net, _ in self.ports:
            if net not in used and net not in SUPPLIES:
                raise ValueError(f"{self.name}: port {net} drives nothing")
        out = [HEADER]
        if self.generator:
            out.append(f"T {{Generated by {self.generator}; edit that script, not this file}}"
                       f" {PIN_X} -120 0 0 0.3 0.3 {{}}")
        for i, (net, sym) in enumerate(self.ports):
            x = OUT_X if sym == "opin" else PIN_X
            out.append(f"C {{{sym}.sym}} {x} {i * PIN_DY} 0 0 {{name=p{i + 1} lab={net}}}")
        label = 0
        for i, (kind, name, attributes, pins, reason) in enumerate(self.elements):
            x, y = DX * (i % COLS), DY * (i // COLS)
            if kind in ("n", "p"):
                symbol, offsets = f"asap7_{kind}fet.sym", FET_PINS
                attrs = f"name={name} model={attributes['model']} nfin={attributes['nfin']}"
            else:
                symbol, offsets = f"{kind}.sym", TWO_PINS
                attrs = f"name={name} value=\"{_escape('{' + attributes['value'] + '}')}\" m=1"
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
            out.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
            for (dx, dy), net in zip(offsets, pins):
                label += 1
                turn = 0 if dx < 0 else 2
                out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} {turn} 0 {{name=l{label} lab={net}}}")
        rows = (len(self.elements) + COLS - 1) // COLS
        bottom = max(DY * rows, PIN_DY * len(self.ports)) + 100
        value = "\n".join(_escape(line) for line in self.loads())
        out.append(f"C {{code_shown.sym}} {PIN_X} {bottom} 0 0 "
                   f"{{name=loads only_toplevel=false value=\"{value}\"}}")
        return "\n".join(out) + "\n"

    def write(self, folder):
        folder = Path(folder)
        if not folder.is_dir():
            raise FileNotFoundError(f"no output folder {folder}")
        path = folder / f"{self.name}.sch"
        path.write_text(self.text())
        return path


def generate(cells, argv, root):
    """Write cells into argv[1], or into the repository's cells/ folder."""
    folder = Path(argv[1]) if len(argv) > 1 else Path(root) / "cells"
    if not folder.is_dir():
        raise FileNotFoundError(f"no output folder {folder}")
    for cell in cells:
        cell.text()         # all cells checked before any is written
    for cell in cells:
        cell.write(folder)
    return [c.name for c in cells]
