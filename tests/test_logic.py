import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, flags=re.M)}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    subprocess.run(["bash", str(ROOT / "rtl" / "build.sh"), str(folder)], check=True, capture_output=True)
    return folder


def test_rtl_self_check(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "tb" / "run_logic.sh")], capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr[-2000:]
    found = figures(done.stdout)
    assert found["conversions"] > 1000
    assert found["failures"] == 0
    assert found["unknowns"] == 0


def test_netlist_self_check(build):
    done = subprocess.run(["bash", str(ROOT / "tb" / "run_gates.sh"), str(build)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    found = figures(done.stdout)
    assert found["conversions"] > 100
    assert found["failures"] == 0
    assert found["unknowns"] == 0


def test_cosim_smoke(build):
    done = subprocess.run([sys.executable, str(ROOT / "tb" / "cosim_smoke.py"), "--build", str(build)],
                          capture_output=True, text=True)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    assert figures(done.stdout)["failures"] == 0


def test_build_refuses_a_mismatched_clock_wire(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "rtl" / "build.sh"), str(tmp_path)], capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "K_EDGE": "2", "TMPDIR": "/tmp"})
    assert done.returncode != 0
    assert "ctrl_clock_wire" in done.stderr


# logic bench around the model
CASES = ROOT / "tests" / "cases"
PATH_ONLY = {"PATH": "/usr/local/bin:/usr/bin:/bin"}


def run_bench(root, work, *arguments):
    return subprocess.run(["bash", str(root / "tb" / "run_bench.sh"), *map(str, arguments)], capture_output=True,
                          text=True, cwd=root, env={**PATH_ONLY, "SIGNOFF_DIR": str(work)})


def run_model_codes(tmp_path, params, temp):
    binary = tmp_path / "model_codes.vvp"
    if not binary.exists():
        sources = ["rtl/clock_cells.sv", "rtl/tsense_ctrl.sv", "model/tsense_model.sv", "model/model_codes.sv"]
        subprocess.run(["iverilog", "-g2012", "-s", "model_codes", "-o", str(binary), *sources], cwd=ROOT,
                       check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+temp={temp}", "+frames=2"],
                          capture_output=True, text=True)


def test_logic_bench_clean(tmp_path):
    done = run_bench(ROOT, tmp_path, CASES / "logic_even.params")
    assert done.returncode == 0, done.stderr[-2000:]
    assert figures(done.stdout) == {"failures": 0, "unknowns": 0}
    assert len(done.stdout.splitlines()) == 2
    detail = figures((tmp_path / "logic_tb.log").read_text())
    assert detail["conversions"] > 2000
    assert detail["overflows"] > 100
    for case in ["primes", "first_valids", "held_reads", "short_enables", "primes_cut"]:
        assert detail[case] > 0, case
    assert figures((tmp_path / "reset_tb.log").read_text())["samples"] > 1000


def test_logic_bench_missing_params(tmp_path):
    done = run_bench(ROOT, tmp_path, tmp_path / "absent.params")
    assert done.returncode != 0
    assert "absent.params is missing" in done.stderr
    assert "failures" not in done.stdout


@pytest.mark.parametrize("change", [("width_5 1.3333334", "width_5 1.34"), ("lag_c1 0.002", "lag_c1 0.002x"),
                                    ("delay_c3 0\n", "")])
def test_logic_bench_bad_params(tmp_path, change):
    params = tmp_path / "bad.params"
    text = (CASES / "logic_even.params").read_text()
    assert change[0] in text
    params.write_text(text.replace(*change))
    done = run_bench(ROOT, tmp_path, params)
    assert done.returncode != 0
    assert "tsense_model" in (tmp_path / "logic_tb.log").read_text()
    assert "logic_tb exited" in done.stderr


def test_logic_bench_catches_planted_fault(tmp_path):
    copy = tmp_path / "project"
    for folder in ["rtl", "model", "tb", "tests/cases", "tests/faults"]:
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-i", str(copy / "tests/faults/decode_b_offset.patch")], cwd=copy, check=True,
                   capture_output=True)
    done = run_bench(copy, tmp_path / "run", CASES / "logic_even.params")
    assert done.returncode == 0, done.stderr[-2000:]
    assert figures(done.stdout)["failures"] > 0


def cubic_from(params, name, temp):
    return sum(params[f"{name}_c{power}"] * temp ** power for power in range(4))


@pytest.mark.parametrize("temp", [-20, 27.5, 100])
def test_model_codes_track_interval(tmp_path, temp):
    done = run_model_codes(tmp_path, CASES / "logic_even.params", temp)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-2] == "model done"
    found = [re.fullmatch(r"model temp=(\S+) frame=(\d+) code=(\d+) ovf=([01]) tm_ns=(\S+)", line)
             for line in lines[:-2]]
    assert len(found) == 2 and all(found)
    assert [int(match[2]) for match in found] == [1, 2]

    # frame 1 follows the priming frames, so it takes the later-conversion delay
    lines = (CASES / "logic_even.params").read_text().splitlines()
    params = {name: float(value) for name, value in (line.split() for line in lines if line.strip() and line[0] != "#")}
    later_tm_ns = cubic_from(params, "delay", temp) - cubic_from(params, "lag", temp)
    for match in found:
        tm_ns = float(match[5])
        assert match[4] == "0"
        assert int(match[3]) == int(tm_ns // (8 / 6))
        assert tm_ns == pytest.approx(later_tm_ns, abs=1e-5)


# Faults in the priming and the result hold, each planted in a copy of the RTL. A short lag
# sweep keeps the runs quick, and the unchanged RTL must pass the same run.
PRIMING_FAULTS = {
    "none": ("", ""),
    "valid in priming frames": ("else valid <= load & report;", "else valid <= load;"),
    "code cleared with en": ("always_ff @(posedge output_clock or negedge rst_n)\n    if (!rst_n) begin",
                             "always_ff @(posedge output_clock or negedge run)\n    if (!run) begin"),
    "code loaded as en stops the frame": ("assign load = count == 8'(LOAD) && run_next;",
                                          "assign load = count == 8'(LOAD);"),
}


@pytest.mark.parametrize("fault", list(PRIMING_FAULTS))
def test_logic_bench_catches_priming_faults(tmp_path, fault):
    old, new = PRIMING_FAULTS[fault]
    rtl = (ROOT / "rtl" / "tsense_ctrl.sv").read_text()
    assert old in rtl
    (tmp_path / "tsense_ctrl.sv").write_text(rtl.replace(old, new) if old else rtl)
    binary = tmp_path / "logic_tb.vvp"
    sources = [ROOT / "rtl" / "clock_cells.sv", tmp_path / "tsense_ctrl.sv", ROOT / "model" / "tsense_model.sv",
               ROOT / "tb" / "logic_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", "logic_tb", "-o", str(binary),
                    *map(str, sources)], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={CASES / 'logic_even.params'}", "+steps=3"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    found = figures(done.stdout)
    assert found["unknowns"] == 0
    if fault == "none":
        assert found["failures"] == 0, done.stdout[-2000:]
    else:
        assert found["failures"] > 0


def test_model_codes_refuse_missing_params(tmp_path):
    done = run_model_codes(tmp_path, tmp_path / "absent.params", 27)
    assert done.returncode != 0
    assert "can't open parameter file" in done.stdout + done.stderr


def test_logic_bench_build_failure(tmp_path):
    copy = tmp_path / "project"
    for folder in ["rtl", "model", "tb", "tests/cases"]:
        shutil.copytree(ROOT / folder, copy / folder)
    with open(copy / "model" / "tsense_model.sv", "a") as model:
        model.write("module broken (\n")
    done = run_bench(copy, tmp_path / "run", CASES / "logic_even.params")
    assert done.returncode != 0
    assert "building logic_tb failed" in done.stderr
    assert "failures" not in done.stdout
