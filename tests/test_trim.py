import shutil
import subprocess
from pathlib import Path

import pytest

from doors import trim

ROOT = Path(__file__).resolve().parents[1]


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_each_process(tmp_path):
    table = write(tmp_path / "codes.csv", "# generated\nprocess,code,rl_db\ntt,2,-15\nss,1,-14\nff,3,-16\n")
    assert trim.read_table(table) == {"tt": 2, "ss": 1, "ff": 3}


@pytest.mark.parametrize("text", [
    "process,code,rl_db\ntt,2,-15\nss,1,-14\n",              # a process missing
    "process,code,rl_db\ntt,2,-15\nss,x,-14\nff,3,-16\n",    # garbled code
    "process,code,rl_db\ntt,7,-15\nss,1,-14\nff,3,-16\n",    # no such code
    "process,code,rl_db\ntt,2,-15\ntt,1,-14\nff,3,-16\n",    # repeated process
    "",
])
def test_bad_table_fails(tmp_path, text):
    with pytest.raises(trim.TrimTableError):
        trim.read_table(write(tmp_path / "codes.csv", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TrimTableError, match="missing"):
        trim.read_table(tmp_path / "codes.csv")


def test_stale_code_fails_and_fresh_code_passes():
    worst = {0: -12.0, 1: -15.5, 2: -14.0, 3: -11.0}
    trim.check_table("tt", 1, 1, worst)
    with pytest.raises(trim.TrimTableError, match="stale for tt: it holds code 2"):
        trim.check_table("tt", 2, 1, worst)


def test_parse_run_takes_the_printed_code():
    line = "trim tt: trim_rl_code0_db=-14.1, trim_code=1, trim_rl_db=-15.2\n"
    assert trim.parse_run(line) == (1, -15.2)
    with pytest.raises(trim.TrimTableError):
        trim.parse_run("trim tt: the command of bench trim exited with 1\n")


def test_stale_table_fails_the_sparam_bench(tmp_path):
    """The bench itself, on a copy of the project whose table holds a wrong code for tt."""
    for folder in ("blocks", "benches", "doors", "layout", "signoff", "trim", "build/gds", "build/extracted",
                   "build/model"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    good = trim.read_table(ROOT / "trim/codes.csv")
    stale = dict(good, tt=(good["tt"] + 2) % 4)
    trim.write_table({process: (code, 0.0) for process, code in stale.items()},
                     tmp_path / "trim/codes.csv", tree="a test copy")
    done = subprocess.run(["signoff", "sim", "signoff/doors.toml", "sparam", "--corner", "tt",
                           "--samples", "0", "--out", str(tmp_path / "out")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=900)
    said = done.stdout + done.stderr
    assert "trim table is stale for tt" in said, said[-2000:]
    assert "il_db=" not in said


def test_sparam_decks_put_a_50_ohm_port_on_each_product_port():
    from doors import product, sparam

    switch = product.load(product.ROOT / "benches" / "products" / "doors_sp4t.toml")
    freq = sparam.sweep()
    lines = sparam.deck(switch, "h.spice", "c.spice", freq, "rf2", 1).splitlines()
    assert [line for line in lines if "portnum" in line] == [
        f"vp{index} {port} 0 dc 0 ac 1 portnum {index} z0 50" for index, port in enumerate(switch.ports, 1)]
    assert "sp lin 57 2.000000e+10 3.400000e+10" in lines
    reference = sparam.ac_deck(switch, "h.spice", "c.spice", freq, "rf2", 1).splitlines()
    assert sum(line.startswith("ac lin 57") for line in reference) == len(switch.ports)
    with pytest.raises(ValueError, match="linear"):
        sparam.deck(switch, "h.spice", "c.spice", freq ** 1.01, "rf2", 1)
