"""The real-number model's timing rules in Icarus (model/tb_model_rules.sv): X on Q and a
message for every violation that the macro states."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_model_rules(tmp_path):
    sources = [os.path.join(ROOT, "model", name) for name in ("sram_model.sv", "tb_model_rules.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "rules")] + sources,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "rules")], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    out = ran.stdout
    print(out)
    assert "model_rule_failures = 0" in out
    assert "FAIL" not in out
    assert out.count("tb_model_rules: pass") == 42
    for message in ("2 needed", "under the minimum", "while that access still runs; dropped",
                    "under its 40.0 ns cycle", "under the 5.5 ns set-up",
                    "changed while CLK was high", "after 1 idle edges", "at 1.200 V",
                    "access in sleep", "under the 200.0 ns wake-up", "SLEEP rose 5.000 ns",
                    "cut off by SLEEP"):
        assert message in out, message
