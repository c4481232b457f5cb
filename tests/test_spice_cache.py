"""ngspice runs kept by the text of their deck."""

from ambra import spice


def test_a_deck_met_again_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, folder, name, init=()):
        calls.append((deck, tuple(init)))
        return f"value = {len(calls)}\n"

    monkeypatch.setattr(spice, "run", fake_run)
    first = spice.cached_run("* deck A\n.end\n", tmp_path, "offset")
    again = spice.cached_run("* deck A\n.end\n", tmp_path, "offset")
    assert first == again == "value = 1\n" and len(calls) == 1
    # another text, or the same text with other .spiceinit lines, runs
    assert spice.cached_run("* deck B\n.end\n", tmp_path, "offset") == "value = 2\n"
    assert spice.cached_run("* deck A\n.end\n", tmp_path, "offset", init=("set ngbehavior=hsa",)) == "value = 3\n"
    assert len(calls) == 3


def test_a_failed_run_leaves_no_cache(tmp_path, monkeypatch):
    def failing(deck, folder, name, init=()):
        raise spice.SpiceError("ngspice failed")

    monkeypatch.setattr(spice, "run", failing)
    for _ in range(2):
        try:
            spice.cached_run("* deck\n.end\n", tmp_path, "offset")
        except spice.SpiceError:
            pass
        else:
            raise AssertionError("a failed run must raise")
    assert not list(tmp_path.glob("*.log"))
