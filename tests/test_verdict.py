import subprocess
import sys
from pathlib import Path

import pytest

from prism.verdict import judge, judge_files, read_returncode

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verdict"


def run(output, returncode):
    return judge_files(CASES / output, CASES / returncode)


# Passing runs
@pytest.mark.parametrize("output", ["pass.out", "open.out", "pass_trailing_blank.out",
                                    "open_trailing_blank.out", "open_summary.out", "pass_summary.out"])
def test_pass_and_open_with_exit_zero_pass(output):
    verdict = run(output, "0.rc")
    assert verdict.passed, verdict.reason


def test_open_is_not_called_signed_off():
    assert "not signed off" in run("open.out", "0.rc").reason
    assert run("pass.out", "0.rc").reason == "SIGNOFF PASS: signed off"


# Failing verdicts
@pytest.mark.parametrize("output, returncode, words", [
    ("error.out", "2.rc", "SIGNOFF ERROR"),
    ("fail.out", "1.rc", "SIGNOFF FAIL"),
    ("partial.out", "0.rc", "--only"),
    ("fail.out", "0.rc", "SIGNOFF FAIL"),
    ("error.out", "0.rc", "SIGNOFF ERROR"),
    ("fail_summary.out", "1.rc", "SIGNOFF FAIL"),
    ("fail_summary.out", "0.rc", "SIGNOFF FAIL"),
    ("partial_summary.out", "0.rc", "--only"),
])
def test_refused_verdicts_fail(output, returncode, words):
    verdict = run(output, returncode)
    assert not verdict.passed
    assert words in verdict.reason


@pytest.mark.parametrize("output", ["pass.out", "open.out", "open_summary.out"])
@pytest.mark.parametrize("returncode", ["1.rc", "2.rc"])
def test_accepted_line_with_nonzero_exit_fails(output, returncode):
    verdict = run(output, returncode)
    assert not verdict.passed
    assert "exited with code" in verdict.reason


def test_exit_code_just_past_zero_fails():
    assert judge("SIGNOFF PASS\n", 0).passed
    assert not judge("SIGNOFF PASS\n", 1).passed
    assert not judge("SIGNOFF PASS\n", -1).passed


# Only the last non-empty line counts
def test_last_line_decides_in_both_orders():
    assert run("fail_then_pass.out", "0.rc").passed
    assert not run("pass_then_fail.out", "0.rc").passed


@pytest.mark.parametrize("output", ["crash.out", "pass_then_crash.out"])
def test_garbled_last_line_fails(output):
    verdict = run(output, "0.rc")
    assert not verdict.passed
    assert "not a verdict" in verdict.reason


@pytest.mark.parametrize("line", [
    "SIGNOFF PASSED", "SIGNOFF PAS", "signoff pass", " SIGNOFF PASS", "SIGNOFF PASS ",
    "SIGNOFF  PASS", "SIGNOFF PASS: 3 checks", "SIGNOFF OPEN.", "SIGNOFF", "SIGNOFF OPENED prism",
    "SIGNOFF OPEN\tprism", "xSIGNOFF OPEN prism",
])
def test_near_verdicts_fail(line):
    assert not judge(f"checks done\n{line}\n", 0).passed


def test_windows_line_ending_is_accepted():
    assert judge("SIGNOFF PASS\r\n", 0).passed


@pytest.mark.parametrize("output", ["empty.out", "blank.out"])
def test_empty_output_fails(output):
    verdict = run(output, "0.rc")
    assert not verdict.passed
    assert "printed nothing" in verdict.reason


# Missing or garbled files
def test_missing_output_file_fails():
    verdict = run("no_such_file.out", "0.rc")
    assert not verdict.passed
    assert "no signoff output" in verdict.reason


@pytest.mark.parametrize("returncode", ["no_such_file.rc", "garbled.rc", "empty.rc",
                                        "two_numbers.rc"])
def test_missing_or_garbled_exit_code_fails(returncode):
    verdict = run("pass.out", returncode)
    assert not verdict.passed
    assert "no usable exit code" in verdict.reason


def test_exit_code_file_is_read():
    assert read_returncode(CASES / "2.rc") == 2
    with pytest.raises(ValueError):
        read_returncode(CASES / "garbled.rc")


# Command line
def command(*args):
    return subprocess.run([sys.executable, "-m", "prism.verdict", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_passes_on_open():
    result = command(CASES / "open.out", CASES / "0.rc")
    assert result.returncode == 0
    assert result.stdout.startswith("verdict: pass, SIGNOFF OPEN")


@pytest.mark.parametrize("output, returncode", [
    ("error.out", "2.rc"),
    ("partial.out", "0.rc"),
    ("pass.out", "garbled.rc"),
    ("no_such_file.out", "0.rc"),
    ("pass.out", "no_such_file.rc"),
])
def test_command_fails_with_reason(output, returncode):
    result = command(CASES / output, CASES / returncode)
    assert result.returncode == 1
    assert result.stderr.startswith("verdict: fail, ")


def test_command_without_arguments_fails():
    assert command().returncode != 0
