import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import ngspice  # noqa: E402


def test_spiceinit_placed_whole(tmp_path):
    ngspice.place_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.SPICEINIT.read_text()
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


def test_stale_spiceinit_replaced(tmp_path):
    (tmp_path / ".spiceinit").write_text("* truncated\n")
    ngspice.place_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == ngspice.SPICEINIT.read_text()
    assert len(list(tmp_path.iterdir())) == 1
