# =============================================================================
# test_klayout_drc.py : strict verdict of the kit's KLayout DRC
# =============================================================================

from gmcells import klayout_drc


def test_narrow_metal_fails_with_its_rule(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("narrow")

    # 0.15 um of Metal1, one grid step under M1.a
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 150, 2000))
    gds = tmp_path / "narrow.gds"
    layout.write(str(gds))
    ok, message = klayout_drc.run(str(gds), str(tmp_path / "run"))
    assert not ok
    assert "M1.a" in message


def test_missing_gds_fails(tmp_path):
    ok, message = klayout_drc.run(str(tmp_path / "none.gds"), str(tmp_path / "run"))
    assert not ok and "no GDS" in message


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    ok, message = klayout_drc.run(str(gds), str(tmp_path / "run"))
    assert not ok and "exited" in message
