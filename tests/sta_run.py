"""What the tests that time our cells in OpenSTA share: two stages of a
one-input cell in a row (stage 2 on the next phase), and one sta run."""
import subprocess


def two_stage_top(c) -> str:
    (it, ib), (ot, ob) = c.inputs[0], c.outputs[0]
    pc = c.power_clock
    return f"""module top (a, ab, y, yb, p1, p2);
  input a, ab, p1, p2; output y, yb;
  wire m, mb;
  {c.name} u1 (.{it}(a), .{ib}(ab), .{ot}(m), .{ob}(mb), .{pc}(p1));
  {c.name} u2 (.{it}(m), .{ib}(mb), .{ot}(y), .{ob}(yb), .{pc}(p2));
endmodule
"""


def run_sta(work, tcl: str) -> str:
    """sta on `tcl` in `work`; its output (stdout and stderr). A failing run
    fails the test."""
    (work / "run.tcl").write_text(tcl)
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=work,
                       capture_output=True, text=True, timeout=60)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    return out
