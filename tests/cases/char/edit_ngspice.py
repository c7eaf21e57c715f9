"""Runs ngspice on run.sp and prints its output with one figure changed: NAME=VALUE."""

import re
import subprocess
import sys

name, _, value = sys.argv[1].partition("=")
done = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True)
text = re.sub(rf"^{re.escape(name)} = \S+$", f"{name} = {value}", done.stdout, flags=re.MULTILINE)
sys.stdout.write(text)
sys.stderr.write(done.stderr)
sys.exit(done.returncode)
