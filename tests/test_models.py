import pytest

from ipmor import measure
from ipmor.corners import spef_path
from ipmor.study import FIGURES, build_model, load_net, read_models

CORNER = "ss_100C_1v40"


def written():
    return read_models(CORNER, kind="bus")


def test_a_bus_model_is_written():
    assert [record["net"] for _, record in written()] == ["bus4"]


@pytest.mark.parametrize("path, record", written(), ids=lambda value: getattr(value, "name", ""))
def test_written_model_rebuilds_to_its_order(path, record):
    if not spef_path(record["net"], CORNER).is_file():
        pytest.fail(f"{spef_path(record['net'], CORNER)} is missing; run make extract first")
    _, _, matrices = load_net(record["net"], CORNER)
    model = build_model(matrices, record["method"], record["settings"])
    assert model.order == record["order"]
    assert model.states == record["states"]
    assert model.order < matrices.size


@pytest.mark.parametrize("path, record", written(), ids=lambda value: getattr(value, "name", ""))
def test_written_model_met_the_bound_on_the_selection_set(path, record):
    for figure in FIGURES:
        assert measure.passes(record["selection"][f"{figure}_err_pct"])
    assert record["selection"]["points"] > 0
