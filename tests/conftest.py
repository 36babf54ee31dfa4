from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def built(path):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make size render` first")
    return path


@pytest.fixture(scope="session")
def sizes33():
    built("build/opamp33/opamp33.spice")
    return built("build/opamp33/sizing.json")


@pytest.fixture(scope="session")
def sizes18():
    built("build/opamp18/opamp18.spice")
    return built("build/opamp18/sizing.json")
