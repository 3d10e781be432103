"""Loop logic tests in Icarus and d_cosim."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "tests" / "cases" / "tb_logic.sv"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so the logic cannot be tested"
    return path


def compile_top(top, sources, output):
    print(f"compiling {top} with iverilog")
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output), *map(str, sources)],
        capture_output=True, text=True, check=False,
    )
    print(result.stdout + result.stderr)
    assert result.returncode == 0, f"iverilog failed on {top}"
    return output


def test_rtl_present():
    names = {path.name for path in RTL}
    for name in ("hatlo_logic.sv", "hatlo_logic_cosim.sv", "pi_filter.sv", "restart.sv", "lock_detect.sv"):
        assert name in names, f"rtl/{name} is missing"


def test_testbench_passes(tmp_path):
    image = compile_top("tb_logic", [*RTL, TESTBENCH], tmp_path / "tb_logic.vvp")

    print("running the logic testbench")
    result = subprocess.run(
        [tool("vvp"), "-n", str(image)], capture_output=True, text=True, check=False, timeout=120,
    )
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "the logic testbench stopped with an error"
    assert "FAIL" not in result.stdout
    summary = [line for line in result.stdout.splitlines() if line.endswith(" failures")]
    assert summary, "the logic testbench gave no summary"
    checks = int(summary[-1].split(":")[1].split()[0])
    assert checks >= 150, f"only {checks} checks ran"
    assert summary[-1].endswith(" 0 failures")


def test_cosim_top_compiles(tmp_path):
    image = compile_top("hatlo_logic_cosim", RTL, tmp_path / "hatlo_logic.vvp")
    assert image.stat().st_size > 0


def cosim_deck(include):
    """Deck that runs the logic in ngspice with a constant word of e = +6."""
    lines = [
        "Loop logic in d_cosim",
        ".param vdd=1.2",
        "vckr ckr 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)",
        "vrst rst_n 0 pwl(0 0 22n 0 22.05n {vdd})",
        "vrestart restart 0 0",
        "vn31 n31 0 {vdd}",
    ]
    for bit in range(5):
        lines.append(f"vpc{bit} preset_coarse_{bit} 0 " + ("{vdd}" if 19 >> bit & 1 else "0"))
    for bit in range(8):
        lines.append(f"vpf{bit} preset_fine_{bit} 0 " + ("{vdd}" if 100 >> bit & 1 else "0"))
    # Set the top 26 bits, so that word_39 to word_32 are exercised
    for bit in range(40):
        lines.append(f"vw{bit} word_{bit} 0 " + ("{vdd}" if bit >= 14 else "0"))
    lines += [
        f".include {include}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "tran 20p 310n",
        "linearize",
        "wrdata cosim.txt " + " ".join(f"v({name})" for name in COSIM_OUTPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COSIM_OUTPUTS = (
    [f"coarse_{bit}" for bit in range(4, -1, -1)]
    + [f"fine_{bit}" for bit in range(7, -1, -1)]
    + ["s", "arm", "lock", "lol", "gear"]
    + [f"e_{bit}" for bit in range(5, -1, -1)]
)


def test_cosim_in_ngspice(tmp_path):
    image_dir = tmp_path / "build" / "cosim"
    image_dir.mkdir(parents=True)
    compile_top("hatlo_logic_cosim", RTL, image_dir / "hatlo_logic.vvp")
    deck = tmp_path / "cosim.cir"
    deck.write_text(cosim_deck(ROOT / "benches" / "logic_cosim.inc"))

    print("running the logic in ngspice through d_cosim")
    result = subprocess.run(
        [tool("ngspice"), "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
        check=False, timeout=300,
    )
    print(result.stdout[-2000:] + result.stderr[-2000:])
    assert result.returncode == 0, "ngspice failed"
    assert "mismatched" not in result.stdout + result.stderr, "d_cosim pin counts differ from the RTL"
    data = np.loadtxt(tmp_path / "cosim.txt")
    time = data[:, 0]
    volts = data[:, 1::2]
    assert volts.shape[1] == len(COSIM_OUTPUTS)

    # Decode the outputs at a few times
    def sample(when):
        row = volts[np.searchsorted(time, when)]
        assert np.all((row < 0.1) | (row > 1.1)), f"an output is not at a logic level at {when}"
        level = dict(zip(COSIM_OUTPUTS, (row > 0.6).astype(int)))
        code = lambda prefix, width: sum(level[f"{prefix}_{bit}"] << bit for bit in range(width))
        error = code("e", 6)
        values = {
            "coarse": code("coarse", 5), "fine": code("fine", 8), "e": error - 64 * (error >= 32),
            "s": level["s"], "arm": level["arm"], "gear": level["gear"], "lock": level["lock"],
        }
        return {name: int(value) for name, value in values.items()}

    # First update at 52 ns, gear change after the 24th at 236 ns
    expected = {
        1e-9: {"coarse": 19, "fine": 100, "arm": 1, "gear": 0},
        30e-9: {"fine": 100, "arm": 0},
        51e-9: {"fine": 100},
        53e-9: {"fine": 130, "gear": 0},
        235e-9: {"fine": 134, "gear": 0},
        245e-9: {"fine": 134, "gear": 1},
        309e-9: {"coarse": 19, "fine": 136, "e": 6, "s": 1, "lock": 0},
    }
    for when, values in expected.items():
        got = sample(when)
        print(f"t = {when * 1e9:.0f} ns: {got}")
        for name, value in values.items():
            assert got[name] == value, f"{name} at {when * 1e9:.0f} ns is {got[name]}, want {value}"
