# =============================================================================
# test_makefile.py     every make target that simulates the ring builds it first
# =============================================================================
"""`make -n` of each target that simulates the ring, in a clean tree.

The tree is a temporary folder holding the Makefile and empty stand-ins for the
layout's prerequisites, with no build/ folder, as a fresh clone has it. The
layout's three commands (drawing, extraction, folding) must come before the
target's first simulation.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# targets that run a bench holding the ring, and how their simulation starts
RING_TARGETS = {
    "loop": "signoff sim",
    "loop-n16": "signoff sim",
    "loop-n24": "signoff sim",
    "ring": "signoff sim",
    "ring-laws": "signoff sim",
    "crossings": "tools/crossings.py",
    "signoff": "signoff run",
}
LAYOUT_STEPS = ("layout/ring.py", "signoff extract signoff/ring.toml", "tools/parallel.py")


def clean_tree(folder, makefile):
    """A tree with the Makefile and the layout's prerequisites, and no build/."""
    shutil.copy(makefile, folder / "Makefile")
    for name in ("layout/ring.py", "tools/parallel.py", "signoff/ring.toml", "signoff/kit_cells.toml"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    return folder


def dry_run(folder, target):
    result = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise AssertionError(f"make -n {target} failed:\n{result.stderr}")
    return result.stdout.splitlines()


def layout_first(lines, simulation):
    """Reasons that the layout does not come before the first line that holds `simulation`."""
    starts = [number for number, line in enumerate(lines) if simulation in line]
    if not starts:
        return [f"no command holds {simulation!r}"]
    reasons = []
    for step in LAYOUT_STEPS:
        found = [number for number, line in enumerate(lines) if step in line]
        if not found:
            reasons.append(f"{step} is not run")
        elif found[0] > starts[0]:
            reasons.append(f"{step} runs after {simulation}")
    return reasons


@pytest.mark.parametrize("target", sorted(RING_TARGETS))
def test_layout_before_simulation(tmp_path, target):
    tree = clean_tree(tmp_path, ROOT / "Makefile")
    assert layout_first(dry_run(tree, target), RING_TARGETS[target]) == []


def test_layout_not_rebuilt_when_current(tmp_path):
    """With the folded extraction newer than its prerequisites, loop goes straight to its bench."""
    tree = clean_tree(tmp_path, ROOT / "Makefile")
    folded = tree / "build/extracted/ring_folded.spice"
    folded.parent.mkdir(parents=True)
    folded.write_text("")
    lines = dry_run(tree, "loop")
    assert not any("layout/ring.py" in line for line in lines)
    assert any("signoff sim" in line for line in lines)


def test_missing_prerequisite_is_caught(tmp_path):
    """A loop target without the layout prerequisite fails the check."""
    text = (ROOT / "Makefile").read_text().replace("loop: $(RING_FOLDED)\n", "loop:\n", 1)
    assert "loop:\n" in text
    broken = tmp_path / "broken.mk"
    broken.write_text(text)
    (tmp_path / "tree").mkdir()
    tree = clean_tree(tmp_path / "tree", broken)
    reasons = layout_first(dry_run(tree, "loop"), "signoff sim")
    assert reasons and all("is not run" in reason for reason in reasons)


def test_layout_after_simulation_is_caught():
    lines = ["signoff sim signoff/pll.toml loop", "python3 layout/ring.py build/gds/ring.gds",
             "signoff extract signoff/ring.toml ring -D folded=", "python3 tools/parallel.py a b"]
    assert len(layout_first(lines, "signoff sim")) == 3


def test_no_simulation_is_caught():
    assert layout_first(["python3 layout/ring.py x"], "signoff sim") == ["no command holds 'signoff sim'"]
