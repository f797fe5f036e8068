import threading

import pytest

from apulse import cache, ngspice

DECK = """divider for the store's tests
.include part.spice
vin in 0 {level}
rtop in out 1k
rbottom out 0 {bottom}
.control
op
let half = v(out)
echo "half = $&half"
.endc
.end
"""


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setenv("APULSE_CACHE", str(tmp_path / "store"))
    return tmp_path / "store"


def deck(folder, bottom="1k", level=1.0, header_text="* header\n.param spare=1\n", part="* part\n"):
    """A deck in folder, its header and cells in a folder of their own as signoff's are, and the part it includes
    in its run folder, as the bench writes rate.spice."""
    (folder / "inputs").mkdir(parents=True, exist_ok=True)
    (folder / "run").mkdir(exist_ok=True)
    (folder / "inputs" / "header.spice").write_text(header_text)
    (folder / "inputs" / "cells.spice").write_text("* cells\n")
    (folder / "run" / "part.spice").write_text(part)
    path = folder / "divider.sp"
    path.write_text(DECK.format(level=level, bottom=bottom))
    return path


def key(path):
    """The key of the deck as the run composes it."""
    run_folder = path.parent / "run"
    composed = run_folder / "divider.sp"
    composed.write_text(ngspice.compose(path, path.parent / "inputs" / "header.spice", path.parent / "inputs" / "cells.spice"))
    return cache.key(composed, ngspice.environment(run_folder))


def run(path):
    return ngspice.run(path, path.parent / "run", path.parent / "inputs" / "header.spice", path.parent / "inputs" / "cells.spice")


def reused(path):
    return ngspice.cost(path.parent / "run", "divider").get("reused", 0) == 1


def test_the_same_text_in_another_folder_gives_the_same_key(tmp_path):
    assert key(deck(tmp_path / "a")) == key(deck(tmp_path / "b"))


def test_comment_lines_do_not_change_the_key(tmp_path):
    assert key(deck(tmp_path / "a", header_text="* bench a\n.param spare=1\n")) == \
        key(deck(tmp_path / "b", header_text="* bench b\n.param spare=1\n"))


@pytest.mark.parametrize("change", [{"bottom": "2k"}, {"header_text": "* header\n.param spare=2\n"}, {"part": "rload out 0 1meg\n"}])
def test_a_changed_deck_or_included_file_changes_the_key(tmp_path, change):
    assert key(deck(tmp_path / "a")) != key(deck(tmp_path / "b", **change))


def test_a_file_included_by_an_included_file_counts(tmp_path):
    first = deck(tmp_path / "a", part=".include inner.spice\n")
    second = deck(tmp_path / "b", part=".include inner.spice\n")
    (first.parent / "run" / "inner.spice").write_text(".param inner=1\n")
    (second.parent / "run" / "inner.spice").write_text(".param inner=2\n")
    assert key(first) != key(second)


def test_the_start_up_file_counts(tmp_path):
    path = deck(tmp_path / "a")
    before = key(path)
    environment = ngspice.environment(path.parent / "run")
    (path.parent / "run" / ".spiceinit").write_text("set num_threads=2\n")
    assert cache.key(path.parent / "run" / "divider.sp", environment) != before


def test_a_run_with_the_same_inputs_is_reused_with_its_figures(store, tmp_path):
    first, second = deck(tmp_path / "a"), deck(tmp_path / "b")
    assert run(first)["half"] == pytest.approx(0.5)
    assert not reused(first)
    assert run(second)["half"] == pytest.approx(0.5)
    assert reused(second)
    assert (second.parent / "run" / "divider.log").is_file()


def test_a_changed_input_misses(store, tmp_path):
    run(deck(tmp_path / "a"))
    changed = deck(tmp_path / "b", bottom="3k")
    assert run(changed)["half"] == pytest.approx(0.75)
    assert not reused(changed)


def test_a_run_that_fails_is_not_stored(store, tmp_path):
    broken = deck(tmp_path / "a", part=".include absent.spice\n")
    for _ in range(2):
        with pytest.raises(ngspice.SimulationError):
            run(broken)
        assert not reused(broken)


def stored_entry(store):
    entries = [path for path in store.iterdir() if path.is_dir()]
    assert len(entries) == 1
    return entries[0]


@pytest.mark.parametrize("garble", ["log", "manifest", "altered", "manifest line"])
def test_a_garbled_entry_fails(store, tmp_path, garble):
    run(deck(tmp_path / "a"))
    entry = stored_entry(store)
    if garble == "log":
        (entry / "divider.log").unlink()
    elif garble == "manifest":
        (entry / cache.MANIFEST).unlink()
    elif garble == "altered":
        log = entry / "divider.log"
        log.write_text(log.read_text().replace("half = ", "halve = "))
    else:
        (entry / cache.MANIFEST).write_text("not a digest  divider.log\n")
    with pytest.raises(ngspice.SimulationError, match="stored run"):
        run(deck(tmp_path / "b"))


def test_an_entry_without_its_log_fails_even_if_its_manifest_agrees(store, tmp_path):
    run(deck(tmp_path / "a"))
    entry = stored_entry(store)
    (entry / "divider.log").unlink()
    manifest = entry / cache.MANIFEST
    manifest.write_text("".join(line + "\n" for line in manifest.read_text().split("\n") if line and "divider.log" not in line))
    with pytest.raises(ngspice.SimulationError, match="no divider.log"):
        run(deck(tmp_path / "b"))


def test_two_benches_asking_at_once_simulate_once(store, tmp_path):
    paths = [deck(tmp_path / name) for name in ("a", "b", "c")]
    found = []
    threads = [threading.Thread(target=lambda path=path: found.append(run(path)["half"])) for path in paths]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert found == pytest.approx([0.5] * 3)
    assert sorted(reused(path) for path in paths) == [False, True, True]


def test_the_store_can_be_turned_off(tmp_path, monkeypatch):
    monkeypatch.setenv("APULSE_CACHE", "off")
    assert cache.folder(tmp_path) is None
    path = deck(tmp_path / "a")
    run(path)
    run(path)
    assert not reused(path)


def test_the_store_is_under_the_projects_build_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("APULSE_CACHE", raising=False)
    assert cache.folder(tmp_path) == tmp_path / "build" / "cache"


def test_a_cost_file_without_cpu_time_fails(tmp_path):
    (tmp_path / "divider.cost").write_text("wall_s = 3\n")
    with pytest.raises(ngspice.SimulationError, match="CPU"):
        ngspice.cost(tmp_path, "divider")
