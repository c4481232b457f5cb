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


def _section(library, name):
    """The lines of one .lib section of the kit's model library."""
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", name]:
            inside = True
        elif words[:2] == [".endl", name]:
            return lines
        elif inside and words and not line.startswith("*"):
            lines.append(line.strip())
    raise AssertionError(f"no section {name} in {library}")


def test_the_direct_header_loads_what_the_kit_sections_load():
    """The corner header's parameters and model files against the kit's own tt and tt_mm sections."""
    from ambra import kits
    library = kits.SKY130.model_library
    for mismatch, section in ((False, "tt"), (True, "tt_mm")):
        header = spice.corner_header(kits.SKY130, {"process": "tt", "temp": 27, "vdd": 1.8}, mismatch)
        lines = header.splitlines()
        expected = _section(library, section)
        params = [line for line in expected if line.startswith(".param")]
        includes = [str(library.parent / line.split()[1]) for line in expected if line.startswith(".include")]
        assert [line for line in lines if line.startswith(".param") and "vdd" not in line] == params
        assert [line.split()[1] for line in lines if line.startswith(".include")] == includes
