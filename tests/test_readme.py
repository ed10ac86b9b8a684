# ----------------------------------------------------------------------------
# test_readme.py  the README's examples run as written
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

README = Path(__file__).resolve().parent.parent / "README.md"


def blocks(kind):
    return re.findall(rf"```{kind}\n(.*?)```", README.read_text(), re.S)


def test_python_examples(tmp_path, monkeypatch):
    (tmp_path / "build").mkdir()
    monkeypatch.chdir(tmp_path)
    examples = blocks("python")
    assert examples
    for code in examples:
        exec(compile(code, "README.md", "exec"), {})
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["pair.gds", "pair.json", "pair.spice"]
    assert "sg13_lv_pmos" in (tmp_path / "build" / "pair.spice").read_text()


def test_onager_cell_example(tmp_path):
    (lines,) = [line for code in blocks("sh") for line in code.splitlines() if line.startswith("onager cell")]
    (tmp_path / "build").mkdir()
    script = Path(sys.executable).parent / "onager"
    assert script.exists(), f"{script} is missing; run python -m pip install -e . in the venv"
    done = subprocess.run([str(script)] + lines.split()[1:], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert (done.returncode, done.stderr) == (0, "")
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["mir.gds", "mir.json", "mir.spice"]
