"""Loop logic tests in Icarus and d_cosim."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"
SUMMARY = re.compile(r"^(\w+) testbench: (\d+) checks, (\d+) failures$")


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


def run_testbench(tmp_path, top, minimum_checks):
    image = compile_top(top, [*RTL, CASES / f"{top}.sv"], tmp_path / f"{top}.vvp")
    print(f"running {top}")
    result = subprocess.run(
        [tool("vvp"), "-n", str(image)], capture_output=True, text=True, check=False, timeout=300,
    )
    print(result.stdout + result.stderr)
    assert result.returncode == 0, f"{top} stopped with an error"
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]
    assert not failed, f"{top} reported {len(failed)} failed checks"
    summaries = [SUMMARY.match(line) for line in result.stdout.splitlines()]
    summaries = [found for found in summaries if found]
    assert len(summaries) == 1, f"{top} gave no single summary line"
    checks, failures = int(summaries[0].group(2)), int(summaries[0].group(3))
    assert checks >= minimum_checks, f"only {checks} checks ran in {top}"
    assert failures == 0


def test_rtl_present():
    names = {path.name for path in RTL}
    for name in ("hatlo_logic.sv", "hatlo_logic_cosim.sv", "sequencer.sv", "pi_filter.sv",
                 "lock_detect.sv", "band_count.sv", "band_decode.sv", "calibration.sv",
                 "serial_divider.sv", "watchdog.sv", "registers.sv", "dither.sv"):
        assert name in names, f"rtl/{name} is missing"


def test_blocks(tmp_path):
    """PI gains and gear change, band count decode and window, calibration arithmetic."""
    run_testbench(tmp_path, "tb_units", 400)


def test_sequence(tmp_path):
    """Preset path, registers, band search, state exits, overrides, watchdog and HOLD."""
    run_testbench(tmp_path, "tb_logic", 150)


def test_cosim_top_compiles(tmp_path):
    image = compile_top("hatlo_logic_cosim", RTL, tmp_path / "hatlo_logic.vvp")
    assert image.stat().st_size > 0


INPUTS = [("rst_n", 1), ("ckr", 1), ("refr", 1), ("div", 1), ("ring", 8), ("wdclk", 1),
          ("amp_ok", 1), ("word", 40), ("strap_n31", 1), ("preset_en", 1), ("preset_coarse", 5),
          ("preset_fine", 8), ("preset_scale", 10), ("pclk", 1), ("psel", 1), ("penable", 1), ("pwrite", 1),
          ("paddr", 4), ("pwdata", 16)]
OUTPUTS = [("prdata", 16), ("coarse", 5), ("fine", 8), ("s", 1), ("arm", 1), ("lock", 1),
           ("lol", 1), ("lor", 1), ("cal_fail", 1), ("state", 3), ("gear", 1), ("e", 6), ("dither", 3)]


def pins(ports):
    names = []
    for name, width in ports:
        names += [name] if width == 1 else [f"{name}_{bit}" for bit in range(width - 1, -1, -1)]
    return names


def test_cosim_pins_match_wrapper():
    """The fragment's pin lists follow the wrapper's ports, inputs then outputs, MSB first."""
    wrapper = (ROOT / "rtl" / "hatlo_logic_cosim.sv").read_text()
    declared = re.findall(r"^\s*(input|output)\s+logic\s*(?:signed\s*)?(?:\[(\d+):(\d+)\])?\s*(\w+)",
                          wrapper, re.MULTILINE)
    assert declared, "no ports found in hatlo_logic_cosim"
    wrapper_pins = {"input": [], "output": []}
    for direction, high, low, name in declared:
        if high:
            wrapper_pins[direction] += [f"{name}_{bit}" for bit in range(int(high), int(low) - 1, -1)]
        else:
            wrapper_pins[direction].append(name)
    word = [f"word_{bit}" for bit in range(39, -1, -1)]
    expected_inputs = [pin for pin in pins(INPUTS)]
    split = [pin.replace("word_upper", "word").replace("word_lower", "word") for pin in wrapper_pins["input"]]
    assert split == expected_inputs, "the wrapper's inputs differ from the contract's order"
    assert wrapper_pins["output"] == pins(OUTPUTS)
    assert word == [pin for pin in expected_inputs if pin.startswith("word_")]

    text = (ROOT / "benches" / "logic_cosim.inc").read_text()
    blocks = re.findall(r"^a\w+\s*\[(.*?)\]\s*\[(.*?)\]\s*(\w+)", text, re.MULTILINE | re.DOTALL)
    assert len(blocks) == 3, "logic_cosim.inc should hold the input bridge, the model and the output bridge"
    lists = {model: (first.replace("+", " ").split(), second.replace("+", " ").split())
             for first, second, model in blocks}
    assert lists["logic_adc"][0] == expected_inputs
    assert lists["logic_model"][0] == ["logic_in_" + pin for pin in expected_inputs]
    assert lists["logic_model"][1] == ["logic_out_" + pin for pin in pins(OUTPUTS)]
    assert lists["logic_dac"][1] == pins(OUTPUTS)


def cosim_deck(include):
    """Deck that runs the logic in ngspice from the presets with a constant word of e = +6."""
    levels = {"strap_n31": 1, "preset_en": 1, "amp_ok": 1}
    for bit in range(5):
        levels[f"preset_coarse_{bit}"] = 19 >> bit & 1
    for bit in range(8):
        levels[f"preset_fine_{bit}"] = 100 >> bit & 1
        levels[f"ring_{bit}"] = 1
    for bit in range(10):
        levels[f"preset_scale_{bit}"] = 256 >> bit & 1
    # Set the top 26 bits, so that word_39 to word_32 are exercised
    for bit in range(40):
        levels[f"word_{bit}"] = int(bit >= 14)
    lines = [
        "Loop logic in d_cosim",
        ".param vdd=1.2",
        "vckr ckr 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)",
        "vrefr refr 0 pulse(0 {vdd} 2.575n 50p 50p 3.95n 8n)",
        "vwdclk wdclk 0 pulse(0 {vdd} 1n 50p 50p 4.175n 8.45n)",
        "vrst rst_n 0 pwl(0 0 22n 0 22.05n {vdd})",
    ]
    for pin in pins(INPUTS):
        if pin not in ("ckr", "refr", "wdclk", "rst_n"):
            lines.append(f"v{pin} {pin} 0 " + ("{vdd}" if levels.get(pin, 0) else "0"))
    lines += [
        f".include {include}",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "tran 20p 310n",
        "linearize",
        "wrdata cosim.txt " + " ".join(f"v({name})" for name in pins(OUTPUTS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
    outputs = pins(OUTPUTS)
    assert volts.shape[1] == len(outputs)

    # Decode the outputs at a few times
    def sample(when):
        row = volts[np.searchsorted(time, when)]
        assert np.all((row < 0.1) | (row > 1.1)), f"an output is not at a logic level at {when}"
        level = dict(zip(outputs, (row > 0.6).astype(int)))
        code = lambda prefix, width: sum(level[f"{prefix}_{bit}"] << bit for bit in range(width))
        error = code("e", 6)
        values = {
            "coarse": code("coarse", 5), "fine": code("fine", 8), "e": error - 64 * (error >= 32),
            "state": code("state", 3), "prdata": code("prdata", 16), "s": level["s"],
            "arm": level["arm"], "gear": level["gear"], "lock": level["lock"], "lor": level["lor"],
            "cal_fail": level["cal_fail"],
        }
        return {name: int(value) for name, value in values.items()}

    # The first CKR edge after the release drops arm at 28 ns, two words are
    # discarded, and the first update comes at 52 ns. Gear 0 adds 0.75 a
    # cycle at e = +6, and the change after the 24th update at 236 ns moves
    # 15 steps into the integrator.
    expected = {
        1e-9: {"coarse": 19, "fine": 100, "arm": 1, "gear": 0, "state": 4, "prdata": 0, "lor": 0},
        30e-9: {"fine": 100, "arm": 0, "state": 4},
        51e-9: {"fine": 100},
        53e-9: {"fine": 130, "gear": 0},
        235e-9: {"fine": 146, "gear": 0},
        245e-9: {"fine": 148, "gear": 1},
        309e-9: {"coarse": 19, "fine": 149, "e": 6, "s": 1, "lock": 0, "lor": 0, "cal_fail": 0,
                 "state": 4, "prdata": 0},
    }
    for when, values in expected.items():
        got = sample(when)
        print(f"t = {when * 1e9:.0f} ns: {got}")
        for name, value in values.items():
            assert got[name] == value, f"{name} at {when * 1e9:.0f} ns is {got[name]}, want {value}"
