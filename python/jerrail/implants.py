"""Implant enclosure of diffusion and tap in a GDS layout, flattened through its kit cells.

    python -m jerrail.implants build/gds/comparator_bank.gds

SKY130 periphery rules nsd.5a and psd.5a: nsdm and psdm enclose the diffusion or tap that they
dope by 0.125 um, except at a butting edge, where n-type and p-type diffusion or tap touch.  The
kit's KLayout deck that signoff runs has neither rule, and Magic takes the implants from the
device types, so neither sees an implant edge drawn flush with a tap.  A diffusion or tap under
neither implant is reported too, as it has no type.

Prints one line for each rule that fails, in the form

    nsd.5a: 2 of 'min. enclosure of diffusion or tap by nsdm: 0.125 um' at (-0.2, 23.282), ...

and exits 1 on a violation.  A file that can't be read, that holds other than one top cell, or
whose layout holds no diffusion or tap is an error (exit 2): there is nothing checked.
"""
import os
import sys

import klayout.db as db

# GDS layers, from the kit's KLayout layer map (libs.tech/klayout/tech/sky130A.map)
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENCLOSURE_UM = 0.125


class LayoutError(Exception):
    """The layout can't be checked."""


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def _centre_um(shape, dbu):
    centre = shape.bbox().center()
    return round(centre.x * dbu, 3), round(centre.y * dbu, 3)


def violations(path):
    """Rule name -> list of (x, y) in um, the middle of each stretch of diffusion edge that breaks
    it, or of each diffusion or tap under neither implant."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise LayoutError(f"{path}: not a readable layout ({err})") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    active = (_region(layout, top, DIFF) + _region(layout, top, TAP)).merged()
    if active.is_empty():
        raise LayoutError(f"{path}: no diffusion or tap in {top.name}")
    nsdm, psdm = _region(layout, top, NSDM), _region(layout, top, PSDM)
    n_active, p_active = active & nsdm, active & psdm
    dbu = layout.dbu
    limit = round(ENCLOSURE_UM / dbu)
    found = {}
    # butting edges: where n-type and p-type diffusion or tap touch
    butting = n_active.edges() & p_active.edges()
    for rule, implant, doped in (("nsd.5a", nsdm, n_active), ("psd.5a", psdm, p_active)):
        pairs = implant.enclosing_check(doped, limit, False, db.Metrics.Projection)
        for pair in pairs.each():
            # second edge: the diffusion's; the part of it that butts the other type is exempt
            for edge in (db.Edges([pair.second]) - butting).each():
                found.setdefault(rule, []).append(_centre_um(edge, dbu))
    for poly in (active - nsdm - psdm).each():
        found.setdefault("implant", []).append(_centre_um(poly, dbu))
    return found


DESCRIPTION = {
    "nsd.5a": f"min. enclosure of diffusion or tap by nsdm: {ENCLOSURE_UM} um",
    "psd.5a": f"min. enclosure of diffusion or tap by psdm: {ENCLOSURE_UM} um",
    "implant": "diffusion or tap under neither nsdm nor psdm",
}


def report(found):
    lines = []
    for rule in sorted(found):
        places = ", ".join(f"({x:g}, {y:g})" for x, y in sorted(found[rule]))
        lines.append(f"{rule}: {len(found[rule])} of '{DESCRIPTION[rule]}' at {places}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m jerrail.implants LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        found = violations(argv[0])
    except LayoutError as err:
        print(f"implants: {err}", file=sys.stderr)
        return 2
    for line in report(found):
        print(line)
    if found:
        return 1
    print(f"implants: {argv[0]}: every diffusion and tap enclosed by its implant "
          f"by {ENCLOSURE_UM} um or butting")
    return 0


if __name__ == "__main__":
    sys.exit(main())
