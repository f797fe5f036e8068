import os

import pytest

from apulse import ngspice


def files(folder, ages):
    """schematic, extracted and layout files whose modification times are the given seconds ago, None for absent."""
    paths = []
    for name, age in zip(("ring.spice", "extracted/ring.spice", "ring.gds"), ages):
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if age is not None:
            path.write_text(name)
            stamp = 1_700_000_000 - age
            os.utime(path, (stamp, stamp))
        paths.append(path)
    return paths


def test_schematic_without_an_extraction(tmp_path):
    schematic, extracted, layout = files(tmp_path, (30, None, 20))
    assert ngspice.drawn_or_schematic(schematic, extracted, layout) == schematic


def test_extraction_newer_than_both(tmp_path):
    schematic, extracted, layout = files(tmp_path, (30, 10, 20))
    assert ngspice.drawn_or_schematic(schematic, extracted, layout) == extracted


@pytest.mark.parametrize("ages", [(30, 20, 10), (10, 20, 30), (30, 20, None)])
def test_stale_extraction_fails(tmp_path, ages):
    schematic, extracted, layout = files(tmp_path, ages)
    with pytest.raises(ngspice.SimulationError, match="make extract"):
        ngspice.drawn_or_schematic(schematic, extracted, layout)
