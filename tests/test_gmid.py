import functools
import re

import numpy as np
import pytest

from arctrim import ROOT, gmid, kit, spec

LIMITS = spec.load_limits()
TABLES = [(device, corner.name) for device in gmid.DEVICES for corner in LIMITS.corners]

# A supply of four VGS steps keeps the synthetic sweep files short.
SMALL = spec.Corner("tt_27", "tt", 0.2, 27.0)

# grid of the synthetic table
LENGTHS = (0.15, 1.0, 8.0)
DRAINS = (0.05, 0.45, 1.8)
VGS = np.round(np.arange(13) * 0.15, 6)

# each quantity of the law at VGS = 0, VDS = 1 V, VSB = 0 and L = 1 um, as a log where it is interpolated as one
BASE = {"id_w": -25.0, "gm_id": 20.0, "gm_gds": 2.0, "ft": 15.0, "cgg_w": -35.0}

# device parameters of the synthetic sweep files at VGS = 0
SWEEP = {"id": 1e-6, "gm": 2e-5, "gds": 1e-7, "cgg": 1e-15, "cgso": 1e-16, "cgdo": 1e-16}


@functools.cache
def committed(device, corner_name="tt_27"):
    return gmid.load(device, corner_name)


def law(quantity, length, vgs, vds, vsb):
    """Quadratic in VGS, linear in log VDS, VSB and log L, which every step of the lookup reproduces."""
    value = BASE[quantity] + 3 * vgs - vgs ** 2 + 0.5 * np.log(vds) - 0.8 * vsb + 0.6 * np.log(length)
    return np.exp(value) if quantity in gmid.LOGARITHMIC else value


def synthetic():
    length, vds, vsb, vgs = np.meshgrid(LENGTHS, DRAINS, gmid.BULKS, VGS, indexing="ij")
    data = {quantity: law(quantity, length, vgs, vds, vsb) for quantity in gmid.QUANTITIES}
    return gmid.Table("nfet_01v8", "tt_27", "tt", 27.0, 1.8, gmid.WIDTHS["nfet_01v8"], LENGTHS, DRAINS, gmid.BULKS,
                      VGS, data)


def edit(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def set_field(lines, row, column, text):
    fields = lines[row].split("\t")
    fields[gmid.COLUMNS.index(column)] = text
    lines[row] = "\t".join(fields)


def write_sweep(folder, device="nfet_01v8", vgs=None, drop=None):
    """wrdata files of one device laid out as the sweep deck writes them, every vector a straight line in VGS."""
    vgs = gmid.vgs_grid(SMALL.vdd) if vgs is None else vgs
    for length_index in range(len(gmid.LENGTHS[device])):
        names = []
        for drain_index in range(len(gmid.DRAINS)):
            for bulk_index in range(len(gmid.BULKS)):
                name = gmid.instance(device, length_index, drain_index, bulk_index)
                names += [gmid.vector(device, name, parameter) for parameter in gmid.PARAMETERS]
        names = [name for name in names if name != drop]
        scales = [SWEEP[name.rsplit("[", 1)[1][:-1]] for name in names]
        lines = [" ".join(["v-sweep", *names])]
        for value in vgs:
            lines.append(" ".join(f"{number:.7e}" for number in [value, *(scale * (1 + value) for scale in scales)]))
        (folder / gmid.data_file(device, length_index)).write_text("\n".join(lines) + "\n")


def replace_word(lines, row, index, word):
    words = lines[row].split()
    words[index] = word
    lines[row] = " ".join(words)


# committed tables

def test_a_table_for_every_device_and_corner():
    folder = ROOT / gmid.TABLES
    found = sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file())
    assert len(LIMITS.corners) == 15
    assert found == sorted(f"{device}/{corner_name}.tsv" for device, corner_name in TABLES)


@pytest.mark.parametrize("device, corner_name", TABLES)
def test_committed_table_loads(device, corner_name):
    table = gmid.load(device, corner_name)
    corner = LIMITS.corner(corner_name)
    assert (table.process, table.temp, table.vdd) == (corner.process, corner.temp, corner.vdd)
    assert table.width == gmid.WIDTHS[device]
    assert table.lengths == gmid.LENGTHS[device]
    assert table.lengths[0] == kit.DEVICES[device][1] and table.lengths[-1] == 8.0
    assert (table.drains, table.bulks) == (gmid.DRAINS, gmid.BULKS)
    assert np.array_equal(table.vgs, gmid.vgs_grid(corner.vdd))


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("row", [0, 1000, -1])
def test_lookup_on_a_grid_point_gives_the_stored_value(device, row):
    fields = gmid.table_path(device, "tt_27").read_text().splitlines()[4:][row].split("\t")
    length, vds, vsb, vgs = map(float, fields[:4])
    table = committed(device)
    assert [gmid.number(table.lookup(quantity, length, vgs, vds, vsb)) for quantity in gmid.QUANTITIES] == fields[4:]


# lookup

@pytest.mark.parametrize("quantity", gmid.QUANTITIES)
@pytest.mark.parametrize("point", [(0.7, 0.63, 0.62, 0.06), (0.2, 1.33, 0.08, 0.37), (5.0, 0.07, 1.5, 0.2)])
def test_lookup_between_points_follows_the_law(quantity, point):
    assert synthetic().lookup(quantity, *point) == pytest.approx(law(quantity, *point), rel=1e-9)


INSIDE = {"length": 0.5, "vgs": 0.6, "vds": 0.6, "vsb": 0.1}
EDGES = {"length": (0.15, 8.0), "vgs": (0.0, 1.8), "vds": (0.05, 1.8), "vsb": (0.0, 0.4)}


@pytest.mark.parametrize("axis", EDGES)
@pytest.mark.parametrize("end, outward", [(0, -1), (1, 1)])
def test_lookup_just_outside_an_axis_fails(axis, end, outward):
    table = committed("nfet_01v8")
    edge = EDGES[axis][end]
    with pytest.raises(gmid.GmidError, match="lies outside the table"):
        table.lookup("gm_id", **dict(INSIDE, **{axis: edge + outward * 1e-6}))
    assert table.lookup("gm_id", **dict(INSIDE, **{axis: edge - outward * 1e-6})) > 0


@pytest.mark.parametrize("axis", EDGES)
@pytest.mark.parametrize("value", ["0.6", None, float("nan"), True])
def test_lookup_of_a_non_number_fails(axis, value):
    with pytest.raises(gmid.GmidError, match="must be a number"):
        committed("nfet_01v8").lookup("gm_id", **dict(INSIDE, **{axis: value}))


def test_lookup_of_an_unknown_quantity_fails():
    with pytest.raises(gmid.GmidError, match="no quantity 'gm'"):
        committed("nfet_01v8").lookup("gm", **INSIDE)


# load

@pytest.fixture
def written(tmp_path):
    return gmid.write_table(synthetic(), "pytest", tmp_path)


def test_written_table_loads_back(written, tmp_path):
    assert written == tmp_path / "tables/gmid/nfet_01v8/tt_27.tsv"
    table = gmid.load("nfet_01v8", "tt_27", tmp_path)
    assert table.shape() == (3, 3, 2, 13)
    point = (0.7, 0.63, 0.62, 0.06)
    assert table.lookup("ft", *point) == pytest.approx(law("ft", *point), rel=1e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no such table"):
        gmid.load("nfet_01v8", "tt_27", tmp_path)


@pytest.mark.parametrize("device, corner_name", [("pfet_01v8", "tt_27"), ("nfet_01v8", "ff_85")])
def test_table_of_another_device_or_corner_fails(written, device, corner_name):
    with pytest.raises(gmid.GmidError, match=f"holds nfet_01v8 at tt_27, not {device} at {corner_name}"):
        gmid.load(device, corner_name, path=written)


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines.__setitem__(0, "# generated by arctrim sweep"), "not a table written by arctrim gmid"),
    (lambda lines: lines.pop(0), "not a table written by arctrim gmid"),
    (lambda lines: lines.__setitem__(0, "# generated by arctrim gmid-check (pytest)"), "not a table written by"),
    (lambda lines: lines.__setitem__(1, lines[1].replace(" w 3", "")), "line 2 has no w"),
    (lambda lines: lines.__setitem__(1, lines[1].replace("vdd 1.8", "vdd 1.9")), "VGS must run from 0 to the vdd"),
    (lambda lines: lines.__setitem__(2, lines[2].replace("A/um", "uA/um")), "line 3 must give the units"),
    (lambda lines: lines.__setitem__(3, lines[3].replace("gm_id", "gmid")), "the column line must be"),
    (lambda lines: set_field(lines, 10, "gm_gds", "n/a"), "line 11 is not numbers"),
    (lambda lines: lines.insert(10, ""), "line 11 is not numbers"),
    (lambda lines: set_field(lines, 10, "ft", "inf"), "line 11 must hold 9 finite numbers"),
    (lambda lines: lines.pop(10), "233 rows do not fill the grid"),
    (lambda lines: lines.append(lines[10]), "235 rows do not fill the grid"),
    (lambda lines: lines.__setitem__(11, lines[10]), "some point is missing or repeated"),
    (lambda lines: set_field(lines, 10, "id_w", "0"), "id_w must be above zero"),
    (lambda lines: set_field(lines, 10, "gm_id", "-25.3"), "gm_id must be above zero"),
])
def test_damaged_table_fails(written, change, words):
    edit(written, change)
    with pytest.raises(gmid.GmidError, match=re.escape(words)):
        gmid.load("nfet_01v8", "tt_27", path=written)


# sweep files

def test_sweep_files_assemble(tmp_path):
    write_sweep(tmp_path)
    table = gmid.assemble(tmp_path, SMALL, devices=("nfet_01v8",))["nfet_01v8"]
    assert table.shape() == (8, 5, 2, 5)
    assert table.data["gm_id"] == pytest.approx(20.0)
    assert table.data["gm_gds"] == pytest.approx(200.0)


def test_missing_sweep_file_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / gmid.data_file("nfet_01v8", 3)).unlink()
    with pytest.raises(gmid.GmidError, match="ngspice wrote no gmid-nfet_01v8-3.txt"):
        gmid.assemble(tmp_path, SMALL, devices=("nfet_01v8",))


@pytest.mark.parametrize("change, words", [
    (lambda lines: replace_word(lines, 2, 7, "1.05e-06x"), "holds a line that is not numbers"),
    (lambda lines: lines.__setitem__(2, lines[2].rsplit(" ", 1)[0]), "line 3 of gmid-nfet_01v8-0.txt has 60 numbers where the header names 61"),
    (lambda lines: lines.pop(), "where 5 rows of 61 were expected"),
    (lambda lines: replace_word(lines, 2, 7, "-nan"), "a number that is not finite"),
    (lambda lines: lines.clear(), "is empty"),
])
def test_garbled_sweep_file_fails(tmp_path, change, words):
    write_sweep(tmp_path)
    path = tmp_path / gmid.data_file("nfet_01v8", 0)
    edit(path, change)
    with pytest.raises(gmid.GmidError, match=re.escape(words)):
        gmid.read_data(path, "nfet_01v8", 0, gmid.vgs_grid(SMALL.vdd), "pytest")


@pytest.mark.parametrize("vgs, words", [(gmid.vgs_grid(0.25), "has (6, 61) numbers where 5 rows of 61"),
                                         (gmid.vgs_grid(0.2) + 0.01, "does not sweep VGS over the grid")])
def test_sweep_over_another_vgs_grid_fails(tmp_path, vgs, words):
    write_sweep(tmp_path, vgs=vgs)
    with pytest.raises(gmid.GmidError, match=re.escape(f"gmid-nfet_01v8-0.txt {words}")):
        gmid.assemble(tmp_path, SMALL, devices=("nfet_01v8",))


def test_sweep_file_missing_a_column_fails(tmp_path):
    column = gmid.vector("nfet_01v8", gmid.instance("nfet_01v8", 0, 4, 1), "cgdo")
    write_sweep(tmp_path, drop=column)
    with pytest.raises(gmid.GmidError, match=re.escape(f"has no column {column.lower()}")):
        gmid.assemble(tmp_path, SMALL, devices=("nfet_01v8",))


# a zero gds makes gm/gds infinite, which a written table could not hold
@pytest.mark.filterwarnings("ignore:divide by zero")
@pytest.mark.parametrize("parameter, quantity", [("id", "id_w"), ("gm", "gm_id"), ("gds", "gm_gds")])
def test_sweep_with_a_zero_parameter_fails(tmp_path, parameter, quantity):
    write_sweep(tmp_path)
    edit(tmp_path / gmid.data_file("nfet_01v8", 2),
         lambda lines: replace_word(lines, 3, 1 + gmid.PARAMETERS.index(parameter), "0"))
    with pytest.raises(gmid.GmidError, match=f"{quantity} is zero, negative or infinite somewhere"):
        gmid.assemble(tmp_path, SMALL, devices=("nfet_01v8",))


@pytest.mark.parametrize("vdd", [0.15, 1.775, 1.8 + 1e-6, 1.82])
def test_supply_off_the_vgs_steps_fails(vdd):
    with pytest.raises(gmid.GmidError, match="not a whole number of 0.05 V steps"):
        gmid.vgs_grid(vdd)


def test_vgs_grid_spans_the_supply():
    grid = gmid.vgs_grid(1.8)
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


@pytest.mark.parametrize("error, passed", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
def test_judge_at_the_bound(error, passed):
    assert gmid.judge({"gm_id": error, "gm_gds": 0.5}) is passed


@pytest.mark.parametrize("found", [{"id_w": 0.0}, {"gm_id": float("nan")}, {"gm_id": None}])
def test_judge_without_a_gm_id_error_fails(found):
    with pytest.raises(gmid.GmidError, match="gm/ID error"):
        gmid.judge(found)


@pytest.mark.parametrize("found", [{"id_w": 0.03, "gm_id": -0.05, "ft": 0.04},
                                   {"ft": 0.04, "gm_id": -0.05, "id_w": 0.03}])
def test_worst_by_magnitude_in_both_orders(found):
    assert gmid.worst(found) == ("gm_id", -0.05)


def test_worst_of_nothing_fails():
    with pytest.raises(gmid.GmidError):
        gmid.worst({})


# decks and the cross-check in ngspice

def test_sweep_deck_names_every_instance_once():
    text = gmid.render(LIMITS.corner("tt_27"))
    assert text.startswith(f"* generated by arctrim gmid from {gmid.TEMPLATE}\n")
    names = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    expected = [gmid.instance(device, length_index, drain_index, bulk_index) for device in gmid.DEVICES
                for length_index in range(len(gmid.LENGTHS[device])) for drain_index in range(len(gmid.DRAINS))
                for bulk_index in range(len(gmid.BULKS))]
    assert len(names) == 3 * 8 * 10 + 7 * 10
    assert sorted(names) == sorted(expected)


def test_point_deck_starts_with_its_title_line():
    text = gmid.point_deck([gmid.CHECK])
    assert text.startswith("* generated by arctrim gmid-check from templates/gmid/point.sp.j2\n")


def test_check_point_lies_off_every_axis():
    table = committed(gmid.CHECK.device, gmid.CHECK_CORNER)
    point = gmid.CHECK
    for value, axis in ((point.length, table.lengths), (point.vgs, table.vgs), (point.vds, table.drains),
                        (point.vsb, table.bulks)):
        assert axis[0] < value < axis[-1] and np.min(np.abs(np.asarray(axis) - value)) > 1e-3


def test_cross_check_lies_within_the_bound(tmp_path):
    point = gmid.CHECK
    corner = LIMITS.corner(gmid.CHECK_CORNER)
    [simulated] = gmid.simulate_points([point], corner, tmp_path)
    table = committed(point.device, corner.name)
    found = gmid.errors(table.point(point.length, point.vgs, point.vds, point.vsb), simulated)
    assert gmid.judge(found), f"gm/ID of the table is off by {found['gm_id'] * 100:+.2f}%"
