"""Reads a signoff run's printed output and exit code and decides whether CI passes."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ACCEPTED = {
    "SIGNOFF PASS": "signed off",
    "SIGNOFF OPEN": "open, every failing item is on signoff/pending, so this is not signed off",
}

REFUSED = {
    "SIGNOFF FAIL": "signoff failed",
    "SIGNOFF ERROR": "signoff could not read its configuration",
    "SIGNOFF PARTIAL": "a run with --only or --early left checks out and is not a sign-off",
}


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str


def last_line(output):
    for line in reversed(output.splitlines()):
        if line.strip():
            return line
    return None


# signoff's last line: the verdict, then the design and a summary ("SIGNOFF OPEN prism (not signed off): ...")
VERDICT = re.compile(r"(SIGNOFF [A-Z]+)(?:$| \S|:)")


def judge(output, returncode):
    line = last_line(output)
    if line is None:
        return Verdict(False, f"signoff printed nothing (exit code {returncode})")

    line = line.rstrip("\r")
    match = VERDICT.match(line)
    head = match.group(1) if match else None
    if head in ACCEPTED and not line.startswith(head + ":"):
        if returncode != 0:
            return Verdict(False, f"{head} but signoff exited with code {returncode}")
        return Verdict(True, f"{head}: {ACCEPTED[head]}")

    if head in REFUSED:
        return Verdict(False, f"{head}: {REFUSED[head]} (exit code {returncode})")

    return Verdict(False, f"the last line is not a verdict (exit code {returncode}): {line[:200]!r}")


def read_returncode(path):
    text = Path(path).read_text(errors="replace").strip()
    if not re.fullmatch(r"-?[0-9]+", text):
        raise ValueError(f"{path} holds no exit code: {text[:80]!r}")
    return int(text)


def judge_files(output_path, returncode_path):
    try:
        returncode = read_returncode(returncode_path)
    except (OSError, ValueError) as error:
        return Verdict(False, f"no usable exit code: {error}")

    try:
        output = Path(output_path).read_text(errors="replace")
    except OSError as error:
        return Verdict(False, f"no signoff output: {error}")

    return judge(output, returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m prism.verdict",
                                     description="Decide whether a signoff run passes CI.")
    parser.add_argument("output", help="signoff's printed output")
    parser.add_argument("returncode", help="file holding signoff's exit code")
    args = parser.parse_args(argv)

    verdict = judge_files(args.output, args.returncode)
    if verdict.passed:
        print(f"verdict: pass, {verdict.reason}")
        return 0
    print(f"verdict: fail, {verdict.reason}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
