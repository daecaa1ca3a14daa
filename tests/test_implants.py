"""Implant enclosure check (python/jerrail/implants.py): small layouts with known answers, written
here with gdstk, and the comparator bank as drawn."""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from jerrail import implants

ROOT = Path(__file__).resolve().parents[1]
DIFF, TAP, NSDM, PSDM, M1 = (65, 20), (65, 44), (93, 44), (94, 20), (68, 20)


def write(path, shapes, sub=None, offset=(0.0, 0.0)):
    """A one-top-cell GDS of (layer, x0, y0, x1, y1) shapes; `sub` shapes go into a cell placed at
    `offset`, as the kit cells are placed in the bank."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell("top")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    if sub:
        cell = lib.new_cell("sub")
        for (layer, datatype), x0, y0, x1, y1 in sub:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        top.add(gdstk.Reference(cell, offset))
    lib.write_gds(str(path))
    return str(path)


def ntap(x0, y0, left=0.125, right=0.125):
    """An ntap 1 x 0.5 um at (x0, y0) with nsdm `left` and `right` past it, 0.125 above and below."""
    return [(TAP, x0, y0, x0 + 1, y0 + 0.5), (NSDM, x0 - left, y0 - 0.125, x0 + 1 + right, y0 + 0.625)]


def pdiff(x0, y0, left=0.125, right=0.125):
    return [(DIFF, x0, y0, x0 + 1, y0 + 0.5), (PSDM, x0 - left, y0 - 0.125, x0 + 1 + right, y0 + 0.625)]


def test_enclosed_layout_passes(tmp_path):
    gds = write(tmp_path / "ok.gds", ntap(0, 0) + pdiff(3, 0))
    assert implants.violations(gds) == {}
    assert implants.main([gds]) == 0


@pytest.mark.parametrize("left, fails", [(0.0, True), (0.0625, True), (0.12, True), (0.125, False), (0.25, False)])
def test_nsdm_enclosure_limit(tmp_path, left, fails):
    """0.125 um is met and 0.12 is not; a check at half or twice the limit would read one of these wrong."""
    gds = write(tmp_path / "n.gds", ntap(0, 0, left=left) + pdiff(3, 0))
    found = implants.violations(gds)
    if fails:
        assert found == {"nsd.5a": [(0.0, 0.25)]}
        assert implants.main([gds]) == 1
    else:
        assert found == {}


def test_psdm_short_on_the_right_names_psd_and_the_right_edge(tmp_path):
    gds = write(tmp_path / "p.gds", ntap(0, 0) + pdiff(3, 0, right=0.05))
    assert implants.violations(gds) == {"psd.5a": [(4.0, 0.25)]}


def test_both_rules_each_at_its_own_place(tmp_path):
    """An nsdm short on one tap and a psdm short on a diffusion, in both orders of drawing."""
    one = write(tmp_path / "a.gds", ntap(0, 0, right=0.0) + pdiff(3, 0, left=0.1))
    two = write(tmp_path / "b.gds", pdiff(3, 0, left=0.1) + ntap(0, 0, right=0.0))
    for gds in (one, two):
        assert implants.violations(gds) == {"nsd.5a": [(1.0, 0.25)], "psd.5a": [(3.0, 0.25)]}
    lines = implants.report(implants.violations(one))
    assert lines == ["nsd.5a: 1 of 'min. enclosure of diffusion or tap by nsdm: 0.125 um' at (1, 0.25)",
                     "psd.5a: 1 of 'min. enclosure of diffusion or tap by psdm: 0.125 um' at (3, 0.25)"]


def test_butting_edge_is_exempt(tmp_path):
    """A p diffusion butting an ntap, each implant ending at the shared edge, as in a butted source."""
    shapes = [(DIFF, 0, 0, 1, 0.5), (PSDM, -0.125, -0.125, 1, 0.625),
              (TAP, 1, 0, 1.5, 0.5), (NSDM, 1, -0.125, 1.625, 0.625)]
    assert implants.violations(write(tmp_path / "butt.gds", shapes)) == {}


def test_flush_edge_beside_a_gap_is_not_butting(tmp_path):
    """The same pair 0.3 um apart: the implants end flush with each diffusion and both edges fail."""
    shapes = [(DIFF, 0, 0, 1, 0.5), (PSDM, -0.125, -0.125, 1, 0.625),
              (TAP, 1.3, 0, 1.8, 0.5), (NSDM, 1.3, -0.125, 1.925, 0.625)]
    assert implants.violations(write(tmp_path / "gap.gds", shapes)) == {
        "nsd.5a": [(1.3, 0.25)], "psd.5a": [(1.0, 0.25)]}


def test_flaw_inside_a_placed_cell_is_found_where_it_lies(tmp_path):
    gds = write(tmp_path / "h.gds", pdiff(3, 0), sub=ntap(0, 0, left=0.0), offset=(10.0, 2.0))
    assert implants.violations(gds) == {"nsd.5a": [(10.0, 2.25)]}


def test_diffusion_under_no_implant_is_reported(tmp_path):
    gds = write(tmp_path / "bare.gds", ntap(0, 0) + [(DIFF, 3, 0, 4, 0.5)])
    assert implants.violations(gds) == {"implant": [(3.5, 0.25)]}
    assert implants.main([gds]) == 1


def test_missing_garbled_or_empty_layout_is_an_error(tmp_path):
    with pytest.raises(implants.LayoutError):
        implants.violations(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(implants.LayoutError):
        implants.violations(str(garbled))
    metal_only = write(tmp_path / "metal.gds", [(M1, 0, 0, 1, 1)])
    with pytest.raises(implants.LayoutError):
        implants.violations(metal_only)
    for args in ([str(tmp_path / "none.gds")], [str(garbled)], [metal_only], []):
        assert implants.main(args) == 2


def test_two_top_cells_is_an_error(tmp_path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("one", "two"):
        lib.new_cell(name).add(gdstk.rectangle((0, 0), (1, 0.5), layer=TAP[0], datatype=TAP[1]))
    lib.write_gds(str(tmp_path / "two.gds"))
    with pytest.raises(implants.LayoutError):
        implants.violations(str(tmp_path / "two.gds"))


def test_comparator_bank_as_drawn(tmp_path):
    gds = tmp_path / "comparator_bank.gds"
    subprocess.run([sys.executable, str(ROOT / "layout/comparator_bank.py"), str(gds)], check=True,
                   capture_output=True)
    assert implants.violations(str(gds)) == {}
