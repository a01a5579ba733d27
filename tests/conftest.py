import pytest

from ridgebias import kit


# unit tests render decks on the kit's plain netlist unless they choose another
@pytest.fixture(scope="session", autouse=True)
def plain_netlist():
    kit.simulate(kit.cell_netlist())


@pytest.fixture(autouse=True)
def netlist_restored():
    chosen = list(kit._SIMULATED)
    yield
    kit._SIMULATED[:] = chosen
