"""gm/ID tables of the kit's 1.8 V transistors: the sweep that makes them and their lookup."""

import math
import shutil
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from arctrim import ROOT, kit, netlist, ngspice, run_name, spec
from arctrim.sweep import workers

TABLES = "build/tables/gmid"
INDEX = "written.txt"
GRID = "templates/gmid/grid.toml"
TEMPLATE = "templates/gmid/sweep.sp.j2"
FIXTURE = "tests/cases/gmid_nfet_01v8_tt_27.tsv"

QUANTITIES = ("id_w", "gm_id", "gm_gds", "ft", "cgg_w")
UNITS = {"l": "um", "vds": "V", "vsb": "V", "vgs": "V", "id_w": "A/um", "gm_id": "1/V", "gm_gds": "1",
         "ft": "Hz", "cgg_w": "F/um"}
COLUMNS = ("l", "vds", "vsb", "vgs", *QUANTITIES)

# Interpolated on a log scale: the first three span decades over VGS, and the gate
# capacitance grows as a power of L.
LOGARITHMIC = ("id_w", "gm_gds", "ft", "cgg_w")

# Device parameters that the sweep saves. BSIM4's cgg leaves out the gate overlaps, so the gate
# capacitance of the tables adds cgso and cgdo.
PARAMETERS = ("id", "gm", "gds", "cgg", "cgso", "cgdo")

# first lines of a table from the full sweep and of the tests' fixture
WRITERS = {"gmid": "python3 -m arctrim gmid", "gmid-fixture": "python3 -m arctrim gmid-fixture"}


class GmidError(ValueError):
    pass


def side(device):
    return "p" if device.startswith("pfet") else "n"


def significant(value):
    return float(f"{value:.4g}")


@dataclass(frozen=True)
class Grid:
    vgs_step: float
    drains: tuple
    bulks: tuple
    steps: int
    widths: dict
    edges: dict

    @property
    def devices(self):
        return tuple(self.edges)

    def sets(self):
        """Every device and width that has a table, as (device, width)."""
        return tuple((device, width) for device in self.devices for width in self.widths[device])

    def width(self, device, width):
        """The grid's own figure for a width of a device, refused where the grid holds no table of it."""
        if device not in self.widths:
            raise GmidError(f"{GRID} has no {device}")
        if spec.is_number(width) and math.isfinite(width):
            for known in self.widths[device]:
                if math.isclose(known, width, rel_tol=1e-6):
                    return known
        shown = f"{width:g}" if spec.is_number(width) else repr(width)
        raise GmidError(f"{GRID} holds {device} tables at W = {listed(self.widths[device])} um only, not at "
                        f"{shown} um")

    def lengths(self, device):
        """Every bin's edges and the points between them, evenly spaced in 1/L, because the
        binned model parameters are linear in 1/L inside a bin."""
        edges = self.edges[device]
        points = []
        for low, high in zip(edges[:-1], edges[1:]):
            inverse = np.linspace(1 / low, 1 / high, self.steps + 1)[:-1]
            points += [low, *(significant(1 / value) for value in inverse[1:])]
        return (*points, edges[-1])

    def only(self, bins, widths=None):
        """The grid cut to some bins, {device: (low edge, high edge)}, and to some of their widths,
        {device: (width, ...)}, or to every width of each device without them."""
        edges = {}
        for device, (low, high) in bins.items():
            known = self.edges.get(device)
            if known is None or low not in known or high not in known or low >= high:
                raise GmidError(f"{low:g} to {high:g} um is not a run of bins of {device}")
            edges[device] = tuple(edge for edge in known if low <= edge <= high)
        chosen = {device: self.widths[device] for device in bins}
        for device, picked in (widths or {}).items():
            if device not in bins:
                raise GmidError(f"{device} has widths but no bins")
            chosen[device] = tuple(sorted({self.width(device, width) for width in picked}))
        return replace(self, widths=chosen, edges=edges)


def listed(widths):
    return " and ".join(f"{width:g}" for width in widths)


def load_grid(root=ROOT, path=None):
    """The grid of templates/gmid/grid.toml, refused where a key is missing or out of order."""
    path = Path(path) if path else Path(root, GRID)
    where = spec.label(path)
    try:
        found = spec.read_toml(path)
    except spec.SpecError as error:
        raise GmidError(str(error)) from None

    def numbers(key, values, least=2):
        if (not isinstance(values, list) or len(values) < least
                or not all(spec.is_number(value) and math.isfinite(value) for value in values)
                or any(later <= earlier for earlier, later in zip(values, values[1:]))):
            raise GmidError(f"{where}: {key} must list at least {least} rising numbers")
        return tuple(float(value) for value in values)

    for key in ("vgs_step", "drains", "bulks", "steps", "devices"):
        if key not in found:
            raise GmidError(f"{where}: no {key}")
    step = found["vgs_step"]
    if not spec.is_number(step) or not 0 < step <= 0.1:
        raise GmidError(f"{where}: vgs_step must be a number above 0 and at most 0.1 V")
    drains = numbers("drains", found["drains"])
    bulks = numbers("bulks", found["bulks"])
    if drains[0] <= 0 or bulks[0] != 0:
        raise GmidError(f"{where}: drains must start above 0 V and bulks at 0 V")
    steps = found["steps"]
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise GmidError(f"{where}: steps must be a whole number from 1")
    devices = found["devices"]
    if not isinstance(devices, dict) or not devices:
        raise GmidError(f"{where}: devices must name at least one device")

    widths, edges = {}, {}
    for device, about in devices.items():
        if device not in kit.DEVICES:
            raise GmidError(f"{where}: devices.{device} is not a transistor the kit module knows")
        if not isinstance(about, dict) or "widths" not in about or "edges" not in about:
            raise GmidError(f"{where}: devices.{device} needs widths and edges")
        least = kit.DEVICES[device][0]
        listing = about["widths"]
        if (not isinstance(listing, list) or not listing
                or not all(spec.is_number(width) and math.isfinite(width) and width >= least for width in listing)):
            raise GmidError(f"{where}: devices.{device}.widths must list numbers of at least {least:g} um")
        repeated = [width for index, width in enumerate(listing) if width in listing[:index]]
        if repeated:
            raise GmidError(f"{where}: devices.{device}.widths lists {repeated[0]:g} um twice")
        edges[device] = numbers(f"devices.{device}.edges", about["edges"])
        if edges[device][0] != kit.DEVICES[device][1]:
            raise GmidError(f"{where}: devices.{device}.edges must start at the least L, "
                            f"{kit.DEVICES[device][1]:g} um")
        widths[device] = tuple(sorted(float(width) for width in listing))
    return Grid(float(step), drains, bulks, steps, widths, edges)


def instance(device, width, length_index, drain_index, bulk_index, grid):
    return f"x{side(device)}{grid.sets().index((device, width))}_{length_index}_{drain_index}_{bulk_index}"


def vector(device, name, parameter):
    return f"@m.{name}.msky130_fd_pr__{device}[{parameter}]"


def vgs_grid(vdd, step):
    if not spec.is_number(vdd) or not math.isfinite(vdd):
        raise GmidError(f"the supply must be a number, not {vdd!r}")
    count = int(round(vdd / step))
    if count < 4 or not math.isclose(count * step, vdd, abs_tol=1e-9):
        raise GmidError(f"a supply of {vdd:g} V is not a whole number of {step:g} V steps")
    return np.round(np.arange(count + 1) * step, 6)


def data_file(device, width, length_index):
    return f"gmid-{device}-w{width:g}-{length_index}.txt"


def render(corner, grid, root=ROOT):
    """The sweep deck of one corner, with every device, width, length, VDS and VSB of the grid in one DC run."""
    blocks = []
    files = []
    saves = []
    for device, width in grid.sets():
        instances = []
        for length_index, length in enumerate(grid.lengths(device)):
            vectors = []
            for drain_index in range(len(grid.drains)):
                for bulk_index in range(len(grid.bulks)):
                    name = instance(device, width, length_index, drain_index, bulk_index, grid)
                    instances.append({"name": name, "length": f"{length:g}", "drain": drain_index,
                                      "bulk": bulk_index})
                    vectors += [vector(device, name, parameter) for parameter in PARAMETERS]
            files.append({"name": data_file(device, width, length_index), "vectors": " ".join(vectors)})
            saves += [" ".join(vectors[start:start + 30]) for start in range(0, len(vectors), 30)]
        blocks.append({"name": device, "side": side(device), "width": f"{width:g}", "instances": instances})

    header = f"generated by arctrim gmid from {TEMPLATE}"
    return netlist.environment(root).get_template(TEMPLATE).render(
        header=header, drains=[f"{value:g}" for value in grid.drains], bulks=[f"{value:g}" for value in grid.bulks],
        devices=blocks, saves=saves, files=files, vgs_stop=f"{vgs_grid(corner.vdd, grid.vgs_step)[-1]:g}",
        vgs_step=f"{grid.vgs_step:g}")


def inside(value, axis):
    return min(max(value, axis[0]), axis[-1])


@dataclass
class Table:
    device: str
    corner: str
    process: str
    temp: float
    vdd: float
    width: float
    edges: tuple
    lengths: tuple
    drains: tuple
    bulks: tuple
    vgs: np.ndarray
    data: dict
    splines: dict = field(default_factory=dict, repr=False)

    def shape(self):
        return len(self.lengths), len(self.drains), len(self.bulks), len(self.vgs)

    def bin(self, length):
        """Indices of the lengths from the lower to the upper edge of the bin that holds L."""
        upper = min(int(np.searchsorted(self.edges, length, side="right")), len(self.edges) - 1)
        low, high = self.edges[upper - 1], self.edges[upper]
        return self.lengths.index(low), self.lengths.index(high)

    def lookup(self, quantity, length, vgs, vds, vsb=0.0):
        """One quantity at a point inside the grid.

        VGS goes through a cubic spline, VDS through a monotone cubic on log VDS, VSB through a
        cubic spline, and L through a cubic spline in 1/L over the points of its own bin only,
        because the models' slopes jump at the bin edges.
        """
        if quantity not in QUANTITIES:
            raise GmidError(f"no quantity {quantity!r} in the tables, only {', '.join(QUANTITIES)}")
        for name, value, axis in (("L", length, self.lengths), ("VGS", vgs, self.vgs), ("VDS", vds, self.drains),
                                  ("VSB", vsb, self.bulks)):
            if not spec.is_number(value) or not math.isfinite(value):
                raise GmidError(f"{self.device} at {self.corner}: {name} must be a number, not {value!r}")
            if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
                raise GmidError(f"{self.device} at {self.corner}: {name} = {value:g} lies outside the table "
                                f"({axis[0]:g} to {axis[-1]:g})")

        if quantity not in self.splines:
            values = self.data[quantity]
            self.splines[quantity] = CubicSpline(self.vgs, np.log(values) if quantity in LOGARITHMIC else values,
                                                 axis=3)
        length = inside(length, self.lengths)
        low, high = self.bin(length)
        at_vgs = self.splines[quantity](inside(vgs, self.vgs))[low:high + 1]
        at_vds = PchipInterpolator(np.log(self.drains), at_vgs, axis=1)(math.log(inside(vds, self.drains)))
        at_vsb = CubicSpline(self.bulks, at_vds, axis=1)(inside(vsb, self.bulks))
        inverse = 1 / np.array(self.lengths[low:high + 1])
        value = float(CubicSpline(inverse[::-1], at_vsb[::-1])(1 / length))
        return math.exp(value) if quantity in LOGARITHMIC else value

    def point(self, length, vgs, vds, vsb=0.0):
        return {quantity: self.lookup(quantity, length, vgs, vds, vsb) for quantity in QUANTITIES}

    def current(self, length, vgs, vds, vsb=0.0, fingers=1):
        """Drain current in A of fingers of the table's width."""
        return self.lookup("id_w", length, vgs, vds, vsb) * self.width * fingers


def quantities(raw, width):
    """The tables' quantities from the saved device parameters of one instance."""
    current = np.abs(raw["id"])
    gm = np.abs(raw["gm"])
    gds = np.abs(raw["gds"])
    gate = np.abs(raw["cgg"]) + np.abs(raw["cgso"]) + np.abs(raw["cgdo"])
    return {"id_w": current / width, "gm_id": gm / current, "gm_gds": gm / gds, "ft": gm / (2 * math.pi * gate),
            "cgg_w": gate / width}


def read_data(path, device, width, length_index, vgs, grid, where):
    """Columns of one wrdata file, checked against the names and the VGS grid asked for."""
    if not path.is_file():
        raise GmidError(f"{where}: ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"{where}: {path.name} is empty")
    head = lines[0]
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(head):
            raise GmidError(f"{where}: line {number_} of {path.name} has {len(line)} numbers where the header "
                            f"names {len(head)}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise GmidError(f"{where}: {path.name} holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape != (len(vgs), len(head)):
        raise GmidError(f"{where}: {path.name} has {rows.shape} numbers where {len(vgs)} rows of {len(head)} "
                        f"were expected")
    if not np.allclose(rows[:, 0], vgs, atol=1e-6):
        raise GmidError(f"{where}: {path.name} does not sweep VGS over the grid")
    if not np.all(np.isfinite(rows)):
        raise GmidError(f"{where}: {path.name} holds a number that is not finite")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(head)}

    data = {}
    for drain_index in range(len(grid.drains)):
        for bulk_index in range(len(grid.bulks)):
            name = instance(device, width, length_index, drain_index, bulk_index, grid)
            raw = {}
            for parameter in PARAMETERS:
                key = vector(device, name, parameter).lower()
                if key not in columns:
                    raise GmidError(f"{where}: {path.name} has no column {key}")
                raw[parameter] = columns[key]
            data[drain_index, bulk_index] = quantities(raw, width)
    return data


def assemble(folder, corner, grid):
    """The tables of one corner from the sweep's wrdata files, as {(device, width): table}."""
    vgs = vgs_grid(corner.vdd, grid.vgs_step)
    tables = {}
    for device, width in grid.sets():
        where = f"gmid {device} at W = {width:g} um at {corner.name}"
        lengths = grid.lengths(device)
        shape = (len(lengths), len(grid.drains), len(grid.bulks), len(vgs))
        data = {quantity: np.empty(shape) for quantity in QUANTITIES}
        for length_index in range(len(lengths)):
            found = read_data(Path(folder, data_file(device, width, length_index)), device, width, length_index, vgs,
                              grid, where)
            for (drain_index, bulk_index), values in found.items():
                for quantity in QUANTITIES:
                    data[quantity][length_index, drain_index, bulk_index] = values[quantity]
        for quantity in QUANTITIES:
            if not np.all(np.isfinite(data[quantity]) & (data[quantity] > 0)):
                raise GmidError(f"{where}: {quantity} is zero, negative or infinite somewhere, so the sweep is void")
        tables[device, width] = Table(device, corner.name, corner.process, corner.temp, corner.vdd, width,
                                      grid.edges[device], lengths, grid.drains, grid.bulks, vgs, data)
    return tables


def table_path(device, width, corner_name, root=ROOT):
    return Path(root, TABLES, device, f"w{width:g}", f"{corner_name}.tsv")


def number(value):
    return f"{value:.4g}"


def units_line():
    return "# units " + " ".join(f"{name} {UNITS[name]}" for name in COLUMNS)


def edges_line(edges):
    return "# bin edges um " + " ".join(f"{edge:g}" for edge in edges)


def write_table(table, run, root=ROOT, path=None, writer="gmid"):
    path = Path(path) if path else table_path(table.device, table.width, table.corner, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        f"# generated by arctrim {writer} ({WRITERS[writer]}), run {run}",
        f"# device {table.device} corner {table.corner} process {table.process} temp {table.temp:g} "
        f"vdd {table.vdd:g} w {table.width:g}",
        edges_line(table.edges),
        units_line(),
        "\t".join(COLUMNS),
    ]
    for length_index, length in enumerate(table.lengths):
        for drain_index, vds in enumerate(table.drains):
            for bulk_index, vsb in enumerate(table.bulks):
                for vgs_index, vgs in enumerate(table.vgs):
                    values = [table.data[quantity][length_index, drain_index, bulk_index, vgs_index]
                              for quantity in QUANTITIES]
                    lines.append("\t".join([f"{length:g}", f"{vds:g}", f"{vsb:g}", f"{vgs:.2f}",
                                            *map(number, values)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def load(device, width, corner_name, root=ROOT, path=None, grid=None):
    """The table of one device at one width and corner, refused if anything in it is off.

    With a grid, the table must hold exactly that grid, so a table left from another grid fails.
    """
    path = Path(path) if path else table_path(device, width, corner_name, root)
    where = spec.label(path)
    if not path.is_file():
        raise GmidError(f"{where}: no such table (make tables builds the tables)")
    lines = path.read_text().splitlines()
    if len(lines) < 6 or not any(lines[0].startswith(f"# generated by arctrim {writer} ({command}), run ")
                                 for writer, command in WRITERS.items()):
        raise GmidError(f"{where}: not a table written by arctrim gmid")

    words = lines[1].split()
    if len(words) % 2 != 1 or words[0] != "#":
        raise GmidError(f"{where}: line 2 must name the device, corner, process, temp, vdd and w")
    about = dict(zip(words[1::2], words[2::2]))
    for key in ("device", "corner", "process", "temp", "vdd", "w"):
        if key not in about:
            raise GmidError(f"{where}: line 2 has no {key}")
    if about["device"] != device or about["corner"] != corner_name:
        raise GmidError(f"{where}: holds {about['device']} at {about['corner']}, not {device} at {corner_name}")
    try:
        temp, vdd, table_width = float(about["temp"]), float(about["vdd"]), float(about["w"])
    except ValueError:
        raise GmidError(f"{where}: line 2 has a temp, vdd or w that is not a number") from None
    if not math.isclose(table_width, width, rel_tol=1e-6):
        raise GmidError(f"{where}: holds {device} at W = {table_width:g} um, not at {width:g} um")
    words = lines[2].split()
    try:
        edges = tuple(float(word) for word in words[4:])
    except ValueError:
        edges = ()
    if words[:4] != ["#", "bin", "edges", "um"] or len(edges) < 2 or list(edges) != sorted(set(edges)):
        raise GmidError(f"{where}: line 3 must list the bin edges in L as '# bin edges um' and rising numbers")
    if lines[3] != units_line():
        raise GmidError(f"{where}: line 4 must give the units as {units_line()!r}")
    if tuple(lines[4].split("\t")) != COLUMNS:
        raise GmidError(f"{where}: the column line must be {' '.join(COLUMNS)}")

    rows = []
    for number_, line in enumerate(lines[5:], start=6):
        fields = line.split("\t")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise GmidError(f"{where}: line {number_} is not numbers: {line!r}") from None
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise GmidError(f"{where}: line {number_} must hold {len(COLUMNS)} finite numbers: {line!r}")
        rows.append(values)
    rows = np.array(rows)

    axes = [tuple(np.unique(rows[:, index])) for index in range(4)]
    shape = tuple(len(axis) for axis in axes)
    if len(rows) != math.prod(shape):
        raise GmidError(f"{where}: {len(rows)} rows do not fill the grid of {' x '.join(map(str, shape))}")
    order = np.lexsort((rows[:, 3], rows[:, 2], rows[:, 1], rows[:, 0]))
    rows = rows[order]
    points = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, 4)
    if not np.array_equal(rows[:, :4], points):
        raise GmidError(f"{where}: the rows do not fill the grid, some point is missing or repeated")
    if any(len(axis) < 2 for axis in axes[:3]) or len(axes[3]) < 4 or axes[0][0] <= 0 or axes[1][0] <= 0:
        raise GmidError(f"{where}: the grid is too small to interpolate")
    if not (math.isclose(axes[3][0], 0, abs_tol=1e-6) and math.isclose(axes[3][-1], vdd, abs_tol=1e-6)):
        raise GmidError(f"{where}: VGS must run from 0 to the vdd of line 2, {vdd:g} V")
    if not set(edges) <= set(axes[0]) or (edges[0], edges[-1]) != (axes[0][0], axes[0][-1]):
        raise GmidError(f"{where}: the bin edges of line 3 must be lengths of the table, from its least L to its "
                        f"greatest")

    if grid is not None:
        if device not in grid.edges:
            raise GmidError(f"{where}: {GRID} has no {device}")
        known = [other for other in grid.widths[device] if math.isclose(other, width, rel_tol=1e-6)]
        expected = {"W": known or grid.widths[device], "L": grid.lengths(device), "bin edges": grid.edges[device],
                    "VDS": grid.drains, "VSB": grid.bulks, "VGS step": (grid.vgs_step,)}
        found = {"W": (width,), "L": axes[0], "bin edges": edges, "VDS": axes[1], "VSB": axes[2],
                 "VGS step": (axes[3][1] - axes[3][0],)}
        for name, value in expected.items():
            if len(found[name]) != len(value) or not np.allclose(found[name], value, rtol=1e-6, atol=1e-9):
                raise GmidError(f"{where}: its {name} differ from {GRID}, so the table is stale "
                                f"(make tables builds it again)")

    data = {}
    for index, quantity in enumerate(QUANTITIES):
        values = rows[:, 4 + index].reshape(shape)
        if not np.all(values > 0):
            raise GmidError(f"{where}: {quantity} must be above zero everywhere")
        data[quantity] = values
    return Table(device, corner_name, about["process"], temp, vdd, width, edges, axes[0], axes[1], axes[2],
                 np.array(axes[3]), data)


def sweep_corner(job):
    corner, folder, grid, root = job
    text = render(corner, grid, root)
    result = ngspice.run("gmid", text, corner, ["gmid_written"], header=kit.model_lines(corner), folder=folder)
    return result, assemble(folder, corner, grid)


def generate(run=None, root=ROOT, corners=None, jobs=None):
    """Sweeps every corner and writes the tables into build/tables/gmid.

    Each device has an ngspice of its own at each width and corner, because one deck of every
    device holds 1.5 GB.
    """
    run = run or run_name("gmid")
    grid = load_grid(root)
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    corners = limits.corners if corners is None else corners
    if not corners:
        raise GmidError("no corner to sweep")
    for corner in corners:
        vgs_grid(corner.vdd, grid.vgs_step)
    kit.library()

    # The index goes last, so make sees a sweep that stopped half-way as not built.
    folder = Path(root, TABLES)
    shutil.rmtree(folder, ignore_errors=True)
    work = [(corner, Path(root, "build/runs", run, f"gmid-{corner.name}-{device}-w{width:g}"),
             grid.only({device: (grid.edges[device][0], grid.edges[device][-1])}, {device: (width,)}), root)
            for corner in corners for device, width in grid.sets()]
    written = []
    seconds = 0.0
    pool = ProcessPoolExecutor(min(jobs or workers(), len(work)))
    try:
        futures = {pool.submit(sweep_corner, job): "{}, {} at W = {:g} um".format(job[0].name, *job[2].sets()[0])
                   for job in work}
        for done, future in enumerate(as_completed(futures), start=1):
            result, tables = future.result()
            seconds += result.core_seconds or 0.0
            written += [write_table(table, run, root) for table in tables.values()]
            print(f"{run}: gmid at {futures[future]} done, {done} of {len(work)}", flush=True)
    finally:
        pool.shutdown(cancel_futures=True)
    written.sort()
    index = [f"# generated by arctrim gmid ({WRITERS['gmid']}), run {run}, {seconds:.0f} core-s of ngspice",
             *(path.relative_to(folder).as_posix() for path in written)]
    Path(folder, INDEX).write_text("\n".join(index) + "\n")
    print(f"{run}: {len(written)} tables, {seconds:.0f} core-s of ngspice")
    return written


# The fixture of the tests: sbamp's inverter nfet at tt 27 C over the one bin that holds the check point.
FIXTURE_BINS = {"nfet_01v8": (0.5, 1.0)}
FIXTURE_WIDTHS = {"nfet_01v8": (3.0,)}
FIXTURE_CORNER = "tt_27"


def sweep(grid, corner, folder, root=ROOT):
    """The tables of a grid at one corner, swept in this process."""
    return sweep_corner((corner, Path(folder), grid, root))[1]


def write_fixture(run=None, root=ROOT):
    run = run or run_name("gmid-fixture")
    grid = load_grid(root).only(FIXTURE_BINS, FIXTURE_WIDTHS)
    corner = spec.load_limits(Path(root, "signoff/idsm.limits.toml")).corner(FIXTURE_CORNER)
    [table] = sweep(grid, corner, Path(root, "build/runs", run, f"gmid-{corner.name}"), root).values()
    return write_table(table, run, path=Path(root, FIXTURE), writer="gmid-fixture")


@dataclass(frozen=True)
class Point:
    device: str
    width: float
    length: float
    vgs: float
    vds: float
    vsb: float = 0.0


# The cross-check: sbamp's INV nfet near its operating point at tt 27 C, moved off every axis of
# the grid, L included.
CHECK = Point("nfet_01v8", 3.0, 0.7, 0.63, 0.62, 0.06)
CHECK_CORNER = "tt_27"

# Largest error of the tables against a direct op at the check point. The starting point reads
# its current, gain and UGF from these four, and start holds its current and gain to 3% of the
# bench, so the tables may take a third of that. gm/gds moves fastest with VDS and gets 2%,
# which is 0.17 dB of gain.
BOUNDS = {"id_w": 0.01, "gm_id": 0.01, "gm_gds": 0.02, "ft": 0.01}

# Further points that gmid-check reports without a bound: sbamp's devices at a bin edge, then
# each device between two bin edges, in weak and strong inversion, in triode and at short L, and
# last the lvt inverters at their trip point of ff 85 C.
SURVEY = [
    Point("nfet_01v8", 3.0, 0.5, 0.63, 0.62, 0.06),
    Point("pfet_01v8", 5.0, 0.5, 0.96, 0.96, 0.16),
    Point("nfet_01v8_lvt", 1.0, 8.0, 0.9, 0.06, 0.0),
    Point("pfet_01v8_lvt", 1.0, 8.0, 0.9, 0.16, 0.0),
    Point("pfet_01v8", 5.0, 0.7, 0.95, 0.9, 0.1),
    Point("nfet_01v8_lvt", 1.0, 5.6, 0.55, 0.08, 0.0),
    Point("pfet_01v8_lvt", 1.0, 5.6, 0.8, 0.12, 0.0),
    Point("nfet_01v8", 3.0, 0.35, 0.42, 0.3, 0.2),
    Point("pfet_01v8", 5.0, 0.21, 0.7, 1.2, 0.0),
    Point("nfet_01v8_lvt", 1.0, 1.4, 1.23, 0.3, 0.3),
    Point("pfet_01v8_lvt", 1.0, 0.7, 0.52, 0.7, 0.0),
    Point("nfet_01v8", 3.0, 8.0, 0.47, 0.07, 0.0),
    Point("pfet_01v8_lvt", 5.0, 3.0, 0.63, 0.63, 0.49),
    Point("nfet_01v8_lvt", 3.0, 2.0, 0.57, 0.57, 0.11),
]

# Bias of each device for the scan over L, saturated and in moderate inversion, the check point's
# own for the inverter nfet.
SCAN = {
    "nfet_01v8": (CHECK.vgs, CHECK.vds, CHECK.vsb),
    "pfet_01v8": (0.96, 0.96, 0.16),
    "nfet_01v8_lvt": (0.55, 0.62, 0.06),
    "pfet_01v8_lvt": (0.6, 0.96, 0.06),
}


def scan_points(grid):
    """The scan's points, at the middle in 1/L of every interval of each device's L grid, at every width."""
    points = []
    for device, (vgs, vds, vsb) in SCAN.items():
        lengths = grid.lengths(device)
        for width in grid.widths[device]:
            for shorter, longer in zip(lengths[:-1], lengths[1:]):
                middle = significant(2 / (1 / shorter + 1 / longer))
                points.append(Point(device, width, middle, vgs, vds, vsb))
    return points


def point_deck(points, root=ROOT):
    entries = []
    for index, point in enumerate(points):
        sign = -1 if side(point.device) == "p" else 1
        entries.append({"device": point.device, "width": f"{point.width:g}",
                        "length": f"{point.length:g}", "name": f"x{index}", "vg": f"{sign * point.vgs:g}",
                        "vd": f"{sign * point.vds:g}", "vb": f"{-sign * point.vsb:g}"})
    header = "generated by arctrim gmid-check from templates/gmid/point.sp.j2"
    return netlist.environment(root).get_template("templates/gmid/point.sp.j2").render(
        header=header, points=entries, parameters=PARAMETERS)


def simulate_points(points, corner, folder, root=ROOT):
    """The tables' quantities of each point from a direct op."""
    figures = [f"p{index}_{parameter}" for index in range(len(points)) for parameter in PARAMETERS]
    result = ngspice.run("point", point_deck(points, root), corner, figures,
                         header=kit.model_lines(corner), folder=folder)
    found = []
    for index, point in enumerate(points):
        raw = {parameter: np.array([result.figures[f"p{index}_{parameter}"]]) for parameter in PARAMETERS}
        found.append({quantity: float(value[0]) for quantity, value in quantities(raw, point.width).items()})
    return found


def errors(looked_up, simulated):
    """Relative error of each quantity, the table's against the simulation's."""
    out = {}
    for quantity in QUANTITIES:
        table, direct = looked_up.get(quantity), simulated.get(quantity)
        for name, value in (("table", table), ("op", direct)):
            if not spec.is_number(value) or not math.isfinite(value):
                raise GmidError(f"{quantity}: the {name} value is {value!r}, not a number")
        if direct <= 0:
            raise GmidError(f"{quantity}: the op gives {direct:g}, which can't be compared")
        out[quantity] = table / direct - 1
    return out


def worst(found):
    """The quantity with the largest error, by magnitude."""
    if not found:
        raise GmidError("no error to judge")
    return max(found.items(), key=lambda item: abs(item[1]))


def judge(found, bounds=BOUNDS):
    """The bounded quantities whose error lies past its bound, the furthest past first."""
    past = []
    for quantity, bound in bounds.items():
        error = found.get(quantity)
        if not spec.is_number(error) or not math.isfinite(error):
            raise GmidError(f"the {quantity} error of the check point is {error!r}, not a number")
        if abs(error) > bound:
            past.append(quantity)
    return sorted(past, key=lambda quantity: abs(found[quantity]) / bounds[quantity], reverse=True)


def verdict(found, past, bounds=BOUNDS):
    return ", and ".join(f"{quantity} of the check point is off by {found[quantity] * 100:+.2f}%, past "
                         f"{bounds[quantity] * 100:g}%" for quantity in past)


def percent(error):
    return f"{error * 100:+.2f}"


def gmid_check(run=None, root=ROOT):
    """Direct op of the check point, the survey and the scan over L, each set against the tables.

    Returns the errors of the check point and the quantities past their bounds.
    """
    run = run or run_name("gmid-check")
    grid = load_grid(root)
    corner = spec.load_limits(Path(root, "signoff/idsm.limits.toml")).corner(CHECK_CORNER)
    scan = scan_points(grid)
    points = [CHECK, *SURVEY, *scan]
    tables = {(device, width): load(device, width, corner.name, root, grid=grid) for device, width in dict.fromkeys(
        (point.device, point.width) for point in points)}
    looked_up = [tables[point.device, point.width].point(point.length, point.vgs, point.vds, point.vsb)
                 for point in points]

    simulated = simulate_points(points, corner, Path(root, "build/runs", run, "point"), root)
    found = [errors(table, direct) for table, direct in zip(looked_up, simulated)]
    past = judge(found[0])

    print(f"{run}: tables against a direct op at {corner.name}, error of the table in %")
    print("| device | W um | L um | VGS V | VDS V | VSB V | op gm/ID | " + " | ".join(QUANTITIES) + " | worst |")
    print("|---" * (8 + len(QUANTITIES)) + "|")
    scanned = len(points) - len(scan)
    for point, direct, error in zip(points[:scanned], simulated, found):
        print(f"| {point.device} | {point.width:g} | {point.length:g} | {point.vgs:g} | {point.vds:g} | {point.vsb:g} | "
              f"{direct['gm_id']:.2f} | " + " | ".join(map(percent, error.values())) + f" | {worst(error)[0]} |")

    print(f"{run}: worst error in % over the middles of the L grid between each pair of bin edges, at "
          f"the bias of each device, * where past the check point's bound")
    print("| device | W um | VGS V | VDS V | VSB V | bin um | " + " | ".join(BOUNDS) + " |")
    print("|---" * (6 + len(BOUNDS)) + "|")
    for device, bias in SCAN.items():
        edges = grid.edges[device]
        for width in grid.widths[device]:
            for low, high in zip(edges[:-1], edges[1:]):
                inside_bin = [error for point, error in zip(scan, found[scanned:])
                              if (point.device, point.width) == (device, width) and low < point.length < high]
                cells = []
                for quantity, bound in BOUNDS.items():
                    largest = max((error[quantity] for error in inside_bin), key=abs)
                    cells.append(percent(largest) + ("*" if abs(largest) > bound else ""))
                print(f"| {device} | {width:g} | {bias[0]:g} | {bias[1]:g} | {bias[2]:g} | {low:g} to {high:g} | "
                      + " | ".join(cells) + " |")

    print(f"{run}: the check point ({CHECK.device}, W = {CHECK.width:g} um, L = {CHECK.length:g} um) is off by "
          + ", ".join(f"{percent(found[0][quantity])}% in {quantity} (bound {bound * 100:g}%)"
                      for quantity, bound in BOUNDS.items()))
    return found[0], past
