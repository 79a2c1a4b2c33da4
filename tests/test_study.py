import pytest

from conftest import CASES
from ipmor import models, study
from ipmor.network import assemble
from ipmor.reduce.demor import passivity
from ipmor.reduce.prima import prima
from ipmor.spef import read_spef

CORNER = "ss_100C_1v40"
FIGURES = ("delay", "slew", "wire")
FACTS = {"command": "test", "commit": "none", "date": "none"}


@pytest.fixture
def model():
    return prima(assemble(read_spef(CASES / "rc_two.spef", supply=())), 1)


def row_of(model, worst, passes=True):
    row = {**model.settings, "order": model.order, "states": model.states, "passes": passes, "points": 12}
    for figure in FIGURES:
        row[f"{figure}_worst"] = worst
    row.update(study.passivity_columns(passivity(model)))
    return row


@pytest.fixture
def pending(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "MODELS", tmp_path / "models")
    path = tmp_path / "pending"
    path.write_text("unbuilt:net:other  kept as it is\n")
    return path


def test_a_model_that_misses_the_check_set_is_listed_not_written(model, pending):
    row = row_of(model, 1.0)
    outcome = study.Outcome(rows=[row], model=model, row=row, meeting=row, check={figure: 6.0 for figure in FIGURES},
                            check_points=24, reasons=["delay 6.00% at chk_mixed3_5623ps/bus1_far"])
    target = study.settle(outcome, "bus4", CORNER, "prima", "sky130_fd_sc_hd__buf_8", "bus", FACTS, pending)
    assert not target.exists()
    rows = pending.read_text().splitlines()
    assert rows[0] == "unbuilt:net:other  kept as it is"
    assert rows[1].startswith(f"study:bus4:prima  prima order {model.order} (moments = 1) passes the selection set "
                              "and misses the check set: delay 6.00%")

    outcome.reasons = []
    target = study.settle(outcome, "bus4", CORNER, "prima", "sky130_fd_sc_hd__buf_8", "bus", FACTS, pending)
    assert target.is_file() and pending.read_text().splitlines() == ["unbuilt:net:other  kept as it is"]
    text = target.read_text()
    assert "[passivity]" in text and "[check]" in text


def test_a_model_that_meets_the_bound_but_is_not_passive_is_named_in_the_pending_row(model, pending):
    row = row_of(model, 1.0)
    row.update({"symmetric": False, "asymmetry": 0.25, "passive": False})
    worse = row_of(model, 7.5, passes=False)
    outcome = study.Outcome(rows=[worse, row], meeting=row)
    target = study.settle(outcome, "bus4", CORNER, "prima", "sky130_fd_sc_hd__buf_8", "bus", FACTS, pending)
    assert not target.exists()
    listed = pending.read_text().splitlines()[1]
    assert listed.startswith(f"study:bus4:prima  no passive prima model of bus4 meets the selection set; the lowest "
                             f"order that meets it is {model.order} (moments = 1)")
    assert "K is not symmetric (largest asymmetry 0.25" in listed


def test_best_error_of_a_method_that_never_meets_the_bound_in_both_orders(model, pending):
    for first, second in ((7.5, 9.0), (9.0, 7.5)):
        outcome = study.Outcome(rows=[row_of(model, first, False), row_of(model, second, False)])
        study.settle(outcome, "bus4", CORNER, "prima", "sky130_fd_sc_hd__buf_8", "bus", FACTS, pending)
        assert "delay 7.50%" in pending.read_text().splitlines()[1]
