# -----------------------------------------------------------------------------
# config.py    Build configuration files
# -----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from importlib import resources

KEYS = {"name", "signoff", "kit", "corners", "lib_dir", "cells"}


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
        source = path
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{source}: {error}") from None

    unknown = set(data) - KEYS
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
    return Config(source=source, **data)
