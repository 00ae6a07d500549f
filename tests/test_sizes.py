import copy

import pytest

from fesmixcells import sizes
from fesmixcells.sizing import mixer as sizing


@pytest.fixture
def table():
    return copy.deepcopy(sizing.derive())


def write(path, text):
    path.write_text(text)
    return path


def test_committed_table_is_what_the_generator_writes():
    assert sizes.TABLE.read_text() == sizes.dumps(sizing.derive())


def test_committed_table_reads_back(table):
    assert sizes.read() == table


def test_missing_table_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read the sizes table"):
        sizes.read(tmp_path / "absent.toml")


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path / "sizes.toml", f"{sizes.HEADLINE}\n[pair\nfingers = \n")
    with pytest.raises(sizes.SizesError, match="not readable TOML"):
        sizes.read(path)


def test_table_without_its_generator_line_fails(tmp_path, table):
    path = write(tmp_path / "sizes.toml", sizes.dumps(table).split("\n", 1)[1])
    with pytest.raises(sizes.SizesError, match="does not start with"):
        sizes.read(path)


def test_missing_key_fails(table):
    del table["pair"]["fingers"]
    with pytest.raises(sizes.SizesError, match=r"\[pair\] has no fingers"):
        sizes.check(table)


def test_unknown_key_fails(table):
    table["quad"]["spare"] = 1
    with pytest.raises(sizes.SizesError, match="unknown keys: spare"):
        sizes.check(table)


@pytest.mark.parametrize("section, key, least", [
    ("pair", "length_um", 0.15),
    ("quad", "finger_width_um", 0.42),
    ("degeneration", "unit_length_um", 0.5),
    ("coupling", "side_um", 2.0),
    ("bleed", "fingers", 1),
])
def test_size_just_under_the_kit_minimum_is_refused(table, section, key, least):
    table[section][key] = least
    sizes.check(table)
    table[section][key] = least - (1 if key.endswith("fingers") else 0.005)
    with pytest.raises(sizes.SizesError, match="under the kit's minimum"):
        sizes.check(table)


def test_mim_side_just_over_the_generator_limit_is_refused(table):
    table["decoupling"]["lo_um"] = 30.0
    sizes.check(table)
    table["decoupling"]["lo_um"] = 30.005
    with pytest.raises(sizes.SizesError, match="over the largest"):
        sizes.check(table)


def test_size_off_the_grid_is_refused(table):
    table["degeneration"]["unit_length_um"] = 1.836
    with pytest.raises(sizes.SizesError, match="5 nm grid"):
        sizes.check(table)


def test_count_must_be_whole(table):
    table["pair"]["fingers"] = 56.0
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.check(table)
