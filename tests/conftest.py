# Shared test fixtures
import pytest

from troic import fit


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """Build folder with the fitted tables of both devices at every corner, 27 °C."""
    build = tmp_path_factory.mktemp("build")
    requests = [(device, corner, 27) for corner in fit.CORNERS for device in fit.DEVICES]
    print("\nfitting %d tables into %s" % (len(requests), build), flush=True)
    fit.fit_tables(requests, build=build)
    return build
