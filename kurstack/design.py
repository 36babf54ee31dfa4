import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


DEVICE_KEYS = ("model", "w", "l", "fingers")


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file not found: {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error

    for cell in ("input", "load"):
        if cell not in design:
            raise DesignError(f"{path}: no [{cell}] table")
        for group, device in design[cell].items():
            missing = [key for key in DEVICE_KEYS if key not in device]
            if missing:
                raise DesignError(f"{path}: [{cell}.{group}] lacks {', '.join(missing)}")
            if device["w"] <= 0 or device["l"] <= 0 or device["fingers"] < 1:
                raise DesignError(f"{path}: [{cell}.{group}] has a size that is not positive")
    return design
