"""LEF pin checker"""

import os
import pathlib

import pytest

from keastep import lef_pins

CASES = lef_pins.ROOT / "tests" / "cases" / "lef"
REPORT = """[INFO ODB-0227] LEF file: good.lef, created 1 library cells
lef_pins: macro keastep 40.000 30.000
lef_pins: pin vdda INOUT POWER
lef_pins: shape met5 0.000 24.000 40.000 28.000
lef_pins: pin vss INOUT GROUND
lef_pins: shape met5 0.000 17.000 40.000 21.000
lef_pins: end
"""


def case(name):
    return (CASES / name).read_text()


def tech_lef():
    """The kit's technology LEF, which every OpenROAD case needs."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return pathlib.Path(os.environ["PDK_ROOT"]) / lef_pins.TECH_LEF


def run(name, tmp_path):
    print(f"lef-pins: {name} through OpenROAD")
    return lef_pins.check(CASES / name, tech_lef(), "keastep", ["vdda"], ["vss"], tmp_path / "openroad.log")


# LEF text

def test_reads_a_good_lef():
    print("lef-pins: text of good.lef")
    macro = lef_pins.read_lef(case("good.lef"), "keastep")
    assert (macro.width, macro.height) == (40.0, 30.0)
    assert list(macro.pins) == ["vin", "en", "out", "vdda", "vss"]
    assert [(pin.direction, pin.use) for pin in macro.pins.values()] == [
        ("INPUT", "ANALOG"), ("INPUT", "SIGNAL"), ("OUTPUT", "ANALOG"), ("INOUT", "POWER"), ("INOUT", "GROUND")]
    assert macro.pins["vdda"].shapes == [("met5", 0.0, 24.0, 40.0, 28.0)]
    assert macro.pins["out"].shapes == [("met2", 20.0, 0.0, 20.4, 2.0)]


def test_reads_a_missing_use_and_direction_as_none():
    print("lef-pins: text with a pin lacking USE and one lacking DIRECTION")
    assert lef_pins.read_lef(case("no_use.lef"), "keastep").pins["vss"].use is None
    assert lef_pins.read_lef(case("no_direction.lef"), "keastep").pins["en"].direction is None


@pytest.mark.parametrize("old, new, says", [
    ("RECT 20.000 0.000 20.400 2.000", "RECT 20.000 0.000 20.400", "has 3 numbers"),
    ("RECT 20.000 0.000 20.400 2.000", "RECT 20.000 0.000 20.400 2.0x0", "is not a number"),
    ("  END en\n", "", "ends with END"),
    ("DIRECTION OUTPUT ;", "DIRECTION OUT ;", "unknown DIRECTION OUT"),
    ("USE GROUND ;", "USE GROUND", "has no semicolon"),
    ("  SIZE 40.000 BY 30.000 ;\n", "", "has no SIZE"),
    ("MACRO keastep", "MACRO other", "0 macros named keastep"),
    ("END keastep\nEND LIBRARY\n", "", "has no END"),
])
def test_refuses_a_garbled_lef(old, new, says):
    print(f"lef-pins: garbled text, {says}")
    text = case("good.lef")
    assert old in text
    with pytest.raises(lef_pins.LefError, match=says):
        lef_pins.read_lef(text.replace(old, new, 1), "keastep")


# OpenROAD report

def test_reads_the_openroad_report():
    print("lef-pins: OpenROAD report")
    macro = lef_pins.read_report(REPORT, "keastep")
    assert (macro.width, macro.height) == (40.0, 30.0)
    assert {name: (pin.direction, pin.use) for name, pin in macro.pins.items()} == {
        "vdda": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}
    assert macro.pins["vss"].shapes == [("met5", 0.0, 17.0, 40.0, 21.0)]


@pytest.mark.parametrize("old, new, says", [
    ("lef_pins: end\n", "", "stops before its end line"),
    ("lef_pins: shape met5 0.000 17.000 40.000 21.000", "lef_pins: shape met5 0.000 17.000 40.000", "unexpected"),
    ("macro keastep", "macro other", "not keastep"),
    ("lef_pins: pin vdda INOUT POWER\n", "lef_pins: pin vss INOUT POWER\n", "pin vss twice"),
])
def test_refuses_a_garbled_report(old, new, says):
    print(f"lef-pins: garbled report, {says}")
    with pytest.raises(lef_pins.LefError, match=says):
        lef_pins.read_report(REPORT.replace(old, new, 1), "keastep")


def test_names_a_supply_with_the_wrong_use():
    print("lef-pins: vdda and vss named the wrong way round")
    text = lef_pins.read_lef(case("good.lef"), "keastep")
    read = lef_pins.read_lef(case("good.lef"), "keastep")
    assert lef_pins.problems(text, read, ["vdda"], ["vss"]) == []
    assert lef_pins.problems(text, read, ["vss"], ["vdda"]) == ["supply vss is not USE POWER", "supply vdda is not USE GROUND"]


def test_names_a_disagreement_with_opendb():
    print("lef-pins: OpenDB reads another use than the text gives")
    text = lef_pins.read_lef(case("good.lef"), "keastep")
    read = lef_pins.read_lef(case("good.lef"), "keastep")
    read.pins["vdda"].use = "SIGNAL"
    assert lef_pins.problems(text, read) == ["pin vdda is POWER in the LEF but SIGNAL in OpenDB"]
    del read.pins["out"]
    assert "pin out is in the LEF but OpenDB did not read it" in lef_pins.problems(text, read)


# Whole check through OpenROAD

def test_good_lef_passes(tmp_path):
    text, read, found = run("good.lef", tmp_path)
    assert found == []
    assert [name for name, pin in read.pins.items() if lef_pins.straps(read, pin)] == ["vdda", "vss"]
    assert lef_pins.main([str(CASES / "good.lef"), "--tech-lef", str(tech_lef()), "--power", "vdda", "--ground", "vss"]) == 0


def test_missing_use_fails_although_opendb_fills_it(tmp_path):
    text, read, found = run("no_use.lef", tmp_path)
    assert read.pins["vss"].use == "SIGNAL"
    assert found == ["pin vss has no USE", "supply vss is not USE GROUND"]
    assert lef_pins.main([str(CASES / "no_use.lef"), "--tech-lef", str(tech_lef())]) == 1


def test_missing_direction_fails_although_opendb_fills_it(tmp_path):
    text, read, found = run("no_direction.lef", tmp_path)
    assert read.pins["en"].direction == "INPUT"
    assert found == ["pin en has no DIRECTION"]
    assert lef_pins.main([str(CASES / "no_direction.lef"), "--tech-lef", str(tech_lef())]) == 1


@pytest.mark.parametrize("name", ["stub_supply.lef", "short_strap.lef"])
def test_supply_without_a_strap_fails(name, tmp_path):
    text, read, found = run(name, tmp_path)
    assert found == ["supply vdda has no strap on met4 or met5 across the macro"]


def test_macro_before_its_straps_fails(tmp_path):
    print("lef-pins: before_straps.lef through OpenROAD")
    text, read, found = lef_pins.check(CASES / "before_straps.lef", tech_lef(), "keastep", ["vdda", "dvdd"], ["vss"], tmp_path / "log")
    assert len(read.pins) == 11
    assert sum("has no DIRECTION" in line for line in found) == 11
    assert sum("has no USE" in line for line in found) == 11
    assert [line for line in found if line.startswith("supply") and "strap" in line] == [
        f"supply {name} has no strap on met4 or met5 across the macro" for name in ("vdda", "dvdd", "vss")]


def test_missing_file_fails(tmp_path):
    print("lef-pins: a LEF that is not there")
    assert lef_pins.main([str(tmp_path / "none.lef"), "--tech-lef", str(tech_lef())]) == 1
    with pytest.raises(lef_pins.LefError, match="no file"):
        lef_pins.check(tmp_path / "none.lef", tech_lef())


def test_shape_that_openroad_drops_fails(tmp_path):
    print("lef-pins: a pin on a layer that the kit does not have")
    broken = tmp_path / "broken.lef"
    broken.write_text(case("good.lef").replace("LAYER met3 ;", "LAYER metal9 ;", 1))
    text, read, found = lef_pins.check(broken, tech_lef(), "keastep", log=tmp_path / "log")
    assert read.pins["en"].shapes == []
    assert found == ["OpenDB reads the shapes of pin en otherwise than the LEF (0 of 1)"]


def test_truncated_lef_fails_in_openroad(tmp_path):
    print("lef-pins: a LEF cut inside a pin")
    broken = tmp_path / "truncated.lef"
    broken.write_text("".join(case("good.lef").splitlines(keepends=True)[:30]))
    with pytest.raises(lef_pins.LefError, match="openroad failed"):
        lef_pins.check(broken, tech_lef(), "keastep", log=tmp_path / "log")
