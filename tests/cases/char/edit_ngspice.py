"""Runs ngspice on run.sp and prints its output with figures changed: NAME=VALUE ..."""

import re
import subprocess
import sys

done = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True)
text = done.stdout
for change in sys.argv[1:]:
    name, _, value = change.partition("=")
    text = re.sub(rf"^{re.escape(name)} = \S+$", f"{name} = {value}", text, flags=re.MULTILINE)
sys.stdout.write(text)
sys.stderr.write(done.stderr)
sys.exit(done.returncode)
