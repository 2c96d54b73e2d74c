"""Run an external tool in its own run folder, with its output kept in a log."""
import subprocess
import time
from pathlib import Path


def run(cmd, run_dir, log_name, env=None, check=True):
    """Run cmd in run_dir (its own TMPDIR there unless env says otherwise)."""
    from .kit import run_env
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    env = env or run_env(run_dir)
    log = run_dir / log_name
    t0 = time.time()
    with open(log, "w") as f:
        p = subprocess.run([str(c) for c in cmd], cwd=run_dir, stdout=f,
                           stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if check and p.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise RuntimeError(f"{cmd[0]} failed (exit {p.returncode}) in {run_dir}; log {log}:\n{tail}")
    print(f"  {Path(str(cmd[0])).name} {' '.join(str(c) for c in cmd[1:3])}... {time.time() - t0:.1f} s",
          flush=True)
    return p.returncode, text
