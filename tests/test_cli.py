import pytest

from ridgebias import cli
from ridgebias.run import Ledger


def ledger_with(*cpu):
    ledger = Ledger()
    for index, seconds in enumerate(cpu):
        ledger.rows[f"study{index}"] = {"decks": 1, "cached": 0, "transients": 1, "cpu": seconds}
    return ledger


def test_budget_just_inside_passes():
    assert cli.check_budget(ledger_with(2000.0, 2199.9)) == pytest.approx(4199.9)


def test_budget_just_past_fails():
    with pytest.raises(SystemExit, match="past its budget"):
        cli.check_budget(ledger_with(2000.0, 2200.1))


def test_budget_counts_every_study():
    with pytest.raises(SystemExit):
        cli.check_budget(ledger_with(1.0, 4200.0))
    with pytest.raises(SystemExit):
        cli.check_budget(ledger_with(4200.0, 1.0))
