import numpy as np

from arctrim import gmid, spec


def test_committed_tables_match_a_fresh_sweep(tmp_path):
    # A sweep of tt_27 now must give the committed tables, so none of them is stale.
    corner = spec.load_limits().corner("tt_27")
    _, tables = gmid.sweep_corner((corner, tmp_path / "run", gmid.ROOT))
    for device, fresh in tables.items():
        written = gmid.load(device, "tt_27", path=gmid.write_table(fresh, "fresh", tmp_path))
        committed = gmid.load(device, "tt_27")
        assert written.lengths == committed.lengths and written.drains == committed.drains
        assert written.bulks == committed.bulks and np.array_equal(written.vgs, committed.vgs)
        for quantity in gmid.QUANTITIES:
            np.testing.assert_allclose(written.data[quantity], committed.data[quantity], rtol=1e-3,
                                       err_msg=f"{device} {quantity}")
