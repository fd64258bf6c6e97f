import json
import os

import pytest

from arctrim import ROOT, netlist, spec, variant
from arctrim.spec import Corner

CORNERS = (Corner("tt_27", "tt", 1.8, 27.0), Corner("ss_m40", "ss", 1.8, -40.0))


def project(tmp_path, text):
    (tmp_path / "design/variants").mkdir(parents=True)
    (tmp_path / "design/sizing.toml").write_text((ROOT / "design/sizing.toml").read_text())
    (tmp_path / "design/variants/trial.toml").write_text(text)
    return tmp_path


def test_committed_variants_read():
    base = netlist.load_sizing()
    for name in variant.names():
        about, sizing = variant.load(name)
        assert about and sizing.keys() == base.keys()
    assert variant.load("chosen")[1] == base


def test_variant_lays_its_sizes_over_the_committed_ones(tmp_path):
    root = project(tmp_path, 'about = "trial"\n[sbamp]\ninv_p_fingers = 24\ninv_p_device = "pfet_01v8_lvt"\n')
    about, sizing = variant.load("trial", root)
    assert about == "trial"
    assert sizing["sbamp"]["inv_p_fingers"] == 24 and sizing["sbamp"]["inv_p_device"] == "pfet_01v8_lvt"
    assert sizing["sbamp"]["inv_n_fingers"] == netlist.load_sizing()["sbamp"]["inv_n_fingers"]
    assert netlist.load_sizing()["sbamp"]["inv_p_fingers"] != 24


@pytest.mark.parametrize("text, words", [
    ('[sbamp]\ninv_p_fingers = 24\n', "key 'about' must say what the variant changes"),
    ('about = ""\n', "key 'about' must say"),
    ('about = "x"\n[sbamp]\ninv_p_width = 2.0\n', "key 'sbamp.inv_p_width' is not in design/sizing.toml"),
    ('about = "x"\n[heater]\nr = 1.0\n', r"table \[heater\] is not in design/sizing.toml"),
    ('about = "x"\nleg_base = 3\n', "key 'leg_base' stands outside a table"),
    ('about = "x"\n[sbamp]\ninv_p_l = 0\n', "key 'sbamp.inv_p_l' must be above zero"),
    ('about = "x"\n[sbamp]\ninv_p_device = "nfet_01v8"\n', "must name a pfet"),
    ('about = "x"\n[sbamp\n', "not valid TOML"),
    ('about = "x"\ntrim_target_ua = 0.0\n', "key 'trim_target_ua' must be a current in uA above zero, not 0.0"),
    ('about = "x"\ntrim_target_ua = nan\n', "key 'trim_target_ua' must be a current"),
    ('about = "x"\ntrim_target_ua = "7"\n', "key 'trim_target_ua' must be a current"),
])
def test_bad_variant_fails_naming_its_key(tmp_path, text, words):
    with pytest.raises(ValueError, match=words):
        variant.load("trial", project(tmp_path, text))


def test_variant_target_lies_over_the_inputs_only_where_it_names_one(tmp_path):
    inputs = spec.load_inputs()
    root = project(tmp_path, 'about = "x"\ntrim_target_ua = 0.001\n[sbamp]\nleg_base = 8\n')
    assert variant.inputs_for("trial", inputs, root).amplifier.trim_target_ua == 0.001
    assert variant.inputs_for("trial", inputs, root).clock == inputs.clock
    assert variant.load("trial", root)[1]["sbamp"]["leg_base"] == 8
    (root / "design/variants/other.toml").write_text('about = "y"\n')
    assert variant.inputs_for("other", inputs, root) is inputs


def test_missing_variant_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such file"):
        variant.load("nothere", project(tmp_path, 'about = "x"\n'))


def test_variant_with_other_trim_bits_is_refused_before_drawing(tmp_path):
    root = project(tmp_path, 'about = "x"\n[sbamp]\ntrim_bits = 5\n')
    with pytest.raises(variant.VariantError, match="ports for 4 trim bits, not 5"):
        variant.run_variant("trial", "pytest", root)


def amp_log(folder, where, code=102, current=7.96, gains=(42.9, 42.9), ugfs=(306.8, 306.6)):
    path = folder / "spec/amp" / where / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"code = {code}", f"idda_ua = {current}"]
    lines += [f"gain_db = {value}" for value in gains] + [f"ugf_mhz = {value}" for value in ugfs]
    path.write_text("\n".join(lines) + "\n")


def test_figures_take_the_worse_role_in_both_orders(tmp_path):
    amp_log(tmp_path, "tt_27", ugfs=(300.0, 290.0))
    amp_log(tmp_path, "ss_m40", ugfs=(180.0, 190.0), gains=(43.0, 44.0))
    found = variant.figures(tmp_path, CORNERS, [])
    assert found["tt_27"]["ugf_mhz"] == 290.0
    assert found["ss_m40"]["ugf_mhz"] == 180.0
    assert found["ss_m40"]["gain_db"] == 43.0
    assert found["tt_27"]["code"] == 102


def test_figures_need_every_run_and_figure(tmp_path):
    amp_log(tmp_path, "tt_27")
    with pytest.raises(variant.VariantError, match="ss_m40.*missing"):
        variant.figures(tmp_path, CORNERS, [])
    amp_log(tmp_path, "ss_m40")
    with pytest.raises(variant.VariantError, match="tt_27_vdd_1.62.*missing"):
        variant.figures(tmp_path, CORNERS, [1.62])
    (tmp_path / "spec/amp/ss_m40/run.log").write_text("code = 102\nidda_ua = 7.9\ngain_db = 43\n")
    with pytest.raises(Exception, match="ugf_mhz"):
        variant.figures(tmp_path, CORNERS, [])
    (tmp_path / "spec/amp/ss_m40/run.log").write_text("code = 102\nidda_ua = 7.9x\ngain_db = 43\nugf_mhz = 1\n")
    with pytest.raises(Exception, match="garbled"):
        variant.figures(tmp_path, CORNERS, [])


def test_least_in_both_orders_and_on_a_tie():
    low, high = {"ugf_mhz": 170.0}, {"ugf_mhz": 180.0}
    assert variant.least({"a": low, "b": high}, "ugf_mhz")[0] == "a"
    assert variant.least({"b": high, "a": low}, "ugf_mhz")[0] == "a"
    assert variant.least({"b": low, "a": dict(low)}, "ugf_mhz")[0] == "b"
    with pytest.raises(variant.VariantError):
        variant.least({}, "ugf_mhz")


def report_json(folder, drop=None):
    checks = {name: {"status": "pass", "items": [{"name": "sbamp", "status": "pass", "text": "ok"}]}
              for name in variant.CHECKS}
    checks["spec"] = {"status": "open", "items": [{"name": "area", "status": "fail", "text": "no layout"}]}
    if drop:
        del checks[drop]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": checks, "figures": {"sbamp.area_um2": 1224.5467}}))


def test_report_needs_each_check(tmp_path):
    with pytest.raises(variant.VariantError, match="report.json is missing"):
        variant.report(tmp_path)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(variant.VariantError, match="not JSON"):
        variant.report(tmp_path)
    report_json(tmp_path, drop="lvs")
    with pytest.raises(variant.VariantError, match="no lvs check"):
        variant.report(tmp_path)


def test_table_names_its_run_and_worst_points(tmp_path):
    report_json(tmp_path)
    layout_folder, schematic_folder = tmp_path / "layout", tmp_path / "schematic"
    for where, ugf, current in [("tt_27", 306.0, 7.96), ("ss_m40", 180.0, 4.2),
                                ("tt_27_vdd_1.62", 150.0, 3.0), ("ss_m40_vdd_1.62", 50.0, 1.0)]:
        amp_log(layout_folder, where, ugfs=(ugf, ugf + 1), current=current)
        amp_log(schematic_folder, where, ugfs=(ugf * 1.3, ugf * 1.3), current=current,
                code=101 if where == "tt_27" else 102)
    layout = variant.figures(layout_folder, CORNERS, [1.62])
    schematic = variant.figures(schematic_folder, CORNERS, [1.62])
    text = variant.table("trial", "A trial", "variant-trial-1", "SIGNOFF PARTIAL idsm", variant.report(tmp_path),
                         layout, schematic, CORNERS, [1.62], 6.5)
    assert "The amp bench trims to\n6.5 uA at 27 C" in text
    assert text.splitlines()[0] == "<!-- generated by arctrim variant trial (python3 -m arctrim variant trial), run variant-trial-1 -->"
    assert "| spec | open (area: no layout) |" in text
    assert "| area | 1224.5 um2 |" in text
    assert "| tt_27 | 102 / 101 | 7.96 |" in text
    assert "| ss_m40 | 102 | 4.20 | 4.20 | 42.9 | 42.9 | 234.0 | 180.0 |" in text
    assert "| 1.8 V | least UGF | 234.0 MHz (ss_m40) | 180.0 MHz (ss_m40) |" in text
    assert "| 1.62 V | least UGF | 65.0 MHz (ss_m40) | 50.0 MHz (ss_m40) |" in text
    assert "| 1.8 V | greatest I(VDDA) | 7.96 uA | 7.96 uA |" in text


def test_supply_points_come_from_the_amp_rows():
    assert variant.supplies(spec.load_limits()) == [1.62, 1.98]


def fake_signoff(tmp_path, monkeypatch, lines, code):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "signoff"
    script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines) + f"exit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    (tmp_path / "build/trial").mkdir(parents=True)


@pytest.mark.parametrize("lines, code, passes", [
    (["row amp_ugf, met", "Not a sign-off. Schematic of sbamp"], 0, True),
    (["row amp_ugf, missed on the schematic", "Not a sign-off. Schematic of sbamp"], 1, True),
    (["Traceback (most recent call last)"], 1, False),
    (["row amp_ugf, missed", "Not a sign-off. Schematic of sbamp"], 2, False),
])
def test_a_sim_that_misses_a_row_still_gives_its_figures(tmp_path, monkeypatch, lines, code, passes):
    fake_signoff(tmp_path, monkeypatch, lines, code)
    if passes:
        assert variant.signoff(["sim"], "build/trial", "schematic", tmp_path, judged=False) == lines[-1]
    else:
        with pytest.raises(variant.VariantError, match=f"ended with exit {code}"):
            variant.signoff(["sim"], "build/trial", "schematic", tmp_path, judged=False)


def test_inputs_for_refuses_a_garbled_target(tmp_path):
    root = project(tmp_path, 'about = "x"\ntrim_target_ua = -1.0\n')
    with pytest.raises(variant.VariantError, match="key 'trim_target_ua' must be a current"):
        variant.inputs_for("trial", spec.load_inputs(), root)
