import os
import threading

import pytest

from canceller import spice


def test_init_is_written_once_and_whole(tmp_path, monkeypatch):
    spice.write_init(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT
    # a right file is left alone, so a run starting meanwhile reads it as it is
    monkeypatch.setattr(os, "replace", lambda *args: pytest.fail("rewrote a right .spiceinit"))
    spice.write_init(tmp_path)


def test_init_is_swapped_in_never_truncated(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=ps\n")
    seen = []
    replace = os.replace

    def watching(source, target):
        # at the swap the old file is still whole and the new one is complete
        seen.append(((tmp_path / ".spiceinit").read_text(), open(source).read()))
        replace(source, target)

    monkeypatch.setattr(os, "replace", watching)
    spice.write_init(tmp_path)
    assert seen == [("set ngbehavior=ps\n", spice.SPICEINIT)]
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_init_from_many_threads_at_once(tmp_path):
    (tmp_path / ".spiceinit").write_text("old\n")
    reads = []

    def writer():
        spice.write_init(tmp_path)
        reads.append((tmp_path / ".spiceinit").read_text())

    threads = [threading.Thread(target=writer) for _ in range(16)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert set(reads) == {spice.SPICEINIT}
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]


def test_run_without_the_init_is_an_error():
    assert spice._is_error("Note: No compatibility mode selected!")
    assert not spice._is_error("Note: Compatibility modes selected: hs a")
