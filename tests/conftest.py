import pathlib

import pytest

from longleaf import build

ROOT = pathlib.Path(__file__).resolve().parent.parent
PRIMITIVES = ROOT / "params" / "primitives.toml"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    names = build.build(PRIMITIVES, out)
    return out, names
