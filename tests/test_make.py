"""Prerequisites of the README's make targets, from dry runs in a fresh login's environment."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [path for path in sorted((ROOT / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]
CONFIGS.append(ROOT / "benches" / "bank16.toml")

# targets that the README names, and whether they call signoff
TARGETS = {"refresh": True, "check": True, "bank16": True, "flow": False, "pictures": False, "datasheet": False}


def fresh_environment(home):
    """Only PATH, PDK_ROOT and an empty HOME, as in a fresh login."""
    environment = {"PATH": os.environ["PATH"], "HOME": str(home)}
    if "PDK_ROOT" in os.environ:
        environment["PDK_ROOT"] = os.environ["PDK_ROOT"]
    return environment


def make(home, *arguments):
    print(f"make {' '.join(arguments)}", flush=True)
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *arguments],
                            env=fresh_environment(home), capture_output=True, text=True, timeout=60, check=False)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def dry_run(home, target):
    return make(home, "-n", "-B", target)


def drawn_layouts():
    """Every GDS that a configuration simulates or checks."""
    paths = set()
    for config in CONFIGS:
        settings = tomllib.loads(config.read_text())
        library = settings.get("library", {})
        if "layout" in library:
            paths.update(library["layout"].format(cell=cell) for cell in library["cells"])
        paths.update(cell["layout"] for cell in settings.get("cell", []) if "layout" in cell)
    return sorted(paths)


def first(lines, pattern):
    for index, line in enumerate(lines):
        if re.search(pattern, line):
            return index
    return None


def test_configurations_draw_their_blocks():
    layouts = drawn_layouts()
    assert layouts, "no configuration names a layout"
    blocks = re.search(r"^BLOCKS = \{(.*)\}$", (ROOT / "layout" / "draw.py").read_text(), re.MULTILINE)
    assert blocks, "layout/draw.py has no BLOCKS table"
    for path in layouts:
        assert Path(path).parent == Path("build/gds"), path
        assert f'"{Path(path).stem}":' in blocks.group(1), f"layout/draw.py does not draw {path}"


@pytest.mark.parametrize("target", [name for name, calls in TARGETS.items() if calls])
def test_signoff_targets_build_what_the_benches_read(tmp_path, target):
    lines = dry_run(tmp_path, target)
    signoff = first(lines, r"\bsignoff (sim|run)\b")
    assert signoff is not None, f"make {target} calls no signoff"
    for prerequisite in (r"^\S+ layout/draw\.py build/gds$", r"iverilog .*-o build/rtl/sequencer\.vvp",
                         r"iverilog .*-o build/rtl/sequencer16\.vvp", r"python3 -m venv build/venv"):
        index = first(lines, prerequisite)
        assert index is not None and index < signoff, f"make {target} runs signoff without {prerequisite}"


def test_pictures_draw_the_layouts_first(tmp_path):
    lines = dry_run(tmp_path, "pictures")
    layout = first(lines, r"^\S+ layout/draw\.py build/gds$")
    pictures = first(lines, r"klayout .*layout/picture\.py")
    assert layout is not None and pictures is not None and layout < pictures


def test_datasheet_and_flow_build_their_environment(tmp_path):
    for target, command in (("datasheet", r"-m isolevelstore\.datasheet build/signoff/isolevelstore/spec doc"),
                            ("flow", r"-m isolevelstore\.flow$")):
        lines = dry_run(tmp_path, target)
        venv = first(lines, r"python3 -m venv build/venv")
        run = first(lines, command)
        assert venv is not None and run is not None and venv < run, target


def test_recipes_see_the_tool_locations(tmp_path):
    lines = make(tmp_path, "-s", "--eval", "probe-environment: ; @printenv FLOW_HOME PYTHON_EXE", "probe-environment")
    assert len(lines) == 2
    for value in lines:
        assert Path(value).is_absolute(), value
