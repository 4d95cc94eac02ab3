import pytest

from trips.corners import get_corner
from trips.kit import netlist_path
from trips.netlist import MERGED_NAME, build_merged_netlist, build_netlist


@pytest.fixture(scope="module")
def corner():
    return get_corner("nominal")


@pytest.fixture(scope="module")
def fingers_netlist(tmp_path_factory):
    return build_netlist(netlist_path(), tmp_path_factory.mktemp("netlist") / "sg13g2_io.sp")


@pytest.fixture(scope="module")
def merged_netlist(fingers_netlist):
    return build_merged_netlist(fingers_netlist, fingers_netlist.parent / MERGED_NAME)


# the characteriser and the checks that simulate tables run on the merged netlist
@pytest.fixture(scope="module")
def netlist(merged_netlist):
    return merged_netlist
