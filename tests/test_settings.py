import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")


def run_without(command, missing, tmp_path):
    """Run a bench's entry with every signoff setting given except missing."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8",
                "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""})
    (tmp_path / "cells.spice").write_text("* empty\n")
    env.pop(missing, None)
    return subprocess.run([sys.executable] + command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_SEED"])
def test_trimsearch_names_a_missing_setting(tmp_path, missing):
    result = run_without(["benches/trimsearch.py", "--tone-vpp", "0.2"], missing, tmp_path)
    assert result.returncode != 0
    assert missing in result.stderr
    assert not result.stdout.strip()


def test_trimsearch_refuses_a_garbled_seed(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import trimsearch
    from model import BenchError
    for seed, sample in (("", False), ("7", True), ("10000016", True)):
        monkeypatch.setenv("SIGNOFF_SEED", seed)
        assert trimsearch.mismatch_sample() is sample
    monkeypatch.setenv("SIGNOFF_SEED", "tt")
    with pytest.raises(BenchError, match="SIGNOFF_SEED"):
        trimsearch.mismatch_sample()


@pytest.mark.parametrize("arguments", [[], ["--tone-vpp"], ["--tone-vpp", "garbled"], ["--tone-vpp", "200"],
                                       ["--tone-vpp", "0.2", "--pd-pulse", "0.5", "0.5"]])
def test_trimsearch_needs_its_tone(tmp_path, arguments):
    result = run_without(["benches/trimsearch.py"] + arguments, "nothing", tmp_path)
    assert result.returncode != 0
    assert "--tone-vpp" in result.stderr or "--pd-pulse" in result.stderr
    assert not result.stdout.strip()


@pytest.mark.parametrize("bench, missing", [("benches/biasloop.py", name) for name in SETTINGS[:4]]
                         + [("benches/model.py", name) for name in SETTINGS[:3] + ("SIGNOFF_CORNER",)])
def test_bench_names_a_missing_setting(tmp_path, bench, missing):
    result = run_without([bench], missing, tmp_path)
    assert result.returncode != 0
    assert missing in result.stderr
    assert not result.stdout.strip()


def test_post_pd_needs_the_process(tmp_path):
    result = run_without(["measure/post.py", "pd"], "SIGNOFF_PROCESS", tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_PROCESS" in result.stderr


@pytest.mark.parametrize("bench", ["benches/logic.py", "benches/flow.py"])
def test_logic_benches_need_their_folder(tmp_path, bench):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.setdefault("FLOW_HOME", str(tmp_path))
    result = subprocess.run([sys.executable, bench], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert not result.stdout.strip()
