"""Shared plumbing of the script tests"""

import subprocess
import sys


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def run_script(script, *arguments):
    """Run a project script with this interpreter and return its result"""
    return subprocess.run([sys.executable, str(script), *[str(argument) for argument in arguments]],
                          capture_output=True, text=True)


def refused_or_failed(result, expected):
    """Problem of a run against an expectation of None (must refuse), or None if the run may be read"""
    if expected is None:
        return "accepted an input that it must refuse" if result.returncode == 0 else None
    if result.returncode != 0:
        return f"exit {result.returncode}: {result.stderr.strip()}"
    return None


def report(label, outcomes):
    """Print each (case, problem) as it comes and the totals; the exit status"""
    passed = failed = 0
    for name, problem in outcomes:
        if problem:
            failed += 1
            print(f"{label}: {name} FAILED: {problem}")
        else:
            passed += 1
            print(f"{label}: {name} ok")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
