import copy

import pytest

from arctrim import ROOT, gmid, netlist, spec, start

SIZING = netlist.load_sizing(ROOT / "design/sizing.toml")
CORNER = spec.load_limits().corner("tt_27")

# the trim word that the amp bench holds at tt_27 for design/sizing.toml
CODE = 102

ESTIMATE = {"idda_ua": 8.0, "ugf_mhz": 500.0, "ugf_own_mhz": 420.0, "gain_db": 46.02}
SIMULATED = {"idda_ua": 10.0, "ugf_mhz": 400.0, "gain_db": 40.0}


def sized(**changes):
    sizing = copy.deepcopy(SIZING)
    sizing["sbamp"].update(changes)
    return sizing


# ratios

def test_gain_ratio_is_taken_in_volts():
    assert start.ratios(ESTIMATE, SIMULATED)["gain_db"] == pytest.approx(2.0, rel=1e-3)


def test_ratios_are_estimate_over_simulation():
    assert start.ratios(ESTIMATE, SIMULATED) == pytest.approx(
        {"idda_ua": 0.8, "ugf_mhz": 1.25, "ugf_own_mhz": 1.05, "gain_db": 2.0}, rel=1e-3)
    turned = start.ratios({"idda_ua": 10.0, "ugf_mhz": 400.0, "ugf_own_mhz": 300.0, "gain_db": 40.0},
                          {"idda_ua": 8.0, "ugf_mhz": 500.0, "gain_db": 46.02})
    assert turned == pytest.approx({"idda_ua": 1.25, "ugf_mhz": 0.8, "ugf_own_mhz": 0.6, "gain_db": 0.5}, rel=1e-3)


@pytest.mark.parametrize("source, name", [("estimate", name) for name in ESTIMATE]
                         + [("simulation", name) for name in SIMULATED])
@pytest.mark.parametrize("value", [None, "8.0", float("nan"), True])
def test_missing_or_garbled_value_fails(source, name, value):
    values = {"estimate": dict(ESTIMATE), "simulation": dict(SIMULATED)}
    if value is None:
        del values[source][name]
    else:
        values[source][name] = value
    with pytest.raises(start.StartError, match=f"the {source} is"):
        start.ratios(values["estimate"], values["simulation"])


@pytest.mark.parametrize("name", ["idda_ua", "ugf_mhz"])
def test_zero_simulation_fails(name):
    with pytest.raises(start.StartError, match="no ratio can be taken"):
        start.ratios(ESTIMATE, dict(SIMULATED, **{name: 0.0}))


# ratios outside the band

@pytest.mark.parametrize("value, listed", [(1.2001, True), (1.1999, False), (0.8001, False), (0.7999, True)])
def test_just_past_the_band_is_listed(value, listed):
    assert start.outside({"idda_ua": 1.0, "ugf_mhz": value}) == (["ugf_mhz"] if listed else [])


@pytest.mark.parametrize("high, low, first", [(1.3, 0.6, "gain_db"), (1.5, 0.75, "idda_ua")])
@pytest.mark.parametrize("turned", [False, True])
def test_larger_miss_comes_first_in_both_orders(high, low, first, turned):
    found = {"idda_ua": high, "ugf_mhz": 1.0, "gain_db": low}
    if turned:
        found = dict(reversed(found.items()))
    assert start.outside(found) == [first, ({"idda_ua", "gain_db"} - {first}).pop()]


# current below the table's VDS

def test_current_below_the_least_vds_falls_in_proportion():
    table = gmid.load("nfet_01v8", "tt_27")
    least = table.drains[0]
    full = start.current(table, 0.5, 0.7, least)
    assert full == pytest.approx(table.current(0.5, 0.7, least))
    for fraction in (0.9, 0.5, 0.1):
        assert start.current(table, 0.5, 0.7, least * fraction) == pytest.approx(full * fraction)
    assert start.current(table, 0.5, 0.7, 0.0) == 0.0


# sbamp from the tables

def test_width_other_than_the_table_fails():
    with pytest.raises(start.StartError, match="sbamp.inv_n_w is 2 um, but the nfet_01v8 table holds W = 3 um"):
        start.amplifier(sized(inv_n_w=2.0), "tt_27", CODE, CORNER.vdd)


@pytest.mark.parametrize("code", [-1, 256, True, 102.0, "102"])
def test_code_outside_the_trim_word_fails(code):
    with pytest.raises(start.StartError, match="is not a trim word of 4 bits a leg"):
        start.amplifier(SIZING, "tt_27", code, CORNER.vdd)


@pytest.mark.parametrize("code, legs", [(0, (9, 9)), (0x1F, (24, 10)), (0xF1, (10, 24)), (255, (24, 24))])
def test_code_sets_the_leg_fingers(code, legs):
    amplifier = start.amplifier(SIZING, "tt_27", code, CORNER.vdd)
    assert (amplifier.leg_p.fingers, amplifier.leg_n.fingers) == legs


def test_sizing_without_sbamp_fails():
    sizing = copy.deepcopy(SIZING)
    del sizing["sbamp"]
    with pytest.raises(start.StartError, match=r"no \[sbamp\]"):
        start.amplifier(sizing, "tt_27", CODE, CORNER.vdd)


def test_bias_point_at_tt_27_balances_and_draws_the_bench_current():
    amplifier = start.amplifier(SIZING, "tt_27", CODE, CORNER.vdd)
    estimate = amplifier.estimate(spec.load_inputs().amplifier.load_f)
    residuals = amplifier.residuals([estimate[name] for name in ("vb", "vsp", "vsn", "vtrip")])
    assert max(abs(residuals)) < 1e-4

    # I(VDDA) of the amp bench at tt_27, run start-2026-12-22-2101
    assert estimate["idda_ua"] == pytest.approx(7.96, rel=0.03)


# the step against the amp bench in ngspice

def test_start_at_tt_27(tmp_path, capsys):
    for name in ("design", "signoff", "specs", "tables", "templates"):
        (tmp_path / name).symlink_to(ROOT / name)
    [row] = start.start(run="pytest", root=tmp_path, corner_names=("tt_27",))
    name, code, estimate, simulated, found = row
    assert (name, code) == ("tt_27", CODE)
    assert 0.95 <= found["idda_ua"] <= 1.05 and 0.95 <= found["gain_db"] <= 1.05

    lines = capsys.readouterr().out.splitlines()
    assert f"| tt_27 | {CODE} | {estimate['idda_ua']:.2f} / {simulated['idda_ua']:.2f} | " in "\n".join(lines)
    assert (tmp_path / "build/runs/pytest/start-tt_27/run.log").is_file()
