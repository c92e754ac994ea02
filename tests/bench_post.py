import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_table(path, names, columns):
    rows = zip(*columns)
    lines = [" ".join(names)] + [" ".join("%.12e" % value for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


class PostResult:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                self.figures[match.group(1)] = float(match.group(2))


def run_post(script, folder, variables=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **(variables or {}))
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    completed = subprocess.run(
        [sys.executable, str(ROOT / "benches" / script)],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )
    return PostResult(completed)
