import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gen_registers", ROOT / "fw" / "gen_registers.py")
gen_registers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_registers)

GOOD = """
width = 16
address_bits = 3

[[register]]
name = "rate"
address = 0x1
fields = [
  { name = "n", lsb = 0, width = 5, min = 10, max = 16, step = 2 },
  { name = "ratio", lsb = 8, width = 2, min = 0, max = 2, step = 1 },
]

[[register]]
name = "fine"
address = 0x4
fields = [
  { name = "code", lsb = 4, width = 9, note = "integer code" },
  { name = "fraction", lsb = 0, width = 4 },
]
"""


def write(tmp_path, text, name="registers.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def defines(text):
    return dict(re.findall(r"^#define (\w+) (\S+)", text, re.MULTILINE))


# known answers

def test_masks_and_shifts(tmp_path):
    header = defines(gen_registers.generate(write(tmp_path, GOOD)))

    assert header["CORVALE_FINE_ADDR"] == "0x4u"
    assert header["CORVALE_FINE_CODE_SHIFT"] == "4u"
    assert header["CORVALE_FINE_CODE_MASK"] == "0x1ff0u"
    assert header["CORVALE_FINE_FRACTION_MASK"] == "0x000fu"
    assert header["CORVALE_RATE_RATIO_MASK"] == "0x0300u"
    assert header["CORVALE_RATE_N_MIN"] == "10u"
    assert header["CORVALE_RATE_N_MAX"] == "16u"
    assert header["CORVALE_RATE_N_STEP"] == "2u"


def test_first_line_names_the_generator(tmp_path):
    first = gen_registers.generate(write(tmp_path, GOOD)).splitlines()[0]

    assert first.startswith("/* Generated")
    assert "fw/gen_registers.py" in first


def test_project_table_matches_the_register_map():
    header = defines(gen_registers.generate(ROOT / "fw" / "registers.toml"))

    assert header["CORVALE_CTRL_START_MASK"] == "0x0002u"
    assert header["CORVALE_CTRL_PRESET_MASK"] == "0x0008u"
    assert header["CORVALE_STATUS_ADDR"] == "0x2u"
    assert header["CORVALE_STATUS_BAD_WRITE_MASK"] == "0x0008u"
    assert header["CORVALE_STATUS_STATE_MASK"] == "0x00f0u"
    assert header["CORVALE_DELAY_M_MASK"] == "0x3f00u"


def test_output_file_written(tmp_path):
    output = tmp_path / "regs.h"

    assert gen_registers.main([str(write(tmp_path, GOOD)), "-o", str(output)]) == 0
    assert output.read_text() == gen_registers.generate(tmp_path / "registers.toml")


# bad tables

@pytest.mark.parametrize("change, message", [
    (("lsb = 4, width = 9", "lsb = 3, width = 9"), "overlaps"),
    (("lsb = 4, width = 9", "lsb = 8, width = 9"), "outside"),
    (("address = 0x4", "address = 0x1"), "used twice"),
    (("address = 0x4", "address = 0x8"), "more than 3 bits"),
    (("max = 16", "max = 40"), "does not fit"),
    (("max = 16, step = 2", "max = 15, step = 2"), "does not fit"),
    (("name = \"fine\"", "name = \"Fine\""), "identifier"),
    (("width = 16\n", ""), "'width'"),
    (("min = 10, ", ""), "'min'"),
])
def test_bad_table_fails(tmp_path, change, message):
    old, new = change
    assert old in GOOD

    with pytest.raises(gen_registers.TableError, match=message):
        gen_registers.generate(write(tmp_path, GOOD.replace(old, new, 1)))


def test_garbled_toml_fails(tmp_path):
    with pytest.raises(gen_registers.TableError):
        gen_registers.generate(write(tmp_path, GOOD.replace("]\n", "", 1)))


def test_missing_table_fails(tmp_path):
    with pytest.raises(gen_registers.TableError, match="cannot read"):
        gen_registers.generate(tmp_path / "none.toml")


def test_failed_run_keeps_the_old_header(tmp_path, capsys):
    output = tmp_path / "regs.h"
    output.write_text("previous\n")
    bad = write(tmp_path, GOOD.replace("address = 0x4", "address = 0x1"))

    assert gen_registers.main([str(bad), "-o", str(output)]) == 1
    assert output.read_text() == "previous\n"
    assert "used twice" in capsys.readouterr().err
    assert list(tmp_path.glob("*.tmp")) == []
