"""Shared test fixtures."""

import pytest

from gen import build, tile


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Slices and tile12 drawn into a build folder of the tests' own."""
    out = tmp_path_factory.mktemp("build")
    print(f"drawing slices and tile12 into {out}")
    assert build.main(["--out", str(out)]) == 0
    assert tile.main(["--out", str(out), "tile12"]) == 0
    return out
