import pytest

from trips.corners import get_corner
from trips.kit import netlist_path
from trips.netlist import build_netlist


@pytest.fixture(scope="module")
def corner():
    return get_corner("nominal")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return build_netlist(netlist_path(), tmp_path_factory.mktemp("netlist") / "sg13g2_io.sp")
