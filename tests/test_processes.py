import threading
from types import SimpleNamespace

import pytest

from ipmor import IpmorError, processes


def test_a_line_is_printed_as_each_session_ends_and_a_slow_first_one_holds_none_back(tmp_path, capsys):
    last = threading.Event()

    def play(item, folder):
        assert folder.parent == tmp_path
        if item.name == "slow":
            assert last.wait(timeout=60)
        if item.name == "third":
            last.set()
        return item

    items = [SimpleNamespace(name=name) for name in ("slow", "second", "third")]
    assert processes.pooled(play, items, 2, tmp_path, "stage") == items
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "stage: 3 sessions on 2 workers"
    assert [line.split(", ")[1].split()[0] for line in lines[1:]] == ["second", "third", "slow"]
    assert [line.split()[1] for line in lines[1:]] == ["1/3", "2/3", "3/3"]
    assert not list(tmp_path.iterdir())


def test_a_failed_session_ends_the_pool_and_removes_its_folders(tmp_path):
    def play(item, folder):
        folder.mkdir(parents=True)
        if item.name == "bad":
            raise IpmorError("session bad failed")
        return item

    with pytest.raises(IpmorError, match="session bad failed"):
        processes.pooled(play, [SimpleNamespace(name="good"), SimpleNamespace(name="bad")], 2, tmp_path, "stage")
    assert not list(tmp_path.iterdir())


def test_worker_count_is_capped_by_memory(tmp_path):
    gib = 1024 ** 3
    assert processes.worker_count(8, total=24 * gib) == 8
    assert processes.worker_count(16, total=24 * gib) == 12
    assert processes.worker_count(16, total=24 * gib - 1) == 11
    assert processes.worker_count(3, total=1 * gib) == 1
    assert processes.worker_count(1) == 1
    with pytest.raises(IpmorError):
        processes.worker_count(0)
    garbled = tmp_path / "meminfo"
    garbled.write_text("MemFree: 10 kB\n")
    with pytest.raises(IpmorError, match="no MemTotal"):
        processes.memory_bytes(garbled)
