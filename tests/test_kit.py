import re

import pytest

from tarps import kit

DECK = "* start-up lines\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nset\n.endc\n.end\n"


def behaviour(output):
    found = re.findall(r"^\s*ngbehavior\s+(\S+)\s*$", output, re.M)
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("empty", [False, True], ids=["unset", "empty"])
def test_startup_written(monkeypatch, tmp_path, empty):
    if empty:
        monkeypatch.setenv("SPICE_USERINIT_DIR", "")
    else:
        monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    output = kit.ngspice(DECK, tmp_path / "run")
    assert (tmp_path / "run/.spiceinit").read_text().splitlines() == list(kit.STARTUP)
    assert "set ngbehavior=hsa" in kit.STARTUP and behaviour(output) == "hsa"


def test_user_startup_kept(monkeypatch, tmp_path):
    startup = tmp_path / "startup"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=ps\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    output = kit.ngspice(DECK, tmp_path / "run")
    assert not (tmp_path / "run/.spiceinit").exists()
    assert (startup / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=ps\n"
    assert behaviour(output) == "ps"


def test_failed_run(monkeypatch, tmp_path):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(RuntimeError, match="see run.out"):
        kit.ngspice(DECK.replace("R1 a 0 1k", "R1 a 0 1k\nX9 a b nothing"), tmp_path)
    assert (tmp_path / "run.out").read_text()
