import functools
import re
from dataclasses import replace

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from arctrim import ROOT, gmid, spec

LIMITS = spec.load_limits()
GRID = gmid.load_grid()

# A supply of four VGS steps keeps the synthetic sweep files short.
SMALL = spec.Corner("tt_27", "tt", 0.2, 27.0)
SWEPT = gmid.Grid(0.05, (0.05, 0.45), (0.0, 0.4), 1, {"nfet_01v8": (3.0,)}, {"nfet_01v8": (0.15, 1.0, 8.0)})

# grid of the synthetic table, two bins of four intervals
SYNTHETIC = gmid.Grid(0.15, (0.05, 0.45, 1.8), (0.0, 0.1, 0.2, 0.4), 3, {"nfet_01v8": (3.0,)},
                      {"nfet_01v8": (0.15, 1.0, 8.0)})
VGS = np.round(np.arange(13) * 0.15, 6)

# each quantity of the law at VGS = 0, VDS = 1 V, VSB = 0 and L = 1 um, as a log where it is interpolated as one
BASE = {"id_w": -25.0, "gm_id": 20.0, "gm_gds": 2.0, "ft": 15.0, "cgg_w": -35.0}

# device parameters of the synthetic sweep files at VGS = 0
SWEEP = {"id": 1e-6, "gm": 2e-5, "gds": 1e-7, "cgg": 1e-15, "cgso": 1e-16, "cgdo": 1e-16}


@functools.cache
def fixture():
    return gmid.load("nfet_01v8", 3.0, "tt_27", path=ROOT / gmid.FIXTURE)


def law(quantity, length, vgs, vds, vsb):
    """Quadratic in VGS, linear in log VDS, cubic in VSB and cubic in 1/L inside each bin, with a kink at
    the edge at 1 um, which every step of the lookup reproduces."""
    inverse = 1 / np.asarray(length)
    value = (BASE[quantity] + 3 * vgs - vgs ** 2 + 0.5 * np.log(vds) - 0.8 * vsb + 0.5 * vsb ** 2 - vsb ** 3
             + 0.6 * inverse - 0.02 * inverse ** 2 + 0.5 * np.maximum(inverse - 1, 0))
    return np.exp(value) if quantity in gmid.LOGARITHMIC else value


def synthetic(width=3.0):
    """A table of the law at any width, with ID/W scaled by W / 3 um so that each width's table is its own."""
    lengths = SYNTHETIC.lengths("nfet_01v8")
    length, vds, vsb, vgs = np.meshgrid(lengths, SYNTHETIC.drains, SYNTHETIC.bulks, VGS, indexing="ij")
    data = {quantity: law(quantity, length, vgs, vds, vsb) for quantity in gmid.QUANTITIES}
    data["id_w"] = data["id_w"] * width / 3.0
    return gmid.Table("nfet_01v8", "tt_27", "tt", 27.0, 1.8, width, (0.15, 1.0, 8.0), lengths, SYNTHETIC.drains,
                      SYNTHETIC.bulks, VGS, data)


def edit(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def set_field(lines, row, column, text):
    fields = lines[row].split("\t")
    fields[gmid.COLUMNS.index(column)] = text
    lines[row] = "\t".join(fields)


def write_sweep(folder, grid=SWEPT, device="nfet_01v8", width=3.0, vgs=None, drop=None):
    """wrdata files of one device laid out as the sweep deck writes them, every vector a straight line in VGS."""
    vgs = gmid.vgs_grid(SMALL.vdd, grid.vgs_step) if vgs is None else vgs
    for length_index in range(len(grid.lengths(device))):
        names = []
        for drain_index in range(len(grid.drains)):
            for bulk_index in range(len(grid.bulks)):
                name = gmid.instance(device, width, length_index, drain_index, bulk_index, grid)
                names += [gmid.vector(device, name, parameter) for parameter in gmid.PARAMETERS]
        names = [name for name in names if name != drop]
        scales = [SWEEP[name.rsplit("[", 1)[1][:-1]] for name in names]
        lines = [" ".join(["v-sweep", *names])]
        for value in vgs:
            lines.append(" ".join(f"{number:.7e}" for number in [value, *(scale * (1 + value) for scale in scales)]))
        (folder / gmid.data_file(device, width, length_index)).write_text("\n".join(lines) + "\n")


def replace_word(lines, row, index, word):
    words = lines[row].split()
    words[index] = word
    lines[row] = " ".join(words)


# grid

def test_grid_holds_every_bin_edge_and_even_steps_in_one_over_l():
    for device in GRID.devices:
        lengths = GRID.lengths(device)
        edges = GRID.edges[device]
        assert set(edges) <= set(lengths) and list(lengths) == sorted(set(lengths))
        assert len(lengths) == (len(edges) - 1) * GRID.steps + 1
        for low, high in zip(edges[:-1], edges[1:]):
            inside = [1 / length for length in lengths if low <= length <= high]
            # the lengths are rounded to four digits
            assert np.allclose(np.diff(inside), (1 / high - 1 / low) / GRID.steps, rtol=1e-2)


def test_grid_cut_to_one_bin():
    cut = GRID.only({"pfet_01v8_lvt": (1.0, 2.0)})
    assert cut.devices == ("pfet_01v8_lvt",) and cut.edges["pfet_01v8_lvt"] == (1.0, 1.5, 2.0)
    assert cut.lengths("pfet_01v8_lvt") == tuple(length for length in GRID.lengths("pfet_01v8_lvt")
                                                 if 1.0 <= length <= 2.0)


@pytest.mark.parametrize("bins", [{"nfet_01v8": (0.5, 0.7)}, {"nfet_01v8": (1.0, 0.5)}, {"nfet_03v3": (0.5, 1.0)}])
def test_grid_cut_off_the_edges_fails(bins):
    with pytest.raises(gmid.GmidError, match="is not a run of bins"):
        GRID.only(bins)


def test_grid_cut_to_one_width():
    cut = GRID.only({"nfet_01v8_lvt": (2.0, 4.0), "pfet_01v8_lvt": (2.0, 4.0)}, {"pfet_01v8_lvt": (5.0,)})
    assert cut.widths == {"nfet_01v8_lvt": (1.0, 3.0), "pfet_01v8_lvt": (5.0,)}
    assert cut.sets() == (("nfet_01v8_lvt", 1.0), ("nfet_01v8_lvt", 3.0), ("pfet_01v8_lvt", 5.0))


@pytest.mark.parametrize("widths, words", [
    ({"pfet_01v8_lvt": (3.0,)}, "holds pfet_01v8_lvt tables at W = 1 and 5 um only, not at 3 um"),
    ({"nfet_01v8": (3.0,)}, "nfet_01v8 has widths but no bins"),
])
def test_grid_cut_to_a_width_it_lacks_fails(widths, words):
    with pytest.raises(gmid.GmidError, match=re.escape(words)):
        GRID.only({"pfet_01v8_lvt": (2.0, 4.0)}, widths)


@pytest.mark.parametrize("device, asked, width", [("nfet_01v8_lvt", 1.0, 1.0), ("nfet_01v8_lvt", 3.0, 3.0),
                                                  ("nfet_01v8_lvt", 3.0000001, 3.0), ("pfet_01v8_lvt", 5, 5.0)])
def test_grid_finds_its_own_width(device, asked, width):
    assert GRID.width(device, asked) == width


@pytest.mark.parametrize("device, asked, words", [
    ("nfet_01v8_lvt", 2.0, "holds nfet_01v8_lvt tables at W = 1 and 3 um only, not at 2 um"),
    ("nfet_01v8", 1.0, "holds nfet_01v8 tables at W = 3 um only, not at 1 um"),
    ("nfet_01v8", float("nan"), "not at nan um"),
    ("nfet_01v8", "3", "not at '3' um"),
    ("nfet_03v3", 3.0, "has no nfet_03v3"),
])
def test_grid_without_the_width_fails_in_one_line(device, asked, words):
    with pytest.raises(gmid.GmidError, match=re.escape(words)) as error:
        GRID.width(device, asked)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("old, new, words", [
    ("vgs_step = 0.05", "", "no vgs_step"),
    ("vgs_step = 0.05", "vgs_step = 0", "vgs_step must be"),
    ("steps = 4", "steps = 1.5", "steps must be a whole number"),
    ("bulks = [0.0, 0.1, 0.2, 0.4, 0.6]", "bulks = [0.0, 0.2, 0.1, 0.4]", "bulks must list at least 2 rising numbers"),
    ("bulks = [0.0, 0.1, 0.2, 0.4, 0.6]", "bulks = [0.1, 0.2, 0.4]", "bulks at 0 V"),
    ("drains = [0.05, 0.15, 0.45, 0.6, 0.9, 1.8]", "drains = [0.05]", "drains must list at least 2"),
    ("drains = [0.05, 0.15, 0.45, 0.6, 0.9, 1.8]", "drains = [0.05, \"0.15\"]", "drains must list"),
    ("[devices.pfet_01v8]", "[devices.pfet_03v3]", "devices.pfet_03v3 is not a transistor"),
    ("widths = [5.0]", "widths = [0.2]", "devices.pfet_01v8.widths must list numbers of at least 0.42 um"),
    ("widths = [1.0, 5.0]", "widths = [1.0, 0.41]", "devices.pfet_01v8_lvt.widths must list numbers of at least 0.42"),
    ("widths = [1.0, 3.0]", "widths = [1.0, \"3\"]", "devices.nfet_01v8_lvt.widths must list numbers of at least"),
    ("widths = [1.0, 3.0]", "widths = [1.0, nan]", "devices.nfet_01v8_lvt.widths must list numbers of at least"),
    ("widths = [1.0, 3.0]", "widths = 3.0", "devices.nfet_01v8_lvt.widths must list numbers of at least"),
    ("widths = [1.0, 3.0]", "widths = []", "devices.nfet_01v8_lvt.widths must list numbers of at least"),
    ("widths = [1.0, 3.0]", "widths = [[1.0], 3.0]", "devices.nfet_01v8_lvt.widths must list numbers of at least"),
    ("widths = [1.0, 3.0]", "widths = [1.0, 3.0, 1.0]", "devices.nfet_01v8_lvt.widths lists 1 um twice"),
    ("widths = [1.0, 5.0]", "widths = [5, 5.0]", "devices.pfet_01v8_lvt.widths lists 5 um twice"),
    ("widths = [3.0]", "width = 3.0", "devices.nfet_01v8 needs widths and edges"),
    ("edges = [0.35,", "edges = [0.36,", "devices.pfet_01v8_lvt.edges must start at the least L, 0.35 um"),
    ("steps = 4", "steps = 4\nsteps = 5", "not valid TOML"),
])
def test_garbled_grid_fails(spoil, old, new, words):
    with pytest.raises(gmid.GmidError, match=re.escape(words)):
        gmid.load_grid(path=spoil(ROOT / gmid.GRID, old, new, "grid.toml"))


@pytest.mark.parametrize("listing", ["[3.0, 1.0]", "[1, 3.0]"])
def test_grid_widths_in_either_order(spoil, listing):
    grid = gmid.load_grid(path=spoil(ROOT / gmid.GRID, "widths = [1.0, 3.0]", f"widths = {listing}", "grid.toml"))
    assert grid == GRID and grid.widths["nfet_01v8_lvt"] == (1.0, 3.0)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such file"):
        gmid.load_grid(tmp_path)


# lookup

@pytest.mark.parametrize("row", [0, 1000, -1])
def test_lookup_on_a_grid_point_gives_the_stored_value(row):
    fields = (ROOT / gmid.FIXTURE).read_text().splitlines()[5:][row].split("\t")
    length, vds, vsb, vgs = map(float, fields[:4])
    table = fixture()
    assert [gmid.number(table.lookup(quantity, length, vgs, vds, vsb)) for quantity in gmid.QUANTITIES] == fields[4:]


@pytest.mark.parametrize("quantity", gmid.QUANTITIES)
@pytest.mark.parametrize("point", [(0.7, 0.63, 0.62, 0.06), (0.2, 1.33, 0.08, 0.37), (5.0, 0.07, 1.5, 0.15),
                                   (1.0, 0.5, 0.3, 0.3), (0.99, 0.5, 0.3, 0.3), (1.01, 0.5, 0.3, 0.3)])
def test_lookup_between_points_follows_the_law(quantity, point):
    assert synthetic().lookup(quantity, *point) == pytest.approx(law(quantity, *point), rel=1e-9)


def test_one_spline_across_a_bin_edge_would_miss_the_kink():
    table = synthetic()
    assert table.bin(0.15) == (0, 3) and table.bin(0.99) == (0, 3)
    assert table.bin(1.0) == (3, 6) and table.bin(1.01) == (3, 6) and table.bin(8.0) == (3, 6)

    # the law bends at the edge at 1 um, which one spline over both bins could not follow
    inverse = 1 / np.array(table.lengths)
    across = CubicSpline(inverse[::-1], law("gm_id", np.array(table.lengths), 0.5, 0.3, 0.3)[::-1])
    assert abs(across(1 / 0.99) - law("gm_id", 0.99, 0.5, 0.3, 0.3)) > 1e-3
    assert table.lookup("gm_id", 0.99, 0.5, 0.3, 0.3) == pytest.approx(law("gm_id", 0.99, 0.5, 0.3, 0.3), rel=1e-9)


INSIDE = {"length": 0.7, "vgs": 0.6, "vds": 0.6, "vsb": 0.1}
EDGES = {"length": (0.5, 1.0), "vgs": (0.0, 1.8), "vds": (0.05, 1.8), "vsb": (0.0, 0.6)}


@pytest.mark.parametrize("axis", EDGES)
@pytest.mark.parametrize("end, outward", [(0, -1), (1, 1)])
def test_lookup_just_outside_an_axis_fails(axis, end, outward):
    table = fixture()
    edge = EDGES[axis][end]
    with pytest.raises(gmid.GmidError, match="lies outside the table"):
        table.lookup("gm_id", **dict(INSIDE, **{axis: edge + outward * 1e-6}))
    assert table.lookup("gm_id", **dict(INSIDE, **{axis: edge - outward * 1e-6})) > 0


@pytest.mark.parametrize("axis", EDGES)
@pytest.mark.parametrize("value", ["0.6", None, float("nan"), True])
def test_lookup_of_a_non_number_fails(axis, value):
    with pytest.raises(gmid.GmidError, match="must be a number"):
        fixture().lookup("gm_id", **dict(INSIDE, **{axis: value}))


def test_lookup_of_an_unknown_quantity_fails():
    with pytest.raises(gmid.GmidError, match="no quantity 'gm'"):
        fixture().lookup("gm", **INSIDE)


# load

@pytest.fixture
def written(tmp_path):
    return gmid.write_table(synthetic(), "pytest", tmp_path)


def test_written_table_loads_back(written, tmp_path):
    assert written == tmp_path / "build/tables/gmid/nfet_01v8/w3/tt_27.tsv"
    table = gmid.load("nfet_01v8", 3.0, "tt_27", tmp_path, grid=replace(SYNTHETIC, vgs_step=0.15))
    assert table.shape() == (7, 3, 4, 13) and table.edges == (0.15, 1.0, 8.0)
    point = (0.7, 0.63, 0.62, 0.06)
    assert table.lookup("ft", *point) == pytest.approx(law("ft", *point), rel=1e-3)


@pytest.mark.parametrize("widths", [(1.0, 3.0), (3.0, 1.0)])
def test_each_width_has_its_own_table(tmp_path, widths):
    for width in widths:
        gmid.write_table(synthetic(width), "pytest", tmp_path)
    grid = replace(SYNTHETIC, vgs_step=0.15, widths={"nfet_01v8": (1.0, 3.0)})
    narrow, wide = (gmid.load("nfet_01v8", width, "tt_27", tmp_path, grid=grid) for width in (1.0, 3.0))
    assert (narrow.width, wide.width) == (1.0, 3.0)
    point = (0.7, 0.63, 0.62, 0.06)
    assert wide.lookup("id_w", *point) == pytest.approx(3 * narrow.lookup("id_w", *point), rel=1e-3)
    assert wide.current(*point, fingers=2) == pytest.approx(18 * narrow.current(*point), rel=1e-3)


@pytest.mark.parametrize("asked, written", [(1.0, 3.0), (3.0, 1.0)])
def test_table_whose_width_disagrees_with_its_path_fails(tmp_path, asked, written):
    path = gmid.write_table(synthetic(written), "pytest", tmp_path, path=gmid.table_path("nfet_01v8", asked, "tt_27",
                                                                                          tmp_path))
    with pytest.raises(gmid.GmidError, match=re.escape(f"nfet_01v8/w{asked:g}/tt_27.tsv: holds nfet_01v8 at W = "
                                                       f"{written:g} um, not at {asked:g} um")):
        gmid.load("nfet_01v8", asked, "tt_27", tmp_path)
    assert path.is_file()


def test_fixture_holds_the_grid_of_its_bin():
    table = gmid.load("nfet_01v8", 3.0, "tt_27", path=ROOT / gmid.FIXTURE,
                      grid=GRID.only(gmid.FIXTURE_BINS, gmid.FIXTURE_WIDTHS))
    assert (ROOT / gmid.FIXTURE).read_text().startswith("# generated by arctrim gmid-fixture (")
    assert table.width == gmid.FIXTURE_WIDTHS["nfet_01v8"][0] and table.width in GRID.widths["nfet_01v8"]
    assert np.array_equal(table.vgs, gmid.vgs_grid(1.8, GRID.vgs_step))


@pytest.mark.parametrize("change, words", [
    (lambda grid: replace(grid, steps=2), "its L differ"),
    (lambda grid: replace(grid, bulks=(0.0, 0.4)), "its VSB differ"),
    (lambda grid: replace(grid, drains=grid.drains[:-1] + (1.5,)), "its VDS differ"),
    (lambda grid: replace(grid, widths={"nfet_01v8": (2.0,)}), "its W differ"),
    (lambda grid: replace(grid, widths={"nfet_01v8": (1.0, 2.0)}), "its W differ"),
    (lambda grid: replace(grid, vgs_step=0.1), "its VGS step differ"),
    (lambda grid: GRID, "its L differ"),
    (lambda grid: GRID.only({"pfet_01v8": (0.5, 1.0)}), "has no nfet_01v8"),
])
def test_table_of_another_grid_is_stale(change, words):
    grid = change(GRID.only(gmid.FIXTURE_BINS, gmid.FIXTURE_WIDTHS))
    with pytest.raises(gmid.GmidError, match=re.escape(words)):
        gmid.load("nfet_01v8", 3.0, "tt_27", path=ROOT / gmid.FIXTURE, grid=grid)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match=re.escape("no such table (make tables builds the tables)")):
        gmid.load("nfet_01v8", 3.0, "tt_27", tmp_path)


@pytest.mark.parametrize("device, corner_name", [("pfet_01v8", "tt_27"), ("nfet_01v8", "ff_85")])
def test_table_of_another_device_or_corner_fails(written, device, corner_name):
    with pytest.raises(gmid.GmidError, match=f"holds nfet_01v8 at tt_27, not {device} at {corner_name}"):
        gmid.load(device, 3.0, corner_name, path=written)


ROWS = 7 * 3 * 4 * 13


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines.__setitem__(0, "# generated by arctrim sweep"), "not a table written by arctrim gmid"),
    (lambda lines: lines.pop(0), "not a table written by arctrim gmid"),
    (lambda lines: lines.__setitem__(0, "# generated by arctrim gmid-check (pytest)"), "not a table written by"),
    (lambda lines: lines.__setitem__(1, lines[1].replace(" w 3", "")), "line 2 has no w"),
    (lambda lines: lines.__setitem__(1, lines[1].replace("vdd 1.8", "vdd 1.9")), "VGS must run from 0 to the vdd"),
    (lambda lines: lines.__setitem__(2, "# bin edges um 0.15 x 8"), "line 3 must list the bin edges"),
    (lambda lines: lines.__setitem__(2, "# bin edges um 0.15 8 1"), "line 3 must list the bin edges"),
    (lambda lines: lines.__setitem__(2, "# bin edges um 0.15"), "line 3 must list the bin edges"),
    (lambda lines: lines.__setitem__(2, "# edges um 0.15 1 8"), "line 3 must list the bin edges"),
    (lambda lines: lines.__setitem__(2, "# bin edges um 0.15 1.1 8"), "the bin edges of line 3 must be lengths"),
    (lambda lines: lines.__setitem__(2, "# bin edges um 0.15 1"), "the bin edges of line 3 must be lengths"),
    (lambda lines: lines.__setitem__(3, lines[3].replace("A/um", "uA/um")), "line 4 must give the units"),
    (lambda lines: lines.__setitem__(4, lines[4].replace("gm_id", "gmid")), "the column line must be"),
    (lambda lines: set_field(lines, 10, "gm_gds", "n/a"), "line 11 is not numbers"),
    (lambda lines: lines.insert(10, ""), "line 11 is not numbers"),
    (lambda lines: set_field(lines, 10, "ft", "inf"), "line 11 must hold 9 finite numbers"),
    (lambda lines: set_field(lines, 10, "ft", "nan"), "line 11 must hold 9 finite numbers"),
    (lambda lines: lines.pop(10), f"{ROWS - 1} rows do not fill the grid"),
    (lambda lines: lines.append(lines[10]), f"{ROWS + 1} rows do not fill the grid"),
    (lambda lines: lines.__setitem__(11, lines[10]), "some point is missing or repeated"),
    (lambda lines: set_field(lines, 10, "id_w", "0"), "id_w must be above zero"),
    (lambda lines: set_field(lines, 10, "gm_id", "-25.3"), "gm_id must be above zero"),
])
def test_damaged_table_fails(written, change, words):
    edit(written, change)
    with pytest.raises(gmid.GmidError, match=re.escape(words)):
        gmid.load("nfet_01v8", 3.0, "tt_27", path=written)


# sweep files

def test_sweep_files_assemble(tmp_path):
    write_sweep(tmp_path)
    table = gmid.assemble(tmp_path, SMALL, SWEPT)["nfet_01v8", 3.0]
    assert table.shape() == (3, 2, 2, 5) and table.edges == (0.15, 1.0, 8.0)
    assert table.data["gm_id"] == pytest.approx(20.0)
    assert table.data["gm_gds"] == pytest.approx(200.0)


def test_sweep_files_of_two_widths_assemble_each_at_its_own(tmp_path):
    grid = replace(SWEPT, widths={"nfet_01v8": (1.0, 3.0)})
    for width in (3.0, 1.0):
        write_sweep(tmp_path, grid, width=width)
    tables = gmid.assemble(tmp_path, SMALL, grid)
    assert sorted(tables) == [("nfet_01v8", 1.0), ("nfet_01v8", 3.0)]
    narrow, wide = tables["nfet_01v8", 1.0], tables["nfet_01v8", 3.0]
    assert (narrow.width, wide.width) == (1.0, 3.0)
    assert narrow.data["id_w"] == pytest.approx(3 * wide.data["id_w"])
    assert gmid.instance("nfet_01v8", 1.0, 0, 0, 0, grid) != gmid.instance("nfet_01v8", 3.0, 0, 0, 0, grid)


def test_missing_sweep_file_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / gmid.data_file("nfet_01v8", 3.0, 2)).unlink()
    with pytest.raises(gmid.GmidError, match="ngspice wrote no gmid-nfet_01v8-w3-2.txt"):
        gmid.assemble(tmp_path, SMALL, SWEPT)


@pytest.mark.parametrize("change, words", [
    (lambda lines: replace_word(lines, 2, 7, "1.05e-06x"), "holds a line that is not numbers"),
    (lambda lines: lines.__setitem__(2, lines[2].rsplit(" ", 1)[0]), "line 3 of gmid-nfet_01v8-w3-0.txt has 24 numbers where the header names 25"),
    (lambda lines: lines.pop(), "where 5 rows of 25 were expected"),
    (lambda lines: replace_word(lines, 2, 7, "-nan"), "a number that is not finite"),
    (lambda lines: lines.clear(), "is empty"),
])
def test_garbled_sweep_file_fails(tmp_path, change, words):
    write_sweep(tmp_path)
    path = tmp_path / gmid.data_file("nfet_01v8", 3.0, 0)
    edit(path, change)
    with pytest.raises(gmid.GmidError, match=re.escape(words)):
        gmid.read_data(path, "nfet_01v8", 3.0, 0, gmid.vgs_grid(SMALL.vdd, 0.05), SWEPT, "pytest")


@pytest.mark.parametrize("vgs, words", [(gmid.vgs_grid(0.25, 0.05), "has (6, 25) numbers where 5 rows of 25"),
                                         (gmid.vgs_grid(0.2, 0.05) + 0.01, "does not sweep VGS over the grid")])
def test_sweep_over_another_vgs_grid_fails(tmp_path, vgs, words):
    write_sweep(tmp_path, vgs=vgs)
    with pytest.raises(gmid.GmidError, match=re.escape(f"gmid-nfet_01v8-w3-0.txt {words}")):
        gmid.assemble(tmp_path, SMALL, SWEPT)


def test_sweep_file_missing_a_column_fails(tmp_path):
    column = gmid.vector("nfet_01v8", gmid.instance("nfet_01v8", 3.0, 0, 1, 1, SWEPT), "cgdo")
    write_sweep(tmp_path, drop=column)
    with pytest.raises(gmid.GmidError, match=re.escape(f"has no column {column.lower()}")):
        gmid.assemble(tmp_path, SMALL, SWEPT)


# a zero gds makes gm/gds infinite, which a written table could not hold
@pytest.mark.filterwarnings("ignore:divide by zero")
@pytest.mark.parametrize("parameter, quantity", [("id", "id_w"), ("gm", "gm_id"), ("gds", "gm_gds")])
def test_sweep_with_a_zero_parameter_fails(tmp_path, parameter, quantity):
    write_sweep(tmp_path)
    edit(tmp_path / gmid.data_file("nfet_01v8", 3.0, 2),
         lambda lines: replace_word(lines, 3, 1 + gmid.PARAMETERS.index(parameter), "0"))
    with pytest.raises(gmid.GmidError, match=f"{quantity} is zero, negative or infinite somewhere"):
        gmid.assemble(tmp_path, SMALL, SWEPT)


@pytest.mark.parametrize("vdd", [0.15, 1.775, 1.8 + 1e-6, 1.82])
def test_supply_off_the_vgs_steps_fails(vdd):
    with pytest.raises(gmid.GmidError, match="not a whole number of 0.05 V steps"):
        gmid.vgs_grid(vdd, 0.05)


def test_vgs_grid_spans_the_supply():
    grid = gmid.vgs_grid(1.8, 0.05)
    assert len(grid) == 37 and grid[0] == 0.0 and grid[-1] == 1.8


# errors and verdict

ONES = {quantity: 1.0 for quantity in gmid.QUANTITIES}


def test_errors_are_relative_to_the_op():
    found = gmid.errors(dict(ONES, gm_id=1.1, ft=0.5), dict(ONES, ft=0.4))
    assert found == pytest.approx({"id_w": 0.0, "gm_id": 0.1, "gm_gds": 0.0, "ft": 0.25, "cgg_w": 0.0})


@pytest.mark.parametrize("side", ["table", "op"])
@pytest.mark.parametrize("value", [None, "1.0", float("nan"), [1.0]])
def test_missing_or_garbled_value_fails(side, value):
    values = {"table": dict(ONES), "op": dict(ONES)}
    if value is None:
        del values[side]["gm_gds"]
    else:
        values[side]["gm_gds"] = value
    with pytest.raises(gmid.GmidError, match=f"gm_gds: the {side} value is"):
        gmid.errors(values["table"], values["op"])


@pytest.mark.parametrize("value", [0.0, -2.0])
def test_op_value_of_zero_fails(value):
    with pytest.raises(gmid.GmidError, match="can't be compared"):
        gmid.errors(ONES, dict(ONES, ft=value))


ZEROS = {quantity: 0.0 for quantity in gmid.QUANTITIES}


@pytest.mark.parametrize("quantity", gmid.BOUNDS)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("margin, past", [(-1e-4, False), (1e-4, True)])
def test_judge_just_inside_and_past_each_bound(quantity, sign, margin, past):
    found = dict(ZEROS, cgg_w=0.5, **{quantity: sign * (gmid.BOUNDS[quantity] + margin)})
    assert gmid.judge(found) == ([quantity] if past else [])


def test_cgg_is_reported_and_not_judged():
    assert "cgg_w" not in gmid.BOUNDS and gmid.judge(dict(ZEROS, cgg_w=1.0)) == []


@pytest.mark.parametrize("turned", [False, True])
def test_furthest_past_its_bound_comes_first_in_both_orders(turned):
    # gm/gds is further off, but further past its bound is ID/W
    found = {"id_w": -0.05, "gm_id": 0.0, "gm_gds": 0.06, "ft": 0.0}
    if turned:
        found = dict(reversed(found.items()))
    assert gmid.judge(found) == ["id_w", "gm_gds"]
    assert gmid.verdict(found, ["id_w"]) == "id_w of the check point is off by -5.00%, past 1%"


@pytest.mark.parametrize("value", [None, float("nan"), "0.01", True])
@pytest.mark.parametrize("quantity", gmid.BOUNDS)
def test_judge_without_a_number_fails(figures_with, quantity, value):
    with pytest.raises(gmid.GmidError, match=f"the {quantity} error of the check point is"):
        gmid.judge(figures_with(ZEROS, quantity, value))


@pytest.mark.parametrize("found", [{"id_w": 0.03, "gm_id": -0.05, "ft": 0.04},
                                   {"ft": 0.04, "gm_id": -0.05, "id_w": 0.03}])
def test_worst_by_magnitude_in_both_orders(found):
    assert gmid.worst(found) == ("gm_id", -0.05)


def test_worst_of_nothing_fails():
    with pytest.raises(gmid.GmidError):
        gmid.worst({})


# decks and the cross-check in ngspice

def test_sweep_deck_names_every_instance_once():
    text = gmid.render(LIMITS.corner("tt_27"), GRID)
    assert text.startswith(f"* generated by arctrim gmid from {gmid.TEMPLATE}\n")
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    expected = [gmid.instance(device, width, length_index, drain_index, bulk_index, GRID)
                for device, width in GRID.sets() for length_index in range(len(GRID.lengths(device)))
                for drain_index in range(len(GRID.drains)) for bulk_index in range(len(GRID.bulks))]
    # the lvt devices have two widths each
    assert len(names) == (4 * 29 + 2 * 25) * 6 * 5
    assert sorted(names) == sorted(expected)


def test_point_deck_starts_with_its_title_line():
    text = gmid.point_deck([gmid.CHECK])
    assert text.startswith("* generated by arctrim gmid-check from templates/gmid/point.sp.j2\n")


def test_every_point_of_gmid_check_has_a_table_of_its_width():
    for point in (gmid.CHECK, *gmid.SURVEY):
        assert GRID.width(point.device, point.width) == point.width


def test_check_point_lies_off_every_axis():
    point = gmid.CHECK
    for value, axis in ((point.length, GRID.lengths(point.device)), (point.vgs, gmid.vgs_grid(1.8, GRID.vgs_step)),
                        (point.vds, GRID.drains), (point.vsb, GRID.bulks)):
        assert axis[0] < value < axis[-1] and np.min(np.abs(np.asarray(axis) - value)) > 1e-3


def test_scan_lies_between_every_pair_of_grid_lengths():
    points = gmid.scan_points(GRID)
    for device, width in GRID.sets():
        lengths = GRID.lengths(device)
        scanned = [point.length for point in points if (point.device, point.width) == (device, width)]
        assert len(scanned) == len(lengths) - 1
        assert all(shorter < middle < longer for shorter, middle, longer in zip(lengths, scanned, lengths[1:]))


def test_cross_check_lies_within_the_bounds(tmp_path):
    # the fixture holds the bin of the check point, and test_gmid_tables.py holds it to a fresh sweep
    point = gmid.CHECK
    corner = LIMITS.corner(gmid.CHECK_CORNER)
    [simulated] = gmid.simulate_points([point], corner, tmp_path)
    found = gmid.errors(fixture().point(point.length, point.vgs, point.vds, point.vsb), simulated)
    assert gmid.judge(found) == [], gmid.verdict(found, gmid.judge(found))
