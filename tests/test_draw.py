import pytest

from arctrim import ROOT, draw, kit


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    """A stand-in kit with the model library and Magic's start-up file."""
    library = tmp_path / "pdk" / kit.KITS["sky130"]
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    rcfile = tmp_path / "pdk/sky130A/libs.tech/magic/sky130A.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("# stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_drawn_cells_have_a_template_and_a_script():
    assert "sbamp" in draw.drawn_cells()
    for cell in draw.drawn_cells():
        assert (ROOT / "layout" / f"{cell}.tcl").is_file()
        assert (ROOT / "templates/cells" / f"{cell}.spice.j2").is_file()


def test_draw_without_magic_fails(pdk, monkeypatch):
    monkeypatch.setenv("PATH", str(pdk))
    with pytest.raises(draw.DrawError, match="magic is not on the PATH"):
        draw.draw("build/nothere", ROOT)


def test_draw_without_the_start_up_file_fails(pdk):
    (pdk / "pdk/sky130A/libs.tech/magic/sky130A.magicrc").unlink()
    with pytest.raises(kit.KitError, match="no Magic start-up file"):
        draw.draw("build/nothere", ROOT)


def test_draw_without_a_sizing_table_fails(pdk, tmp_path):
    (pdk / "bin").mkdir()
    magic = pdk / "bin/magic"
    magic.write_text("#!/bin/sh\nexit 0\n")
    magic.chmod(0o755)
    with pytest.raises(draw.DrawError, match="sizing.tcl is missing"):
        draw.draw("views", tmp_path)


def test_script_that_writes_no_gds_fails(pdk, tmp_path, monkeypatch):
    # a stand-in magic that exits 0 and writes nothing
    (pdk / "bin").mkdir()
    magic = pdk / "bin/magic"
    magic.write_text("#!/bin/sh\necho 'Error: stand-in'\nexit 0\n")
    magic.chmod(0o755)
    monkeypatch.setenv("PATH", f"{pdk / 'bin'}:/usr/bin:/bin")
    for folder in ("templates/cells", "layout", "views"):
        (tmp_path / folder).mkdir(parents=True, exist_ok=True)
    (tmp_path / "templates/cells/tiny.spice.j2").write_text("* {{ header }}\n")
    (tmp_path / "layout/tiny.tcl").write_text("# stand-in\n")
    (tmp_path / "views/sizing.tcl").write_text("# stand-in\n")
    with pytest.raises(draw.DrawError, match=r"layout/tiny.tcl wrote no views/gds/tiny.gds, exit 0: Error: stand-in"):
        draw.draw("views", tmp_path)
