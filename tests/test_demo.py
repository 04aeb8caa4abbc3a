import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from demo import gen
from demo.tb import run as bench

CYCLES = 205

# leaves: depth, TH33X1 count, TH22X1 count
TREES = {1: (0, 0, 0), 2: (1, 0, 1), 3: (1, 1, 0), 4: (2, 1, 1), 5: (2, 1, 2), 6: (2, 2, 1), 7: (2, 3, 0),
         9: (2, 4, 0), 10: (3, 4, 1)}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("block") / "adder.v"
    assert gen.main(["--bits", "4", "--output", str(path)]) == 0
    return path


def planted(netlist, tmp_path, old, new):
    text = netlist.read_text()
    assert text.count(old) == 1
    path = tmp_path / "adder.v"
    path.write_text(text.replace(old, new))
    return path


def inputs(item):
    return [net for pin, net in item.pins if pin not in ("Q", "Y")]


@pytest.mark.parametrize("count", sorted(TREES))
def test_tree(count):
    leaves = [f"leaf_{index}" for index in range(count)]
    instances, root = gen.tree(leaves)
    depth, threes, pairs = TREES[count]
    assert Counter(item.cell for item in instances) == Counter({"TH33X1": threes, "TH22X1": pairs})
    used = Counter(net for item in instances for net in inputs(item))
    outputs = {item.pins[-1][1]: item for item in instances}
    assert all(used[leaf] == (count > 1) for leaf in leaves)
    assert all(used[net] == 1 for net in outputs if net != root)
    assert set(used) <= set(leaves) | set(outputs)
    assert all(len(inputs(item)) == {"TH33X1": 3, "TH22X1": 2}[item.cell] for item in instances)

    def level(net):
        return 1 + max(level(source) for source in inputs(outputs[net])) if net in outputs else 0

    assert level(root) == depth
    assert root == (leaves[0] if count == 1 else instances[-1].pins[-1][1])


def test_tree_needs_a_leaf():
    with pytest.raises(ValueError):
        gen.tree([])


def test_counts_and_ports(netlist):
    text = netlist.read_text()
    cells = Counter(re.findall(r"^  (\w+) \w+ \(", text, re.MULTILINE))
    assert cells == Counter({"TH23X1": 8, "TH22RX1": 10, "TH12X1": 5, "TH33X1": 1, "TH22X1": 2, "INVX1": 1})
    assert text.startswith("module adder_stage (a0, a1, b0, b1, cin0, cin1, ki, reset, q0, q1, ko);\n")
    assert "  output [4:0] q1;\n" in text and "spare" not in text and "1'b0" not in text
    assert "  TH22X1 join2_0 (.A(tree1_0), .B(tree1_1), .Q(tree2_0));\n" in text


def test_deterministic(netlist, tmp_path):
    again = tmp_path / "adder.v"
    assert gen.main(["--bits", "4", "--output", str(again)]) == 0
    assert again.read_bytes() == netlist.read_bytes()


def test_spare(tmp_path):
    instances = gen.block(4, gen.ROW_CELLS + ("TH13X1",))
    spares = [item for item in instances if item.name.startswith("spare")]
    assert [item.text() for item in spares] == ["  TH13X1 spare_TH13X1 (.A(1'b0), .B(1'b0), .C(1'b0), .Q());"]
    assert instances[:-1] == gen.block(4)
    path = tmp_path / "adder.v"
    assert gen.main(["--output", str(path), "--cells", *gen.ROW_CELLS, "TH13X1"]) == 0
    assert bench.run(path, tmp_path / "tb") == (CYCLES, [])


@pytest.mark.parametrize("argv", [["--bits", "0"], ["--cells", "INVX1", "NOSUCH"]])
def test_bad_arguments(tmp_path, argv, capsys):
    assert gen.main(["--output", str(tmp_path / "adder.v"), *argv]) == 1
    assert capsys.readouterr().err.startswith("gen: ")
    assert not (tmp_path / "adder.v").exists()


def test_bench_passes(netlist, tmp_path, capsys):
    assert bench.main(["--netlist", str(netlist), "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"adder_tb: cycles {CYCLES}: pass\n"


@pytest.mark.parametrize("old, new", [
    ("TH22X1 join1_1 (.A(done_3), .B(done_4), .Q(tree1_1))",
     "TH33X1 join1_1 (.A(done_3), .B(done_4), .C(1'b0), .Q(tree1_1))"),
    (".C(done_2)", ".C(1'b0)"),
])
def test_tied_leaf_deadlocks(netlist, tmp_path, old, new):
    cycles, problems = bench.run(planted(netlist, tmp_path, old, new), tmp_path / "tb")
    assert cycles == 1
    assert problems[0].startswith("cycle 0: deadlock after 100 steps")


def test_wrong_carry_mismatches(netlist, tmp_path):
    cycles, problems = bench.run(planted(netlist, tmp_path, "chain0_2 (.A(a0[1])", "chain0_2 (.A(a1[1])"),
                                 tmp_path / "tb")
    assert problems[0] == ("cycle 2: mismatch: 15 + 1 + 0 gives q1 11110 q0 11101, "
                           "expected q1 11110 q0 00001")


def test_wrong_carry_on_rail_1_deadlocks(netlist, tmp_path):
    # a0 on a rail-1 gate leaves both rails low on 15 + 1 + 0, so the cycle deadlocks before a mismatch shows
    cycles, problems = bench.run(planted(netlist, tmp_path, "chain1_2 (.A(a1[1])", "chain1_2 (.A(a0[1])"),
                                 tmp_path / "tb")
    assert cycles == 2
    assert problems[0].startswith("cycle 2: deadlock")


def test_missing_leaf_drops_ko_early(netlist, tmp_path):
    cycles, problems = bench.run(planted(netlist, tmp_path, ".B(done_4)", ".B(done_3)"), tmp_path / "tb")
    assert cycles == CYCLES
    assert problems[0] == "cycle 0: ko falls before the outputs are DATA: q1 00000 q0 01111"


@pytest.mark.parametrize("limit, passed", [(10, True), (9, False)])
def test_deadlock_limit(netlist, tmp_path, monkeypatch, limit, passed):
    copy = tmp_path / "adder_tb.v"
    copy.write_text(bench.BENCH.read_text().replace("localparam LIMIT = 100;", f"localparam LIMIT = {limit};"))
    monkeypatch.setattr(bench, "BENCH", copy)
    cycles, problems = bench.run(netlist, tmp_path / "tb")
    assert (problems == []) is passed
    assert passed or problems[0].startswith(f"cycle 0: deadlock after {limit} steps")


@pytest.mark.parametrize("old, new, problem", [
    ('$display("result:', '$display("hello"); $display("result:', "unparsed line: 'hello'"),
    ('$display("result: %s', '$display("total: %s', "unparsed line: 'total: pass cycles 205 of 205'"),
    ('$display("result: %s', '$display("result: pass cycles 0 of 0"); $display("result: %s', "2 result lines, not one"),
    ("checked = checked + 1;", "", "0 cycles checked of 205"),
    ("failures == 0 ?", "0 ?", "the testbench fails with no reason given"),
    ('$display("result:', '$display("fail: planted"); $display("result:',
     "the testbench passes with failures in its output"),
    ("endmodule", "wire broken = ; endmodule", "iverilog: exit "),
])
def test_garbled_bench_fails(netlist, tmp_path, monkeypatch, old, new, problem):
    copy = tmp_path / "adder_tb.v"
    text = bench.BENCH.read_text()
    assert old in text
    copy.write_text(text.replace(old, new))
    monkeypatch.setattr(bench, "BENCH", copy)
    assert any(line.startswith(problem) for line in bench.run(netlist, tmp_path / "tb")[1])


def test_garbled_netlist_fails(netlist, tmp_path, capsys):
    path = planted(netlist, tmp_path, "wire done_0;", "wire done_0")
    assert bench.main(["--netlist", str(path), "--folder", str(tmp_path / "tb")]) == 1
    out = capsys.readouterr().out
    assert out.startswith("  iverilog: exit ") and out.endswith("adder_tb: cycles 0: fail\n")


def test_missing_netlist_fails(tmp_path):
    assert bench.run(tmp_path / "none.v", tmp_path)[1][0].endswith("cannot read: No such file or directory")


def test_missing_model_fails(netlist, tmp_path):
    path = planted(netlist, tmp_path, "INVX1 acknowledge", "INVX9 acknowledge")
    cycles, problems = bench.run(path, tmp_path / "tb")
    assert problems[0].startswith("no model for INVX9: ")


def test_missing_iverilog_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    assert bench.run(netlist, tmp_path)[1][0].startswith("iverilog: cannot run: ")


def test_scripts_run_from_the_root(tmp_path):
    root = Path(__file__).resolve().parents[1]
    path = tmp_path / "adder.v"
    done = subprocess.run([sys.executable, "demo/gen.py", "--output", str(path)], cwd=root, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run([sys.executable, "demo/tb/run.py", "--netlist", str(path), "--folder", str(tmp_path)],
                          cwd=root, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (0, f"adder_tb: cycles {CYCLES}: pass\n")
