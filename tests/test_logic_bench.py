import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

BENCH = """FAIL code 2, boundary below, code: code 000001 after edge 55, expected 000010
FAIL code 5, comparator window, spacing: code 010000 after edge 25, expected 110000
FAIL en falls after edge 22, reset: 1 ns after en fell: code 100001 pd 1 cal 0 drive 0 done 0
cases = 163
failures = 3
rtl/cal_sar_tb.sv:331: $finish called at 9962500000 (1ps)
"""

RESET = """unknown done: x
unknown_outputs = 1
rtl/cal_sar_reset_tb.sv:54: $finish called at 3750000 (1ps)
"""


# parsing

def test_known_outputs():
    assert logic_bench.read_bench(BENCH) == 3
    assert logic_bench.read_reset(RESET) == 1


def test_missing_line_fails():
    with pytest.raises(BenchError, match="no 'failures"):
        logic_bench.read_bench(BENCH.replace("failures = 3\n", ""))
    with pytest.raises(BenchError, match="no 'unknown_outputs"):
        logic_bench.read_reset("")


@pytest.mark.parametrize("value", ["x", "3.0", "-1", "3 checks", ""])
def test_garbled_number_fails(value):
    with pytest.raises(BenchError, match="not a count"):
        logic_bench.read_bench(BENCH.replace("failures = 3", f"failures = {value}"))


def test_result_must_be_last_and_alone():
    with pytest.raises(BenchError, match="not the last"):
        logic_bench.read_bench(BENCH + "seed = 1\n")
    with pytest.raises(BenchError, match="printed 2 times"):
        logic_bench.read_bench(BENCH + "failures = 0\n")


def test_a_bench_with_no_case_fails():
    with pytest.raises(BenchError, match="no case"):
        logic_bench.read_bench(BENCH.replace("cases = 163", "cases = 0"))


# Icarus

def write(path, text):
    path.write_text(text)
    return str(path)


def test_a_run_returns_its_count(tmp_path):
    source = write(tmp_path / "t.sv", 'module t; initial begin $display("cases = 1"); $display("failures = 2"); end endmodule\n')
    assert logic_bench.read_bench(logic_bench.simulate("t", [source], str(tmp_path))) == 2


def test_compile_error_fails(tmp_path):
    source = write(tmp_path / "t.sv", "module t; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(BenchError, match="iverilog on t exited"):
        logic_bench.simulate("t", [source], str(tmp_path))


def test_crash_fails(tmp_path):
    source = write(tmp_path / "t.sv", 'module t; initial begin $display("failures = 0"); $fatal(1, "stop"); end endmodule\n')
    with pytest.raises(BenchError, match="vvp on t exited"):
        logic_bench.simulate("t", [source], str(tmp_path))
