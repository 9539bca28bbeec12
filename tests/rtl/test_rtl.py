import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build"
BENCH = ROOT / "bench" / "logic"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+.\deE]+)\s*$", re.MULTILINE)

INPUTS = ["s%d" % i for i in range(8)] + ["k%d" % i for i in range(6)] + ["j%d" % i for i in range(6)]
OUTPUTS = (["b%d" % i for i in range(7)] + ["n%d" % i for i in range(5)] + ["ndiv%d" % i for i in range(4)]
           + ["hold", "pfd_en", "div_rst", "pd", "lock", "lol", "cal_fail"])

DECK = """ruban_ctrl through d_cosim
vclk clk_ref 0 pulse(0 1.2 10n 0.1n 0.1n 9.9n 20n)
vrst rst_n 0 pwl(0 0 45n 0 45.1n 1.2)
vlow low 0 0
abridge [clk_ref rst_n low] [dclk drst dlow] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
acontrol [dclk drst {inputs}]
+ [{digital}] controller
.model controller d_cosim simulation="ivlng" delay=200p
+ sim_args=["../../rtl/ruban_ctrl_cosim.vvp" {plusargs}]
aout [{digital}]
+ [{outputs}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)
.tran 0.5n 1u
.control
run
{measures}
meas tran pd_fall when v(pd)=0.6 fall=1
meas tran release when v(div_rst)=0.6 fall=1
.endc
.end
"""


def run(command, **options):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **options)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


def cosim(name, plusargs):
    require("ngspice")
    run(["make", "rtl"])
    folder = BUILD / "sim" / f"rtl-cosim-{name}"
    folder.mkdir(parents=True, exist_ok=True)
    measures = "\n".join(f"meas tran {node}_end find v({node}) at=990n" for node in OUTPUTS)
    deck = DECK.format(
        inputs=" ".join(["dlow"] * len(INPUTS)),
        digital=" ".join("d" + node for node in OUTPUTS),
        outputs=" ".join(OUTPUTS),
        plusargs=" ".join(f'"{argument}"' for argument in plusargs),
        measures=measures,
    )
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "mismatched" not in log, log
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    levels = {}
    for node in OUTPUTS:
        value = figures[f"{node}_end"]
        assert value < 0.1 or value > 1.1, f"{node} at {value} V"
        levels[node] = int(value > 0.6)
    return levels, figures


def bits(levels, name, width):
    return sum(levels[f"{name}{i}"] << i for i in range(width))


def code(levels):
    band = 7 - sum(levels[f"b{i}"] for i in range(7))
    return 32 * band + bits(levels, "n", 5)


def test_testbench():
    require("iverilog")
    (BUILD / "rtl").mkdir(parents=True, exist_ok=True)
    program = BUILD / "rtl" / "tb_ruban_ctrl.vvp"
    run(["iverilog", "-g2012", "-I", str(BENCH), "-o", str(program), "-s", "tb_ruban_ctrl",
         str(BENCH / "ring_sampler.sv"), "tests/rtl/tb_ruban_ctrl.sv", *map(str, RTL)])
    log = run(["vvp", "-n", str(program)], timeout=600)
    print(log)
    assert "FAIL" not in log
    assert "failures = 0" in log
    assert len(re.findall(r"^case ", log, re.MULTILINE)) == 30


def test_synthesis():
    require("yosys")
    for path in RTL:
        text = path.read_text()
        assert not re.search(r"\binitial\b", text), f"initial block in {path.name}"
        assert not re.search(r"#\s*[\d(]", text), f"delay in {path.name}"
    log = run(["yosys", "-p", "read_slang rtl/*.sv; synth -top ruban_ctrl; "
               "select -assert-none t:$_DLATCH* t:$_SR* t:$dlatch* t:$sr t:$adlatch"])
    assert "Found and reported 0 problems" in log


def test_cosim_divide():
    levels, _ = cosim("divide", ["+ndiv=12"])
    assert bits(levels, "ndiv", 4) == 12
    assert code(levels) == 128
    assert (levels["pd"], levels["hold"], levels["pfd_en"], levels["div_rst"]) == (0, 1, 0, 1)


def test_cosim_preset():
    levels, figures = cosim("preset", ["+ndiv=10", "+preset=150", "+bias_wait=2", "+ring_wait=2"])
    assert bits(levels, "ndiv", 4) == 10
    assert code(levels) == 150
    assert (levels["pd"], levels["hold"], levels["pfd_en"], levels["div_rst"]) == (0, 0, 1, 0)
    assert not levels["cal_fail"]
    late = (figures["release"] - 10.05e-9) % 20e-9
    assert late < 0.5e-9, f"div_rst fell {late * 1e9:.2f} ns after the reference edge"
