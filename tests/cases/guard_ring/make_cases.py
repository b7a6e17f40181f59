import os
import sys

import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "checks"))
from guard_ring import ALLOWED_GAP_UM

DBU = 0.001

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PWELL_BLOCK = (46, 21)
DIODE_MARK = (99, 31)
POLYRES = (128, 0)

WIDTH = 2.0
LENGTH = 0.5
FINGERS = 2
DIFFUSION = 0.5
ENDCAP = 0.2
CONT_SIZE = 0.16
CONT_PITCH = 0.36
METAL_ENCLOSURE = 0.05
PSD_ENCLOSURE = 0.4
CONT_ENCLOSURE = 0.07
NWELL_ENCLOSURE = 0.62
TGO_ENCLOSURE = 0.34
RING_SPACE = 1.4
RING_WIDTH = 0.5
DEVICE_PITCH = 12.0


def um(value):
    return int(round(value / DBU))


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.gates = []

    def draw(self, spec, shape):
        self.top.shapes(self.layout.layer(*spec)).insert(shape)

    def contacts(self, left, bottom, right, top):
        count_x = max(1, int((right - left - CONT_SIZE) / CONT_PITCH) + 1)
        count_y = max(1, int((top - bottom - CONT_SIZE) / CONT_PITCH) + 1)
        start_x = (left + right - (count_x - 1) * CONT_PITCH - CONT_SIZE) / 2
        start_y = (bottom + top - (count_y - 1) * CONT_PITCH - CONT_SIZE) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * CONT_PITCH
                y = start_y + j * CONT_PITCH
                self.draw(CONT, box(x, y, x + CONT_SIZE, y + CONT_SIZE))
        return (start_x, start_y, start_x + (count_x - 1) * CONT_PITCH + CONT_SIZE,
                start_y + (count_y - 1) * CONT_PITCH + CONT_SIZE)

    def mos(self, x, y, pmos):
        length = FINGERS * LENGTH + (FINGERS + 1) * DIFFUSION
        self.draw(ACTIV, box(x, y, x + length, y + WIDTH))
        for i in range(FINGERS + 1):
            left = x + i * (LENGTH + DIFFUSION)
            array = self.contacts(left + 0.17, y + CONT_ENCLOSURE, left + DIFFUSION - 0.17, y + WIDTH - CONT_ENCLOSURE)
            self.draw(METAL1, box(*grow(array, METAL_ENCLOSURE)))
            if i < FINGERS:
                gate = left + DIFFUSION
                self.draw(GATPOLY, box(gate, y - ENDCAP, gate + LENGTH, y + WIDTH + ENDCAP))
                self.gates.append((gate + LENGTH / 2, y + WIDTH / 2))
        if pmos:
            self.draw(PSD, box(x - PSD_ENCLOSURE, y - PSD_ENCLOSURE, x + length + PSD_ENCLOSURE, y + WIDTH + PSD_ENCLOSURE))
            self.draw(NWELL, box(x - NWELL_ENCLOSURE, y - NWELL_ENCLOSURE,
                                 x + length + NWELL_ENCLOSURE, y + WIDTH + NWELL_ENCLOSURE))
        return (x, y, x + length, y + WIDTH)

    def ring(self, inner, tap, gap=None, touching=False, slot=None, contacted=True):
        left, bottom, right, top = inner
        outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
        middle = round((left + right) / 2, 3)
        if touching:
            sides = [
                (left, outer[1], right, bottom),
                (right, bottom, outer[2], top),
                (left, top, right, outer[3]),
                (outer[0], bottom, left, top),
            ]
        else:
            sides = [
                (outer[0], outer[1], outer[2], bottom),
                (outer[0], bottom, left, top),
                (right, bottom, outer[2], top),
            ]
            if gap is None:
                sides.append((outer[0], top, outer[2], outer[3]))
            else:
                sides.append((outer[0], top, middle, outer[3]))
                sides.append((middle + gap, top, outer[2], outer[3]))
        for side in sides:
            self.draw(ACTIV, box(*side))
            if contacted:
                self.draw(METAL1, box(*side))
                self.contacts(side[0] + 0.1, side[1] + 0.1, side[2] - 0.1, side[3] - 0.1)

        # implant or well, less the slot
        ring = db.Region(box(*outer)) - db.Region(box(*inner))
        if tap == "ptap":
            cover, enclosure = PSD, PSD_ENCLOSURE
        else:
            cover, enclosure = NWELL, NWELL_ENCLOSURE
        region = ring.sized(um(enclosure))
        if slot is not None:
            region -= db.Region(box(middle, top - enclosure, middle + slot, outer[3] + enclosure))
        self.top.shapes(self.layout.layer(*cover)).insert(region)
        return outer

    def around(self, device, tap, **options):
        return self.ring(grow(device, RING_SPACE), tap, **options)

    def write(self, folder):
        extent = db.Region(self.top.bbox()).sized(um(TGO_ENCLOSURE))
        if not extent.is_empty():
            self.top.shapes(self.layout.layer(*THICKGATEOX)).insert(extent)
        write(folder, self.top.name, self.layout.write)


def write(folder, name, writer):
    # concurrent test runs share the folder, so each file appears whole or not at all
    partial = os.path.join(folder, f"{name}.part{os.getpid()}.gds")
    writer(partial)
    os.replace(partial, os.path.join(folder, name + ".gds"))


def raw(data):
    def writer(path):
        with open(path, "wb") as stream:
            stream.write(data)
    return writer


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(extent, margin):
    return (extent[0] - margin, extent[1] - margin, extent[2] + margin, extent[3] + margin)


def build(folder):
    cases = []

    def case(name, rings, stray=None, fails=FINGERS):
        c = Case(name)
        cases.append((c, rings, stray, 0 if stray is None else fails))
        return c

    c = case("nmos_ptap", 1)
    c.around(c.mos(0, 0, False), "ptap")

    c = case("pmos_ntap", 1)
    device = c.mos(0, 0, True)
    outer = c.around(device, "ntap")
    c.draw(NWELL, box(*grow(outer, NWELL_ENCLOSURE)))

    c = case("two_groups", 2)
    c.around(c.mos(0, 0, False), "ptap")
    outer = c.around(c.mos(DEVICE_PITCH, 0, True), "ntap")
    c.draw(NWELL, box(*grow(outer, NWELL_ENCLOSURE)))

    c = case("gap_allowed", 1)
    c.around(c.mos(0, 0, False), "ptap", gap=ALLOWED_GAP_UM)

    c = case("gap_over", 0, stray=0)
    c.around(c.mos(0, 0, False), "ptap", gap=ALLOWED_GAP_UM + DBU)

    c = case("corner_touch", 0, stray=0)
    c.around(c.mos(0, 0, False), "ptap", touching=True)

    c = case("implant_slot", 0, stray=0)
    c.around(c.mos(0, 0, False), "ptap", slot=DBU)

    c = case("pwell_block", 0, stray=0)
    outer = c.around(c.mos(0, 0, False), "ptap")
    c.draw(PWELL_BLOCK, box(*outer))

    c = case("diode_mark", 0, stray=0)
    outer = c.around(c.mos(0, 0, False), "ptap")
    c.draw(DIODE_MARK, box(*outer))

    c = case("resistor_mark", 0)
    device = c.mos(0, 0, False)
    c.around(device, "ptap")
    c.draw(POLYRES, box(*grow(device, ENDCAP)))

    c = case("nwell_edge", 1, stray=0, fails=1)
    device = c.mos(0, 0, False)
    c.around(device, "ptap")
    c.draw(NWELL, box(device[0] - NWELL_ENCLOSURE, device[1] - NWELL_ENCLOSURE, c.gates[0][0], device[3] + NWELL_ENCLOSURE))

    c = case("ring_uncontacted", 1, stray=0, fails=1)
    c.around(c.mos(0, 0, False), "ptap", contacted=False)

    c = case("nmos_ntap", 0, stray=0)
    c.around(c.mos(0, 0, False), "ntap")

    c = case("pmos_ptap", 0, stray=0)
    c.around(c.mos(0, 0, True), "ptap")

    c = case("nmos_bare", 0, stray=0)
    c.mos(0, 0, False)

    c = case("one_ringed", 1, stray=FINGERS)
    c.around(c.mos(0, 0, False), "ptap")
    c.mos(DEVICE_PITCH, 0, False)

    c = case("nested", 2)
    inner = c.around(c.mos(0, 0, False), "ptap")
    device = c.mos(DEVICE_PITCH, 0, False)
    c.ring(grow(union(inner, device), RING_SPACE), "ptap")

    c = case("ptap_inside_ntap", 1)
    inner = c.around(c.mos(0, 0, False), "ptap")
    c.ring(grow(inner, RING_SPACE + NWELL_ENCLOSURE), "ntap")

    c = case("ntap_inside_ptap", 1)
    inner = c.around(c.mos(0, 0, False), "ntap")
    c.ring(grow(inner, RING_SPACE + NWELL_ENCLOSURE), "ptap")

    case("empty_gds", 0)

    c = case("two_tops", 1)
    c.around(c.mos(0, 0, False), "ptap")
    spare = c.layout.create_cell("spare")
    spare.shapes(c.layout.layer(*ACTIV)).insert(box(0, 0, 1, 1))

    manifest = []
    for c, rings, stray, fails in cases:
        c.write(folder)
        at = "" if stray is None else "({:.3f}, {:.3f})".format(*c.gates[stray])
        manifest.append(f"{c.top.name} {{gates {len(c.gates)} rings {rings} fails {fails} at {{{at}}}}}")

    write(folder, "no_top", db.Layout().write)
    with open(os.path.join(folder, "nmos_ptap.gds"), "rb") as stream:
        data = stream.read()
    write(folder, "truncated", raw(data[:len(data) // 2]))
    write(folder, "garbled", raw(b"magic\ntech ihp-sg13g2\nrect 0 0 100 100\n"))
    write(folder, "zero_bytes", raw(b""))
    missing = os.path.join(folder, "missing.gds")
    if os.path.exists(missing):
        os.remove(missing)

    return manifest


def main():
    if len(sys.argv) != 2:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = os.path.abspath(sys.argv[1])
    if folder.startswith(ROOT + os.sep) and not folder.startswith(os.path.join(ROOT, "build") + os.sep):
        print(f"make_cases.py: {sys.argv[1]} is in the source tree, write the cases under build/", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    print("\n".join(build(folder)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
