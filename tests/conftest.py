"""Shared test inputs"""

from pathlib import Path

import pytest

from sugtrim import size

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "quantizer.yaml"
FIXTURE = ROOT / "tests" / "cases" / "mismatch_fixture.json"


@pytest.fixture(scope="session")
def fixture_sizes(tmp_path_factory):
    """sizes.json of the quantizer sized from the matching fixture, made once a session."""
    folder = tmp_path_factory.mktemp("fixture_sizes")
    print(f"sizing the quantizer from {FIXTURE.name} into {folder}")
    size.run(SPEC, FIXTURE, folder, size.default_jobs())
    return folder / "sizes.json"
