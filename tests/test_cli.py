# ----------------------------------------------------------------------------
# test_cli.py  the onager cell command
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

import onager
from onager import OnagerError, mirror
from onager.cli import main

# The console script beside the interpreter that runs the tests, build/venv/bin/onager under make test
SCRIPT = Path(sys.executable).parent / "onager"


@pytest.fixture
def folder(tmp_path):
    path = tmp_path / "out"
    path.mkdir()
    return path


def command(folder, kind="mirror", kit="sky130", dev="nfet_01v8", out="cell.gds", extra=()):
    words = ["cell", kind]
    for option, value in (("--kit", kit), ("--dev", dev), ("-o", out and str(folder / out))):
        if value is not None:
            words += [option, value]
    return words + list(extra)


def run(capsys, words):
    code = main(words)
    out, err = capsys.readouterr()
    return code, out, err


def views(folder):
    return sorted(path.name for path in folder.iterdir())


def same_as_library(folder, stem, cell):
    assert (folder / f"{stem}.spice").read_text() == cell.spice()
    assert json.loads((folder / f"{stem}.json").read_text()) == json.loads(json.dumps(cell.intent()))


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

def test_mirror_writes_three_views(sky130, folder, capsys):
    code, out, err = run(capsys, command(folder, out="mn.gds"))
    assert (code, err) == (0, "")
    assert views(folder) == ["mn.gds", "mn.json", "mn.spice"]
    assert " sky130_fd_pr__nfet_01v8 " in (folder / "mn.spice").read_text()

    # Every option left out keeps the library's default, the cell name among them
    cell = mirror(sky130, dev="nfet_01v8")
    assert out.startswith(f"{cell.name}: ")
    same_as_library(folder, "mn", cell)


def test_mirror_options_reach_the_library(sky130, folder, capsys):
    extra = ["--w", "2", "--l", "0.5", "--fingers", "2", "--ratio", "1:2", "--rows", "1", "--dummies", "2",
             "--ring", "ptap", "--name", "mn"]
    code, _, err = run(capsys, command(folder, out="mn.gds", extra=extra))
    assert (code, err) == (0, "")
    cell = mirror(sky130, dev="nfet_01v8", ratio="1:2", l=0.5, w=2.0, fingers=2, rows=1, dummies=2, ring="ptap",
                  name="mn")
    same_as_library(folder, "mn", cell)
    assert json.loads((folder / "mn.json").read_text())["cell"] == "mn"


def test_mirror_without_a_ring(sky130, folder, capsys):
    code, _, _ = run(capsys, command(folder, dev="pfet_01v8", extra=["--ring", "none", "--name", "mp"]))
    assert code == 0
    intent = json.loads((folder / "cell.json").read_text())
    assert intent["rings"] == []
    assert " sky130_fd_pr__pfet_01v8 " in (folder / "cell.spice").read_text()
    same_as_library(folder, "cell", mirror(sky130, dev="pfet_01v8", ring=None, name="mp"))


# ----------------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------------

def test_diff_pair_writes_three_views(sky130, folder, capsys):
    code, out, err = run(capsys, command(folder, kind="diff_pair", out="dp.gds"))
    assert (code, err) == (0, "")
    assert views(folder) == ["dp.gds", "dp.json", "dp.spice"]
    assert " sky130_fd_pr__nfet_01v8 " in (folder / "dp.spice").read_text()
    cell = onager.diff_pair(sky130, dev="nfet_01v8")
    assert out.startswith(f"{cell.name}: ")
    same_as_library(folder, "dp", cell)


def test_diff_pair_split_quad(sky130, folder, capsys):
    extra = ["--w", "2", "--l", "0.5", "--fingers", "4", "--pattern", "ABBA", "--dummies", "1", "--ring", "body",
             "--split", "--followers", "2", "--name", "quad"]
    code, _, err = run(capsys, command(folder, kind="diff_pair", dev="pfet_01v8", out="quad.gds", extra=extra))
    assert (code, err) == (0, "")
    cell = onager.diff_pair(sky130, dev="pfet_01v8", w=2.0, l=0.5, fingers=4, pattern="ABBA", dummies=1,
                            ring="body", split=True, followers=2, name="quad")
    same_as_library(folder, "quad", cell)


def test_diff_pair_pattern_letters_must_match(folder, capsys):
    code, out, err = run(capsys, command(folder, kind="diff_pair", extra=["--pattern", "ABCA"]))
    assert (code, out) == (2, "")
    assert err.startswith("onager: pattern: 'ABCA' ") and err.count("\n") == 1
    assert views(folder) == []


# ----------------------------------------------------------------------------
# Keywords handed to the primitives
# ----------------------------------------------------------------------------

class Recorder:
    """A stand-in primitive that keeps its keywords, and a stand-in cell that keeps its stem."""

    name = "recorded"

    def __init__(self):
        self.calls = []
        self.stems = []

    def __call__(self, kit, **keywords):
        self.calls.append((kit.name, keywords))
        return self

    def write(self, stem):
        self.stems.append(stem)


HANDED = [
    ("mirror",    [],
     dict(dev="nfet_01v8")),
    ("mirror",    ["--w", "2", "--l", "0.5", "--fingers", "3", "--ratio", "1:2", "--rows", "1", "--dummies", "2",
                   "--ring", "ptap", "--name", "mn"],
     dict(dev="nfet_01v8", ratio="1:2", l=0.5, w=2.0, fingers=3, rows=1, dummies=2, ring="ptap", name="mn")),
    ("mirror",    ["--ring", "none"],
     dict(dev="nfet_01v8", ring=None)),
    ("diff_pair", [],
     dict(dev="nfet_01v8")),
    ("diff_pair", ["--w", "2", "--l", "0.5", "--fingers", "4", "--pattern", "ABAB", "--dummies", "0",
                   "--ring", "none", "--split", "--followers", "2", "--name", "dp"],
     dict(dev="nfet_01v8", w=2.0, l=0.5, fingers=4, pattern="ABAB", dummies=0, ring=None, split=True,
          followers=2, name="dp")),
]


@pytest.mark.parametrize("kind, extra, keywords", HANDED)
def test_only_the_options_given_reach_the_primitive(folder, capsys, monkeypatch, kind, extra, keywords):
    recorder = Recorder()
    monkeypatch.setattr(onager, kind, recorder)
    code, _, err = run(capsys, command(folder, kind=kind, out="cell.gds", extra=extra))
    assert (code, err) == (0, "")
    assert recorder.calls == [("sky130", keywords)]
    assert recorder.stems == [str(folder / "cell")]


def test_an_unexpected_fault_is_not_a_bad_argument(folder, capsys, monkeypatch):
    def broken(kit, **keywords):
        raise RuntimeError("drawer fault")

    monkeypatch.setattr(onager, "mirror", broken)
    with pytest.raises(RuntimeError, match="drawer fault"):
        main(command(folder))
    assert views(folder) == []


# ----------------------------------------------------------------------------
# Bad arguments: one line naming the argument, exit code 2 and no file
# ----------------------------------------------------------------------------

BAD = [
    ("kit",       dict(kit="nokit"),                                 "give one of"),
    ("kit",       dict(kit=None),                                    "give one of"),
    ("dev",       dict(dev="sg13_lv_nmos"),                          "give one of"),
    ("dev",       dict(dev="cap_mim_m3_1"),                          "give one of"),
    ("dev",       dict(kit="ihp-sg13g2", dev="nfet_01v8"),           "give one of sg13_hv_nmos"),
    ("w",         dict(extra=["--w", "0.41"]),                       "give w >= 0.42"),
    ("w",         dict(extra=["--w", "wide"]),                       "give a number in um"),
    ("w",         dict(extra=["--w"]),                               "give a number in um"),
    ("l",         dict(extra=["--l", "0.152"]),                      "give a multiple of 0.005"),
    ("ratio",     dict(extra=["--ratio", "1:2.5"]),                  "such as 1:4:4"),
    ("ratio",     dict(extra=["--ratio", "1:x"]),                    "such as 1:4:4"),
    ("pattern",   dict(kind="diff_pair", extra=["--pattern", "ABCA"]), "give ABBA, ABAB, ABBA/BAAB"),
    ("pattern",   dict(extra=["--pattern", "ABBA"]),                 "give it with diff_pair only"),
    ("ratio",     dict(kind="diff_pair", extra=["--ratio", "1:2"]),  "give it with mirror only"),
    ("fingers",   dict(extra=["--fingers", "x"]),                    "give a whole number"),
    ("followers", dict(kind="diff_pair", extra=["--followers", "x"]), "give a whole number"),
    ("followers", dict(kind="diff_pair", extra=["--followers", "2"]), "give split=True"),
    ("dummies",   dict(extra=["--dummies", "-1"]),                   "give a whole number from 0 to 4"),
    ("rows",      dict(extra=["--rows", "3"]),                       "give 1 or 2"),
    ("ring",      dict(extra=["--ring", "nwell"]),                   "'body', 'ptap', 'ntap', 'none'"),
    ("ring",      dict(extra=["--ring", "ntap"]),                    "'ptap'"),
    ("bulk",      dict(kind="diff_pair", extra=["--bulk", "well"]),  "give 'rail' or 'source'"),
    ("bulk",      dict(kind="diff_pair", extra=["--bulk", "source"]), "give 'rail'"),
    ("name",      dict(extra=["--name", "bad-name"]),                "give letters, digits and '_'"),
    ("split",     dict(kind="diff_pair", extra=["--split=yes"]),     "the flag alone"),
    ("size",      dict(extra=["--size", "2"]),                       "give only the arguments"),
    ("kind",      dict(kind="resistor"),                             "'mirror', 'diff_pair'"),
    ("out",       dict(out=None),                                    "in an existing folder"),
    ("out",       dict(out="absent/cell.gds"),                       "does not exist"),
    ("out",       dict(out="cell.txt"),                              "ending in .gds"),
    ("out",       dict(out="cell"),                                  "ending in .gds"),
    ("out",       dict(out=".gds"),                                  "ending in .gds"),
]


def one_bad_line(err, argument):
    assert err.endswith("\n") and err.count("\n") == 1
    assert err.startswith(f"onager: {argument}: ")


@pytest.mark.parametrize("argument, change, hint", BAD,
                         ids=[f"{argument}-{index}" for index, (argument, _, _) in enumerate(BAD)])
def test_bad_argument(folder, capsys, argument, change, hint):
    code, out, err = run(capsys, command(folder, **change))
    assert (code, out) == (2, "")
    one_bad_line(err, argument)
    assert hint in err
    assert views(folder) == []


@pytest.mark.parametrize("words", [[], ["draw"], ["--kit", "sky130"]])
def test_bad_command(capsys, words):
    code, out, err = run(capsys, words)
    assert (code, out) == (2, "")
    one_bad_line(err, "command")
    assert "cell" in err


def test_write_fault_names_the_output(folder, capsys):
    (folder / "cell.spice").mkdir()
    code, _, err = run(capsys, command(folder))
    assert code == 2
    one_bad_line(err, "out")
    assert views(folder) == ["cell.spice"]


def test_library_lines_pass_unchanged(sky130, folder, capsys):
    with pytest.raises(OnagerError) as error:
        mirror(sky130, dev="nfet_01v8", w=0.41)
    _, _, err = run(capsys, command(folder, extra=["--w", "0.41"]))
    assert err == f"onager: {error.value}\n"


# ----------------------------------------------------------------------------
# Help and the console script
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("words", [["--help"], ["cell", "--help"]])
def test_help(capsys, words):
    with pytest.raises(SystemExit) as stop:
        main(words)
    assert stop.value.code == 0
    text = capsys.readouterr().out
    assert "cell" in text
    if words[0] == "cell":
        for option in ("KIND", "--kit", "--dev", "--w", "--l", "--fingers", "--ratio", "--pattern", "--dummies",
                       "--rows", "--ring", "--split", "--followers", "--name", "-o"):
            assert option in text


def script(*words, cwd):
    assert SCRIPT.exists(), f"{SCRIPT} is missing; run python -m pip install -e . in the venv"
    return subprocess.run([str(SCRIPT), *words], cwd=cwd, capture_output=True, text=True, timeout=300)


def test_readme_example_through_the_console_script(sky130, tmp_path):
    (tmp_path / "build").mkdir()
    done = script("cell", "mirror", "--kit", "sky130", "--dev", "pfet_01v8_lvt", "--l", "0.5", "--ratio", "1:2:2",
                  "-o", "build/mir.gds", cwd=tmp_path)
    assert (done.returncode, done.stderr) == (0, "")
    assert views(tmp_path / "build") == ["mir.gds", "mir.json", "mir.spice"]
    assert " sky130_fd_pr__pfet_01v8_lvt " in (tmp_path / "build" / "mir.spice").read_text()
    same_as_library(tmp_path / "build", "mir", mirror(sky130, dev="pfet_01v8_lvt", l=0.5, ratio="1:2:2"))


def test_console_script_bad_argument(tmp_path):
    done = script("cell", "mirror", "--kit", "nokit", "--dev", "nfet_01v8", "-o", "mir.gds", cwd=tmp_path)
    assert (done.returncode, done.stdout) == (2, "")
    one_bad_line(done.stderr, "kit")
    assert list(tmp_path.iterdir()) == []


def test_console_script_help(tmp_path):
    done = script("cell", "--help", cwd=tmp_path)
    assert done.returncode == 0 and "--followers" in done.stdout
