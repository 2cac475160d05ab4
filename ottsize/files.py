import tomllib
from pathlib import Path


def read_toml(path, error, what):
    """The parsed TOML file, or error with the path when it is missing or not TOML."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML: {problem}") from None
