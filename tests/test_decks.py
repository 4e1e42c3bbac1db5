import re
import tomllib
from pathlib import Path

import pytest

from retrim import copies, post, trimbench

BENCHES = Path(__file__).resolve().parent.parent / "benches"
WHOLE = {"osc.sp": post.MEAN_WINDOW, "power.sp": post.MEAN_WINDOW}
UNITS = {"n": 1e-9, "u": 1e-6}


def seconds(text):
    found = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([nu]?)", text)
    if not found:
        raise ValueError(f"not a time: {text!r}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def parts(text):
    """the .tran stop, the .save list and the vectors that wrdata and let read"""
    tran = re.findall(r"^\.?tran\s+(\S+)\s+(\S+)", text, re.M | re.I)
    saves = re.findall(r"^\.?save\s+(.*)$", text, re.M | re.I)
    written = re.findall(r"^(?:wrdata\s+\S+|let\s+\S+\s*=)\s+(.*)$", text, re.M | re.I)
    if len(tran) == 0 or len(saves) == 0 or len(written) == 0:
        raise ValueError("a deck without tran, save or wrdata")
    vectors = {vector for line in written for vector in re.findall(r"[vi]\([^)]*\)", line)}
    return [seconds(stop) for _, stop in tran], {v for line in saves for v in line.split()}, vectors


@pytest.mark.parametrize("name", sorted(WHOLE))
def test_whole_circuit_deck_saves_what_it_writes_and_runs_to_its_window(name):
    text = (BENCHES / name).read_text()
    stops, saved, vectors = parts(text)
    assert vectors and vectors <= saved, f"{name}: written but not saved: {sorted(vectors - saved)}"
    assert stops == [pytest.approx(WHOLE[name][1])]
    assert re.search(r"^\.options\s+klu\b", text, re.M)


def test_window_keeps_12_periods_after_settling():
    start, stop = post.MEAN_WINDOW
    assert start >= 0.4e-6 and (stop - start) * 32e6 >= 12


def test_trim_bench_measures_over_the_osc_window():
    # the procedure's inputs and its checks are the osc bench's measure, so their figures compare
    assert trimbench.WINDOW == post.MEAN_WINDOW and trimbench.STOP == post.MEAN_WINDOW[1]


def test_trim_deck_saves_clk_and_runs_to_its_window():
    text = trimbench.deck("h.spice", "n.spice", [("a", 27.0, 1.8, 512, 16), ("b", 125.0, 1.62, 300, 3)])
    stops, saved, vectors = parts(text)
    assert saved == {"v(clk)"} and vectors == {"v(clk)"}
    assert stops == [pytest.approx(trimbench.WINDOW[1])] * 2
    assert ".options klu" in text.split("\n")


@pytest.mark.parametrize("bench, window, files", [
    ("supply", post.MEAN_WINDOW, {f"supply_{name}" for name, _ in post.SUPPLIES}),
    ("startup", (3.5e-6, 4.0e-6), {f"startup_{name}" for name in post.STARTUP_COPIES})])
def test_copy_decks_save_what_they_write_and_run_to_their_window(bench, window, files):
    decks, stop = copies.BENCHES[bench]
    assert set(decks) == files
    for name, (body, vectors) in decks.items():
        text = copies.deck("h.spice", "n.spice", name, body, vectors, stop)
        stops, saved, written = parts(text)
        assert written and written == saved == set(vectors), name
        assert stops == [pytest.approx(window[1])]
        assert re.search(rf"^wrdata {name}\.txt ", text, re.M)
        assert ".options klu" in text.split("\n")
        # one copy of the macro a deck
        assert len(re.findall(r"^x\S+ .* clock_bench(_reset)? ", text, re.M)) == 1, name


def test_startup_copies_write_the_columns_post_reads():
    for name, columns in post.STARTUP_COPIES.items():
        assert len(copies.STARTUP[f"startup_{name}"][1]) == len(columns)


def test_garbled_deck_fails():
    with pytest.raises(ValueError):
        parts("* no analysis\n.end\n")
    with pytest.raises(ValueError):
        seconds("2.5 us")


# drawn cells and the leaves their schematic holds; a deck must take a drawn cell whole, from a configuration that
# lists it with its layout, or it silently simulates the schematic
ROOT = BENCHES.parent
CONFIGS = sorted(set((ROOT / "signoff").glob("*.toml")) - set((ROOT / "signoff").glob("*.limits.toml"))
                 - set((ROOT / "signoff").glob("*.cells.toml"))) + \
    sorted((ROOT / "records").glob("*.toml")) + [ROOT / "retrim" / "trimfit.toml"]


def drawn_cells(root):
    """{drawn cell: the subcircuits its schematic instantiates, itself included}; a script draws its own cell and
    every cell it finishes (the macro's script draws the wires cell too)"""
    cells = {}
    for script in sorted((root / "layout").glob("*.tcl")):
        if script.stem == "kit":
            continue
        for cell in {script.stem} | set(re.findall(r"^\s*kit::finish\s+(\w+)", script.read_text(), re.M)):
            parts = {cell}
            own = root / "spice" / f"{cell}.spice"
            if own.exists():
                parts |= {name for _, name in instances(own.read_text())}
            cells[cell] = parts
    return cells


def assemblies(root, cells):
    """{drawn cell that places other drawn cells (the macro): every subcircuit under it, through the project's SPICE
    files}; a configuration lists such a cell flat, or lists its leaves"""
    tree = {}
    for path in sorted((root / "spice").glob("*.spice")):
        for inside, name in instances(path.read_text()):
            tree.setdefault(inside, set()).add(name)
    found = {}
    for cell in cells:
        under, todo = set(), [cell]
        while todo:
            for name in tree.get(todo.pop(), ()):
                if name not in under:
                    under.add(name)
                    todo.append(name)
        if under & (set(cells) - {cell}):
            found[cell] = under
    return found


def instances(text):
    """(the subcircuit being defined or None, the subcircuit instantiated) for each x line of a SPICE text"""
    found = []
    inside = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1]
        elif head == ".ends":
            inside = None
        elif head.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise ValueError(f"an instance with no subcircuit: {line!r}")
            found.append((inside, names[-1]))
    return found


def deck_instances(deck, root):
    """subcircuits that a deck and the project files it includes instantiate, outside the drawn cells' own
    definitions"""
    if not deck.exists():
        raise FileNotFoundError(deck)
    text = deck.read_text()
    found = instances(text)
    for include in re.findall(r"^\.include\s+\"?([^\"\s]+)", text, re.M | re.I):
        path = (deck.parent / include).resolve()
        if path.is_relative_to(root.resolve()) and "build" not in path.relative_to(root.resolve()).parts:
            found += [(inside, name) for inside, name in deck_instances(path, root)]
    return found


def configuration(path, root):
    """(cells listed with a layout or their own extracted netlist, decks by bench name, command benches' cell lists),
    includes followed; a cell listed with a netlist of its own (netlist or extracted) is taken as that netlist"""
    data = tomllib.loads(path.read_text())
    drawn, decks, commands = set(), {}, {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = configuration(root / name, root)
        drawn |= more[0]
        decks |= more[1]
        commands |= more[2]
    library_layout = data.get("library", {}).get("layout")
    for cell in data.get("cell", []):
        if cell.get("layout", library_layout) or cell.get("netlist") or cell.get("extracted"):
            drawn.add(cell["name"])
    for cell in data.get("library", {}).get("cells", []):
        if library_layout:
            drawn.add(cell)
    for bench in data.get("bench", []):
        if "deck" in bench:
            decks[bench["name"]] = root / bench["deck"]
        elif "cell" in bench:
            commands[bench["name"]] = set(bench["cell"])
    return drawn, decks, commands


def schematic_takers(path, root):
    """(bench, reason) for each bench of a configuration that would simulate a drawn cell as its schematic"""
    cells = drawn_cells(root)
    macros = assemblies(root, cells)
    leaves = {cell: parts for cell, parts in cells.items() if cell not in macros}
    part_of = {part: cell for cell, parts in leaves.items() for part in parts}
    listed, decks, commands = configuration(path, root)
    # a macro listed with its layout is simulated flat, with everything under it
    covered = {name for macro, under in macros.items() if macro in listed for name in under | {macro}}
    misses = []
    for bench, deck in decks.items():
        for inside, name in deck_instances(deck, root):
            if inside in leaves or inside in covered or name not in part_of:
                continue
            cell = part_of[name]
            if name != cell:
                misses.append((bench, f"takes {name}, a part of the drawn {cell}, as its schematic"))
            elif cell not in listed:
                misses.append((bench, f"takes {cell}, which the configuration does not list with its layout"))
    for bench, used in commands.items():
        for cell in sorted(used & set(leaves) - listed):
            misses.append((bench, f"lists {cell} without its layout"))
    return sorted(set(misses))


@pytest.mark.parametrize("config", CONFIGS, ids=lambda path: str(path.relative_to(ROOT)))
def test_every_bench_takes_the_drawn_cells_whole_and_extracted(config):
    assert schematic_takers(config, ROOT) == []


def write(root, files):
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)


PROJECT = {
    "layout/core.tcl": "",
    "layout/kit.tcl": "",
    "spice/core.spice": ".subckt core a b\nxb a b bias\nxi a b integ\n.ends core\n",
    "benches/whole.sp": "t\n.include ../spice/top.spice\nxd 1 2 top\n.end\n",
    "spice/top.spice": ".subckt top a b\nxc a b core\nxs a b startup\n.ends top\n",
    "benches/part.sp": "t\nxb 1 2 bias w=1\n+ l=2\n.end\n",
}


def test_a_part_of_a_drawn_cell_taken_alone_is_refused(tmp_path):
    write(tmp_path, PROJECT | {"c.toml": '[[cell]]\nname = "core"\nlayout = "x.gds"\n'
                               '[[bench]]\nname = "part"\ndeck = "benches/part.sp"\n'})
    assert schematic_takers(tmp_path / "c.toml", tmp_path) == [
        ("part", "takes bias, a part of the drawn core, as its schematic")]


def test_a_drawn_cell_needs_its_layout_listed(tmp_path):
    bench = '[[bench]]\nname = "whole"\ndeck = "benches/whole.sp"\n'
    write(tmp_path, PROJECT | {"with.toml": '[library]\nlayout = "build/{cell}.gds"\n[[cell]]\nname = "core"\n' + bench,
                               "without.toml": '[[cell]]\nname = "core"\n' + bench})
    assert schematic_takers(tmp_path / "with.toml", tmp_path) == []
    assert schematic_takers(tmp_path / "without.toml", tmp_path) == [
        ("whole", "takes core, which the configuration does not list with its layout")]


def test_a_macro_is_taken_flat_or_by_its_leaves(tmp_path):
    bench = '[[bench]]\nname = "whole"\ndeck = "benches/whole.sp"\n'
    write(tmp_path, PROJECT | {"layout/top.tcl": "",
                               "flat.toml": '[[cell]]\nname = "top"\nlayout = "top.gds"\n' + bench,
                               "leaves.toml": '[[cell]]\nname = "core"\nlayout = "core.gds"\n' + bench,
                               "neither.toml": bench})
    assert schematic_takers(tmp_path / "flat.toml", tmp_path) == []
    assert schematic_takers(tmp_path / "leaves.toml", tmp_path) == []
    assert schematic_takers(tmp_path / "neither.toml", tmp_path) == [
        ("whole", "takes core, which the configuration does not list with its layout")]


def test_a_cell_finished_by_another_script_is_drawn_and_taken_by_its_netlist(tmp_path):
    bench = '[[bench]]\nname = "whole"\ndeck = "benches/whole.sp"\n'
    leaves = '[[cell]]\nname = "core"\nlayout = "core.gds"\n'
    write(tmp_path, PROJECT | {
        "layout/top.tcl": "load wiring\nkit::finish wiring\nload top\n  kit::finish top\n",
        "spice/top.spice": ".subckt top a b\nxc a b core\nxs a b startup\nxw a b wiring\n.ends top\n",
        "none.toml": leaves + bench,
        "netlist.toml": leaves + '[[cell]]\nname = "wiring"\nnetlist = "build/wiring.pex.spice"\n' + bench,
        "extracted.toml": leaves + '[[cell]]\nname = "wiring"\nextracted = "build/wiring.pex.spice"\n' + bench,
        "schematic.toml": leaves + '[[cell]]\nname = "wiring"\nschematic = "spice/wiring.spice"\n' + bench})
    assert set(drawn_cells(tmp_path)) == {"core", "top", "wiring"}
    assert schematic_takers(tmp_path / "none.toml", tmp_path) == [
        ("whole", "takes wiring, which the configuration does not list with its layout")]
    assert schematic_takers(tmp_path / "schematic.toml", tmp_path) == [
        ("whole", "takes wiring, which the configuration does not list with its layout")]
    assert schematic_takers(tmp_path / "netlist.toml", tmp_path) == []
    assert schematic_takers(tmp_path / "extracted.toml", tmp_path) == []


def test_command_benches_and_includes(tmp_path):
    write(tmp_path, PROJECT | {"base.toml": '[[cell]]\nname = "core"\n[[cell]]\nname = "startup"\n',
                               "limits.toml": '[[spec]]\nname = "x"\n',
                               "c.toml": 'include = "base.toml"\n[[bench]]\nname = "trim"\ncommand = "t"\n'
                                         'cell = ["core", "startup"]\n',
                               "d.toml": 'include = ["limits.toml", "base.toml"]\n[[bench]]\nname = "trim"\n'
                                         'command = "t"\ncell = ["core"]\n'})
    assert schematic_takers(tmp_path / "c.toml", tmp_path) == [("trim", "lists core without its layout")]
    assert schematic_takers(tmp_path / "d.toml", tmp_path) == [("trim", "lists core without its layout")]


def test_missing_or_garbled_inputs_fail(tmp_path):
    write(tmp_path, PROJECT | {"c.toml": '[[bench]]\nname = "gone"\ndeck = "benches/gone.sp"\n'})
    with pytest.raises(FileNotFoundError):
        schematic_takers(tmp_path / "c.toml", tmp_path)
    with pytest.raises(ValueError):
        instances("xlonely a=1\n")
    (tmp_path / "bad.toml").write_text("[[bench]\n")
    with pytest.raises(ValueError):
        schematic_takers(tmp_path / "bad.toml", tmp_path)
