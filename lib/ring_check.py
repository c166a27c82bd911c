#!/usr/bin/env python3
# usage: python3 lib/ring_check.py LAYOUT.gds [LAYOUT.gds ...]
# exit 0 when every ring is closed around its devices, 1 on a finding, 2 on input that can't be read

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

# half-gaps tried when a ring is open, in nm: 3 nm closes one 5 nm grid step
CLOSING_NM = [3 * 2 ** k for k in range(12)]


class Unreadable(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def where(box, dbu):
    return (f"x {box.left * dbu:.3f} to {box.right * dbu:.3f}, "
            f"y {box.bottom * dbu:.3f} to {box.top * dbu:.3f} um")


def pieces(shapes):
    return sorted((polygon.bbox() for polygon in shapes.each()),
                  key=lambda box: (box.left, box.bottom, box.right, box.top))


def find_gaps(shapes, targets, dbu, within=None):
    """Closes the shapes step by step until a hole covers a target, and returns
    what the closing added next to that hole: the gap."""
    for half in CLOSING_NM:
        size = max(1, round(half * 0.001 / dbu))
        closed = shapes.sized(size).sized(-size)
        if within is not None:
            closed = closed & within
        holes = closed.holes().covering(targets)
        if not holes.is_empty():
            added = (closed - shapes).interacting(holes.sized(1))
            return pieces(added)
    return []


def check(path):
    layout, top = read_layout(path)
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    gatpoly = region(layout, top, GATPOLY)
    cont = region(layout, top, CONT)
    metal1 = region(layout, top, METAL1)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)

    gates = (gatpoly & activ).merged()
    kinds = [
        ("p-tap", ((activ & psd) - nwell).merged(), gates - nwell, "n-channel"),
        ("n-tap", ((activ & nwell) - psd).merged(), gates & nwell, "p-channel"),
    ]

    findings = []
    notes = []
    closed_count = 0
    enclosed_total = db.Region()
    for name, taps, devices, channel in kinds:
        rings = [polygon for polygon in taps.each() if polygon.holes() > 0]
        rings.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        inside_rings = db.Region()
        for polygon in rings:
            ring = db.Region(polygon)
            label = f"{name} ring at {where(polygon.bbox(), dbu)}"
            holes = ring.holes()
            group = gates.inside(holes)
            if group.is_empty():
                findings.append(f"{label} encloses no device")
                continue
            closed_count += 1
            inside_rings += holes
            enclosed_total += group

            metal = (metal1 & ring).merged()
            if group.not_inside(metal.holes()).is_empty():
                cuts = (cont & ring).count()
                if cuts == 0:
                    findings.append(f"{label} has no contact between its diffusion and metal1")
                else:
                    notes.append(f"{label}: closed, {group.count()} gates, {cuts} contacts")
            else:
                gaps = find_gaps(metal, group, dbu, within=ring)
                if not gaps:
                    findings.append(f"{label} has an open metal1 ring")
                for box in gaps:
                    findings.append(f"{label} has a metal1 gap at {where(box, dbu)}")

        # open rings: closing the taps makes a hole around devices left outside
        outside = gates.not_inside(inside_rings)
        if not taps.is_empty() and not outside.is_empty():
            for box in find_gaps(taps, outside, dbu):
                findings.append(f"{name} ring has a diffusion gap at {where(box, dbu)}")

        loose = devices.not_inside(inside_rings)
        if not loose.is_empty():
            clusters = sorted(loose.sized(round(1.0 / dbu)).merged().each(),
                              key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            for cluster in clusters:
                members = loose.interacting(db.Region(cluster))
                findings.append(f"{channel} devices at {where(members.bbox(), dbu)} "
                                f"({members.count()} gates) are not enclosed by a closed {name} ring")

    if closed_count == 0 and not findings:
        findings.append("no ring of tap diffusion was found")
    return findings, notes, closed_count, enclosed_total.count()


def main(paths):
    if not paths:
        print("usage: python3 lib/ring_check.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            findings, notes, rings, devices = check(path)
        except Unreadable as error:
            print(f"ring check ERROR: {error}")
            status = 2
            continue
        for note in notes:
            print(f"{path}: {note}")
        for finding in findings:
            print(f"{path}: FAIL {finding}")
        if findings:
            print(f"ring check FAIL: {path}: {len(findings)} findings")
            status = max(status, 1)
        else:
            print(f"ring check PASS: {path}: {rings} closed rings around {devices} gates")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
