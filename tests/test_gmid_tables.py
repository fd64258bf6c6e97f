import numpy as np

from arctrim import ROOT, gmid, spec


def test_fixture_matches_a_fresh_sweep(tmp_path):
    # A sweep of the fixture's bin now must give the committed fixture, so it is not stale.
    grid = gmid.load_grid().only(gmid.FIXTURE_BINS, gmid.FIXTURE_WIDTHS)
    corner = spec.load_limits().corner(gmid.FIXTURE_CORNER)
    [fresh] = gmid.sweep(grid, corner, tmp_path / "run").values()
    written = gmid.load(fresh.device, fresh.width, corner.name, path=gmid.write_table(fresh, "fresh", tmp_path),
                        grid=grid)
    committed = gmid.load(fresh.device, fresh.width, corner.name, path=ROOT / gmid.FIXTURE, grid=grid)
    assert (written.lengths, written.drains, written.bulks) == (committed.lengths, committed.drains, committed.bulks)
    assert np.array_equal(written.vgs, committed.vgs)
    for quantity in gmid.QUANTITIES:
        np.testing.assert_allclose(written.data[quantity], committed.data[quantity], rtol=1e-3, err_msg=quantity)


def test_make_rebuilds_the_tables_when_the_kit_or_the_grid_changes():
    rule = next(line for line in (ROOT / "Makefile").read_text().splitlines()
                if line.startswith(f"{gmid.TABLES}/{gmid.INDEX}:"))
    for prerequisite in ("$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice", gmid.GRID, gmid.TEMPLATE):
        assert prerequisite in rule.split(":", 1)[1].split()
