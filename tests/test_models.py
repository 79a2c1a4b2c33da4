import subprocess

import pytest

from conftest import ROOT, need_tool
from ipmor import measure
from ipmor.corners import spef_path
from ipmor.liberty import DRIVERS, load_corner
from ipmor.measure import FIGURES
from ipmor.models import read_models
from ipmor.reduce.methods import build_model
from ipmor.sessions import load_definition, load_net
from ipmor.record import git_revision

CORNER = "ss_100C_1v40"
NETS = sorted(path.stem for path in (ROOT / "nets").glob("*.toml"))


def written():
    return [(path, record) for kind in ("bus", "mesh") for path, record in read_models(CORNER, kind=kind)]


def pending_keys():
    return [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()]


def test_every_written_model_is_of_a_defined_net():
    nets = [record["net"] for _, record in written()]
    assert nets, "no written model"
    assert set(nets) <= set(NETS)


@pytest.mark.parametrize("net", NETS)
def test_every_gated_net_has_a_written_model_or_a_pending_row(net):
    keys = pending_keys()
    modelled = {record["net"] for _, record in written()}
    if not load_definition(net).gated:
        assert net not in modelled
        return
    assert net in modelled or any(key.endswith(f":{net}") or f":{net}:" in key for key in keys)


def test_unbuilt_rows_leave_with_their_parts():
    keys = pending_keys()
    for net in NETS:
        assert f"unbuilt:net:{net}" not in keys
    if "mesh6" in NETS:
        for row in ("mesh_delay", "mesh_slew", "mesh_droop"):
            assert f"unbuilt:row:{row}" not in keys
        assert "unbuilt:case:mesh_ideal_supply" not in keys
    if "mesh_large" not in NETS:
        assert "unbuilt:net:mesh_large" in keys


@pytest.mark.flow
@pytest.mark.parametrize("path, record", written(), ids=lambda value: getattr(value, "name", ""))
def test_written_model_rebuilds_to_its_order(path, record):
    if not spef_path(record["net"], CORNER).is_file():
        pytest.fail(f"{spef_path(record['net'], CORNER)} is missing; run make extract first")
    _, _, matrices = load_net(record["net"], CORNER)
    model = build_model(matrices, record["method"], record["settings"], path)
    assert model.order == record["order"]
    assert model.states == record["states"]
    assert model.order < matrices.size


@pytest.mark.parametrize("path, record", written(), ids=lambda value: getattr(value, "name", ""))
def test_written_model_met_the_bound_on_the_selection_set(path, record):
    for figure in FIGURES[load_definition(record["net"]).kind]:
        assert measure.passes(record["selection"][f"{figure}_err_pct"])
    assert record["selection"]["points"] > 0


def test_every_written_model_gives_its_check_errors_with_each_driver_cell():
    for path, record in written():
        figures = FIGURES[load_definition(record["net"]).kind]
        assert sorted(record["cells"]) == sorted(DRIVERS), path
        for cell, found in record["cells"].items():
            assert found["points"] > 0, (path, cell)
            for figure in figures:
                assert measure.passes(found[f"{figure}_err_pct"]), (path, cell, figure)
        for figure in figures:
            assert record["check"][f"{figure}_err_pct"] == max(found[f"{figure}_err_pct"]
                                                                for found in record["cells"].values())


@pytest.mark.flow
def test_every_written_model_names_a_driver_cell_of_the_corner():
    cells = load_corner(CORNER)["arcs"]
    for kind in ("bus", "mesh"):
        for path, record in read_models(CORNER, kind=kind, cells=cells):
            assert record["cell"] in cells, path


def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost",
                           "-c", "commit.gpgsign=false", *arguments], cwd=folder, capture_output=True, text=True,
                          check=True).stdout.strip()


def test_an_untracked_input_marks_the_commit_as_changed(tmp_path):
    need_tool("git")
    for name in ("ipmor/__init__.py", "nets/bus4.toml", "models/ss_100C_1v40/bus4/prima.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    git(tmp_path, "init", "--quiet")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "--quiet", "-m", "first")
    commit = git(tmp_path, "rev-parse", "--short", "HEAD")
    assert git_revision(tmp_path) == commit

    # a run's own outputs are no input
    (tmp_path / "models/ss_100C_1v40/bus4/svdmor.toml").write_text("")
    assert git_revision(tmp_path) == commit

    for name in ("nets/pair.toml", "ipmor/reduce/wide.py", "decks/pair.sp", "tcl/pair.tcl"):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        assert git_revision(tmp_path) == f"{commit}+changes", name
        path.unlink()
    assert git_revision(tmp_path) == commit
