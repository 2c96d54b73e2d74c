"""The project's own values, read from library.toml at the top of the tree:
template, corners, power clock, SDC, gates, bench loads.

No klayout here: the Hdl21 venv reads it too. tests/test_spec.py holds every
value that ../shared/spec.toml also names against it.
"""
import tomllib
from functools import lru_cache
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
LIBRARY_TOML = ROOT / "library.toml"
SPEC_TOML = ROOT.parent / "shared" / "spec.toml"


class ConfigError(ValueError):
    pass


def _ns(d):
    """Nested dict -> attribute access (tables only; lists stay lists)."""
    return SimpleNamespace(**{k: _ns(v) if isinstance(v, dict) else v for k, v in d.items()})


def read_toml(path) -> dict:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ConfigError(f"{path}: {e}") from None
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file") from None


@lru_cache(maxsize=None)
def raw(path=LIBRARY_TOML) -> dict:
    return read_toml(path)


@lru_cache(maxsize=None)
def library(path=LIBRARY_TOML) -> SimpleNamespace:
    """library.toml as attributes: library().template.cell_height_um."""
    d = raw(path)
    for table in ("template", "corners", "power_clock", "sdc", "gates", "energy"):
        if table not in d:
            raise ConfigError(f"{path}: no [{table}] table")
    return _ns(d)


def corners() -> dict:
    """{name: {section, vdd, temp, rc, liberty}} in file order (tt first)."""
    return {name: dict(section=c["model"], vdd=c["voltage_v"], temp=c["temperature_c"],
                       rc=c["rc"], liberty=c["liberty"])
            for name, c in raw()["corners"].items()}


def gate(name: str):
    return getattr(library().gates, name)
