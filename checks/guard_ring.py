import argparse
import os
import sys

ALLOWED_GAP_UM = 0.0

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
RES_MARK = (24, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIODE_MARK = (99, 31)
POLYRES = (128, 0)

GDS_HEADER = b"\x00\x06\x00\x02"
ARTICLE = {"ntap": "an", "ptap": "a"}


class CheckError(Exception):
    pass


def load_top(path, db):
    name = os.path.splitext(os.path.basename(path))[0]
    if not os.path.isfile(path):
        raise CheckError(name, f"file {path} not found")
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(name, f"file {path} cannot be opened ({error.strerror})")
    if not header:
        raise CheckError(name, f"file {path} is empty")
    if header != GDS_HEADER:
        raise CheckError(name, f"file {path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(name, f"file {path} cannot be read as GDS ({str(error).strip()})")
    tops = layout.top_cells()
    if not tops:
        raise CheckError(name, f"file {path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(name, f"file {path} has several top cells ({names})")
    return layout, tops[0]


def close_gaps(region, gap_dbu):
    closed = region + region.space_check(gap_dbu + 1).polygons() if gap_dbu > 0 else region.dup()
    # diffusion that meets only at a corner is not continuous, so keep such pieces apart
    closed.min_coherence = True
    return closed.merged()


def ring_windows(region, db):
    windows = []
    for polygon in region.each_merged():
        for i in range(polygon.holes()):
            windows.append((db.Polygon(list(polygon.each_point_hole(i))), polygon))
    return windows


def innermost(gate, windows, db):
    inside = [(w, ring) for w, ring in windows
              if gate.bbox().inside(w.bbox()) and db.Region(gate).not_inside(db.Region(w)).is_empty()]
    return min(inside, key=lambda pair: pair[0].area(), default=(None, None))


def check_cell(layout, top, path, db):
    def layer(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    dbu = layout.dbu
    activ = layer(ACTIV)
    gatpoly = layer(GATPOLY)
    nwell = layer(NWELL)
    psd = layer(PSD)

    # kit derivations, flat
    nactiv = activ - (psd + layer(NSD_BLOCK))
    pactiv = activ & psd
    gates = (gatpoly & activ) - (layer(RES_MARK) + layer(POLYRES))
    substrate = db.Region(top.bbox()).sized(1) - layer(PWELL_BLOCK) - nwell
    taps = {
        "ntap": (nactiv & nwell) - layer(DIODE_MARK) - gatpoly,
        "ptap": (pactiv & substrate) - layer(DIODE_MARK) - gatpoly,
    }

    if gates.is_empty():
        return [f"no MOS gate (GatPoly over Activ) in {path}"], 0, []

    gap_dbu = round(ALLOWED_GAP_UM / dbu)
    windows = {kind: ring_windows(close_gaps(region, gap_dbu), db) for kind, region in taps.items()}

    problems = []
    groups = {}
    rings = {}
    count = 0
    for gate in sorted(gates.each_merged(), key=lambda g: (g.bbox().center().x, g.bbox().center().y)):
        count += 1
        center = gate.bbox().center()
        at = f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"
        single = db.Region(gate)
        in_nwell = not single.inside(nwell).is_empty()
        if not in_nwell and not single.interacting(nwell).is_empty():
            problems.append(f"gate at {at} lies partly in NWell (neither PMOS nor NMOS)")
            continue
        kind, needed, other = ("PMOS", "ntap", "ptap") if in_nwell else ("NMOS", "ptap", "ntap")
        where = f"{kind} gate at {at}"
        window, ring = innermost(gate, windows[needed], db)
        if window is not None:
            groups.setdefault((needed, window.bbox()), []).append(kind)
            rings[(needed, window.bbox())] = ring
        elif innermost(gate, windows[other], db)[0] is not None:
            problems.append(f"{where} has {ARTICLE[other]} {other} ring but needs {needed}")
        else:
            problems.append(f"{where} has no closed {needed} ring around it")

    # ring groups, each tied by contacts under Metal1
    contacts = layer(CONT) & layer(METAL1)
    reports = []
    for (needed, box), kinds in sorted(groups.items(), key=lambda item: (item[0][1].left, item[0][1].bottom)):
        if (contacts & db.Region(rings[(needed, box)])).is_empty():
            problems.append(f"{needed} ring around ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
                            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um has no contact under Metal1")
        reports.append(f"{needed} ring around ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
                       f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um encloses {len(kinds)} {kinds[0]} gates")
    return problems, count, reports


def check_file(path, db, show_groups):
    try:
        layout, top = load_top(path, db)
    except CheckError as error:
        name, message = error.args
        print(f"guard_ring: FAIL {name}: {message}")
        return False
    try:
        problems, count, reports = check_cell(layout, top, path, db)
    except Exception as error:
        print(f"guard_ring: FAIL {top.name}: check of {path} stopped ({type(error).__name__}: {error})")
        return False
    if show_groups:
        for report in reports:
            print(f"guard_ring: GROUP {top.name}: {report}")
    if problems:
        for problem in problems:
            print(f"guard_ring: FAIL {top.name}: {problem}")
        return False
    print(f"guard_ring: PASS {top.name}: {count} gates, {len(reports)} rings")
    return True


def main():
    parser = argparse.ArgumentParser(prog="guard_ring.py")
    parser.add_argument("--groups", action="store_true", help="list every ring and the gates it encloses")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()

    try:
        import klayout.db as db
    except ImportError as error:
        print(f"guard_ring: FAIL: klayout Python module not available to {sys.executable} ({error})")
        return 1

    results = [check_file(path, db, arguments.groups) for path in arguments.gds]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main())
