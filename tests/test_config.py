# -----------------------------------------------------------------------------
# test_config.py    Build configuration files
# -----------------------------------------------------------------------------

import os
import shutil

import pytest

from adcurra.config import Config, ConfigError, load
from conftest import case


def test_embedded_release():
    config = load()

    assert config.source == "embedded release.toml"
    assert config.name == "release"
    assert config.signoff == "adcurra"
    assert config.kit == "asap7"
    assert config.corners == ["tt"]
    assert config.cells == [f"{kind}_ASAP7_75t_{flavour}" for kind in ("INVx2", "NAND2xp5", "NOR2x1")
                            for flavour in ("R", "L", "SL")]
    assert config.devices == ["R", "L", "SL"]


def test_file():
    path = case("config_good.toml")

    assert load(path) == Config(name="pair", signoff="pair", kit="asap7", corners=["tt"], lib_dir="build/pair/lib",
                                cells=["INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_L"], source=os.path.relpath(path),
                                seeds=[1], devices=["R", "L"])


def test_file_has_one_name_however_it_is_given(tmp_path, monkeypatch):
    folder = tmp_path / "config"
    folder.mkdir()
    shutil.copy(case("config_good.toml"), folder / "good.toml")
    monkeypatch.chdir(tmp_path)

    names = {load(path).source for path in ("config/good.toml", "./config/good.toml", str(folder / "good.toml"),
                                             "config/../config/good.toml")}
    assert names == {os.path.join("config", "good.toml")}
    monkeypatch.chdir(tmp_path.parent)
    assert load(str(folder / "good.toml")).source == os.path.join(tmp_path.name, "config", "good.toml")


def test_file_outside_the_working_folder_keeps_its_whole_path(tmp_path, monkeypatch):
    inside = tmp_path / "work"
    inside.mkdir()
    monkeypatch.chdir(inside)
    shutil.copy(case("config_good.toml"), tmp_path / "good.toml")

    assert load("../good.toml").source == str((tmp_path / "good.toml").resolve())


def test_seed_zero_is_a_seed():
    # seed 0 sits on the lower limit, just above the refused -1
    assert load(case("config_seeds_zero.toml")).seeds == [0]


def test_device_flavours_as_listed():
    assert load(case("config_devices_named.toml")).devices == ["SL"]


# -----------------------------------------------------------------------------
# Bad files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("config_unknown_key.toml",     "unknown keys corner$"),
    ("config_missing_key.toml",     "missing keys lib_dir$"),
    ("config_repeated_cells.toml",  "cells must be a list of names without repeats"),
    ("config_no_cells.toml",        "cells must be a list of names without repeats"),
    ("config_garbled.toml",         "config_garbled.toml"),
    ("config_devices_string.toml",  "devices must be a list of flavours without repeats"),
    ("config_devices_repeated.toml", "devices must be a list of flavours without repeats"),
    ("config_devices_unknown.toml", "unknown device flavours XL; known: R, L, SL"),
    ("config_seeds_empty.toml",     "seeds must be a list of whole numbers"),
    ("config_seeds_string.toml",    "seeds must be a list of whole numbers"),
    ("config_seeds_repeated.toml",  "seeds must be a list of whole numbers"),
    ("config_seeds_negative.toml",  "seeds must be a list of whole numbers"),
    ("config_seeds_fraction.toml",  "seeds must be a list of whole numbers"),
    ("config_seeds_boolean.toml",   "seeds must be a list of whole numbers"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(ConfigError, match=message):
        load(case(name))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="cannot read .*absent.toml"):
        load(str(tmp_path / "absent.toml"))


def test_empty_corner_list_fails():
    with pytest.raises(ConfigError):
        load(case("config_no_corners.toml"))


def test_repeated_corners_fail():
    with pytest.raises(ConfigError):
        load(case("config_repeated_corners.toml"))


def test_cells_as_string_fails():
    with pytest.raises(ConfigError):
        load(case("config_cells_string.toml"))
