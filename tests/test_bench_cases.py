"""Benches rerun on planted copies must stop with an error, not print a figure."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("*.patch"))


def project_copy(target):
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.split()
    for name in files:
        source = ROOT / name
        if source.is_file():
            destination = target / name
            destination.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, destination)


@pytest.mark.parametrize("patch", CASES, ids=[case.stem for case in CASES])
def test_bench_stops_on_planted_case(tmp_path, patch):
    bench = patch.stem.split("_")[0]
    copy = tmp_path / "project"
    project_copy(copy)
    print(f"planting {patch.name} in a copy and running {bench} at tt")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run(["make", "-s", "all"], cwd=copy, check=True, capture_output=True)
    result = subprocess.run(["signoff", "sim", "signoff/keastep.toml", bench, "--corner", "tt"],
                            cwd=copy, capture_output=True, text=True, timeout=900)
    first = result.stdout.splitlines()[0] if result.stdout else ""
    print(first)
    assert first.startswith(f"{bench} tt:"), result.stdout + result.stderr
    assert "error" in first, first
