"""The main job from a clean tree: `make -n` lists the drawn core's build before the run."""
import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def clean_copy(dest):
    """The committed files alone, as a fresh clone holds them."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                           capture_output=True).stdout.decode().split("\0")
    files = [f for f in files if f]
    assert "Makefile" in files
    for f in files:
        os.makedirs(os.path.join(dest, os.path.dirname(f)), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, f), os.path.join(dest, f))


def test_main_job_builds_what_it_needs(tmp_path):
    clean_copy(str(tmp_path))
    assert not os.path.exists(tmp_path / "build")
    out = subprocess.run(["make", "-n"], cwd=tmp_path, check=True, capture_output=True,
                         text=True).stdout.splitlines()
    sim = [k for k, line in enumerate(out) if "sim signoff/fanrise.toml conversion" in line]
    assert len(sim) == 1
    for cell in ("fr_ota1", "fr_int1"):
        built = [k for k, line in enumerate(out) if line.startswith("magic") and
                 f"layout/{cell}.tcl" in line]
        assert len(built) == 1 and built[0] < sim[0], f"{cell} is not built before the run"
