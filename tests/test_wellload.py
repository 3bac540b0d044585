import pytest
import klayout.db as db

from plumwell import wellload

NM = 1000


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(int(x1 * NM), int(y1 * NM), int(x2 * NM), int(y2 * NM)))


def strap_with_taps(cell, layout, name, y_well, y_strap, taps):
    """p-taps at x in taps, each contacted up to an m1 strap labelled name."""
    for x in taps:
        box(cell, layout, wellload.TAP, x - 0.15, y_well - 0.2, x + 0.15, y_well + 0.2)
        box(cell, layout, wellload.PSDM, x - 0.3, y_well - 0.3, x + 0.3, y_well + 0.3)
        box(cell, layout, wellload.LICON, x - 0.085, y_well - 0.085, x + 0.085, y_well + 0.085)
        box(cell, layout, wellload.LI, x - 0.1, min(y_well, y_strap) - 0.1, x + 0.1, max(y_well, y_strap) + 0.1)
        box(cell, layout, wellload.MCON, x - 0.085, y_strap - 0.085, x + 0.085, y_strap + 0.085)
    box(cell, layout, wellload.MET1, taps[0] - 0.2, y_strap - 0.15, taps[-1] + 0.2, y_strap + 0.15)
    cell.shapes(layout.layer(68, 5)).insert(db.Text(name, int(taps[0] * NM), int(y_strap * NM)))


def drawn_row(path, pwa_taps=(0, 4, 8, 12), pwd_taps=(0, 5, 10), label_pwd=True, stripe=(1, 4, 14, 5)):
    """Deep n-well 0..20 x 0..10 with an n-well frame 1 um wide, a stripe at y 4..5 and a wall at x 14..15:
    PWA is 1..14 x 5..9, PWD 1..14 x 1..4, the controller's well 15..19 x 1..9."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    box(cell, layout, wellload.DNWELL, 0, 0, 20, 10)
    for frame in ((-0.4, -0.4, 20.4, 1), (-0.4, 9, 20.4, 10.4), (-0.4, -0.4, 1, 10.4), (19, -0.4, 20.4, 10.4),
                  stripe, (14, 1, 15, 9)):
        box(cell, layout, wellload.NWELL, *frame)
    strap_with_taps(cell, layout, "PWA", 7, 8.5, [x + 1.5 for x in pwa_taps])
    strap_with_taps(cell, layout, "PWD" if label_pwd else "VSS", 2.5, 1.5, [x + 1.5 for x in pwd_taps])
    layout.write(str(path))
    return path


def test_areas_edges_and_tap_spacing(tmp_path):
    wells = wellload.measure(drawn_row(tmp_path / "row.gds"), "row")
    pwa, pwd, controller = wells["PWA"], wells["PWD"], wells["VRBB"]
    assert pwa.area == pytest.approx(13 * 4)
    assert pwa.edge == pytest.approx(2 * (13 + 4))
    assert pwa.width == pytest.approx(4)
    assert pwa.spacing == pytest.approx(4)
    # three spans of 4 um, six half-spans of 2 um at 4 um wide in parallel
    assert pwa.squares == pytest.approx(2 / 4 / 6)
    assert pwd.area == pytest.approx(13 * 3)
    assert pwd.spacing == pytest.approx(5)
    assert pwd.squares == pytest.approx(2.5 / 3 / 4)
    assert controller.area == pytest.approx(4 * 8)
    assert controller.edge == pytest.approx(24)


def test_netlist_halves_the_junction_at_each_end(tmp_path):
    text = wellload.netlist(wellload.measure(drawn_row(tmp_path / "row.gds"), "row"), "row.gds")
    assert "XD1 TAP DNW plumwell_pw2dn area=26 perim=17" in text
    assert "XD2 WELL DNW plumwell_pw2dn area=26 perim=17" in text
    assert "r={sw_pw_rs*0.083333}" in text
    assert "XD1 WELL DNW plumwell_pw2dn area=32 perim=24" in text


def test_a_missing_strap_label_fails(tmp_path):
    with pytest.raises(ValueError, match="PWD"):
        wellload.measure(drawn_row(tmp_path / "row.gds", label_pwd=False), "row")


def test_wells_run_into_each_other_fails(tmp_path):
    with pytest.raises(ValueError, match="same isolated p-well"):
        wellload.measure(drawn_row(tmp_path / "row.gds", stripe=(3, 4, 14, 5)), "row")


def test_a_single_tap_fails(tmp_path):
    with pytest.raises(ValueError, match="at least two"):
        wellload.measure(drawn_row(tmp_path / "row.gds", pwd_taps=(5,)), "row")


def test_a_missing_cell_or_garbled_file_fails(tmp_path):
    path = drawn_row(tmp_path / "row.gds")
    with pytest.raises(ValueError, match="no cell"):
        wellload.measure(path, "other")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(path.read_bytes()[:200])
    with pytest.raises(RuntimeError):
        wellload.measure(garbled, "row")
    with pytest.raises(SystemExit):
        wellload.main([str(garbled), "row", str(tmp_path / "out.sp")])
