import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# benches/dev, written as one path or joined from parts ("benches" / "dev")
DEV = re.compile(r"""benches["']?\s*[/,]\s*["']?dev\b""")
BENCH_PATH = re.compile(r"benches/[\w./-]*\w")


def without_comments(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))


def bench_commands():
    """Every command, deck and post script of the configurations' benches, with its file."""
    found = []
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        config = tomllib.loads(path.read_text())
        for bench in config.get("bench", []):
            found += [(path, bench[key]) for key in ("command", "deck", "post") if key in bench]
    return found


# SCRIPTS THAT ROWS AND FIGURES RUN

def scripts():
    files = sorted((ROOT / "tq").rglob("*.py")) + sorted((ROOT / "mk").glob("*.mk")) + [ROOT / "Makefile"]
    files += [path for path in sorted((ROOT / "benches").rglob("*")) if path.is_file() and "dev" not in
              path.relative_to(ROOT / "benches").parts]
    return files


def test_scripts_found():
    names = {path.relative_to(ROOT).as_posix() for path in scripts()}
    assert {"Makefile", "mk/crossings.mk", "mk/cosim.mk", "tq/settlebench.py", "benches/run"} <= names
    assert any(key.name == "tumblequad.toml" for key, _ in bench_commands())


@pytest.mark.parametrize("path", scripts(), ids=lambda path: path.relative_to(ROOT).as_posix())
def test_script_reads_no_dev_deck(path):
    text = path.read_text(errors="replace")
    if path.suffix == ".mk" or path.name == "Makefile":
        text = without_comments(text)
    hits = [line.strip() for line in text.splitlines() if DEV.search(line)]
    assert not hits, f"{path.relative_to(ROOT)} reads benches/dev: {hits[:3]}"


def test_configuration_reads_no_dev_deck():
    hits = [f"{path.name}: {value}" for path, value in bench_commands() if DEV.search(value)]
    assert not hits, f"benches read benches/dev: {hits}"


def test_datasheet_cites_no_dev_deck():
    hits = [line for line in (ROOT / "doc/datasheet.md").read_text().splitlines() if DEV.search(line)]
    assert not hits, f"the datasheet cites benches/dev: {hits[:3]}"


# PATHS THAT EXIST

def named_paths():
    files = scripts() + [ROOT / "doc/datasheet.md", ROOT / "signoff/pending", ROOT / "README.md"]
    found = set()
    for path in files:
        found |= {(path.relative_to(ROOT).as_posix(), name) for name in BENCH_PATH.findall(path.read_text(errors="replace"))}
    found |= {(path.name, name) for path, value in bench_commands() for name in BENCH_PATH.findall(value)}
    return sorted(found)


def exists(name):
    # A name may be the fixed start of a path made in code (benches/model_ + a block)
    return (ROOT / name).exists() or any((ROOT / name).parent.glob((ROOT / name).name + "*"))


@pytest.mark.parametrize("where, name", named_paths(), ids=lambda item: str(item))
def test_named_bench_path_exists(where, name):
    assert exists(name), f"{where} names {name}, which is not in the tree"


def test_path_check_catches_a_missing_deck():
    assert exists("benches/pfd_reset.sp") and exists("benches/model_")
    assert not exists("benches/no_such_deck.sp")


def test_dev_pattern():
    for text in ['"benches/dev/mmd_seq.sp"', 'ROOT / "benches" / "dev" / "x.sp"', "benches/dev/run x.sp",
                 "$ROOT/benches/dev/lf_values.sp"]:
        assert DEV.search(text), text
    for text in ["benches/pfd_reset.sp", "benches/devices.sp", "benches/behav/blocks.spice"]:
        assert not DEV.search(text), text
