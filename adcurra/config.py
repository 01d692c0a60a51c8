# -----------------------------------------------------------------------------
# config.py    Build configuration files
# -----------------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass
from importlib import resources

from .kit import FLAVOURS

KEYS     = {"name", "signoff", "kit", "corners", "lib_dir", "cells", "seeds"}
OPTIONAL = {"devices"}


class ConfigError(Exception):
    pass


@dataclass
class Config:
    name:    str
    signoff: str
    kit:     str
    corners: list
    lib_dir: str
    cells:   list
    source:  str
    seeds:   list = None    # of the unseen-point draws
    devices: list = None    # flavours of the device study; default: those of the cells


def _source(path):
    """One name for a file however it was given: relative to the working folder when inside it."""
    full = os.path.realpath(path)
    relative = os.path.relpath(full)
    return full if relative == os.pardir or relative.startswith(os.pardir + os.sep) else relative


def load(path=None):
    if path is None:
        text = resources.files("adcurra").joinpath("release.toml").read_text()
        source = "embedded release.toml"
    else:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise ConfigError(f"cannot read {path}: {error.strerror}") from None
        source = _source(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{source}: {error}") from None

    unknown = set(data) - KEYS - OPTIONAL
    missing = KEYS - set(data)
    if unknown:
        raise ConfigError(f"{source}: unknown keys {', '.join(sorted(unknown))}")
    if missing:
        raise ConfigError(f"{source}: missing keys {', '.join(sorted(missing))}")
    for key in ("cells", "corners"):
        value = data[key]
        if (not isinstance(value, list) or not value or not all(isinstance(v, str) for v in value)
                or len(set(value)) != len(value)):
            raise ConfigError(f"{source}: {key} must be a list of names without repeats")
    for key in ("name", "signoff", "kit", "lib_dir"):
        if not isinstance(data[key], str) or not data[key]:
            raise ConfigError(f"{source}: {key} must be a name")
    seeds = data["seeds"]
    if (not isinstance(seeds, list) or not seeds or not all(type(v) is int and v >= 0 for v in seeds)
            or len(set(seeds)) != len(seeds)):
        raise ConfigError(f"{source}: seeds must be a list of whole numbers, at least one, without repeats")
    devices = data.get("devices")
    if devices is None:
        flavours = {name.rsplit("_", 1)[-1] for name in data["cells"]}
        devices = [f for f in FLAVOURS if f in flavours]
    elif (not isinstance(devices, list) or not all(isinstance(v, str) for v in devices)
            or len(set(devices)) != len(devices)):
        raise ConfigError(f"{source}: devices must be a list of flavours without repeats")
    unknown = [f for f in devices if f not in FLAVOURS]
    if unknown:
        raise ConfigError(f"{source}: unknown device flavours {', '.join(unknown)}; "
                          f"known: {', '.join(FLAVOURS)}")
    data["devices"] = devices
    return Config(source=source, **data)
