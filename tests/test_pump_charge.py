import copy
import json
import pathlib
import shutil
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import pump_charge  # noqa: E402
from pump_charge import ChargeError  # noqa: E402

COARSE = (-300e-12, -150e-12, -60e-12, 0.0, 60e-12, 150e-12, 300e-12)
DENSE = (-45e-12, -30e-12, -15e-12, 0.0, 15e-12, 30e-12, 45e-12)
NOMINAL = json.loads((ROOT / "tests" / "cases" / "model_nominal.json").read_text())


def synthetic(zero, gain, bend=0.0):
    """A level's cycles as the deck prints them: charge GAIN x (offset - ZERO), BEND times its cube in ps."""
    def charge(offset):
        x = offset - zero
        return gain * x + bend * (x * 1e12) ** 3

    coarse = [(offset, charge(offset)) for offset in COARSE]
    offsets, charges = zip(*coarse)
    centre = float(numpy.interp(0.0, charges, offsets))
    dense = [(centre + step, charge(centre + step)) for step in DENSE]
    return {"coarse": coarse, "dense": dense, "zero": centre}


def printed(levels):
    """Deck output for LEVELS (lists of level items), in the deck's print order."""
    lines = []
    for index, item in enumerate(levels):
        for offset, charge in item["coarse"]:
            lines += [f"const.index = {index}", f"tran1.coarse_offset = {offset:.6e}", f"tran1.coarse_charge = {charge:.6e}"]
        lines += [f"const.index = {index}", f"tran1.zero = {item['zero']:.6e}"]
        for offset, charge in item["dense"]:
            lines += [f"const.index = {index}", f"tran2.dense_offset = {offset:.6e}", f"tran2.dense_charge = {charge:.6e}"]
    return "\n".join(lines) + "\n"


# levels and the deck

def test_levels_add_a_lock_point_only_away_from_the_fixed_ones():
    assert pump_charge.levels() == [0.55, 0.85, 1.15]
    assert pump_charge.levels(0.8122) == [0.55, 0.8122, 0.85, 1.15]
    assert pump_charge.levels(0.84) == [0.55, 0.85, 1.15]
    with pytest.raises(ChargeError):
        pump_charge.levels(-0.2)


def test_deck_body_sets_levels_pass_and_edge():
    title, body = pump_charge.deck_body([0.55, 0.9], 153e-12, dense=False)
    assert title.startswith("detector and pump charge")
    assert "set levels = ( 0.55 0.9 )" in body
    assert "set dense = 0" in body and ".param fbrise=1.53e-10" in body
    assert not body.rstrip().endswith("\n.end")


def test_deck_body_refuses_a_deck_without_its_settings(monkeypatch, tmp_path):
    deck = tmp_path / "pump_charge.sp"
    deck.write_text(pump_charge.DECK.read_text().replace("set dense = 1", "set passes = 2"))
    monkeypatch.setattr(pump_charge, "DECK", deck)
    with pytest.raises(ChargeError):
        pump_charge.deck_body([0.85], 150e-12)


# the deck's output

def test_parse_known_answer():
    levels = [synthetic(-30e-12, 1e-4), synthetic(-10e-12, 2e-4)]
    found = pump_charge.parse(printed(levels), 2)
    assert found[1]["zero"] == pytest.approx(-10e-12, rel=1e-5)
    assert found[1]["dense"][0][0] == pytest.approx(-55e-12, rel=1e-5)
    assert found[0]["coarse"][6][1] == pytest.approx(1e-4 * 330e-12, rel=1e-5)


@pytest.mark.parametrize("damage", ["drop_level", "drop_charge", "garble", "no_dense"])
def test_parse_refuses_missing_or_garbled_output(damage):
    text = printed([synthetic(-30e-12, 1e-4), synthetic(-10e-12, 2e-4)])
    lines = text.splitlines()
    if damage == "drop_level":
        text = "\n".join(line for line in lines if not line.startswith("const.index = 1") or "zero" in line)
        text = text.split("const.index = 1")[0]
    elif damage == "drop_charge":
        text = "\n".join(line for index, line in enumerate(lines) if index != 2)
    elif damage == "garble":
        text = text.replace("tran2.dense_charge = ", "tran2.dense_charge = nan", 1)
    else:
        text = "\n".join(line for line in lines if "dense" not in line)
    with pytest.raises(ChargeError):
        pump_charge.parse(text, 2)


# the models' curve

def test_curve_keeps_the_dense_pass_and_the_coarse_cycles_outside_it():
    item = synthetic(-30e-12, 1e-4)
    widths, charges = pump_charge.curve(item, -15e-12)
    offsets = widths + 15e-12
    # the coarse -60 and 0 ps cycles lie within 10 ps of the dense span (-75 to +15 ps)
    expected = [-300, -150, -75, -60, -45, -30, -15, 0, 15, 60, 150, 300]
    assert offsets * 1e12 == pytest.approx(expected, abs=1e-6)
    assert numpy.all(numpy.diff(widths) > 0)
    assert charges == pytest.approx(1e-4 * (offsets + 30e-12), abs=1e-20)


def test_curve_refuses_a_charge_that_keeps_its_sign():
    item = synthetic(-30e-12, 1e-4)
    item["coarse"] = [(offset, abs(charge) + 1e-16) for offset, charge in item["coarse"]]
    item["dense"] = [(offset, abs(charge) + 1e-16) for offset, charge in item["dense"]]
    with pytest.raises(ChargeError):
        pump_charge.curve(item, 0.0)
    with pytest.raises(ChargeError):
        pump_charge.zero(item)


def test_zero_over_both_passes():
    assert pump_charge.zero(synthetic(-23.5e-12, 1e-4)) == pytest.approx(-23.5e-12, abs=1e-15)


# the models against a known curve

def exact_params(measured, skew):
    """Nominal parameters whose pump carries MEASURED with nothing else: no tail, no leak."""
    params = copy.deepcopy(NOMINAL)
    params["pump"]["tail_fraction"] = 0.0
    params["pump"]["leak_a"] = 0.0
    params["pfd"]["skew_s"] = skew
    params["pump"]["charge"] = pump_charge.parameters(measured, skew)
    return params


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not on the path")


@pytest.fixture(scope="module")
def known():
    # 0.1 fC/ps through -30 ps at 0.55 V and -20 ps at 1.15 V, with some bend
    return {0.55: synthetic(-30e-12, 1e-4, 2e-23), 1.15: synthetic(-20e-12, 1.1e-4, -1e-23)}


@needs_icarus
@pytest.mark.parametrize("skew", [0.0, -18e-12])
def test_models_carry_a_known_curve(known, tmp_path, skew):
    found = pump_charge.check(exact_params(known, skew), known, tmp_path)
    # at the cycles of the curve the models deliver the measured charge; the coarse cycles left out of
    # the curve lie on its straight pieces, so the bend shows there alone
    assert found["error_c"] < 0.05e-15
    assert found["reference_c"] == pytest.approx(1e-4 * 100e-12, rel=0.02)


@needs_icarus
def test_models_charge_between_levels_is_interpolated(known, tmp_path):
    import sv_run

    params = exact_params(known, 0.0)
    run = sv_run.charge_run(params, 0.85, [0.0, 0.0, 100e-12], tmp_path)
    expected = (numpy.interp(0.0, *zip(*sorted(known[0.55]["coarse"] + known[0.55]["dense"]))) +
                numpy.interp(0.0, *zip(*sorted(known[1.15]["coarse"] + known[1.15]["dense"])))) / 2
    assert run["charge_c"][1] == pytest.approx(expected, abs=0.05e-15)
    assert run["width_s"][2] == pytest.approx(100e-12, abs=0.01e-12)


@needs_icarus
def test_check_catches_a_doubled_pump(known, tmp_path):
    params = exact_params(known, 0.0)
    doubled = {level: {"coarse": [(offset, 2 * charge) for offset, charge in item["coarse"]],
                       "dense": [(offset, 2 * charge) for offset, charge in item["dense"]], "zero": item["zero"]}
               for level, item in known.items()}
    found = pump_charge.check(params, doubled, tmp_path)
    # the models deliver half of what the transistors would: a tenth of a 100 ps charge is 1 fC
    assert found["error_pct"] > 50


@needs_icarus
def test_check_catches_swapped_up_and_down(tmp_path):
    # with up and down swapped the same pump gives -Q(-offset): 0.1 fC/ps through +30 ps instead of -30 ps
    model = {0.55: synthetic(-30e-12, 1e-4), 1.15: synthetic(-30e-12, 1e-4)}
    swapped = {0.55: synthetic(30e-12, 1e-4), 1.15: synthetic(30e-12, 1e-4)}
    found = pump_charge.check(exact_params(model, 0.0), swapped, tmp_path)
    assert found["error_c"] == pytest.approx(6e-15, rel=0.05)
    assert found["error_pct"] == pytest.approx(60, rel=0.05)


@needs_icarus
def test_check_takes_the_worst_level_in_either_order(known, tmp_path):
    params = exact_params(known, 0.0)
    for order in (list(known), list(known)[::-1]):
        damaged = {level: copy.deepcopy(known[level]) for level in order}
        damaged[1.15]["coarse"][6] = (damaged[1.15]["coarse"][6][0], damaged[1.15]["coarse"][6][1] + 3e-15)
        found = pump_charge.check(params, damaged, tmp_path)
        assert found["error_c"] == pytest.approx(3e-15, rel=0.02)
        assert found["worst_level_v"] == 1.15 and found["worst_offset_s"] == 300e-12
