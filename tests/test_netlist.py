import os

import pytest

from apulse import ngspice


def files(folder, ages):
    """schematic, extracted, layout and merged files whose modification times are the given seconds ago, None for
    absent."""
    paths = []
    for name, age in zip(("ring.spice", "extracted/ring.spice", "ring.gds", "extracted/ring_merged.spice"), ages):
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if age is not None:
            path.write_text(name)
            stamp = 1_700_000_000 - age
            os.utime(path, (stamp, stamp))
        paths.append(path)
    return paths


def test_a_cell_not_drawn_reads_its_schematic(tmp_path):
    schematic, extracted, layout, _ = files(tmp_path, (30, 10, 20, 5))
    assert ngspice.drawn_or_schematic(schematic, extracted, layout, drawn=False) == schematic


def test_a_drawn_cell_without_its_extraction_fails(tmp_path):
    schematic, extracted, layout, _ = files(tmp_path, (30, None, 20, None))
    with pytest.raises(ngspice.SimulationError, match="make extract"):
        ngspice.drawn_or_schematic(schematic, extracted, layout)


def test_the_ring_is_the_drawn_cell():
    assert ngspice.drawn_cells() == {"ring"}


def test_merged_copy_of_an_extraction_newer_than_both(tmp_path):
    schematic, extracted, layout, merged = files(tmp_path, (30, 10, 20, 5))
    assert ngspice.drawn_or_schematic(schematic, extracted, layout) == merged


@pytest.mark.parametrize("ages", [(30, 20, 10, 5), (10, 20, 30, 5), (30, 20, None, 5), (30, None, 20, 5)])
def test_stale_extraction_fails(tmp_path, ages):
    schematic, extracted, layout, _ = files(tmp_path, ages)
    with pytest.raises(ngspice.SimulationError, match="make extract"):
        ngspice.drawn_or_schematic(schematic, extracted, layout)


@pytest.mark.parametrize("age", [None, 15])
def test_missing_or_stale_merged_copy_fails(tmp_path, age):
    schematic, extracted, layout, merged = files(tmp_path, (30, 10, 20, age))
    with pytest.raises(ngspice.SimulationError, match="ring_merged.spice .*make extract"):
        ngspice.drawn_or_schematic(schematic, extracted, layout)


def test_a_folder_in_an_included_path_names_no_cell():
    text = ".include /work/ring/lane/pad_esd.spice\n.lib /kit/phase_sel/models.lib tt\nxline a b delay_line\n"
    words = ngspice.netlist_words(text)
    assert "delay_line" in words
    assert "ring" not in words and "phase_sel" not in words


def test_a_deck_that_includes_a_path_through_a_cell_name_gets_only_its_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "drawn_cells", lambda: set())
    folder = tmp_path / "ring"
    folder.mkdir()
    (folder / "level.spice").write_text("xterm pad 0 rx_term\n")
    deck = folder / "deck.sp"
    deck.write_text(f"title\n.include {folder / 'level.spice'}\n.end\n")
    netlist = ngspice.cell_netlist(deck)
    assert ".subckt rx_term" in netlist.lower()
    assert ".subckt ring " not in netlist.lower()
